# How the library is built

One folder per concern; every build product goes under `build/` (ignored by git).

| folder | what it holds |
|---|---|
| `library.tcl`, `library.py` | the one list of the library's cells, templates and corners (Library specification, §5, §4, §6), read by the Makefile, the characterizer, the gates, the routed block and the tests (`library.py` is its Python reader); adding a cell is a line here and a folder in `cells/` |
| `cells/<cell>/` | the cell's views side by side: `<cell>.tcl` (description, the retargeter's input), `<cell>.cdl` (schematic netlist, written as its own source, never derived from the layout), `<cell>.v` (Verilog model; its `specify` delays are written from the Liberty by `char/verilog_delays.py`), for a logic cell `<cell>.arcs.tcl` (its outputs' Liberty functions and the arcs the characterizer times), and per template `t272/<cell>.lef`, `t238/<cell>.lef`, and per template and corner `t272/<cell>__<suffix>.lib`, `t238/<cell>__<suffix>.lib` (copied from the build by `make views` and `make char-commit`) |
| `templates/templates.tcl` | every number of every row template (Library specification, §4), and only there |
| `retarget/` | the Magic Tcl retargeter: reads a description and a template name, calls the kit's device generator, places, folds and wires, writes `.mag`, `.gds`, `.lef` |
| `signoff/` | the sign-off gates of the Library specification, §8 (`drc/`, `lvs/`, `sim/`, `lef/`, `xor/`, `conform/`, `hvtp/`, `liberty/`, and `extract.sh`), and `mismatch/`, the bench written apart from the mismatch run that the tests run with another seed; each reads its tool's output itself and exits non-zero on a miss or on anything it cannot parse. Every tool runs through `tool.py`, which fails the gate naming the tool when it is missing from `PATH` or gives no answer within the gate's limit (`IR_TOOL_LIMIT_S` replaces every gate's limit). Every ngspice deck of the project (characterizer, gates, comparison bench, the mismatch run and its independent bench) holds the kit's model section through `kitmodels.py`: the section's own lines, paths absolute, in place of a `.lib` line, over which ngspice 45 spends about 12 s more CPU per run (15.1 s against 2.6 s for a deck with one extracted inverter) |
| `char/` | characterization: benches (`char/bench/`), measurement, Liberty writing, kept apart; and the mismatch run (`mismatch.py`, deck `bench/mismatch.sp`, make rules `mismatch.mk`, Library specification, §6): one arc's delay over 50 samples of the kit's `<section>_mm` models in one ngspice session per corner, seed 1, for the cells flagged `mismatch` in `library.tcl` and for a kit cell |
| `bench/` | the comparison bench (Library specification, §6 and §11): `compare.py` measures any cell, project or kit, at input slew 50 ps and load 5 fF: area from its LEF, the delays of a named arc, energy per full input cycle, leakage per input state; a kit cell is read from the kit's GDS (`kit_gds.tcl`) into `build/kit/<cell>/` and extracted there by `signoff/extract.sh`; its SPICE deck is `compare.sp`, its make rules `compare.mk` (`--area-only` for a cell with no arc, `--leak-only PIN=V` for a latch's open states). The release report (§11): `report.py` (writer, and the reader the report test compares with), `pairs.txt` (each cell's nearest kit cell and the bench both are run on), `t272_before_band.txt` (T272's figures before its HVTP band, issue 13, set beside the report's own), `pictures.py` (layouts, hold waveform), make rules `report.mk`; the committed report is `docs/reports/release-<N>.md` |
| `block/` | the routed block: Verilog, SDC, Yosys, OpenROAD and OpenSTA scripts, its steps and gates (`gate.py`); its cells and corners are those of `library.tcl` |
| `tests/` | pytest tests of every gate; `tests/test_verdicts.py` reads every verdict the main job writes (the list `make list-verdicts` prints); `tests/misses.txt` the listed misses, each an exact node id with the failure it is listed for; `tests/cases/` inputs the project writes itself, `tests/fixtures/` files taken from elsewhere |
| `UNMET.md` | the unmet list (Library specification, §12) |

## Build products (under `build/`, never committed)

For template `<t>` in `t272`, `t238` and cell `<cell>`:

| path | made by |
|---|---|
| `build/<t>/<cell>/<cell>.mag`, `<cell>.gds` | `retarget/emit.tcl` (the GDS holds the cell and its device subcells) |
| `build/<t>/<cell>/<cell>.lef` | the same run (`lef write`) |
| `build/<t>/<cell>/ext/<cell>.spice` | Magic extraction for LVS (no parasitics) |
| `build/<t>/<cell>/pex/<cell>.spice` | Magic extraction with parasitic capacitance, for simulation and characterization |
| `build/<t>/<cell>/{lvs,sim,lef,xor,conform}.rpt` | the cell gates' reports, each ending in `VERDICT: PASS` or `VERDICT: FAIL` |
| `build/<t>/<cell>/hvtp.rpt`, `build/<t>/arrays/<layout>.hvtp.rpt` | the HVTP gate (`signoff/hvtp/`, `signoff/hvtp.mk`) on each cell's GDS and each DRC layout's: no project pfet gate under HVTP or within `hvtp_gate_space` (`retarget/rules.tcl`, hvtp.4) of it, the kit cells' HVTP included (Magic's extraction does not see the mask-hint HVTP); one item per pfet gate, ending in `VERDICT: PASS` or `VERDICT: FAIL` |
| `build/<t>/<cell>/hold.rpt` | the C-element hold test (Library specification, §9; `signoff/sim/hold.py`, `signoff/hold.mk`) for the C-elements of the list (`ir_c2_<drive>`), ending in `VERDICT: PASS` or `VERDICT: FAIL` |
| `build/<t>/<cell>/liberty_{compare,arc,sta}_<corner>.rpt`, `build/<t>/char/liberty_sta_<corner>.rpt`, `build/liberty/verilog_delays_<cell>.rpt` | the Liberty gates' reports, one per cell, template and corner (the merged library's per template and corner; the Verilog delays' per cell), each ending in `RESULT PASS` or `RESULT FAIL` |
| `build/<t>/arrays/` | the layouts the three DRC decks check (Magic, `sky130A_mr.drc`, `sky130A.lydrc`; reports `<layout>.magic_drc.rpt`, `.klayout_drc.rpt`, `.lydrc.rpt`), built by `signoff/drc/arrays.tcl` (its rows by `signoff/drc/rows.tcl`) as arrangements the template's row rule allows (`block_rows`, Library specification, §4: a T272 block has an even number of rows, the first N): the tap sandwiches `sandwich_<cell>` (one row in T238; in T272 two rows sharing the VPWR rail, N and FS, each tap-cell-tap); the abutment array `array`, one sequence holding every ordered pair (its sequence row) in rows of both orientations sharing rails with a facing row whose cell edges all lie inside the sequence row's cells (T238: three rows, T272: four), the sequence, its row, the facing row, the row plan and the check of the edges in `array.sequence`; and in T272 the fixed mixed array `mixed`, rows of `tests/cases/drc/mixed_t272.rows` (written by `tests/cases/drc/mixed_t272.py`) that set each project cell at kit-to-project and project-to-kit edges facing each other across a VPWR and a VGND rail. The cells' own GDS is placed as it is (no shapes of Magic's own in the array cell), as a block streamed from the library holds it |
| `build/<t>/random/` | `make drc-score` (not part of `make library`, no verdict): random mixed T272 arrays, seeds 1 to 20 (`signoff/drc/random_arrays.py`), each seed's rows, layout and reports in `seed_<n>/`, the error counts per seed, deck and rule in `score.txt` |
| `build/<t>/char/<cell>__<suffix>.lib`, merged `build/<t>/char/irsc_<t>__<suffix>.lib` | the characterizer (`char/char.mk`) |
| `build/<t>/tracks.info`, `make_tracks.tcl`, `site.lef` | `block/tracks.py` (`make tracks`): the template's OpenROAD set-up, li1 and met1 tracks from the template file, met2 .. met5 from the sky130hd platform's `make_tracks.tcl` read at run time, and the template's SITE where the platform's tech LEF lacks it (T238's `ir_t238`; T272's `unithd` is the tech LEF's) |
| `build/block/` | the routed block and its gates |
| `build/<t>/<cell>/mismatch_<corner>.{json,rpt}` | the mismatch run of a cell flagged `mismatch` (`make mismatch`): every sample, and per output edge mean, sigma, 3-sigma-low and -high, sigma/mean, with the run's command, commit and date (report ending in `VERDICT: PASS` or `VERDICT: FAIL`); its deck and ngspice log in `build/<t>/<cell>/mismatch/<corner>/` |
| `build/kit/<cell>/` | a kit cell's scratch layout (`.mag`, from the kit's GDS) and its extraction, for the comparison bench and the mismatch run (`make mismatch-kit`: `mismatch_<corner>.{json,rpt}` there) |
| `build/compare/<kit or template>/<cell>/<IN>-<OUT>/compare.{rpt,json}` | the comparison bench's figures (report ending in `VERDICT: PASS` or `VERDICT: FAIL`) and its per-corner ngspice runs |
| `build/<t>/<cell>/hold/<corner>/waveform.json` | the samples the C-element hold test judged, with the input states (drawn by the report step) |
| `build/report/release-<N>.md` | the regenerated release report (`make report`); `build/report/bench/{kit,<t>}/<cell>/compare.{rpt,json}` its bench runs (stamp `compare.ok` on a pass); `build/report/layout/<t>/<cell>.png` each cell's layout, `build/report/hold/<t>/<cell>_<corner>.svg` the C-element hold waveform (pictures, never committed) |

Corners (Library specification, §6, as `library.tcl` lists them): `tt` = `tt_025C_1v80`, `ss` = `ss_100C_1v60`, `ff` = `ff_n40C_1v95`; `<suffix>` is the long name.

Every gate writes its report whether it passes or fails, and a stamp (`.ok`) only on a pass, so a failed gate runs again on the next make; the rule removes the old report first.

## Make targets

`make library` (the main job) = `cells extract drc cellgates conform char liberty-signoff block tracks mismatch` (`cellgates` holds the C-element hold test, `make hold-all`, and the HVTP gate on each cell; `drc` the HVTP gate on each DRC layout; `make hvtp` runs the HVTP gate alone); `make central` runs the central cells' gates alone; `make list-verdicts` prints every verdict report the main job writes; `make views` and `make char-commit` copy the regenerated LEF and Liberty into `cells/`, and `make verilog-delays` writes the models' delays from the Liberty; `make test` builds the library (central cell, block, then the rest) and runs `tests/`.
`make compare KIT=<kit cell> ARC=IN:OUT [SIDE=PIN=V,...] [LIMIT=F]` or `make compare CELL=<cell> ARC=IN:OUT [TEMPLATE=t]` runs the comparison bench (not part of `make library`; `COMPARE_CORNERS="tt ss ff"` for more corners), `make compare-table` prints one table of every result.
`make drc-score` builds random mixed arrays of project and kit cells (seeds 1 to 20, `DRC_SCORE_JOBS=3` at a time) and prints each seed's DRC error counts per deck and rule and their totals: a score, not a gate (not part of `make library`).
`make mismatch` runs the mismatch run of every flagged cell, template and corner; `make mismatch-kit KIT=<kit cell> ARC=IN:OUT [SIDE=PIN=V,...]` runs it on a kit cell at every corner (`MISMATCH_CORNERS` to choose), not part of `make library`.
`make report` runs the bench on every pair of `bench/pairs.txt` (each cell in every template, and its kit cell; saved runs are reused), draws the pictures and writes `build/report/release-<N>.md` (`RELEASE`, 1 by default); `make report-commit` copies it to `docs/reports/`. `make test` runs it after the library, and `tests/test_report.py` holds the committed report to the regenerated one.
