"""Figures of the whole-receiver benches, from the waveforms that ngspice writes with wrdata."""

import math

import numpy as np

from biax.prbs import prbs7

BIT_S = 4e-9

# an edge up to this far into the next bit period still samples the last carrier
# cycle of the bit before, because the link delays the carrier by a fraction of a cycle
SAMPLE_LAG_S = 1e-9

# the scan chain holds the error count and then the count of checks made, each
# most significant bit first, and the pattern shifted in on scan_in follows them
COUNT_BITS = 8
PATTERN_BITS = 8
SCAN_NETS = ("vrail", "rail_ok", "clk", "scan_en", "scan_in", "scan_out")


class MeasureError(Exception):
    """A figure that could not be found; `figures` holds those measured before it."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = dict(figures or {})


def read_table(path, needed=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns {names}")
    table = {name: rows[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table[names[0]]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    table["time"] = table[names[0]]
    return table


def crossings(time, signal, level, rising=True):
    """Interpolated times at which signal passes level in the given direction."""
    above = signal > level
    if rising:
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[starts], signal[starts + 1]
    t0, t1 = time[starts], time[starts + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def high(time, signal, rail, when):
    """Whether a logic signal on the rail reads 1 at `when`: above half the rail there."""
    return int(value_at(time, signal, when) > 0.5 * value_at(time, rail, when))


def release_time(time, rail_ok, rail, rail_floor=1.0):
    """First rise of rail_ok through half the rail, once the rail is above rail_floor."""
    difference = rail_ok - 0.5 * rail
    for when in crossings(time, difference, 0.0):
        if value_at(time, rail, when) >= rail_floor:
            return float(when)
    raise MeasureError("rail_ok never rises with the rail up")


def clock_edges(time, clock):
    level = 0.5 * float(np.max(clock))
    if level <= 0.1:
        raise MeasureError("the clock never rises")
    return crossings(time, clock, level), crossings(time, clock, level, rising=False)


def decisions(time, clock, dout, captured, rail, after):
    """Each rising clock edge after `after`, with its decision as the capture flop took it on
    the next rising edge, read at the flop's output on the rising edge after that, and dout's
    own level at the capturing edge."""
    rising, _ = clock_edges(time, clock)
    rising = rising[rising > after]
    result = []
    for edge, capture, read in zip(rising, rising[1:], rising[2:]):
        result.append((float(edge), high(time, captured, rail, read), high(time, dout, rail, capture)))
    return result


def dout_delays(time, clock, dout, rail, after):
    """Earliest and latest crossing of half the rail by dout after a rising clock edge, over the
    periods that follow the first whole period after `after`, so that the change which
    rail_ok itself makes at release is left out."""
    rising, _ = clock_edges(time, clock)
    rising = rising[rising > after][1:]
    level = dout - 0.5 * rail
    changes = np.sort(np.concatenate([crossings(time, level, 0.0), crossings(time, level, 0.0, rising=False)]))
    delays = []
    for edge, following in zip(rising[:-1], rising[1:]):
        inside = changes[(changes > edge) & (changes <= following)]
        delays.extend(inside - edge)
    if not delays:
        raise MeasureError("dout never changes after release")
    return min(delays), max(delays)


# terminals of each rectifier switch inside its contact and strap resistance: drain, gate,
# source and bulk, as the stream's columns name them
RECTIFIER_DEVICES = {
    "lower_p": ("lower_drain_p", "ngate_p", "lower_source_p", "vss_switch"),
    "lower_n": ("lower_drain_n", "ngate_n", "lower_source_n", "vss_switch"),
    "upper_p": ("upper_drain_p", "pgate_p", "upper_source_p", "vrect_switch"),
    "upper_n": ("upper_drain_n", "pgate_n", "upper_source_n", "vrect_switch"),
}


def device_stress(table):
    """Largest voltage between any two terminals of any rectifier switch over the table."""
    missing = sorted({name for terminals in RECTIFIER_DEVICES.values() for name in terminals} - set(table))
    if missing:
        raise MeasureError(f"no rectifier terminal {', '.join(missing)}")
    if not len(table["time"]):
        raise MeasureError("no sample to take the rectifier stress from")
    worst = 0.0
    for terminals in RECTIFIER_DEVICES.values():
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                difference = table[terminals[first]] - table[terminals[second]]
                worst = max(worst, float(np.max(np.abs(difference))))
    return worst


def stream_figures(table, bits=None):
    """Rail window, rectifier peak, release and bit errors of one stream run."""
    time = table["time"]
    rail = table["vrail"]
    rectified = table["vrect"]
    figures = {"rect_peak": float(np.max(rectified)), "rect_stress_v": device_stress(table)}
    try:
        release = release_time(time, table["rail_ok"], rail)
    except MeasureError as error:
        raise MeasureError(str(error), figures) from error
    window = time >= release
    figures["release_ns"] = release * 1e9
    figures["rail_min"] = float(np.min(rail[window]))
    figures["rail_max"] = float(np.max(rail[window]))
    figures["vrect_min"] = float(np.min(rectified[window]))
    figures["vrect_avg"] = float(np.trapezoid(rectified[window], time[window]) / (time[-1] - release))

    figures.update(bit_figures(table, release, figures, bits))
    earliest, latest = dout_delays(time, table["clk"], table["dout"], rail, release)
    figures["dout_delay_min_ns"] = earliest * 1e9
    figures["dout_delay_max_ns"] = latest * 1e9
    return figures


def bit_figures(table, after, figures, bits=None):
    """Decisions from the first rising clock edge after `after`, compared with the sent bits,
    as the capture flop holds them and, in dout_bit_errors, as dout reads at the capturing edge."""
    time = table["time"]
    missing = [name for name in ("clk", "dout", "dout_captured", "vrail") if name not in table]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} to read the decisions from", figures)
    made = decisions(time, table["clk"], table["dout"], table["dout_captured"], table["vrail"], after)
    if not made:
        raise MeasureError("no decision after release", figures)
    if bits is None:
        bits = prbs7(int(math.ceil(time[-1] / BIT_S)) + 1)
    sent = [bits[int((edge - SAMPLE_LAG_S) // BIT_S)] for edge, _, _ in made]
    errors = [held != bit for (_, held, _), bit in zip(made, sent)]
    at_edge = [level != bit for (_, _, level), bit in zip(made, sent)]
    return {"bits": len(made), "bit_errors": int(sum(errors)), "first_bit_ok": int(not errors[0]),
            "dout_bit_errors": int(sum(at_edge))}


def scan_levels(time, clock, scan_enable, rail, signals, count):
    """Levels of each signal at the first `count` falling edges after scan_en rises.

    The chain shifts on the falling edge and takes scan_in there, and the tester
    strobes scan_out at the next falling edge, just before the shift that follows.
    """
    starts = crossings(time, scan_enable, 0.5 * float(np.max(scan_enable)))
    if not len(starts):
        raise MeasureError("scan_en never rises")
    _, falling = clock_edges(time, clock)
    samples = falling[falling > starts[0]][:count]
    if len(samples) < count:
        raise MeasureError("the run ends before the chain is shifted out")
    return [[high(time, signal, rail, when) for when in samples]
            for signal in signals]


def binary(levels):
    value = 0
    for level in levels:
        value = 2 * value + level
    return value


def testmode_figures(table):
    """Release, and the error and check counts read on the scan pins behind which the
    pattern shifted in on scan_in must come back; without the pattern no count stands."""
    missing = [name for name in SCAN_NETS if name not in table]
    if missing:
        raise MeasureError(f"the run lacks {', '.join(missing)}")
    time = table["time"]
    rail = table["vrail"]
    figures = {"release_ns": release_time(time, table["rail_ok"], rail) * 1e9}
    try:
        read, driven = scan_levels(time, table["clk"], table["scan_en"], rail,
                                   (table["scan_out"], table["scan_in"]), 2 * COUNT_BITS + PATTERN_BITS)
    except MeasureError as error:
        raise MeasureError(str(error), figures) from error

    # a pattern of one level cannot tell a shifting chain from a stuck one, nor a
    # palindrome the bit order
    pattern = driven[:PATTERN_BITS]
    if len(set(pattern)) < 2 or pattern == pattern[::-1]:
        raise MeasureError(f"scan_in drives {pattern}, which cannot show the chain shifting", figures)
    returned = read[2 * COUNT_BITS:]
    figures["pattern_errors"] = sum(int(back != sent) for back, sent in zip(returned, pattern))
    if figures["pattern_errors"]:
        raise MeasureError(f"the pattern {pattern} shifted in on scan_in came back as {returned}", figures)

    figures["bit_errors"] = binary(read[:COUNT_BITS])
    figures["bits"] = binary(read[COUNT_BITS:2 * COUNT_BITS])
    return figures
