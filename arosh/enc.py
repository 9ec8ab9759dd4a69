# ============================================================================
# enc.py  Equivalent noise charge from .noise and a pulse
# ============================================================================

"""ENC estimate from an ngspice .noise run and a transient in the same run.

ngspice's devices are silent in transient, so the ENC is the integrated
output noise of the .noise analysis divided by the output peak that one
electron gives. Every figure this module prints is an estimate from .noise.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from arosh.wrdata import MeasurementError, read_keys, read_table

ELECTRON_C = 1.602176634e-19


def integrate_density(frequency, density_v2):
    """Mean square from a density in V^2/Hz, exact for a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    density_v2 = np.asarray(density_v2, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasurementError("frequency must be positive and rising")
    if np.any(density_v2 < 0):
        raise MeasurementError("negative noise density")

    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = density_v2[:-1], density_v2[1:]
    trapezoid = (f2 - f1) * (s1 + s2) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        power_law = s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
        one_over_f = s1 * f1 * np.log(f2 / f1)
    positive = (s1 > 0) & (s2 > 0)
    segments = np.where(np.abs(slope + 1) > 1e-6, power_law, one_over_f)
    return float(np.sum(np.where(positive, segments, trapezoid)))


def pulse_peak(time, signal, inject_s):
    """Peak of the pulse above the baseline held just before injection."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = time < inject_s
    after = time >= inject_s
    if before.sum() < 2 or after.sum() < 2:
        raise MeasurementError("the injection instant lies outside the pulse record")
    baseline = signal[before][-1]
    peak = float(np.max(signal[after]) - baseline)
    if peak <= 0:
        raise MeasurementError("the pulse has no positive peak")
    return peak


def enc_electrons(noise_rms_v, peak_v, charge_c):
    """Noise over the output peak of one electron."""
    if charge_c <= 0 or peak_v <= 0:
        raise MeasurementError("charge and peak must be positive")
    volts_per_electron = peak_v / (charge_c / ELECTRON_C)
    return noise_rms_v / volts_per_electron


# Per-device columns of an ngspice .noise run. A MOSFET's total is
# onoise.m.PATH.msky130_fd_pr__TYPE and a kit resistor's is the sum of
# onoise_r.PATH.rbody and onoise_r.PATH.rhead; a plain resistor is
# onoise_r.PATH. Every other column is a component of one of those totals.
MOS_TOTAL      = re.compile(r"onoise\.m\.(?P<device>.+)\.m?sky130_fd_pr__\w+")
MOS_COMPONENT  = re.compile(r"onoise\.m\..+\.(1overf|id|ig[bds]|rb[dps][bds]|r[dgs])")
RESISTOR       = re.compile(r"onoise_r\.(?P<device>.+?)(?P<part>\.rbody|\.rhead)?")
RESISTOR_SPLIT = re.compile(r"onoise_r\..+_(thermal|1overf)")


def device_shares(columns):
    """Mean square of each noisy device, from ngspice's per-device densities."""
    frequency = columns["frequency"]
    shares = {}
    for name, density in columns.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        if MOS_COMPONENT.fullmatch(name) or RESISTOR_SPLIT.fullmatch(name):
            continue
        match = MOS_TOTAL.fullmatch(name) or RESISTOR.fullmatch(name)
        if not match:
            raise MeasurementError(f"unknown noise column {name}")
        device = match.group("device")
        shares[device] = shares.get(device, 0.0) + integrate_density(frequency, density)
    return shares


def group_shares(shares, groups):
    """Mean square of each named group of devices, by instance path prefix."""
    totals = {}
    for name, prefix in groups.items():
        members = [value for device, value in shares.items()
                   if device == prefix or device.startswith(prefix + ".")]
        if not members:
            raise MeasurementError(f"group {name}: no device under {prefix}")
        totals[name] = sum(members)
    return totals


def label(device):
    """Figure name for a device path such as xchain.xcsa.xm1."""
    return re.sub(r"[^0-9a-z]+", "_", device.lower()).strip("_")


def parse_groups(specs):
    groups = {}
    for spec in specs:
        name, separator, prefix = spec.partition("=")
        if not separator or not name or not prefix:
            raise MeasurementError(f"group {spec!r} is not NAME=PREFIX")
        groups[name] = prefix
    return groups


def measure(run_dir, charge_fc, inject_s):
    run_dir = Path(run_dir)
    columns = read_table(run_dir / "noise_density.txt")
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise MeasurementError("noise_density.txt lacks frequency or onoise_spectrum")
    pulse = read_table(run_dir / "noise_pulse.txt")
    if "time" not in pulse:
        raise MeasurementError("noise_pulse.txt lacks time")
    signal = [name for name in pulse if name != "time"]
    if len(signal) != 1:
        raise MeasurementError("noise_pulse.txt must hold time and one signal")

    total_v2 = integrate_density(columns["frequency"], columns["onoise_spectrum"])
    peak = pulse_peak(pulse["time"], pulse[signal[0]], inject_s)
    enc = enc_electrons(np.sqrt(total_v2), peak, charge_fc * 1e-15)
    shares = device_shares(columns)
    return enc, total_v2, peak, shares


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--charge-fc", type=float, default=None)
    parser.add_argument("--inject-ns", type=float, default=None)
    parser.add_argument("--group", action="append", default=[],
                        help="NAME=PREFIX, the share of every device under an instance path")
    args = parser.parse_args(argv)

    try:
        setup = read_keys(Path(args.run_dir) / "noise_setup.txt")
        charge_fc = args.charge_fc if args.charge_fc is not None else setup["charge_fc"]
        inject_s = (args.inject_ns if args.inject_ns is not None else setup["inject_ns"]) * 1e-9
        enc, total_v2, peak, shares = measure(args.run_dir, charge_fc, inject_s)
        groups = group_shares(shares, parse_groups(args.group))
    except (MeasurementError, KeyError) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1

    print("* ENC below is an estimate from .noise")
    print(f"enc_e = {enc:.1f}")
    print(f"noise_rms_mv = {np.sqrt(total_v2) * 1e3:.4f}")
    print(f"peak_per_fc_mv = {peak / charge_fc * 1e3:.4f}")
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    for device, mean_square in ranked[:10]:
        print(f"share_{label(device)}_pct = {100 * mean_square / total_v2:.2f}")
    for name, mean_square in groups.items():
        print(f"share_{label(name)}_pct = {100 * mean_square / total_v2:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
