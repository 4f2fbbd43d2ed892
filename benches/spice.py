"""ngspice runs for the command benches, on the header and netlist that signoff hands over."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|undefined parameter|could not find|unknown subckt|too (few|many) parameters", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:[ \t].*)?$", re.M)


class SimulationError(RuntimeError):
    pass


def environment_files():
    """The corner's header and the cells' netlist, both required."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{' and '.join(missing)} not set")
    paths = [Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return paths


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def deck_text(title, body, parameters=None):
    header, netlist = environment_files()
    lines = [title, f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(name, title, body, parameters=None, timeout_minutes=None):
    """Run one deck in the work folder and return its log. A failed or incomplete run raises.

    signoff enforces the bench's minutes, so by default no time-out is set here.
    """
    folder = work_folder()
    deck = folder / f"{name}.sp"
    deck.write_text(os.path.expandvars(deck_text(title, body, parameters)))
    seconds = None if timeout_minutes is None else timeout_minutes * 60
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {timeout_minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    if match := ERROR.search(log):
        raise SimulationError(f"{name}: {match.group(0).strip()}")
    return log


def values(log, allowed_failures=()):
    """name = number lines of a log; a failed measure that was not expected raises."""
    failed = {(a or b).lower() for a, b in FAILED_MEASURE.findall(log)}
    unexpected = failed - {name.lower() for name in allowed_failures}
    if unexpected:
        raise SimulationError(f"measure failed: {', '.join(sorted(unexpected))}")
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}
