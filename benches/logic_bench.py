"""Logic bench: cocotb cases of the RTL closed around the edge model, and the Icarus reset test."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import results  # noqa: E402
from benches.logic.runner import run  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # closed-loop cases on the bench build, with synchroniser jitter
    lines = run("benches.logic.cases", work / "cases")
    count, failed, found = results.summarise_cases(lines.read_text(), (work / "cases" / "cases.xml").read_text())
    for name, line in found.items():
        figures = {key: value for key, value in line.items() if key not in ("case", "passed", "detail")}
        print(f"case {name}: {'passed' if line['passed'] else 'FAILED'} {figures}")
        if line["detail"]:
            print("    " + line["detail"].splitlines()[0])
    for name in failed:
        if name not in found:
            print(f"case {name}: FAILED without a result line")

    # reset test on the plain RTL
    reset = run("benches.logic.reset_check", work / "reset", defines={})
    unknown = results.unknown_outputs(reset.read_text())
    print(f"outputs unknown after reset: {', '.join(unknown) if unknown else 'none'}")

    if failed:
        print(f"failed cases: {', '.join(failed)}")
    print(f"failures = {len(failed)}")
    print(f"cases = {count}")
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
