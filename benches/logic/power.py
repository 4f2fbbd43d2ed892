"""Power of the synthesised logic in lock: a zero-delay gate-level run in Icarus gives the activity,
and OpenSTA turns it into power with the kit's typical Liberty.

The gate-level run drives the logic as the locked loop does: clk_ref at the reference rate, clk_line
100 ps behind it with ph2, ph4 and ph6 a quarter, a half and a quarter of a period further, so
that every rising edge of clk_line finds ph2 low and ph6 high, near high, lead and both vctl
monitors low and cfg_clk at 100 MHz. The logic starts from reset, counts the ring (here clk_line
at the reference rate), presets, releases vctl and flags lock; the activity is recorded over
WINDOW_CYCLES reference cycles that start SETTLE_CYCLES after lock, a whole number of core cycles.

The kit's cell models carry specify blocks that Icarus does not read, so the run uses a copy
without them, made in the run folder, with each delayed_ input of a flop or latch tied to its pin.
The figure is an estimate from the Liberty, with 2 fF on each output and no glitches, since the
gate-level run has no delays. A netlist of the flow's synthesis has no clock tree and its cells drive
pin loads alone. The flow's routed netlist has its clock tree, and its wires are priced when its
SPEF is given.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = KIT / "verilog" / "sg13g2_stdcell.v"
PRIMITIVES = KIT / "verilog" / "sg13g2_udp.v"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
TOPLEVEL = "levee_strobe_logic"
LOCK_LIMIT_CYCLES = 20000
SETTLE_CYCLES = 64
WINDOW_CYCLES = 256
CORE_DIVIDER = 4
CFG_PERIOD_NS = 10.0
LINE_DELAY_NS = 0.1
INPUT_EDGE_NS = 0.05
OUTPUT_LOAD_PF = 0.002
HELD = {"lead": "1'b0", "near": "1'b1", "vctl_low": "1'b0", "vctl_high": "1'b0", "cfg_write": "1'b0"}
DRIVEN = ("rst_n", "clk_ref", "clk_line", "cfg_clk", "ph2", "ph4", "ph6")
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)
ANNOTATED = re.compile(r"^vcd\s+(\d+)\s*$", re.M)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.M)
DIRECTION = re.compile(r"^\s*(input|output)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(?:\\\S+|\w+)\s*\(", re.M)


class PowerError(RuntimeError):
    pass


def cell_models_without_timing(text):
    """The kit's cell models with their specify blocks removed and each delayed_ net tied to its pin."""
    text, count = re.subn(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    if count == 0:
        raise PowerError("the kit's cell models hold no specify block, so the copy is not needed as made")

    def tie(match):
        names = [name.strip() for name in match.group(1).split(",")]
        return match.group(0) + "".join(f"\n\tassign {name} = {name[len('delayed_'):]};" for name in names)

    return re.sub(r"wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", tie, text)


def ports(netlist_text):
    """The top level's ports as (name, direction, width), in order, from yosys or OpenROAD netlists."""
    match = re.search(rf"^module {TOPLEVEL}\s*\((.*?)\);", netlist_text, re.M | re.S)
    if match is None:
        raise PowerError(f"the gate-level netlist has no module {TOPLEVEL}")
    names = [name.strip() for name in match.group(1).replace("\n", " ").split(",")]
    found = {}
    for direction, msb, lsb, name in DIRECTION.findall(netlist_text):
        if msb and int(lsb) != 0:
            raise PowerError(f"port {name} is a bus [{msb}:{lsb}], and only buses down to bit 0 are driven")
        found[name] = (direction, int(msb) + 1 if msb else 1)
    missing = [name for name in names if name not in found]
    if missing:
        raise PowerError(f"no direction for ports {', '.join(missing)}")
    return [(name, *found[name]) for name in names]


def cell_count(netlist_text):
    """Instances of the kit's cells in a flat gate-level netlist."""
    count = len(INSTANCE.findall(netlist_text))
    if not count:
        raise PowerError("the gate-level netlist holds no instance of the kit's cells")
    return count


def testbench(port_list, period_ns):
    """The gate-level bench: the locked loop's inputs, lock awaited, then the recorded window."""
    lines = ["`timescale 1ps/1fs", "module power_bench;",
             f"  localparam real PERIOD = {1e3 * period_ns:.6f};",
             f"  localparam real CFG_PERIOD = {1e3 * CFG_PERIOD_NS:.6f};",
             f"  localparam real LINE_DELAY = {1e3 * LINE_DELAY_NS:.6f};",
             "  reg rst_n = 0, clk_ref = 0, clk_line = 0, cfg_clk = 0, ph2 = 0, ph4 = 0, ph6 = 1;",
             "  integer cycle = 0;"]
    pins = []
    for name, direction, width in port_list:
        if name in DRIVEN:
            pins.append(f".{name}({name})")
        elif direction == "input":
            base = re.sub(r"_\d+$", "", name)
            level = HELD.get(name, HELD.get(base, "1'b0"))
            pins.append(f".{name}({{{width}{{{level}}}}})" if width > 1 else f".{name}({level})")
        else:
            lines.append(f"  wire [{width - 1}:0] {name};" if width > 1 else f"  wire {name};")
            pins.append(f".{name}({name})")
    lines.append(f"  {TOPLEVEL} dut(" + ", ".join(pins) + ");")
    lines += [
        "  always #(PERIOD / 2) clk_ref = ~clk_ref;",
        "  always @(posedge clk_ref) cycle = cycle + 1;",
        "  always #(CFG_PERIOD / 2) cfg_clk = ~cfg_clk;",
        "  initial begin #(LINE_DELAY); forever #(PERIOD / 2) clk_line = ~clk_line; end",
        "  initial begin #(LINE_DELAY + PERIOD / 4); forever #(PERIOD / 2) begin ph2 = ~ph2; ph6 = ~ph6; end end",
        "  initial begin #(LINE_DELAY + PERIOD / 2); forever #(PERIOD / 2) ph4 = ~ph4; end",
        "  initial begin",
        "    #(2 * PERIOD) rst_n = 1;",
        f"    #({LOCK_LIMIT_CYCLES} * PERIOD);",
        f"    $display(\"power bench: no lock in {LOCK_LIMIT_CYCLES} reference cycles\");",
        "    $finish;",
        "  end",
        "  initial begin",
        "    @(posedge lock);",
        "    $display(\"power bench: lock at cycle %0d\", cycle);",
        f"    repeat ({SETTLE_CYCLES}) @(posedge clk_ref);",
        "    $dumpfile(\"activity.vcd\");",
        "    $dumpvars(0, power_bench.dut);",
        f"    repeat ({WINDOW_CYCLES}) @(posedge clk_ref);",
        "    $display(\"power bench: window of %0d cycles ends at cycle %0d with lock %b\", "
        f"{WINDOW_CYCLES}, cycle, lock);",
        "    $finish;",
        "  end",
        "endmodule", ""]
    return "\n".join(lines)


def sta_script(netlist, period_ns, vcd, spef=None):
    return "\n".join([
        f"read_liberty {LIBERTY}",
        f"read_verilog {netlist}",
        f"link_design {TOPLEVEL}",
        *([f"read_spef {spef}"] if spef else []),
        f"create_clock -name clk_ref -period {period_ns:.6f} [get_ports clk_ref]",
        f"create_clock -name clk_line -period {period_ns:.6f} [get_ports clk_line]",
        f"create_clock -name cfg_clk -period {CFG_PERIOD_NS:.6f} [get_ports cfg_clk]",
        f"set_input_transition {INPUT_EDGE_NS} [all_inputs]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        f"read_vcd -scope power_bench/dut {vcd}",
        "report_power -digits 5",
        "report_activity_annotation",
        "exit", ""])


def run(command, folder, name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise PowerError(f"{name} exited with {done.returncode}: {log.strip()[-300:]}")
    return log


def read_report(report):
    """Total power in W from OpenSTA's report_power, with every pin's activity annotated."""
    total, annotated, unannotated = TOTAL.search(report), ANNOTATED.search(report), UNANNOTATED.search(report)
    if total is None or annotated is None or unannotated is None:
        raise PowerError("the OpenSTA report has no Total line or no activity annotation")
    if int(unannotated.group(1)) or not int(annotated.group(1)):
        raise PowerError(f"{unannotated.group(1)} pins without activity from the gate-level run")
    try:
        watts = float(total.group(4))
    except ValueError:
        raise PowerError(f"unreadable total power {total.group(4)}") from None
    if not watts > 0:
        raise PowerError(f"total logic power {watts} W is not positive")
    return watts


def logic_power(netlist, period_ns, folder, spef=None):
    """Total logic power in W and the reference cycle of lock, from the gate-level netlist, with the
    wires of the SPEF where one is given."""
    if WINDOW_CYCLES % CORE_DIVIDER or SETTLE_CYCLES % CORE_DIVIDER:
        raise PowerError("the window and its settling must be whole core cycles")
    if spef is not None and not Path(spef).is_file():
        raise PowerError(f"no parasitics at {spef}")
    spef = Path(spef).resolve() if spef is not None else None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    models = folder / "cell_models.v"
    models.write_text(cell_models_without_timing(CELL_MODELS.read_text()))
    (folder / "power_bench.v").write_text(testbench(ports(netlist.read_text()), period_ns))
    run(["iverilog", "-g2012", "-o", "power_bench.vvp", "power_bench.v", str(netlist), str(models), str(PRIMITIVES)],
        folder, "power_iverilog")
    log = run(["vvp", "-n", "power_bench.vvp"], folder, "power_vvp")
    lock = re.search(r"power bench: lock at cycle (\d+)", log)
    window = re.search(r"window of \d+ cycles ends at cycle \d+ with lock (\S+)", log)
    if lock is None or window is None:
        raise PowerError("the gate-level run did not lock: " + log.strip()[-200:])
    if window.group(1) != "1":
        raise PowerError(f"lock fell during the recorded window (lock {window.group(1)})")
    (folder / "power.tcl").write_text(sta_script(netlist, period_ns, folder / "activity.vcd", spef))
    report = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "power_sta")
    warnings = [line for line in report.splitlines() if line.lstrip().lower().startswith(("warning", "error"))]
    if warnings:
        raise PowerError(f"OpenSTA warned while pricing the activity: {warnings[0].strip()}")
    watts = read_report(report)
    return watts, int(lock.group(1))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="power of the synthesised logic in lock")
    parser.add_argument("netlist", help="gate-level Verilog netlist of the logic")
    parser.add_argument("--spef", help="parasitics of the routed netlist")
    parser.add_argument("--fref-mhz", type=float, default=600.0)
    parser.add_argument("--out", default=".")
    options = parser.parse_args(arguments)
    watts, lock = logic_power(options.netlist, 1e3 / options.fref_mhz, options.out, options.spef)
    print(f"{cell_count(Path(options.netlist).read_text())} cells, "
          + (f"wires from {options.spef}" if options.spef else "pin loads only"))
    print(f"lock at reference cycle {lock}")
    print(f"logic_power_mw = {1e3 * watts:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, PowerError) as error:
        print(f"logic power failed: {error}", file=sys.stderr)
        sys.exit(1)
