"""Logic bench: cocotb cases of the RTL closed around the edge model, and the Icarus reset test."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import hop, results  # noqa: E402
from benches.logic.runner import run  # noqa: E402

# the cases run as four cocotb runs side by side, each on its own build, and the reset test beside them
SHARES = 4


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # closed-loop cases on the bench build, with synchroniser jitter, shared out by their order in
    # the module; the reset test runs on the plain RTL
    names = results.case_names((ROOT / "benches" / "logic" / "cases.py").read_text())
    shares = [names[index::SHARES] for index in range(SHARES)]
    with ThreadPoolExecutor(max_workers=SHARES + 1) as pool:
        reset_job = pool.submit(run, "benches.logic.reset_check", work / "reset", defines={})
        jobs = [pool.submit(run, "benches.logic.cases", work / f"cases{index}", testcase=share)
                for index, share in enumerate(shares)]
        lines = [job.result() for job in jobs]
        reset = reset_job.result()
    parts = [(path.read_text(), (path.parent / "cases.xml").read_text()) for path in lines]
    count, failed, found = results.merge_shares(parts, names)
    for name, line in found.items():
        figures = {key: value for key, value in line.items() if key not in ("case", "passed", "detail")}
        print(f"case {name}: {'passed' if line['passed'] else 'FAILED'} {figures}")
        if line["detail"]:
            print("    " + line["detail"].splitlines()[0])
    for name in failed:
        if name not in found:
            print(f"case {name}: FAILED without a result line")

    unknown = results.unknown_outputs(reset.read_text())
    print(f"outputs unknown after reset: {', '.join(unknown) if unknown else 'none'}")

    if failed:
        print(f"failed cases: {', '.join(failed)}")
    print(f"failures = {len(failed)}")
    print(f"cases = {count}")
    print(f"unknown_outputs = {len(unknown)}")
    worst, missing = hop.worst_loss_cycles(found)
    if missing:
        print(f"loss_of_lock_cycles not measured: no loss_of_lock in {', '.join(missing)}")
    else:
        print(f"loss_of_lock_cycles = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
