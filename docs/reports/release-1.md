# Release 1 report

Made by `make report` (bench/report.mk, bench/report.py) from saved runs: each row names its runs, and each run under "Runs" its command, the last commit that changed the sources its figures depend on, and its date (Library specification, §11).

Bench (bench/compare.py, §6 and §11): input slew 50 ps (20-80 %), 5 fF on every output, the kit's discrete ngspice models at each corner of library.tcl, on each cell's own Magic extraction with parasitics; a kit cell is read from the kit's GDS into build/kit/ and extracted there by the project's own script, never copied into the project. Delay: input 50 % to output 50 %, with every other input held as bench/pairs.txt gives it. Energy per cycle: charge drawn from VPWR times VDD over the input's rise and fall. Leakage: VPWR current times VDD in each static input state. Area: the LEF's SIZE. Ratio: cell over kit cell. Kit Liberty: the kit's own Liberty at the same corner, interpolated at the bench's slew and load.

## Cells beside the nearest kit cell, at tt

| cell | template | figure | value | kit cell | kit value | ratio | kit Liberty | runs |
|---|---|---|---|---|---|---|---|---|
| ir_inv_1 | t272 | area um^2 | 3.7536 | sky130_fd_sc_hd__inv_1 A->Y | 3.7536 | 1 | 3.7536 | R2, R1 |
| ir_inv_1 | t272 | delay A->Y rise ps | 56.27 | sky130_fd_sc_hd__inv_1 A->Y | 71.81 | 0.7835 | 63.44 | R2, R1 |
| ir_inv_1 | t272 | delay A->Y fall ps | 36.92 | sky130_fd_sc_hd__inv_1 A->Y | 40.39 | 0.9141 | 44.83 | R2, R1 |
| ir_inv_1 | t272 | energy per cycle fJ | 21.68 | sky130_fd_sc_hd__inv_1 A->Y | 22.34 | 0.9703 | — | R2, R1 |
| ir_inv_1 | t272 | leakage nW, mean of input states | 0.06631 | sky130_fd_sc_hd__inv_1 A->Y | 0.0001268 | 523.1 | 0.005327 | R2, R1 |
| ir_inv_1 | t238 | area um^2 | 3.2844 | sky130_fd_sc_hd__inv_1 A->Y | 3.7536 | 0.875 | 3.7536 | R3, R1 |
| ir_inv_1 | t238 | delay A->Y rise ps | 56.15 | sky130_fd_sc_hd__inv_1 A->Y | 71.81 | 0.7819 | 63.44 | R3, R1 |
| ir_inv_1 | t238 | delay A->Y fall ps | 36.85 | sky130_fd_sc_hd__inv_1 A->Y | 40.39 | 0.9124 | 44.83 | R3, R1 |
| ir_inv_1 | t238 | energy per cycle fJ | 21.6 | sky130_fd_sc_hd__inv_1 A->Y | 22.34 | 0.9666 | — | R3, R1 |
| ir_inv_1 | t238 | leakage nW, mean of input states | 0.06631 | sky130_fd_sc_hd__inv_1 A->Y | 0.0001268 | 523.1 | 0.005327 | R3, R1 |
| ir_c2_1 | t272 | area um^2 | 11.2608 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 10.0096 | 1.125 | 10.0096 | R5, R4 |
| ir_c2_1 | t272 | delay A->Y (B=lead) rise ps | 181.3 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 158 | 1.147 | 163.8 | R5, R4 |
| ir_c2_1 | t272 | delay A->Y (B=lead) fall ps | 255.2 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 349.6 | 0.7298 | 358.6 | R5, R4 |
| ir_c2_1 | t272 | energy per cycle fJ | 46.21 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 44.88 | 1.03 | — | R5, R4 |
| ir_c2_1 | t272 | leakage nW, mean of input states | 0.02201 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 0.0001877 | 117.2 | 0.00209 | R5, R4 |
| ir_c2_1 | t238 | area um^2 | 10.9480 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 10.0096 | 1.094 | 10.0096 | R6, R4 |
| ir_c2_1 | t238 | delay A->Y (B=lead) rise ps | 183.3 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 158 | 1.16 | 163.8 | R6, R4 |
| ir_c2_1 | t238 | delay A->Y (B=lead) fall ps | 257.6 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 349.6 | 0.7369 | 358.6 | R6, R4 |
| ir_c2_1 | t238 | energy per cycle fJ | 47.15 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 44.88 | 1.05 | — | R6, R4 |
| ir_c2_1 | t238 | leakage nW, mean of input states | 0.02201 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | 0.0001877 | 117.2 | 0.00209 | R6, R4 |
| ir_dly4_1 | t272 | area um^2 | 16.2656 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 10.0096 | 1.625 | 10.0096 | R8, R7 |
| ir_dly4_1 | t272 | delay A->X rise ps | 1639 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 587.9 | 2.789 | 554.5 | R8, R7 |
| ir_dly4_1 | t272 | delay A->X fall ps | 1446 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 588.1 | 2.458 | 566 | R8, R7 |
| ir_dly4_1 | t272 | energy per cycle fJ | 99.16 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 72.34 | 1.371 | — | R8, R7 |
| ir_dly4_1 | t272 | leakage nW, mean of input states | 0.02087 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 0.0003416 | 61.1 | 0.004177 | R8, R7 |
| ir_dly4_1 | t238 | area um^2 | 14.2324 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 10.0096 | 1.422 | 10.0096 | R9, R7 |
| ir_dly4_1 | t238 | delay A->X rise ps | 1625 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 587.9 | 2.764 | 554.5 | R9, R7 |
| ir_dly4_1 | t238 | delay A->X fall ps | 1434 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 588.1 | 2.439 | 566 | R9, R7 |
| ir_dly4_1 | t238 | energy per cycle fJ | 98.69 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 72.34 | 1.364 | — | R9, R7 |
| ir_dly4_1 | t238 | leakage nW, mean of input states | 0.02087 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | 0.0003416 | 61.1 | 0.004177 | R9, R7 |
| ir_tap | t272 | area um^2 | 1.2512 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.2512 | 1 | — | R12, R11 |
| ir_tap | t238 | area um^2 | 1.0948 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.2512 | 0.875 | — | R13, R11 |
| ir_fill_1 | t272 | area um^2 | 1.2512 | sky130_fd_sc_hd__fill_1 | 1.2512 | 1 | — | R15, R14 |
| ir_fill_1 | t238 | area um^2 | 1.0948 | sky130_fd_sc_hd__fill_1 | 1.2512 | 0.875 | — | R16, R14 |

Leakage differs from the kit cells' by orders of magnitude: the kit's hd cells use hvt pfets, and this library may not (Library specification, §2: nfet_01v8 and pfet_01v8 only), so its pfets leak more where they are off. The kit's Liberty leakage is given beside the bench's on the same kit cell; the two were made with different set-ups and are not reconciled here. The kit Liberty column gives no energy: the kit's Liberty holds internal power per edge, not energy per cycle.

## Leakage per input state, at tt

| cell | template | nW per input state | kit cell | kit nW per input state | kit Liberty nW per state | runs |
|---|---|---|---|---|---|---|
| ir_inv_1 | t272 | A=0: 0.0001094; A=1: 0.1325 | sky130_fd_sc_hd__inv_1 A->Y | A=0: 0.0001812; A=1: 7.236e-05 | when A: 0.01046; when !A: 0.0001958 | R2, R1 |
| ir_inv_1 | t238 | A=0: 0.0001094; A=1: 0.1325 | sky130_fd_sc_hd__inv_1 A->Y | A=0: 0.0001812; A=1: 7.236e-05 | when A: 0.01046; when !A: 0.0001958 | R3, R1 |
| ir_c2_1 | t272 | A=0 B=0: 0.02067; A=0 B=1 (Y=0 held): 0.02079; A=0 B=1 (Y=1 held): 0.04138; A=1 B=0 (Y=0 held): 0.02081; A=1 B=0 (Y=1 held): 0.03641; A=1 B=1: 0.007679 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | A=0 B=0 C=0: 8.673e-05; A=0 B=0 C=1: 0.0001737; A=0 B=1 C=0: 0.0001606; A=0 B=1 C=1: 0.000242; A=1 B=0 C=0: 0.0001869; A=1 B=0 C=1: 0.0002247; A=1 B=1 C=0: 0.0002334; A=1 B=1 C=1: 0.0001938 | when !A&!B&C: 0.003548; when !A&!B&!C: 0.002625; when !A&B&C: 0.001354; when !A&B&!C: 0.003446; when A&!B&C: 0.0008273; when A&!B&!C: 0.003523; when A&B&C: 0.000477; when A&B&!C: 0.0009219 | R5, R4 |
| ir_c2_1 | t238 | A=0 B=0: 0.02067; A=0 B=1 (Y=0 held): 0.02079; A=0 B=1 (Y=1 held): 0.04138; A=1 B=0 (Y=0 held): 0.02081; A=1 B=0 (Y=1 held): 0.03641; A=1 B=1: 0.007679 | sky130_fd_sc_hd__maj3_1 A->X (B=1 C=0) | A=0 B=0 C=0: 8.673e-05; A=0 B=0 C=1: 0.0001737; A=0 B=1 C=0: 0.0001606; A=0 B=1 C=1: 0.000242; A=1 B=0 C=0: 0.0001869; A=1 B=0 C=1: 0.0002247; A=1 B=1 C=0: 0.0002334; A=1 B=1 C=1: 0.0001938 | when !A&!B&C: 0.003548; when !A&!B&!C: 0.002625; when !A&B&C: 0.001354; when !A&B&!C: 0.003446; when A&!B&C: 0.0008273; when A&!B&!C: 0.003523; when A&B&C: 0.000477; when A&B&!C: 0.0009219 | R6, R4 |
| ir_dly4_1 | t272 | A=0: 0.02087; A=1: 0.02087 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | A=0: 0.0003007; A=1: 0.0003825 | when A: 0.001372; when !A: 0.006981 | R8, R7 |
| ir_dly4_1 | t238 | A=0: 0.02087; A=1: 0.02087 | sky130_fd_sc_hd__dlygate4sd3_1 A->X | A=0: 0.0003007; A=1: 0.0003825 | when A: 0.001372; when !A: 0.006981 | R9, R7 |

A state in which the cell holds either output value (the C-element with its inputs apart) is written once per held value; the mean above counts each input state once.

## Area, T238 beside T272

| cell | T272 um^2 | T238 um^2 | T238/T272 | goal | runs |
|---|---|---|---|---|---|
| ir_inv_1 | 3.7536 | 3.2844 | 0.875 | — | R2, R3 |
| ir_c2_1 | 11.2608 | 10.9480 | 0.9722 | at most 0.875 (issue 6): not met | R5, R6 |
| ir_dly4_1 | 16.2656 | 14.2324 | 0.875 | at most 0.875 (issue 7): met | R8, R9 |
| ir_tap | 1.2512 | 1.0948 | 0.875 | — | R12, R13 |
| ir_fill_1 | 1.2512 | 1.0948 | 0.875 | — | R15, R16 |

## ir_dly4_1 beside sky130_fd_sc_hd__dlygate4sd3_1

| cell | template | corner | area um^2 | rise ps | fall ps | ps per um^2 | sigma rise ps | sigma fall ps | sigma/mean | runs |
|---|---|---|---|---|---|---|---|---|---|---|
| ir_dly4_1 | t272 | tt | 16.2656 | 1639 | 1446 | 88.87 | 22.96 | 14.33 | 0.01406 | R8, R17 |
| ir_dly4_1 | t272 | ss | 16.2656 | 2889 | 2704 | 166.2 | 43.61 | 31.36 | 0.01516 | R8, R18 |
| ir_dly4_1 | t272 | ff | 16.2656 | 1096 | 917.3 | 56.39 | 14.56 | 8.57 | 0.01332 | R8, R19 |
| ir_dly4_1 | t238 | tt | 14.2324 | 1625 | 1434 | 100.8 | 23.53 | 16.41 | 0.01452 | R9, R20 |
| ir_dly4_1 | t238 | ss | 14.2324 | 2862 | 2681 | 188.3 | 45.18 | 37.01 | 0.01583 | R9, R21 |
| ir_dly4_1 | t238 | ff | 14.2324 | 1088 | 910.9 | 64 | 14.9 | 9.406 | 0.01373 | R9, R22 |
| sky130_fd_sc_hd__dlygate4sd3_1 | kit | tt | 10.0096 | 587.9 | 588.1 | 58.73 | 10.94 | 11.86 | 0.02025 | R7, R23 |
| sky130_fd_sc_hd__dlygate4sd3_1 | kit | ss | 10.0096 | 1150 | 1215 | 114.9 | 24.83 | 29.31 | 0.02424 | R7, R23 |
| sky130_fd_sc_hd__dlygate4sd3_1 | kit | ff | 10.0096 | 407.3 | 388.4 | 38.8 | 6.805 | 6.765 | 0.01749 | R7, R23 |

Delays from the comparison bench (arc A->X, window 8 ns after each edge); ps per um^2 is the smaller of the two delays over the area; sigma from the 50-sample mismatch run at the corner's mismatch section (Library specification, §6), and sigma/mean that of the edge that spreads most, over the mismatch run's own mean.

## ir_dly4_1 goals (issue 7)

| goal | corner | ir_dly4_1, T272 | bound | result | runs |
|---|---|---|---|---|---|
| delay per um^2, at least the kit cell's | tt | 88.87 | 58.73 | met | R8, R7 |
| delay per um^2, at least the kit cell's | ss | 166.2 | 114.9 | met | R8, R7 |
| delay per um^2, at least the kit cell's | ff | 56.39 | 38.8 | met | R8, R7 |
| sigma/mean, no larger than the kit cell's | tt | 0.01406 | 0.02025 | met | R17, R23 |
| sigma/mean, no larger than the kit cell's | ss | 0.01516 | 0.02424 | met | R18, R23 |
| sigma/mean, no larger than the kit cell's | ff | 0.01332 | 0.01749 | met | R19, R23 |
| T238 area over T272, at most 0.875 | — | 0.875 | 0.875 | met | R8, R9 |

The goals of issue 7 for ir_dly4_1 in T272, each against its kit cell on the same bench at the same corner.

## ir_dlat_1 beside sky130_fd_sc_hd__dlxtp_1

| cell | arc | corner | area um^2 | rise ps | fall ps | energy per cycle fJ | nW per input state | kit Liberty rise ps | kit Liberty fall ps | runs |
|---|---|---|---|---|---|---|---|---|---|---|
| ir_dlat_1 | D->Q (GATE=1) | tt | not built | not built | not built | not built | not built | not built | not built | — |
| sky130_fd_sc_hd__dlxtp_1 | D->Q (GATE=1) | tt | 15.0144 | 331.6 | 235.2 | 70.63 | D=0 GATE=1: 0.0004637; D=1 GATE=1: 0.0004755 | 337.1 | 234.6 | R10 |

ir_dlat_1 is not built yet (issue 8): sky130_fd_sc_hd__dlxtp_1 is measured alone, on the arc D->Q (GATE=1) (the latch open). The latch's clock arcs and setup are not measured here; they come with ir_dlat_1 (issue 8).

## Cost of characterization

| cell | template | signal pins | tt core-s | ss core-s | ff core-s | all corners core-s | ngspice runs | goal | runs |
|---|---|---|---|---|---|---|---|---|---|
| ir_inv_1 | t272 | 2 | 9.6 | 9.5 | 9.7 | 28.8 | 177 | at most 60: met | R24 |
| ir_inv_1 | t238 | 2 | 8.9 | 8.1 | 9.1 | 26.1 | 177 | at most 60: met | R25 |
| ir_c2_1 | t272 | 3 | 41.7 | 34.3 | 49.4 | 125.4 | 344 | — | R26 |
| ir_c2_1 | t238 | 3 | 40.7 | 35.5 | 48.4 | 124.6 | 344 | — | R27 |
| ir_dly4_1 | t272 | 2 | 16.5 | 17.8 | 17.0 | 51.3 | 173 | at most 60: met | R28 |
| ir_dly4_1 | t238 | 2 | 16.2 | 17.7 | 16.9 | 50.8 | 172 | at most 60: met | R29 |
| ir_tap | t272 | 0 | 0.1 | 0.1 | 0.1 | 0.2 | 3 | — | R30 |
| ir_tap | t238 | 0 | 0.1 | 0.1 | 0.1 | 0.3 | 3 | — | R31 |
| ir_fill_1 | t272 | 0 | 0.1 | 0.1 | 0.1 | 0.3 | 3 | — | R32 |
| ir_fill_1 | t238 | 0 | 0.1 | 0.1 | 0.1 | 0.3 | 3 | — | R33 |

Core-seconds of the characterizer's runs (one ngspice session per cell, template and corner, make char), as it records them; the goal (issue 7): a cell with 2 signal pins in at most 60 core-seconds over its 3 corners. They are timings of the machine that ran them: the report test holds each row's run count, not its seconds.

## T272 before and after its HVTP band (issue 13)

| item | figure | before | after | after/before | runs |
|---|---|---|---|---|---|
| template | pfet row top um | 2.485 | 2.35 | 0.9457 | — |
| template | pfet widest finger um | 1 | 0.865 | 0.865 | — |
| ir_inv_1 | area um^2 | 3.7536 | 3.7536 | 1 | R2 |
| ir_inv_1 | delay rise ps | 56.33 | 56.27 | 0.9988 | R2 |
| ir_inv_1 | delay fall ps | 36.96 | 36.92 | 0.999 | R2 |
| ir_inv_1 | energy per cycle fJ | 21.72 | 21.68 | 0.9982 | R2 |
| ir_c2_1 | area um^2 | 10.0096 | 11.2608 | 1.125 | R5 |
| ir_c2_1 | delay rise ps | 185.6 | 181.3 | 0.977 | R5 |
| ir_c2_1 | delay fall ps | 268.2 | 255.2 | 0.9514 | R5 |
| ir_c2_1 | energy per cycle fJ | 46.34 | 46.21 | 0.9972 | R5 |
| ir_dly4_1 | area um^2 | 16.2656 | 16.2656 | 1 | R8 |
| ir_dly4_1 | delay rise ps | 1654 | 1639 | 0.9912 | R8 |
| ir_dly4_1 | delay fall ps | 1461 | 1446 | 0.9894 | R8 |
| ir_dly4_1 | energy per cycle fJ | 100 | 99.16 | 0.9916 | R8 |
| ir_tap | area um^2 | 1.2512 | 1.2512 | 1 | R12 |
| ir_fill_1 | area um^2 | 1.2512 | 1.2512 | 1 | R15 |

Before: bench/t272_before_band.txt, the figures of the report committed before the band (its runs named there); after: this report's bench runs at tt and the template file. The band (2.53 to 2.72 um, Library specification, §4) keeps every pfet gate 0.18 um below it (hvtp.4), so the pfet row's top and its widest finger come down.

## Pictures (drawn by make report under build/report/, not committed)

- build/report/layout/<template>/<cell>.png: each cell's layout in each template (t272, t238), drawn by KLayout with the kit's layer properties (bench/pictures.py).
- build/report/hold/<template>/<cell>_<corner>.svg: the hold waveform of ir_c2_1 (Library specification, §9) at each corner of its hold gate, drawn from the samples the gate judged (signoff/sim/hold.py).

## Not measured

- Delay, energy and leakage of ir_tap and sky130_fd_sc_hd__tapvpwrvgnd_1; ir_fill_1 and sky130_fd_sc_hd__fill_1: no signal pin, no arc to time; their area alone is given.
- ir_dlat_1: not built yet (not on library.tcl; issue 8): sky130_fd_sc_hd__dlxtp_1's figures are given alone.
- clock arcs and setup of sky130_fd_sc_hd__dlxtp_1: not measured by this bench yet; they come with ir_dlat_1 (issue 8).
- leakage of sky130_fd_sc_hd__dlxtp_1 in the states without GATE=1: closed, a latch holds a value that no static input sets, and the bench's DC solution finds none (bench/pairs.txt LEAK_ONLY); the held states come with ir_dlat_1 (issue 8).

## Runs

| run | command | commit | date |
|---|---|---|---|
| R1 | `bench/compare.py --kit sky130_fd_sc_hd__inv_1 --arc A:Y --corner tt --settle-ns 2 --kit-liberty --out build/report/bench/kit/sky130_fd_sc_hd__inv_1` | 9389cdb | 2026-12-18 |
| R2 | `bench/compare.py --cell ir_inv_1 --template t272 --arc A:Y --corner tt --settle-ns 2 --out build/report/bench/t272/ir_inv_1` | bad493e | 2026-12-18 |
| R3 | `bench/compare.py --cell ir_inv_1 --template t238 --arc A:Y --corner tt --settle-ns 2 --out build/report/bench/t238/ir_inv_1` | bad493e | 2026-12-18 |
| R4 | `bench/compare.py --kit sky130_fd_sc_hd__maj3_1 --arc A:X --side B=1,C=0 --corner tt --settle-ns 2 --kit-liberty --out build/report/bench/kit/sky130_fd_sc_hd__maj3_1` | 9389cdb | 2026-12-18 |
| R5 | `bench/compare.py --cell ir_c2_1 --template t272 --arc A:Y --side B=lead --corner tt --settle-ns 2 --out build/report/bench/t272/ir_c2_1` | bad493e | 2026-12-18 |
| R6 | `bench/compare.py --cell ir_c2_1 --template t238 --arc A:Y --side B=lead --corner tt --settle-ns 2 --out build/report/bench/t238/ir_c2_1` | bad493e | 2026-12-18 |
| R7 | `bench/compare.py --kit sky130_fd_sc_hd__dlygate4sd3_1 --arc A:X --corner tt --corner ss --corner ff --settle-ns 8 --kit-liberty --out build/report/bench/kit/sky130_fd_sc_hd__dlygate4sd3_1` | 9389cdb | 2026-12-18 |
| R8 | `bench/compare.py --cell ir_dly4_1 --template t272 --arc A:X --corner tt --corner ss --corner ff --settle-ns 8 --out build/report/bench/t272/ir_dly4_1` | bad493e | 2026-12-18 |
| R9 | `bench/compare.py --cell ir_dly4_1 --template t238 --arc A:X --corner tt --corner ss --corner ff --settle-ns 8 --out build/report/bench/t238/ir_dly4_1` | bad493e | 2026-12-18 |
| R10 | `bench/compare.py --kit sky130_fd_sc_hd__dlxtp_1 --arc D:Q --side GATE=1 --corner tt --settle-ns 2 --leak-only GATE=1 --kit-liberty --out build/report/bench/kit/sky130_fd_sc_hd__dlxtp_1` | 9389cdb | 2026-12-18 |
| R11 | `bench/compare.py --kit sky130_fd_sc_hd__tapvpwrvgnd_1 --area-only --out build/report/bench/kit/sky130_fd_sc_hd__tapvpwrvgnd_1` | 9389cdb | 2026-12-18 |
| R12 | `bench/compare.py --cell ir_tap --template t272 --area-only --out build/report/bench/t272/ir_tap` | bad493e | 2026-12-18 |
| R13 | `bench/compare.py --cell ir_tap --template t238 --area-only --out build/report/bench/t238/ir_tap` | bad493e | 2026-12-18 |
| R14 | `bench/compare.py --kit sky130_fd_sc_hd__fill_1 --area-only --out build/report/bench/kit/sky130_fd_sc_hd__fill_1` | 9389cdb | 2026-12-18 |
| R15 | `bench/compare.py --cell ir_fill_1 --template t272 --area-only --out build/report/bench/t272/ir_fill_1` | bad493e | 2026-12-18 |
| R16 | `bench/compare.py --cell ir_fill_1 --template t238 --area-only --out build/report/bench/t238/ir_fill_1` | bad493e | 2026-12-18 |
| R17 | `char/mismatch.py --cell ir_dly4_1 --template t272 --corner tt` | bad493e | 2026-12-17 |
| R18 | `char/mismatch.py --cell ir_dly4_1 --template t272 --corner ss` | bad493e | 2026-12-17 |
| R19 | `char/mismatch.py --cell ir_dly4_1 --template t272 --corner ff` | bad493e | 2026-12-17 |
| R20 | `char/mismatch.py --cell ir_dly4_1 --template t238 --corner tt` | bad493e | 2026-12-17 |
| R21 | `char/mismatch.py --cell ir_dly4_1 --template t238 --corner ss` | bad493e | 2026-12-17 |
| R22 | `char/mismatch.py --cell ir_dly4_1 --template t238 --corner ff` | bad493e | 2026-12-17 |
| R23 | `char/mismatch.py --kit sky130_fd_sc_hd__dlygate4sd3_1 --arc A:X --corner tt --corner ss --corner ff` | 9389cdb | 2026-12-18 |
| R24 | `char/characterize.py ir_inv_1 t272 {tt,ss,ff}` | 2d53657 | 2026-12-17 |
| R25 | `char/characterize.py ir_inv_1 t238 {tt,ss,ff}` | 2d53657 | 2026-12-17 |
| R26 | `char/characterize.py ir_c2_1 t272 {tt,ss,ff}` | 2d53657 | 2026-12-17 |
| R27 | `char/characterize.py ir_c2_1 t238 {tt,ss,ff}` | 2d53657 | 2026-12-18 |
| R28 | `char/characterize.py ir_dly4_1 t272 {tt,ss,ff}` | 2d53657 | 2026-12-17 |
| R29 | `char/characterize.py ir_dly4_1 t238 {tt,ss,ff}` | 2d53657 | 2026-12-17 |
| R30 | `char/characterize.py ir_tap t272 {tt,ss,ff}` | bad493e | 2026-12-17 |
| R31 | `char/characterize.py ir_tap t238 {tt,ss,ff}` | bad493e | 2026-12-17 |
| R32 | `char/characterize.py ir_fill_1 t272 {tt,ss,ff}` | bad493e | 2026-12-17 |
| R33 | `char/characterize.py ir_fill_1 t238 {tt,ss,ff}` | bad493e | 2026-12-17 |
