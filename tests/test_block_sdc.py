"""The routed block's constraints and corners against the specification.

block/block.sdc and the sta step's constants (block/gate.py) against Library specification §10,
the corner lines of library.tcl against §6; the values are the table in tests/block_util.py,
written from the specification, not read from those files.

Each §10 item has planted SDC copies (tests/cases/block/sdc_*.patch): a figure just past its
value on each side, a wrong clock or cell, a port left out. Each copy runs through OpenSTA in
the sta step (gate.py sta tt --sdc COPY --spef <built SPEF>), which judges the constraints
OpenSTA wrote back, and must fail for that item. The corner plants
(tests/cases/block/corners_*.patch) change one corner of a copy of library.tcl.
"""
import importlib.util
import re
import shutil
import sys

import pytest

from block_util import (BLOCK, CASES, SPEC_CORNERS, SPEC_SDC, TOP, ParseError, apply_patch,
                        differences, gate, parse_sdc, tree_copy, verdict)

sys.path.insert(0, str(TOP))
import library  # noqa: E402

_spec = importlib.util.spec_from_file_location("block_gate_sdc", BLOCK / "gate.py")
G = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(G)

BUILD = TOP / "build"
OUT = BUILD / "block"

# The §10 items by kind; each kind has its plants.
FIGURES = ["period", "input_delay", "output_delay", "uncertainty", "derate_late", "derate_early",
           "max_transition", "load"]                      # just above (hi) and just below (lo)
NAMES = ["clock", "input_delay_clock", "output_delay_clock", "uncertainty_clock",
         "driving_cell"]                                  # the wrong clock or cell
PORT_SETS = ["input_delay_ports", "output_delay_ports", "load_ports",
             "driving_ports"]                             # a port left out
FLAGS = ["clock_virtual"]                                 # the clock on a port


def plants_of(item):
    """{side: patch name} of a §10 item."""
    if item in FIGURES:
        return {"hi": f"sdc_{item}_hi.patch", "lo": f"sdc_{item}_lo.patch"}
    if item in NAMES:
        return {"wrong": f"sdc_{item}_wrong.patch"}
    if item in PORT_SETS:
        return {"left_out": f"sdc_{item}_left_out.patch"}
    if item in FLAGS:
        return {"port": "sdc_clock_virtual_port.patch"}
    raise KeyError(item)


# Each plant: (patch, item it plants, side, other items the same edit also changes). A plant
# with the wrong clock adds that clock, which the clock item reports too.
PLANTS = [(p, item, side, set()) for item in FIGURES + PORT_SETS + FLAGS
          for side, p in plants_of(item).items()]
PLANTS += [
    ("sdc_clock_wrong.patch", "clock", "wrong",
     {"input_delay_clock", "output_delay_clock", "uncertainty_clock"}),
    ("sdc_input_delay_clock_wrong.patch", "input_delay_clock", "wrong", {"clock"}),
    ("sdc_output_delay_clock_wrong.patch", "output_delay_clock", "wrong", {"clock"}),
    ("sdc_uncertainty_clock_wrong.patch", "uncertainty_clock", "wrong", {"clock"}),
    # ir_inv_1 from its input pin: OpenSTA takes it, the judge must not.
    ("sdc_driving_cell_pin.patch", "driving_cell", "wrong", set()),
    # One port of several with another figure, the rest as §10.
    ("sdc_input_delay_one_port.patch", "input_delay", "hi", set()),
    ("sdc_output_delay_one_port.patch", "output_delay", "lo", set()),
    ("sdc_load_one_port.patch", "load", "hi", set()),
    ("sdc_derate_swapped.patch", "derate_late", "lo", {"derate_early"}),
    ("sdc_output_delay_missing.patch", "output_delay_ports", "missing", set()),
    # A constraint §10 does not list: the written-back line is not one the judge reads.
    ("sdc_extra_false_path.patch", "read", "extra", set()),
]
# Plants OpenSTA itself refuses (an error while reading the SDC, so nothing is written back):
# (patch, item it plants, text the failure must show).
REFUSED = [
    # The library holds no other cell with an output to drive from; a cell it does not hold
    # is an OpenSTA error.
    ("sdc_driving_cell_wrong.patch", "driving_cell", "'ir_inv_2' not found"),
    ("sdc_garbled.patch", "read", "Error 341: block.sdc line 14, incomplete command"),
]


def need(path):
    assert path.is_file() and path.stat().st_size > 0, f"build product missing: {path} (run `make block`)"
    return path


# ------------------------------------------------ the tables

def test_sdc_matches_spec():
    got = parse_sdc((BLOCK / "block.sdc").read_text())
    assert differences(got, SPEC_SDC) == {}


def test_gate_constants_match_spec():
    # The values the sta step judges (written once in gate.py) are §10's.
    assert differences(G.SDC_SPEC, SPEC_SDC) == {}


def test_corners_match_spec():
    assert differences(library.corners(TOP / "library.tcl"), SPEC_CORNERS) == {}


def test_every_sdc_item_has_its_plants_on_each_side():
    kinds = FIGURES + NAMES + PORT_SETS + FLAGS
    assert sorted(kinds) == sorted(SPEC_SDC), "a §10 item without a kind (and so without plants)"
    planted = {(item, side) for _, item, side, _ in PLANTS} | {(item, "wrong") for _, item, _ in REFUSED}
    for item in SPEC_SDC:
        for side, name in plants_of(item).items():
            assert (CASES / name).is_file(), f"{item}: no plant {name}"
            assert (item, side) in planted, f"{item}: plant {name} is not run"
    for name in [p for p, *_ in PLANTS] + [p for p, *_ in REFUSED]:
        assert (CASES / name).is_file(), name
        assert (CASES / name).read_text().startswith("DELIBERATE TEST BUG"), name
    # Every sdc_*.patch is run by a test.
    run = {p for p, *_ in PLANTS} | {p for p, *_ in REFUSED}
    assert {p.name for p in CASES.glob("sdc_*.patch")} == run


# ------------------------------------------------ the plants, through OpenSTA

def _run_planted(tmp_path, patch):
    shutil.copytree(BLOCK, tmp_path / "block")
    apply_patch(CASES / patch, tmp_path)
    out = tmp_path / "out"
    rc, text = gate("--out", out, "sta", "tt", "--sdc", tmp_path / "block" / "block.sdc",
                    "--spef", need(OUT / "block_tt.spef"))
    rpt = out / "sta_tt.rpt"
    assert rpt.is_file(), text
    return rc, rpt.read_text(), out


def _sdc_errors(report):
    """{item: [message]} of the report's `error sdc ITEM: MESSAGE` lines."""
    errs = {}
    for item, msg in re.findall(r"^error sdc (\w+): (.*)$", report, re.M):
        errs.setdefault(item, []).append(msg)
    return errs


@pytest.mark.parametrize("patch,item,side,also", PLANTS, ids=[p[0][4:-6] for p in PLANTS])
def test_planted_sdc_fails_through_opensta(tmp_path, patch, item, side, also):
    rc, report, out = _run_planted(tmp_path, patch)
    assert rc != 0 and report.strip().splitlines()[-1].startswith("verdict: FAIL"), report
    # OpenSTA read the copy and wrote back what it holds; the judge names the planted item.
    assert (out / "sta_tt.sdc").is_file(), report
    errs = _sdc_errors(report)
    assert item in errs, f"{patch}: {item} not named: {report}"
    assert set(errs) <= {item} | also, f"{patch}: other items fail too: {sorted(errs)}"
    if side in ("hi", "lo"):
        # The figure OpenSTA holds lies on the planted side of §10's.
        for msg in errs[item]:
            m = re.match(r"got (\S+), §10: (\S+)", msg)
            assert m, msg
            got, spec = float(m.group(1)), float(m.group(2))
            assert (got > spec) if side == "hi" else (got < spec), msg


@pytest.mark.parametrize("patch,item,text", REFUSED, ids=[p[0][4:-6] for p in REFUSED])
def test_sdc_opensta_refuses_fails(tmp_path, patch, item, text):
    rc, report, out = _run_planted(tmp_path, patch)
    assert rc != 0 and report.strip().splitlines()[-1].startswith("verdict: FAIL"), report
    assert "error sta exited 1" in report and text in report, report
    # Nothing written back: OpenSTA stopped at the SDC.
    assert "sdc read: OpenSTA wrote back no constraints" in report, report


def test_one_port_plant_names_that_port_alone(tmp_path):
    # A check over several ports: one port off, the rest pass.
    rc, report, _ = _run_planted(tmp_path, "sdc_load_one_port.patch")
    assert _sdc_errors(report)["load"] == ["got 0.005100, §10: 0.005000 on ports y[2]"], report


# ------------------------------------------------ the judge on the written-back constraints

def _written():
    return need(OUT / "sta_tt.sdc").read_text()


def _ports():
    text = need(OUT / "sta_tt.log").read_text()
    ports = re.findall(r"^port (\S+) (\S+)$", text, re.M)
    assert ports, "no port lines in the sta log"
    return ports


def test_judge_passes_the_built_constraints():
    assert G.judge_sdc(_written(), _ports(), []) == []


# The figures equal §10's as write_sdc prints them (SDC_DIGITS after the point): one unit of
# the last digit off, on each side, fails.
@pytest.mark.parametrize("old,new,item", [
    ("-period 10.000000", "-period 10.000001", "period"),
    ("-period 10.000000", "-period 9.999999", "period"),
    ("set_load -pin_load 0.005000 [get_ports {y[7]}]", "set_load -pin_load 0.005001 [get_ports {y[7]}]", "load"),
    ("set_load -pin_load 0.005000 [get_ports {y[7]}]", "set_load -pin_load 0.004999 [get_ports {y[7]}]", "load"),
])
def test_judge_fails_one_digit_off(old, new, item):
    text = _written()
    assert old in text, old
    errs = G.judge_sdc(text.replace(old, new, 1), _ports(), [])
    assert len(errs) == 1 and errs[0].startswith(f"sdc {item}: got "), errs


def test_judge_fails_a_cell_other_than_the_spec():
    # The driving cell's name as OpenSTA writes it, changed (no other library cell can drive).
    text = _written().replace("-lib_cell ir_inv_1 ", "-lib_cell ir_inv_2 ", 1)
    errs = G.judge_sdc(text, _ports(), [])
    assert errs and all(e.startswith("sdc driving_cell:") for e in errs), errs


def test_judge_fails_a_driving_input_transition():
    text = _written().replace("-input_transition_rise 0.000000", "-input_transition_rise 0.010000", 1)
    errs = G.judge_sdc(text, _ports(), [])
    assert errs and all(e.startswith("sdc driving_cell:") for e in errs), errs


def test_judge_fails_an_unread_line():
    errs = G.judge_sdc(_written() + "set_input_transition 0.1 [get_ports {a[0]}]\n", _ports(), [])
    assert errs == ["sdc read: cannot read 'set_input_transition 0.1 [get_ports {a[0]}]'"]


def test_judge_fails_without_ports():
    # Without the design's ports nothing could be judged "on every data port".
    errs = G.judge_sdc(_written(), [], [])
    assert any(e.startswith("sdc ports:") for e in errs), errs


def test_judge_fails_each_line_removed():
    lines = [l for l in _written().splitlines() if l.strip() and not l.startswith("#")]
    assert len(lines) > 30, lines
    for n in range(len(lines)):
        kept = lines[:n] + lines[n + 1:]
        assert G.judge_sdc("\n".join(kept) + "\n", _ports(), []), f"passes without {lines[n]!r}"


def test_sta_fails_on_missing_sdc(tmp_path):
    rc, text = gate("--out", tmp_path / "out", "sta", "tt", "--sdc", tmp_path / "none.sdc",
                    "--spef", need(OUT / "block_tt.spef"))
    v = verdict(tmp_path / "out" / "sta_tt.rpt")
    assert rc != 0 and v.startswith("verdict: FAIL") and "SDC missing" in v, text


def test_sta_fails_without_written_constraints(tmp_path):
    text = need(OUT / "sta_tt.log").read_text()
    with pytest.raises(G.Fail, match="wrote back no constraints"):
        G.judge_sta(0, text, "tt", [], tmp_path / "none.sdc")


# ------------------------------------------------ the corners

CORNER_PATCHES = sorted(CASES.glob("corners_*.patch"))


def _library_copy(tmp_path, patch):
    shutil.copy(TOP / "library.tcl", tmp_path / "library.tcl")
    apply_patch(patch, tmp_path)
    return tmp_path / "library.tcl"


@pytest.mark.parametrize("patch", CORNER_PATCHES, ids=lambda p: p.stem)
def test_planted_corner_change_caught(tmp_path, patch):
    got = library.corners(_library_copy(tmp_path, patch))
    d = differences(got, SPEC_CORNERS)
    # A single corner is planted; the others still agree.
    assert len(d) == 1, f"{patch.name}: {d}"


def test_corner_plants_cover_each_column():
    cols = {p.stem.split("_")[-1] for p in CORNER_PATCHES}
    assert {"missing", "rules", "suffix", "temp", "vdd", "section"} <= cols


@pytest.mark.parametrize("patch,corner", [("corners_ss_temp.patch", "ss"), ("corners_ff_vdd.patch", "ff"),
                                          ("corners_ss_suffix.patch", "ss")])
def test_sta_fails_on_a_corner_its_liberty_does_not_match(tmp_path, patch, corner):
    # The copy's library.tcl names a temperature, VDD or suffix the built Liberty lacks.
    tree = tree_copy(tmp_path / "tree")
    apply_patch(CASES / patch, tree)
    rc, text = gate("--build", BUILD, "--out", tmp_path / "out", "sta", corner,
                    "--spef", need(OUT / f"block_{corner}.spef"), gate_py=tree / "block" / "gate.py")
    v = verdict(tmp_path / "out" / f"sta_{corner}.rpt")
    assert rc != 0 and v.startswith("verdict: FAIL"), text
    assert "liberty" in v.lower(), v


def test_garbled_corner_line_is_an_error(tmp_path):
    f = tmp_path / "library.tcl"
    f.write_text((TOP / "library.tcl").read_text().replace(
        "corner tt tt  25 1.80 tt_025C_1v80 rules.openrcx.sky130A.nom.calibre",
        "corner tt tt  25 1.80 tt_025C_1v80"))
    with pytest.raises(library.ListError):
        library.corners(f)


def test_unknown_sdc_command_is_an_error():
    text = (BLOCK / "block.sdc").read_text() + "set_false_path -from [all_inputs]\n"
    with pytest.raises(ParseError):
        parse_sdc(text)


def test_item_given_twice_is_an_error():
    text = (BLOCK / "block.sdc").read_text() + "set_load 0.005 [all_outputs]\n"
    with pytest.raises(ParseError):
        parse_sdc(text)


def test_empty_sdc_differs():
    assert differences(parse_sdc(""), SPEC_SDC)
