# ============================================================================
# walk.py  Threshold crossing times and time walk
# ============================================================================

"""Time walk of the HIT edge between charges, from a transient record.

Each pulse is timed from its own injection instant: the first rising
crossing of the HIT output through half the supply, and beside it the first
rising crossing of the shaper output through the threshold level. The walk
is the spread of the HIT delays over the charges.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from arosh.wrdata import MeasurementError, read_keys, read_table


def rising_crossing(time, signal, level, start, stop):
    """First upward crossing of level in [start, stop), interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = np.flatnonzero((time >= start) & (time < stop))
    if window.size < 2:
        raise MeasurementError(f"no samples between {start:.4g} s and {stop:.4g} s")
    if signal[window[0]] >= level:
        raise MeasurementError(f"signal already above {level:.4g} at {start:.4g} s")
    for index in window[1:]:
        if signal[index - 1] < level <= signal[index]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasurementError(f"no rising crossing of {level:.4g} between {start:.4g} s and {stop:.4g} s")


def walk(delays):
    """Largest minus smallest delay, with the smallest charge the slowest.

    delays maps charge to delay. A larger charge must never be slower than a
    smaller one by more than the timing resolution, which catches swapped
    edges and swapped pulses.
    """
    if len(delays) < 2:
        raise MeasurementError("walk needs at least two charges")
    charges = sorted(delays)
    for smaller, larger in zip(charges, charges[1:]):
        if delays[larger] > delays[smaller] + 50e-12:
            raise MeasurementError(
                f"{larger:g} fC is slower than {smaller:g} fC: swapped edges or pulses")
    values = [delays[charge] for charge in charges]
    return max(values) - min(values)


def measure(table, injections, hit_level, sho_level, window_s):
    """HIT and SHO crossing times for each (charge, instant), and the walk."""
    time = table["time"]
    hit_times, sho_times = {}, {}
    for charge, instant in injections:
        hit_times[charge] = rising_crossing(time, table["hit"], hit_level, instant, instant + window_s)
        sho_times[charge] = rising_crossing(time, table["sho"], sho_level, instant, instant + window_s)
    delays = {charge: hit_times[charge] - instant for charge, instant in injections}
    return hit_times, sho_times, delays, walk(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window-ns", type=float, default=200.0)
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir)

    try:
        setup = read_keys(run_dir / "walk_setup.txt")
        table = read_table(run_dir / "walk_wave.txt")
        for name in ("time", "hit", "sho"):
            if name not in table:
                raise MeasurementError(f"walk_wave.txt lacks {name}")
        injections = []
        for key, value in setup.items():
            if key.startswith("inject_") and key.endswith("fc_ns"):
                injections.append((float(key[len("inject_"):-len("fc_ns")].replace("p", ".")), value * 1e-9))
        if len(injections) < 2:
            raise MeasurementError("walk_setup.txt names fewer than two injections")
        hit_times, sho_times, delays, spread = measure(
            table, sorted(injections), setup["vdd"] / 2, setup["sho_level_v"], args.window_ns * 1e-9)
    except (MeasurementError, KeyError) as error:
        print(f"walk: {error}", file=sys.stderr)
        return 1

    for charge, instant in sorted(injections):
        name = f"{charge:g}".replace(".", "p")
        print(f"sho_cross_{name}fc_ns = {(sho_times[charge] - instant) * 1e9:.3f}")
        print(f"hit_{name}fc_ns = {(hit_times[charge] - instant) * 1e9:.3f}")
    print(f"walk_ns = {spread * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
