"""The closing of a sign-off gate's report, shared by the cell gates (lvs, sim, lef, xor):
the lines, then `VERDICT: PASS|FAIL`, written to the report and printed; the exit status is 0
only on PASS."""
import pathlib


def close_report(report, lines, ok):
    lines = list(lines) + ["VERDICT: %s" % ("PASS" if ok else "FAIL")]
    rpt = pathlib.Path(report)
    rpt.parent.mkdir(parents=True, exist_ok=True)
    rpt.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if ok else 1
