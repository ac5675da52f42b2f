"""Figures of the gap bench: the receiver through a gap or weak spell of the carrier after release."""

import math

import numpy as np

from biax.measure import MeasureError, bit_figures, crossings, device_stress, release_time

# the transmitter supply counts as lowered below this fraction of its starting value
GAP_FRACTION = 0.9


def supply_gap(time, supply):
    """Start and end of the one dip of the transmitter supply."""
    level = GAP_FRACTION * float(supply[0])
    falls = crossings(time, supply, level, rising=False)
    rises = crossings(time, supply, level)
    if len(falls) != 1 or len(rises) != 1 or rises[0] <= falls[0]:
        raise MeasureError("the transmitter supply has no single gap")
    return float(falls[0]), float(rises[0])


def window(table, start, stop=math.inf):
    """The table's columns over start <= time <= stop."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return {name: column[inside] for name, column in table.items()}


def gap_figures(table, bits=None):
    """Rail while RAIL_OK is high, re-release after the return, bits after it, and the return's peak.

    return_excess_mv is how far the reservoir's peak after the return rises above the first
    start's, and zero where it stays below.
    """
    time = table["time"]
    rail = table["vrail"]
    rectified = table["vrect"]
    release = release_time(time, table["rail_ok"], rail)
    gap_start, gap_end = supply_gap(time, table["vtx"])
    if gap_start <= release:
        raise MeasureError("the gap starts before the first release")

    figures = {"release_ns": release * 1e9}
    high = (table["rail_ok"] > 0.5 * rail) & (time >= release)
    figures["gap_rail_min"] = float(np.min(rail[high]))
    figures["gap_rail_max"] = float(np.max(rail[high]))

    first_peak = float(np.max(rectified[time < gap_start]))
    return_peak = float(np.max(rectified[time >= gap_end]))
    figures["first_peak"] = first_peak
    figures["return_peak"] = return_peak
    figures["return_excess_mv"] = max(0.0, return_peak - first_peak) * 1e3
    figures["rect_stress_v"] = device_stress(window(table, gap_start))

    # the last rise of rail_ok that it holds to the end of the run
    difference = table["rail_ok"] - 0.5 * rail
    falls = crossings(time, difference, 0.0, rising=False)
    falls = falls[falls > gap_start]
    figures["rail_ok_dropped"] = int(len(falls) > 0)
    if difference[-1] <= 0:
        raise MeasureError("rail_ok is low at the end of the run", figures)
    if len(falls):
        rises = crossings(time, difference, 0.0)
        settled = float(rises[rises > falls[-1]][0])
    else:
        settled = release
    figures["rerelease_ns"] = max(0.0, settled - gap_end) * 1e9

    figures.update(bit_figures(table, max(settled, gap_end), figures, bits))
    return figures
