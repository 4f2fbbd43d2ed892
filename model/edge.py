"""Edge-by-edge model of the loop, one reference period a call.

Stage delay is equation (15) of Docking and Sachdev, "An Analytical Equation for the Oscillation
Frequency of High-Frequency Ring Oscillators", section IV, as fitted by model/fit.py:

    t_d = V_sw C / (I [1 - (I R_g / V_sw) K]),   I = I_band(vctl)

The fitted delay times a measured residual of each band and vctl is the delay at the line's own
lock rate. An edge that follows the previous one by less than that delay leaves the line earlier,
because the stages have not settled from the previous edge, and one that follows later leaves it
later. The stage delay is therefore t_d G(g), with g the time since the previous edge at the line
input over 4 t_d and ln G = b ln g + c (ln g)^2, measured over a range of input rates. G(1) = 1, so
a locked line keeps the fitted delay, while the delay gain at a fixed rate is (1 - b) times that of
the lock curve.

The line delay is D = 4 t_d G, the selector delay t_sel = s t_d G, and in ring mode the line runs
at f_ring = 1 / (2 (4 + s) t_d G). Every edge of the selector output (linp) is an event that takes
the delay of the line at the moment it enters, so edges in flight keep the delay they started with.
The line sees vctl through a first-order lag of the measured time constant, because the fine
control reaches the loads through the nbias filter and the replica loop.
"""

import dataclasses
import heapq
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import fit, measure

STAGES = 4
BAND_COUNT = 8
DETECTOR_STATES = ("idle", "up", "down")


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class LoopParameters:
    vdd_v: float
    vmid_v: float
    vctl_low_v: float
    vctl_high_v: float
    hysteresis_v: float
    swing_v: float
    stage_fit: dict
    vctl_points_v: list
    tail_currents_ua: list
    selector_share: float
    reference_path_s: float
    feedback_path_s: float
    control_delay_s: float
    pump_vctl_v: list
    pump_up_ua: list
    pump_down_ua: list
    charge_vctl_v: list
    charge_offsets_s: list
    charge_fc: list
    loop_capacitance_f: float
    preset_time_constant_s: float
    reset_delay_s: float
    near_window_s: float
    lead_threshold_s: float
    sampler_offset_s: float
    edge_jitter_s: float = 0.0
    source: str = ""
    charge_by_line_error: bool = False
    memory_slope: float = 0.0
    memory_curvature: float = 0.0
    memory_range: list = dataclasses.field(default_factory=lambda: [0.6, 1.8])
    residual_vctl_v: list = dataclasses.field(default_factory=list)
    residual_ratio: list = dataclasses.field(default_factory=list)
    delay_time_constant_s: float = 0.0
    charge_rates_hz: list = dataclasses.field(default_factory=list)

    @classmethod
    def nominal(cls):
        """Typical corner, typed from the first loop's sign-off run (schematic).

        Stage fit 38.3 fF and 925 ohm at 0.4 V of swing. Band lock frequencies at vmid of 252, 325,
        392, 454, 500, 617, 712 and 786 MHz, from the band-4 lock at 499.5 MHz, the band-4 ring
        ratio of 1.122 at 300 MHz and the thresholds of the typical preset table, give the band
        currents below through the fit. The fine range is set to the lowest and highest lock
        frequencies (181.5 and 967.3 MHz at vctl 0.3 and 0.9 V). Pump 50 uA with the cp_dc
        mismatch ends of 1.7 and -1.3 %, reset pulse 100 ps (pfd_cp 104 and 99 ps), converter
        delay 113 ps (cml2cmos 117 and 109 ps). The near window is the 40 ps that the detector
        is designed to, and the sampler offset lies within the 34 to 112 ps of the kit flip-flop.
        """
        capacitance_ff, resistance_ohm = 38.3, 925.0
        offsets = [-300e-12, -100e-12, 0.0, 100e-12, 300e-12]
        charge = [[50.0 * (offset + 3.4e-12) * 1e9 for offset in offsets] for _ in range(3)]
        currents = np.array([60, 80, 100, 130, 160, 200], dtype=float)
        points = [(current, swing, fit.stage_delay_ps(current, swing, capacitance_ff, resistance_ohm))
                  for current in currents for swing in (0.35, 0.4, 0.45)]
        stage_fit = fit.fit_stage_delay(np.array(points, dtype=float))
        band_ua = [33.5, 44.3, 55.1, 65.6, 73.8, 97.7, 121.4, 145.0]
        factors = [0.70, 1.0, 1.38]
        return cls(
            vdd_v=1.2, vmid_v=0.6, vctl_low_v=0.4, vctl_high_v=0.8, hysteresis_v=0.01,
            swing_v=0.4, stage_fit=dataclasses.asdict(stage_fit),
            vctl_points_v=[0.3, 0.6, 0.9],
            tail_currents_ua=[[current * factor for factor in factors] for current in band_ua],
            selector_share=1.936,
            reference_path_s=113e-12, feedback_path_s=113e-12, control_delay_s=200e-12,
            pump_vctl_v=[0.3, 0.6, 0.9], pump_up_ua=[50.43, 50.0, 49.67], pump_down_ua=[49.58, 50.0, 50.32],
            charge_vctl_v=[0.3, 0.6, 0.9], charge_offsets_s=offsets, charge_fc=charge,
            loop_capacitance_f=1.206e-12, preset_time_constant_s=2.5e-9,
            reset_delay_s=100e-12, near_window_s=40e-12, lead_threshold_s=0.0,
            sampler_offset_s=70e-12, edge_jitter_s=0.0,
            source="nominal: typical corner of the first loop's sign-off run, schematic")

    def to_json(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        names = {field.name for field in dataclasses.fields(cls)}
        if not isinstance(data, dict) or set(data) - names:
            raise ModelError(f"{path}: unexpected fields {sorted(set(data) - names) if isinstance(data, dict) else data}")
        missing = names - set(data) - {field.name for field in dataclasses.fields(cls)
                                       if field.default is not dataclasses.MISSING
                                       or field.default_factory is not dataclasses.MISSING}
        if missing:
            raise ModelError(f"{path}: missing fields {sorted(missing)}")
        parameters = cls(**data)
        parameters.check()
        return parameters

    def check(self):
        rows = np.asarray(self.tail_currents_ua, dtype=float)
        points = np.asarray(self.vctl_points_v, dtype=float)
        if rows.shape != (BAND_COUNT, points.size) or points.size < 2:
            raise ModelError(f"tail currents need {BAND_COUNT} rows of {points.size} vctl points")
        if np.any(np.diff(points) <= 0) or not np.all(np.isfinite(rows)) or np.any(rows <= 0):
            raise ModelError("vctl points must rise and tail currents must be positive")
        pump_points = np.asarray(self.pump_vctl_v, dtype=float)
        if pump_points.size < 2 or np.any(np.diff(pump_points) <= 0):
            raise ModelError("pump vctl points must rise")
        for name in ("pump_up_ua", "pump_down_ua"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != pump_points.shape or np.any(values <= 0) or not np.all(np.isfinite(values)):
                raise ModelError(f"{name} needs one positive current for each pump vctl point")
        grid = np.asarray(self.charge_fc, dtype=float)
        charge_points = np.asarray(self.charge_vctl_v, dtype=float)
        charge_offsets = np.asarray(self.charge_offsets_s, dtype=float)
        rates = np.asarray(self.charge_rates_hz, dtype=float)
        shape = (charge_points.size, charge_offsets.size)
        if rates.size:
            shape = (rates.size,) + shape
            if np.any(rates <= 0) or np.any(np.diff(rates) <= 0):
                raise ModelError("charge table rates must be positive and rise")
        if grid.shape != shape or charge_offsets.size < 2:
            raise ModelError("charge table needs one row of every offset for each vctl point, and one such table a rate")
        if np.any(np.diff(charge_points) <= 0) or np.any(np.diff(charge_offsets) <= 0) or not np.all(np.isfinite(grid)):
            raise ModelError("charge table points must rise and its values be finite")
        positive = ("vdd_v", "swing_v", "loop_capacitance_f", "preset_time_constant_s", "reset_delay_s")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive")
        if not 0 < self.vctl_low_v < self.vmid_v < self.vctl_high_v < self.vdd_v:
            raise ModelError("expected 0 < vctl_low < vmid < vctl_high < vdd")
        if self.selector_share < 0 or self.edge_jitter_s < 0 or self.near_window_s < 0:
            raise ModelError("selector share, edge jitter and near window must not be negative")
        if not 0 <= self.delay_time_constant_s < math.inf:
            raise ModelError("the delay time constant must be finite and not negative")
        low, high = (float(value) for value in self.memory_range)
        if not 0 < low < 1 < high or not math.isfinite(self.memory_slope + self.memory_curvature):
            raise ModelError("the memory range must hold 1 and its coefficients be finite")
        if not 0 <= self.memory_slope < 1 or self._memory_log(math.log(low)) > 0:
            raise ModelError("the memory must leave the delay rising with the time since the last edge")
        residual_points = np.asarray(self.residual_vctl_v, dtype=float)
        if residual_points.size:
            ratios = np.asarray(self.residual_ratio, dtype=float)
            if ratios.shape != (BAND_COUNT, residual_points.size) or np.any(np.diff(residual_points) <= 0):
                raise ModelError(f"the residual needs {BAND_COUNT} rows of {residual_points.size} rising vctl points")
            if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
                raise ModelError("residual ratios must be positive")
        elif len(self.residual_ratio):
            raise ModelError("residual ratios need their vctl points")
        fit.StageFit(**self.stage_fit)
        return self

    def _memory_log(self, x):
        return self.memory_slope * x + self.memory_curvature * x * x

    def memory(self, ratio):
        """G(g): stage delay after an edge g times the locked line delay earlier, over the locked one.

        Beyond the measured range it keeps its end value for long gaps and its end slope for short ones.
        """
        if not ratio > 0:
            raise ModelError(f"the time since the last edge must be positive, got ratio {ratio}")
        low, high = (math.log(float(value)) for value in self.memory_range)
        x = math.log(ratio)
        if x > high:
            return math.exp(self._memory_log(high))
        if x < low:
            slope = self.memory_slope + 2 * self.memory_curvature * low
            return math.exp(self._memory_log(low) + slope * (x - low))
        return math.exp(self._memory_log(x))


# line and pump

class Line:
    """Line and pump characteristics of one parameter set."""

    def __init__(self, parameters, line_scale=1.0):
        parameters.check()
        self.parameters = parameters
        self.scale = line_scale
        self.stage_fit = fit.StageFit(**parameters.stage_fit)
        points = np.asarray(parameters.vctl_points_v, dtype=float)
        rows = np.asarray(parameters.tail_currents_ua, dtype=float)
        pump_points = np.asarray(parameters.pump_vctl_v, dtype=float)
        self._tail = [self._curve(points, row) for row in rows]
        self._up = self._curve(pump_points, parameters.pump_up_ua)
        self._down = self._curve(pump_points, parameters.pump_down_ua)
        self._charge_points = np.asarray(parameters.charge_vctl_v, dtype=float)
        self._charge_offsets = np.asarray(parameters.charge_offsets_s, dtype=float)
        self._charge = np.asarray(parameters.charge_fc, dtype=float) * 1e-15
        self._charge_rates = np.asarray(parameters.charge_rates_hz, dtype=float)
        residual_points = np.asarray(parameters.residual_vctl_v, dtype=float)
        self._residual = ([self._curve(residual_points, row) for row in parameters.residual_ratio]
                          if residual_points.size >= 2 else [])

    @staticmethod
    def _curve(points, values):
        """Monotone cubic through the points, straight on with the end slopes beyond them."""
        values = np.asarray(values, dtype=float)
        if points.size == 2:
            slope = (values[1] - values[0]) / (points[1] - points[0])
            return (lambda v: values[0] + slope * (v - points[0])), (slope, slope), (points[0], points[-1])
        shape = PchipInterpolator(points, values)
        slopes = shape.derivative()(points[[0, -1]])
        return shape, (float(slopes[0]), float(slopes[1])), (points[0], points[-1])

    @staticmethod
    def _evaluate(curve, vctl):
        shape, (low_slope, high_slope), (low, high) = curve
        if vctl < low:
            return float(shape(low)) + low_slope * (vctl - low)
        if vctl > high:
            return float(shape(high)) + high_slope * (vctl - high)
        return float(shape(vctl))

    def tail_ua(self, band, vctl):
        # a starved tail keeps a tenth of its vmid current
        value = self._evaluate(self._tail[band], vctl)
        return max(value, 0.1 * self._evaluate(self._tail[band], self.parameters.vmid_v))

    def residual(self, band, vctl):
        """Measured over fitted lock delay: a monotone cubic through the band's points, which gives the
        line's delay gain between them without the kinks of straight pieces, held at the end values
        beyond them."""
        points = self.parameters.residual_vctl_v
        if len(points) < 2:
            return float(self.parameters.residual_ratio[band][0]) if len(points) else 1.0
        return self._evaluate(self._residual[band], min(max(vctl, points[0]), points[-1]))

    def stage_delay_s(self, band, vctl, gap_s=None):
        """Stage delay at the lock rate, or after an edge gap_s earlier at the line input."""
        current = self.tail_ua(band, vctl)
        locked = (1e-12 * self.scale * float(fit.fitted_delay_ps(self.stage_fit, current, self.parameters.swing_v))
                  * self.residual(band, vctl))
        if gap_s is None:
            return locked
        return locked * self.parameters.memory(gap_s / (STAGES * locked))

    def line_delay_s(self, band, vctl, gap_s=None):
        return STAGES * self.stage_delay_s(band, vctl, gap_s)

    def selector_delay_s(self, band, vctl, gap_s=None):
        return self.parameters.selector_share * self.stage_delay_s(band, vctl, gap_s)

    def ring_ratio(self, share=None):
        """g of the free-running ring, where half its period is (4 + s) t_d G(g) = 4 t_d g."""
        share = self.parameters.selector_share if share is None else share
        balance = lambda ratio: ratio - (STAGES + share) / STAGES * self.parameters.memory(ratio)  # noqa: E731
        return brentq(balance, 1e-3, 1e3, xtol=1e-12)

    def ring_frequency_hz(self, band, vctl):
        return 1.0 / (2 * STAGES * self.stage_delay_s(band, vctl) * self.ring_ratio())

    def pump_ua(self, vctl):
        return self._evaluate(self._up, vctl), self._evaluate(self._down, vctl)

    def charge_shift_s(self):
        """Detector error less the table's error: the skew of the two converter paths when the table
        was measured through the line at the stage-4 error, and nothing otherwise."""
        if self.parameters.charge_by_line_error:
            return self.parameters.feedback_path_s - self.parameters.reference_path_s
        return 0.0

    def charge_grid_c(self, period_s=None):
        """Charge table (vctl points by offsets) at the reference period, straight between the
        measured rates and held at the nearer one outside them."""
        rates = self._charge_rates
        if not rates.size:
            return self._charge
        if period_s is None or not period_s > 0:
            raise ModelError("a charge table with rates needs the reference period")
        rate = min(max(1.0 / period_s, rates[0]), rates[-1])
        index = min(int(np.searchsorted(rates, rate, side="right")), rates.size - 1)
        if index == 0:
            return self._charge[0]
        share = (rate - rates[index - 1]) / (rates[index] - rates[index - 1])
        return (1 - share) * self._charge[index - 1] + share * self._charge[index]

    def measured_charge_c(self, error_s, vctl, period_s=None):
        """Charge of one comparison from the table, at a detector error (pd_fb after pd_ref)."""
        error_s -= self.charge_shift_s()
        offsets = self._charge_offsets
        error = min(max(error_s, offsets[0]), offsets[-1])
        vctl = min(max(vctl, self._charge_points[0]), self._charge_points[-1])
        row = [np.interp(error, offsets, values) for values in self.charge_grid_c(period_s)]
        return float(np.interp(vctl, self._charge_points, row))

    def comparison_correction_c(self, error_s, vctl, period_s=None):
        """Measured charge of one comparison less the charge of ideal pulses, in coulombs.

        The ideal pulses are error plus reset delay on the leading side and the reset delay on
        the other. The table is taken either at the detector error or, when it was measured
        through the line and its converters, at the stage-4 error, which is the detector error
        less the skew of the two converter paths. Beyond the table the correction of its nearer
        end is kept.
        """
        offsets = self._charge_offsets
        shift = self.charge_shift_s()
        error = min(max(error_s, offsets[0] + shift), offsets[-1] + shift)
        measured = self.measured_charge_c(error, vctl, period_s)
        vctl = min(max(vctl, self._charge_points[0]), self._charge_points[-1])
        up_ua, down_ua = self.pump_ua(vctl)
        reset = self.parameters.reset_delay_s
        ideal = 1e-6 * (up_ua * (max(error, 0.0) + reset) - down_ua * (max(-error, 0.0) + reset))
        return measured - ideal

    def lock_vctl(self, band, delay_s):
        """vctl at which the line delay equals delay_s, or the nearer end of 0 to vdd."""
        vdd = self.parameters.vdd_v
        gap = lambda v: self.line_delay_s(band, v) - delay_s  # noqa: E731
        low, high = gap(0.0), gap(vdd)
        if low * high > 0:
            return 0.0 if abs(low) < abs(high) else vdd
        return brentq(gap, 0.0, vdd, xtol=1e-7)

    def lock_error_s(self, vctl, period_s=None):
        """Detector error at which a comparison leaves no charge, where the loop settles."""
        charge = lambda error: self.measured_charge_c(error, vctl, period_s)  # noqa: E731
        offsets = self._charge_offsets + self.charge_shift_s()
        values = [charge(error) for error in offsets]
        if values[0] >= 0 or values[-1] <= 0:
            raise ModelError(f"the comparison charge at vctl {vctl:.3f} V does not change sign over the table")
        index = next(index for index, value in enumerate(values) if value > 0)
        return brentq(charge, offsets[index - 1], offsets[index], xtol=1e-16)

    def detector_gain_a(self, vctl, period_s=None, span_s=5e-12):
        """Small-signal charge per second of error at the lock error.

        The gain is the slope of a straight line fitted to the table points within span_s of the
        lock error, because the steepest single piece turns a small step or a coarse grid into any
        gain. A table coarser than the span gives the slope of the piece that holds the lock error.
        """
        lock = self.lock_error_s(vctl, period_s)
        offsets = self._charge_offsets + self.charge_shift_s()
        chosen = offsets[np.abs(offsets - lock) <= span_s * (1 + 1e-9)]
        if chosen.size < 2:
            index = min(max(int(np.searchsorted(offsets, lock)), 1), offsets.size - 1)
            chosen = offsets[index - 1:index + 1]
        charges = [self.measured_charge_c(error, vctl, period_s) for error in chosen]

        # fitted in ps and fC, so the slope is in mA
        return 1e-3 * float(np.polyfit(1e12 * chosen, 1e15 * np.asarray(charges), 1)[0])

    def delay_gain_s_per_v(self, band, vctl, period_s):
        """K_DL = dD/dvctl of the line run at the reference period, the rate held."""
        step = 1e-3
        half = period_s / 2
        return (self.line_delay_s(band, vctl + step, half) - self.line_delay_s(band, vctl - step, half)) / (2 * step)

    def loop_gain(self, band, vctl, period_s):
        """Share g of the phase error corrected per cycle, I_cp K_DL / C, with K_DL at the reference rate."""
        gain = abs(self.delay_gain_s_per_v(band, vctl, period_s))
        return self.detector_gain_a(vctl, period_s) * gain / self.parameters.loop_capacitance_f


def sampled_bandwidth_hz(gain, reference_hz):
    """-3 dB frequency of the phase transfer g z^-1 / (1 - (1 - g) z^-1) of a first-order loop that
    corrects a share g of its error once a cycle, g f_ref / 2 pi for small g.

    A loop whose transfer stays above -3 dB up to half the reference rate gets that half.
    """
    if not (math.isfinite(gain) and 0 < gain < 2) or not reference_hz > 0:
        raise ModelError(f"a sampled first-order loop needs 0 < g < 2 and a positive rate, got g = {gain}")
    if gain == 1:
        return reference_hz / 2
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    if cosine <= -1:
        return reference_hz / 2
    return math.acos(min(cosine, 1.0)) * reference_hz / (2 * math.pi)


# events

@dataclasses.dataclass(order=True)
class _Event:
    time: float
    order: int
    kind: str = dataclasses.field(compare=False)
    level: int = dataclasses.field(compare=False, default=0)
    cancelled: bool = dataclasses.field(compare=False, default=False)
    children: list = dataclasses.field(compare=False, default_factory=list)
    stage_delay: float = dataclasses.field(compare=False, default=0.0)
    exit_time: float = dataclasses.field(compare=False, default=math.nan)


@dataclasses.dataclass
class Period:
    """One reference period, times as offsets from its rising reference edge.

    clk_line holds the (offset, level) toggles of the line input in DLL mode and of the ring in
    ring mode, and phases the (offset, ph2, ph4, ph6) levels the samplers take just before each.
    lead and near hold their values after the last update of the period, at detector_offset_s (0
    when nothing updated). error_s is the stage-4 error of the rising edge against T/2.
    """

    clk_line: list
    phases: list
    lead: int
    near: int
    detector_offset_s: float
    vctl_low: int
    vctl_high: int
    error_s: float
    vctl: float
    line_delay_s: float
    falling_error_s: float = math.nan
    up_time_s: float = 0.0
    down_time_s: float = 0.0


class EdgeLoop:
    def __init__(self, parameters, fref_hz, line_scale=1.0, start_vctl=None, start_delay_s=None,
                 detector_state="idle", seed=0):
        if detector_state not in DETECTOR_STATES:
            raise ModelError(f"detector_state must be one of {DETECTOR_STATES}, got {detector_state!r}")
        if start_vctl is not None and start_delay_s is not None:
            raise ModelError("give start_vctl or start_delay_s, not both")
        if not fref_hz > 0 or not line_scale > 0:
            raise ModelError("reference frequency and line scale must be positive")
        self.parameters = parameters
        self.line = Line(parameters, line_scale)
        self.period_s = 1.0 / fref_hz
        self.start_vctl = parameters.vmid_v if start_vctl is None else float(start_vctl)
        self.start_delay_s = start_delay_s
        self.detector_state = detector_state
        self.random = np.random.default_rng(seed)
        self.started = False
        self.delay_disturbance = None

        self.now = 0.0
        self.time = 0.0
        self.start_time = 0.0
        self.vctl = self.start_vctl
        self.line_vctl = self.vctl
        self.events = []
        self.count = 0
        self.history = []
        self.mode_ring = False
        self.band = 0
        self.preset = False
        self.mux_level = 0
        self.last_linp = None
        self.last_gap = None
        self.reference_level = 0

        self.up = self.down = False
        self.up_since = self.down_since = math.nan
        self.last_reference = self.feedback_time = -math.inf
        self.reset_event = None
        self.held = False
        self.release_armed = False
        self.lead = self.near = 0
        self.update_time = math.nan
        self.up_time = self.down_time = 0.0
        self.vctl_low = int(self.vctl < parameters.vctl_low_v)
        self.vctl_high = int(self.vctl > parameters.vctl_high_v)

    # event queue

    def _push(self, time, kind, level=0):
        self.count += 1
        event = _Event(time, self.count, kind, level)
        heapq.heappush(self.events, event)
        return event

    def _frozen(self):
        return self.time < self.start_time

    # vctl

    def _advance(self, time):
        span = time - self.time
        if span <= 0:
            return
        if not self._frozen():
            up_ua, down_ua = self.line.pump_ua(self.vctl)
            current = 1e-6 * (up_ua * self.up - down_ua * self.down)
            capacitance = self.parameters.loop_capacitance_f
            if self.preset:
                tau = self.parameters.preset_time_constant_s
                target = self.parameters.vmid_v + current * tau / capacitance
                self.vctl = target + (self.vctl - target) * math.exp(-span / tau)
            else:
                self.vctl += current * span / capacitance
            self.vctl = min(max(self.vctl, 0.0), self.parameters.vdd_v)
            lag = self.parameters.delay_time_constant_s
            if lag > 0:
                self.line_vctl = self.vctl + (self.line_vctl - self.vctl) * math.exp(-span / lag)
            self.up_time += span * self.up
            self.down_time += span * self.down
        self.time = time

    def _line_vctl(self):
        """vctl as the line's bias passes it on, through the measured lag when there is one."""
        return self.line_vctl if self.parameters.delay_time_constant_s > 0 else self.vctl

    # selector output

    def _schedule_linp(self, time, level):
        # a pulse shorter than one stage delay does not survive the line
        last = self.last_linp
        shortest = self.line.stage_delay_s(self.band, self._line_vctl())
        if last is not None and not last.cancelled and last.level != level and time - last.time < shortest:
            self._cancel_linp(last)
            return
        self.last_linp = self._push(time, "linp", level)
        self.mux_level = level

    def _cancel_linp(self, event):
        event.cancelled = True
        for child in event.children:
            child.cancelled = True
        if event in self.history:
            self.history.remove(event)
        self.mux_level = 1 - event.level
        self.last_linp = self.history[-1] if self.history else None

    def stage_level(self, stage, time):
        for event in reversed(self.history):
            if event.time + stage * event.stage_delay <= time:
                return event.level
        return 1 - self.history[0].level if self.history else 0

    # detector

    def _set_up(self):
        if self.held:
            return
        self.last_reference = self.time
        if self.up:
            return
        self.up, self.up_since = True, self.time
        if self.down:
            self._start_reset()

    def _set_down(self):
        if self.held or self.down:
            return
        self.down, self.down_since = True, self.time
        self.feedback_time = self.time
        self._push(self.time + max(0.0, -self.parameters.lead_threshold_s), "lead")
        if self.up:
            self._start_reset()

    def _start_reset(self):
        if self.reset_event is None:
            self.reset_event = self._push(self.time + self.parameters.reset_delay_s, "reset")

    def _clear(self):
        self.up = self.down = False
        if self.reset_event is not None:
            self.reset_event.cancelled = True
            self.reset_event = None

    # controls

    def _apply(self, ring, band, preset, rst):
        if not 0 <= band < BAND_COUNT:
            raise ModelError(f"band {band} outside 0 to {BAND_COUNT - 1}")
        self.band, self.preset = band, bool(preset)
        if rst:
            self.held, self.release_armed = True, False
            self._clear()
            self.lead = self.near = 0
        elif self.held:
            self.release_armed = True

        if bool(ring) != self.mode_ring:
            self.mode_ring = bool(ring)
            source = 1 - self.stage_level(STAGES, self.time) if ring else self.reference_level
            if source != self.mux_level:
                self._schedule_linp(self.time + self.line.selector_delay_s(band, self._line_vctl()), source)

    # one event

    def _handle(self, event):
        kind = event.kind
        if kind == "reference":
            self.reference_level = event.level
            if not self.mode_ring:
                self._schedule_linp(self.time + self.line.selector_delay_s(self.band, self._line_vctl(), self.last_gap),
                                    event.level)
        elif kind == "control":
            self._apply(*event.level)
        elif kind == "linp":
            if self.history:
                self.last_gap = self.time - self.history[-1].time
            stage = self.line.stage_delay_s(self.band, self._line_vctl(), self.last_gap)
            if self.delay_disturbance is not None:
                stage += self.delay_disturbance(self.time) / STAGES
            jitter = self.parameters.edge_jitter_s
            exit_time = self.time + STAGES * stage + (self.random.normal(0.0, jitter) if jitter > 0 else 0.0)
            event.stage_delay, event.exit_time = stage, exit_time
            self.history.append(event)
            del self.history[:-48]
            event.children.append(self._push(exit_time, "s4", event.level))
            event.children.append(self._push(self.time + self.parameters.reference_path_s, "pd_ref", event.level))
        elif kind == "s4":
            if self.mode_ring:
                self._schedule_linp(self.time + self.line.selector_delay_s(self.band, self._line_vctl(), self.last_gap),
                                    1 - event.level)
            if event.level == 0:
                self._push(self.time + self.parameters.feedback_path_s, "pd_fb", 1)
        elif kind == "pd_ref":
            if self._frozen():
                return
            if event.level:
                self._set_up()
            elif self.release_armed:
                self.held = self.release_armed = False
        elif kind == "pd_fb":
            if not self._frozen():
                self._set_down()
        elif kind == "lead":
            # lead is high when the last ref edge came more than the threshold before the fb edge
            if not self.held and not self._frozen():
                gap = self.feedback_time - self.last_reference
                self.lead = int(self.parameters.lead_threshold_s < gap < self.period_s / 2)
                self.update_time = self.time
        elif kind == "reset":
            if event is self.reset_event:
                error = self.down_since - self.up_since
                self.near = int(abs(error) < self.parameters.near_window_s)
                if not self._frozen():
                    correction = self.line.comparison_correction_c(error, self.vctl, self.period_s)
                    self.vctl += correction / self.parameters.loop_capacitance_f
                    self.vctl = min(max(self.vctl, 0.0), self.parameters.vdd_v)
                self.update_time = self.time
                self.reset_event = None
                self.up = self.down = False

    def _run_until(self, stop):
        while self.events and self.events[0].time < stop:
            event = heapq.heappop(self.events)
            if event.cancelled:
                continue
            self._advance(event.time)
            self._handle(event)
        self._advance(stop)

    def _start(self, band):
        """Run the line in DLL mode with the detector and vctl frozen, so edges are in flight."""
        self.band = band
        if self.start_delay_s is not None:
            self.vctl = self.line_vctl = self.line.lock_vctl(band, self.start_delay_s)
        warm = math.ceil((self.line.line_delay_s(band, self.vctl) * (1 + self.parameters.selector_share / STAGES))
                         / self.period_s) + 2
        self.start_time = self.now
        self.time = self.now - warm * self.period_s
        for index in range(warm):
            start = self.time
            self._push(start, "reference", 1)
            self._push(start + self.period_s / 2, "reference", 0)
            self._run_until(start + self.period_s)
        self.time = self.now
        self.vctl_low = int(self.vctl < self.parameters.vctl_low_v)
        self.vctl_high = int(self.vctl > self.parameters.vctl_high_v)
        if self.detector_state == "up":
            self.up, self.up_since = True, self.now - self.period_s / 4
            self.last_reference = self.up_since
        elif self.detector_state == "down":
            self.down, self.down_since = True, self.now - self.period_s / 4
        self.started = True

    # window comparators

    def _window(self):
        half = self.parameters.hysteresis_v / 2
        low, high = self.parameters.vctl_low_v, self.parameters.vctl_high_v
        if self.vctl < low - half:
            self.vctl_low = 1
        elif self.vctl > low + half:
            self.vctl_low = 0
        if self.vctl > high + half:
            self.vctl_high = 1
        elif self.vctl < high - half:
            self.vctl_high = 0

    # one reference period

    def period(self, ring, band, preset, pfd_rst):
        if not 0 <= int(band) < BAND_COUNT:
            raise ModelError(f"band {band} outside 0 to {BAND_COUNT - 1}")
        if not self.started:
            self._start(int(band))
        start, period = self.now, self.period_s
        self.update_time = math.nan
        self.up_time = self.down_time = 0.0

        self._push(start, "reference", 1)
        self._push(start + period / 2, "reference", 0)
        self._push(start + self.parameters.control_delay_s, "control",
                   (int(bool(ring)), int(band), int(bool(preset)), int(bool(pfd_rst))))
        self._run_until(start + period)
        self._window()

        inside = [event for event in self.history if start <= event.time < start + period]
        clk_line = [(event.time - start, event.level) for event in inside]
        phases = []
        for event in inside:
            moment = event.time - self.parameters.sampler_offset_s
            ph2 = self.stage_level(2, moment)
            phases.append((event.time - start, ph2, self.stage_level(4, moment), 1 - ph2))

        errors = {level: math.nan for level in (0, 1)}
        if not self.mode_ring:
            for event in inside:
                errors[event.level] = event.exit_time - event.time - period / 2
        offset = self.update_time - start if math.isfinite(self.update_time) else 0.0
        self.now = start + period
        return Period(clk_line=clk_line, phases=phases, lead=self.lead, near=self.near,
                      detector_offset_s=min(max(offset, 0.0), period),
                      vctl_low=self.vctl_low, vctl_high=self.vctl_high, error_s=errors[1],
                      vctl=self.vctl, line_delay_s=self.line.line_delay_s(self.band, self._line_vctl()),
                      falling_error_s=errors[0], up_time_s=self.up_time, down_time_s=self.down_time)


# period step while locked

SETTLE_CYCLES = 400
STEP_CYCLES = 120
SETTLED_COUNT = 16


def period_step_settling_cycles(parameters, fref_hz, band, step_period_s):
    """Reference cycles for a step of the reference period made while locked to settle within 10 %.

    The line's error jumps by half the change of the period and the loop removes it again. The
    step time is the line input's rising edge of the first cycle at the new period, and the errors
    are those of the falling edges against the half period that the detector sees, as in the
    transistor loop bench.
    """
    if not step_period_s > 0:
        raise ModelError(f"the stepped period must be positive, got {step_period_s}")
    loop = EdgeLoop(parameters, fref_hz, start_delay_s=0.5 / fref_hz)
    for _ in range(SETTLE_CYCLES):
        loop.period(0, band, 0, 0)
    loop.period_s = step_period_s
    times, errors, vctl = [], [], []
    step_time = None
    for _ in range(STEP_CYCLES):
        start = loop.now
        result = loop.period(0, band, 0, 0)
        rising = [offset for offset, level in result.clk_line if level == 1]
        falling = [offset for offset, level in result.clk_line if level == 0]
        if step_time is None and rising:
            step_time = start + rising[0]
        if falling and math.isfinite(result.falling_error_s):
            times.append(start + falling[0] + step_period_s / 2)
            errors.append(result.falling_error_s)
            vctl.append(result.vctl)
    if step_time is None:
        raise ModelError("the line input has no rising edge after the period step")
    return measure.settling_time(np.array(times), np.array(errors), step_time, vctl_v=np.array(vctl),
                                 vdd=parameters.vdd_v, final_count=SETTLED_COUNT) / step_period_s
