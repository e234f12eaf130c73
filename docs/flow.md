# How the library is built

One folder per concern; every build product goes under `build/` (ignored by git).

| folder | what it holds |
|---|---|
| `cells/<cell>/` | the cell's views side by side: `<cell>.tcl` (description, the retargeter's input), `<cell>.cdl` (schematic netlist, written as its own source, never derived from the layout), `<cell>.v` (Verilog model; its `specify` delays are written from the Liberty by `char/verilog_delays.py`), and per template `t272/<cell>.lef`, `t238/<cell>.lef`, and per template and corner `t272/<cell>__<suffix>.lib`, `t238/<cell>__<suffix>.lib` (copied from the build by `make views` and `make char-commit`) |
| `templates/templates.tcl` | every number of every row template (Library specification, §4), and only there |
| `retarget/` | the Magic Tcl retargeter: reads a description and a template name, calls the kit's device generator, places, folds and wires, writes `.mag`, `.gds`, `.lef` |
| `signoff/` | the sign-off gates of the Library specification, §8 (`drc/`, `lvs/`, `sim/`, `lef/`, `xor/`, `liberty/`, and `extract.sh`); each reads its tool's output itself and exits non-zero on a miss or on anything it cannot parse |
| `char/` | characterization: benches (`char/bench/`), measurement, Liberty writing, kept apart |
| `block/` | the routed block: Verilog, SDC, Yosys, OpenROAD and OpenSTA scripts, its steps and gates (`gate.py`); its cells and corners are those of `library.tcl` |
| `tests/` | pytest tests of every gate; `tests/cases/` inputs the project writes itself, `tests/fixtures/` files taken from elsewhere |
| `UNMET.md` | the unmet list (Library specification, §12) |

## Build products (under `build/`, never committed)

For template `<t>` in `t272`, `t238` and cell `<cell>`:

| path | made by |
|---|---|
| `build/<t>/<cell>/<cell>.mag`, `<cell>.gds` | `retarget/emit.tcl` (the GDS holds the cell and its device subcells) |
| `build/<t>/<cell>/<cell>.lef` | the same run (`lef write`) |
| `build/<t>/<cell>/ext/<cell>.spice` | Magic extraction for LVS (no parasitics) |
| `build/<t>/<cell>/pex/<cell>.spice` | Magic extraction with parasitic capacitance, for simulation and characterization |
| `build/<t>/<cell>/*.rpt`, `build/liberty/*.rpt` | gate reports, one per gate, each ending in its verdict |
| `build/<t>/arrays/` | the tap sandwiches and the abutment array (`array`, its one pair sequence in `array.sequence`) checked by the three DRC decks: Magic, `sky130A_mr.drc`, `sky130A.lydrc` (reports `<layout>.magic_drc.rpt`, `.klayout_drc.rpt`, `.lydrc.rpt`) |
| `build/<t>/char/<cell>__<suffix>.lib`, merged `build/<t>/char/irsc_<t>__<suffix>.lib` | the characterizer (`char/char.mk`) |
| `build/block/` | the routed block and its gates |

Corners (Library specification, §6): `tt` = `tt_025C_1v80`, `ss` = `ss_100C_1v60`, `ff` = `ff_n40C_1v95`; `<suffix>` is the long name.

## Make targets

`make library` (the main job) = `cells extract drc cellgates char liberty-signoff block`; `make central` runs the central cell's gates alone; `make views` and `make char-commit` copy the regenerated LEF and Liberty into `cells/`, and `make verilog-delays` writes the models' delays from the Liberty; `make test` builds the library (central cell, block, then the rest) and runs `tests/`.
