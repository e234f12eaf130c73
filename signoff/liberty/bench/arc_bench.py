"""Independent ngspice bench for the Liberty arc gate (Library specification, §8).

Written apart from the characterizer (char/): it shares only the definitions of the
Library specification, §7, and implements them on its own:
  - delays at 50 % of VDD, transitions between 20 % and 80 % of VDD; the input is a ramp
    whose 20-80 % time is the table's input slew (so the full ramp lasts slew / 0.6);
  - input pin capacitance (rise, fall): charge delivered by the driving source over the input
    edge (the ramp, from its start to its end), divided by VDD. Integrated until the cell has
    settled instead, rise and fall would be equal (the gate charges are conservative), so the
    ramp is the window that tells them apart; it is also the one that gives the kit's own
    rise/fall asymmetry on a kit inverter extracted by Magic;
  - internal power per output edge: energy drawn from VPWR over the edge minus
    1/2 * C_load * VDD^2;
  - leakage: VPWR current x VDD in each static input state (DC operating point);
  - transitions at the largest input slew around the Liberty's max_capacitance, from which
    arc_check.py finds the load where the slower output transition reaches 1.5 ns.

One ngspice session per netlist and corner: the discrete models are loaded once, and every
point is a separate copy of the cell with its own input source, load and VPWR source, all in
one transient run (so one load of the models serves every point). One thread
(`set num_threads=1`). Any error or model-parameter report in ngspice's output fails.
"""
import os
import pathlib
import re
import subprocess
import tempfile

# Library specification, §6: model section, temperature (C), VDD (V).
CORNERS = {"tt": ("tt", 25.0, 1.80), "ss": ("ss", 100.0, 1.60), "ff": ("ff", -40.0, 1.95)}
SUPPLY_HIGH = ("VPWR", "VPB")
SUPPLY_LOW = ("VGND", "VNB")

# ngspice lines that are known and harmless; every other warning fails the run.
# (The kit's models print this one for each device subcircuit with an `m` parameter.)
BENIGN = (re.compile(r"^Warning: m=xx on \.subckt line will override multiplier m hierarchy!$"),)
BAD = re.compile(r"error|fatal|warning|could not find|not found|unknown|abort|singular|"
                 r"timestep too small|no convergence|out of (the )?range|\bbin\b|binning", re.I)

T0 = 0.2e-9          # start of the first input edge (s)
SETTLE = 14e-9       # time left after the slowest ramp for the cell to settle (s)
GMIN = 1e-18         # far below the leakage currents measured (the default 1e-12 S adds pA)
TIMEOUT_S = 900      # a crash guard only; a time-out is a failure


class BenchError(Exception):
    pass


def read_subckt(netlist, cell):
    """Port list of `.subckt <cell>` in the extracted netlist."""
    text = pathlib.Path(netlist).read_text()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            ports = [p for p in f[2:] if "=" not in p]
            return ports
    raise BenchError(f"{netlist}: no .subckt {cell}")


def check_output(text, where):
    bad = []
    for line in text.splitlines():
        s = line.strip()
        if not s or any(b.match(s) for b in BENIGN):
            continue
        if BAD.search(s):
            bad.append(s)
    if bad:
        raise BenchError(f"{where}: ngspice reported:\n  " + "\n  ".join(bad[:20]))


def run_ngspice(deck, workdir):
    wd = pathlib.Path(workdir)
    # one thread per run; hsa is the kit's compatibility mode for its models. No
    # ng_nomodcheck: model-parameter checks stay on (Library specification, §6).
    (wd / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (wd / "bench.sp").write_text(deck)
    env = dict(os.environ)
    env["HOME"] = str(wd)      # no other .spiceinit is read
    env["OMP_NUM_THREADS"] = "1"
    try:
        p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=wd, capture_output=True,
                           text=True, timeout=TIMEOUT_S, env=env)
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish within {TIMEOUT_S} s")
    out = p.stdout + "\n" + p.stderr
    (wd / "bench.out").write_text(out)
    if p.returncode != 0:
        raise BenchError(f"ngspice exit {p.returncode}:\n{out[-3000:]}")
    check_output(out, "ngspice")
    return out


def simulate(netlist, cell, corner, in_pin, out_pin, points, static_states, workdir=None):
    """Run the bench.

    points: list of (slew_ns, load_pf) for the arc in_pin -> out_pin.
    static_states: list of dicts {input pin: 0/1} for leakage.
    Returns {"vdd", "points": [...], "leakage": [...]} in ns, pF, pJ, nW.
    """
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    section, temp, vdd = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = pathlib.Path(pdk) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    if not models.is_file():
        raise BenchError(f"{models}: missing")
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise BenchError(f"{netlist}: missing or empty")
    ports = read_subckt(netlist, cell)
    inputs = [p for p in ports if p not in SUPPLY_HIGH + SUPPLY_LOW and p != out_pin]
    # VPWR and VGND are every cell's; VPB and VNB are absent where the cell ties its wells
    # to the rails inside (ir_tap).
    for s in ("VPWR", "VGND"):
        if s not in ports:
            raise BenchError(f"{cell}: port {s} missing from the netlist")
    if points and (in_pin not in ports or out_pin not in ports):
        raise BenchError(f"{cell}: arc {in_pin}->{out_pin} not in ports {ports}")
    if points and inputs != [in_pin]:
        # side inputs need a sensitizing state; only single-input cells are handled yet
        raise BenchError(f"{cell}: bench handles single-input arcs only (inputs {inputs})")

    lines = [f"* Liberty arc bench: {cell} at {corner}",
             f'.lib "{models}" {section}',
             f'.include "{netlist}"',
             f".temp {temp}",
             f".option gmin={GMIN}",
             f"Vvpb vpb 0 {vdd}"]

    def inst(name, conn):
        nodes = []
        for p in ports:
            if p in ("VGND", "VNB"):
                nodes.append("0")
            elif p == "VPB":
                nodes.append("vpb")
            else:
                nodes.append(conn[p])
        return f"X{name} " + " ".join(nodes) + f" {cell}"

    # dynamic copies: input rises at T0, falls at T1
    ramp_max = max([s / 0.6 for s, _ in points], default=0) * 1e-9
    t1 = T0 + ramp_max + SETTLE
    tend = t1 + ramp_max + SETTLE
    for k, (slew, load) in enumerate(points):
        ramp = slew / 0.6 * 1e-9
        a, y, vp = f"a{k}", f"y{k}", f"vp{k}"
        lines.append(f"Vin{k} {a} 0 PWL(0 0 {T0:.6e} 0 {T0 + ramp:.6e} {vdd} "
                     f"{t1:.6e} {vdd} {t1 + ramp:.6e} 0)")
        lines.append(f"Vpwr{k} {vp} 0 {vdd}")
        lines.append(f"Cl{k} {y} 0 {load * 1e-12:.6e}")
        conn = {in_pin: a, out_pin: y, "VPWR": vp}
        lines.append(inst(f"d{k}", conn))
    # static copies for leakage
    for k, st in enumerate(static_states):
        conn = {"VPWR": f"sp{k}", out_pin: f"so{k}"}
        lines.append(f"Vspwr{k} sp{k} 0 {vdd}")
        for pin in inputs:
            if pin not in st:
                raise BenchError(f"static state {st} does not set {pin}")
            lines.append(f"Vs{k}_{pin} s{k}_{pin} 0 {vdd if st[pin] else 0}")
            conn[pin] = f"s{k}_{pin}"
        lines.append(inst(f"s{k}", conn))

    ctl = [".control", "op"]
    for k in range(len(static_states)):
        ctl.append(f"let lk{k} = -i(Vspwr{k})")
        ctl.append(f'echo "LEAK {k}" $&lk{k}')
    if points:
        ctl.append(f"tran 1p {tend:.6e}")
        h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
        for k, (slew, load) in enumerate(points):
            ramp = slew / 0.6 * 1e-9
            for e, td, te in (("r", T0, t1), ("f", t1, tend)):
                m = f"k{k}{e}"
                ctl += [
                    f"meas tran {m}y0 find v(y{k}) at={td:.6e}",
                    f"meas tran {m}yend find v(y{k}) at={te:.6e}",
                    f"meas tran {m}d trig v(a{k}) val={h} td={td:.6e} cross=1 "
                    f"targ v(y{k}) val={h} td={td:.6e} cross=1",
                    f"meas tran {m}t20 when v(y{k})={lo} td={td:.6e} cross=1",
                    f"meas tran {m}t80 when v(y{k})={hi} td={td:.6e} cross=1",
                    f"meas tran {m}qin integ i(Vin{k}) from={td:.6e} to={td + ramp:.6e}",
                    f"meas tran {m}qvp integ i(Vpwr{k}) from={td:.6e} to={te:.6e}",
                    # just before the next edge starts (at te the next ramp begins)
                    f"meas tran {m}iin find i(Vin{k}) at={te - 20e-12:.6e}",
                ]
    ctl += [".endc", ".end"]
    deck = "\n".join(lines + ctl) + "\n"

    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="libbench_") as wd:
            out = run_ngspice(deck, wd)
    else:
        os.makedirs(workdir, exist_ok=True)
        out = run_ngspice(deck, workdir)

    vals = {}
    for m in re.finditer(r"^(k\d+[rf]\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    leak = {}
    for m in re.finditer(r"^LEAK (\d+) ([-+0-9.eE]+)\s*$", out, re.M):
        leak[int(m.group(1))] = float(m.group(2))

    res = {"cell": cell, "corner": corner, "vdd": vdd, "netlist": str(netlist),
           "arc": [in_pin, out_pin], "points": [], "leakage": []}
    for k, st in enumerate(static_states):
        if k not in leak:
            raise BenchError(f"no leakage result for state {st}")
        res["leakage"].append({"state": st, "power_nw": leak[k] * vdd * 1e9})
    for k, (slew, load) in enumerate(points):
        p = {"slew": slew, "load": load}
        for e in "rf":
            m = f"k{k}{e}"
            need = ("y0", "yend", "d", "t20", "t80", "qin", "qvp", "iin")
            miss = [n for n in need if m + n not in vals]
            if miss:
                raise BenchError(f"point {k} ({slew} ns, {load} pF) edge {e}: no result for {miss}")
            y0, yend = vals[m + "y0"], vals[m + "yend"]
            # settled: output within 0.1 % of VDD of a rail at both ends of the window
            for v in (y0, yend):
                if min(abs(v), abs(v - vdd)) > 1e-3 * vdd:
                    raise BenchError(f"point {k} edge {e}: output not settled ({v:.4g} V)")
            if abs(vals[m + "iin"]) > 1e-9:
                raise BenchError(f"point {k} edge {e}: input current not settled")
            out_rises = yend > y0
            if abs(yend - y0) < 0.9 * vdd:
                raise BenchError(f"point {k} edge {e}: output did not switch")
            oe = "rise" if out_rises else "fall"
            delay = vals[m + "d"] * 1e9
            trans = abs(vals[m + "t80"] - vals[m + "t20"]) * 1e9
            # charge from the input source (ngspice current runs + to - inside the source)
            q_in = -vals[m + "qin"]
            e_vpwr = -vals[m + "qvp"] * vdd
            ie = "rise" if e == "r" else "fall"
            p[f"{ie}_capacitance"] = abs(q_in) / vdd * 1e12
            p[f"cell_{oe}"] = delay
            p[f"{oe}_transition"] = trans
            p[f"{oe}_power"] = (e_vpwr - 0.5 * load * 1e-12 * vdd ** 2) * 1e12
            p[f"input_{ie}_output"] = oe
        res["points"].append(p)
    return res
