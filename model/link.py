"""Transmit loop, coils and receive side: block runs, the phasor network and the carrier envelope."""

import bisect
import math

import numpy as np

from biax.stimulus import BIT_S, CARRIER_HZ, carrier_levels, pwl_points, source_lines
from model import measure

OMEGA = 2 * math.pi * CARRIER_HZ

# coil pi model and coupling
COIL_HENRY = 17e-9
COIL_OHM = 19.0
COIL_SHUNT_FARAD = 95e-15
OXIDE_FARAD = 180e-15
SUBSTRATE_FARAD = 39e-15
SUBSTRATE_OHM = 920.0
COUPLING = 0.36
LEG_WIRE_FARAD = 20e-15
BLEED_OHM = 10e6

# held reservoir levels of the link run, the level of its phasor copy and those of its
# reversing copies
HELD_LEVELS = (0.9, 1.35, 1.6, 1.75)
WORKING_LEVEL = 1.6
REVERSAL_LEVELS = (1.3, 1.45, 1.6)
RUN_S = 60e-9
REVERSAL_BITS = [1] * 8 + [0, 0, 1, 1] * 2


def carrier_points(bits):
    """Corner points of the stream's carrier for these bits."""
    return pwl_points(carrier_levels(bits))


def link_fields(amplifier_farad, amplifier_ohm):
    """Copies of the loop for the link deck: a plain carrier at each held level, a reversing one
    at each reversal level, and one whose reservoir charges from carrier-on."""
    copies = []
    saves = []
    columns = []
    measures = []
    for index, level in enumerate(HELD_LEVELS):
        copies += [
            f"xtx{index} carrier vtx rxp{index} rxn{index} 0 tx_link",
            f"xreceive{index} rxp{index} rxn{index} 0 receive_side",
            f"xrectifier{index} rxp{index} rxn{index} rect{index} 0 rectifier",
            f"vhold{index} rect{index} 0 {level}",
            "",
        ]
        saves.append(f"i(vhold{index})")
        measures.append(f"let held{index} = i(vhold{index})")
        columns.append(f"held{index}")
    phasor = HELD_LEVELS.index(WORKING_LEVEL)
    for node in ("lega", "legb", "txp", "txn"):
        saves.append(f"xtx{phasor}.{node}")
        measures.append(f"let {node} = v(xtx{phasor}.{node})")
        columns.append(node)
    for node in ("rxp", "rxn"):
        saves.append(f"{node}{phasor}")
        measures.append(f"let {node} = v({node}{phasor})")
        columns.append(node)
    for index, level in enumerate(REVERSAL_LEVELS):
        copies += [
            f"xtxreversal{index} reversing vtx rxpreversal{index} rxnreversal{index} 0 tx_link",
            f"xreceivereversal{index} rxpreversal{index} rxnreversal{index} 0 receive_side",
            f"xrectifierreversal{index} rxpreversal{index} rxnreversal{index} rectreversal{index} 0"
            " rectifier",
            f"vholdreversal{index} rectreversal{index} 0 {level}",
            "",
        ]
        saves.append(f"i(vholdreversal{index})")
        measures.append(f"let reversal{index} = i(vholdreversal{index})")
        columns.append(f"reversal{index}")
    copies += [
        "xtxstart starting vtx rxpstart rxnstart 0 tx_link",
        "xreceivestart rxpstart rxnstart 0 receive_side",
        "xrectifierstart rxpstart rxnstart rectstart 0 rectifier",
        "xclampstart rectstart vref 0 rectstart 0 clamp",
        "vsinkmeter rectstart sink 0",
        "xsink sink sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=2.9 as=2.9 pd=40.58 ps=40.58",
    ]
    saves += ["rectstart", "i(vsinkmeter)"]
    measures += ["let start_level = v(rectstart)", "let start_sink = i(vsinkmeter)"]
    columns += ["start_level", "start_sink"]
    carriers = source_lines("vreversing", "reversing", carrier_points(REVERSAL_BITS))
    carriers += source_lines("vstarting", "starting", carrier_points([1] * int(round(RUN_S / BIT_S))))
    return {
        "copies": "\n".join(copies),
        "carriers": "\n".join(carriers),
        "saves": " ".join(saves),
        "measures": "\n".join(measures),
        "columns": " ".join(columns),
        "stop": f"{RUN_S * 1e9:g}",
        "amplifier_farad": f"{amplifier_farad:.6g}",
        "amplifier_ohm": f"{amplifier_ohm:.6g}",
    }


# phasor network of the loop

NODES = ("lega", "legb", "txp", "txn", "txmid", "txsubp", "txsubn",
         "rxp", "rxn", "rxmid", "rxsubp", "rxsubn")


def loop_phasors(omega, leg_ohm, series_farad, receive_farad, receive_siemens, drive=1.0):
    """Node phasors with each leg a source of drive/2 and -drive/2 behind leg_ohm."""
    size = len(NODES) + 2
    index = {name: number for number, name in enumerate(NODES)}
    matrix = np.zeros((size, size), dtype=complex)
    source = np.zeros(size, dtype=complex)

    def admittance(first, second, value):
        for node, sign in ((first, 1), (second, -1)):
            if node is None:
                continue
            row = index[node]
            matrix[row, row] += value
            other = second if sign == 1 else first
            if other is not None:
                matrix[row, index[other]] -= value

    def capacitor(first, second, farad):
        admittance(first, second, 1j * omega * farad)

    # driver legs and series tuning
    for leg, side, sign in (("lega", "txp", 1), ("legb", "txn", -1)):
        admittance(leg, None, 1 / leg_ohm)
        source[index[leg]] += sign * drive / 2 / leg_ohm
        capacitor(leg, None, LEG_WIRE_FARAD)
        capacitor(leg, side, series_farad)

    # both coils
    for coil in ("tx", "rx"):
        plus, minus, middle = f"{coil}p", f"{coil}n", f"{coil}mid"
        admittance(middle, minus, 1 / COIL_OHM)
        capacitor(plus, minus, COIL_SHUNT_FARAD)
        for terminal, substrate in ((plus, f"{coil}subp"), (minus, f"{coil}subn")):
            capacitor(terminal, substrate, OXIDE_FARAD)
            capacitor(substrate, None, SUBSTRATE_FARAD)
            admittance(substrate, None, 1 / SUBSTRATE_OHM)
    admittance("txn", None, 1 / BLEED_OHM)

    # coupled inductors as two branch currents
    mutual = COUPLING * COIL_HENRY
    for branch, (plus, middle) in enumerate((("txp", "txmid"), ("rxp", "rxmid"))):
        row = len(NODES) + branch
        matrix[index[plus], row] += 1
        matrix[index[middle], row] -= 1
        matrix[row, index[plus]] += 1
        matrix[row, index[middle]] -= 1
        matrix[row, row] -= 1j * omega * COIL_HENRY
        matrix[row, len(NODES) + 1 - branch] -= 1j * omega * mutual

    # receive side: tuning, rectifier and amplifier as one admittance across the coil
    admittance("rxp", "rxn", receive_siemens + 1j * omega * receive_farad)

    solution = np.linalg.solve(matrix, source)
    return {name: solution[index[name]] for name in NODES}


def loop_ratios(parameters, omega=OMEGA):
    leg_ohm, series_farad, receive_farad, receive_siemens = parameters
    nodes = loop_phasors(omega, leg_ohm, series_farad, receive_farad, receive_siemens)
    leg = nodes["lega"] - nodes["legb"]
    return {"leg": leg, "tx": (nodes["txp"] - nodes["txn"]) / leg,
            "rx": (nodes["rxp"] - nodes["rxn"]) / leg}


# starting point: legs of about 10 ohm, 1.37 pF of series tuning in all, about 1.3 pF across
# the receive coil and the rectifier's load of a few mS
START = np.array([10.0, 2.74e-12, 1.3e-12, 3e-3])


def fit_loop(measured_leg, measured_tx, measured_rx, vdd, iterations=60):
    """Leg resistance, series tuning, receive capacitance and load that give the measured phasors.

    measured_leg is the fundamental of lega - legb, measured_tx and measured_rx those of the coil
    differences; the driver's open source is a square of vdd on each leg, 4 vdd / pi between them.
    """
    drive = 4 * vdd / math.pi
    target = np.array([measured_tx.real, measured_tx.imag, measured_rx.real, measured_rx.imag,
                       abs(measured_leg) / drive])
    scale = np.array([abs(measured_tx)] * 2 + [abs(measured_rx)] * 2 + [1.0])

    def residual(logs):
        ratios = loop_ratios(np.exp(logs))
        model = np.array([ratios["tx"].real, ratios["tx"].imag, ratios["rx"].real,
                          ratios["rx"].imag, abs(ratios["leg"])])
        return (model - target) / scale

    logs = np.log(START)
    damping = 1e-2
    error = residual(logs)
    with np.errstate(all="ignore"):
        for _ in range(iterations):
            jacobian = np.empty((len(error), len(logs)))
            for column in range(len(logs)):
                step = np.zeros(len(logs))
                step[column] = 1e-6
                jacobian[:, column] = (residual(logs + step) - error) / 1e-6
            normal = jacobian.T @ jacobian
            try:
                update = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
            except np.linalg.LinAlgError:
                break
            trial = residual(logs + update)
            if np.all(np.isfinite(trial)) and np.sum(trial ** 2) < np.sum(error ** 2):
                logs, error = logs + update, trial
                damping = max(damping / 3, 1e-9)
            else:
                damping *= 4
    residual = float(np.sqrt(np.mean(error ** 2)))
    if not np.isfinite(residual) or residual > 0.05:
        raise measure.MeasureError(f"the loop's phasors do not fit (residual {residual:.3f})")
    return np.exp(logs), residual


# carrier envelope

def receive_response(parameters, omega):
    """Receive coil difference for a unit difference of the legs' open sources."""
    ratios = loop_ratios(parameters, omega)
    return ratios["rx"] * ratios["leg"]


def data_levels(bits, step_s, run_s):
    """Transmitted symbol, +1 or -1 a bit from t = 0, on a grid of step_s."""
    if not len(bits) or any(bit not in (0, 1) for bit in bits):
        raise measure.MeasureError("the symbol stream needs bits of 0 or 1")
    if step_s <= 0 or run_s <= step_s:
        raise measure.MeasureError("the envelope needs a positive step shorter than the run")
    count = int(round(run_s / step_s)) + 1
    time = np.arange(count) * step_s
    which = np.minimum((time // BIT_S).astype(int), len(bits) - 1)
    levels = np.where(np.asarray(bits)[which] == 1, 1.0, -1.0)
    return time, levels


def envelope(parameters, bits, step_s, run_s):
    """Complex envelope of the receive coil difference, 1 in the steady state of a 1 bit.

    The symbol stream is filtered by the loop's response about the carrier, H(f0 + df) / H(f0);
    the grid is padded so that the response of the last bits does not wrap onto the first.
    """
    time, levels = data_levels(bits, step_s, run_s)
    padded = 1 << int(math.ceil(math.log2(2 * len(levels))))
    offset = np.fft.fftfreq(padded, step_s)
    frequency = CARRIER_HZ + offset
    coarse = np.linspace(1e6, 2 * CARRIER_HZ + 0.5 / step_s, 4001)
    response = np.array([receive_response(parameters, 2 * math.pi * f) for f in coarse])
    steady = np.interp(CARRIER_HZ, coarse, response.real) + 1j * np.interp(CARRIER_HZ, coarse, response.imag)
    transfer = np.interp(frequency, coarse, response.real) + 1j * np.interp(frequency, coarse, response.imag)
    transfer[frequency <= 0] = 0
    spectrum = np.fft.fft(levels, padded) * transfer / steady
    return time, np.fft.ifft(spectrum)[:len(levels)]


def interpolate(x, points, values):
    """Scalar piecewise-linear value, held at the end values outside the points."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    right = bisect.bisect_right(points, x)
    x0, x1 = points[right - 1], points[right]
    return values[right - 1] + (x - x0) * (values[right] - values[right - 1]) / (x1 - x0)


def rectified(level, amplitude, held, back=None):
    """Rectified current at a reservoir level for a carrier of relative amplitude a: a i(v / a).

    held and back are (levels, currents) as lists. back is the switches' reverse conduction while
    the carrier is below its settled amplitude, which takes back reversal_weight(a) from the
    reservoir. Written for scalars, because the reservoir's equations call it at every step.
    """
    weight = 4 * min(max(amplitude, 0.0), 1.0) * (1 - min(max(amplitude, 0.0), 1.0))
    amplitude = max(amplitude, 0.02)
    current = amplitude * max(interpolate(level / amplitude, *held), 0.0)
    if back is not None and weight > 0:
        current -= weight * interpolate(level, *back)
    return current


def link_current(level, amplitude, held_levels, held_current, back=None):
    """rectified() over arrays of levels and amplitudes."""
    held = (list(map(float, held_levels)), list(map(float, held_current)))
    if back is not None:
        back = (list(map(float, back[0])), list(map(float, back[1])))
    each = np.vectorize(lambda v, a: rectified(float(v), float(a), held, back), otypes=[float])
    return each(level, amplitude)


def reversal_weight(amplitude):
    """4 a (1 - a): no reverse conduction without a carrier or with a settled one, all of it at half."""
    amplitude = np.clip(np.asarray(amplitude, dtype=float), 0.0, 1.0)
    return 4 * amplitude * (1 - amplitude)


def reverse_conduction(levels, measured, modelled, shortfall):
    """Reverse current of the switches at each level, from the charge that the envelope misses.

    measured and modelled are the average currents of the reversing carrier, shortfall the average
    of reversal_weight(a) over the same window.
    """
    levels = np.asarray(levels, dtype=float)
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if levels.shape != measured.shape or levels.shape != modelled.shape or not len(levels):
        raise measure.MeasureError("reversal currents and levels differ in length")
    if shortfall <= 0:
        raise measure.MeasureError("the reversing carrier's envelope never dips")
    return levels, (modelled - measured) / shortfall


def link_table(levels, currents):
    """Held points of the link current, extended to zero level and down to zero current."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0) or levels.shape != currents.shape:
        raise measure.MeasureError("the link needs two or more held levels in rising order")
    if not np.all(np.isfinite(currents)):
        raise measure.MeasureError("a held link current is not finite")
    slope, _ = measure.line_fit(levels[:2], currents[:2])
    first = currents[0] - slope * levels[0]
    slope, _ = measure.line_fit(levels[-2:], currents[-2:])
    if slope >= 0 or currents[-1] <= 0:
        raise measure.MeasureError("the link current does not fall towards the top level")
    empty = levels[-1] - currents[-1] / slope
    return (np.concatenate(([0.0], levels, [empty])),
            np.concatenate(([max(first, currents[0])], currents, [0.0])))


def peak_delay(receive, after_s):
    """Delay from after_s to the next positive peak of the settled carrier Re{receive e^(jwt)}."""
    if receive == 0:
        raise measure.MeasureError("the receive carrier has no amplitude")
    peak = (-np.angle(receive) / OMEGA) % (1 / CARRIER_HZ)
    return float((peak - after_s) % (1 / CARRIER_HZ))


def sampled_carrier(envelope_values, time, receive):
    """Instantaneous carrier Re{receive e(t) e^(jwt)} at the given instants of the envelope."""
    return np.real(receive * np.asarray(envelope_values) * np.exp(1j * OMEGA * np.asarray(time)))
