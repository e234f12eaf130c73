"""Liberty writing: one library per cell, and the merged library per template and corner.

Input is the measurement data (the JSON characterize.py writes beside each library), never
ngspice output. The form copies sky130_fd_sc_hd (units, templates, voltage_map, pg_pin,
thresholds); the numbers are the project's own. Data that is incomplete or not a finite
number raises LibertyError: no file is written from it.

    liberty.py merge --name NAME -o OUT.lib DATA.json [DATA.json ...]
"""
import argparse
import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cells as celltable  # noqa: E402
import spec  # noqa: E402

TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
POWERS = ("fall_power", "rise_power")


class LibertyError(Exception):
    pass


def num(v, where):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise LibertyError(f"{where}: {v!r} is not a finite number")
    v = float(v) + 0.0   # no "-0.0"
    if v == 0.0 or abs(v) >= 1e-4:
        return f"{v:.10f}"
    return f"{v:.6e}"


def row(vals, where):
    return ", ".join(num(v, f"{where}[{i}]") for i, v in enumerate(vals))


def check_axis(vals, n, where):
    if not isinstance(vals, list) or len(vals) != n:
        raise LibertyError(f"{where}: want {n} points, got {vals!r}")
    prev = None
    for i, v in enumerate(vals):
        num(v, f"{where}[{i}]")
        if prev is not None and not v > prev:
            raise LibertyError(f"{where}: not increasing at {i}")
        prev = v


def table(name, template, slews, loads, values, ind, where):
    check_axis(slews, len(spec.SLEW_AXIS), f"{where}.index_1")
    check_axis(loads, spec.LOAD_POINTS, f"{where}.index_2")
    if not isinstance(values, list) or len(values) != len(slews):
        raise LibertyError(f"{where}: table has {len(values) if isinstance(values, list) else values!r} rows")
    lines = [f'{ind}{name} ("{template}") {{',
             f'{ind}    index_1("{row(slews, where)}");',
             f'{ind}    index_2("{row(loads, where)}");']
    rows = []
    for i, r in enumerate(values):
        if not isinstance(r, list) or len(r) != len(loads):
            raise LibertyError(f"{where}: row {i} has the wrong length")
        rows.append(f'"{row(r, f"{where}[{i}]")}"')
    sep = ", \\\n" + ind + "        "
    lines.append(f"{ind}    values({sep.join(rows)});")
    lines.append(f"{ind}}}")
    return lines


def header(name, corner, comment_lines):
    c = spec.CORNERS[corner]
    v = c["vdd"]
    seven = ", ".join(str(k) for k in range(1, 8))
    out = [f'library ("{name}") {{']
    for cl in comment_lines:
        out.append(f"    /* {cl} */")
    out += [
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        f'    time_unit : "{spec.TIME_UNIT}";',
        f'    voltage_unit : "{spec.VOLTAGE_UNIT}";',
        f'    leakage_power_unit : "{spec.LEAKAGE_UNIT}";',
        f'    current_unit : "{spec.CURRENT_UNIT}";',
        '    pulling_resistance_unit : "1kohm";',
        f'    capacitive_load_unit(1.0000000000, "{spec.CAP_UNIT}");',
        "    revision : 1.0000000000;",
        "    default_cell_leakage_power : 0.0000000000;",
        "    default_fanout_load : 1.0000000000;",
        "    default_inout_pin_cap : 0.0000000000;",
        "    default_input_pin_cap : 0.0000000000;",
        f"    default_max_transition : {num(spec.MAX_TRANSITION, 'max_transition')};",
        "    default_output_pin_cap : 0.0000000000;",
        "    default_leakage_power_density : 0.0000000000;",
        f'    default_operating_conditions : "{c["suffix"]}";',
        f'    operating_conditions ("{c["suffix"]}") {{',
        f"        voltage : {num(v, 'vdd')};",
        "        process : 1.0000000000;",
        f"        temperature : {num(c['temp'], 'temp')};",
        '        tree_type : "balanced_tree";',
        "    }",
        '    power_lut_template ("power_outputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{seven}");',
        f'        index_2("{seven}");',
        "    }",
        '    lu_table_template ("del_1_7_7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{seven}");',
        f'        index_2("{seven}");',
        "    }",
        f'    voltage_map("VGND", {num(0.0, "v")});',
        f'    voltage_map("VNB", {num(0.0, "v")});',
        f'    voltage_map("VPB", {num(v, "v")});',
        f'    voltage_map("VPWR", {num(v, "v")});',
        f"    input_threshold_pct_fall : {num(100 * spec.DELAY_THRESHOLD, 't')};",
        f"    input_threshold_pct_rise : {num(100 * spec.DELAY_THRESHOLD, 't')};",
        "    nom_process : 1.0000000000;",
        f"    nom_temperature : {num(c['temp'], 'temp')};",
        f"    nom_voltage : {num(v, 'vdd')};",
        f"    output_threshold_pct_fall : {num(100 * spec.DELAY_THRESHOLD, 't')};",
        f"    output_threshold_pct_rise : {num(100 * spec.DELAY_THRESHOLD, 't')};",
        "    slew_derate_from_library : 1.0000000000;",
        f"    slew_lower_threshold_pct_fall : {num(100 * spec.SLEW_LOW, 't')};",
        f"    slew_lower_threshold_pct_rise : {num(100 * spec.SLEW_LOW, 't')};",
        f"    slew_upper_threshold_pct_fall : {num(100 * spec.SLEW_HIGH, 't')};",
        f"    slew_upper_threshold_pct_rise : {num(100 * spec.SLEW_HIGH, 't')};",
    ]
    return out


PG_PINS = [
    ("VGND", "primary_ground", 'related_bias_pin : "VNB";'),
    ("VNB", "pwell", 'physical_connection : "device_layer";'),
    ("VPB", "nwell", 'physical_connection : "device_layer";'),
    ("VPWR", "primary_power", 'related_bias_pin : "VPB";'),
]


def cell_lines(d):
    """Liberty text of one cell from its measurement data (dict as characterize.py writes)."""
    name = d.get("cell")
    if name not in celltable.CELLS:
        raise LibertyError(f"cell {name!r} is not in the cell table")
    entry = celltable.CELLS[name]
    ind = "    "
    out = [f'{ind}cell ("{name}") {{']
    leak = d.get("leakage")
    logic = entry["kind"] in ("comb", "state")
    if logic:
        states = [s["when"] for s in celltable.static_states(name)]
        if not isinstance(leak, list) or sorted(x.get("when") for x in leak) != sorted(states):
            raise LibertyError(f"{name}: leakage states {leak!r}, want one for each of {states}")
        leak = sorted(leak, key=lambda x: states.index(x["when"]))
        for x in leak:
            out += [f"{ind}    leakage_power () {{",
                    f"{ind}        value : {num(x.get('value'), name + ' leakage ' + str(x.get('when')))};",
                    f'{ind}        when : "{x["when"]}";',
                    f"{ind}    }}"]
        total = sum(x["value"] for x in leak) / len(leak)
    else:
        if not isinstance(leak, list) or len(leak) != 1 or leak[0].get("when") is not None:
            raise LibertyError(f"{name}: a cell without inputs has one leakage figure, got {leak!r}")
        total = leak[0].get("value")
    area = d.get("area")
    if not (isinstance(area, (int, float)) and area > 0):
        raise LibertyError(f"{name}: area {area!r}")
    out.append(f"{ind}    area : {num(area, f'{name} area')};")
    out.append(f"{ind}    cell_leakage_power : {num(total, f'{name} cell_leakage_power')};")
    have = celltable.supplies(name)
    for pg, kind, extra in PG_PINS:
        if pg not in have:
            continue
        if "related_bias_pin" in extra and extra.split('"')[1] not in have:
            extra = ""
        out += [f'{ind}    pg_pin ("{pg}") {{',
                f'{ind}        pg_type : "{kind}";'] + ([f"{ind}        {extra}"] if extra else []) + [
                f'{ind}        voltage_name : "{pg}";',
                f"{ind}    }}"]
    if logic:
        ins = d.get("inputs") or {}
        for p in entry["inputs"]:
            x = ins.get(p)
            if not isinstance(x, dict):
                raise LibertyError(f"{name}: no data for input {p}")
            rc = num(x.get("rise_capacitance"), f"{name}.{p} rise_capacitance")
            fc = num(x.get("fall_capacitance"), f"{name}.{p} fall_capacitance")
            if not (x["rise_capacitance"] > 0 and x["fall_capacitance"] > 0):
                raise LibertyError(f"{name}.{p}: pin capacitance not positive")
            avg = num(0.5 * (x["rise_capacitance"] + x["fall_capacitance"]), f"{name}.{p} capacitance")
            out += [f'{ind}    pin ("{p}") {{',
                    f"{ind}        capacitance : {avg};",
                    f'{ind}        clock : "false";',
                    f'{ind}        direction : "input";',
                    f"{ind}        fall_capacitance : {fc};",
                    f"{ind}        max_transition : {num(spec.MAX_TRANSITION, 'max_transition')};",
                    f'{ind}        related_ground_pin : "VGND";',
                    f'{ind}        related_power_pin : "VPWR";',
                    f"{ind}        rise_capacitance : {rc};",
                    f"{ind}    }}"]
        outs = d.get("outputs") or {}
        for p, fn in entry["outputs"].items():
            x = outs.get(p)
            if not isinstance(x, dict):
                raise LibertyError(f"{name}: no data for output {p}")
            arcs = x.get("arcs") or []
            want = [a["related"] for a in entry["arcs"] if a["output"] == p]
            if sorted(a.get("related") for a in arcs) != sorted(want):
                raise LibertyError(f"{name}.{p}: arcs from {[a.get('related') for a in arcs]}, want {want}")
            mc = x.get("max_capacitance")
            # a state-holding cell's output is driven by its statetable's internal nodes
            attr = "state_function" if entry["kind"] == "state" else "function"
            out += [f'{ind}    pin ("{p}") {{',
                    f'{ind}        direction : "output";',
                    f'{ind}        {attr} : "{fn}";']
            for a in arcs:
                w = f"{name}.{p} from {a['related']}"
                if a["loads"][-1] != mc:
                    raise LibertyError(f"{w}: load axis ends at {a['loads'][-1]}, max_capacitance is {mc}")
                if abs(a["loads"][0] - spec.LOAD_MIN) > 1e-12:
                    raise LibertyError(f"{w}: load axis starts at {a['loads'][0]}, not {spec.LOAD_MIN}")
                if [float(s) for s in a["slews"]] != list(spec.SLEW_AXIS):
                    raise LibertyError(f"{w}: slew axis {a['slews']} is not the specification's")
                t = a.get("tables") or {}
                out += [f"{ind}        internal_power () {{"]
                for k in POWERS:
                    if k not in t:
                        raise LibertyError(f"{w}: no {k}")
                    out += table(k, "power_outputs_1", a["slews"], a["loads"], t[k], ind + "            ", f"{w} {k}")
                out += [f'{ind}            related_pin : "{a["related"]}";', f"{ind}        }}"]
            out += [f"{ind}        max_capacitance : {num(mc, f'{name}.{p} max_capacitance')};",
                    f"{ind}        max_transition : {num(spec.MAX_TRANSITION, 'max_transition')};",
                    f'{ind}        power_down_function : "(!VPWR + VGND)";',
                    f'{ind}        related_ground_pin : "VGND";',
                    f'{ind}        related_power_pin : "VPWR";']
            for a in arcs:
                w = f"{name}.{p} from {a['related']}"
                t = a["tables"]
                if a.get("sense") not in ("positive_unate", "negative_unate"):
                    raise LibertyError(f"{w}: timing_sense {a.get('sense')!r}")
                out.append(f"{ind}        timing () {{")
                for k in TABLES:
                    if k not in t:
                        raise LibertyError(f"{w}: no {k}")
                    out += table(k, "del_1_7_7", a["slews"], a["loads"], t[k], ind + "            ", f"{w} {k}")
                    if k == "fall_transition":
                        out.append(f'{ind}            related_pin : "{a["related"]}";')
                out += [f'{ind}            timing_sense : "{a["sense"]}";',
                        f'{ind}            timing_type : "combinational";',
                        f"{ind}        }}"]
            out.append(f"{ind}    }}")
    if entry["kind"] == "state":
        st = entry["statetable"]
        for n in st["nodes"]:
            out += [f'{ind}    pin ("{n}") {{',
                    f'{ind}        direction : "internal";',
                    f'{ind}        internal_node : "{n}";',
                    f'{ind}        related_ground_pin : "VGND";',
                    f'{ind}        related_power_pin : "VPWR";',
                    f"{ind}    }}"]
        out += [f'{ind}    statetable ("{" ".join(st["inputs"])}", "{" ".join(st["nodes"])}") {{',
                f'{ind}        table : "{st["table"]}";',
                f"{ind}    }}"]
    out.append(f"{ind}}}")
    return out


def library_text(name, corner, datas, comment_lines=()):
    """A complete Liberty library holding the cells of `datas` (all of one template and corner)."""
    if not datas:
        raise LibertyError(f"{name}: no cell")
    for d in datas:
        if d.get("corner") != corner:
            raise LibertyError(f"{name}: {d.get('cell')} is for corner {d.get('corner')}, not {corner}")
        if d.get("template") != datas[0].get("template"):
            raise LibertyError(f"{name}: cells of two templates")
    lines = header(name, corner, comment_lines)
    for d in datas:
        lines.append("")
        lines += cell_lines(d)
    lines.append("}")
    return "\n".join(lines) + "\n"


def library_name(template, corner, cell=None):
    suffix = spec.CORNERS[corner]["suffix"]
    return f"ir_{template}_{cell}__{suffix}" if cell else f"irsc_{template}__{suffix}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("merge", help="merge cells' data into one library")
    m.add_argument("-o", "--out", required=True)
    m.add_argument("data", nargs="+")
    a = ap.parse_args(argv)
    datas = [json.loads(pathlib.Path(p).read_text()) for p in a.data]
    order = list(celltable.CELLS)
    datas.sort(key=lambda d: order.index(d["cell"]) if d.get("cell") in order else len(order))
    t, c = datas[0].get("template"), datas[0].get("corner")
    if c not in spec.CORNERS:
        raise LibertyError(f"{a.data[0]}: corner {c!r}")
    name = library_name(t, c)
    text = library_text(name, c, datas, [f"irowretarget cells of template {t} at {spec.CORNERS[c]['suffix']};"
                                         " merged by char/liberty.py from the per-cell characterization"])
    out = pathlib.Path(a.out)
    tmp = out.with_suffix(".lib.tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LibertyError, KeyError, ValueError, OSError) as e:
        print(f"liberty.py: {e}", file=sys.stderr)
        sys.exit(1)
