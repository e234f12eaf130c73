"""OpenROAD set-up of each row template (block/tracks.py; Library specification, §4 rows "SITE",
"tracks", "grid"): build/<t>/tracks.info, make_tracks.tcl and site.lef.

T272's tracks are the sky130hd platform's (§4): on li1 and met1 (the layers the template file
holds) its tracks.info equals the platform's make_tracks.tcl and the kit's own sky130_fd_sc_hd
tracks.info, both read here at run time. Above met1 (met2 .. met5) no template holds tracks:
the writer takes them from the platform's file at run time, and every template's file holds
them equal to the platform's. T238's file holds T238's numbers, read here from the template
file through tclsh apart from the writer. The T238 SITE (ir_t238) is in its site.lef with the
template's width and height; T272's SITE (unithd) is the tech LEF's own. OpenROAD reads each
template's set-up with its cells' LEFs, makes rows of the template's SITE and the tracks of
the file. Faults: tests/cases/tracks/templates_cases.tcl (one template per fault), a garbled
platform file, missing inputs, tclsh missing or hanging.
"""
import os
import pathlib
import re
import subprocess
import sys
from decimal import Decimal

import pytest

from cellgate_util import BUILD, CASES, PY, TOP, need
from tool_util import hanging, names_tool, path_without

sys.path.insert(0, str(TOP))
sys.path.insert(0, str(TOP / "signoff"))
import library  # noqa: E402
from tool import run_tool  # noqa: E402

CELLS = library.cells()
TEMPLATES = library.templates()
WRITER = TOP / "block" / "tracks.py"
TRACK_CASES = CASES / "tracks"
CASES_FILE = TRACK_CASES / "templates_cases.tcl"   # `tx`: a whole template of its own numbers
FLOW = pathlib.Path(os.environ.get("FLOW_HOME", ""))
PLATFORM_TRACKS = FLOW / "platforms/sky130hd/make_tracks.tcl"
TECH_LEF = FLOW / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
KIT_TRACKS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / \
    "sky130A/libs.tech/openlane/sky130_fd_sc_hd/tracks.info"
TEMPLATE_LAYERS = ("li1", "met1")
OUTPUTS = ("tracks.info", "make_tracks.tcl", "site.lef")


# ---- readers written here, apart from the writer -------------------------------------------

def read_info(path):
    """[(layer, (xoffset, xpitch, yoffset, ypitch))] of a tracks.info, in the file's order."""
    d = {}
    for line in need(path).read_text().splitlines():
        f = line.split()
        assert len(f) == 4 and f[1] in ("X", "Y"), f"{path}: {line!r}"
        assert (f[0], f[1]) not in d, f"{path}: {line!r} twice"
        d[(f[0], f[1])] = (Decimal(f[2]), Decimal(f[3]))
    layers = list(dict.fromkeys(k[0] for k in d))
    return [(l, d[(l, "X")] + d[(l, "Y")]) for l in layers]


def read_make_tracks(path):
    out = []
    for line in need(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = re.fullmatch(r"make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) "
                         r"-y_pitch (\S+)", line.strip())
        assert m, f"{path}: {line!r}"
        out.append((m.group(1), tuple(Decimal(v) for v in m.groups()[1:])))
    return out


def tcl_tracks(t, templates=TOP / "templates/templates.tcl"):
    """{layer: (xoffset, xpitch, yoffset, ypitch)} and (site, w, h) of template t via tclsh."""
    script = (f"source {{{templates}}}; set t [ir::templates::get {t}]; "
              "puts \"site [dict get $t site]\"; "
              "dict for {l v} [dict get $t tracks] { puts \"$l [dict get $v xoffset] "
              "[dict get $v xpitch] [dict get $v yoffset] [dict get $v ypitch]\" }")
    r = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    # tclsh reading a script from its input reports an error on stderr and still exits 0
    assert r.returncode == 0 and not r.stderr.strip(), r.stdout + r.stderr
    lines = [l.split() for l in r.stdout.splitlines()]
    site = next(l for l in lines if l[0] == "site")
    tracks = {l[0]: tuple(Decimal(v) for v in l[1:]) for l in lines if l[0] != "site"}
    assert all(len(v) == 4 for v in tracks.values()), r.stdout
    return tracks, (site[1], Decimal(site[2]), Decimal(site[3]))


def write(tmp_path, t, templates=None, platform=PLATFORM_TRACKS, tech=TECH_LEF, env=None):
    out = tmp_path / "out"
    cmd = [PY, str(WRITER), "--template", t, "--platform-tracks", str(platform),
           "--tech-lef", str(tech), "--out", str(out)]
    if templates:
        cmd += ["--templates", str(templates)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=120, env=env)
    return p.returncode, p.stdout + p.stderr, out


def lef_sites(text):
    return {m.group(1): (Decimal(m.group(2)), Decimal(m.group(3)))
            for m in re.finditer(r"^SITE (\S+)\n(?:.*\n)*?\s*SIZE (\S+) BY (\S+) ;\n(?:.*\n)*?END \1$",
                                 text, re.M)}


# ---- the files the build wrote ---------------------------------------------------------------

def test_t272_tracks_are_the_platforms_on_li1_and_met1():
    """T272 on li1 and met1 equals the sky130hd platform's make_tracks.tcl and the kit's
    sky130_fd_sc_hd tracks.info (Library specification, §4: T272's tracks are the platform's)."""
    mine = dict(read_info(BUILD / "t272" / "tracks.info"))
    platform = dict(read_make_tracks(PLATFORM_TRACKS))
    kit = dict(read_info(KIT_TRACKS))
    for layer in TEMPLATE_LAYERS:
        assert mine[layer] == platform[layer] == kit[layer], (layer, mine, platform, kit)
    assert dict(tcl_tracks("t272")[0]) == {l: mine[l] for l in TEMPLATE_LAYERS}


@pytest.mark.parametrize("t", TEMPLATES)
def test_layers_above_met1_are_the_platforms(t):
    """No template holds tracks above met1: met2 .. met5 are the platform's, in its order."""
    mine = read_info(BUILD / t / "tracks.info")
    platform = read_make_tracks(PLATFORM_TRACKS)
    assert [l for l, _ in mine] == [l for l, _ in platform]
    upper = [l for l, _ in platform if l not in TEMPLATE_LAYERS]
    assert upper == ["met2", "met3", "met4", "met5"], upper
    assert [x for x in mine if x[0] in upper] == [x for x in platform if x[0] in upper]


@pytest.mark.parametrize("t", TEMPLATES)
def test_tracks_hold_the_templates_numbers(t):
    """build/<t>/tracks.info and make_tracks.tcl hold the template's own li1 and met1 numbers
    (T238's for T238), read from the template file through tclsh here; the two files agree."""
    tracks, _ = tcl_tracks(t)
    assert sorted(tracks) == sorted(TEMPLATE_LAYERS), tracks
    info = read_info(BUILD / t / "tracks.info")
    assert {l: v for l, v in info if l in TEMPLATE_LAYERS} == tracks, (info, tracks)
    assert read_make_tracks(BUILD / t / "make_tracks.tcl") == info


@pytest.mark.parametrize("t", TEMPLATES)
def test_build_files_are_what_the_writer_writes_now(tmp_path, t):
    """The build's three files are not stale: the writer run now writes the same."""
    rc, out, folder = write(tmp_path, t)
    assert rc == 0, out
    for f in OUTPUTS:
        assert (folder / f).read_text() == need(BUILD / t / f).read_text(), f


@pytest.mark.parametrize("t", TEMPLATES)
def test_site_lef(t):
    """A SITE the tech LEF lacks (T238's ir_t238) is defined in site.lef with the template's
    width and height; one the tech LEF defines (T272's unithd) is not defined again, and the
    tech LEF's size is the template's."""
    _, (site, w, h) = tcl_tracks(t)
    mine = lef_sites(need(BUILD / t / "site.lef").read_text())
    tech = lef_sites(TECH_LEF.read_text())
    assert tech, "no SITE read from the tech LEF"
    if site in tech:
        assert mine == {} and tech[site] == (w, h), (mine, tech[site], w, h)
    else:
        assert mine == {site: (w, h)}, mine
    if t == "t238":
        assert site == "ir_t238" and site not in tech


# ---- OpenROAD reads them ---------------------------------------------------------------------

@pytest.mark.parametrize("t", TEMPLATES)
def test_openroad_rows_and_tracks(tmp_path, t):
    """OpenROAD reads the tech LEF, build/<t>/site.lef and every cell LEF of the template (each
    cell on the template's SITE), makes rows of that SITE and height (R0 and MX alternating) and,
    from make_tracks.tcl, one track grid per layer of tracks.info with its offsets and pitches."""
    _, (site, w, h) = tcl_tracks(t)
    lefs = [need(BUILD / t / c / f"{c}.lef") for c in CELLS]
    netlist = tmp_path / "top.v"
    netlist.write_text("module top ();\n" + "".join(f"  {c} u_{c} ();\n" for c in CELLS)
                       + "endmodule\n")
    r = run_tool(["openroad", "-no_init", "-exit", TRACK_CASES / "openroad_rows.tcl"], 300,
                 extra_env={"TECH_LEF": str(TECH_LEF), "SITE_LEF": str(need(BUILD / t / "site.lef")),
                            "CELL_LEFS": " ".join(map(str, lefs)), "NETLIST": str(netlist),
                            "TOP_MODULE": "top", "SITE": site,
                            "MAKE_TRACKS": str(need(BUILD / t / "make_tracks.tcl")),
                            "OMP_WAIT_POLICY": "passive"})
    out = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"\[ERROR|^Error", out, re.M), out
    lines = [l.split() for l in r.stdout.splitlines()]
    (dbu,) = [int(l[1]) for l in lines if l[:1] == ["dbu"]]
    masters = {l[1]: l[2] for l in lines if l[:1] == ["master"]}
    assert masters == {c: site for c in CELLS}, masters
    rows = [l for l in lines if l[:1] == ["row"]]
    assert len(rows) >= 2, out
    ys = [int(l[5]) for l in rows]
    assert all(l[2] == site and int(l[6]) == h * dbu for l in rows), rows
    assert all(b - a == h * dbu for a, b in zip(ys, ys[1:])), ys
    assert [l[3] for l in rows] == [("R0", "MX")[k % 2] for k in range(len(rows))], rows
    grids = {l[1]: l for l in lines if l[:1] == ["grid"]}
    info = read_info(BUILD / t / "tracks.info")
    assert sorted(grids) == sorted(l for l, _ in info), (grids, info)
    for layer, (x0, xp, y0, yp) in info:
        g = grids[layer]
        # grid LAYER X npat origin count step Y npat origin count step
        assert g[2] == "X" and g[7] == "Y" and g[3] == g[8] == "1", g
        assert (int(g[4]), int(g[6]), int(g[9]), int(g[11])) == \
            (x0 * dbu, xp * dbu, y0 * dbu, yp * dbu), (layer, g)


# ---- faults ----------------------------------------------------------------------------------

def test_template_numbers_of_its_own_are_written(tmp_path):
    """A template whose li1 and met1 numbers differ from the platform's (tx in
    tests/cases/tracks/templates_cases.tcl): the file holds the template's, not the platform's,
    and its SITE ir_tx."""
    rc, out, folder = write(tmp_path, "tx", templates=CASES_FILE)
    assert rc == 0, out
    tracks, (site, w, h) = tcl_tracks("tx", CASES_FILE)
    info = dict(read_info(folder / "tracks.info"))
    platform = dict(read_make_tracks(PLATFORM_TRACKS))
    for layer in TEMPLATE_LAYERS:
        assert info[layer] == tracks[layer] != platform[layer], layer
    assert lef_sites((folder / "site.lef").read_text()) == {site: (w, h)}


@pytest.mark.parametrize("case,why", [
    ("tx_met1_yoffset_up", "flipped row"), ("tx_met1_yoffset_down", "flipped row"),
    ("tx_li1_ypitch", "flipped row"), ("tx_no_tracks", "no key tracks"),
    ("tx_no_met1", "tracks of ['li1']"), ("tx_met1_no_xpitch", "expected exactly the keys"),
    ("tx_old_form", "expected exactly the keys"), ("tx_platform_word", "tracks {platform}"),
    ("tx_extra_layer", "expected ['li1', 'met1']"), ("tx_word_pitch", "not a number"),
    ("tx_zero_pitch", "must be positive"), ("tx_site_height", "not the row height"),
    ("tx_unithd_other_size", "the tech LEF's"), ("t999", "unknown template"),
])
def test_template_fault_fails_and_leaves_nothing(tmp_path, case, why):
    """Each fault of templates_cases.tcl (the met1 y offset one grid step off each way among
    them): the writer fails, says why, and leaves none of its files (a stale one removed)."""
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "tracks.info").write_text("stale\n")
    rc, out, folder = write(tmp_path, case, templates=CASES_FILE)
    assert rc != 0 and why in out and case in out, out
    assert not any((folder / f).exists() for f in OUTPUTS), list(folder.iterdir())


@pytest.mark.parametrize("damage", ["missing", "empty", "unknown_line", "layer_twice", "word"])
def test_bad_platform_tracks_fails(tmp_path, damage):
    src = PLATFORM_TRACKS.read_text()
    bad = tmp_path / "make_tracks.tcl"
    if damage == "empty":
        bad.write_text("")
    elif damage == "unknown_line":
        bad.write_text(src + "make_tracks met6 -x_offset 1.70\n")
    elif damage == "layer_twice":
        bad.write_text(src + src.splitlines()[-1] + "\n")
    elif damage == "word":
        bad.write_text(src.replace("-y_pitch 3.40", "-y_pitch wide"))
    rc, out, folder = write(tmp_path, "tx", templates=CASES_FILE, platform=bad)
    assert rc != 0 and "platform tracks file" in out, out
    assert not any((folder / f).exists() for f in OUTPUTS)


@pytest.mark.parametrize("damage", ["missing", "empty", "site_without_size"])
def test_bad_tech_lef_fails(tmp_path, damage):
    bad = tmp_path / "tech.lef"
    if damage == "empty":
        bad.write_text("")
    elif damage == "site_without_size":
        bad.write_text(re.sub(r"(SITE unithd\n(?:.*\n)*?)\s*SIZE [^\n]*\n", r"\1",
                              TECH_LEF.read_text(), count=1))
    rc, out, folder = write(tmp_path, "tx", templates=CASES_FILE, tech=bad)
    assert rc != 0 and "tech LEF" in out, out
    assert not any((folder / f).exists() for f in OUTPUTS)


def test_missing_template_file_fails(tmp_path):
    rc, out, folder = write(tmp_path, "t238", templates=tmp_path / "none.tcl")
    assert rc != 0 and "template file" in out and "missing" in out, out


@pytest.mark.parametrize("how", ["missing", "hanging"])
def test_tclsh_missing_or_hanging_fails(tmp_path, how):
    env = path_without("tclsh", tmp_path) if how == "missing" else hanging("tclsh", tmp_path)
    rc, out, folder = write(tmp_path, "tx", templates=CASES_FILE, env=env)
    assert rc != 0 and names_tool(out, "tclsh"), out
    assert not any((folder / f).exists() for f in OUTPUTS)
