"""Model bench: block parameters at the corner, loop bandwidth, and the calibrations of the RTL closed
around the edge model through cocotb."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model_decks, spice  # noqa: E402
from benches.logic import runner  # noqa: E402
from model import bandwidth, corners, parameters  # noqa: E402
from model.edge import Line, ModelError, sampled_bandwidth_hz  # noqa: E402

RATES_MHZ = (300, 350, 400, 450, 500, 550, 600)
OUTSIDE_MHZ = (250, 290, 620, 700)
LINE_SCALES = (0.94, 1.06)
RESIDUAL_ERRORS_PS = (40, 100, 170)
RESIDUAL_BAND = 4
PRESET_LIMIT = 5000
SEARCH_LIMIT = 9000
START_LIMIT = 12000
HARMONIC_LIMIT = 6000
RESIDUAL_LIMIT = 2500
RANGE_LIMIT = 4000
WINDOW_POINTS = 17
CASE_MODULE = "benches.model.cases"
PARALLEL_RUNS = 2


# loop bandwidth

def slope_points(model_parameters):
    """Table-slope bandwidth at every band and vctl of the window whose lock rate lies in 300 to 600 MHz.

    The loop gain g is the detector's charge slope at its lock error times the line's delay gain at
    the lock rate over the loop capacitance, and the bandwidth is the -3 dB frequency of the sampled
    first-order loop with that g. It is printed for comparison only, because a step in the table
    turns into any slope.
    """
    line = Line(model_parameters)
    low, high = min(RATES_MHZ) * 1e6, max(RATES_MHZ) * 1e6
    points = []
    for band in range(8):
        for vctl in np.linspace(model_parameters.vctl_low_v, model_parameters.vctl_high_v, WINDOW_POINTS):
            rate = 1 / (2 * line.line_delay_s(band, vctl))
            if low * 0.999 <= rate <= high * 1.001:
                gain = line.loop_gain(band, vctl, 1 / rate)
                points.append((rate, band, float(vctl), sampled_bandwidth_hz(gain, rate)))
    if not points:
        raise ModelError("no band locks any rate of 300 to 600 MHz inside the vctl window")
    return points


def correction_points(model_parameters):
    """Correction bandwidth at the lowest, middle and highest vctl of each band's part of the window
    where the loop settles at a rate of 300 to 600 MHz."""
    low, high = min(RATES_MHZ) * 1e6, max(RATES_MHZ) * 1e6
    window = np.linspace(model_parameters.vctl_low_v, model_parameters.vctl_high_v, WINDOW_POINTS)
    measured = []
    for band in range(8):
        rates = [bandwidth.lock_rate_hz(model_parameters, band, vctl) for vctl in window]
        rates = [rate for rate in rates if low * 0.999 <= rate <= high * 1.001]
        for rate in sorted({rates[0], rates[len(rates) // 2], rates[-1]} if rates else ()):
            measured.append(bandwidth.measure_point(model_parameters, band, rate))
    if not measured:
        raise ModelError("no band settles at a rate of 300 to 600 MHz inside the vctl window")
    return measured


# cases

def case_list(model_parameters):
    line = Line(model_parameters)
    cases = []
    for rate in RATES_MHZ:
        for mode, limit in (("preset", PRESET_LIMIT), ("search", SEARCH_LIMIT)):
            cases.append({"name": f"{mode}_{rate}", "group": mode, "key": f"{rate}", "mode": mode,
                          "fref_mhz": rate, "limit": limit, "expect": "lock"})
    for rate in (RATES_MHZ[0], RATES_MHZ[-1]):
        for scale in LINE_SCALES:
            for mode, limit in (("preset", PRESET_LIMIT), ("search", SEARCH_LIMIT)):
                cases.append({"name": f"{mode}_{rate}_line{scale:.2f}", "group": mode, "key": f"{rate}_{scale}",
                              "mode": mode, "fref_mhz": rate, "line_scale": scale, "limit": limit,
                              "expect": "lock"})
        for state in ("up", "down"):
            cases.append({"name": f"preset_{rate}_detector_{state}", "group": "preset", "mode": "preset",
                          "fref_mhz": rate, "detector_state": state, "limit": PRESET_LIMIT, "expect": "lock"})
    for rate in OUTSIDE_MHZ:
        for mode in ("preset", "search"):
            cases.append({"name": f"{mode}_{rate}_outside", "group": "outside", "mode": mode, "fref_mhz": rate,
                          "limit": RANGE_LIMIT, "expect": "cal_fail"})

    # Zero thresholds preset band 0 and full ones band 7. At 600 MHz band 0 can settle at one and a
    # half periods. The false lock restarts calibration as a band search, so the case must end in a
    # held lock at half a period, and a lock flagged anywhere else counts in false_locks.
    cases.append({"name": "harmonic_start_600", "group": "start", "mode": "preset", "fref_mhz": 600,
                  "thresholds": [0] * 7, "limit": HARMONIC_LIMIT, "expect": "lock"})
    cases.append({"name": "stuck_start_slow_450", "group": "start", "mode": "preset", "fref_mhz": 450,
                  "thresholds": [0] * 7, "limit": START_LIMIT, "expect": "lock"})
    cases.append({"name": "stuck_start_fast_300", "group": "start", "mode": "preset", "fref_mhz": 300,
                  "thresholds": [0xFFFF] * 7, "limit": START_LIMIT, "expect": "lock"})

    # a preset two bands from the bottom at 600 MHz steps down to band 0 first, with a line that
    # may be too slow to show the samplers a pattern
    cases.append({"name": "slow_start_600", "group": "start", "mode": "preset", "fref_mhz": 600,
                  "thresholds": [0xFFFF] * 2 + [0] * 5, "limit": HARMONIC_LIMIT, "expect": "lock"})

    # the band cannot reach the rate inside the window, by the residual error at its end
    for error_ps in RESIDUAL_ERRORS_PS:
        for end, vctl, sign in (("high", model_parameters.vctl_high_v, 1), ("low", model_parameters.vctl_low_v, -1)):
            period = 2 * (line.line_delay_s(RESIDUAL_BAND, vctl) - sign * error_ps * 1e-12)
            cases.append({"name": f"residual_{error_ps}ps_{end}", "group": "residual", "mode": "fixed",
                          "band": RESIDUAL_BAND, "fref_mhz": round(1e-6 / period, 3), "start_vctl": vctl,
                          "limit": RESIDUAL_LIMIT, "expect": "lock"})
    return cases


def run_cases(cases, folder, parameter_file):
    """Two cocotb runs, each on its own share of the cases and its own build."""
    shares = [cases[index::PARALLEL_RUNS] for index in range(PARALLEL_RUNS)]

    def one(index):
        work = folder / f"cocotb{index}"
        work.mkdir(parents=True, exist_ok=True)
        case_file = work / "cases.json"
        case_file.write_text(json.dumps(shares[index], indent=1))
        results = runner.run(CASE_MODULE, work, environment={
            "MODEL_PARAMETERS": str(parameter_file), "MODEL_CASES": str(case_file)})
        return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        found = [row for rows in pool.map(one, range(PARALLEL_RUNS)) for row in rows]
    by_name = {row["name"]: row for row in found}
    missing = [case["name"] for case in cases if case["name"] not in by_name]
    if missing:
        raise runner.RunError(f"no result for {', '.join(missing)}")
    return by_name


def judge(cases, results):
    """The bench figures from the case results. A case that did not lock counts its whole run."""
    figures = {"preset": 0, "search": 0}
    bands = {"preset": {}, "search": {}}
    false_locks = range_misses = start_failures = 0
    lines = []
    for case in cases:
        result = results[case["name"]]
        failed = "error" in result
        if case["expect"] == "lock":
            cycles = result.get("lock_cycles")
            if failed or cycles is None:
                cycles = case["limit"]
            if case["group"] in figures:
                figures[case["group"]] = max(figures[case["group"]], cycles)
                if "key" in case and not failed and result.get("lock_cycles") is not None:
                    bands[case["group"]][case["key"]] = result["band"]
                if result.get("cal_fail"):
                    range_misses += 1
            if case["group"] == "start" and (failed or result.get("lock_cycles") is None):
                start_failures += 1
        elif failed or not result.get("cal_fail"):
            range_misses += 1
        false_locks += int(bool(result.get("false_lock")))
        state = result.get("error") or (f"lock after {result.get('lock_cycles')} cycles, band {result.get('band')}"
                                        if result.get("lock_cycles") is not None else
                                        f"no held lock in {result.get('cycles')} cycles, band {result.get('band')}")
        lines.append(f"case {case['name']} at {case['fref_mhz']} MHz: {state}; cal_fail {result.get('cal_fail')}, "
                     f"false lock {result.get('false_lock')}, restarts {result.get('restarts')}"
                     + (f" ({result['detail']})" if result.get("detail") else ""))

    # a rate at which either calibration did not lock counts as the whole band range
    band_error = 0
    keys = {case["key"] for case in cases if "key" in case}
    for key in keys:
        if key in bands["preset"] and key in bands["search"]:
            band_error = max(band_error, abs(bands["preset"][key] - bands["search"][key]))
        else:
            band_error = max(band_error, 8)
    return {"preset_lock_cycles": figures["preset"], "search_lock_cycles": figures["search"],
            "preset_band_error": band_error, "false_locks": false_locks, "range_misses": range_misses,
            "start_failures": start_failures}, lines


def main():
    folder = spice.work_folder()
    model_parameters = model_decks.measure(folder / "blocks")
    parameter_file = folder / "parameters.json"
    model_parameters.to_json(parameter_file)
    print("block parameters at this corner (schematic, ngspice):")
    print("\n".join(parameters.report_lines(model_parameters)))

    # the loop bench's model step and the noise bench run on the kept parameters of the corner
    corner = os.environ.get("SIGNOFF_CORNER", "")
    change, name = corners.drift(model_parameters, corners.load_at(corner, model_parameters.vdd_v))
    print(f"kept parameters of the {corner} corner: largest change {100 * change:.3f} % ({name})"
          + ("" if change <= corners.DRIFT_LIMIT else "; make model-corners writes them again"))

    # the bandwidth runs and the two cocotb runs of the cases need only the parameters, so they run side by side
    cases = case_list(model_parameters)
    slopes = slope_points(model_parameters)
    with ThreadPoolExecutor(max_workers=1) as pool:
        corrections = pool.submit(correction_points, model_parameters)
        results = run_cases(cases, folder, parameter_file)
        measured = corrections.result()

    print("loop bandwidth (model): the corner of the line-delay disturbance to the stage-4 error, and the step figure:")
    print("\n".join(bandwidth.point_line(point) for point in measured))
    worst = bandwidth.worst_point(measured)
    steepest = max(slopes, key=lambda point: point[3])
    print(bandwidth.agreement_line(worst))
    print(f"table-slope bandwidth: highest {steepest[3] / 1e6:.2f} MHz at {steepest[0] / 1e6:.0f} MHz, "
          f"band {steepest[1]}, vctl {steepest[2]:.3f} V")

    figures, lines = judge(cases, results)
    print("\n".join(lines))

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"bandwidth_mhz = {worst.worst_hz / 1e6:.4f}")
    print(f"bandwidth_step_mhz = {worst.step_hz / 1e6:.4f}")
    print(f"bandwidth_slope_mhz = {steepest[3] / 1e6:.4f}")
    print(f"bandwidth_band = {worst.band}")
    print(f"bandwidth_vctl_v = {worst.vctl_v:.4f}")
    print(f"bandwidth_fref_mhz = {worst.reference_hz / 1e6:.3f}")
    print(f"bandwidth_lowest_mhz = {bandwidth.lowest_hz(measured) / 1e6:.4f}")
    print(f"corner_data_drift_pct = {100 * change:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
