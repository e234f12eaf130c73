"""Tests of signoff/liberty/verilog_delays_check.py (Library specification, §7, §8: the
Verilog model's delays equal the Liberty values they were taken from: T272, tt, input-slew
index 0, load index 0)."""
import re

import pytest

from liberty_util import CASES, TOP, gate

LIB = CASES / "syn_inv__tt_025C_1v80.lib"
# cell_rise[0][0] and cell_fall[0][0] of the synthetic tt file
RISE, FALL = "0.0198000", "0.0148500"

MODEL = """`timescale 1ns / 1ps
module syn_inv (input A, output Y);
    assign Y = ~A;
    specify
        // delays from the Liberty
        (A => Y) = ({r}, {f});
    endspecify
endmodule
"""


def check(tmp_path, text, lib=LIB):
    v = tmp_path / "syn_inv.v"
    v.write_text(text)
    return gate("verilog_delays_check.py", "--verilog", v, "--lib", lib)


def test_synthetic_values():
    from liberty_util import _rows, _values_span
    t = LIB.read_text()
    for g, want in (("cell_rise", RISE), ("cell_fall", FALL)):
        a, b = _values_span(t, g, "Y")
        assert _rows(t[a:b])[0][0] == float(want)


def test_equal_passes(tmp_path):
    rc, out = check(tmp_path, MODEL.format(r=RISE, f=FALL))
    assert rc == 0, out
    rc, out = check(tmp_path, MODEL.format(r="0.0198", f="0.01485"))  # same figure, fewer zeros
    assert rc == 0, out
    rc, out = check(tmp_path, MODEL.format(r="0.0198:0.0198:0.0198", f=FALL))
    assert rc == 0, out


@pytest.mark.parametrize("r,f", [
    ("0.0199", FALL), (RISE, "0.0149"),            # one figure off
    ("0.0197", FALL), (RISE, "0.0148"),            # off on the other side
    (FALL, RISE),                                  # rise and fall swapped
    ("0.02", FALL),                                # rounded coarser than equal
    ("0.0198:0.0198:0.0200", FALL),                # min:typ:max not one figure
    ("19.8", "14.85"),                             # ps figures under a ns timescale
])
def test_unequal_fails(tmp_path, r, f):
    rc, out = check(tmp_path, MODEL.format(r=r, f=f))
    assert rc != 0, out


def test_timescale_followed(tmp_path):
    text = MODEL.format(r="19.8", f="14.85").replace("`timescale 1ns / 1ps", "`timescale 1ps / 1ps")
    rc, out = check(tmp_path, text)
    assert rc == 0, out
    rc, out = check(tmp_path, MODEL.format(r=RISE, f=FALL).replace("`timescale 1ns / 1ps\n", ""))
    assert rc != 0 and "timescale" in out


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("(A => Y) = (0.0198000, 0.0148500);", ""),      # path missing
    lambda t: t.replace("endspecify", "(B => Y) = (0.1, 0.1);\n    endspecify"),  # extra path
    lambda t: t.replace("endspecify", ""),                              # unbalanced
    lambda t: t.replace("(A => Y)", "(A =>> Y)"),                       # unreadable
    lambda t: "",                                                       # empty
])
def test_garbled_or_mismatched_fails(tmp_path, edit):
    rc, out = check(tmp_path, edit(MODEL.format(r=RISE, f=FALL)))
    assert rc != 0, out


def test_missing_liberty_fails(tmp_path):
    rc, out = check(tmp_path, MODEL.format(r=RISE, f=FALL), lib=tmp_path / "none.lib")
    assert rc != 0


def test_project_models():
    """The committed models of every cell against the committed T272 tt Liberty."""
    rc, out = gate("verilog_delays_check.py", "--top", TOP)
    assert rc == 0, out
    assert "ir_inv_1 A->Y rise" in out and "ir_inv_1 A->Y fall" in out


# ---- two arcs: the synthetic C-element (a statetable cell) -------------------------------

LIB_C2 = CASES / "syn_c2__tt_025C_1v80.lib"
# cell_rise[0][0] and cell_fall[0][0] of each arc of the synthetic file
C2_DELAYS = {"A": ("0.0670000", "0.1045000"), "B": ("0.0730000", "0.1145000")}

MODEL_C2 = """`timescale 1ns / 1ps
primitive syn_c2_udp (Y, A, B);
    output Y;
    reg Y;
    input A, B;
    table
        0 0 : ? : 0 ;
        1 1 : ? : 1 ;
        0 1 : ? : - ;
        1 0 : ? : - ;
    endtable
endprimitive
module syn_c2 (input A, input B, output Y);
    syn_c2_udp c (Y, A, B);
    specify
        (A => Y) = ({ar}, {af});
        (B => Y) = ({br}, {bf});
    endspecify
endmodule
"""


def c2_model(**kw):
    v = {"ar": C2_DELAYS["A"][0], "af": C2_DELAYS["A"][1], "br": C2_DELAYS["B"][0], "bf": C2_DELAYS["B"][1]}
    v.update(kw)
    return MODEL_C2.format(**v)


def check_c2(tmp_path, text):
    v = tmp_path / "syn_c2.v"
    v.write_text(text)
    return gate("verilog_delays_check.py", "--verilog", v, "--lib", LIB_C2)


def test_two_arcs_equal_pass(tmp_path):
    rc, out = check_c2(tmp_path, c2_model())
    assert rc == 0, out
    assert out.count("PASS syn_c2 ") == 4, out


@pytest.mark.parametrize("kw,bad", [
    ({"br": "0.0731"}, "B->Y rise"), ({"bf": "0.1144"}, "B->Y fall"),   # one figure of B off
    ({"ar": "0.0671"}, "A->Y rise"),
    ({"br": C2_DELAYS["A"][0], "bf": C2_DELAYS["A"][1]}, "B->Y"),       # B given A's delays
])
def test_two_arcs_one_off_fails_alone(tmp_path, kw, bad):
    rc, out = check_c2(tmp_path, c2_model(**kw))
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    assert rc != 0 and fails and all(bad in l for l in fails), out


@pytest.mark.parametrize("edit,word", [
    (lambda t: re.sub(r"\n\s*\(B => Y\)[^\n]*", "", t), "Liberty arc without a specify path"),
    (lambda t: t.replace("(B => Y)", "(C => Y)"), "specify path without a Liberty arc"),
])
def test_two_arcs_path_missing_fails(tmp_path, edit, word):
    rc, out = check_c2(tmp_path, edit(c2_model()))
    assert rc != 0 and word in out, out
