"""The closing of a sign-off gate's report, shared by the cell gates (lvs, sim, lef, xor,
conform, hvtp): the lines, then `VERDICT: PASS|FAIL`, written to the report and printed; the
exit status is 0 only on PASS. And the items of a gate that judges item by item (conform,
hvtp), each a line `PASS|FAIL  name:  expected E, found F`."""
import pathlib


def close_report(report, lines, ok):
    lines = list(lines) + ["VERDICT: %s" % ("PASS" if ok else "FAIL")]
    rpt = pathlib.Path(report)
    rpt.parent.mkdir(parents=True, exist_ok=True)
    rpt.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if ok else 1


class Items:
    """A report's items: (ok, name, expected, found), in the order judged. A gate adds its own
    ways of writing values (lengths in um from its layout's database units)."""

    def __init__(self):
        self.rows = []

    def add(self, ok, name, expected, found):
        self.rows.append((bool(ok), name, expected, found))

    def lines(self):
        w = max([len(r[1]) for r in self.rows] + [1])
        return ["%s  %-*s  expected %s, found %s" % ("PASS" if ok else "FAIL", w + 1, name + ":",
                                                     exp, found)
                for ok, name, exp, found in self.rows]

    def failed(self):
        return sum(1 for r in self.rows if not r[0])

    def ok(self):
        """No item is no verdict: a gate that judged nothing fails."""
        return bool(self.rows) and not self.failed()
