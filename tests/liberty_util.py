"""Helpers of the Liberty gate tests: run the gates, plant damage in COPIES of Liberty files.

Damage is described by a case file in tests/cases/liberty/ (a `.patch` unified diff for the
synthetic files, or a `.libedit` list of edits for the built library, whose figures change
with every characterization so that a fixed diff would not apply). Both are applied to a copy
in a tmp folder, never to the product.
"""
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

TOP = pathlib.Path(__file__).resolve().parent.parent
LIBGATE = TOP / "signoff" / "liberty"
CASES = TOP / "tests" / "cases" / "liberty"
sys.path.insert(0, str(TOP))
import library  # noqa: E402  (the one list)
CORNER_SUFFIX = {k: c["suffix"] for k, c in library.corners().items()}


def gate(script, *args, timeout=1800):
    """Run a gate script with the project's Python; return (exit code, output)."""
    p = subprocess.run([sys.executable, str(LIBGATE / script), *map(str, args)],
                       capture_output=True, text=True, timeout=timeout)
    return p.returncode, p.stdout + p.stderr


def gate_env(script, *args, env, timeout=1800, top=None):
    """gate() under another environment (a PATH without a tool, a hanging stand-in), or of a
    copy of the gates under top/signoff/liberty."""
    where = (pathlib.Path(top) / "signoff" / "liberty") if top else LIBGATE
    p = subprocess.run([sys.executable, str(where / script), *map(str, args)],
                       capture_output=True, text=True, timeout=timeout, env=env)
    return p.returncode, p.stdout + p.stderr


def apply_patch(src, patch, dst):
    """Copy src to dst and apply a unified diff to the copy; the patch must apply cleanly."""
    dst = pathlib.Path(dst)
    shutil.copy(src, dst)
    p = subprocess.run(["patch", "--batch", "--no-backup-if-mismatch", "-F", "0", str(dst),
                        str(patch)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return dst


# ---- text edits of a Liberty copy ------------------------------------------------------

def _pin_span(text, pin):
    if pin is None:
        return 0, len(text)
    m = re.search(r'\bpin\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(pin), text)
    assert m, f"no pin {pin}"
    depth, i = 1, m.end()
    while depth:
        c = text[i]
        depth += c == "{"
        depth -= c == "}"
        i += 1
    return m.start(), i


def _related_spans(text, pin, related):
    """Spans of the timing() and internal_power() groups of pin whose related_pin is
    `related`."""
    a, b = _pin_span(text, pin)
    out = []
    for m in re.compile(r"\b(timing|internal_power)\s*\(\s*\)\s*\{").finditer(text, a, b):
        depth, i = 1, m.end()
        while depth:
            depth += text[i] == "{"
            depth -= text[i] == "}"
            i += 1
        if re.search(r'related_pin\s*:\s*"%s"\s*;' % re.escape(related), text[m.end():i]):
            out.append((m.start(), i))
    assert out, f"no group of pin {pin} related to {related}"
    return out


def _values_span(text, group, pin=None, related=None):
    if related is not None:
        for a, b in _related_spans(text, pin, related):
            m = re.compile(r"\b%s\s*\([^)]*\)\s*\{" % re.escape(group)).search(text, a, b)
            if m:
                v = re.compile(r"\bvalues\s*\(").search(text, m.end(), b)
                return v.end(), text.index(");", v.end())
        raise AssertionError(f"no group {group} related to {related}")
    a, b = _pin_span(text, pin)
    m = re.compile(r"\b%s\s*\([^)]*\)\s*\{" % re.escape(group)).search(text, a, b)
    assert m, f"no group {group}"
    v = re.compile(r"\bvalues\s*\(").search(text, m.end(), b)
    end = text.index(");", v.end())
    return v.end(), end


def _rows(body):
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', body)]


def _write_rows(rows):
    return ", \\\n    ".join('"' + ", ".join("%.10g" % x for x in r) + '"' for r in rows)


def scale_table(text, group, factor, pin=None, related=None):
    a, b = _values_span(text, group, pin, related)
    rows = [[x * factor for x in r] for r in _rows(text[a:b])]
    return text[:a] + _write_rows(rows) + text[b:]


def swap_tables(text, g1, g2, pin=None, related=None):
    a1, b1 = _values_span(text, g1, pin, related)
    a2, b2 = _values_span(text, g2, pin, related)
    v1, v2 = text[a1:b1], text[a2:b2]
    if a1 < a2:
        return text[:a1] + v2 + text[b1:a2] + v1 + text[b2:]
    return text[:a2] + v1 + text[b2:a1] + v2 + text[b1:]


def _attr_span(text, name, pin=None):
    a, b = _pin_span(text, pin)
    m = re.compile(r"\b%s\s*:\s*([-+0-9.eE]+)\s*;" % re.escape(name)).search(text, a, b)
    assert m, f"no attribute {name}"
    return m.start(1), m.end(1)


def get_attr(text, name, pin=None):
    a, b = _attr_span(text, name, pin)
    return float(text[a:b])


def set_attr(text, name, value, pin=None):
    a, b = _attr_span(text, name, pin)
    return text[:a] + "%.10g" % value + text[b:]


def scale_attr(text, name, factor, pin=None):
    return set_attr(text, name, get_attr(text, name, pin) * factor, pin)


def swap_attrs(text, n1, n2, pin=None):
    v1, v2 = get_attr(text, n1, pin), get_attr(text, n2, pin)
    return set_attr(set_attr(text, n1, v2, pin), n2, v1, pin)


def swap_when(text, w1, w2):
    """Swap the states of two leakage_power groups (their values stay where they are)."""
    t = text.replace(f'when : "{w1}";', "when : \"@@W1@@\";")
    assert t != text, f"no when {w1}"
    t2 = t.replace(f'when : "{w2}";', f'when : "{w1}";')
    assert t2 != t, f"no when {w2}"
    return t2.replace("when : \"@@W1@@\";", f'when : "{w2}";')


def set_string_attr(text, name, value, pin=None, related=None):
    """Set a quoted attribute (function, timing_sense, ...) inside the pin's span (inside its
    timing group related to `related` when given)."""
    spans = [_pin_span(text, pin)] if related is None else _related_spans(text, pin, related)
    found = [m for m in (re.compile(r'\b%s\s*:\s*"([^"]*)"\s*;' % re.escape(name)).search(text, a, b)
                         for a, b in spans) if m]
    assert found, f"no attribute {name}"
    m = found[0]
    return text[:m.start(1)] + value + text[m.end(1):]


def leakage_values(text):
    return {m.group(2): float(m.group(1)) for m in re.finditer(
        r'leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([-+0-9.eE]+)\s*;\s*when\s*:\s*"([^"]*)"\s*;', text)}


def scale_leakage(text, when, factor):
    for m in re.finditer(r'leakage_power\s*\(\s*\)\s*\{([^{}]*)\}', text):
        body = m.group(1)
        w = re.search(r'when\s*:\s*"([^"]*)"\s*;', body)
        if w and w.group(1) == when:
            v = re.search(r'\bvalue\s*:\s*([-+0-9.eE]+)\s*;', body)
            a, b = m.start(1) + v.start(1), m.start(1) + v.end(1)
            return text[:a] + "%.10g" % (float(v.group(1)) * factor) + text[b:]
    raise AssertionError(f"no leakage_power when {when}")


def apply_libedit(src, editfile, dst, **subst):
    """Apply a .libedit case to a copy: one edit a line, `#` lines are comments.

    scale-table GROUP FACTOR [PIN [RELATED]] | swap-tables G1 G2 [PIN [RELATED]]
    | scale-attr NAME FACTOR [PIN] | swap-attrs N1 N2 [PIN] | set-attr NAME VALUE [PIN]
    | swap-when W1 W2 | scale-leakage WHEN FACTOR
    | set-string NAME TEXT [PIN [RELATED]] (a quoted attribute; TEXT has no spaces)
    | replace-once "OLD" "NEW" (text that occurs exactly once, quoted as a shell would)
    RELATED picks the timing() or internal_power() group of the pin whose related_pin it is
    (a cell with several arcs). VALUE may be {KEY}, filled from subst (a figure the test
    measured).
    """
    text = pathlib.Path(src).read_text()
    n = 0
    for line in pathlib.Path(editfile).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = shlex.split(line)
        op, args = f[0], f[1:]
        pin = None
        rel = args[3] if len(args) > 3 else None
        if op == "scale-table":
            pin = args[2] if len(args) > 2 else None
            text = scale_table(text, args[0], float(args[1]), pin, rel)
        elif op == "swap-tables":
            text = swap_tables(text, args[0], args[1], args[2] if len(args) > 2 else None, rel)
        elif op == "replace-once":
            assert len(args) == 2 and text.count(args[0]) == 1, f"{editfile}: {args[0]!r} not once"
            text = text.replace(args[0], args[1])
        elif op == "scale-attr":
            text = scale_attr(text, args[0], float(args[1]), args[2] if len(args) > 2 else None)
        elif op == "swap-attrs":
            text = swap_attrs(text, args[0], args[1], args[2] if len(args) > 2 else None)
        elif op == "set-attr":
            v = args[1].format(**subst)
            text = set_attr(text, args[0], float(v), args[2] if len(args) > 2 else None)
        elif op == "scale-leakage":
            text = scale_leakage(text, args[0], float(args[1]))
        elif op == "set-string":
            text = set_string_attr(text, args[0], args[1], args[2] if len(args) > 2 else None, rel)
        elif op == "swap-when":
            text = swap_when(text, args[0], args[1])
        else:
            raise ValueError(f"{editfile}: unknown edit {op}")
        n += 1
    assert n, f"{editfile}: no edit"
    pathlib.Path(dst).write_text(text)
    return pathlib.Path(dst)
