#!/usr/bin/env python3
"""OpenROAD set-up of one row template (Library specification, §4 rows "SITE", "tracks",
"grid"): its routing tracks and its SITE, written from the template file.

The template file (templates/templates.tcl) is read through Tcl (block/tracks.tcl); its
`tracks` key holds the layers the cells' pins and wires lie on (li1 and met1), each as
{xoffset V xpitch V yoffset V ypitch V}. The layers above them (met2 .. met5) are not the
template's: they are taken, at run time, from the platform's tracks file given with
--platform-tracks ($FLOW_HOME/platforms/sky130hd/make_tracks.tcl, lines
`make_tracks LAYER -x_offset V -x_pitch V -y_offset V -y_pitch V`; a file named *.info is read
in the tracks.info form `LAYER X|Y OFFSET PITCH`). The file written holds the platform's layers
in the platform's order, each layer the template holds with the template's numbers; a template
layer the platform does not route on is an error.

Written into --out (every file removed first; none is written unless all can be):
  tracks.info      `LAYER X OFFSET PITCH` and `LAYER Y OFFSET PITCH` per layer (the tracks.info
                   form of the kit's sky130_fd_sc_hd set-up);
  make_tracks.tcl  `make_tracks LAYER -x_offset V -x_pitch V -y_offset V -y_pitch V` per layer,
                   for OpenROAD to `source` after initialize_floorplan (the form of the platform's
                   make_tracks.tcl, which block/pnr.tcl sources);
  site.lef         the template's SITE (SYMMETRY Y, CLASS CORE, SIZE from the template), for
                   OpenROAD to read after the tech LEF and before the cells' LEFs; where the tech
                   LEF (--tech-lef) already defines that SITE (T272's unithd) its SIZE must equal
                   the template's, and site.lef holds no SITE of its own.
Checked: every number is a decimal (pitch > 0, offset >= 0); on each layer the template holds,
the row height is a whole number of y pitches and so is the height less twice the y offset
(the tracks repeat with the rows and lie the same in a row flipped about its axis); the SITE's
height is the row height.

Usage: tracks.py --template T --platform-tracks FILE --tech-lef FILE --out DIR [--templates FILE]
Exit status 0 when the three files are written; otherwise the error is printed, naming the
template, file or tool, and nothing is left in --out.
"""
import argparse
import pathlib
import re
import sys
from decimal import Decimal, InvalidOperation

HERE = pathlib.Path(__file__).resolve().parent
TOP = HERE.parent
sys.path.insert(0, str(TOP / "signoff"))
from tool import ToolError, run_tool  # noqa: E402

TCL_LIMIT_S = 60     # crash guard for tclsh reading the template file
OUTPUTS = ("tracks.info", "make_tracks.tcl", "site.lef")
KEYS = ("xoffset", "xpitch", "yoffset", "ypitch")
# The layers whose tracks the template holds must be these (the cells' pin and wiring layers,
# Library specification, §4 row "grid").
TEMPLATE_LAYERS = ("li1", "met1")


class TracksError(Exception):
    pass


def num(text, what):
    try:
        v = Decimal(text)
    except InvalidOperation:
        raise TracksError(f"{what}: {text!r} is not a number")
    if not v.is_finite():
        raise TracksError(f"{what}: {text!r} is not a number")
    return v


def check_tracks(values, what):
    """values {xoffset, xpitch, yoffset, ypitch: text}: numbers, pitch > 0, offset >= 0."""
    for k in KEYS:
        v = num(values[k], f"{what} {k}")
        if k.endswith("pitch") and v <= 0:
            raise TracksError(f"{what} {k} {values[k]}: a pitch must be positive")
        if k.endswith("offset") and v < 0:
            raise TracksError(f"{what} {k} {values[k]}: an offset must not be negative")


def read_template(templates_file, name):
    """{height, site (name, w, h) as text, tracks {layer: {key: text}}} through tclsh."""
    p = pathlib.Path(templates_file)
    if not p.is_file():
        raise TracksError(f"template file {templates_file}: missing")
    r = run_tool(["tclsh", HERE / "tracks.tcl", p, name], TCL_LIMIT_S)
    if r.returncode != 0:
        raise TracksError("tclsh reading the template: " + (r.stderr.strip() or r.stdout.strip()
                                                            or f"exit {r.returncode}"))
    t = {"tracks": {}}
    for line in r.stdout.splitlines():
        f = line.split()
        if any(c in line for c in "{}\"\\") or not f:
            raise TracksError(f"template {name}: cannot read {line!r}")
        if f[0] == "height" and len(f) == 2 and "height" not in t:
            t["height"] = f[1]
        elif f[0] == "site" and len(f) == 4 and "site" not in t:
            t["site"] = tuple(f[1:])
        elif (f[0] == "tracks" and len(f) == 10 and tuple(f[2::2]) == KEYS
              and f[1] not in t["tracks"]):
            t["tracks"][f[1]] = dict(zip(KEYS, f[3::2]))
        else:
            raise TracksError(f"template {name}: cannot read {line!r}")
    if "height" not in t or "site" not in t:
        raise TracksError(f"template {name}: no height or site read")
    if sorted(t["tracks"]) != sorted(TEMPLATE_LAYERS):
        raise TracksError(f"template {name}: tracks of {sorted(t['tracks'])}, expected "
                          f"{list(TEMPLATE_LAYERS)}")
    return t


def read_platform(path):
    """[(layer, {key: text})] in the file's order, from make_tracks lines or a tracks.info."""
    p = pathlib.Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise TracksError(f"platform tracks file {path}: missing or empty")
    layers = {}
    info = p.name.endswith(".info")
    for n, raw in enumerate(p.read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        f = s.split()
        where = f"platform tracks file {p.name}:{n}"
        if info:
            if len(f) != 4 or f[1] not in ("X", "Y"):
                raise TracksError(f"{where}: cannot read {raw!r}")
            d = layers.setdefault(f[0], {})
            ok, pk = ("xoffset", "xpitch") if f[1] == "X" else ("yoffset", "ypitch")
            if ok in d:
                raise TracksError(f"{where}: {f[0]} {f[1]} given twice")
            d[ok], d[pk] = f[2], f[3]
        else:
            m = re.fullmatch(r"make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)"
                             r"\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)", s)
            if not m:
                raise TracksError(f"{where}: cannot read {raw!r}")
            if m.group(1) in layers:
                raise TracksError(f"{where}: layer {m.group(1)} given twice")
            layers[m.group(1)] = dict(zip(KEYS, m.groups()[1:]))
    if not layers:
        raise TracksError(f"platform tracks file {path}: no layer")
    for layer, d in layers.items():
        if sorted(d) != sorted(KEYS):
            raise TracksError(f"platform tracks file {p.name}: {layer} lacks "
                              f"{sorted(set(KEYS) - set(d))}")
        check_tracks(d, f"platform tracks file {p.name}: {layer}")
    return list(layers.items())


def tech_sites(path):
    """{SITE name: (width, height) text} of a tech LEF."""
    p = pathlib.Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise TracksError(f"tech LEF {path}: missing or empty")
    text = p.read_text()
    sites = {}
    for m in re.finditer(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+(\S+)\s*$", text, re.M | re.S):
        if m.group(1) != m.group(3):
            raise TracksError(f"tech LEF {p.name}: SITE {m.group(1)} ends with END {m.group(3)}")
        size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$", m.group(2), re.M)
        if len(size) != 1:
            raise TracksError(f"tech LEF {p.name}: SITE {m.group(1)}: {len(size)} SIZE statements")
        sites[m.group(1)] = size[0]
    return sites


def plan(template, templates_file, platform_tracks, tech_lef):
    """(layers [(layer, {key: text})], site_lines) or TracksError."""
    t = read_template(templates_file, template)
    height = num(t["height"], f"template {template} height")
    site, sw, sh = t["site"]
    if num(sw, f"template {template} site width") <= 0:
        raise TracksError(f"template {template}: site width {sw} must be positive")
    if num(sh, f"template {template} site height") != height:
        raise TracksError(f"template {template}: SITE height {sh} is not the row height {t['height']}")
    for layer, d in t["tracks"].items():
        what = f"template {template} tracks {layer}"
        check_tracks(d, what)
        p, y0 = num(d["ypitch"], what), num(d["yoffset"], what)
        if (height / p) % 1 or ((height - 2 * y0) / p) % 1:
            raise TracksError(f"{what}: y offset {d['yoffset']} and pitch {d['ypitch']} do not "
                              f"repeat with the row height {t['height']} and lie the same in a "
                              "flipped row (height and height - 2 x offset must be whole pitches)")
    platform = read_platform(platform_tracks)
    names = [layer for layer, _ in platform]
    extra = sorted(set(t["tracks"]) - set(names))
    if extra:
        raise TracksError(f"template {template}: tracks on {extra}, which the platform tracks "
                          f"file {pathlib.Path(platform_tracks).name} does not route on")
    layers = [(layer, t["tracks"].get(layer, d)) for layer, d in platform]
    sites = tech_sites(tech_lef)
    if site in sites:
        if tuple(num(v, f"tech LEF SITE {site}") for v in sites[site]) != \
                (num(sw, "site width"), num(sh, "site height")):
            raise TracksError(f"template {template}: SITE {site} {sw} x {sh}, the tech LEF's "
                              f"{sites[site][0]} x {sites[site][1]}")
        body = [f"# SITE {site} ({sw} x {sh}) is the tech LEF's "
                f"({pathlib.Path(tech_lef).name}); none is defined here."]
    else:
        body = [f"SITE {site}", "  SYMMETRY Y ;", "  CLASS CORE ;", f"  SIZE {sw} BY {sh} ;",
                f"END {site}"]
    return layers, body


def write(out, template, templates_file, layers, body):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    src = f"written by block/tracks.py from template {template} of {pathlib.Path(templates_file).name}"
    info = []
    for layer, d in layers:
        info.append(f"{layer} X {d['xoffset']} {d['xpitch']}")
        info.append(f"{layer} Y {d['yoffset']} {d['ypitch']}")
    mt = [f"# Routing tracks of row template {template} (Library specification, §4), {src}."]
    mt += [f"make_tracks {layer} -x_offset {d['xoffset']} -x_pitch {d['xpitch']} "
           f"-y_offset {d['yoffset']} -y_pitch {d['ypitch']}" for layer, d in layers]
    lef = [f"# SITE of row template {template} (Library specification, §4), {src}.",
           "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""] + body + ["", "END LIBRARY"]
    (out / "tracks.info").write_text("\n".join(info) + "\n")
    (out / "make_tracks.tcl").write_text("\n".join(mt) + "\n")
    (out / "site.lef").write_text("\n".join(lef) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--template", required=True)
    ap.add_argument("--platform-tracks", required=True)
    ap.add_argument("--tech-lef", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--templates", default=str(TOP / "templates" / "templates.tcl"),
                    help="the template file (default: the repository's)")
    a = ap.parse_args(argv)
    for f in OUTPUTS:
        (pathlib.Path(a.out) / f).unlink(missing_ok=True)
    try:
        layers, body = plan(a.template, a.templates, a.platform_tracks, a.tech_lef)
        write(a.out, a.template, a.templates, layers, body)
    except (TracksError, ToolError) as err:
        print(f"tracks.py: {a.template}: {err}", file=sys.stderr)
        for f in OUTPUTS:
            (pathlib.Path(a.out) / f).unlink(missing_ok=True)
        return 1
    print(f"tracks.py: {a.template}: wrote " + ", ".join(str(pathlib.Path(a.out) / f) for f in OUTPUTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
