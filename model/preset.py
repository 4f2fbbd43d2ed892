import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from model import fit
from model.measure import parse_delay_table

LINE_STAGES = 4
BAND_COUNT = 8
RING_BAND = 4
RATIO_FRACTION_BITS = 12
COUNT_LIMIT = 1 << 16
GENERATOR = "model/preset.py"


class PresetError(ValueError):
    pass


@dataclass(frozen=True)
class PresetTable:
    thresholds: tuple
    lowest: float
    highest: float


# ring ratio

def ring_period_ps(ring_stage_delay_ps, selector_delay_ps):
    return 2 * (LINE_STAGES * ring_stage_delay_ps + selector_delay_ps)


def lock_ratio(stage_delay_ps, ring_stage_delay_ps, selector_delay_ps):
    """f_ring / f_ref for the reference period T = 8 t_d that a band locks to."""
    reference_period_ps = 2 * LINE_STAGES * np.asarray(stage_delay_ps, dtype=float)
    return reference_period_ps / ring_period_ps(ring_stage_delay_ps, selector_delay_ps)


def _check_delays(band_delays_ps, selector_delay_ps):
    delays = np.asarray(band_delays_ps, dtype=float)
    if delays.shape != (BAND_COUNT,):
        raise PresetError(f"expected {BAND_COUNT} band delays, got shape {delays.shape}")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise PresetError("band delays must be positive and finite")
    steps = np.diff(delays)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise PresetError("band delays must change monotonically with the band")
    if not np.isfinite(selector_delay_ps) or selector_delay_ps < 0:
        raise PresetError("selector delay must be finite and not negative")
    return delays


# table

def build_table(band_delays_ps, selector_delay_ps, lock_range_ps=None):
    """Thresholds between adjacent band centres, and the ratios beyond which no band locks.

    lock_range_ps gives the longest and shortest stage delay that the end bands reach over
    vctl. Without it each end band is taken as wide as its neighbour.
    """
    delays = _check_delays(band_delays_ps, selector_delay_ps)
    ring_delay = delays[RING_BAND]
    centres = lock_ratio(delays, ring_delay, selector_delay_ps)

    # the geometric mean of two lock frequencies is the geometric mean of their ratios
    thresholds = np.sqrt(centres[:-1] * centres[1:])

    if lock_range_ps is None:
        ends = np.array([centres[0] ** 2 / thresholds[0], centres[-1] ** 2 / thresholds[-1]])
    else:
        ends = lock_ratio(lock_range_ps, ring_delay, selector_delay_ps)
    if not (ends.min() < thresholds.min() and ends.max() > thresholds.max()):
        raise PresetError("lock range ends fall inside the band thresholds")

    return PresetTable(tuple(float(value) for value in thresholds),
                       lowest=float(ends.min()), highest=float(ends.max()))


def band_for_ratio(ratio, table):
    """Band for a measured ratio and a flag set when the ratio lies beyond the table.

    A ratio equal to a threshold selects the lower of the two bands.
    """
    if not np.isfinite(ratio) or ratio <= 0:
        raise PresetError(f"ratio must be positive and finite, got {ratio}")
    thresholds = np.asarray(table.thresholds)
    if thresholds[0] > thresholds[-1]:
        band = int(np.sum(ratio < thresholds))
    else:
        band = int(np.sum(ratio > thresholds))
    beyond = not (table.lowest <= ratio <= table.highest)
    return band, beyond


# delays from the band table

def fitted_band_delays_ps(stage_fit, band_currents_ua, swing_v):
    """Stage delay of each band at vmid from the fitted equation (15), given its tail current there.

    A load-half fit gives each band the delay of the half it runs on.
    """
    currents = np.asarray(band_currents_ua, dtype=float)
    if currents.shape != (BAND_COUNT,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise PresetError(f"expected {BAND_COUNT} positive band currents, got {band_currents_ua!r}")
    swings = np.full(BAND_COUNT, swing_v)
    if isinstance(stage_fit, fit.LoadHalfFit):
        return fit.fitted_band_delay_ps(stage_fit, np.arange(BAND_COUNT), currents, swings)
    return fit.fitted_delay_ps(stage_fit, currents, swings)


def read_band_currents(text):
    """Lines 'current band=B vctl=V current_ua=I' at vmid, one for each band."""
    found = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        match = re.fullmatch(r"current band=(\d+) current_ua=([-+.\deE]+)", line)
        if match is None or int(match.group(1)) in found:
            raise PresetError(f"line {number}: unexpected {line!r}")
        found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(range(BAND_COUNT)):
        raise PresetError(f"expected one current for each of bands 0 to {BAND_COUNT - 1}")
    return [found[band] for band in range(BAND_COUNT)]


def end_band_reach_ps(points, band_count=BAND_COUNT):
    """Longest delay of the slow end band and shortest delay of the fast end band.

    The dline bench sweeps vctl over the monitor window alone, so its points give the reach
    inside the window.
    """
    points = np.asarray(points, dtype=float)
    first = points[points[:, 0] == 0, 2]
    last = points[points[:, 0] == band_count - 1, 2]
    if first.mean() > last.mean():
        return first.max(), last.min()
    return last.max(), first.min()


# include file

def _count(ratio):
    count = int(round(ratio * (1 << RATIO_FRACTION_BITS)))
    if not 0 < count < COUNT_LIMIT:
        raise PresetError(f"ratio {ratio} does not fit a 16-bit count")
    return count


def header_text(table, source):
    lines = [
        f"// generated by {GENERATOR} from {source}, do not edit",
        "// ratio f_ring / f_ref in units of 2**-PRESET_RATIO_FRAC_BITS",
        "// PRESET_THRESHk lies between bands k-1 and k, and a ratio equal to it selects band k-1",
        f"localparam int PRESET_RATIO_FRAC_BITS = {RATIO_FRACTION_BITS};",
    ]
    for index, threshold in enumerate(table.thresholds, start=1):
        lines.append(f"localparam logic [15:0] PRESET_THRESH{index} = 16'd{_count(threshold)};")
    lines.append(f"localparam logic [15:0] PRESET_RATIO_LOWEST = 16'd{_count(table.lowest)};")
    lines.append(f"localparam logic [15:0] PRESET_RATIO_HIGHEST = 16'd{_count(table.highest)};")
    return "\n".join(lines) + "\n"


_LOCALPARAM = re.compile(r"localparam (?:int|logic \[15:0\]) (\w+) = (?:16'd)?(\d+);")
_NAMES = ([f"PRESET_THRESH{index}" for index in range(1, BAND_COUNT)]
          + ["PRESET_RATIO_LOWEST", "PRESET_RATIO_HIGHEST", "PRESET_RATIO_FRAC_BITS"])


def _read_values(text):
    lines = text.splitlines()
    if not lines or not lines[0].startswith(f"// generated by {GENERATOR} "):
        raise PresetError(f"first line does not name {GENERATOR} as the generator")

    values = {}
    for number, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        match = _LOCALPARAM.fullmatch(line)
        if match is None or match.group(1) not in _NAMES or match.group(1) in values:
            raise PresetError(f"line {number}: unexpected {line!r}")
        values[match.group(1)] = int(match.group(2))

    missing = [name for name in _NAMES if name not in values]
    if missing:
        raise PresetError(f"missing {', '.join(missing)}")
    return values


def read_table(text):
    values = _read_values(text)
    if values["PRESET_RATIO_FRAC_BITS"] != RATIO_FRACTION_BITS:
        raise PresetError(f"scaling is 2**{values['PRESET_RATIO_FRAC_BITS']}, "
                          f"expected 2**{RATIO_FRACTION_BITS}")
    if any(values[name] >= COUNT_LIMIT for name in _NAMES):
        raise PresetError("a count does not fit 16 bits")

    scale = float(1 << RATIO_FRACTION_BITS)
    thresholds = np.array([values[name] for name in _NAMES[:BAND_COUNT - 1]]) / scale
    steps = np.diff(thresholds)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise PresetError("thresholds are not monotonic")
    return PresetTable(tuple(float(value) for value in thresholds),
                       lowest=values["PRESET_RATIO_LOWEST"] / scale,
                       highest=values["PRESET_RATIO_HIGHEST"] / scale)


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the preset table from the stage fit of a dline run")
    parser.add_argument("folder", help="run folder of the dline bench at the typical corner")
    parser.add_argument("--output", required=True, help="include file to write")
    options = parser.parse_args(arguments)

    folder = options.folder.rstrip("/")
    with open(f"{folder}/stage_points.txt") as handle:
        stage_fit = fit.fit_load_halves(*fit.parse_stage_points(handle.read(), with_bands=True))
    with open(f"{folder}/band_currents.txt") as handle:
        currents = read_band_currents(handle.read())
    with open(f"{folder}/selector_share.txt") as handle:
        share, swing_v = (float(word) for word in handle.read().split())
    with open(f"{folder}/dline_points.txt") as handle:
        points = parse_delay_table(handle.read(), BAND_COUNT).points

    delays = fitted_band_delays_ps(stage_fit, currents, swing_v)
    table = build_table(delays, share * delays[RING_BAND], end_band_reach_ps(points))
    with open(options.output, "w") as handle:
        handle.write(header_text(table, "the stage fit of the dline bench at the typical corner"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
