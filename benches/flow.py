"""Flow bench: the logic through the kit's OpenROAD flow, its slack at the slow and fast corners, routing checks, area and power."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import power  # noqa: E402

DESIGN = Path("ihp-sg13g2") / "levee_strobe" / "base"
CORNERS = ("slow", "fast")
POWER_CORNER = "slow"
LOGIC_POWER_FREF_MHZ = 600.0
# The flow's 6_final.v leaves out every physical-only cell, antenna diodes too, while 6_final.spef
# keeps the diodes' pins, which OpenSTA then refuses. The netlist for the power figure is written
# again from 6_final.odb without the cells that have no signal pin (fillers and decaps) alone.
POWER_NETLIST_TCL = """read_db {odb}
set removed {{}}
foreach lib [[ord::get_db] getLibs] {{
    foreach master [$lib getMasters] {{
        set signal 0
        foreach mterm [$master getMTerms] {{
            if {{[$mterm getSigType] ni {{POWER GROUND}}}} {{ set signal 1 }}
        }}
        if {{!$signal}} {{ lappend removed [$master getName] }}
    }}
}}
set diodes 0
foreach instance [[ord::get_db_block] getInsts] {{
    if {{[[$instance getMaster] getType] eq "CORE_ANTENNACELL"}} {{ incr diodes }}
}}
puts "antenna diodes $diodes"
write_verilog -remove_cells $removed {netlist}
"""


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


# timing, one report per corner from flow/report.tcl

def corner_slack(text, corner):
    """Worst setup and hold slack in ns of one corner's timing report."""
    named = one(r"^corner (\S+)\s*$", text, f"{corner} timing report corner")
    if named != corner:
        raise FlowError(f"{corner} timing report is for the {named} corner")
    setup = number(one(r"^worst slack max (\S+)\s*$", text, f"{corner} setup slack"), f"{corner} setup slack")
    hold = number(one(r"^worst slack min (\S+)\s*$", text, f"{corner} hold slack"), f"{corner} hold slack")
    return setup, hold


def worst_slack(slacks):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no timing for {', '.join(missing)}")
    return min(slacks[corner][0] for corner in CORNERS), min(slacks[corner][1] for corner in CORNERS)


# routing and antenna checks

def drc_violations(report, log):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    final = int(counts[-1])
    if final != listed:
        raise FlowError(f"the router's log ends with {final} violations and its report lists {listed}")
    return final


def antenna_violations(log):
    """Nets and pins that break the antenna rule in the final check after routing."""
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("the route log holds no antenna check")
    return int(nets[-1]), int(pins[-1])


# area, cells and power from the final report

def design_figures(metrics):
    """Core area, cell area (fillers left out) and cell count from the flow's final metrics."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    keys = {
        "area_um2": "finish__design__core__area",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "cells": "finish__design__instance__count__stdcell",
    }
    figures = {}
    for name, key in keys.items():
        if key not in data:
            raise FlowError(f"the final metrics have no {key}")
        figures[name] = number(str(data[key]), key)
    return figures


def power_mw(report, corner=POWER_CORNER):
    """Total power in mW of one corner in the flow's final report."""
    parts = re.split(r"^Corner: (\S+)\s*$", report, flags=re.MULTILINE)
    sections = dict(zip(parts[1::2], parts[2::2]))
    if corner not in sections:
        raise FlowError(f"the final report has no power at the {corner} corner")
    total = one(r"^Total(?:\s+\S+){3}\s+(\S+)", sections[corner], f"{corner} power total")
    return 1e3 * number(total, f"{corner} power total")


# run folder

def read(out):
    reports = out / "reports" / DESIGN
    logs = out / "logs" / DESIGN

    def text(path):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
        return path.read_text(errors="replace")

    slacks = {corner: corner_slack(text(reports / f"timing_{corner}.rpt"), corner) for corner in CORNERS}
    setup, hold = worst_slack(slacks)
    route_log = text(logs / "5_2_route.log")
    nets, pins = antenna_violations(route_log)
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        figures[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    figures["drc_violations"] = drc_violations(text(reports / "5_route_drc.rpt"), route_log)
    figures["antenna_violations"] = nets
    figures["antenna_pin_violations"] = pins
    figures.update(design_figures(text(logs / "6_report.json")))
    figures[f"power_{POWER_CORNER}_mw"] = power_mw(text(reports / "6_finish.rpt"))
    return figures


def flow_setting(name):
    """A variable of the kit's flow with the project's configuration, as flow/run.sh reads it."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    done = subprocess.run(["make", "-C", os.environ["FLOW_HOME"], "--no-print-directory", "-s",
                           f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"print-{name}"],
                          capture_output=True, text=True)
    found = re.findall(rf"^{name}: (\S+)\s*$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or len(found) != 1:
        raise FlowError(f"the flow gives no {name}: {(done.stdout + done.stderr).strip()[-300:]}")
    return found[0]


def antenna_diodes(log):
    """Antenna diodes kept in the power netlist, from the log of POWER_NETLIST_TCL."""
    return int(one(r"^antenna diodes (\d+)\s*$", log, "antenna diode count of the power netlist"))


def routed_logic_power(out):
    """Power in mW of the routed logic with its clock tree and wires, in lock at typical and 600 MHz,
    by the loop bench's method (benches/logic/power.py) on 6_final.odb and 6_final.spef."""
    results = out / "results" / DESIGN
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    folder = out / "logic_power"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "routed.v"
    netlist.unlink(missing_ok=True)
    (folder / "netlist.tcl").write_text(POWER_NETLIST_TCL.format(odb=odb, netlist=netlist))
    done = subprocess.run([flow_setting("OPENROAD_EXE"), "-exit", "-no_init", "-no_splash", "netlist.tcl"],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "netlist.log").write_text(log)
    if done.returncode != 0 or not netlist.is_file():
        raise FlowError(f"writing the routed netlist failed: {log.strip()[-300:]}")
    diodes = antenna_diodes(log)
    try:
        cells = power.cell_count(netlist.read_text())
        watts, lock = power.logic_power(netlist, 1e3 / LOGIC_POWER_FREF_MHZ, folder / "run", spef)
    except (OSError, power.PowerError) as error:
        raise FlowError(f"logic power of the routed netlist: {error}") from None
    print(f"logic_power_mw from 6_final.odb ({cells} cells including {diodes} antenna diode(s), without fillers "
          f"and decaps) with the wires of 6_final.spef, priced with the typical Liberty at "
          f"{LOGIC_POWER_FREF_MHZ:g} MHz on the activity of a zero-delay gate-level run in lock "
          f"(lock at reference cycle {lock})")
    return 1e3 * watts


def line(name, value):
    if name in ("drc_violations", "antenna_violations", "antenna_pin_violations", "cells"):
        return f"{name} = {int(value)}"
    digits = 4 if name.endswith(("_ns", "logic_power_mw")) else 1
    return f"{name} = {value:.{digits}f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the logic through the kit's OpenROAD flow")
    parser.add_argument("--out", help="run folder, by default flow under $SIGNOFF_DIR or build/flow")
    parser.add_argument("--no-run", action="store_true", help="read the reports of an earlier run")
    options = parser.parse_args(arguments)
    if options.out:
        out = Path(options.out)
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        out = ROOT / "build" / "flow"
    out = out.resolve()

    if not options.no_run:
        out.mkdir(parents=True, exist_ok=True)
        log = out.parent / f"{out.name}_run.log"
        with open(log, "w") as stream:
            result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(out)], cwd=ROOT,
                                    stdout=stream, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(log.read_text()[-3000:])
            print(f"flow/run.sh failed with exit code {result.returncode}", file=sys.stderr)
            return 1

    try:
        figures = read(out)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(line(name, value))

    # for the datasheet; no row reads it
    try:
        print(line("logic_power_mw", routed_logic_power(out)))
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
