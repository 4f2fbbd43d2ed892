"""Deck text for the top-level benches: forwarded clock, control lines through kit buffers, loads."""

import dataclasses
import math
import os
from pathlib import Path

import numpy as np

from benches.spice import ROOT

CLOCK_SWING = 0.3
CLOCK_COMMON = 0.9
EDGE_PS = 60.0
RAMP_SHARE = 0.6
CONTROL_EDGE_PS = 50.0
TRACED_PAIRS = ("lin", "s1", "s2", "s3", "s4")
TRACED = ("line", "s1", "s2", "s3", "s4", "vctl", "supply")
LOGIC_INPUTS = ("clk_ref", "clk_line", "ph2", "ph4", "ph6", "lead", "near", "vctl_low", "vctl_high")
LOGIC_OUTPUTS = ("bias_en", "ring", "band2", "band1", "band0", "preset", "rst",
                 "sela3", "sela2", "sela1", "sela0", "selb3", "selb2", "selb1", "selb0",
                 *(f"w{index}" for index in range(15, -1, -1)), "lock", "loss_of_lock", "cal_fail",
                 "state3", "state2", "state1", "state0")
LOGIC_BUFFERED = ("bias_en", "ring", "band2", "band1", "band0", "preset", "rst")
LOGIC_TRACED = ("preset", "rst", "band2", "band1", "band0", "d_lock", "d_loss_of_lock", "d_cal_fail", "en",
                "clk_ref", "d_state3", "d_state2", "d_state1", "d_state0")
BRIDGE_DELAY_PS = 1
POWER_ON_NS = 2.0
PROBES = ("xline.vpl", "xline.nbias", "xline.pfine", "xline.nfine", "xcp.vbp", "xcp.rep", "xcp.dummy",
          "vmid", "vsw", "xbias.vref", "xbias.pgate")


@dataclasses.dataclass
class Controls:
    """Logic outputs as (time ns, value) steps. band steps carry a band number."""

    vdd: float
    ring: list
    preset: list
    rst: list
    band: list
    code: int = 0


def _pwl(steps, vdd, bit=None):
    points = []
    for time, value in steps:
        level = vdd * (((value >> bit) & 1) if bit is not None else bool(value))
        if points:
            points.append((time * 1e-9, points[-1][1]))
            points.append((time * 1e-9 + CONTROL_EDGE_PS * 1e-12, level))
        else:
            points.append((0.0, level))
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def interpolator_lines(code):
    """One-hot selects and thermometer weights for a 7-bit code."""
    octant, weight = code >> 4, code & 15
    even = (octant + 1) // 2 % 4
    odd = octant // 2 % 4
    steered = weight if octant % 2 == 0 else 16 - weight
    levels = {f"sela{index}": int(index == even) for index in range(4)}
    levels |= {f"selb{index}": int(index == odd) for index in range(4)}
    levels |= {f"w{index}": int(index < steered) for index in range(16)}
    return levels


def controls_text(controls):
    lines = ["* logic outputs through kit buffers"]
    for name in ("ring", "preset", "rst"):
        lines.append(f"vs_{name} s_{name} 0 {_pwl(getattr(controls, name), controls.vdd)}")
        lines.append(f"xb_{name} {name} s_{name} vbench 0 sg13g2_buf_1")
    for bit in range(3):
        lines.append(f"vs_band{bit} s_band{bit} 0 {_pwl(controls.band, controls.vdd, bit)}")
        lines.append(f"xb_band{bit} band{bit} s_band{bit} vbench 0 sg13g2_buf_1")
    lines.append("vs_high s_high 0 {vdd}")
    lines.append("xb_high tie_high s_high vbench 0 sg13g2_buf_1")
    lines.append("vs_low s_low 0 0")
    lines.append("xb_low tie_low s_low vbench 0 sg13g2_buf_1")
    lines.append("xb_en en s_high vbench 0 sg13g2_buf_1")
    return lines


def top_instance(controls):
    levels = interpolator_lines(controls.code)
    tie = {name: ("tie_high" if level else "tie_low") for name, level in levels.items()}
    select = " ".join(tie[f"sela{index}"] for index in (3, 2, 1, 0)) + " " + " ".join(tie[f"selb{index}"] for index in (3, 2, 1, 0))
    weights = " ".join(tie[f"w{index}"] for index in range(15, -1, -1))
    return [f"xtop vip 0 en clkp clkn ring band2 band1 band0 preset rst {select}",
            f"+ {weights}",
            "+ clk_ref clk_line ph2 ph4 ph6 lead near strobe strobeb vctl_low vctl_high levee_strobe"]


def environment_number(name, default, valid, wanted, environment=None):
    """A number from the environment variable name, which a row's at sets, or default without it."""
    environment = os.environ if environment is None else environment
    text = environment.get(name)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is {text!r}, not a number") from None
    if not (math.isfinite(value) and valid(value)):
        raise ValueError(f"{name} is {text!r}, not {wanted}")
    return value


def environment_rate():
    """The reference rate in MHz and the supply of the run, which signoff sets; a bench stops without them."""
    fref_mhz = float(os.environ.get("SIGNOFF_FREF_MHZ", "0"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if not (fref_mhz > 0 and vdd > 0):
        raise SystemExit("SIGNOFF_FREF_MHZ and SIGNOFF_VDD must be set")
    return fref_mhz, vdd


def input_edge_ps(environment=None):
    """The forwarded clock's 20-80 % edge in ps, from SIGNOFF_EDGE_PS where a row's at sets edge_ps."""
    return environment_number("SIGNOFF_EDGE_PS", EDGE_PS, lambda value: value > 0, "a positive edge time", environment)


def ramp_ns(edge_ps):
    """Length of the linear ramp whose 20-80 % part takes edge_ps."""
    if not (math.isfinite(edge_ps) and edge_ps > 0):
        raise ValueError(f"an input edge of {edge_ps} ps")
    return edge_ps / RAMP_SHARE / 1e3


def clock_lines(period_ns, step=None, edge_ps=EDGE_PS):
    """The forwarded clock behind its source impedance, with linear edges of edge_ps from 20 to 80 %.

    step (step_period_ns, step_cycle, stop_ns) changes the period from cycle step_cycle on, with
    the edges written out to stop_ns.
    """
    half = period_ns / 2
    edge = ramp_ns(edge_ps)
    if edge >= half:
        raise ValueError(f"an input edge of {edge_ps} ps leaves no flat top at {period_ns} ns")
    low, high = CLOCK_COMMON - CLOCK_SWING / 2, CLOCK_COMMON + CLOCK_SWING / 2
    start = 0.2 * period_ns
    if step is None:
        sources = [f"vclkp srcp 0 pulse({low} {high} {start}n {edge}n {edge}n {half - edge}n {period_ns}n)",
                   f"vclkn srcn 0 pulse({high} {low} {start}n {edge}n {edge}n {half - edge}n {period_ns}n)"]
    else:
        step_period_ns, step_cycle, stop_ns = step
        points, cycle = [(0.0, low)], 0
        while start < stop_ns:
            length = period_ns if cycle < step_cycle else step_period_ns
            points += [(start, low), (start + edge, high), (start + length / 2, high),
                       (start + length / 2 + edge, low)]
            start += length
            cycle += 1
        # edge times to 10 fs, because rounding to a picosecond repeats a pattern of input jitter
        positive = " ".join(f"{time:.5f}n {level:.4g}" for time, level in points)
        negative = " ".join(f"{time:.5f}n {low + high - level:.4g}" for time, level in points)
        sources = [f"vclkp srcp 0 pwl({positive})", f"vclkn srcn 0 pwl({negative})"]
    return [
        "* forwarded clock, 50 ohm per side behind 150 fF of bump and ESD",
        *sources,
        "rsp srcp clkp 50",
        "rsn srcn clkn 50",
        "cbp clkp 0 150f",
        "cbn clkn 0 150f",
    ]


def load_lines():
    """Pin loads of the logic's flip-flops and of the two lane samplers.

    Kit inverters stand for the flip-flop pins (inv_1 input 2.9 fF against 2.8 fF for the clock
    pin of dfrbpq_1, buf_1 input 2.3 fF against 1.4 fF for its D pin), because six whole
    flip-flops made a 20-cycle loop run take 45 s instead of 30 s.
    """
    lines = ["* flip-flop pins of the logic and the lane"]
    lines += ["xpin_ref n_ref clk_ref vbench 0 sg13g2_inv_1"]
    lines += [f"xpin_line{index} n_line{index} clk_line vbench 0 sg13g2_inv_1" for index in range(3)]
    lines += [f"xpin_{phase} n_{phase} {phase} vbench 0 sg13g2_buf_1" for phase in ("ph2", "ph4", "ph6")]
    lines += [f"xpin_lane{index} n_lane{index} strobe vbench 0 sg13g2_inv_1" for index in range(2)]
    lines += ["cw_lane strobe 0 10f", "cw_lead lead 0 4f", "cw_near near 0 4f"]
    return lines


def monitored(controls):
    """True when the top level brings out the vctl monitor's flags."""
    ports = " ".join(top_instance(controls)).split()
    return "vctl_low" in ports and "vctl_high" in ports


def logic_lines(vdd, program, watch_monitor):
    """The logic through d_cosim on Icarus, its control outputs through kit buffers, bias_en onto en.

    The interpolator lines stay on the tie cells, because the code is never written here. The
    logic's own interpolator lines go to unloaded nodes and are checked after the run.
    """
    # one threshold, because a bridge output passes through unknown between two, and 0 to x to 1
    # is two rising edges to every flip-flop behind it
    low = high = vdd / 2
    inputs = [name if watch_monitor or not name.startswith("vctl_") else "tie_low" for name in LOGIC_INPUTS]
    lines = ["* logic on Icarus",
             f'.model logic_model d_cosim simulation="ivlng" sim_args=["{program}"]',
             f".model to_logic adc_bridge(in_low={low:.4g} in_high={high:.4g} "
             f"rise_delay={BRIDGE_DELAY_PS}p fall_delay={BRIDGE_DELAY_PS}p)",
             f".model from_logic dac_bridge(out_low=0 out_high={vdd:.4g} t_rise={CONTROL_EDGE_PS:g}p "
             f"t_fall={CONTROL_EDGE_PS:g}p)",
             "a_in [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name in LOGIC_INPUTS) + "] to_logic",
             "a_logic [" + " ".join(f"d_{name}" for name in LOGIC_INPUTS) + "] ["
             + " ".join(f"q_{name}" for name in LOGIC_OUTPUTS) + "] logic_model",
             "a_out [" + " ".join(f"q_{name}" for name in LOGIC_OUTPUTS) + "] ["
             + " ".join(f"s_{name}" if name in LOGIC_BUFFERED else f"d_{name}" for name in LOGIC_OUTPUTS)
             + "] from_logic"]
    # d_cosim outputs are low until the logic's first event, so the detector reset and the preset
    # are also held by a power-on pulse; otherwise the pump runs free at the operating point
    lines.append(f"vs_por s_por 0 pwl(0 {vdd:.4g} {POWER_ON_NS}n {vdd:.4g} {POWER_ON_NS + CONTROL_EDGE_PS / 1e3:.4g}n 0)")
    for name in LOGIC_BUFFERED:
        if name in ("preset", "rst"):
            lines.append(f"xb_{name} {name} s_{name} s_por vbench 0 sg13g2_or2_1")
        elif name == "bias_en":
            lines.append("xb_en en s_bias_en vbench 0 sg13g2_buf_1")
        else:
            lines.append(f"xb_{name} {name} s_{name} vbench 0 sg13g2_buf_1")
    lines += ["vs_high s_high 0 {vdd}",
              "xb_high tie_high s_high vbench 0 sg13g2_buf_1",
              "vs_low s_low 0 0",
              "xb_low tie_low s_low vbench 0 sg13g2_buf_1"]
    return lines


def logic_deck(period_ns, vdd, program, stop_ns, step_ns, data, power_window=None, clock_step=None,
               edge_ps=EDGE_PS, truncation_tolerance=None, usage=False):
    """The loop deck with the logic acting in it; the code stays 0. clock_step as for clock_lines."""
    controls = Controls(vdd, ring=[(0, 0)], preset=[(0, 1)], rst=[(0, 1)], band=[(0, 4)])
    watch = monitored(controls)
    body = loop_deck(period_ns, vdd, controls, stop_ns, step_ns, data, power_window,
                     control_lines=logic_lines(vdd, program, watch), clock_step=clock_step, edge_ps=edge_ps,
                     truncation_tolerance=truncation_tolerance, usage=usage,
                     extra_data=("logic.dat", [f"v({name})" for name in LOGIC_TRACED]
                                 + [f"v(d_{name})" for name in LOGIC_OUTPUTS[7:31]]))
    return body, watch


def read_logic(path):
    """Columns of the logic trace by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    table = np.loadtxt(path)
    names = list(LOGIC_TRACED) + [f"d_{name}" for name in LOGIC_OUTPUTS[7:31]]
    if table.ndim != 2 or table.shape[1] != 2 * len(names) or len(table) < 100:
        raise ValueError(f"{path} has {table.shape} values, not {len(names)} time-value pairs")
    columns = {"time": table[:, 0]}
    columns |= {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    return columns


def loop_deck(period_ns, vdd, controls, stop_ns, step_ns, data, power_window=None, control_lines=None,
              extra_data=None, clock_step=None, edge_ps=EDGE_PS, initial_vctl=None, usage=False,
              truncation_tolerance=None):
    option = ".option method=trap" + ("" if truncation_tolerance is None else f" trtol={truncation_tolerance:g}")
    lines = [f".include {ROOT}/analog/levee_strobe.spice",
             option,
             "vip vip 0 {vdd}",
             "vbench vbench 0 {vdd}"]
    # KLU gave the same time points and edges within 1e-6 ps in a near-lock run at slow and 600 MHz,
    # in 10 % less time; the decks with the logic's bridges and the settling run's behavioural line
    # keep the default solver
    if not control_lines:
        lines.append(".option klu")
    lines += clock_lines(period_ns, clock_step, edge_ps) + (control_lines or controls_text(controls))
    lines += top_instance(controls) + load_lines()
    if initial_vctl is not None:
        lines.append(f".ic v(xtop.vctl)={initial_vctl:.5f}")
    if power_window:
        start, stop = power_window
        lines.append(f".meas tran ip_current avg i(vip) from={start:.6g}n to={stop:.6g}n")
    lines += [f".tran {step_ns:.5g}n {stop_ns:.5g}n 0 {step_ns:.5g}n",
              ".control"]
    # ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which
    # made the loop run 1.6 times longer; the analog blocks keep the control of the other benches
    if control_lines:
        lines.append(f"set xtrtol={7 if truncation_tolerance is None else truncation_tolerance:g}")
    lines += ["run",
              f"wrdata {data} " + " ".join(f"v(xtop.{node}p)-v(xtop.{node}n)" for node in TRACED_PAIRS)
              + " v(xtop.vctl) i(vip)",
              "wrdata probes.dat " + " ".join(f"v(xtop.{node})" for node in PROBES)]
    if extra_data:
        lines.append(f"wrdata {extra_data[0]} " + " ".join(extra_data[1]))
    if usage:
        lines.append("rusage all")
    lines.append(".endc")
    return "\n".join(lines)


def read_data(path, traced=TRACED):
    """Columns of a wrdata file by name: time, and by default the line input, s1 to s4, vctl and the
    supply current."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(traced) or len(table) < 100:
        raise ValueError(f"{path} has {table.shape} values, not {len(traced)} time-value pairs")
    columns = {"time": table[:, 0]}
    columns |= {name: table[:, 2 * index + 1] for index, name in enumerate(traced)}
    return columns


def write_trace(path, edges, time, vctl, release):
    """Cycle, stage-4 errors of both edges and vctl, from the release of vctl on."""
    rising, rising_errors = edges["rising"]
    falling, falling_errors = edges["falling"]
    count = min(len(rising), len(falling))
    rows = ["time_ns,cycle_from_release,rising_error_ps,falling_error_ps,vctl_v"]
    period = np.median(np.diff(rising))
    for index in range(count):
        moment = falling[index]
        rows.append(f"{moment * 1e9:.4f},{(moment - release) / period:.2f},{rising_errors[index] * 1e12:.3f},"
                    f"{falling_errors[index] * 1e12:.3f},{np.interp(moment, time, vctl):.5f}")
    Path(path).write_text("\n".join(rows) + "\n")
