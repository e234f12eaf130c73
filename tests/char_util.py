"""Helpers for the characterizer's tests: import char/ modules and fabricate measurement data."""
import copy
import pathlib
import sys

TOP = pathlib.Path(__file__).resolve().parent.parent
CHAR = TOP / "char"
CASES = TOP / "tests" / "cases" / "char"
if str(CHAR) not in sys.path:
    sys.path.insert(0, str(CHAR))

import spec  # noqa: E402
import measure  # noqa: E402

VDD = 1.8


def raw_point(d_out_fall, d_out_rise, tr_fall, tr_rise, cload, vdd=VDD, negative=True):
    """A raw ngspice answer of one point of a negative-unate arc (edge 1: output falls)."""
    if negative:
        d1, d2, s1, s2, v0, v1 = d_out_fall, d_out_rise, tr_fall, tr_rise, vdd, 0.0
    else:
        d1, d2, s1, s2, v0, v1 = d_out_rise, d_out_fall, tr_rise, tr_fall, 0.0, vdd
    q_cl = cload * 1e-12 * vdd
    return {"d1": d1 * 1e-9, "d2": d2 * 1e-9, "s1": s1 * 1e-9, "s2": s2 * 1e-9,
            # VPWR delivers C V on the output rise (plus 1 fC internal), ~0 on the fall
            "q1": -1e-15 if negative else -(q_cl + 1e-15), "q2": -(q_cl + 1e-15) if negative else -1e-15,
            "qin1": -4.5e-15, "qin2": 4.4e-15, "v0": v0, "v1e": v1, "v1": v1, "v2": v0}


def synthetic_cell(cmax=0.2, corner="tt", template="t272", scale=1.0):
    """Complete, valid measurement data for ir_inv_1 as characterize.py writes it."""
    slews = list(spec.SLEW_AXIS)
    loads = measure.load_axis(cmax)

    def tab(a, b, c):
        return [[scale * (a + b * s + c * l) for l in loads] for s in slews]

    return {
        "cell": "ir_inv_1", "template": template, "corner": corner,
        "suffix": spec.CORNERS[corner]["suffix"], "vdd": spec.CORNERS[corner]["vdd"],
        "temp": spec.CORNERS[corner]["temp"], "kind": "comb", "area": 3.7536,
        "leakage": [{"when": "!A", "value": 0.0034}, {"when": "A", "value": 0.5}],
        "inputs": {"A": {"rise_capacitance": 0.00231, "fall_capacitance": 0.00229}},
        "outputs": {"Y": {"function": "(!A)", "max_capacitance": cmax, "arcs": [{
            "related": "A", "sense": "negative_unate", "side": {}, "slews": slews, "loads": loads,
            "tables": {"cell_rise": tab(0.02, 0.1, 5.0), "cell_fall": tab(0.015, 0.05, 4.0),
                       "rise_transition": tab(0.015, 0.05, 7.0), "fall_transition": tab(0.008, 0.05, 5.0),
                       "rise_power": tab(0.008, 0.002, 1.6), "fall_power": tab(-0.002, 0.001, -1.6)}}]}},
    }


def physical_cell(cell="ir_fill_1", corner="tt", template="t272"):
    return {"cell": cell, "template": template, "corner": corner, "suffix": spec.CORNERS[corner]["suffix"],
            "vdd": spec.CORNERS[corner]["vdd"], "temp": spec.CORNERS[corner]["temp"], "kind": "physical",
            "area": 1.2512, "leakage": [{"when": None, "value": 0.0}]}


def deep(d):
    return copy.deepcopy(d)


C2 = "ir_c2_1"
# The C-element's static states as the characterizer names them (inputs, then the output).
C2_WHENS = ["!A&!B&!Y", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y", "A&B&Y"]


def c2_entry():
    """The characterizer's entry for ir_c2_1, read from its description and arcs file (listed
    in library.tcl or not)."""
    import cells
    return cells.entry(C2)


def synthetic_c2(cmax=0.09, corner="tt", template="t272", scale=1.0):
    """Complete, valid measurement data for ir_c2_1 as characterize.py writes it: two
    positive-unate arcs, six leakage states, B's figures unlike A's."""
    slews = list(spec.SLEW_AXIS)
    loads = measure.load_axis(cmax)

    def tab(a, b, c):
        return [[scale * (a + b * s + c * l) for l in loads] for s in slews]

    def arc(rel, k, side):
        return {"related": rel, "sense": "positive_unate", "side": {}, "rise_side": {side: 1},
                "fall_side": {side: 0}, "slews": slews, "loads": loads,
                "tables": {"cell_rise": tab(0.06 * k, 0.1, 12.0), "cell_fall": tab(0.1 * k, 0.2, 5.0),
                           "rise_transition": tab(0.03 * k, 0.05, 16.0),
                           "fall_transition": tab(0.02 * k, 0.05, 6.0),
                           "rise_power": tab(0.004 * k, 0.002, 1.6),
                           "fall_power": tab(0.01 * k, 0.001, -1.6)}}

    return {
        "cell": C2, "template": template, "corner": corner,
        "suffix": spec.CORNERS[corner]["suffix"], "vdd": spec.CORNERS[corner]["vdd"],
        "temp": spec.CORNERS[corner]["temp"], "kind": "state", "area": 10.0096,
        "leakage": [{"when": w, "value": v} for w, v in zip(
            C2_WHENS, [0.0207, 0.0209, 0.0414, 0.0208, 0.0364, 0.0077])],
        "inputs": {"A": {"rise_capacitance": 0.00195, "fall_capacitance": 0.00186},
                   "B": {"rise_capacitance": 0.00188, "fall_capacitance": 0.00178}},
        "outputs": {"Y": {"function": "IQ", "max_capacitance": cmax,
                          "arcs": [arc("A", 1.0, "B"), arc("B", 1.1, "A")]}},
    }
