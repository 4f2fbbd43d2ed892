"""Write the results tables of README.md and doc/datasheet.rst from the run folders of one sign-off run.

    python3 doc/figures.py build/signoff/levee_strobe/spec --run "the sign-off run of .ci/run on a clean clone of commit X"

Each table lies between two marker comments and is replaced whole. A figure that a run did not print
is written as none, and the tables say which run made them.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)
README_MARKS = ("<!-- results table: doc/figures.py -->", "<!-- end of results table -->")
DATASHEET_MARKS = (".. results table: doc/figures.py", ".. end of results table")
WALL_MARKS = (".. wall-time table: doc/figures.py", ".. end of wall-time table")


def runs(spec):
    """Figures of every run folder, keyed by bench and folder name."""
    found = {}
    # a command bench writes command.log and a deck bench run.log
    for log in sorted(Path(spec).glob("*/*/command.log")) + sorted(Path(spec).glob("*/*/run.log")):
        found.setdefault((log.parent.parent.name, log.parent.name), {}).update(
            {name.lower(): float(value) for name, value in FIGURE.findall(log.read_text())})
    if not found:
        raise SystemExit(f"no run folder with a command.log under {spec}")
    return found


def pick(found, bench, corner, name, at=""):
    """One figure of the run of bench at corner whose folder name holds at, or None."""
    for (run_bench, folder), figures in found.items():
        if run_bench == bench and folder.split("_")[0] == corner and at in folder and name in figures:
            return figures[name]
    return None


def text(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def ran(found, bench, corner, at):
    return any(run_bench == bench and folder.split("_")[0] == corner and at in folder for run_bench, folder in found)


def pair(found, bench, corner, name, digits, refused=""):
    """The figure at 300 and 600 MHz; refused where the run printed others but not this one."""
    words = []
    for rate in (300, 600):
        value = pick(found, bench, corner, name, f"fref_mhz_{rate}")
        words.append(refused if value is None and refused and ran(found, bench, corner, f"fref_mhz_{rate}")
                     else text(value, digits))
    return " / ".join(words)


def samples(found):
    values = sorted(figures["spacing_error_ps"] for (bench, _), figures in found.items()
                    if bench == "spacing" and "spacing_error_ps" in figures)
    if not values:
        return "none"
    over = sum(value > 15 for value in values)
    return f"{values[0]:.1f} to {values[-1]:.1f}, {over} of {len(values)} over"


def rows(found):
    per_corner = lambda bench, name, digits: [text(pick(found, bench, corner, name), digits)  # noqa: E731
                                              for corner in CORNERS]
    per_pair = lambda name, digits, refused="": [pair(found, "loop", corner, name, digits, refused)  # noqa: E731
                                                 for corner in CORNERS]
    static_edge = pick(found, "static", "slow", "static_phase_error_ps")
    power = pick(found, "loop", "typical", "power_mw", "fref_mhz_600")
    logic = pick(found, "loop", "typical", "logic_power_mw", "fref_mhz_600")
    flags = [(pick(found, "pfd_near", corner, "near_accept_20ps"), pick(found, "pfd_near", corner, "near_refuse_60ps"))
             for corner in CORNERS]
    near = ["none" if None in flag else "yes" if flag == (1, 1) else "no" for flag in flags]
    started = [", ".join(text(pick(found, "startup", "typical", name), 0)
                         for name in ("left_idle", "bias_wait_ended", "clk_ref_runs")), "", ""]
    logic_bench = [f"{text(pick(found, 'logic', 'typical', 'failures'), 0)}, "
                   f"{text(pick(found, 'logic', 'typical', 'unknown_outputs'), 0)}", "", ""]
    return [
        ("lowest lock frequency over the vctl window (MHz)", "extracted line", "at most 300",
         per_corner("dline", "lowest_mhz", 1)),
        ("highest lock frequency over the vctl window (MHz)", "extracted line", "at least 600",
         per_corner("dline", "highest_mhz", 1)),
        ("least overlap of adjacent bands (%)", "extracted line", "at least 10", per_corner("dline", "overlap_pct", 1)),
        ("lock from preset, settling run, 300 / 600 MHz (cycles)", "behavioural line", "at most 200",
         per_pair("lock_cycles", 0)),
        ("static phase error of stage 4, 300 / 600 MHz (ps)", "extracted line", "at most 40",
         per_pair("static_phase_error_ps", 3, "refused")),
        ("static phase error, 200 ps input edges, 300 MHz (ps)", "extracted line", "at most 40",
         ["", text(static_edge, 2), ""]),
        ("period step settling to 10 %, transistors, 300 / 600 MHz (cycles)", "extracted line", "no row",
         per_pair("step_settling_cycles", 2)),
        ("period step settling to 10 %, model, 300 / 600 MHz (cycles)", "model", "no row",
         per_pair("model_step_settling_cycles", 2)),
        ("settling, model against transistors, 300 / 600 MHz (%)", "model and extracted line", "at most 20",
         per_pair("settling_error_pct", 1)),
        ("error overshoot after the period step, 300 / 600 MHz (%)", "extracted line", "no row",
         per_pair("step_error_overshoot_pct", 2)),
        ("detector gain near lock, transistors, 300 / 600 MHz (uA)", "extracted line", "no row",
         per_pair("detector_gain_ua", 1)),
        ("detector gain at the model's lock point, 300 / 600 MHz (uA)", "model deck", "no row",
         per_pair("model_detector_gain_ua", 1)),
        ("power at 600 MHz with the logic, logic share (mW)", "extracted line, Liberty estimate", "at most 8",
         [f"{text(power, 2)}, {text(logic, 2)}", "", ""]),
        ("strobe jitter, 20 mV at 50 MHz on vdd (ps pk-pk)", "extracted line", "at most 10",
         per_corner("supply", "strobe_dj_ps", 2)),
        ("eight-phase spacing, 10 mismatch samples (ps)", "extracted line", "at most 15", [samples(found), "", ""]),
        ("added random jitter, 1 to 300 MHz (ps rms)", "noise bench, estimate", "at most 4",
         per_corner("noise", "rj_ps_rms", 2)),
        ("loop correction bandwidth, worst (MHz)", "model", "at most 10", per_corner("model", "bandwidth_mhz", 2)),
        ("loop correction bandwidth of the period step, 300 / 600 MHz (MHz)", "extracted line", "at most 10",
         per_pair("step_bandwidth_mhz", 2)),
        ("step figure at the same point (MHz)", "model", "no row", per_corner("model", "bandwidth_step_mhz", 2)),
        ("lowest correction bandwidth (MHz)", "model", "no row", per_corner("model", "bandwidth_lowest_mhz", 2)),
        ("line delay's equivalent time constant after a vctl step (ns)", "model deck", "no row",
         per_corner("model", "delay_time_constant_ns", 3)),
        ("lock from preset, worst, from a ring started with one edge (cycles)", "model", "at most 200",
         per_corner("model", "preset_lock_cycles", 0)),
        ("lock by band search, worst (cycles)", "model", "at most 1000", per_corner("model", "search_lock_cycles", 0)),
        ("preset band against search (bands)", "model", "at most 1", per_corner("model", "preset_band_error", 0)),
        ("false locks, missed out-of-range references", "model", "0",
         [f"{text(pick(found, 'model', corner, 'false_locks'), 0)}, {text(pick(found, 'model', corner, 'range_misses'), 0)}"
          for corner in CORNERS]),
        ("near accepts 20 ps and refuses 60 ps", "schematic", "both", near),
        ("from reset at 600 MHz: left idle, bias wait ended, clk_ref runs", "extracted line and RTL", "1, 1, 1",
         started),
        ("logic bench failures, unknown outputs after reset", "RTL", "0", logic_bench),
        ("cycles from a lost phase to loss_of_lock, worst", "RTL and model", "no row",
         [text(pick(found, "logic", "typical", "loss_of_lock_cycles"), 0), "", ""]),
    ]


def wall_times(spec):
    """Runs and wall time of each bench, from the first file that signoff writes in a run folder to
    the last change of its command.log."""
    found = {}
    for log in sorted(Path(spec).glob("*/*/command.log")) + sorted(Path(spec).glob("*/*/run.log")):
        start = min(path.stat().st_mtime for path in log.parent.iterdir() if path.name in ("header.spice", "cells.spice"))
        found.setdefault(log.parent.parent.name, []).append((log.parent.name, (log.stat().st_mtime - start) / 60))
    rows = []
    for bench, runs in sorted(found.items()):
        minutes = sorted(value for _, value in runs)
        span = f"{minutes[0]:.1f} min" if len(minutes) == 1 else f"{minutes[0]:.1f} to {minutes[-1]:.1f} min"
        if bench == "loop":
            span = ", ".join(f"{name.split('_')[0]} {name.split('_')[-1].split('.')[0]} {value:.1f}"
                             for name, value in sorted(runs)) + " min"
        rows.append((bench, len(runs), span))
    return rows


def wall_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Runs", "     - Wall time"]
    for bench, count, span in rows:
        lines += [f"   * - ``{bench}``", f"     - {count}", f"     - {span}"]
    return "\n".join(lines)


def markdown(table):
    lines = ["| Row | Source | Limit | Typical | Slow | Fast |", "|---|---|---|---|---|---|"]
    lines += [f"| {label} | {source} | {limit} | " + " | ".join(values) + " |" for label, source, limit, values in table]
    return "\n".join(lines)


def restructured(table):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Source", "     - Limit",
             "     - Typical", "     - Slow", "     - Fast"]
    for label, source, limit, values in table:
        lines += [f"   * - {label}", f"     - {source}", f"     - {limit}"] + [f"     - {value}".rstrip() for value in values]
    return "\n".join(lines)


def replace(path, marks, body, run):
    content = path.read_text()
    start, end = content.find(marks[0]), content.find(marks[1])
    if start < 0 or end < start:
        raise SystemExit(f"{path} has no pair of markers {marks}")
    note = f"Generated by doc/figures.py from {run}."
    block = f"{marks[0]}\n\n{note}\n\n{body}\n\n"
    path.write_text(content[:start] + block + content[end:])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="results tables from one sign-off run")
    parser.add_argument("spec", help="the spec folder of the run, holding BENCH/CORNER.../command.log")
    parser.add_argument("--run", required=True, help="the run, as the tables name it")
    options = parser.parse_args(arguments)
    table = rows(runs(options.spec))
    replace(ROOT / "README.md", README_MARKS, markdown(table), options.run)
    replace(ROOT / "doc" / "datasheet.rst", DATASHEET_MARKS, restructured(table), options.run)
    replace(ROOT / "doc" / "datasheet.rst", WALL_MARKS, wall_table(wall_times(options.spec)), options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
