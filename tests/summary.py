"""Read pytest's JUnit XML and print the run's closing line 'N passed, N failed'.

A skipped test counts as failed: a check that cannot run is never a pass (tests never skip).
Listed misses (xfail from tests/misses.txt) are printed by name and not counted as failures.
Exit status: 0 when nothing failed."""
import sys
import xml.etree.ElementTree as ET


def main(path):
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        print(f"summary: cannot read {path}: {e}")
        print("0 passed, 1 failed")
        return 1
    passed = failed = 0
    misses = []
    for tc in root.iter("testcase"):
        name = f"{tc.get('classname')}::{tc.get('name')}"
        kinds = {child.tag: child for child in tc}
        if "failure" in kinds or "error" in kinds:
            failed += 1
            print(f"FAILED {name}")
        elif "skipped" in kinds:
            sk = kinds["skipped"]
            if (sk.get("type") or "") == "pytest.xfail" or "listed miss" in (sk.get("message") or ""):
                misses.append(f"{name}: {sk.get('message')}")
            else:
                failed += 1
                print(f"FAILED (skipped, which is never a pass) {name}")
        else:
            passed += 1
    if passed + failed == 0:
        print("summary: no test ran")
        failed = 1
    for m in misses:
        print(f"listed miss: {m}")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
