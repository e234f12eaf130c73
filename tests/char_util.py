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
            "qin1": -4.5e-15, "qin2": 4.4e-15, "v0": v0, "v1": v1, "v2": v0}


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
