"""The listed misses (tests/misses.txt): test cases that fail today and stay in the suite.

One row a case:   NODE ID | FAILURE | REASON
  NODE ID  the exact pytest node id (no prefix matching);
  FAILURE  text that the case's assertion message must contain: the failure it is listed for;
  REASON   why it fails, with its row on UNMET.md.
A listed case counts as a miss only when it fails with an AssertionError whose message holds
FAILURE (tests/conftest.py); a crash, another assertion, or a pass fails the run, and so does a
listed case that did not run (tests/summary.py). A row that cannot be read is an error.
"""
import pathlib

FILE = pathlib.Path(__file__).resolve().parent / "misses.txt"


class MissesError(Exception):
    pass


def read(path=FILE):
    """{node id: (failure, reason)}."""
    out = {}
    for n, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        parts = [p.strip() for p in s.split("|")]
        if len(parts) != 3 or not all(parts):
            raise MissesError(f"{path}:{n}: want 'NODE ID | FAILURE | REASON', got {s!r}")
        nid, failure, reason = parts
        if "::" not in nid:
            raise MissesError(f"{path}:{n}: {nid!r} is not a node id")
        if nid in out:
            raise MissesError(f"{path}:{n}: {nid} listed twice")
        out[nid] = (failure, reason)
    return out
