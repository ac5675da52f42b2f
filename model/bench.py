"""python3 -m model bench: fits the link model from block runs at the corner and prints its figures."""

import math
import sys
import time as clock

import numpy as np

from biax import measure as biax_measure
from biax.measure import read_table
from biax.prbs import prbs7
from model import ber, link, measure, noise, supply
from model.corner import CornerError, from_environment
from model.spice import Runner, SimulationError, stream_conditions

# streams and sampling; the 127-bit stream's phase and length are the stream bench's own
LONG_BITS = 10_000
ENVELOPE_STEP_S = 50e-12
LONG_STEP_S = 100e-12
SINK_A = 0.5e-3

# the specification's offset sigma, not the offset bench's result
OFFSET_SIGMA_V = 8e-3

# block runs
LINK_WINDOW_S = (30e-9, 60e-9)
START_LEVEL = 1.2
CLAMP_STEP_A = 3e-3
POR_START_S = 20e-9
POR_SLOPE_SHARES = (1.0, 0.5, 0.25)
HEAVY_A = 0.3e-3
REGULATOR_HOLD_S = 300e-9
REGULATOR_PLAY_S = 500e-9
KERNEL_S = 40e-9
KERNEL_STEP_S = 0.5e-9

# settled parts of the runs
SETTLED_FROM_S = 600e-9
CHECK_LEAD_S = 40e-9
LONG_SETTLED_S = 1e-6


def reservoir_geometry(netlist_text):
    """Width and length of the reservoir, the MIM capacitor from vrect to vss in the rectifier."""
    for line in noise.subcircuit(netlist_text, "rectifier"):
        words = line.split()
        if words[0][0].lower() == "x" and "cap_mim" in line and sorted(words[1:3]) == ["vrect", "vss"]:
            sizes = dict(word.split("=", 1) for word in words[3:] if "=" in word)
            multiple = float(sizes.get("m", 1))
            if multiple != 1:
                raise measure.MeasureError("the reservoir is drawn with m, which the model does not copy")
            return sizes["w"], sizes["l"]
    raise measure.MeasureError("no reservoir capacitor in the rectifier")


def pwl_pairs(levels, values):
    """Points of a B-source pwl, held flat beyond both ends."""
    levels, values = list(levels), list(values)
    if levels[0] > 0:
        levels, values = [0.0] + levels, [values[0]] + values
    if levels[-1] < 10:
        levels, values = levels + [10.0], values + [values[-1]]
    return ", ".join(f"{v:.4f}, {i:.6e}" for v, i in zip(levels, values))


def pwl_text(time, values, per_line=8):
    pairs = [f"{t * 1e9:.4f}n {v:.5f}" for t, v in zip(time, values)]
    return "\n".join("+ " + " ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line))


def thinned(time, values, tolerance=2e-3):
    """Samples of a waveform that keep it within tolerance between kept points."""
    keep = [0]
    for index in range(1, len(time) - 1):
        last = keep[-1]
        guess = values[last] + (values[index + 1] - values[last]) * (
            (time[index] - time[last]) / (time[index + 1] - time[last]))
        if abs(guess - values[index]) > tolerance or time[index + 1] - time[last] > 5e-9:
            keep.append(index)
    keep.append(len(time) - 1)
    return time[keep], values[keep]


def por_fields(slopes):
    """Ramps of the reset deck, each from 1.0 V at POR_START_S to 1.35 V at its slope."""
    ramps, saves, measures, columns = [], [], [], []
    for index, slope in enumerate(slopes):
        end = POR_START_S + 0.35 / slope
        ramps += [f"vramp{index} ramp{index} 0 pwl(0 0 {POR_START_S * 1e9:g}n 1.0 {end * 1e9:.3f}n 1.35)",
                  f"xpor{index} ramp{index} ramp{index} vref 0 ramp{index} ok{index} up{index} rearm{index} por",
                  f"c3por{index} ok{index} 0 15f"]
        saves += [f"ramp{index}", f"ok{index}", f"xpor{index}.tripped"]
        measures += [f"let tripped{index} = v(xpor{index}.tripped)"]
        columns += [f"ramp{index}", f"ok{index}", f"tripped{index}"]
    stop = POR_START_S + 0.35 / min(slopes) + 40e-9
    return {"ramps": "\n".join(ramps), "saves": " ".join(saves), "measures": "\n".join(measures),
            "columns": " ".join(columns), "stop": f"{stop * 1e9:.2f}"}


def main(argv):
    if argv != ["bench"]:
        print("usage: python3 -m model bench", file=sys.stderr)
        return 2
    try:
        figures = bench()
    except (CornerError, SimulationError, measure.MeasureError, biax_measure.MeasureError,
            ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    undefined = [name for name, value in figures.items() if not math.isfinite(value)]
    if undefined:
        print(f"model: no finite value for {', '.join(undefined)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench():
    started = clock.monotonic()
    corner = from_environment()
    runner = Runner(corner.folder, corner.header, corner.netlist)
    netlist_text = corner.netlist.read_text()
    clock_phase, stream_stop = stream_conditions()
    figures = {}

    # amplifier input network at the carrier
    found = runner.run("input", {}, ["gain_real", "gain_imag", "admittance_real", "admittance_imag"])
    input_gain = complex(found["gain_real"], found["gain_imag"])
    amplifier_farad = found["admittance_imag"] / link.OMEGA
    amplifier_ohm = 1 / found["admittance_real"] if found["admittance_real"] > 0 else 1e12
    figures["input_gain"] = abs(input_gain)

    # clamp and reservoir
    reservoir_w, reservoir_l = reservoir_geometry(netlist_text)
    found = runner.run("clamp", {"reservoir_w": reservoir_w, "reservoir_l": reservoir_l,
                                 "sweep_from": 1.0, "sweep_to": 2.0, "sweep_step": 0.002},
                       ["reservoir_pf"])
    # with the wire loads of the rectifier and the top level
    reservoir_farad = found["reservoir_pf"] * 1e-12 + 90e-15
    figures["reservoir_pf"] = reservoir_farad * 1e12
    clamp_table = read_table(runner.table("clamp"), ["level", "shunt"])
    clamp = (clamp_table["level"], clamp_table["shunt"])

    # fast path's time constants, stepped 50 mV down and back from where it shunts 3 mA
    clamp_level = float(np.interp(CLAMP_STEP_A, clamp_table["shunt"], clamp_table["level"]))
    runner.run("clamp_step", {"level": f"{clamp_level:.4f}", "stepped": f"{clamp_level - 0.05:.4f}"})
    clamp_step = read_table(runner.table("clamp_step"), ["shunt"])
    lag = (measure.time_constant(clamp_step["time"], clamp_step["shunt"], 20.05e-9, 30e-9),
           measure.time_constant(clamp_step["time"], clamp_step["shunt"], 30.05e-9, 40e-9))
    figures["clamp_fall_ns"] = lag[0] * 1e9
    figures["clamp_rise_ns"] = lag[1] * 1e9

    # link: held reservoir, steady phasors and reversals
    fields = link.link_fields(amplifier_farad, amplifier_ohm)
    runner.run("link", fields)
    table = read_table(runner.table("link"), fields["columns"].split())
    time = table["time"]
    held = [measure.window_average(time, table[f"held{index}"], *LINK_WINDOW_S)
            for index in range(len(link.HELD_LEVELS))]
    held_table = link.link_table(link.HELD_LEVELS, held)
    phasor = {name: measure.fundamental(time, table[name], link.CARRIER_HZ, 10)
              for name in ("lega", "legb", "txp", "txn", "rxp", "rxn")}
    leg = phasor["lega"] - phasor["legb"]
    receive = phasor["rxp"] - phasor["rxn"]
    parameters, _ = link.fit_loop(leg, (phasor["txp"] - phasor["txn"]) / leg, receive / leg,
                                         corner.vdd)
    leg_ohm, _, receive_farad, receive_siemens = parameters
    figures["link_ma"] = held[link.HELD_LEVELS.index(link.WORKING_LEVEL)] * 1e3
    figures["leg_ohm"] = leg_ohm
    figures["receive_pf"] = receive_farad * 1e12
    figures["receive_ms"] = receive_siemens * 1e3
    figures["receive_swing_v"] = abs(receive)

    reversal_time, reversal_envelope = link.envelope(parameters, link.REVERSAL_BITS, ENVELOPE_STEP_S,
                                                     link.RUN_S)
    shortfall = measure.window_average(reversal_time, link.reversal_weight(np.abs(reversal_envelope)),
                                       *LINK_WINDOW_S)
    measured, modelled = [], []
    for index, level in enumerate(link.REVERSAL_LEVELS):
        measured.append(measure.window_average(time, table[f"reversal{index}"], *LINK_WINDOW_S))
        modelled.append(measure.window_average(
            reversal_time, link.link_current(level, np.abs(reversal_envelope), *held_table), *LINK_WINDOW_S))
    back = link.reverse_conduction(link.REVERSAL_LEVELS, measured, modelled, shortfall)
    for level, current in zip(*back):
        figures[f"reverse_ma_{level * 100:.0f}"] = current * 1e3

    # the link's start, from the reservoir charging against its clamp and 0.68 mA
    grid = np.arange(0, link.RUN_S, ENVELOPE_STEP_S)
    _, start_envelope = link.envelope(parameters, [1] * int(round(link.RUN_S / link.BIT_S)), ENVELOPE_STEP_S,
                                      link.RUN_S)
    start_level = np.interp(grid, time, table["start_level"])
    start_sink = np.interp(grid, time, table["start_sink"])
    ready = supply.fit_readiness(grid, np.abs(start_envelope[:len(grid)]), start_level, held_table, clamp,
                                 reservoir_farad, start_sink, back, lag, START_LEVEL)
    figures["link_start_ns"] = ready * 1e9

    # start-up over the 127-bit stream, the link as its fitted current
    bits = prbs7(int(math.ceil(stream_stop / link.BIT_S)) + 2)
    stream_time, stream_envelope = link.envelope(parameters, bits, ENVELOPE_STEP_S, stream_stop)
    envelope_time, envelope_points = thinned(stream_time, np.abs(stream_envelope))
    table_points = pwl_pairs(*held_table)
    back_points = pwl_pairs(*back)
    carrier_half = abs(receive) / 2
    carrier_phase = math.degrees(math.atan2(receive.imag, receive.real))
    runner.run("startup", {
        "envelope": pwl_text(envelope_time, envelope_points),
        "link_table": table_points,
        "back_table": back_points,
        "ready": f"{ready * 1e9:.4f}n",
        "reservoir_w": reservoir_w, "reservoir_l": reservoir_l,
        "carrier_half": f"{carrier_half:.4f}",
        "carrier_phase": f"{carrier_phase + 90:.2f}",
        "carrier_opposite": f"{carrier_phase + 270:.2f}",
        "clock_phase": f"{clock_phase * 1e9:g}",
        "stop": f"{stream_stop * 1e9:g}",
    })
    startup = read_table(runner.table("startup"), ["vrail", "vrect", "ok", "amplifier", "regulator"])
    start_time = startup["time"]
    rail = startup["vrail"]

    # power-on reset on ramps at the rail's own slope through its threshold and slower
    rise = measure.first_crossing(start_time, rail, 1.25) - measure.first_crossing(start_time, rail, 1.2)
    slope = 0.05 / rise
    slopes = [slope * share for share in POR_SLOPE_SHARES]
    fields = por_fields(slopes)
    runner.run("por", fields)
    por = read_table(runner.table("por"), fields["columns"].split())
    trips, releases = [], []
    for index in range(len(slopes)):
        ramp = por[f"ramp{index}"]
        trip = measure.first_crossing(por["time"], por[f"tripped{index}"] - 0.5 * ramp, 0.0,
                                      after=POR_START_S)
        trips.append(trip)
        releases.append(measure.first_crossing(por["time"], por[f"ok{index}"] - 0.5 * ramp, 0.0, after=trip))
    threshold, charge = measure.comparator_fit(slopes, trips, 1.0, POR_START_S)
    delay = float(np.mean(np.subtract(releases, trips)))
    figures["por_threshold_v"] = threshold
    figures["por_charge_vns"] = charge * 1e9
    figures["por_delay_ns"] = delay * 1e9

    # release and rail minimum
    release = measure.overdrive_trip(start_time, rail, threshold, charge) + delay
    figures["release_ns"] = release * 1e9
    block_release = biax_measure.release_time(start_time, startup["ok"], rail)
    figures["block_release_ns"] = block_release * 1e9
    figures["rail_min"] = measure.minimum_after(start_time, rail, release)
    figures["vrect_min"] = measure.minimum_after(start_time, startup["vrect"], release)

    # reservoir equations checked against the start-up run over its settled part
    settled_level = measure.window_average(start_time, startup["vrect"], SETTLED_FROM_S, stream_stop)
    drawn = measure.window_average(start_time, startup["regulator"], SETTLED_FROM_S, stream_stop)
    blocks = measure.window_average(start_time, startup["amplifier"], SETTLED_FROM_S, stream_stop)
    figures["regulator_draw_ma"] = drawn * 1e3

    # the equations start 40 ns early, so that the shunt current settles from its DC value
    settled_start = start_time >= SETTLED_FROM_S
    window = stream_time >= SETTLED_FROM_S - CHECK_LEAD_S
    compared = stream_time[window] >= SETTLED_FROM_S
    check_time = stream_time[window]
    check_level = supply.reservoir(
        check_time, np.abs(stream_envelope[window]), held_table, clamp, reservoir_farad, drawn, back=back,
        lag=lag, start=float(np.interp(SETTLED_FROM_S - CHECK_LEAD_S, start_time, startup["vrect"])))
    figures["check_vrect_min_error_mv"] = (
        np.min(check_level[compared]) - np.min(startup["vrect"][settled_start])) * 1e3

    # long stream
    long_bits = prbs7(LONG_BITS)
    long_time, long_envelope = link.envelope(parameters, long_bits, LONG_STEP_S, LONG_BITS * link.BIT_S)
    level = supply.reservoir(long_time, np.abs(long_envelope), held_table, clamp, reservoir_farad,
                             drawn, start=settled_level, back=back, lag=lag)

    # regulator's settled rail against the reservoir, at the macro's load and 0.3 mA above it
    load = SINK_A + max(blocks, 0.0)
    runner.run("regulator_dc", {"load": f"{load:.4e}", "heavy": f"{load + HEAVY_A:.4e}",
                                "sweep_from": 1.2, "sweep_to": 1.9, "sweep_step": 0.005})
    regulator_dc = read_table(runner.table("regulator_dc"), ["level", "rail", "rail_heavy"])
    long_level = float(np.mean(level[long_time >= LONG_SETTLED_S]))
    settled_rail = float(np.interp(long_level, regulator_dc["level"], regulator_dc["rail"]))
    line_slope = (np.interp(long_level + 0.05, regulator_dc["level"], regulator_dc["rail"])
                  - np.interp(long_level - 0.05, regulator_dc["level"], regulator_dc["rail"])) / 0.1
    heavy_rail = float(np.interp(long_level, regulator_dc["level"], regulator_dc["rail_heavy"]))
    dropout = measure.first_crossing(regulator_dc["level"], regulator_dc["rail"], settled_rail - 0.02)
    figures["settled_rail_v"] = settled_rail
    figures["line_regulation_mv_per_v"] = line_slope * 1e3
    figures["load_regulation_mv_per_ma"] = (heavy_rail - settled_rail) * 1e3 / (HEAVY_A * 1e3)
    figures["dropout_level_v"] = dropout

    # regulator's answer to the reservoir, an impulse response fitted while it plays a stretch of
    # the long stream's modelled reservoir, its sum held to the DC line regulation
    excerpt = (long_time >= LONG_SETTLED_S) & (long_time <= LONG_SETTLED_S + REGULATOR_PLAY_S)
    played_time = long_time[excerpt] - LONG_SETTLED_S + REGULATOR_HOLD_S
    played_time, played_level = thinned(played_time, level[excerpt], tolerance=0.5e-3)
    points_time = np.concatenate(([0.0, 20e-9], played_time))
    points_level = np.concatenate(([0.0, played_level[0]], played_level))
    stop = REGULATOR_HOLD_S + REGULATOR_PLAY_S
    runner.run("regulator", {"levels": pwl_text(points_time, points_level), "stop": f"{stop * 1e9:.1f}",
                             "blocks": f"{max(blocks, 1e-6):.4e}"})
    regulator = read_table(runner.table("regulator"), ["vrail", "vrect"])
    fit_start = REGULATOR_HOLD_S + KERNEL_S + 10e-9
    kernel = supply.kernel_fit(regulator["time"], regulator["vrect"], regulator["vrail"], fit_start, stop,
                               KERNEL_S, KERNEL_STEP_S, total=line_slope)

    # rail of the long stream, and the same equations checked against the start-up run
    long_rail = supply.rail_from_kernel(long_time, level, long_level, settled_rail, kernel)
    check_rail = supply.rail_from_kernel(check_time, check_level, long_level, settled_rail, kernel)
    figures["check_rail_min_error_mv"] = (np.min(check_rail[compared]) - np.min(rail[settled_start])) * 1e3
    settled = long_time >= LONG_SETTLED_S
    figures["long_vrect_min"] = float(np.min(level[settled]))
    figures["long_ripple_mv"] = float(np.ptp(long_rail[settled])) * 1e3
    figures["long_settled_rail_min"] = float(np.min(long_rail[settled]))
    figures["long_rail_min"] = min(figures["rail_min"], figures["long_settled_rail_min"])

    # sampled signal after the worst reversal: the core samples the first carrier peak after the
    # clk edge, the instant that the stream's clk phase was chosen for
    sample_delay = link.peak_delay(receive, clock_phase)
    sample_time = np.arange(8, LONG_BITS) * link.BIT_S + clock_phase + sample_delay
    sample_values = np.interp(sample_time, long_time, long_envelope.real) + 1j * np.interp(
        sample_time, long_time, long_envelope.imag)
    samples = link.sampled_carrier(sample_values, sample_time, input_gain * receive)
    signal, _ = measure.worst_sample(samples, np.asarray(long_bits)[8:])
    figures["sample_delay_ns"] = sample_delay * 1e9
    figures["sampled_signal_mv"] = signal * 1e3
    figures["settled_signal_mv"] = abs(input_gain * receive) * 1e3

    # noise of the input network and pair
    standin = corner.folder / "evaluation.spice"
    standin.write_text(noise.evaluation_standin(netlist_text))
    resistor_model, resistor_length = noise.bias_resistor(netlist_text)
    found = runner.run("noise", {"standin": standin, "resistor_model": resistor_model,
                                 "resistor_l": resistor_length, "gain_table": "noise_gain.dat"},
                       ["probe_ohm", "probe_density"])
    spectrum = read_table(runner.table("noise"), ["density"])
    gain = read_table(corner.folder / "noise_gain.dat", ["gain_magnitude"])
    if len(gain["time"]) != len(spectrum["time"]):
        raise measure.MeasureError("noise and gain sweeps differ")
    sigma = noise.integrated_noise(spectrum["time"], spectrum["density"], gain["gain_magnitude"])
    figures["bias_resistor_noise_ratio"] = noise.thermal_ratio(
        found["probe_ohm"], found["probe_density"], corner.temp + 273.15)
    figures["noise_estimate_uv_rms"] = sigma * 1e6
    figures["offset_3sigma_mv"] = 3 * OFFSET_SIGMA_V * 1e3
    figures["margin_sigma"] = (signal - 3 * OFFSET_SIGMA_V) / sigma
    figures["ber_log10"] = ber.ber_log10(signal, 3 * OFFSET_SIGMA_V, sigma)
    figures["model_seconds"] = clock.monotonic() - started
    return figures
