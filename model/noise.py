"""Random-jitter estimate at the strobe from ngspice .noise and edge slopes.

This is an estimate and never a simulated jitter: ngspice has no periodic noise analysis and its
devices are silent in transient. Each block's noise is taken from .noise at the operating point
of its crossing (inputs balanced), divided by the slope of its edge from a transient at the same
bias, integrated over the whole noise bandwidth, folded at the edge rate into 0 to f_ref/2, and
then integrated from 1 MHz to 300 MHz or f_ref/2, whichever is lower. Noise that moves the stage
current (bias, fine control, tails) is referred to vctl, turned into delay by the line's gain and
shaped by the loop's high-pass, because the loop removes its slow part. Noise on the load gates
(vpl) is turned into delay by the line's measured sensitivity to them and shaped in the same way.
"""

import dataclasses
import functools
import math
import re
from pathlib import Path

import numpy as np

from model.edge import Line
from model.parameters import NUMBER

BAND_LOW_HZ = 1e6
BAND_HIGH_HZ = 300e6
RATES_HZ = (300e6, 600e6)
GRID_POINTS = 4001
BOLTZMANN = 1.380649e-23
BLOCKS = {"xbias": "bias", "xrx": "rx_cml", "xline": "delay_line", "xint": "interp", "xcp": "charge_pump"}
# nets that carry the line's shared current: its input mirror, fine control, fixed share, unit
# diodes and band gates
LINE_CURRENT_NETS = frozenset(("ib", "pbias", "pfilter", "pquiet", "pfine", "nfine", "nfine_src", "pfine_src",
                               "nbias", "gate0", "gate1", "gate2"))
LINE_SUBCKT = re.compile(r"^\.subckt\s+delay_line\b.*?^\.ends", re.M | re.S | re.I)
SCHEMATIC = Path(__file__).resolve().parent.parent / "analog" / "delay_line.spice"
LINE_STAGES = 4
CROSSING_RUNS = {
    # run: (column of edges.txt, counted blocks, copies)
    "rx": ("drx", ("rx_cml", "bias"), 1),
    "selector": ("dlin", ("delay_line", "line_current"), 1),
    "stage": ("dstage", ("stage", "stage_tail"), LINE_STAGES),
    "interp": ("dlane", ("interp",), 1),
    "converter": ("dclock", ("cml2cmos",), 1),
}
OWNER = {"stage": "delay_line", "stage_tail": "delay_line", "line_current": "delay_line"}
# Sources at vpl whose delay the line's gain from vctl does not already hold. Line current noise
# reaches vpl through the replica tail exactly as vctl does.
LOAD_BLOCKS = ("delay_line", "bias")
LOOP_SEEN_RUNS = ("selector", "stage")
EDGE_COLUMNS = ("drx", "dlin", "dstage", "dlane", "dclock")


class NoiseError(ValueError):
    pass


# spectra

def fold(frequency_hz, psd, rate_hz, points=GRID_POINTS, weight=None):
    """One-sided psd folded at a sampling rate into 0 to rate/2 by the sum of its images.

    The psd is interpolated in log-log between its points, held flat below the first and taken
    as zero above the last. weight, a function of frequency, multiplies the interpolated psd, so
    that a weight with nulls is not smeared by the interpolation.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape:
        raise NoiseError("expected matching one-dimensional frequency and psd arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or not np.all(np.isfinite(density)):
        raise NoiseError("frequencies must rise from above zero and the psd must be finite")
    if np.any(density < 0) or not rate_hz > 0:
        raise NoiseError("the psd must not be negative and the rate must be positive")

    log_frequency = np.log(frequency)
    log_density = np.log(np.maximum(density, 1e-300))

    def value(at):
        at = np.asarray(at, dtype=float)
        inside = np.interp(np.log(np.maximum(at, frequency[0])), log_frequency, log_density)
        found = np.where(at <= frequency[-1], np.exp(inside), 0.0)
        return found * weight(at) if weight else found

    grid = np.linspace(0.0, rate_hz / 2, points)
    folded = value(grid)
    for image in range(1, int(math.ceil(frequency[-1] / rate_hz)) + 1):
        folded = folded + value(image * rate_hz - grid) + value(image * rate_hz + grid)
    return grid, folded


def band_power(grid, psd, low_hz, high_hz):
    grid = np.asarray(grid, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if not 0 <= low_hz < high_hz <= grid[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low_hz:g} to {high_hz:g} Hz does not lie in 0 to {grid[-1]:g} Hz")
    inside = (grid >= low_hz) & (grid <= high_hz)
    points = np.concatenate([[low_hz], grid[inside], [high_hz]])
    values = np.interp(points, grid, psd)
    return float(np.trapezoid(values, points))


def loop_highpass(grid_hz, rate_hz, gain):
    """|E/D|^2 of a first-order loop that corrects the share gain of the error each cycle."""
    if not 0 < gain < 2:
        raise NoiseError(f"loop gain {gain} per cycle is not stable")
    z = np.exp(-2j * np.pi * np.asarray(grid_hz, dtype=float) / rate_hz)
    return np.abs((1 - z) / (1 - (1 - gain) * z)) ** 2


def loop_peaking(grid_hz, rate_hz, gain):
    """The larger of 1 and the loop's high-pass and low-pass gains squared.

    Only the fed-back tap sees the error the loop removes, so crossing noise of the line keeps its
    slow part, and the peaking of either response is added where it lies above 1.
    """
    highpass = loop_highpass(grid_hz, rate_hz, gain)
    z = np.exp(-2j * np.pi * np.asarray(grid_hz, dtype=float) / rate_hz)
    lowpass = np.abs(gain * z / (1 - (1 - gain) * z)) ** 2
    return np.maximum(1.0, np.maximum(highpass, lowpass))


def measurement_band(rate_hz):
    return BAND_LOW_HZ, min(BAND_HIGH_HZ, rate_hz / 2)


# ngspice output

def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] < 2 or table.shape[0] < 10:
        raise NoiseError(f"{path} holds {table.shape} values, not a spectrum")
    return table[:, 0], table[:, 1] ** 2


def read_referred_spectrum(path):
    """Output psd over the low-frequency gain squared, from columns of output and input-referred noise.

    The gain from vctl to the tail node falls above its pole, and dividing by it there would
    inflate the high-frequency noise, so the gain of the lowest frequency serves throughout.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] < 4 or table.shape[0] < 10 or not table[0, 3] > 0:
        raise NoiseError(f"{path} holds {table.shape} values, not output and input-referred spectra")
    gain = table[0, 1] / table[0, 3]
    return table[:, 0], (table[:, 1] / gain) ** 2


def read_sources(path):
    """Leaf noise sources of an ascii raw file of a noise run, psd by source path, with its frequencies."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].strip().split("\t")[1] for index in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = np.array([float(numbers[row * (count + 1) + 1 + column].split(",")[0])
                          for row in range(points) for column in range(count)]).reshape(points, count)
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is not a raw file of a noise run: {error}") from error
    if points < 10:
        raise NoiseError(f"{path} holds {points} frequencies, not a spectrum")
    sources = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            sources[name[len("onoise_"):]] = sources.get(name[len("onoise_"):], 0.0) + table[:, index] ** 2
    parents = {name[:index] for name in sources for index, letter in enumerate(name) if letter == "_"}
    leaves = {name: psd for name, psd in sources.items() if name not in parents}
    if not leaves:
        raise NoiseError(f"{path} lists no noise sources")
    return table[:, 0], leaves


def block_spectra(path, roles=None):
    """Output psd of each block, the sum of its own sources' spectra."""
    frequency, leaves = read_sources(path)
    found = {}
    for name, psd in leaves.items():
        block = block_of(name, roles)
        found[block] = found.get(block, 0.0) + psd
    return frequency, found


def read_totals(path, prefix):
    """Leaf noise sources of an integrated-noise listing, rms by source path."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    pattern = re.compile(rf"^{prefix}(\S.*?)\s*=\s*{NUMBER}\s*$", re.M)
    values = {}
    for name, value in pattern.findall(path.read_text()):
        values[name] = values.get(name, 0.0) + float(value) ** 2
    if not values:
        raise NoiseError(f"{path} lists no {prefix} sources")
    # a device's own line is the sum of the source lines that follow it
    parents = {name[:index] for name in values for index, letter in enumerate(name) if letter == "_"}
    return {name: power for name, power in values.items() if name not in parents}


def device_role(nets, model):
    """Part of the line a device belongs to, by its nets: stage 2's pair and loads, stage 2's
    tail, the shared line current, or None for the rest of the line."""
    if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nets) >= 3:
        drain, gate, source = nets[:3]
        channel = {drain, source}
        if "tail2" in channel and gate in ("s1p", "s1n"):
            return "stage"
        if model == "sg13_lv_pmos" and channel & {"s2p", "s2n"} and gate in ("vpl", "vplhigh"):
            return "stage"
        if channel == {"tail2", "vss"}:
            return "stage_tail"
        if channel & LINE_CURRENT_NETS:
            return "line_current"
    elif model == "rppd" and set(nets[:2]) & LINE_CURRENT_NETS:
        return "line_current"
    return None


def line_roles(netlist_text):
    """Role of each device of the delay_line subcircuit, by instance name in lower case.

    A drawn line's extraction renumbers its devices, so the roles come from the nets and not
    from the names.
    """
    match = LINE_SUBCKT.search(netlist_text)
    if match is None:
        raise NoiseError("the netlist has no delay_line subcircuit")
    roles = {}
    for line in re.sub(r"\n\+", " ", match.group(0)).lower().splitlines()[1:]:
        fields = line.split(";")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        names = [field for field in fields[1:] if "=" not in field]
        if len(names) < 3:
            raise NoiseError(f"cannot read the line's device {line!r}")
        roles[fields[0]] = device_role(names[:-1], names[-1])
    found = set(roles.values())
    if not {"stage", "stage_tail", "line_current"} <= found:
        raise NoiseError(f"the line's devices give only the roles {sorted(map(str, found))}")
    return roles


@functools.lru_cache(maxsize=1)
def schematic_roles():
    return line_roles(SCHEMATIC.read_text())


def block_of(source, roles=None):
    """Block of a noise source named like n.xline.xpair2p.nsg13_lv_nmos_idid, with the line's
    device roles of line_roles (by default the schematic's)."""
    parts = source.split(".")
    top = parts[1] if len(parts) > 2 else parts[0]
    if top.startswith(("xc_", "xd_")):
        return "cml2cmos"
    if top == "xline" and len(parts) > 3:
        role = (schematic_roles() if roles is None else roles).get(parts[2])
        if role is not None:
            return role
    return BLOCKS.get(top, "bench")


def shares(leaves, roles=None):
    total = sum(leaves.values())
    if not total > 0:
        raise NoiseError("the noise listing has no power")
    roles = schematic_roles() if roles is None else roles
    found = {}
    for name, power in leaves.items():
        block = block_of(name, roles)
        found[block] = found.get(block, 0.0) + power / total
    return found


def crossing_slopes(path):
    """Slope of each traced signal at its first rising crossing of zero in the last quarter of the run,
    a straight line through the two samples each side of it."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(EDGE_COLUMNS):
        raise NoiseError(f"{path} has {table.shape[1]} columns, expected {2 * len(EDGE_COLUMNS)}")
    time = table[:, 0]
    start = time[-1] * 0.75
    slopes = {}
    for index, name in enumerate(EDGE_COLUMNS):
        values = table[:, 2 * index + 1]
        rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0) & (time[:-1] > start))
        if rising.size == 0:
            raise NoiseError(f"{name} has no rising crossing in the last quarter of the run")
        near = slice(max(rising[0] - 1, 0), rising[0] + 3)
        slopes[name] = float(np.polyfit(time[near], values[near], 1)[0])
        if not slopes[name] > 0:
            raise NoiseError(f"{name}: slope {slopes[name]} at a rising crossing")
    return slopes


def rising_crossings(time, values, start):
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0) & (time[:-1] > start))
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def load_sensitivity(up_path, down_path):
    """Line delay per volt on the load gates, in s/V, from two runs with a bench current of either
    sign into vpl: the mean shift of the line's rising edges in the last half of the second run,
    each paired with the nearest edge of the first within a quarter period, over the step of vpl
    in the last half."""
    found = []
    for path in (Path(up_path), Path(down_path)):
        if not path.is_file():
            raise NoiseError(f"{path} was not written")
        table = np.loadtxt(path, ndmin=2)
        if table.shape[1] != 4 or table.shape[0] < 10:
            raise NoiseError(f"{path} has {table.shape} values, expected time, line output, time, vpl")
        time = table[:, 0]
        late = time > time[-1] / 2
        found.append((rising_crossings(time, table[:, 1], 0.0), time[-1] / 2, float(np.mean(table[late, 3]))))
    (up, _, vpl_up), (down, start, vpl_down) = found
    down = down[down > start]
    if down.size < 2 or up.size < 2:
        raise NoiseError(f"the line has {up.size} and {down.size} rising edges in the two runs")
    shift = up[np.abs(up[None, :] - down[:, None]).argmin(axis=1)] - down
    shift = shift[np.abs(shift) < np.median(np.diff(up)) / 4]
    if shift.size < 2:
        raise NoiseError("fewer than two edges of the two runs pair up")
    if abs(vpl_up - vpl_down) < 1e-4:
        raise NoiseError("the bench current did not move vpl")
    return abs(float(np.mean(shift)) / (vpl_up - vpl_down))


# estimate

@dataclasses.dataclass
class Estimate:
    rate_hz: float
    band: int
    vctl: float
    blocks_ps: dict
    total_ps: float
    parts_ps: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class JitterReport:
    estimates: list

    @property
    def worst(self):
        return max(self.estimates, key=lambda estimate: estimate.total_ps)

    @property
    def total_ps(self):
        return self.worst.total_ps

    @property
    def blocks_ps(self):
        return self.worst.blocks_ps

    def report_lines(self):
        lines = ["random jitter, an estimate from .noise and edge slopes (ngspice has no periodic noise "
                 "analysis and its devices are silent in transient), 1 MHz to 300 MHz or f_ref/2:"]
        for estimate in self.estimates:
            parts = ", ".join(f"{block} {value:.3f}" for block, value in estimate.blocks_ps.items())
            lines.append(f"  {estimate.rate_hz / 1e6:.0f} MHz, band {estimate.band}, vctl {estimate.vctl:.3f} V: "
                         f"{estimate.total_ps:.3f} ps rms ({parts} ps)")
            sources = ", ".join(f"{part} {value:.3f}" for part, value in estimate.parts_ps.items())
            lines.append(f"    by source: {sources} ps (current is the noise that moves the stage current and "
                         f"load the noise on the load gates, both after the loop's high-pass)")
        return lines


def jitter_at(folder, rate_hz, band, vctl, parameters, roles=None):
    """Per-block jitter in ps rms at one rate, from the noise deck's files in folder."""
    folder = Path(folder)
    roles = schematic_roles() if roles is None else roles
    line = Line(parameters)
    low, high = measurement_band(rate_hz)
    slopes = crossing_slopes(folder / "edges.txt")
    loop_gain = line.loop_gain(band, vctl, 1 / rate_hz)
    power, parts = {}, {}

    def add(block, value, part):
        power[block] = power.get(block, 0.0) + value
        parts[part] = parts.get(part, 0.0) + value

    # Each block's own spectrum, because the sources differ in shape and a share of the total
    # integrated to 100 GHz puts the flicker and white parts of other blocks into the counted ones.
    for run, (column, counted, copies) in CROSSING_RUNS.items():
        frequency, found = block_spectra(folder / f"sources_{run}.raw", roles)
        for block in counted:
            if block not in found:
                continue
            grid, folded = fold(frequency, found[block] * copies, rate_hz)
            if run in LOOP_SEEN_RUNS:
                folded = folded * loop_peaking(grid, rate_hz, loop_gain)
            add(OWNER.get(block, block), band_power(grid, folded, low, high) / slopes[column] ** 2, run)

    # current noise referred to vctl, as delay, shaped by the loop
    frequency, psd = read_referred_spectrum(folder / "spectrum_tail.txt")
    gain_squared = read_spectrum(folder / "spectrum_tail.txt")[1][0] / psd[0]
    _, found = block_spectra(folder / "sources_tail.raw", roles)
    gain_s_per_v = fixed_rate_gain(line, band, vctl, rate_hz)
    # A stage's own tail moves that stage alone, so four of them add a quarter of the line's gain
    # squared. An edge takes the mean of the current over its transition, so a stage's own tail is
    # weighted by sinc squared of f t_d. Noise on the shared bias reaches the four stages one after
    # the other, so the line's delay takes its mean over the whole line, four stage delays.
    stage_s = line.stage_delay_s(band, vctl)
    for block, weight, window in (("bias", 1.0, LINE_STAGES * stage_s), ("line_current", 1.0, LINE_STAGES * stage_s),
                                  ("stage_tail", 1.0 / LINE_STAGES, stage_s)):
        if block not in found:
            continue
        grid, folded = fold(frequency, found[block] / gain_squared * weight * gain_s_per_v ** 2, rate_hz,
                            weight=lambda at, window=window: np.sinc(at * window) ** 2)
        shaped = folded * loop_highpass(grid, rate_hz, loop_gain)
        add(OWNER.get(block, block), band_power(grid, shaped, low, high), "current")

    # load gate noise, as delay, averaged over the line and shaped by the loop
    load_s_per_v = load_sensitivity(folder / "load_up.txt", folder / "load_down.txt")
    frequency, found = block_spectra(folder / "sources_load.raw", roles)
    if "delay_line" not in found:
        raise NoiseError("the noise run at vpl lists no source of the line")
    for block in LOAD_BLOCKS:
        if block not in found:
            continue
        grid, folded = fold(frequency, found[block] * load_s_per_v ** 2, rate_hz,
                            weight=lambda at: np.sinc(at * LINE_STAGES * stage_s) ** 2)
        shaped = folded * loop_highpass(grid, rate_hz, loop_gain)
        add(block, band_power(grid, shaped, low, high), "load")

    add("charge_pump", pump_power(folder / "totals_pump.txt", parameters, gain_s_per_v, loop_gain), "pump")
    blocks = {block: 1e12 * math.sqrt(value) for block, value in sorted(power.items())}
    return Estimate(rate_hz, band, vctl, blocks, 1e12 * math.sqrt(sum(power.values())),
                    {part: 1e12 * math.sqrt(value) for part, value in parts.items()})


def fixed_rate_gain(line, band, vctl, rate_hz):
    """The line's delay per volt of vctl with the reference rate held.

    Noise moves the delay while the reference stays put, so the gain along the lock curve, where
    the rate follows the delay and the line's memory adds to it (about 1.6 times more at typical),
    does not apply.
    """
    return abs(line.delay_gain_s_per_v(band, vctl, 1 / rate_hz))


SENSE_OHM = 10e3
PUMP_INSTANCE = "xc"


def pump_power(path, parameters, gain_s_per_v, loop_gain):
    """Delay variance from the pump's current noise during the reset pulse of every comparison.

    The pump's own sources, read across the 10 kohm sense resistor and its pole with the loop
    capacitor, give a white current density. Each comparison adds half that density times the
    pulse to the charge, and the loop holds the sum at that over 1 - (1 - g)^2.
    """
    leaves = read_totals(path, "onoise_total_")
    pump = sum(value for name, value in leaves.items() if name.split(".")[1:2] == [PUMP_INSTANCE])
    if not pump > 0:
        raise NoiseError("the pump noise listing has no pump sources")
    capacitance = parameters.loop_capacitance_f
    pole_hz = 1 / (2 * math.pi * SENSE_OHM * capacitance)
    current_density = pump / (SENSE_OHM ** 2 * math.pi / 2 * pole_hz)
    step_variance = current_density / 2 * parameters.reset_delay_s / capacitance ** 2
    vctl_variance = step_variance / (1 - (1 - loop_gain) ** 2)
    return vctl_variance * gain_s_per_v ** 2


def bias_point(parameters, rate_hz):
    """Band and vctl at which the line locks to the rate, the band whose lock vctl is nearest vmid."""
    line = Line(parameters)
    choices = []
    for band in range(8):
        vctl = line.lock_vctl(band, 0.5 / rate_hz)
        if parameters.vctl_low_v <= vctl <= parameters.vctl_high_v:
            choices.append((abs(vctl - parameters.vmid_v), band, vctl))
    if not choices:
        raise NoiseError(f"no band locks {rate_hz / 1e6:.0f} MHz inside the vctl window")
    _, band, vctl = min(choices)
    return band, vctl
