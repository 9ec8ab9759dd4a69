# ============================================================================
# model_records.py  Threshold scans, pile-up and ENC records from the model
# ============================================================================

"""Writes the model's records too long for CI to doc/: threshold-scan
S-curves, pile-up at rate and the ENC against the detector capacitance, from
the parameters that the model bench fitted at one corner.
"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from arosh import model
from arosh.wrdata import MeasurementError

# S-curves
SCAN_CHARGES_FC = (1, 2, 3, 5)
SCAN_THR_MV     = np.arange(-20.0, 40.01, 0.25)

# Pile-up
RATES_HZ       = (1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6)
PILEUP_FC      = (5, 20, 50)
PILEUP_PULSES  = 400
PILEUP_SEED    = 1
PILEUP_STEP_S  = 0.5e-9
PILEUP_TAIL_S  = 20e-6
PILEUP_LOOK_S  = 1e-6
PILEUP_PEAK_S  = 100e-9

# ENC against the detector
DETECTORS_PF = (10, 20, 30, 40, 50, 60, 70, 80, 90, 100)


# ----------------------------------------------------------------------------
# S-curves
# ----------------------------------------------------------------------------

def s_curves(parameters, thresholds_mv=SCAN_THR_MV, charges_fc=SCAN_CHARGES_FC):
    """Hit probability against THR above BASELINE, for one channel and for
    untrimmed channels whose trip points spread by the offset sigma."""
    comparator = parameters["comparator"]
    noise = model.noise_sigma_v(parameters)
    spread = math.hypot(noise, comparator["offset_sigma_v"])
    levels = (np.asarray(thresholds_mv) * 1e-3 + comparator["upper_trip_v"])
    curves = {}
    for charge in charges_fc:
        height = model.peak(*model.channel_pulse(charge, parameters))[0]
        curves[charge] = (height, model.hit_probability(height, levels, noise),
                          model.hit_probability(height, levels, spread))
    return noise, spread, curves


def fifty_percent(thresholds, probability):
    """THR at which the probability falls through one half."""
    below = np.flatnonzero(probability < 0.5)
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the S-curve does not fall through one half within the scan")
    k = below[0]
    return float(np.interp(0.5, [probability[k], probability[k - 1]], [thresholds[k], thresholds[k - 1]]))


# ----------------------------------------------------------------------------
# Pile-up
# ----------------------------------------------------------------------------

def pulse_response(charge_fc, parameters, step_s=PILEUP_STEP_S, length_s=PILEUP_TAIL_S):
    time = np.arange(0, length_s, step_s)
    return model.channel_pulse(charge_fc, parameters, time)[1]


def csa_offset(rate_hz, charge_fc, csa):
    """CSO shift that makes the reset carry the mean detector current, or None
    where that current reaches the reset's limit."""
    current = rate_hz * charge_fc * 1e-15
    if current >= csa["reset_limit_a"]:
        return None
    return csa["reset_knee_v"] * math.atanh(current / csa["reset_limit_a"])


def pileup(parameters, charge_fc, rate_hz, response, pulses=PILEUP_PULSES, seed=PILEUP_SEED,
           step_s=PILEUP_STEP_S):
    """Hit efficiency and mean gain shift of a Poisson train at one rate.

    The SHO waveform is the sum of each pulse's model response. A pulse is a
    hit when the channel is armed as it crosses the threshold. The channel
    stays disarmed until SHO falls below the lifted lower trip point and the
    sequencer's re-arm delay has passed, and a pulse that crosses meanwhile
    holds it off again. The gain shift is each hit's peak above the resting
    baseline over the lone pulse's, with the CSA's slope at the operating
    point that the mean current sets. Returns None where the mean current
    exceeds the reset's limit, so the CSA leaves its range.
    """
    offset = csa_offset(rate_hz, charge_fc, parameters["csa"])
    if offset is None:
        return None
    swing = parameters["csa"]["swing"]
    slope = 1 + sum((power + 1) * coefficient * offset ** power
                    for power, coefficient in enumerate(swing, start=1))
    comparator = parameters["comparator"]
    threshold = model.THRESHOLD_V
    release = threshold - comparator["window_v"] + comparator["lift_v"]
    rearm = model.rearm_delay(parameters["sequencer"], release_phase=0.5)
    alone = float(np.max(response))

    generator = np.random.default_rng(seed)
    arrivals = np.cumsum(generator.exponential(1 / rate_hz, pulses)) + PILEUP_TAIL_S
    window = np.arange(0, PILEUP_LOOK_S, step_s)
    armed_at, hits, shifts = 0.0, 0, []
    for arrival in arrivals:
        first = np.searchsorted(arrivals, arrival - PILEUP_TAIL_S)
        last = np.searchsorted(arrivals, arrival + PILEUP_LOOK_S)
        sho = np.zeros(window.size)
        for other in arrivals[first:last]:
            index = np.round((arrival + window - other) / step_s).astype(int)
            valid = (index >= 0) & (index < response.size)
            sho[valid] += response[index[valid]]
        sho *= slope
        above = np.flatnonzero(sho[:int(PILEUP_PEAK_S / step_s)] >= threshold)
        if above.size == 0:
            continue
        crossing = arrival + window[above[0]]
        falls = np.flatnonzero(sho[above[0]:] < release)
        fall = arrival + window[above[0] + falls[0]] if falls.size else arrival + PILEUP_LOOK_S
        if crossing >= armed_at:
            hits += 1
            shifts.append(np.max(sho[:int(PILEUP_PEAK_S / step_s)]) / alone - 1)
        armed_at = max(armed_at, fall + rearm)
    return hits / pulses, 100 * float(np.mean(shifts)) if shifts else float("nan")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def commit():
    proc = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return proc.stdout.strip() if proc.returncode == 0 else "unknown"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def plot_s_curves(path, thresholds, curves):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for charge, (_, single, spread) in curves.items():
        line, = axes.plot(thresholds, single, label=f"{charge} fC")
        axes.plot(thresholds, spread, "--", color=line.get_color())
    axes.set_xlabel("THR above BASELINE (mV)")
    axes.set_ylabel("Hit probability")
    axes.set_title("Threshold scan, model at tt (dashed: untrimmed spread)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_pileup(path, results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for charge, values in results.items():
        rates = [rate for rate, value in values if value is not None]
        left.semilogx(rates, [value[0] for _, value in values if value is not None], "o-", label=f"{charge} fC")
        right.semilogx(rates, [value[1] for _, value in values if value is not None], "o-", label=f"{charge} fC")
    left.set_xlabel("Rate (Hz)")
    left.set_ylabel("Hit efficiency")
    right.set_xlabel("Rate (Hz)")
    right.set_ylabel("Gain shift (%)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Pile-up at rate, model at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_enc(path, rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    detectors = [row[0] for row in rows]
    for index, name in enumerate(("total", "series", "flicker", "parallel", "shaper")):
        axes.plot(detectors, [row[1][name] for row in rows], "o-" if index == 0 else "-", label=name)
    axes.axhline(1500, color="grey", linestyle=":", label="specification at 30 pF")
    axes.set_xlabel("Detector capacitance (pF)")
    axes.set_ylabel("ENC (e- rms)")
    axes.set_title("ENC, estimate from .noise, model at tt", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def write_records(parameters, out, images, run_name):
    """The three records as reStructuredText; failed records are written as such."""
    corner = parameters.get("corner", {})
    text = [
        ".. Generated by arosh/model_records.py (make model_records); do not edit by hand.",
        "",
        "Model records",
        "=============",
        "",
        f"Every figure below comes from the model (arosh/model.py) with the parameters that "
        f"the model bench fitted in {run_name} at {corner.get('name', 'an unnamed corner')} "
        f"({corner.get('vdd', '?')} V, {corner.get('temp', '?')} C), on the tree of commit {commit()}. "
        "The block runs simulate the CSA, the shaper and the bias from their schematics and the "
        "discriminator from its extracted layout. No transistor run is part of these records, and "
        "the ENC is an estimate from .noise.",
        "",
    ]
    failures = []

    # 1 S-curves
    text += ["1 Threshold scan", "----------------", ""]
    try:
        noise, spread, curves = s_curves(parameters)
        plot_s_curves(images / "model_scurves.png", SCAN_THR_MV, curves)
        text += [
            f"A channel's hit probability against THR, referred to BASELINE, is the normal integral of "
            f"the pulse peak above the armed upper trip point ({parameters['comparator']['upper_trip_v'] * 1e3:.1f} mV "
            f"above THR) with the SHO noise of the ENC, {noise * 1e3:.2f} mV rms. Untrimmed channels add "
            f"the threshold offset sigma, {parameters['comparator']['offset_sigma_v'] * 1e3:.2f} mV, for "
            f"{spread * 1e3:.2f} mV in all. The next table gives the 50 % point and the 10 to 90 % width.",
            "",
        ]
        rows = []
        for charge, (height, single, wide) in curves.items():
            rows.append([f"{charge}", f"{height * 1e3:.1f}", f"{fifty_percent(SCAN_THR_MV, single):.1f}",
                         f"{2 * 1.2816 * noise * 1e3:.2f}", f"{2 * 1.2816 * spread * 1e3:.2f}"])
        text += table(["Charge (fC)", "Peak (mV)", "50 % THR (mV)", "Width, one channel (mV)",
                       "Width, untrimmed (mV)"], rows)
        text += [".. image:: model_scurves.png", ""]
    except (MeasurementError, ValueError) as error:
        failures.append(f"threshold scan: {error}")
        text += [f"The threshold scan failed: {error}.", ""]

    # 2 Pile-up
    text += ["2 Pile-up at rate", "-----------------", ""]
    try:
        results = {}
        for charge in PILEUP_FC:
            response = pulse_response(charge, parameters)
            results[charge] = [(rate, pileup(parameters, charge, rate, response)) for rate in RATES_HZ]
        plot_pileup(images / "model_pileup.png", results)
        limit = parameters["csa"]["reset_limit_a"]
        text += [
            f"Each point is a Poisson train of {PILEUP_PULSES} pulses of one charge (seed {PILEUP_SEED}), "
            "summed from the model's pulse response with its servo tail. A pulse is a hit when the "
            "channel is armed as SHO crosses the 12 mV threshold, and the channel stays disarmed until "
            "SHO falls below the lifted lower trip point and the re-arm delay of the sequencer has "
            "passed. The gain shift is the mean peak of the hits above the resting baseline against a "
            f"lone pulse. The reset carries at most {limit * 1e9:.0f} nA (the CSA's measured current "
            "limit), so a mean current above it drives the CSA out of its range and the point is marked "
            "saturated.",
            "",
            "The hit efficiency and the gain shift in percent are given next.",
            "",
        ]
        rows = []
        for rate in RATES_HZ:
            row = [f"{rate:.0e}"]
            for charge in PILEUP_FC:
                value = dict(results[charge])[rate]
                row.append("saturated" if value is None else f"{value[0]:.3f}, {value[1]:+.2f}")
            rows.append(row)
        text += table(["Rate (Hz)"] + [f"{charge} fC" for charge in PILEUP_FC], rows)
        text += [".. image:: model_pileup.png", ""]
    except (MeasurementError, ValueError) as error:
        failures.append(f"pile-up: {error}")
        text += [f"The pile-up record failed: {error}.", ""]

    # 3 ENC against the detector
    text += ["3 ENC against detector capacitance", "----------------------------------", ""]
    try:
        rows = []
        for detector in DETECTORS_PF:
            terms = model.enc_terms(parameters, detector * 1e-12)
            terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
            rows.append((detector, terms))
        plot_enc(images / "model_enc_cd.png", rows)
        text += [
            "The series and flicker terms grow with the detector and the amplifier's own input "
            f"capacitance ({parameters['noise']['amplifier_f'] * 1e12:.1f} pF), while the parallel "
            "term and the shaper's own noise stay, each weighted by the model's shaper at its own "
            "peaking time. The next table gives the ENC in e- rms.",
            "",
        ]
        text += table(["Detector (pF)", "Series", "Flicker", "Parallel", "Shaper", "Total"],
                      [[f"{detector}", *(f"{terms[name]:.0f}" for name in
                                         ("series", "flicker", "parallel", "shaper", "total"))]
                       for detector, terms in rows])
        text += [".. image:: model_enc_cd.png", ""]
    except (MeasurementError, ValueError) as error:
        failures.append(f"ENC against the detector: {error}")
        text += [f"The ENC record failed: {error}.", ""]

    Path(out).write_text("\n".join(text))
    return failures


def write_failure(out, reason):
    Path(out).write_text("\n".join([
        ".. Generated by arosh/model_records.py (make model_records); do not edit by hand.",
        "",
        "Model records",
        "=============",
        "",
        f"The records were not made on the tree of commit {commit()}: {reason}.",
        "",
    ]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", required=True, help="parameters.json of a model bench run")
    parser.add_argument("--run", default="`signoff sim signoff/arosh.toml model --corner tt`",
                        help="the run that wrote the parameters, as the record names it")
    parser.add_argument("--status", type=int, default=0, help="exit code of that run")
    parser.add_argument("--out", default="doc/model_records.rst")
    args = parser.parse_args(argv)

    if args.status != 0:
        write_failure(args.out, f"{args.run} exited with {args.status}")
        print(f"model_records: {args.run} exited with {args.status}", file=sys.stderr)
        return 1
    try:
        parameters = model.load_parameters(args.parameters)
    except MeasurementError as error:
        write_failure(args.out, str(error))
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    failures = write_records(parameters, args.out, Path(args.out).parent, args.run)
    for failure in failures:
        print(f"model_records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
