"""Loop parameters at one corner from short ngspice block benches."""

import dataclasses
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import spice
from model import fit
from model.edge import STAGES, LoopParameters, Line

BENCHES = spice.ROOT / "benches"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TAIL_VCTL_V = (0.25, 0.4, 0.6, 0.8, 0.95)
CHARGE_VCTL_V = ((0.3,), (0.6,), (0.9,))
CHARGE_OFFSETS_PS = (-300, -120, -60, -30, -10, 0, 10, 30, 60, 120, 300)
NEAR_OFFSETS_PS = (-50, -40, -20, 20, 40, 50)
LINE_POINTS = (((0, 0.3), (0, 0.6), (2, 0.6), (4, 0.6)),
               ((5, 0.6), (6, 0.6), (7, 0.6), (7, 0.9)))
RING_BAND = 4
PARALLEL_RUNS = 2
LIST_SHIFT = 1000


class ParameterError(RuntimeError):
    pass


# ngspice

def run_deck(folder, name, title, body):
    """Run one deck in folder on the corner's header and netlist, and return its log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(os.path.expandvars(spice.deck_text(title, body)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {done.returncode}")
    if match := spice.ERROR.search(log):
        raise ParameterError(f"{name}: {match.group(0).strip()}")
    return log


def deck_file(name, replacements=None):
    """Title and body of a committed deck, with its list placeholders filled in.

    ngspice's compose reads a minus sign between two values as a subtraction and makes a scalar
    of one value, so every list is written shifted up by LIST_SHIFT with one spare value at the
    end, and the decks undo both.
    """
    lines = (BENCHES / name).read_text().splitlines()
    body = "\n".join(lines[1:])
    for key, values in (replacements or {}).items():
        body = body.replace(key, " ".join(f"{value + LIST_SHIFT:.12g}" for value in list(values) + [0]))
    return lines[0], body


def with_line_circuit(title_body):
    """The line with its bias, receiver and top-level loads ahead of a control section."""
    title, body = title_body
    return title, (BENCHES / "dline_circuit.sp").read_text() + "\n" + body


def figures(log):
    """name = number lines of a log, one a line."""
    pattern = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*{NUMBER}[ \t]*$", re.M)
    return {name.lower(): float(value) for name, value in pattern.findall(log)}


def records(log, keyword, fields):
    pattern = re.compile(rf"^{keyword} " + " ".join(rf"{field}={NUMBER}" for field in fields) + r"\s*$", re.M)
    return [tuple(float(value) for value in match.groups()) for match in pattern.finditer(log)]


# readers

def tail_table(log, vctl_points):
    rows = records(log, "tail", ("band", "vctl", "current_ua"))
    table = np.full((8, len(vctl_points)), np.nan)
    for band, vctl, current in rows:
        index = int(np.argmin(np.abs(np.asarray(vctl_points) - vctl)))
        table[int(band), index] = current
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParameterError("the tail deck did not give a positive current for every band and vctl")
    return table


def line_points(logs):
    rows = [row for log in logs for row in records(log, "line", ("band", "vctl", "delay_ps", "current_ua"))]
    expected = sum(len(group) for group in LINE_POINTS)
    if len(rows) != expected:
        raise ParameterError(f"the line decks gave {len(rows)} of {expected} delays")
    return np.array(rows)


def detector_figures(charge_logs, near_log):
    """Charge table, pump currents, reset delay, near window and lead threshold of the detector."""
    fields = ("vctl", "offset_ps", "charge_fc", "lead", "near")
    rows = [row for log in charge_logs for row in records(log, "charge", fields)]
    pulses = [row for log in charge_logs for row in records(log, "pulses", ("up_ps", "down_ps"))]
    vctl_points = [vctl for group in CHARGE_VCTL_V for vctl in group]
    table = {(round(row[0], 3), round(row[1])): row[2] for row in rows}
    missing = [(vctl, offset) for vctl in vctl_points for offset in CHARGE_OFFSETS_PS
               if (round(vctl, 3), offset) not in table]
    if missing or len(pulses) != 1:
        raise ParameterError(f"the charge decks gave no charge at {missing[:3]} or no single pulse line")
    charge = [[table[(round(vctl, 3), offset)] for offset in CHARGE_OFFSETS_PS] for vctl in vctl_points]

    # the outer points of the table give the pump currents of long pulses, fC per ps being mA
    outer, inner = CHARGE_OFFSETS_PS[-1], CHARGE_OFFSETS_PS[-2]
    up = [1e3 * (table[(round(v, 3), outer)] - table[(round(v, 3), inner)]) / (outer - inner) for v in vctl_points]
    down = [1e3 * (table[(round(v, 3), -inner)] - table[(round(v, 3), -outer)]) / (outer - inner) for v in vctl_points]
    if min(up + down) <= 0:
        raise ParameterError(f"pump currents must be positive, got up {up} and down {down} uA")

    sweep = [row for row in rows if abs(row[0] - 0.6) < 1e-6] + records(near_log, "charge", fields)
    if len(sweep) != len(CHARGE_OFFSETS_PS) + len(NEAR_OFFSETS_PS):
        raise ParameterError("the detector decks did not give every offset at vmid")
    offsets = np.array([row[1] for row in sweep])
    lead = np.array([row[3] for row in sweep])
    near = np.array([row[4] for row in sweep])
    return {"vctl_points": vctl_points, "charge_fc": charge, "up": up, "down": down,
            "reset_s": 1e-12 * float(np.mean(pulses[0])), "near_s": near_window_s(offsets, near),
            "lead_s": lead_threshold_s(offsets, lead)}


def near_window_s(offsets, near):
    """Error below which near is high, midway between the largest accepted and least refused offset.

    A side that never accepts gives no window and one that never refuses the whole sweep, so the
    model carries what the detector does. A near that is high beyond an offset it refuses is garbled.
    """
    sides = []
    for sign in (1, -1):
        chosen = sign * offsets > 0
        magnitude = sign * offsets[chosen]
        accepted = magnitude[near[chosen] > 0.5]
        refused = magnitude[near[chosen] < 0.5]
        if accepted.size and refused.size and accepted.max() > refused.min():
            raise ParameterError(f"near is high beyond an error it refuses on the {sign:+d} side")
        if not accepted.size:
            sides.append(0.0)
        elif not refused.size:
            sides.append(float(magnitude.max()))
        else:
            sides.append((accepted.max() + refused.min()) / 2)
    return 1e-12 * float(np.mean(sides))


def lead_threshold_s(offsets, lead):
    """fb delay behind ref at which lead goes high, from a sweep with one change of lead."""
    order = np.argsort(offsets)
    offsets, lead = offsets[order], lead[order] > 0.5
    if lead[0] or np.any(np.diff(lead.astype(int)) < 0):
        raise ParameterError("lead must be low with fb first and change once as ref leads more")
    # a lead that never rises is kept as a threshold beyond the sweep, so the model shows its effect
    if not lead[-1]:
        return 1e-12 * float(offsets[-1])
    change = int(np.argmax(lead))
    return 1e-12 * (offsets[change - 1] + offsets[change]) / 2


# measurement

def measure(folder, vdd=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.environment_files()
    vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ParameterError("SIGNOFF_VDD is not set")
    guide = Line(LoopParameters.nominal())

    decks = {
        "model_tails": with_line_circuit(deck_file("model_tails.sp", {"VCTL_POINTS": TAIL_VCTL_V})),
        "model_ring": with_line_circuit(deck_file("model_ring.sp")),
        **{f"model_charge{index}": deck_file("model_pfd.sp", {"OFFSETS": CHARGE_OFFSETS_PS, "VCTLS": group})
           for index, group in enumerate(CHARGE_VCTL_V)},
        "model_near": deck_file("model_pfd.sp", {"OFFSETS": NEAR_OFFSETS_PS, "VCTLS": (0.6,)}),
        "model_sampler": deck_file("model_sampler.sp"),
        "model_window": deck_file("model_window.sp"),
    }
    for index, group in enumerate(LINE_POINTS):
        periods_ns = [2e9 * guide.line_delay_s(band, vctl) for band, vctl in group]
        decks[f"model_line{index}"] = with_line_circuit(deck_file("model_line.sp", {
            "POINT_BANDS": [band for band, _ in group], "POINT_VCTLS": [vctl for _, vctl in group],
            "POINT_PERIODS": periods_ns}))

    # the two long line decks go first, so no more than two runs share the machine at the end
    order = ["model_line0", "model_line1", "model_charge0", "model_charge1", "model_charge2", "model_tails",
             "model_ring", "model_near", "model_sampler", "model_window"]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        jobs = {name: pool.submit(run_deck, folder, name, *decks[name]) for name in order}
        logs = {name: job.result() for name, job in jobs.items()}
    return assemble(logs, vdd)


def assemble(logs, vdd):
    bias = figures(logs["model_tails"])
    if "swing_v" not in bias or "vmid_v" not in bias:
        raise ParameterError("the tail deck printed no swing or vmid")
    swing_v, vmid_v = bias["swing_v"], bias["vmid_v"]
    tails = tail_table(logs["model_tails"], TAIL_VCTL_V)

    points = line_points([logs["model_line0"], logs["model_line1"]])
    stage_points = np.column_stack([points[:, 3], np.full(len(points), swing_v), points[:, 2] / STAGES])
    stage_fit = fit.fit_stage_delay(stage_points)

    # the transient tail current sits a little off the operating point, so the table follows it
    ratios = []
    for band, vctl, _, current in points:
        index = TAIL_VCTL_V.index(round(vctl, 3)) if round(vctl, 3) in TAIL_VCTL_V else None
        if index is not None:
            ratios.append(current / tails[int(band), index])
    tails = tails * float(np.median(ratios))

    paths = records(logs["model_line0"], "paths", ("reference_ps", "feedback_ps"))
    if len(paths) != 1:
        raise ParameterError("the first line deck printed no converter paths")
    ring = records(logs["model_ring"], "ring", ("ring_mhz",))
    if len(ring) != 1 or not ring[0][0] > 0:
        raise ParameterError("the ring deck printed no single ring rate")
    ring_mhz = ring[0][0]

    detector = detector_figures([logs[f"model_charge{index}"] for index in range(len(CHARGE_VCTL_V))],
                                logs["model_near"])
    sampler = figures(logs["model_sampler"])
    window = figures(logs["model_window"])
    missing = [name for name in ("sampler_rise_ps", "sampler_fall_ps") if name not in sampler]
    missing += [name for name in ("low_up", "low_down", "high_up", "high_down") if name not in window]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")

    # the selector share is set so that the model's ring at band 4 and vmid runs at the measured ring
    # rate, because that rate is what the preset reads, and the fit alone misses it by its own error
    fitted_stage_s = 1e-12 * float(fit.fitted_delay_ps(stage_fit, tails[RING_BAND, TAIL_VCTL_V.index(0.6)], swing_v))
    share = 1 / (2 * ring_mhz * 1e6 * fitted_stage_s) - STAGES
    if share < 0:
        raise ParameterError(f"the ring at {ring_mhz} MHz is faster than four fitted stages allow")

    nominal = LoopParameters.nominal()
    parameters = dataclasses.replace(
        nominal,
        vdd_v=vdd, vmid_v=vmid_v,
        vctl_low_v=(window["low_up"] + window["low_down"]) / 2,
        vctl_high_v=(window["high_up"] + window["high_down"]) / 2,
        hysteresis_v=(abs(window["low_up"] - window["low_down"]) + abs(window["high_up"] - window["high_down"])) / 2,
        swing_v=swing_v, stage_fit=dataclasses.asdict(stage_fit),
        vctl_points_v=list(TAIL_VCTL_V), tail_currents_ua=tails.tolist(),
        selector_share=share,
        reference_path_s=1e-12 * paths[0][0], feedback_path_s=1e-12 * paths[0][1],
        pump_vctl_v=detector["vctl_points"], pump_up_ua=detector["up"], pump_down_ua=detector["down"],
        charge_vctl_v=detector["vctl_points"], charge_offsets_s=[1e-12 * value for value in CHARGE_OFFSETS_PS],
        charge_fc=detector["charge_fc"],
        reset_delay_s=detector["reset_s"], near_window_s=detector["near_s"], lead_threshold_s=detector["lead_s"],
        sampler_offset_s=1e-12 * (sampler["sampler_rise_ps"] + sampler["sampler_fall_ps"]) / 2,
        source="measured: ngspice block benches of benches/model_*.sp at the corner, "
               "loop capacitance, preset time constant and control delay nominal")
    return parameters.check()


def report_lines(parameters):
    stage_fit = fit.StageFit(**parameters.stage_fit)
    line = Line(parameters)
    lines = [
        f"swing_v = {parameters.swing_v:.4f}",
        f"vmid_v = {parameters.vmid_v:.4f}",
        f"fit_capacitance_ff = {stage_fit.capacitance_ff:.3f}",
        f"fit_gate_resistance_ohm = {stage_fit.resistance_ohm:.1f}",
        f"fit_rms_error_pct = {stage_fit.rms_error_pct:.3f}",
        f"selector_share = {parameters.selector_share:.4f}",
        f"reset_delay_ps = {parameters.reset_delay_s * 1e12:.2f}",
        f"near_window_ps = {parameters.near_window_s * 1e12:.2f}",
        f"lead_threshold_ps = {parameters.lead_threshold_s * 1e12:.2f}",
        f"sampler_offset_ps = {parameters.sampler_offset_s * 1e12:.2f}",
        f"path_skew_ps = {(parameters.feedback_path_s - parameters.reference_path_s) * 1e12:.2f}",
        f"detector_gain_ua = {Line(parameters).detector_gain_a(parameters.vmid_v) * 1e6:.2f}",
        f"vctl_low_v = {parameters.vctl_low_v:.4f}",
        f"vctl_high_v = {parameters.vctl_high_v:.4f}",
        f"hysteresis_mv = {parameters.hysteresis_v * 1e3:.2f}",
    ]
    for vctl, up, down in zip(parameters.pump_vctl_v, parameters.pump_up_ua, parameters.pump_down_ua):
        lines.append(f"pump vctl={vctl:.2f} up_ua={up:.2f} down_ua={down:.2f}")
    for band in range(8):
        spans = [1e-6 / (2 * line.line_delay_s(band, vctl))
                 for vctl in (parameters.vctl_low_v, parameters.vmid_v, parameters.vctl_high_v)]
        lines.append(f"band {band}: lock " + " / ".join(f"{value:.1f}" for value in spans)
                     + " MHz at the window ends and vmid")
    return lines
