# The unmet list (Library specification, §12)

Every figure not yet met and every cell, row, report and fault of the *Library specification*
not yet built. CI prints this file on every run. No release is cut while it holds a row.

## Cells not yet built (§5)

| release | cell | why not yet |
|---|---|---|
| 1 | ir_dlat_1 | not drawn yet (its clocked stacks need split columns, which T238 cannot hold yet: see "Rows and templates") |
| 2 | ir_inv_2, ir_inv_4 | not drawn yet |
| 2 | ir_buf_2, ir_buf_4 | not drawn yet |
| 2 | ir_tiehilo | not drawn yet |
| 2 | ir_fill_2, ir_fill_4 | not drawn yet |
| 2 | ir_dly2_1, ir_dly4_2 | not drawn yet |
| 2 | ir_xor2_1 | not drawn yet |
| 2 | ir_mux2_1 | not drawn yet |
| 2 | ir_dff_1 | not drawn yet |
| 2 | ir_biserff_1 | not drawn yet |
| 2 | ir_razorff_1 | not drawn yet |
| 3 | ir_gfcmux2_1 | not drawn yet |
| 3 | ir_clkdiv2_1 | not drawn yet |
| 3 | block `reg8_ft` (T238, BISER and Razor bits, delayed-clock chain) | not built: needs the flops, delay and buffer cells (its OpenROAD set-up, build/t238/site.lef and make_tracks.tcl, is written and read by OpenROAD in tests/test_tracks.py) |
| later | more drives; the 3.33 um template (abutting sky130_fd_sc_hs) | not built |

## Rows and templates (§4)

| item | why not yet |
|---|---|
| T333 (3.33 um, abutting sky130_fd_sc_hs) | later template, not built |
| a split column (pfet and nfet on different gate nets) in T238, and one clean on all three decks in T272 (issue 14) | T238's channel between a 0.36 um nfet and a 0.42 um pfet is 1.12 um; two gate contacts one above the other need their rows 0.54 um apart, each 0.19 um (nfet) and 0.235 um (pfet) clear of the diffusion, so emission stops with a named error (tests/test_retarget.py::test_split_gate_column_that_does_not_fit_is_named). T272 emitted one before its HVTP band, but its upper gate contact's NPC broke npc.2 on both KLayout decks (issue 14's review); since the band the pfet row stands 0.135 um lower and the retargeter drops a plan whose gate contact NPC comes within npc.2 of the band, so the T272 split column no longer emits. Listed miss `tests/test_retarget.py::test_split_gate_column_in_t272` in tests/misses.txt. Needs another contact arrangement (contacts beside the gate, or poly jogs) and the NPC fill of issue 14 |
| wiring hints in descriptions (§3: nets, layers, relative order) | the language has no hint command yet; no cell has needed one |
| T238 pins with room for a block router to land on them from met1 | T238's template file says `pin_access_room no`: with the room held over each signal pin, ir_c2_1 found no wiring in 224 placements in T238. T272 holds it (its cells are in the routed block). Needed before a T238 block (reg8_ft) is routed |

## Characterization and Liberty (§6, §7)

| item | why not yet |
|---|---|
| setup, hold, min_pulse_width and clock arcs | not built: no latch or flop yet |
| ir_razorff_1 shadow hold arc (D against CLKD) | not built |

## Figures not met

| item | cell, template | figure | why |
|---|---|---|---|
| area goal (issue 6): at most 6 sites in T272 | ir_c2_1, T272 | 9 sites (4.14 um, 11.26 um²; 8 sites, as the kit's maj3_1, before the HVTP band of issue 13) | the static form with conditional feedback has six gates, so it cannot fit 6 sites at the 0.42 um gate pitch (6 gates and the end contacts take 3.04 um); two neighbouring gate contacts need rows 0.54 um apart (0.477 um across a corner), and the wiring needs one skip more (0.42 um). A weak-keeper form (four gates) was measured and dropped: a 0.36/0.57 um keeper holds the internal node at 0.28 V against two 0.78 um pfets in series at the sf corner. The HVTP band put the pfet row 0.135 um lower (its top 2.35 um, hvtp.4); the 8-site placements then hold a gate contact whose NPC stands 0.08 um from the NPC band (npc.2 asks 0.27 um) or li1 jogs narrower than li.1 where a wire on a track meets a gate pad off it (both now checked by the retargeter), and the first clean plan needs a second skip (emission log: placement 37). The NPC fill of issue 14 (drawing NPC between a contact and the band) would let the npc.2 placements stand |
| T238 area at most 0.875 x T272 (issue 6) | ir_c2_1, T238 | 10 sites (4.60 um, 10.95 um²), 0.97 x its 9-site T272 area (1.09 x the 8-site T272 area before the band) | T238's channel between the 0.40 um nfets and 0.42 um pfets holds two gate-contact rows and no li1 track between them, so the router needs three skips (emission log: placement 97) |
| KLayout XOR of diff, poly and met1 against every kit cell: no project cell equal to a kit cell | ir_tap, T272 | equal to sky130_fd_sc_hd__fill_1, __tap_1 and __tapvpwrvgnd_1 | on those three layers the cell holds only the template's met1 rails, which §4 fixes to the kit's; its ties are on the tap layer. Listed miss `tests/test_verdicts.py::test_verdict[xor-t272-ir_tap]` in tests/misses.txt |
| the same | ir_fill_1, T272 | equal to the same three kit cells | a one-site filler holds only the rails on those layers. Listed miss `tests/test_verdicts.py::test_verdict[xor-t272-ir_fill_1]` in tests/misses.txt |
| planted fault "leakage states swapped" caught by the independent arc bench | ir_dly4_1, T272 and T238 at tt, ss, ff | its two input states leak alike (the bench, in both templates: 0.0208701 and 0.0208714 nW at tt, 0.00828445 and 0.00828498 nW at ss, 0.0452006 and 0.0452008 nW at ff), far inside the bench's 10 % leakage limit | each state turns off one short nfet, one short pfet and two long-channel devices, so the states cannot differ enough for a swap to show; the cell is not made weaker to let it show. Listed misses `tests/test_liberty_arc.py::test_real_rise_fall_differ_enough[ir_dly4_1-t272-tt]`, `tests/test_liberty_arc.py::test_real_rise_fall_differ_enough[ir_dly4_1-t272-ss]`, `tests/test_liberty_arc.py::test_real_rise_fall_differ_enough[ir_dly4_1-t272-ff]`, `tests/test_liberty_arc.py::test_real_rise_fall_differ_enough[ir_dly4_1-t238-tt]`, `tests/test_liberty_arc.py::test_real_rise_fall_differ_enough[ir_dly4_1-t238-ss]`, `tests/test_liberty_arc.py::test_real_rise_fall_differ_enough[ir_dly4_1-t238-ff]` in tests/misses.txt |

## Sign-off faults (§8)

None open: every damaged copy of §8 is built and caught by its gate in tests/ (spacing cut, only
contact removed, asymmetric inputs swapped or inner node cut, LEF pin moved, Liberty delay halved;
for LVS alone, one device's W or L past the tolerance and two ports swapped).

## Fault and timing-error tests (§9)

| item | why not yet |
|---|---|
| upset pulse (5 ps / 50 ps, 50 fC) on ir_dlat_1, ir_dff_1, ir_biserff_1; critical charge per latch node | cells not built |
| Razor ERR test (late data, data meeting setup) | ir_razorff_1 not built |
| short-path rule at ss with 3-sigma mismatch figures; fraction of failing samples | not built: needs ir_razorff_1 (its shadow latch's hold), ir_dly2_1 and the block reg8_ft; it stays on this list until the Razor flop and the block exist. The padding's figures exist: the mismatch run gives ir_dly4_1's 3-sigma-low and -high delays per corner (`make mismatch`, char/mismatch.py), and keeps every sample for the fraction |
| planted patch: shadow latch clocked by CLK instead of CLKD | ir_razorff_1 not built |
| planted patch: ir_dly4_1 shortened until the short-path rule breaks | ir_dly4_1 is built, but the rule needs ir_razorff_1, the delayed-clock chain and the block `reg8_ft`; it stays here until they exist |

## Reports (§11)

| item | why not yet |
|---|---|
| ir_dlat_1 beside sky130_fd_sc_hd__dlxtp_1 | ir_dlat_1 not built (issue 8); the report gives dlxtp_1 alone, D->Q with GATE=1 and its leakage in the open states; the clock arcs (GATE->Q), setup and the held states' leakage come with ir_dlat_1 |
