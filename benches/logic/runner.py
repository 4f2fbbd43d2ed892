"""Build the RTL with Icarus through cocotb's runner and run one cocotb module on it."""

import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TOPLEVEL = "levee_strobe_logic"
DEFINES = {"LOGIC_SYNC_JITTER": 1}


class RunError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOPLEVEL for path in files):
        raise RunError(f"{RTL} holds no {TOPLEVEL}.sv")
    return files


def build(work_dir, defines=None):
    """Compile the RTL into work_dir, again when a source is newer or the defines differ."""
    work_dir = Path(work_dir)
    build_dir = work_dir / "sim_build"
    defines = DEFINES if defines is None else defines
    stamp = build_dir / "defines.txt"
    wanted = repr(sorted(defines.items()))
    changed = not stamp.exists() or stamp.read_text() != wanted
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), includes=[RTL], defines=defines, hdl_toplevel=TOPLEVEL,
                     build_dir=build_dir, build_args=["-Wall"], always=changed,
                     log_file=work_dir / "build.log")
    except (SystemExit, Exception) as error:
        raise RunError(f"RTL build failed ({error}), see {work_dir / 'build.log'}") from None
    stamp.write_text(wanted)
    return runner, build_dir


def run(test_module, work_dir, environment=None, testcase=None, defines=None):
    """Run a cocotb module and return the file of JSON lines that its cases wrote.

    The RTL is built with the synchroniser jitter of the bench unless defines says otherwise.
    """
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    runner, build_dir = build(work_dir, defines)
    name = test_module.rsplit(".", 1)[-1]
    results = work_dir / f"{name}.jsonl"
    results.unlink(missing_ok=True)
    # cocotb's runner hands the simulator this process's sys.path as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    extra = {"LOGIC_RESULTS": str(results), "PYTHONHASHSEED": "0"}
    extra.update(environment or {})
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                    test_dir=work_dir, testcase=testcase, seed=1,
                    results_xml=str(work_dir / f"{name}.xml"), extra_env=extra,
                    log_file=work_dir / f"{name}.log")
    except (SystemExit, Exception) as error:
        raise RunError(f"cocotb run of {test_module} failed ({error}), see {work_dir / (name + '.log')}") from None
    if not results.exists():
        raise RunError(f"{test_module} wrote no results to {results}")
    return results


if __name__ == "__main__":
    print(run(sys.argv[1], sys.argv[2]))
