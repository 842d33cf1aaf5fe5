# Rank pair plots

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bowtreesizer import order  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def residual_plot(record, out):
    """Worst compensated and uncompensated residual against the picked Delta-Vth."""
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharex=True)
    for corner, colour in COLOURS.items():
        best = {}
        for candidate in record["scan"]:
            if corner not in candidate["corners"]:
                continue
            delta = round(1e3 * (candidate["shifts"][1] - candidate["shifts"][0]), 1)
            values = candidate["corners"][corner]
            kept = best.get(delta)
            if kept is None or values["compensated"] < kept["compensated"]:
                best[delta] = values
        deltas = sorted(best)
        for axis, key in zip(axes, ("compensated", "uncompensated")):
            axis.plot(deltas, [best[d][key] for d in deltas], "o-", ms=3, color=colour,
                      label=corner)
    for axis, title in zip(axes, ("with the reference path", "without compensation")):
        axis.set_xlabel("Delta-Vth of the picked ranks (mV)")
        axis.set_ylabel("trimmed residual, 0 to 100 degC (degC)")
        axis.set_title(title)
        axis.set_yscale("log")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, f"Run: {record['command']}", fontsize=6)
    figure.savefig(out, dpi=110)
    plt.close(figure)
    print(f"plot_ranks: wrote {out}", flush=True)


def delta_plot(record, out):
    """Law of Delta-Vth at the chosen ranks, analytic and drawn."""
    m, n, leaves, sigma = record["m"], record["n"], record["leaves"], record["sigma_vth"]
    brute = record["brute_force"]
    low, high = order.draw_pairs(m, n, leaves, brute["populations"], brute["seed"])
    drawn = 1e3 * sigma * (high - low)
    grid = np.linspace(drawn.min(), drawn.max(), 200)
    density = [1e-3 * order.delta_density(1e-3 * d, m, n, leaves, sigma) for d in grid]
    figure, axis = plt.subplots(figsize=(7, 4.5))
    axis.hist(drawn, bins=120, density=True, alpha=0.5, label=f"{brute['populations']} draws, "
              f"seed {brute['seed']}")
    axis.plot(grid, density, "k-", label="joint order statistics")
    for key, style in (("lower", "--"), ("upper", ":")):
        value = 1e3 * record["one_sided_95"][key]
        axis.axvline(value, color="k", ls=style, label=f"one-sided 95% {key}: {value:.1f} mV")
    axis.set_xlabel(f"Delta-Vth of ranks ({m}, {n}) of {leaves} (mV)")
    axis.set_ylabel("density (1/mV)")
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, f"Run: {record['command']}", fontsize=6)
    figure.savefig(out, dpi=110)
    plt.close(figure)
    print(f"plot_ranks: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the rank pair study.")
    parser.add_argument("record", nargs="?", default="data/ranks/tsense256.json")
    parser.add_argument("--out", default="doc/ranks")
    args = parser.parse_args(argv)
    record = json.loads(Path(args.record).read_text())
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    residual_plot(record, out / "residual.png")
    delta_plot(record, out / "delta_vth.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
