# ============================================================================
# model.py  Behavioural model of the AROSH channel
# ============================================================================

"""Charge gain, pulse shape, noise, threshold and timing of the channel.

Each block is a function of the parameters that the model bench fits to
block simulations at one corner and writes to parameters.json. Signals are
sampled on a uniform time grid; a pulse starts at time zero.
"""

import json
import math
from pathlib import Path

import numpy as np

from arosh.wrdata import MeasurementError

ELECTRON_C = 1.602176634e-19

# Detector current pulse of the benches, 2 ns wide
PULSE_WIDTH_S = 2e-9

# Time grid of the channel pulse
STEP_S     = 0.05e-9
DURATION_S = 400e-9

# Charges of the gain fit and of the nonlinearity, fC
GAIN_CHARGES_FC = (5, 10, 20, 50)
FULL_SCALE_FC   = 100

# Threshold above the baseline, as the benches place it
THRESHOLD_V = 0.012


class ModelError(MeasurementError):
    """A parameter file or a parameter that the model cannot use."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Every number the model reads, by block. Lists hold polynomial coefficients.
PARAMETERS = {
    "csa": ("feedback_f", "drawn_f", "open_loop_gain", "detector_f", "rise_f0_hz", "rise_q",
            "rise_zero_s", "reset_limit_a", "reset_knee_v", "reset_lag_s", "pole_zero_ratio", "swing"),
    "shaper": ("input_f", "stage1_gain", "stage1_tau_s", "stage1_lag_f0_hz", "stage1_lag_q", "stage2_gain",
               "stage2_f0_hz", "stage2_q", "stage2_lag_s", "servo_zero_hz", "servo_f0_hz", "servo_q",
               "swing"),
    "noise": ("series_v2_hz", "flicker_v2", "parallel_a2_hz", "amplifier_f",
              "shaper_white_c2_hz", "shaper_flicker_c2", "shaper_parallel_c2hz"),
    "comparator": ("upper_trip_v", "window_v", "lift_v", "offset_sigma_v",
                   "delay_floor_s", "delay_charge_vs"),
    "sequencer": ("clock_hz", "cfg_fast", "cfg_settle", "cfg_lockout", "sync_cycles", "rearm_cycles"),
}


def check_parameters(parameters):
    """The parameters with every block and number present and finite."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters are not a table of blocks")
    for block, names in PARAMETERS.items():
        values = parameters.get(block)
        if not isinstance(values, dict):
            raise ModelError(f"block {block} is missing")
        for name in names:
            value = values.get(name)
            numbers = value if isinstance(value, list) else [value]
            if not numbers and name != "swing":
                raise ModelError(f"{block}.{name} is empty")
            for number in numbers:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ModelError(f"{block}.{name} is not a finite number: {value!r}")
    return parameters


def load_parameters(path):
    """Parameters from a JSON file that the model bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        return check_parameters(parameters)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def save_parameters(path, parameters):
    check_parameters(parameters)
    Path(path).write_text(json.dumps(parameters, indent=2, sort_keys=True) + "\n")


# ----------------------------------------------------------------------------
# Linear sections
# ----------------------------------------------------------------------------

def section_response(s, sections):
    """Product of sections (numerator, denominator), coefficients highest power first."""
    s = np.asarray(s, dtype=complex)
    response = np.ones_like(s)
    for numerator, denominator in sections:
        response = response * np.polyval(numerator, s) / np.polyval(denominator, s)
    return response


def digital_section(numerator, denominator, step_s):
    """Bilinear transform of one analog section: b0 b1 b2 and a1 a2, a0 being 1."""
    b = np.zeros(3)
    a = np.zeros(3)
    b[3 - len(numerator):] = numerator
    a[3 - len(denominator):] = denominator
    k = 2.0 / step_s
    digital_b = [b[0] * k * k + b[1] * k + b[2], 2 * b[2] - 2 * b[0] * k * k, b[0] * k * k - b[1] * k + b[2]]
    digital_a = [a[0] * k * k + a[1] * k + a[2], 2 * a[2] - 2 * a[0] * k * k, a[0] * k * k - a[1] * k + a[2]]
    return [value / digital_a[0] for value in digital_b] + [digital_a[1] / digital_a[0], digital_a[2] / digital_a[0]]


def filter_sections(signal, step_s, sections):
    """Response of the sections to a sampled signal, each by the bilinear transform."""
    output = np.asarray(signal, dtype=float)
    for numerator, denominator in sections:
        b0, b1, b2, a1, a2 = digital_section(numerator, denominator, step_s)
        source = output
        output = np.empty_like(source)
        x1 = x2 = y1 = y2 = 0.0
        for index, x0 in enumerate(source.tolist()):
            y0 = b0 * x0 + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2
            output[index] = y0
            x2, x1, y2, y1 = x1, x0, y1, y0
    return output


def low_pass(tau_s):
    return ([1.0], [tau_s, 1.0])


def resonator(f0_hz, q):
    """Second-order low-pass with unity DC gain."""
    w0 = 2 * math.pi * f0_hz
    return ([w0 * w0], [1.0, w0 / q, w0 * w0])


def peak(time, signal):
    """Largest value and its instant, refined by a parabola through the top three samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    index = int(np.argmax(signal))
    if index == 0 or index == signal.size - 1:
        raise MeasurementError("the peak lies at the edge of the record")
    y0, y1, y2 = signal[index - 1:index + 2]
    curvature = y0 - 2 * y1 + y2
    offset = 0.5 * (y0 - y2) / curvature if curvature < 0 else 0.0
    step = time[index + 1] - time[index]
    return float(y1 - 0.25 * (y0 - y2) * offset), float(time[index] + offset * step)


# ----------------------------------------------------------------------------
# Charge-sensitive amplifier
# ----------------------------------------------------------------------------

def csa_charge_gain(feedback_f, open_loop_gain, detector_f):
    """Output step per input charge, V/C, with the loop's finite gain."""
    return 1.0 / (feedback_f * (1 + (detector_f + feedback_f) / (open_loop_gain * feedback_f)))


def feedback_capacitance(charge_gain, open_loop_gain, detector_f):
    """Cf that gives a measured charge gain with a measured open-loop gain."""
    if charge_gain <= 0 or open_loop_gain <= 1:
        raise ModelError("the charge gain and the open-loop gain must be positive")
    return (1 / charge_gain - detector_f / open_loop_gain) / (1 + 1 / open_loop_gain)


def csa_rise(csa):
    """Closed-loop rise, (1 + s tz) over a pole pair; a negative tz stands for delay."""
    w0 = 2 * math.pi * csa["rise_f0_hz"]
    return ([csa["rise_zero_s"], 1.0], [1 / (w0 * w0), 1 / (w0 * csa["rise_q"]), 1.0])


def reset_current(voltage, limit_a, knee_v):
    """Current of the reset transconductor for the output above its rest."""
    return limit_a * np.tanh(np.asarray(voltage) / knee_v)


def reset_decay_time(charge_gain, limit_a, knee_v):
    """Small-signal decay time of the output, the effective Cf over the reset's gm."""
    return knee_v / (limit_a * charge_gain)


def swing(linear, coefficients):
    """Large-signal output for a linear one, linear * (1 + c1 linear + c2 linear^2 ...)."""
    linear = np.asarray(linear, dtype=float)
    factor = np.ones_like(linear)
    for power, coefficient in enumerate(coefficients, start=1):
        factor = factor + coefficient * linear ** power
    return linear * factor


def csa_response(current, step_s, csa):
    """CSA output above rest and the reset current, for a sampled input current.

    The output follows the net charge through the closed loop's rise.
    The reset current follows tanh of the output through a first-order lag,
    and the pole-zero copy carries pole_zero_ratio times it into the shaper.
    """
    gain = csa_charge_gain(csa["feedback_f"], csa["open_loop_gain"], csa["detector_f"])
    b0, b1, b2, a1, a2 = digital_section(*csa_rise(csa), step_s)
    lag = math.exp(-step_s / csa["reset_lag_s"])
    limit, knee = csa["reset_limit_a"], csa["reset_knee_v"]
    coefficients = csa["swing"]

    charge = reset = 0.0
    x1 = x2 = y1 = y2 = 0.0
    output = np.empty(len(current))
    reset_trace = np.empty(len(current))
    for index, value in enumerate(np.asarray(current, dtype=float).tolist()):
        charge += (value - reset) * step_s
        x0 = gain * charge
        linear = b0 * x0 + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2
        x2, x1, y2, y1 = x1, x0, y1, linear
        factor = 1.0
        for power, coefficient in enumerate(coefficients, start=1):
            factor += coefficient * linear ** power
        voltage = linear * factor
        target = float(reset_current(voltage, limit, knee))
        reset = target + (reset - target) * lag
        output[index] = voltage
        reset_trace[index] = reset
    return output, reset_trace


# ----------------------------------------------------------------------------
# Shaper
# ----------------------------------------------------------------------------

def shaper_sections(shaper):
    """Stage-1 input current to SHO: real pole, complex pair, servo high-pass.

    Stage 1 turns its input current into -G1 tau1 / Cin / (1 + s tau1), and
    stage 2 multiplies by -G2 times the complex pair, so the signs cancel.
    Each op-amp adds its own lag, a pole pair in stage 1. The baseline servo
    removes the lowest frequencies, and its fast path lifts those below its
    zero.
    """
    transimpedance = shaper["stage1_gain"] * shaper["stage1_tau_s"] / shaper["input_f"]
    w_servo = 2 * math.pi * shaper["servo_f0_hz"]
    return [
        ([transimpedance * shaper["stage2_gain"]], [shaper["stage1_tau_s"], 1.0]),
        resonator(shaper["stage1_lag_f0_hz"], shaper["stage1_lag_q"]),
        resonator(shaper["stage2_f0_hz"], shaper["stage2_q"]),
        low_pass(shaper["stage2_lag_s"]),
        ([1.0, 2 * math.pi * shaper["servo_zero_hz"], 0.0],
         [1.0, w_servo / shaper["servo_q"], w_servo * w_servo]),
    ]


def shaper_step_sections(shaper):
    """CSO voltage to SHO: the input capacitor ahead of the current response."""
    return [([shaper["input_f"], 0.0], [1.0])] + shaper_sections(shaper)


def shaper_impulse(time, shaper):
    """SHO for a unit charge into the stage-1 summing node, V/C."""
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    impulse = np.zeros(time.size)
    impulse[0] = 1.0 / step
    return filter_sections(impulse, step, shaper_sections(shaper))


def shaper_step_gain(shaper):
    """Linear SHO peak per volt of clean CSO step."""
    time = np.arange(0, DURATION_S, STEP_S)
    return peak(time, filter_sections(np.ones(time.size), STEP_S, shaper_step_sections(shaper)))[0]


def shaper_peaking_time(shaper):
    """Peak instant of the shaper's response to a clean CSO step."""
    time = np.arange(0, DURATION_S, STEP_S)
    _, instant = peak(time, shaper_impulse(time, shaper))
    return instant


# ----------------------------------------------------------------------------
# Channel pulse
# ----------------------------------------------------------------------------

def detector_current(time, charge_c, width_s=PULSE_WIDTH_S):
    return np.where((time >= 0) & (time < width_s), charge_c / width_s, 0.0)


def channel_pulse(charge_fc, parameters, time=None):
    """SHO above its baseline for a detector pulse of charge_fc, and its time grid."""
    if time is None:
        time = np.arange(0, DURATION_S, STEP_S)
    step = time[1] - time[0]
    csa, shaper = parameters["csa"], parameters["shaper"]
    current = detector_current(time, charge_fc * 1e-15)
    cso, reset = csa_response(current, step, csa)
    stage1 = shaper["input_f"] * np.gradient(cso, step) + csa["pole_zero_ratio"] * reset
    linear = filter_sections(stage1, step, shaper_sections(shaper))
    return time, swing(linear, shaper["swing"])


def pulse_peaks(charges_fc, parameters):
    return np.array([peak(*channel_pulse(charge, parameters))[0] for charge in charges_fc])


def slope(charges, values):
    """Least-squares slope of values against charge."""
    charges = np.asarray(charges, dtype=float)
    values = np.asarray(values, dtype=float)
    return float(np.polyfit(charges, values, 1)[0])


def charge_gain(parameters):
    """Slope of the SHO peak over 5 to 50 fC, mV/fC."""
    return slope(GAIN_CHARGES_FC, pulse_peaks(GAIN_CHARGES_FC, parameters) * 1e3)


def peaking_time(parameters, charge_fc=10):
    """From the start of the detector current to the SHO peak."""
    return peak(*channel_pulse(charge_fc, parameters))[1]


def integral_nonlinearity(parameters, points=21):
    """Largest distance of the peak from its best straight line, in % of full scale."""
    charges = np.linspace(0, FULL_SCALE_FC, points)
    peaks = np.concatenate([[0.0], pulse_peaks(charges[1:], parameters)])
    return nonlinearity_pct(charges, peaks)


def nonlinearity_pct(charges, peaks):
    line = np.polyval(np.polyfit(charges, peaks, 1), charges)
    return float(100 * np.max(np.abs(peaks - line)) / peaks[-1])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def charge_transfer(frequency, parameters):
    """Small-signal SHO per input charge, V/C, from the detector to SHO."""
    csa, shaper = parameters["csa"], parameters["shaper"]
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gain = csa_charge_gain(csa["feedback_f"], csa["open_loop_gain"], csa["detector_f"])
    reset_gm = csa["reset_limit_a"] / csa["reset_knee_v"] / (1 + s * csa["reset_lag_s"])
    rise = section_response(s, [csa_rise(csa)])
    cso = gain * rise / (s + gain * rise * reset_gm)
    stage1 = cso * (shaper["input_f"] * s + csa["pole_zero_ratio"] * reset_gm)
    return stage1 * section_response(s, shaper_sections(shaper))


def weighting_integrals(frequency, transfer, peak_per_c):
    """Series, flicker and parallel weights of a shaper, per unit charge peak.

    An input current noise of density S(f) gives a mean square at the
    output of the integral of S |T|^2. With T normalised to the peak of one
    coulomb, the series white weight is the integral of (2 pi f)^2 |T|^2, the
    flicker weight the integral of (2 pi f)^2 / f |T|^2, and the parallel
    weight the integral of |T|^2. For CR-RC with equal time constants tau
    they are e^2 / (8 tau), e^2 / 2 and e^2 tau / 8.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("frequency must be positive and rising")
    weight = np.abs(np.asarray(transfer)) ** 2 / peak_per_c ** 2
    omega2 = (2 * math.pi * frequency) ** 2
    return (np.trapezoid(omega2 * weight, frequency),
            np.trapezoid(omega2 / frequency * weight, frequency),
            np.trapezoid(weight, frequency))


def enc_terms(parameters, detector_f=None):
    """ENC in electrons rms of each noise term, estimate from .noise densities."""
    noise, csa = parameters["noise"], parameters["csa"]
    if detector_f is None:
        detector_f = csa["detector_f"]
    charge_peak = peak(*channel_pulse(10, parameters))[0] / 10e-15
    frequency = np.logspace(2, 11, 3601)
    series, flicker, parallel = weighting_integrals(frequency, charge_transfer(frequency, parameters), charge_peak)
    total_c = detector_f + noise["amplifier_f"]
    terms = {
        "series": total_c ** 2 * noise["series_v2_hz"] * series,
        "flicker": total_c ** 2 * noise["flicker_v2"] * flicker,
        "parallel": noise["parallel_a2_hz"] * parallel,
        "shaper": (noise["shaper_white_c2_hz"] * series + noise["shaper_flicker_c2"] * flicker
                   + (2 * math.pi) ** 2 * noise["shaper_parallel_c2hz"] * parallel),
    }
    return {name: math.sqrt(value) / ELECTRON_C for name, value in terms.items()}


def enc_electrons(parameters, detector_f=None):
    terms = enc_terms(parameters, detector_f)
    return math.sqrt(sum(value ** 2 for value in terms.values()))


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def comparator_delay(overdrive_v, floor_s, charge_vs):
    """Delay for a step overdrive: a floor plus the time to integrate a fixed volt-second."""
    overdrive_v = np.asarray(overdrive_v, dtype=float)
    if np.any(overdrive_v <= 0):
        raise ModelError("the overdrive must be positive")
    return floor_s + charge_vs / overdrive_v


def hit_time(time, signal, level_v, floor_s, charge_vs):
    """Comparator output for a waveform: its crossing of level_v, plus the
    time until the overdrive integrated since then reaches charge_vs, plus
    the floor. A step overdrive gives comparator_delay."""
    time = np.asarray(time, dtype=float)
    overdrive = np.asarray(signal, dtype=float) - level_v
    above = np.flatnonzero(overdrive > 0)
    if above.size == 0 or above[0] == 0:
        raise ModelError(f"the signal never crosses {level_v:.4g} V from below")
    start = above[0]
    fraction = -overdrive[start - 1] / (overdrive[start] - overdrive[start - 1])
    crossing = time[start - 1] + fraction * (time[start] - time[start - 1])
    area = np.concatenate([[0.0], np.cumsum(0.5 * (np.clip(overdrive[start:-1], 0, None)
                                                   + np.clip(overdrive[start + 1:], 0, None))
                                            * np.diff(time[start:]))])
    area += 0.5 * overdrive[start] * (time[start] - crossing)
    reached = np.flatnonzero(area >= charge_vs)
    if reached.size == 0:
        raise ModelError("the overdrive never integrates to the comparator's volt-second")
    index = start + reached[0]
    if reached[0] == 0:
        integrated = time[start] - (area[0] - charge_vs) / overdrive[start]
    else:
        previous = area[reached[0] - 1]
        integrated = time[index - 1] + (charge_vs - previous) / (area[reached[0]] - previous) * (time[index] - time[index - 1])
    return crossing, float(integrated + floor_s)


def pelgrom_offset(sensitivity, sigma_vt):
    """Input-referred offset sigma from each device's threshold sigma and its
    weight, the device's gm over the gm of one side of the input pair."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    sigma_vt = np.asarray(sigma_vt, dtype=float)
    if sensitivity.shape != sigma_vt.shape or sensitivity.size == 0:
        raise ModelError("one sensitivity is needed for each device")
    return float(np.sqrt(np.sum((sensitivity * sigma_vt) ** 2)))


def hit_probability(level_v, threshold_v, sigma_v):
    """Probability that a pulse of peak level_v crosses threshold_v with noise sigma_v."""
    level_v = np.asarray(level_v, dtype=float)
    threshold_v = np.asarray(threshold_v, dtype=float)
    if sigma_v <= 0:
        raise ModelError("the noise sigma must be positive")
    erf = np.vectorize(math.erf)
    return 0.5 * (1 + erf((level_v - threshold_v) / (sigma_v * math.sqrt(2))))


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

def wakeup_timeline(sequencer, release_phase=1.0):
    """Instants after PD falls, s. The first clock edge comes release_phase
    periods after the release, and the release passes sync_cycles flip-flops."""
    period = 1.0 / sequencer["clock_hz"]
    fast, settle = int(sequencer["cfg_fast"]), int(sequencer["cfg_settle"])
    first = release_phase * period
    edge = int(sequencer["sync_cycles"]) + 1
    events = {"fast_on": edge}
    edge += fast
    events["fast_csa_off"] = edge
    edge += fast // 2
    events["fast_shaper_off"] = edge
    edge += settle
    events["rearm"] = edge
    edge += int(sequencer["rearm_cycles"])
    events["gate"] = edge
    return {name: first + (count - 1) * period for name, count in events.items()}


def rearm_delay(sequencer, release_phase=1.0):
    """From the comparator falling to GATE rising, through the synchroniser,
    the lockout count and REARM."""
    period = 1.0 / sequencer["clock_hz"]
    cycles = int(sequencer["sync_cycles"]) + int(sequencer["cfg_lockout"]) + int(sequencer["rearm_cycles"])
    return release_phase * period + cycles * period


# ----------------------------------------------------------------------------
# Channel figures
# ----------------------------------------------------------------------------

def walk(parameters, low_fc=5, high_fc=100, above_v=THRESHOLD_V):
    """HIT delay of the small charge less that of the large one."""
    comparator = parameters["comparator"]
    delays = []
    for charge in (low_fc, high_fc):
        time, sho = channel_pulse(charge, parameters)
        _, hit = hit_time(time, sho, above_v,
                          comparator["delay_floor_s"], comparator["delay_charge_vs"])
        delays.append(hit)
    return delays[0] - delays[1]


def noise_sigma_v(parameters, detector_f=None):
    """SHO noise rms, from the ENC and the gain."""
    gain_v_per_c = charge_gain(parameters) * 1e-3 / 1e-15
    return enc_electrons(parameters, detector_f) * ELECTRON_C * gain_v_per_c


def figures(parameters):
    """The model's figures at its corner."""
    return {
        "gain_mv_per_fc": charge_gain(parameters),
        "peaking_time_ns": peaking_time(parameters) * 1e9,
        "enc_e": enc_electrons(parameters),
        "offset_sigma_mv": parameters["comparator"]["offset_sigma_v"] * 1e3,
        "walk_ns": walk(parameters) * 1e9,
        "inl_pct": integral_nonlinearity(parameters),
        "wake_us": wakeup_timeline(parameters["sequencer"])["gate"] * 1e6,
    }
