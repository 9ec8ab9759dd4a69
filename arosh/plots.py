# ============================================================================
# plots.py  Datasheet curves from the channel's bench runs
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from arosh.walk import rising_crossing  # noqa: E402
from arosh.wrdata import MeasurementError, read_table  # noqa: E402

CHARGES_FC = [1, 5, 10, 20, 50, 100]
ARRIVAL_NS = 100.0
THRESHOLD_MV = 12.0
SIZE = (6.0, 3.6)
DPI = 110


def run_folder(runs, bench, corner):
    for folder in (Path(run) / "spec" / bench / corner for run in runs):
        if folder.is_dir():
            return folder
    raise MeasurementError(f"no run of {bench} at {corner} in {', '.join(map(str, runs))}")


def printed(folder, name):
    for log in ("run.log", "post.log"):
        path = folder / log
        match = re.search(rf"^{re.escape(name)} = (\S+)", path.read_text(), re.M) if path.is_file() else None
        if match:
            return float(match.group(1))
    raise MeasurementError(f"{folder}: {name} not printed")


def logic_traces(axes, time, traces):
    """Logic signals stacked from the top, each scaled to its supply of 1.8 V."""
    for offset, (label, values) in enumerate(traces):
        axes.plot(time, values / 1.8 + 1.3 * (len(traces) - 1 - offset), label=label)
    axes.set(yticks=[])
    axes.legend(fontsize=8, loc="right")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: {path}")


# ----------------------------------------------------------------------------
# Block diagram
# ----------------------------------------------------------------------------

BLOCKS = {
    "detector\n30 pF": (0.2, 2.0),
    "arosh_csa": (2.0, 2.0),
    "arosh_shaper": (3.8, 2.0),
    "arosh_disc": (5.6, 2.0),
    "HIT gate\nAND3, latch": (7.4, 2.0),
    "arosh_bias": (3.8, 0.4),
    "arosh_seq\n100 MHz": (6.5, 3.6),
}

WIRES = [
    ("detector\n30 pF", "arosh_csa", "IN"),
    ("arosh_csa", "arosh_shaper", "CSO"),
    ("arosh_shaper", "arosh_disc", "SHO"),
    ("arosh_disc", "HIT gate\nAND3, latch", "DISC"),
]


def plot_block_diagram(out):
    figure, axes = plt.subplots(figsize=(SIZE[0] * 1.5, SIZE[1]))
    width, height = 1.3, 0.8
    for name, (x, y) in BLOCKS.items():
        axes.add_patch(plt.Rectangle((x, y), width, height, fill=False, lw=1.2))
        axes.text(x + width / 2, y + height / 2, name, ha="center", va="center", fontsize=8)

    def arrow(start, end, label="", shift=0.0):
        axes.annotate("", xy=end, xytext=start, arrowprops={"arrowstyle": "->", "lw": 1})
        if label:
            axes.text((start[0] + end[0]) / 2 + shift, (start[1] + end[1]) / 2 + 0.08, label,
                      ha="center", fontsize=7)

    for source, sink, label in WIRES:
        (x0, y0), (x1, y1) = BLOCKS[source], BLOCKS[sink]
        arrow((x0 + width, y0 + height / 2), (x1, y1 + height / 2), label)
    arrow((8.7, 2.4), (9.4, 2.4), "HIT")
    arrow((5.1, 0.8), (5.6, 2.0), "IB", 0.15)
    arrow((3.8, 0.8), (2.8, 2.0), "IB", -0.15)
    arrow((4.45, 1.2), (4.45, 2.0), "IB", 0.15)
    arrow((6.5, 4.1), (2.65, 2.8), "FAST")
    arrow((6.5, 3.8), (4.45, 2.8), "FAST")
    arrow((6.8, 3.6), (6.0, 2.8), "SHIFT", -0.3)
    arrow((6.6, 2.8), (7.3, 3.6), "DISC", 0.35)
    arrow((7.6, 3.6), (8.05, 2.8), "GATE", 0.3)
    arrow((4.9, 2.8), (5.6, 2.7), "")
    axes.text(4.9, 3.0, "THR, TRIM, BASELINE", fontsize=7, ha="center")
    axes.set(xlim=(0, 9.8), ylim=(0, 4.6))
    axes.axis("off")
    save(figure, out)


# ----------------------------------------------------------------------------
# Pulse shapes, gain and walk of the shaped edge
# ----------------------------------------------------------------------------

def pulse_waves(folder):
    waves = {}
    for charge in CHARGES_FC:
        table = read_table(folder / f"gain_wave_{charge}.txt")
        sho = table["v(xch.sho)"]
        waves[charge] = (table["time"] * 1e9 - ARRIVAL_NS, (sho - sho[0]) * 1e3)
    return waves


def plot_pulses(waves, out):
    figure, (absolute, normalised) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for charge, (time, sho) in waves.items():
        absolute.plot(time, sho, label=f"{charge} fC")
        normalised.plot(time, sho / sho.max(), label=f"{charge} fC")
    absolute.set(xlabel="time after charge (ns)", ylabel="SHO - baseline (mV)", xlim=(-20, 250))
    normalised.set(xlabel="time after charge (ns)", ylabel="SHO / peak", xlim=(-20, 250))
    absolute.legend(fontsize=8)
    for axes in (absolute, normalised):
        axes.grid(alpha=0.3)
    save(figure, out)


def plot_gain(folder, out):
    charges = np.array([q for q in [1, 5, 10, 20, 50, 100, 115]])
    peaks = np.array([printed(folder, f"peak_mv_{q}") for q in charges])
    gain = printed(folder, "gain_mv_per_fc")
    residual = 100 * (peaks - gain * charges) / (gain * 100)

    figure, (transfer, error) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    transfer.plot(charges, peaks, "o-")
    transfer.plot(charges, gain * charges, "--", label=f"{gain:.2f} mV/fC, fit 5 to 50 fC")
    transfer.set(xlabel="charge (fC)", ylabel="peak above baseline (mV)")
    transfer.legend(fontsize=8)
    error.plot(charges, residual, "o-")
    error.set(xlabel="charge (fC)", ylabel="deviation (% of 100 fC)")
    for axes in (transfer, error):
        axes.grid(alpha=0.3)
    save(figure, out)


def plot_walk(waves, walk_folder, out):
    charges = np.array(CHARGES_FC[1:])
    crossing = np.array([rising_crossing(*waves[q], THRESHOLD_MV, -np.inf, np.inf) for q in charges])
    hits = [printed(walk_folder, f"hit_{q}fc_ns") for q in (5, 100)]
    edges = [printed(walk_folder, f"sho_cross_{q}fc_ns") for q in (5, 100)]
    walk = printed(walk_folder, "walk_ns")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(charges, crossing, "o-", label="SHO at 12 mV, gain run")
    axes.plot([5, 100], edges, "s", label="SHO at the placed threshold, walk run")
    axes.plot([5, 100], hits, "D-", label=f"HIT, walk run, walk {walk:.2f} ns")
    axes.set(xscale="log", xlabel="charge (fC)", ylabel="time after the charge (ns)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, out)


# ----------------------------------------------------------------------------
# Wake-up and rate
# ----------------------------------------------------------------------------

def plot_wakeup(folder, out):
    table = read_table(folder / "wakeup_wave.txt")
    time = table["time"] * 1e6
    reference = table["v(xref.sho)"]

    figure, (logic, baseline) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4),
                                             gridspec_kw={"height_ratios": [1, 2]})
    logic_traces(logic, time, [(name.upper(), table[f"v({name})"]) for name in ["pd", "fast_csa", "gate"]])
    for name, label in [("xlow.sho", "IN from 0 V"), ("xhigh.sho", "IN from VDD")]:
        baseline.plot(time, (table[f"v({name})"] - reference) * 1e3, label=label)
    baseline.axhspan(-3, 3, color="grey", alpha=0.2, label="3 mV")
    baseline.set(ylim=(-20, 20), xlabel="time (us)", ylabel="SHO - reference (mV)")
    baseline.legend(fontsize=8)
    baseline.grid(alpha=0.3)
    save(figure, out)


def plot_hit(folder, out):
    table = read_table(folder / "walk_timing.txt")
    time = table["time"] * 1e9
    window = (time > 5150) & (time < 5450)
    sho = table["sho"]

    figure, (analog, logic) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4),
                                           gridspec_kw={"height_ratios": [1, 2]})
    analog.plot(time[window], (sho[window] - sho[window][0]) * 1e3)
    analog.set(ylabel="SHO (mV)")
    analog.grid(alpha=0.3)
    logic_traces(logic, time[window], [(name.split(".")[-1].upper(), table[f"v({name})"][window])
                                       for name in ["disc", "xtb.shift", "xtb.gate", "hit"]])
    logic.set(xlabel="time (ns)")
    save(figure, out)


def plot_rate(folder, out):
    table = read_table(folder / "rate_wave.txt")
    time = table["time"] * 1e6
    pin = table["v(baseline)"]

    figure, (sho, hit) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4),
                                      gridspec_kw={"height_ratios": [3, 1]})
    sho.plot(time, (table["v(xtb.xch.sho)"] - pin) * 1e3, label="20 fC train and 3 fC pulses")
    sho.plot(time, (table["v(sho_leak)"] - pin) * 1e3, label="50 nA detector current")
    sho.axhline(THRESHOLD_MV, color="grey", ls="--", lw=0.8)
    sho.set(ylim=(-20, 60), ylabel="SHO - BASELINE (mV)")
    sho.legend(fontsize=8)
    sho.grid(alpha=0.3)
    hit.plot(time, table["v(hit)"], color="black")
    hit.set(xlabel="time (us)", ylabel="HIT (V)")
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from bench runs")
    parser.add_argument("runs", type=Path, nargs="+", help="folders of signoff sim runs (their --out)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    try:
        plot_block_diagram(args.out / "block_diagram.png")
        gain = run_folder(args.runs, "gain", args.corner)
        waves = pulse_waves(gain)
        plot_pulses(waves, args.out / "pulse_shapes.png")
        plot_gain(gain, args.out / "gain_linearity.png")
        walk = run_folder(args.runs, "walk", args.corner)
        plot_walk(waves, walk, args.out / "walk.png")
        plot_hit(walk, args.out / "hit_timing.png")
        plot_wakeup(run_folder(args.runs, "wakeup", args.corner), args.out / "wakeup.png")
        plot_rate(run_folder(args.runs, "rate", args.corner), args.out / "rate.png")
    except (MeasurementError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
