import numpy as np
import pytest

from biax import measure
from biax.measure import MeasureError
from biax.prbs import prbs7

STEP = 10e-12


def square(time, period, delay, high):
    phase = np.mod(time - delay, period) / period
    return np.where((time >= delay) & (phase < 0.5), high, 0.0)


def flop(time, data, edges, setup=0.0, clock_to_output=0.6e-9):
    """A flip-flop's output: data as it stood a setup time before each capturing edge,
    shown a clock-to-output delay after that edge."""
    output = np.zeros_like(time)
    for edge in edges:
        output[time >= edge + clock_to_output] = np.interp(edge - setup, time, data)
    return output


def stream_table(release=100e-9, end=400e-9, flips=(), rail_dips=(), clock_delay=3.4e-9, rect_dips=(),
                 rise_delay=0.3e-9, fall_delay=0.3e-9, setup=0.0):
    """A receiver that decides every transmitted bit, with a chosen release, rail and dout
    delay after each rising clock edge, and a capture flop on the rising edge."""
    time = np.arange(0, end, STEP)
    rail = np.full_like(time, 1.30)
    rail[time < 50e-9] = time[time < 50e-9] / 50e-9 * 1.30
    for when, depth in rail_dips:
        rail[np.abs(time - when) < 1e-9] = 1.30 - depth
    rail_ok = np.where(time >= release, rail, 0.0)
    clock = square(time, 4e-9, clock_delay, 1.30)
    bits = prbs7(int(end / 4e-9) + 2)
    dout = np.zeros_like(time)
    rising = np.arange(clock_delay, end, 4e-9)
    level = 0
    for edge in rising:
        index = int((edge - measure.SAMPLE_LAG_S) // 4e-9)
        value = bits[index] ^ (index in flips)
        if value != level:
            dout[time > edge + (rise_delay if value else fall_delay)] = value * 1.30
            level = value
    rectified = np.full_like(time, 1.80)
    rectified[np.abs(time - 20e-9) < 1e-9] = 1.93
    for when, depth in rect_dips:
        rectified[np.abs(time - when) < 1e-9] = 1.80 - depth
    carrier = 0.9 + 0.95 * np.sin(2 * np.pi * 1e9 * time)
    table = {"time": time, "vrail": rail, "rail_ok": rail_ok, "clk": clock, "dout": dout,
             "dout_captured": flop(time, dout, rising, setup), "vrect": rectified, "rxp": carrier,
             "rxn": 1.8 - carrier}
    table["ngate_p"] = 0.3 + 0.4 * (table["rxn"] - 0.9)
    table["ngate_n"] = 0.3 + 0.4 * (table["rxp"] - 0.9)
    table["pgate_p"] = 1.3 + 0.4 * (table["rxn"] - 0.9)
    table["pgate_n"] = 1.3 + 0.4 * (table["rxp"] - 0.9)
    for side in "pn":
        table[f"lower_drain_{side}"] = table[f"rx{side}"].copy()
        table[f"upper_drain_{side}"] = table[f"rx{side}"].copy()
        table[f"lower_source_{side}"] = np.zeros_like(time)
        table[f"upper_source_{side}"] = rectified.copy()
    table["vss_switch"] = np.zeros_like(time)
    table["vrect_switch"] = rectified.copy()
    return table


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75])


def test_clean_stream():
    figures = measure.stream_figures(stream_table())
    assert figures["release_ns"] == pytest.approx(100, abs=0.05)
    assert figures["bit_errors"] == 0
    assert figures["first_bit_ok"] == 1
    assert figures["bits"] == 73
    assert figures["rect_peak"] == pytest.approx(1.93)
    assert figures["rail_min"] == pytest.approx(1.30)


def test_release_is_not_doubled_or_halved():
    figures = measure.stream_figures(stream_table(release=180e-9))
    assert figures["release_ns"] == pytest.approx(180, abs=0.05)


def test_flipped_bits_are_counted():
    edges = np.arange(3.4e-9, 400e-9, 4e-9)
    first = int((edges[edges > 100e-9][0] - measure.SAMPLE_LAG_S) // 4e-9)
    figures = measure.stream_figures(stream_table(flips={first, first + 20, first + 21}))
    assert figures["bit_errors"] == 3
    assert figures["first_bit_ok"] == 0


def test_inverted_receiver_fails_every_bit():
    table = stream_table()
    table["dout"] = 1.30 - table["dout"]
    table["dout_captured"] = 1.30 - table["dout_captured"]
    figures = measure.stream_figures(table)
    assert figures["bit_errors"] == figures["bits"]
    assert figures["dout_bit_errors"] == figures["bits"]


def changes_after(release, end=400e-9, clock_delay=3.4e-9):
    """Decisions after release that differ from the decision before them."""
    bits = prbs7(int(end / 4e-9) + 2)
    edges = np.arange(clock_delay, end - 8e-9, 4e-9)
    indices = [int((edge - measure.SAMPLE_LAG_S) // 4e-9) for edge in edges[edges > release]]
    return sum(bits[index] != bits[index - 1] for index in indices)


def test_dout_late_for_the_flop_setup_is_counted_at_its_output():
    figures = measure.stream_figures(stream_table(fall_delay=3.7e-9, setup=0.5e-9))
    zeros_after_ones = changes_after(100e-9) // 2
    assert figures["bit_errors"] in (zeros_after_ones, zeros_after_ones + 1)
    assert figures["bit_errors"] > 10
    assert figures["dout_bit_errors"] == 0


def test_dout_past_the_capturing_edge_fails_both_readings():
    figures = measure.stream_figures(stream_table(rise_delay=4.3e-9, fall_delay=4.3e-9))
    changes = changes_after(100e-9)
    assert figures["bit_errors"] == changes
    assert figures["dout_bit_errors"] == changes


def test_captured_output_not_read_at_dout():
    table = stream_table()
    table["dout_captured"] = 1.30 - table["dout_captured"]
    figures = measure.stream_figures(table)
    assert figures["bit_errors"] == figures["bits"]
    assert figures["dout_bit_errors"] == 0


@pytest.mark.parametrize("rise, fall", [(1.1e-9, 1.7e-9), (1.7e-9, 1.1e-9)])
def test_dout_delays_from_the_rising_edge_in_either_order(rise, fall):
    figures = measure.stream_figures(stream_table(rise_delay=rise, fall_delay=fall))
    assert figures["dout_delay_min_ns"] == pytest.approx(1.1, abs=0.02)
    assert figures["dout_delay_max_ns"] == pytest.approx(1.7, abs=0.02)


def test_dout_change_at_release_is_not_a_delay():
    table = stream_table(rise_delay=0.9e-9, fall_delay=0.9e-9)
    time = table["time"]
    # dout held low until release, as the output gate holds it, rises with rail_ok
    table["dout"] = np.where(time < 100e-9 + 0.05e-9, 0.0, table["dout"])
    figures = measure.stream_figures(table)
    assert figures["dout_delay_min_ns"] == pytest.approx(0.9, abs=0.02)


def test_dout_that_never_changes_fails():
    table = stream_table()
    table["dout"] = np.full_like(table["time"], 1.30)
    with pytest.raises(MeasureError):
        measure.stream_figures(table)


def test_missing_captured_output_fails():
    table = stream_table()
    del table["dout_captured"]
    with pytest.raises(MeasureError):
        measure.stream_figures(table)


def test_rail_extremes_in_either_order():
    early_low = measure.stream_figures(stream_table(rail_dips=[(150e-9, 0.09), (300e-9, 0.04)]))
    late_low = measure.stream_figures(stream_table(rail_dips=[(150e-9, 0.04), (300e-9, 0.09)]))
    assert early_low["rail_min"] == pytest.approx(1.21)
    assert late_low["rail_min"] == pytest.approx(1.21)


def test_dip_before_release_is_outside_the_window():
    figures = measure.stream_figures(stream_table(rail_dips=[(80e-9, 0.2)]))
    assert figures["rail_min"] == pytest.approx(1.30)


def test_no_release_gives_no_bit_figures():
    table = stream_table()
    table["rail_ok"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError) as caught:
        measure.stream_figures(table)
    assert set(caught.value.figures) == {"rect_peak", "rect_stress_v"}


def test_no_clock_gives_no_decision():
    table = stream_table()
    table["clk"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        measure.stream_figures(table)


PATTERN = [1, 1, 0, 0, 0, 1, 0, 1]


def word(value):
    return [(value >> (7 - position)) & 1 for position in range(8)]


def scan_table(errors, checks, release=40e-9, scan_start_edge=120, launch=2.5e-9, pattern=PATTERN, chain=None):
    """A test-mode run whose chain holds the two counts when scan_en rises and returns
    the pattern driven on scan_in behind them, or shifts out `chain` instead when given.

    Each bit leaves the chain a launch delay after a falling edge, longer than half
    a period, as behind the slow corner's clock tree, so a read on the rising edge
    would take the bit before.
    """
    end = (scan_start_edge + 28) * 4e-9
    time = np.arange(0, end, STEP)
    delay = 1.0e-9
    clock = square(time, 4e-9, delay, 1.5)
    scan_start = delay + scan_start_edge * 4e-9 - 1e-9
    scan_enable = np.where(time >= scan_start, 1.5, 0.0)
    scan_in = np.zeros_like(time)
    for position, level in enumerate(pattern):
        scan_in[time >= scan_start + position * 4e-9] = level * 1.5
    scan_in[time >= scan_start + len(pattern) * 4e-9] = 0.0
    if chain is None:
        chain = word(errors) + word(checks) + list(pattern)
    scan_out = np.zeros_like(time)
    for position, level in enumerate(chain):
        begin = scan_start + 3e-9 + (position - 1) * 4e-9 + launch if position else 0.0
        scan_out[time >= begin] = level * 1.5
    return {"time": time, "vrail": np.full_like(time, 1.5), "clk": clock,
            "rail_ok": np.where(time >= release, 1.5, 0.0),
            "scan_en": scan_enable, "scan_in": scan_in, "scan_out": scan_out}


def test_scan_known_answer():
    figures = measure.testmode_figures(scan_table(5, 147))
    assert figures == {"release_ns": pytest.approx(40, abs=0.05), "pattern_errors": 0, "bit_errors": 5, "bits": 147}


@pytest.mark.parametrize("errors, checks", [(0, 0), (1, 128), (3, 200), (200, 3), (255, 255)])
def test_scan_counts_most_significant_first_in_their_order(errors, checks):
    figures = measure.testmode_figures(scan_table(errors, checks))
    assert (figures["bit_errors"], figures["bits"]) == (errors, checks)


def failed(table):
    with pytest.raises(MeasureError) as caught:
        measure.testmode_figures(table)
    assert "bit_errors" not in caught.value.figures
    assert "bits" not in caught.value.figures
    return caught.value


@pytest.mark.parametrize("name, chain", [
    ("never released", [0] * 24),
    ("pattern lost", word(0) + word(140) + [0] * 8),
    ("one stage short", word(0) + word(140)[1:] + PATTERN + [0]),
    ("one stage long", [0] + word(0) + word(140) + PATTERN[:7]),
    ("scan_in straight through", PATTERN + [0] * 16),
])
def test_pattern_not_back_fails(name, chain):
    error = failed(scan_table(0, 0, chain=chain))
    assert error.figures["pattern_errors"] > 0, name
    assert error.figures["release_ns"] == pytest.approx(40, abs=0.05)


def test_swapped_bit_order_fails():
    chain = word(3)[::-1] + word(140)[::-1] + PATTERN[::-1]
    failed(scan_table(0, 0, chain=chain))


@pytest.mark.parametrize("pattern", [[0] * 8, [1] * 8, [1, 0, 1, 0, 0, 1, 0, 1]])
def test_pattern_that_cannot_show_a_shift_fails(pattern):
    failed(scan_table(0, 140, pattern=pattern))


@pytest.mark.parametrize("name", ["scan_in", "scan_out", "scan_en", "rail_ok"])
def test_missing_input_fails(name):
    table = scan_table(0, 140)
    del table[name]
    failed(table)


def test_scan_cut_short_fails():
    table = scan_table(0, 140)
    keep = table["time"] < table["time"][-1] - 30e-9
    failed({name: values[keep] for name, values in table.items()})


def test_scan_never_enabled_fails():
    table = scan_table(0, 140)
    table["scan_en"] = np.zeros_like(table["time"])
    failed(table)


def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path / "a.dat", " time a\n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = measure.read_table(path, ("a",))
    assert table["a"] == pytest.approx([1, 2, 3])
    assert table["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("text", [
    "",
    " time a\n 0 1\n 1e-9 x\n 2e-9 3\n",
    " time a\n 0 1\n 1e-9\n 2e-9 3\n",
    " time a\n 0 1\n 2e-9 2\n 1e-9 3\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "a.dat", text))


def test_missing_column_and_file_fail(tmp_path):
    path = write(tmp_path / "a.dat", " time a\n 0 1\n 1e-9 2\n 2e-9 3\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ("b",))
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.dat")


def test_stress_is_the_largest_terminal_pair():
    figures = measure.stream_figures(stream_table())
    # pmos source at the 1.93 V reservoir spike while its drain sits 0.05 V below vss
    assert figures["rect_stress_v"] == pytest.approx(1.93 + 0.05, abs=0.01)


@pytest.mark.parametrize("device", ["ngate_p", "pgate_n"])
def test_stress_spike_found_on_either_device(device):
    table = stream_table()
    spike = np.abs(table["time"] - 300e-9) < 20e-12
    table[device] = np.where(spike, -1.5 if device == "ngate_p" else 3.5, table[device])
    stress = measure.stream_figures(table)["rect_stress_v"]
    expected = 1.5 + table["rxp"][spike].max() if device == "ngate_p" else 3.5 - table["rxn"][spike].min()
    assert stress == pytest.approx(expected, abs=0.01)


def test_reservoir_minimum_in_either_order_and_after_release():
    early_low = measure.stream_figures(stream_table(rect_dips=[(150e-9, 0.30), (300e-9, 0.10)]))
    late_low = measure.stream_figures(stream_table(rect_dips=[(150e-9, 0.10), (300e-9, 0.30)]))
    before = measure.stream_figures(stream_table(rect_dips=[(60e-9, 0.70), (200e-9, 0.20)]))
    assert early_low["vrect_min"] == pytest.approx(1.50)
    assert late_low["vrect_min"] == pytest.approx(1.50)
    assert before["vrect_min"] == pytest.approx(1.60)


def test_stress_is_read_inside_the_resistors():
    table = stream_table()
    before = measure.device_stress(table)
    table["rxp"] = table["rxp"] + 5.0
    assert measure.device_stress(table) == pytest.approx(before)
    # at 250.75 ns rxn is at its 1.85 V top
    spike = np.abs(table["time"] - 250.75e-9) < 20e-12
    table["lower_source_n"] = np.where(spike, -0.4, table["lower_source_n"])
    expected = 0.4 + table["lower_drain_n"][spike].max()
    assert measure.device_stress(table) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second", [(2.3, 2.1), (2.1, 2.3)])
def test_stress_worst_of_two_spikes_and_its_window(first, second):
    table = stream_table()
    # rxp is at its -0.05 V bottom at 150.75 ns and rxn at 300.25 ns
    for when, size, column in ((150.75e-9, first, "upper_source_p"), (300.25e-9, second, "upper_source_n")):
        table[column] = np.where(np.abs(table["time"] - when) < 20e-12, size, table[column])
    assert measure.device_stress(table) == pytest.approx(max(first, second) + 0.05, abs=0.005)
    late = table["time"] >= 200e-9
    windowed = measure.device_stress({name: column[late] for name, column in table.items()})
    assert windowed == pytest.approx(second + 0.05, abs=0.005)


@pytest.mark.parametrize("column", ["lower_source_p", "vrect_switch", "pgate_n"])
def test_stress_without_a_terminal_fails(column):
    table = stream_table()
    del table[column]
    with pytest.raises(MeasureError):
        measure.device_stress(table)


def test_stress_of_an_empty_window_fails():
    table = stream_table()
    with pytest.raises(MeasureError):
        measure.device_stress({name: column[:0] for name, column in table.items()})
