"""Read pytest's JUnit XML and print the run's closing line 'N passed, N failed'.

A skipped test counts as failed: a check that cannot run is never a pass (tests never skip).
An expected failure counts as a listed miss only when its node id is a row of tests/misses.txt
and tests/conftest.py marked it as failing the way the row says; any other xfail or skip fails.
A listed case that did not run fails too. Listed misses are printed by name and not counted.
Exit status: 0 when nothing failed."""
import pathlib
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import misses as misses_file  # noqa: E402


def node_id(tc):
    for p in tc.iter("property"):
        if p.get("name") == "nodeid":
            return p.get("value")
    return None


def main(path, misses_path=None):
    try:
        listed = misses_file.read(misses_path or misses_file.FILE)
    except (OSError, misses_file.MissesError) as e:
        print(f"summary: cannot read the listed misses: {e}")
        print("0 passed, 1 failed")
        return 1
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        print(f"summary: cannot read {path}: {e}")
        print("0 passed, 1 failed")
        return 1
    passed = failed = 0
    seen, misses = set(), []
    for tc in root.iter("testcase"):
        nid = node_id(tc)
        name = nid or f"{tc.get('classname')}::{tc.get('name')}"
        seen.add(nid)
        kinds = {child.tag: child for child in tc}
        if "failure" in kinds or "error" in kinds:
            failed += 1
            print(f"FAILED {name}")
        elif "skipped" in kinds:
            sk = kinds["skipped"]
            msg = sk.get("message") or ""
            if (nid in listed and (sk.get("type") or "") == "pytest.xfail"
                    and msg.startswith("listed miss: ")):
                misses.append(f"{nid}: {msg}")
            else:
                failed += 1
                print(f"FAILED (skipped or expected to fail, which is never a pass) {name}: {msg}")
        else:
            passed += 1
    for nid in sorted(set(listed) - seen):
        failed += 1
        print(f"FAILED listed miss did not run: {nid}")
    if passed + failed == 0:
        print("summary: no test ran")
        failed = 1
    for m in misses:
        print(f"listed miss: {m}")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], *(sys.argv[2:3])))
