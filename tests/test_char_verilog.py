"""char/verilog_delays.py: the model's specify delays come from the Liberty, never typed."""
import re
import shutil
import subprocess
import sys

import pytest

import char_util as cu

import liberty  # noqa: E402

sys.path.insert(0, str(cu.TOP / "signoff"))
from tool import run_tool  # noqa: E402

SCRIPT = cu.CHAR / "verilog_delays.py"
MODEL = cu.TOP / "cells" / "ir_inv_1" / "ir_inv_1.v"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), "ir_inv_1", *args], capture_output=True, text=True)


@pytest.fixture
def files(tmp_path):
    assert MODEL.is_file(), f"{MODEL} is missing"
    d = cu.synthetic_cell()
    t = d["outputs"]["Y"]["arcs"][0]["tables"]
    t["cell_rise"][0][0] = 0.0234567       # unequal rise and fall at the stated point
    t["cell_fall"][0][0] = 0.0123456
    t["cell_rise"][0][1] = 0.9             # neighbours that a wrong index would pick
    t["cell_rise"][1][0] = 0.8
    lib = tmp_path / "ir_inv_1__tt_025C_1v80.lib"
    lib.write_text(liberty.library_text("x", "tt", [d]))
    v = tmp_path / "ir_inv_1.v"
    shutil.copy(MODEL, v)
    return lib, v


def path_delays(v):
    m = re.findall(r"\(\s*A\s*=>\s*Y\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;", v.read_text())
    assert len(m) == 1
    return m[0]


def test_writes_rise_then_fall_from_index_0_0(files):
    lib, v = files
    r = run("--lib", str(lib), "--verilog", str(v))
    assert r.returncode == 0, r.stderr
    assert path_delays(v) == ("0.0234567", "0.0123456")
    assert "slew index 0 (0.01 ns), load index 0 (0.0005 pF)" in v.read_text()
    assert run("--lib", str(lib), "--verilog", str(v), "--check").returncode == 0
    before = v.read_text()
    assert run("--lib", str(lib), "--verilog", str(v)).returncode == 0
    assert v.read_text() == before            # idempotent


def test_check_fails_when_liberty_changes(files):
    lib, v = files
    assert run("--lib", str(lib), "--verilog", str(v)).returncode == 0
    lib.write_text(lib.read_text().replace("0.0234567000", "0.0117283500"))   # a halved delay
    r = run("--lib", str(lib), "--verilog", str(v), "--check")
    assert r.returncode == 1 and "differ" in r.stderr


def test_check_fails_on_swapped_rise_fall(files):
    lib, v = files
    assert run("--lib", str(lib), "--verilog", str(v)).returncode == 0
    v.write_text(v.read_text().replace("(0.0234567, 0.0123456)", "(0.0123456, 0.0234567)"))
    assert run("--lib", str(lib), "--verilog", str(v), "--check").returncode == 1


@pytest.mark.parametrize("edit", [
    lambda t: re.sub(r"\n\s*specify.*?endspecify", "", t, flags=re.S),        # no specify block
    lambda t: re.sub(r"\(\s*A\s*=>\s*Y\s*\)[^\n]*\n", "", t),                  # arc with no path
    lambda t: t.replace("(A => Y)", "(B => Y)"),                               # path with no arc
    lambda t: t.replace("endspecify", "        (A => Y) = (1, 1);\n    endspecify"),   # twice
])
def test_model_mismatch_fails(files, edit):
    lib, v = files
    v.write_text(edit(v.read_text()))
    r = run("--lib", str(lib), "--verilog", str(v))
    assert r.returncode == 1, r.stdout


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t[: len(t) // 2],                                   # truncated
    lambda t: t.replace('cell_rise ("del_1_7_7")', 'cell_rsie ("del_1_7_7")'),   # a table missing
])
def test_garbled_liberty_fails(files, garble):
    lib, v = files
    lib.write_text(garble(lib.read_text()))
    before = v.read_text()
    assert run("--lib", str(lib), "--verilog", str(v)).returncode == 1
    assert v.read_text() == before


def test_missing_liberty_fails(files, tmp_path):
    lib, v = files
    assert run("--lib", str(tmp_path / "none.lib"), "--verilog", str(v)).returncode == 1


# ---------------------------------------------------------------- two arcs (ir_c2_1)

C2_MODEL = cu.TOP / "cells" / cu.C2 / f"{cu.C2}.v"


@pytest.fixture
def c2_files(tmp_path, monkeypatch):
    import cells
    monkeypatch.setitem(cells.CELLS, cu.C2, cu.c2_entry())
    d = cu.synthetic_c2()
    arcs = {a["related"]: a["tables"] for a in d["outputs"]["Y"]["arcs"]}
    # four unequal figures at the stated point; neighbours a wrong index would pick
    for rel, (r, f) in {"A": (0.0626762, 0.109476), "B": (0.0632101, 0.113864)}.items():
        arcs[rel]["cell_rise"][0][0], arcs[rel]["cell_fall"][0][0] = r, f
        arcs[rel]["cell_rise"][0][1] = arcs[rel]["cell_rise"][1][0] = 0.9
    lib = tmp_path / f"{cu.C2}__tt_025C_1v80.lib"
    lib.write_text(liberty.library_text("x", "tt", [d]))
    v = tmp_path / f"{cu.C2}.v"
    shutil.copy(C2_MODEL, v)
    return lib, v


def run_c2(*args):
    return subprocess.run([sys.executable, str(SCRIPT), cu.C2, *args], capture_output=True, text=True)


def c2_paths(v):
    return dict((m[0], (m[1], m[2])) for m in re.findall(
        r"\(\s*(\w+)\s*=>\s*Y\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;", v.read_text()))


def test_two_arcs_written_each_from_its_own_table(c2_files):
    lib, v = c2_files
    r = run_c2("--lib", str(lib), "--verilog", str(v))
    assert r.returncode == 0, r.stderr
    assert c2_paths(v) == {"A": ("0.0626762", "0.109476"), "B": ("0.0632101", "0.113864")}
    assert run_c2("--lib", str(lib), "--verilog", str(v), "--check").returncode == 0


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("(0.0632101, 0.113864)", "(0.0626762, 0.109476)"),   # B given A's delays
    lambda t: t.replace("(0.0626762, 0.109476)", "(0.109476, 0.0626762)"),   # A's rise/fall swapped
    lambda t: re.sub(r"\n\s*\(B => Y\)[^\n]*", "", t),                        # B's path missing
    lambda t: t.replace("(B => Y)", "(C => Y)"),                              # a path with no arc
])
def test_two_arcs_check_fails(c2_files, edit):
    lib, v = c2_files
    assert run_c2("--lib", str(lib), "--verilog", str(v)).returncode == 0
    v.write_text(edit(v.read_text()))
    assert run_c2("--lib", str(lib), "--verilog", str(v), "--check").returncode == 1


def test_c2_model_holds(tmp_path):
    """The committed model (Icarus): Y follows A and B when equal and holds when they differ,
    both values; an unknown input leaves Y known only where both of its values agree."""
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb;
  reg A, B; wire Y;
  ir_c2_1 dut (.A(A), .B(B), .Y(Y));
  initial begin
    A = 0; B = 0; #10 $display("S %b", Y);
    B = 1; #10 $display("S %b", Y);
    A = 1; #10 $display("S %b", Y);
    B = 0; #10 $display("S %b", Y);
    A = 0; #10 $display("S %b", Y);
    A = 1'bx; #10 $display("S %b", Y);
    B = 1; A = 1; #10 $display("S %b", Y);
    A = 1'bx; B = 1; #10 $display("S %b", Y);
    B = 0; #10 $display("S %b", Y);
    $finish;
  end
endmodule
""")
    out = tmp_path / "tb.vvp"
    p = run_tool(["iverilog", "-o", str(out), str(tb), str(C2_MODEL)], 120)
    assert p.returncode == 0, p.stdout + p.stderr
    p = run_tool(["vvp", "-n", str(out)], 120)
    got = [l.split()[1] for l in p.stdout.splitlines() if l.startswith("S ")]
    assert got == ["0", "0", "1", "1", "0", "0", "1", "1", "x"], p.stdout
