"""Stage-delay fit report at the three corners."""

import argparse
import json
import os
import re
import subprocess
import sys
import textwrap
import threading
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dline, spice  # noqa: E402
from model import fit, measure  # noqa: E402

CONFIG = "signoff/levee_strobe.toml"
CORNERS = ("typical", "slow", "fast")
CORE_LIMIT = 3
STAGES = dline.STAGES
BAND_COUNT = measure.BAND_COUNT
UPPER_FIRST_BAND = fit.UPPER_HALF_FIRST_BAND
SWING_DROPS = 4
STEP_DECK = "fit_step.sp"
STEP_DIVISORS = (50, 100, 200)
STEP_LIMIT_PS = 1.0
NUMBER = measure.NUMBER_PATTERN

# about twice the frequency for 2.5 times the current, Docking and Sachdev section V
PAPER_CURRENT_RATIO = 2.5
PAPER_FREQUENCY_RATIO = 2.0

PLOTS = ROOT / "plots"
DOCUMENT = ROOT / "doc" / "fit_report.rst"
PAPER = ('Docking and Sachdev, "An Analytical Equation for the Oscillation Frequency of '
         'High-Frequency Ring Oscillators"')

POINT = re.compile(rf"point band=(\d+) vctl={NUMBER} delay_ps=(?:fail|{NUMBER})")
TAIL = re.compile(rf"tail band=(\d+) vctl={NUMBER} current_ua={NUMBER} swing_v={NUMBER} runs=\d+")
SWING = re.compile(rf"swing band=(\d+) vsw_drop={NUMBER} "
                   rf"delay_ps=(?:fail|{NUMBER} current_ua={NUMBER} swing_v={NUMBER} runs=\d+)")
STEP = re.compile(rf"step divisor=(\d+) delay_ps=(?:fail|{NUMBER})")
HEADER_VDD = re.compile(rf"^\.param vdd={NUMBER}\s*$", re.M)
HEADER_TEMPERATURE = re.compile(rf"^\.temp {NUMBER}\s*$", re.M)
HEADER_MOS = re.compile(r"cornerMOSlv\.lib (\w+)")


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class FitErrors:
    worst_ps: float
    rms_ps: float
    worst_pct: float
    rms_pct: float


@dataclass(frozen=True)
class FrequencyRatio:
    low_ua: float
    high_ua: float
    frequency_ratio: float


@dataclass
class Run:
    name: str
    command: str
    wall_s: float
    cpu_s: float
    status: int


@dataclass
class StepCheck:
    name: str
    band: int
    vctl_v: float
    period_ps: float
    drop_v: float | None
    stage_ps: dict = field(default_factory=dict)

    def change_ps(self, divisor):
        """Change of the stage delay when the step is halved from period/divisor."""
        finer = 2 * divisor
        if divisor not in self.stage_ps or finer not in self.stage_ps:
            return None
        return abs(self.stage_ps[finer] - self.stage_ps[divisor])


@dataclass
class Corner:
    name: str
    folder: Path = None
    process: str = ""
    vdd: float = float("nan")
    temperature_c: float = float("nan")
    sweep: np.ndarray = None
    swing: np.ndarray = None
    failed_points: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    charge_fit: object = None
    plain_fit: object = None
    charge_errors: FitErrors = None
    plain_errors: FitErrors = None
    ratios: dict = field(default_factory=dict)
    lock: object = None

    @property
    def points(self):
        return np.vstack([self.sweep[:, 2:5], self.swing[:, 2:5]])

    @property
    def bands(self):
        return np.concatenate([self.sweep[:, 0], self.swing[:, 0]]).astype(int)


# arithmetic of the report

def fit_errors(measured_ps, fitted_ps):
    """Largest and rms of fitted minus measured, in ps and in % of the measured delay."""
    measured = np.asarray(measured_ps, dtype=float)
    fitted = np.asarray(fitted_ps, dtype=float)
    if measured.ndim != 1 or measured.shape != fitted.shape or measured.size == 0:
        raise ReportError("measured and fitted delays must be equal, non-empty rows")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(fitted))) or np.any(measured <= 0):
        raise ReportError("delays must be finite and the measured ones positive")
    error_ps = fitted - measured
    error_pct = 100 * error_ps / measured
    return FitErrors(worst_ps=float(np.max(np.abs(error_ps))), rms_ps=float(np.sqrt(np.mean(error_ps ** 2))),
                     worst_pct=float(np.max(np.abs(error_pct))), rms_pct=float(np.sqrt(np.mean(error_pct ** 2))))


def frequency_ratio(current_ua, delay_ps, current_ratio=PAPER_CURRENT_RATIO):
    """f(r I_low) / f(I_low) from the stage delays, with f at r I_low interpolated in log-log
    between the nearest points below and above it."""
    current = np.asarray(current_ua, dtype=float)
    delay = np.asarray(delay_ps, dtype=float)
    if current.ndim != 1 or current.shape != delay.shape or current.size < 2:
        raise ReportError("need two or more (current, delay) points of equal length")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(delay))):
        raise ReportError("currents and delays must be finite")
    if np.any(current <= 0) or np.any(delay <= 0):
        raise ReportError("currents and delays must be positive")
    if not current_ratio > 1:
        raise ReportError(f"current ratio {current_ratio} is not above 1")

    low = current.min()
    high = current_ratio * low
    if high > current.max():
        raise ReportError(f"the points span {current.max() / low:.2f} times in current, "
                          f"short of {current_ratio:g}")
    delay_low = delay[current == low].mean()

    below = current[current <= high].max()
    above = current[current >= high].min()
    delay_below = delay[current == below].mean()
    delay_above = delay[current == above].mean()
    if above == below:
        delay_high = delay_below
    else:
        share = np.log(high / below) / np.log(above / below)
        delay_high = np.exp(np.log(delay_below) + share * np.log(delay_above / delay_below))
    return FrequencyRatio(low_ua=float(low), high_ua=float(high), frequency_ratio=float(delay_low / delay_high))


# bench logs

def keyword_rows(text, keyword, form):
    """Groups of every line that starts with the keyword, each of which must match the form."""
    rows = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(keyword + " "):
            continue
        match = form.fullmatch(line)
        if match is None:
            raise ReportError(f"cannot read {line!r}")
        rows.append(match.groups())
    return rows


def read_log(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise ReportError(f"no {name} in {folder}")
    return path.read_text(errors="replace")


def read_line_runs(folder):
    """Sweep rows (band, vctl, current_ua, swing_v, stage delay_ps), swing rows (band, vsw_drop,
    current_ua, swing_v, stage delay_ps), the failed points and the missing ones of a dline run."""
    sweep_text = "\n".join(read_log(folder, f"{name}.log") for name, *_ in dline.SWEEP_DECKS)
    swing_text = read_log(folder, "dline_swing.log")

    tails = {}
    for band, vctl, current, swing in keyword_rows(sweep_text, "tail", TAIL):
        tails[(int(band), round(float(vctl), 3))] = (float(current), float(swing))

    sweep, failed = [], []
    counts = np.zeros(BAND_COUNT, dtype=int)
    for band, vctl, delay in keyword_rows(sweep_text, "point", POINT):
        band, vctl = int(band), float(vctl)
        if not 0 <= band < BAND_COUNT:
            raise ReportError(f"band {band} in the sweep is beyond band {BAND_COUNT - 1}")
        counts[band] += 1
        if delay is None:
            failed.append(f"sweep band {band} at vctl {vctl:.4f} V found no lock rate")
            continue
        key = (band, round(vctl, 3))
        if key not in tails:
            raise ReportError(f"no tail current for band {band} at vctl {vctl:.4f} V")
        sweep.append([band, vctl, *tails[key], float(delay) / STAGES])

    missing = [f"sweep band {band} has {count} of {dline.VCTL_POINTS} points"
               for band, count in enumerate(counts) if count != dline.VCTL_POINTS]

    swing = []
    swing_rows = keyword_rows(swing_text, "swing", SWING)
    for band, drop, delay, current, swing_v in swing_rows:
        if delay is None:
            failed.append(f"swing band {band} at a swing of {float(drop):.3f} V found no lock rate")
            continue
        swing.append([int(band), float(drop), float(current), float(swing_v), float(delay) / STAGES])
    expected = SWING_DROPS * len(dline.SWING_BANDS)
    if len(swing_rows) != expected:
        missing.append(f"the swing deck gave {len(swing_rows)} of {expected} points")

    return np.array(sweep).reshape(-1, 5), np.array(swing).reshape(-1, 5), failed, missing


def check_against_bench(folder, sweep, swing):
    """The bench's own stage_points.txt, where it wrote one, must hold exactly these points."""
    path = Path(folder) / "stage_points.txt"
    if not path.is_file():
        return
    points, bands = fit.parse_stage_points(path.read_text(), with_bands=True)
    ours = np.vstack([sweep[:, [0, 2, 3, 4]], swing[:, [0, 2, 3, 4]]])
    theirs = np.column_stack([bands, points])
    if ours.shape != theirs.shape or not np.allclose(ours, theirs, rtol=0, atol=0.01):
        raise ReportError(f"the points read from the logs differ from {path}")


def read_header(corner, folder):
    text = read_log(folder, "header.spice")
    vdd, temperature, process = HEADER_VDD.search(text), HEADER_TEMPERATURE.search(text), HEADER_MOS.search(text)
    if vdd is None or temperature is None or process is None:
        raise ReportError(f"the header in {folder} has no supply, temperature or MOS corner")
    corner.vdd, corner.temperature_c = float(vdd.group(1)), float(temperature.group(1))
    corner.process = process.group(1).removeprefix("mos_")


def run_folder(out, corner):
    found = sorted((out / f"dline_{corner}" / "spec" / "dline").glob(f"{corner}*"))
    if len(found) != 1:
        raise ReportError(f"expected one dline run folder for {corner} under {out}, found {len(found)}")
    return found[0]


def load_corner(corner, out):
    corner.folder = run_folder(out, corner.name)
    read_header(corner, corner.folder)
    corner.sweep, corner.swing, failed, missing = read_line_runs(corner.folder)
    corner.failed_points += failed
    corner.problems += missing
    check_against_bench(corner.folder, corner.sweep, corner.swing)


# runs

class Cores:
    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def run_timed(corner_name, name, command, cwd, log_path, environment=None):
    """Run a command to its end with its output in log_path, and its wall and CPU seconds."""
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, env=environment)
        # wait4 gives the CPU time of the child and of everything it waited for
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    run = Run(name=name, command=" ".join(str(part) for part in command), wall_s=time.monotonic() - start,
              cpu_s=usage.ru_utime + usage.ru_stime, status=process.returncode)
    print(f"{corner_name} {name}: exit {run.status}, {run.wall_s:.1f} s wall, {run.cpu_s:.1f} s CPU", flush=True)
    return run


def step_checks(corner):
    """The longest and shortest point of the sweep and of the swing deck, each at its own lock period."""
    checks = []
    for kind, rows in (("sweep", corner.sweep), ("swing", corner.swing)):
        if rows.shape[0] == 0:
            raise ReportError(f"no {kind} points to check the step on")
        for label, index in (("longest", np.argmax(rows[:, 4])), ("shortest", np.argmin(rows[:, 4]))):
            band, setting, _, _, delay = rows[index]
            forced = kind == "swing"
            checks.append(StepCheck(name=f"{kind}_{label}", band=int(band),
                                    vctl_v=corner.vdd / 2 if forced else setting,
                                    period_ps=2 * STAGES * delay, drop_v=setting if forced else None))
    return checks


def step_deck(check, folder, vdd):
    title = (dline.HERE / STEP_DECK).read_text().splitlines()[0]
    body = dline.deck_body(STEP_DECK, forced_swing=check.drop_v is not None)
    parameters = {"check_band": check.band, "check_vctl": f"{check.vctl_v:.6f}",
                  "check_period": f"{check.period_ps:.3f}p",
                  "swing_drop": f"{check.drop_v if check.drop_v is not None else vdd / 3:.6f}"}
    lines = [title, f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}",
             f".include {os.path.expandvars(spice.STDCELLS)}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines + [body.strip(), ".end", ""])


def run_steps(corner, out):
    folder = out / f"step_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / f"dline_{corner.name}" / "spice"))
    corner.steps = step_checks(corner)
    for check in corner.steps:
        deck = folder / f"{check.name}.sp"
        deck.write_text(step_deck(check, corner.folder, corner.vdd))
        log_path = folder / f"{check.name}.log"
        run = run_timed(corner.name, f"step deck, {check.name.replace('_', ' ')}", ["ngspice", "-b", deck.name],
                        folder, log_path, environment)
        corner.runs.append(run)
        log = log_path.read_text(errors="replace")
        error = spice.ERROR.search(log)
        if run.status != 0 or error:
            corner.problems.append(f"step deck {check.name} failed: exit {run.status}"
                                   + (f", {error.group(0).strip()}" if error else ""))
            continue
        for divisor, delay in keyword_rows(log, "step", STEP):
            if delay is not None:
                check.stage_ps[int(divisor)] = float(delay) / STAGES


def run_corner(corner, out, cores):
    try:
        cores.take(dline.PARALLEL_RUNS)
        try:
            folder = out / f"dline_{corner.name}"
            run = run_timed(corner.name, "dline bench", ["signoff", "sim", CONFIG, "dline", "--corner", corner.name,
                                                         "--out", str(folder)], ROOT, out / f"dline_{corner.name}.log")
            corner.runs.append(run)
        finally:
            cores.give(dline.PARALLEL_RUNS)
        if run.status != 0:
            corner.problems.append(f"signoff sim of the dline bench exited with {run.status}: "
                                   + last_words(out / f"dline_{corner.name}.log"))
        load_corner(corner, out)

        cores.take(1)
        try:
            run_steps(corner, out)
        finally:
            cores.give(1)
    except (OSError, ValueError, spice.SimulationError) as error:
        corner.problems.append(str(error))


def last_words(log_path):
    lines = [line.strip() for line in Path(log_path).read_text(errors="replace").splitlines()
             if re.search(r"fail|missed|error", line, re.I)]
    return " / ".join(lines[-3:]) if lines else "no failure line in its output"


def read_steps(corner, out):
    """Step results of an earlier run in out, for a report made without running."""
    corner.steps = step_checks(corner)
    for check in corner.steps:
        try:
            log = read_log(out / f"step_{corner.name}", f"{check.name}.log")
        except ReportError as error:
            corner.problems.append(str(error))
            continue
        for divisor, delay in keyword_rows(log, "step", STEP):
            if delay is not None:
                check.stage_ps[int(divisor)] = float(delay) / STAGES


# fit and figures

def analyse(corner):
    if not corner.steps:
        corner.problems.append("the step check did not run")
    for check in corner.steps:
        change = check.change_ps(STEP_DIVISORS[0])
        if change is None:
            corner.problems.append(f"step check {check.name} has no delay at T/{STEP_DIVISORS[0]} "
                                   f"and T/{2 * STEP_DIVISORS[0]}")
        elif change >= STEP_LIMIT_PS:
            corner.problems.append(f"step check {check.name}: halving T/{STEP_DIVISORS[0]} moved the stage delay "
                                   f"by {change:.3f} ps")
    if corner.sweep is None or corner.swing is None:
        return

    try:
        table = corner.sweep[:, [0, 1, 4]]
        corner.lock = measure.lock_range(table, (corner.vdd / 3, 2 * corner.vdd / 3))
    except measure.MeasurementError as error:
        corner.problems.append(f"lock range: {error}")

    points, bands = corner.points, corner.bands
    for form, charge in (("plain", False), ("charge", True)):
        try:
            stage_fit = fit.fit_load_halves(points, bands, charge=charge)
        except fit.FitError as error:
            corner.problems.append(f"the fit {'with' if charge else 'without'} Q failed: {error}")
            continue
        setattr(corner, f"{form}_fit", stage_fit)
        setattr(corner, f"{form}_errors", fit_errors(points[:, 2], fitted(stage_fit, bands, points)))
    if corner.charge_fit is None:
        return

    for half, chosen in (("lower", corner.sweep[:, 0] < UPPER_FIRST_BAND),
                         ("upper", corner.sweep[:, 0] >= UPPER_FIRST_BAND)):
        rows = corner.sweep[chosen]
        try:
            fitted_ps = fitted(corner.charge_fit, rows[:, 0], rows[:, 2:5])
            measured = frequency_ratio(rows[:, 2], rows[:, 4])
            predicted = frequency_ratio(rows[:, 2], fitted_ps)
            lowest = rows[:, 2] == measured.low_ua
            corner.ratios[half] = (measured, predicted, error_pct(fitted_ps[lowest].mean(), rows[lowest, 4].mean()))
        except ReportError as error:
            corner.problems.append(f"frequency ratio of the {half} half: {error}")


def fitted(stage_fit, bands, points):
    points = np.asarray(points, dtype=float)
    return fit.fitted_band_delay_ps(stage_fit, np.asarray(bands).astype(int), points[:, 0], points[:, 1])


def band_rows(sweep, column):
    """Each band's sweep points, sorted on one column, for the bands that have any."""
    for band in range(BAND_COUNT):
        rows = sweep[sweep[:, 0] == band]
        if rows.size:
            yield band, rows[np.argsort(rows[:, column])]


def plot_all(corners):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    usable = [corner for corner in corners if corner.sweep is not None and corner.sweep.size]
    if not usable:
        return []
    colours = plt.get_cmap("tab10")
    written = []

    def panels(height=3.4):
        figure, axes = plt.subplots(1, len(usable), figsize=(3.1 * len(usable), height), dpi=100,
                                    sharey=True, squeeze=False)
        return figure, axes[0]

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(PLOTS / name)
        plt.close(figure)
        written.append(PLOTS / name)

    # delay against tail current
    figure, axes = panels()
    for axis, corner in zip(axes, usable):
        for band, rows in band_rows(corner.sweep, 2):
            axis.plot(rows[:, 2], rows[:, 4], "o", markersize=3, color=colours(band), label=f"band {band}")
            if corner.charge_fit is not None:
                current = np.linspace(rows[0, 2], rows[-1, 2], 40)
                swing = np.interp(current, rows[:, 2], rows[:, 3])
                axis.plot(current, fit.fitted_band_delay_ps(corner.charge_fit, band, current, swing),
                          color=colours(band), linewidth=1)
        axis.set_title(f"{corner.name}", fontsize=9)
        axis.set_xlabel("tail current (uA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("stage delay (ps)")
    axes[-1].legend(fontsize=6, ncol=2, title="points measured, lines fitted", title_fontsize=6)
    save(figure, "fit_delay_current.png")

    # delay against swing
    figure, axes = panels()
    for axis, corner in zip(axes, usable):
        for band in sorted(set(corner.swing[:, 0].astype(int))):
            forced = corner.swing[corner.swing[:, 0] == band][:, 2:5]
            sweep = corner.sweep[corner.sweep[:, 0] == band]
            nominal = sweep[np.argmin(np.abs(sweep[:, 1] - corner.vdd / 2)), 2:5] if sweep.size else np.empty((0, 3))
            rows = np.vstack([forced, nominal])
            rows = rows[np.argsort(rows[:, 1])]
            axis.plot(rows[:, 1], rows[:, 2], "o", markersize=3, color=colours(band), label=f"band {band}")
            if corner.charge_fit is not None:
                swing = np.linspace(rows[0, 1], rows[-1, 1], 40)
                axis.plot(swing, fit.fitted_band_delay_ps(corner.charge_fit, band, rows[:, 0].mean(), swing),
                          color=colours(band), linewidth=1)
        axis.set_title(f"{corner.name}, vctl at vmid", fontsize=9)
        axis.set_xlabel("swing (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("stage delay (ps)")
    axes[-1].legend(fontsize=6, title="points measured, lines fitted", title_fontsize=6)
    save(figure, "fit_delay_swing.png")

    # normalised frequency against current
    figure, axis = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    top = PAPER_CURRENT_RATIO
    for index, corner in enumerate(usable):
        for half, chosen, marker in (("lower", corner.sweep[:, 0] < UPPER_FIRST_BAND, "o"),
                                     ("upper", corner.sweep[:, 0] >= UPPER_FIRST_BAND, "s")):
            rows = corner.sweep[chosen]
            if not rows.size:
                continue
            rows = rows[np.argsort(rows[:, 2])]
            low = rows[0]
            top = max(top, rows[-1, 2] / low[2])
            axis.plot(rows[:, 2] / low[2], low[4] / rows[:, 4], marker, markersize=3, color=colours(index),
                      fillstyle="none", label=f"{corner.name}, {half} half")
            if corner.charge_fit is not None:
                current = np.linspace(rows[0, 2], rows[-1, 2], 40)
                swing = np.interp(current, rows[:, 2], rows[:, 3])
                delay = fit.fitted_band_delay_ps(corner.charge_fit, int(rows[0, 0]), current, swing)
                axis.plot(current / low[2], delay[0] / delay, color=colours(index), linewidth=1,
                          linestyle="-" if half == "lower" else "--")
    ideal = np.array([1, top])
    axis.plot(ideal, ideal, color="grey", linewidth=0.8, linestyle=":", label="f in proportion to I")
    axis.plot([PAPER_CURRENT_RATIO], [PAPER_FREQUENCY_RATIO], "k*", markersize=8,
              label="Docking and Sachdev, section V")
    axis.set_xlabel("tail current over the half's lowest")
    axis.set_ylabel("frequency over that at the lowest current")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, title="points measured, lines fitted", title_fontsize=6)
    save(figure, "fit_frequency_current.png")

    # tuning curves
    figure, axes = panels()
    for axis, corner in zip(axes, usable):
        for band, rows in band_rows(corner.sweep, 1):
            axis.plot(rows[:, 1], 1e6 / (2 * STAGES * rows[:, 4]), marker="o", markersize=3,
                      color=colours(band), label=f"band {band}")
        axis.axhspan(300, 600, color="grey", alpha=0.12, linewidth=0)
        axis.set_title(f"{corner.name}, extracted line", fontsize=9)
        axis.set_xlabel("vctl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("lock frequency 1/(8 t_d) (MHz)")
    axes[0].legend(fontsize=6, ncol=2)
    save(figure, "tuning_curves.png")
    return written


# document

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def tree_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def number(value, digits=2):
    return "none" if value is None else f"{value:,.{digits}f}"


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=98, break_on_hyphens=False) + [""]


def section(title):
    return [title, "-" * len(title), ""]


def error_pct(fitted_ps, measured_ps):
    return None if fitted_ps is None else 100 * (fitted_ps / measured_ps - 1)


def document(corners, out):
    names = ", ".join(corner.name for corner in corners)
    lines = [
        ".. generated by benches/fit_report.py (make fit-report) from signoff sim runs of the dline bench",
        f".. and runs of benches/{STEP_DECK} at {names}, in {os.path.relpath(out, ROOT)} on {tree_state()}",
        "",
        "Stage-delay fit report",
        "======================",
        "",
    ]
    lines += paragraph(
        f"The stage delay t_d of the delay line is fitted with equation (15) of {PAPER}, section IV,",
        "written as a delay with t_d = 1/(2Nf) and with a fixed charge Q that a stage moves at any swing.",
        "Each load half has its own fit (bands 0 to 3 run on one half, bands 4 to 7 on both), and the",
        "gate-resistance term is fitted as one effective resistance R_gK.")
    lines += [".. math::", "", "   t_d = \\frac{V_{sw} C + Q}{I \\left(1 - I R_g K / V_{sw}\\right)}", ""]
    lines += paragraph(
        "The points come from the dline bench on the extracted delay line, with every other block a",
        "schematic. The sweep takes seven vctl points over the window vdd/3 to 2 vdd/3 in every band,",
        "each at its own lock rate, with the tail current of stage 1 and the replica swing averaged over",
        "the measured cycles. The swing deck forces four swings at vmid in bands 2 and 5. t_d is a",
        "quarter of the delay from the line input to stage 4, the mean of the rising and falling edges.",
        "The runs took these times, with one thread to each ngspice run and at most three runs at once.")
    lines += list_table(
        ["Corner", "MOS, vdd, temperature", "Run", "Wall (s)", "CPU (s)", "Exit"],
        [[corner.name, f"{corner.process}, {corner.vdd:g} V, {corner.temperature_c:g} C", run.name,
          f"{run.wall_s:.0f}", f"{run.cpu_s:.0f}", run.status] for corner in corners for run in corner.runs]
        or [[corner.name, f"{corner.process}, {corner.vdd:g} V, {corner.temperature_c:g} C", "no record",
             "", "", ""] for corner in corners])

    lines += section("Fitted parameters")
    lines += paragraph(
        "C and Q are not identified apart, because Q acts as V_sw C at one swing, so only the delay that",
        "they give together is meaningful. R_gK also takes up the fixed delay of the line's own selector",
        "and converters, and says nothing about the drawn gate resistance.")
    rows = []
    for corner in corners:
        if corner.charge_fit is None:
            rows.append([corner.name, "no fit", "", "", "", "", ""])
            continue
        for half in ("lower", "upper"):
            values = getattr(corner.charge_fit, half)
            rows.append([corner.name, half, number(values.capacitance_ff), number(values.charge_fc, 3),
                         number(values.resistance_ohm, 0), number(values.rms_error_pct),
                         number(values.worst_error_pct)])
    lines += list_table(["Corner", "Load half", "C (fF)", "Q (fC)", "R_gK (ohm)", "rms error (%)",
                         "Largest error (%)"], rows)

    lines += section("Fit error")
    lines += paragraph(
        "The error is the fitted delay less the measured one over every point of the sweep and the",
        "swing deck. Equation (15) alone (Q = 0, also one fit for each load half) is given beside the",
        "fitted form. The paper reports an average error of 8.2 % between equation (15) and its",
        "measured rings (section V).")
    rows = []
    for corner in corners:
        for label, errors in (("with Q", corner.charge_errors), ("equation (15) alone", corner.plain_errors)):
            if errors is None:
                rows.append([corner.name, label, "", "no fit", "", "", ""])
                continue
            rows.append([corner.name, label, corner.points.shape[0], number(errors.worst_ps),
                         number(errors.rms_ps), number(errors.worst_pct), number(errors.rms_pct)])
    lines += list_table(["Corner", "Form", "Points", "Largest (ps)", "rms (ps)", "Largest (%)", "rms (%)"], rows)

    lines += section("Delay against tail current")
    lines += [".. image:: ../plots/fit_delay_current.png", ""]
    lines += paragraph("The table gives the point at vmid in every band, and the figure every point.",
                       f"The fitted delays, with their points, are in fit_CORNER.txt in {os.path.relpath(out, ROOT)}.")
    rows = []
    for corner in corners:
        if corner.sweep is None:
            continue
        for band in range(BAND_COUNT):
            band_rows = corner.sweep[corner.sweep[:, 0] == band]
            if not band_rows.size:
                rows.append([corner.name, band, "", "", "none", "", ""])
                continue
            row = band_rows[np.argmin(np.abs(band_rows[:, 1] - corner.vdd / 2))]
            fit_ps = fitted(corner.charge_fit, [band], row[None, 2:5])[0] if corner.charge_fit else None
            rows.append([corner.name, band, number(row[2], 1), number(row[3], 3), number(row[4]), number(fit_ps),
                         number(error_pct(fit_ps, row[4]))])
    lines += list_table(["Corner", "Band", "Current (uA)", "Swing (V)", "Measured (ps)", "Fitted (ps)",
                         "Error (%)"], rows)

    lines += section("Delay against swing")
    lines += [".. image:: ../plots/fit_delay_swing.png", ""]
    lines += paragraph("The swing deck holds vctl at vmid and forces the swing reference, and the point at the",
                       "replica's own swing comes from the sweep.")
    rows = []
    for corner in corners:
        if corner.swing is None:
            continue
        for band in sorted(set(corner.swing[:, 0].astype(int))):
            labelled = [(f"forced {row[1]:.2f} V", row) for row in corner.swing[corner.swing[:, 0] == band]]
            sweep = corner.sweep[corner.sweep[:, 0] == band]
            if sweep.size:
                labelled.append(("replica", sweep[np.argmin(np.abs(sweep[:, 1] - corner.vdd / 2))]))
            for label, row in sorted(labelled, key=lambda item: item[1][3]):
                fit_ps = fitted(corner.charge_fit, [band], row[None, 2:5])[0] if corner.charge_fit else None
                rows.append([corner.name, band, label, number(row[3], 3), number(row[2], 1), number(row[4]),
                             number(fit_ps), number(error_pct(fit_ps, row[4]))])
    lines += list_table(["Corner", "Band", "Reference", "Swing (V)", "Current (uA)", "Measured (ps)",
                         "Fitted (ps)", "Error (%)"], rows)

    lines += section("Frequency against current")
    lines += [".. image:: ../plots/fit_frequency_current.png", ""]
    lines += paragraph(
        f"In each load half the frequency 1/(2N t_d) at {PAPER_CURRENT_RATIO:g} times the half's lowest tail",
        "current is divided by that at the lowest. It is interpolated in log-log between the nearest",
        "sweep points on either side, with the replica holding the swing, and the fitted ratio is read",
        f"the same way from the fit at those points. A delay in proportion to 1/I would give {PAPER_CURRENT_RATIO:g}.",
        f"{PAPER} (section V, Fig. 7) measured about {PAPER_FREQUENCY_RATIO:g} times the frequency for",
        f"{PAPER_CURRENT_RATIO:g} times the current. The fit's error at the lowest current of a half enters",
        "its ratio directly, and is given in the last column.")
    rows = []
    for corner in corners:
        for half in ("lower", "upper"):
            if half not in corner.ratios:
                rows.append([corner.name, half, "", "", "none", "", number(PAPER_FREQUENCY_RATIO, 1), ""])
                continue
            measured, predicted, lowest_error = corner.ratios[half]
            rows.append([corner.name, half, number(measured.low_ua, 1), number(measured.high_ua, 1),
                         number(measured.frequency_ratio, 3), number(predicted.frequency_ratio, 3),
                         number(PAPER_FREQUENCY_RATIO, 1), number(lowest_error)])
    lines += list_table(["Corner", "Load half", "Lowest current (uA)", f"{PAPER_CURRENT_RATIO:g} times (uA)",
                         "Measured ratio", "Fitted ratio", "Paper", "Fit error at the lowest current (%)"], rows)

    lines += section("Tuning curves")
    lines += [".. image:: ../plots/tuning_curves.png", ""]
    lines += paragraph("The lock frequency of every band over the vctl window is 1/(8 t_d), because the line",
                       "locks to half a reference period. The grey band is the specification's 300 to 600 MHz.")
    rows = [[corner.name, number(corner.lock.lowest_mhz, 1), number(corner.lock.highest_mhz, 1),
             number(corner.lock.overlap_pct, 1)] if corner.lock else [corner.name, "none", "none", "none"]
            for corner in corners]
    lines += list_table(["Corner", "Lowest (MHz)", "Highest (MHz)", "Least band overlap (%)"], rows)

    lines += section("Time step")
    lines += paragraph(
        "The sweep and swing decks of the dline bench integrate with trap at a maximum step of T/50 of",
        f"their own input period. The step deck ({STEP_DECK}) repeats the longest and shortest point of",
        "the sweep and of the swing deck at their lock period with T/50, T/100 and T/200, and a corner's",
        f"stage delays count only where halving T/50 moves every one of them by under {STEP_LIMIT_PS:g} ps.",
        "The line delay, four stages, moves by four times the change in the table. The bench's ring deck",
        "gives no figure here.")
    rows = []
    for corner in corners:
        for check in corner.steps:
            at = {divisor: number(check.stage_ps.get(divisor)) for divisor in STEP_DIVISORS}
            rows.append([corner.name, check.name.replace("_", ", "), check.band, number(check.period_ps, 0),
                         at[50], at[100], at[200], number(check.change_ps(50), 3), number(check.change_ps(100), 3)])
    lines += list_table(["Corner", "Point", "Band", "Period (ps)", "T/50 (ps)", "T/100 (ps)", "T/200 (ps)",
                         "Change T/50 to T/100 (ps)", "Change T/100 to T/200 (ps)"], rows)

    lines += section("Failures")
    failures = [f"* {corner.name}: {item}" for corner in corners for item in corner.failed_points + corner.problems]
    if failures:
        lines += paragraph("These measurements or checks failed, and the figures above are taken without them.")
        lines += failures + [""]
    else:
        lines += paragraph("Every point at every corner was measured, every fit converged and every step check held.")
    return "\n".join(lines)


def fit_text(corner):
    if corner.charge_fit is None:
        return "no fit\n"
    return "\n".join(fit.load_half_report_lines(corner.points, corner.bands, corner.charge_fit)) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="stage-delay fit report at the three corners")
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--no-run", action="store_true", help="report on the runs already in --out")
    options = parser.parse_args(arguments)
    out = options.out.resolve()
    corners = [Corner(name) for name in options.corners.split(",")]

    runs_file = out / "runs.json"
    if options.no_run:
        recorded = json.loads(runs_file.read_text()) if runs_file.is_file() else {}
        for corner in corners:
            corner.runs = [Run(**run) for run in recorded.get(corner.name, [])]
            try:
                load_corner(corner, out)
                read_steps(corner, out)
            except (OSError, ValueError) as error:
                corner.problems.append(str(error))
    else:
        out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            for stale in (out / f"step_{corner.name}").glob("*"):
                stale.unlink()
        cores = Cores(CORE_LIMIT)
        threads = [threading.Thread(target=run_corner, args=(corner, out, cores)) for corner in corners]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        runs_file.write_text(json.dumps({corner.name: [asdict(run) for run in corner.runs] for corner in corners},
                                        indent=1) + "\n")

    for corner in corners:
        analyse(corner)
        (out / f"fit_{corner.name}.txt").write_text(fit_text(corner))

    written = plot_all(corners)
    DOCUMENT.write_text(document(corners, out))

    for corner in corners:
        for half, (measured, predicted, _) in corner.ratios.items():
            print(f"{corner.name} {half}: frequency ratio {measured.frequency_ratio:.3f} measured, "
                  f"{predicted.frequency_ratio:.3f} fitted, for {PAPER_CURRENT_RATIO:g} times "
                  f"{measured.low_ua:.1f} uA")
        if corner.charge_errors is not None:
            errors = corner.charge_errors
            print(f"{corner.name} fit error: largest {errors.worst_ps:.2f} ps ({errors.worst_pct:.2f} %), "
                  f"rms {errors.rms_ps:.2f} ps ({errors.rms_pct:.2f} %)")
        for item in corner.failed_points + corner.problems:
            print(f"{corner.name} failed: {item}")
    print(f"wrote {os.path.relpath(DOCUMENT, ROOT)} and "
          + ", ".join(os.path.relpath(path, ROOT) for path in written))
    return 1 if any(corner.failed_points or corner.problems for corner in corners) else 0


if __name__ == "__main__":
    sys.exit(main())
