"""Stage-delay fit after Docking and Sachdev, "An Analytical Equation for the Oscillation
Frequency of High-Frequency Ring Oscillators" (IEEE JSSC, 2004), section IV, equation (15).

With t_d = 1/(2 N f) from equation (1), equation (15) becomes

    t_d(I, V_sw) = (V_sw C + Q) / (I [1 - (I R_g / V_sw) K])

where C = C_in + C_par and K gathers the C_par share, N and I_frac. Only the product R_g K
can be told apart from stage delays, so it is fitted as one effective resistance. Q is zero in
equation (15) itself.

The line's delay grows far less than in proportion to the swing (12 to 14 % for 1.65 times the
swing in the dline bench at the typical corner). The charge form takes that up with a fixed
charge Q that a stage moves at any swing. A junction term after section III, with a junction
potential of 0.7 V and a grading coefficient of 0.4, changes C by only about 4 % from 0.3 to
0.5 V, which is far too little.

The two load halves differ by more than the equation can follow (bands 0 to 3 run on one half
with every tail divided by 2.44), so the product fit takes each half on its own.

Note that to first order the multiplier adds a fixed delay C R_g K, so a fixed delay in the
bench (a buffer, a wire) is taken up by R_g K. Compare R_g K with the drawn gate resistance
only where the offset fit is used or the bench has no fixed delay.
"""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from model.measure import NUMBER_PATTERN

# a swing above the highest supply (1.26 V) means the columns are mixed up
MAXIMUM_SWING_V = 1.3
NOMINAL_SWING_V = 0.4
MULTIPLIER_FLOOR = 0.1
OFFSET_SHARE = 0.25
OFFSET_GAIN = 0.5
OFFSET_FLOOR_PCT = 0.5
EVALUATION_LIMIT = 2000
# bands 0 to 3 run on one load half, bands 4 to 7 on both
UPPER_HALF_FIRST_BAND = 4
CURRENT_FRACTION = 0.2


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class StageFit:
    capacitance_ff: float
    resistance_ohm: float
    offset_ps: float
    offset_used: bool
    rms_error_pct: float
    worst_error_pct: float
    charge_fc: float = 0.0


@dataclass(frozen=True)
class LoadHalfFit:
    lower: StageFit
    upper: StageFit
    rms_error_pct: float
    worst_error_pct: float

    @classmethod
    def from_dict(cls, values):
        """Back from dataclasses.asdict."""
        return cls(lower=StageFit(**values["lower"]), upper=StageFit(**values["upper"]),
                   rms_error_pct=values["rms_error_pct"], worst_error_pct=values["worst_error_pct"])


@dataclass(frozen=True)
class Sublinearity:
    swing_v: float
    current_ratio: float
    measured_frequency_ratio: float
    fitted_frequency_ratio: float


# equations

def ring_frequency_hz(stage_delay_s, stages):
    return 1.0 / (2 * stages * stage_delay_s)


def stage_delay_from_frequency_s(frequency_hz, stages):
    return 1.0 / (2 * stages * frequency_hz)


def _delay_ps(current_ua, swing_v, capacitance_ff, resistance_ohm, offset_ps=0.0, charge_fc=0.0):
    current_a = current_ua * 1e-6
    charge_c = swing_v * capacitance_ff * 1e-15 + charge_fc * 1e-15
    multiplier = 1.0 - current_a * resistance_ohm / swing_v
    return 1e12 * charge_c / (current_a * multiplier) + offset_ps


def stage_delay_ps(current_ua, swing_v, capacitance_ff, resistance_ohm, offset_ps=0.0, charge_fc=0.0):
    current_ua, swing_v = _check_bias(current_ua, swing_v)
    if np.any(current_ua * 1e-6 * resistance_ohm / swing_v >= 1):
        raise FitError("gate-resistance term reaches the swing, no delay is defined")
    return _delay_ps(current_ua, swing_v, capacitance_ff, resistance_ohm, offset_ps, charge_fc)


# input checks

def _check_bias(current_ua, swing_v):
    current_ua = np.asarray(current_ua, dtype=float)
    swing_v = np.asarray(swing_v, dtype=float)
    if not (np.all(np.isfinite(current_ua)) and np.all(np.isfinite(swing_v))):
        raise FitError("current and swing must be finite")
    if np.any(current_ua <= 0) or np.any(swing_v <= 0):
        raise FitError("current and swing must be positive")
    if np.any(swing_v > MAXIMUM_SWING_V):
        raise FitError(f"swing above {MAXIMUM_SWING_V} V, current and swing may be exchanged")
    return current_ua, swing_v


def check_points(points):
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3:
        raise FitError("expected rows of (current_ua, swing_v, delay_ps)")
    if table.shape[0] < 3:
        raise FitError(f"at least three points are needed, got {table.shape[0]}")

    current_ua, swing_v = _check_bias(table[:, 0], table[:, 1])
    delay_ps = table[:, 2]
    if not np.all(np.isfinite(delay_ps)) or np.any(delay_ps <= 0):
        raise FitError("delays must be positive and finite")
    if np.unique(np.round(current_ua / swing_v, 6)).size < 2:
        raise FitError("points need at least two ratios of current to swing")
    return current_ua, swing_v, delay_ps


# fit

def _solve(current_ua, swing_v, delay_ps, with_offset, with_charge=False):
    """Least squares on the relative error, over (C, R_g K) and the offset or the charge."""
    resistance_limit = (1 - MULTIPLIER_FLOOR) * np.min(swing_v / (current_ua * 1e-6))
    capacitance_start = np.median(delay_ps * current_ua / swing_v) * 1e-3
    offset_limit = OFFSET_SHARE * delay_ps.min()

    start = [capacitance_start, 0.1 * resistance_limit]
    lower, upper = [0.0, 0.0], [np.inf, resistance_limit]
    if with_offset:
        start.append(0.0)
        lower.append(-offset_limit)
        upper.append(offset_limit)
    if with_charge:
        start[0] /= 2
        start.append(start[0] * np.median(swing_v))
        lower.append(0.0)
        upper.append(np.inf)

    def model(parameters):
        capacitance, resistance = parameters[:2]
        offset = parameters[2] if with_offset else 0.0
        charge = parameters[-1] if with_charge else 0.0
        return _delay_ps(current_ua, swing_v, capacitance, resistance, offset, charge)

    result = least_squares(lambda parameters: model(parameters) / delay_ps - 1, start,
                           bounds=(lower, upper), method="trf", x_scale="jac",
                           ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=EVALUATION_LIMIT)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    parameters = list(result.x)
    return {
        "capacitance_ff": float(parameters[0]),
        "resistance_ohm": float(parameters[1]),
        "offset_ps": float(parameters[2]) if with_offset else 0.0,
        "charge_fc": float(parameters[-1]) if with_charge else 0.0,
    }, 100 * result.fun


def _stage_fit(values, error_pct, offset_used):
    return StageFit(offset_used=offset_used,
                    rms_error_pct=float(np.sqrt(np.mean(error_pct ** 2))),
                    worst_error_pct=float(np.max(np.abs(error_pct))), **values)


def fit_stage_delay(points, allow_offset=True, charge=False):
    """Fit C and R_g K, and keep a fixed offset only where it halves an rms error above 0.5 %.

    With charge=True the fixed charge Q is fitted as well, and no offset is tried, because the
    two take up the same low-current excess.
    """
    current_ua, swing_v, delay_ps = check_points(points)
    if charge:
        if np.unique(np.round(swing_v, 4)).size < 2 or current_ua.size < 4:
            raise FitError("the charge form needs four points or more at two swings or more")
        values, error_pct = _solve(current_ua, swing_v, delay_ps, with_offset=False, with_charge=True)
        return _stage_fit(values, error_pct, offset_used=False)

    values, error_pct = _solve(current_ua, swing_v, delay_ps, with_offset=False)
    offset_used = False

    identifiable = current_ua.size >= 5 and np.unique(np.round(current_ua / swing_v, 6)).size >= 3
    rms_pct = np.sqrt(np.mean(error_pct ** 2))
    if allow_offset and identifiable and rms_pct > OFFSET_FLOOR_PCT:
        with_offset, offset_error_pct = _solve(current_ua, swing_v, delay_ps, with_offset=True)
        if np.sqrt(np.mean(offset_error_pct ** 2)) <= OFFSET_GAIN * rms_pct:
            values, error_pct, offset_used = with_offset, offset_error_pct, True

    return _stage_fit(values, error_pct, offset_used)


def fitted_delay_ps(fit, current_ua, swing_v):
    return stage_delay_ps(current_ua, swing_v, fit.capacitance_ff, fit.resistance_ohm,
                          fit.offset_ps, fit.charge_fc)


# load halves

def _check_bands(bands, count):
    bands = np.asarray(bands, dtype=float)
    if bands.shape != (count,) or not np.all(np.isfinite(bands)):
        raise FitError(f"expected one band for each of the {count} points")
    if np.any(bands != np.round(bands)) or np.any(bands < 0):
        raise FitError("bands must be whole numbers from 0")
    return bands.astype(int)


def fit_load_halves(points, bands, charge=True):
    """Fit bands 0 to 3 (one load half) and bands 4 to 7 (both halves) each on its own."""
    table = np.asarray(points, dtype=float)
    check_points(table)
    upper = _check_bands(bands, table.shape[0]) >= UPPER_HALF_FIRST_BAND
    if upper.all() or not upper.any():
        raise FitError("points of both load halves are needed")

    halves = [fit_stage_delay(table[chosen], allow_offset=False, charge=charge) for chosen in (~upper, upper)]
    fit = LoadHalfFit(lower=halves[0], upper=halves[1], rms_error_pct=0.0, worst_error_pct=0.0)
    error_pct = 100 * (fitted_band_delay_ps(fit, bands, table[:, 0], table[:, 1]) / table[:, 2] - 1)
    return LoadHalfFit(lower=halves[0], upper=halves[1],
                       rms_error_pct=float(np.sqrt(np.mean(error_pct ** 2))),
                       worst_error_pct=float(np.max(np.abs(error_pct))))


def fitted_band_delay_ps(fit, band, current_ua, swing_v):
    """Stage delay from the fit of the load half that the band runs on."""
    band = np.asarray(band)
    current_ua, swing_v = np.broadcast_arrays(np.asarray(current_ua, dtype=float),
                                              np.asarray(swing_v, dtype=float))
    band = _check_bands(np.broadcast_to(band, current_ua.shape).ravel(), current_ua.size).reshape(current_ua.shape)
    upper = band >= UPPER_HALF_FIRST_BAND
    delay_ps = np.empty(current_ua.shape)
    for half, chosen in ((fit.lower, ~upper), (fit.upper, upper)):
        if chosen.any():
            delay_ps[chosen] = fitted_delay_ps(half, current_ua[chosen], swing_v[chosen])
    return delay_ps


# sublinear frequency against current

def sublinearity(points, fit, swing_v=None):
    """f(I_max)/f(I_min) at one swing, by default the one with most points, nearest nominal."""
    current_ua, swing, delay_ps = check_points(points)
    swing = np.round(swing, 3)
    if swing_v is None:
        values, counts = np.unique(swing, return_counts=True)
        candidates = values[counts == counts.max()]
        swing_v = candidates[np.argmin(np.abs(candidates - NOMINAL_SWING_V))]
    chosen = swing == round(swing_v, 3)

    currents = current_ua[chosen]
    if np.unique(currents).size < 2:
        raise FitError(f"need two currents at {swing_v} V")
    low, high = currents.min(), currents.max()
    delay_low = delay_ps[chosen][currents == low].mean()
    delay_high = delay_ps[chosen][currents == high].mean()

    fitted = fitted_delay_ps(fit, np.array([low, high]), swing_v)
    return Sublinearity(
        swing_v=float(swing_v),
        current_ratio=float(high / low),
        measured_frequency_ratio=float(delay_low / delay_high),
        fitted_frequency_ratio=float(fitted[0] / fitted[1]),
    )


# drawn gate resistance

def gate_term_ohm(gate_ohm, stages, parasitic_share, current_fraction=CURRENT_FRACTION):
    """R_g K of equation (15) for a drawn pair gate resistance R_g.

    K = (C_par / (C_in + C_par)) (2 - N (1/2 - 1/pi)) + 2 sqrt(2) N I_frac / pi, with I_frac about
    0.2 after section IV.
    """
    if gate_ohm < 0 or stages < 1 or not 0 <= parasitic_share <= 1:
        raise FitError(f"no gate term for R_g {gate_ohm} ohm, N {stages}, C_par share {parasitic_share}")
    k = parasitic_share * (2 - stages * (0.5 - 1 / np.pi)) + 2 * np.sqrt(2) * stages * current_fraction / np.pi
    return gate_ohm * k


_GATE_FIELD = re.compile(r"(\w+)=(\S+)")


def parse_gate_report(text):
    """Groups of the layout's gate report, 'group=NAME key=value ...' a line, numbers as floats."""
    groups = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = dict(_GATE_FIELD.findall(line))
        if " ".join(f"{key}={value}" for key, value in fields.items()) != " ".join(line.split()):
            raise FitError(f"line {number}: cannot read {line!r}")
        name = fields.pop("group", None)
        if name is None or "gate_ohm" not in fields:
            raise FitError(f"line {number}: no group or gate_ohm in {line!r}")
        try:
            groups[name] = {key: float(value) for key, value in fields.items()}
        except ValueError:
            raise FitError(f"line {number}: a field is no number in {line!r}") from None
    if not groups:
        raise FitError("no groups in the gate report")
    return groups


# bench printout

_STAGE_LINE = re.compile(
    rf"stage (?:band=(\d+) )?current_ua={NUMBER_PATTERN} swing_v={NUMBER_PATTERN} delay_ps={NUMBER_PATTERN}")


def parse_stage_points(text, with_bands=False):
    """Rows of (current_ua, swing_v, delay_ps), and with_bands also the band of every row.

    The band field is optional in a line, but with_bands needs it in every line.
    """
    rows, bands = [], []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = _STAGE_LINE.fullmatch(line)
        if match is None:
            raise FitError(f"line {number}: cannot read {line!r}")
        if with_bands and match.group(1) is None:
            raise FitError(f"line {number}: no band in {line!r}")
        bands.append(int(match.group(1)) if match.group(1) is not None else -1)
        rows.append([float(field) for field in match.groups()[1:]])
    if not rows:
        raise FitError("no stage lines in the input")
    if with_bands:
        return np.array(rows), np.array(bands)
    return np.array(rows)


def report_lines(points, fit):
    current_ua, swing_v, delay_ps = check_points(points)
    ratio = sublinearity(points, fit)
    lines = [
        f"capacitance_ff = {fit.capacitance_ff:.3f}",
        f"gate_resistance_ohm = {fit.resistance_ohm:.1f}",
        f"offset_ps = {fit.offset_ps:.3f}" if fit.offset_used else "offset_ps = not used",
        f"rms_error_pct = {fit.rms_error_pct:.3f}",
        f"worst_error_pct = {fit.worst_error_pct:.3f}",
        f"sublinear_swing_v = {ratio.swing_v:.3f}",
        f"current_ratio = {ratio.current_ratio:.4f}",
        f"measured_frequency_ratio = {ratio.measured_frequency_ratio:.4f}",
        f"fitted_frequency_ratio = {ratio.fitted_frequency_ratio:.4f}",
        "",
        "current_ua  swing_v  measured_ps  fitted_ps  error_pct",
    ]
    fitted = fitted_delay_ps(fit, current_ua, swing_v)
    for row in zip(current_ua, swing_v, delay_ps, fitted, 100 * (fitted / delay_ps - 1)):
        lines.append("{:10.2f}  {:7.3f}  {:11.2f}  {:9.2f}  {:9.3f}".format(*row))
    return lines


def load_half_report_lines(points, bands, fit):
    current_ua, swing_v, delay_ps = check_points(points)
    lines = [f"rms_error_pct = {fit.rms_error_pct:.3f}", f"worst_error_pct = {fit.worst_error_pct:.3f}"]
    for name, half in (("lower", fit.lower), ("upper", fit.upper)):
        lines += [
            f"{name}_capacitance_ff = {half.capacitance_ff:.3f}",
            f"{name}_gate_resistance_ohm = {half.resistance_ohm:.1f}",
            f"{name}_charge_fc = {half.charge_fc:.4f}",
            f"{name}_rms_error_pct = {half.rms_error_pct:.3f}",
            f"{name}_worst_error_pct = {half.worst_error_pct:.3f}",
        ]
    lines += ["", "band  current_ua  swing_v  measured_ps  fitted_ps  error_pct"]
    fitted = fitted_band_delay_ps(fit, bands, current_ua, swing_v)
    for row in zip(bands, current_ua, swing_v, delay_ps, fitted, 100 * (fitted / delay_ps - 1)):
        lines.append("{:4d}  {:10.2f}  {:7.4f}  {:11.2f}  {:9.2f}  {:9.3f}".format(*row))
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="fit the stage delay to stage bench points")
    parser.add_argument("points", help="file of 'stage [band=] current_ua= swing_v= delay_ps=' lines")
    parser.add_argument("--no-offset", action="store_true", help="never fit a fixed offset")
    parser.add_argument("--halves", action="store_true",
                        help="fit each load half on its own with the charge form, from lines with a band")
    parser.add_argument("--gates", help="the layout's gate report: print R_g K of its pair group beside the fit")
    parser.add_argument("--stages", type=int, default=4, help="stages N of the line, for the gate term")
    options = parser.parse_args(arguments)

    if options.gates:
        with open(options.gates) as handle:
            groups = parse_gate_report(handle.read())
        if "pair" not in groups:
            raise FitError("the gate report has no pair group")
        gate_ohm = groups["pair"]["gate_ohm"]
        print(f"pair_gate_ohm = {gate_ohm:.2f}")
        for share in (0.0, 0.5, 1.0):
            print(f"gate_term_ohm_share_{share:.1f} = {gate_term_ohm(gate_ohm, options.stages, share):.2f}")

    with open(options.points) as handle:
        text = handle.read()
    if options.halves:
        points, bands = parse_stage_points(text, with_bands=True)
        print("\n".join(load_half_report_lines(points, bands, fit_load_halves(points, bands))))
        return 0
    points = parse_stage_points(text)
    fit = fit_stage_delay(points, allow_offset=not options.no_offset)
    print("\n".join(report_lines(points, fit)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
