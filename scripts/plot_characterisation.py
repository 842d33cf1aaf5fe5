# Characterisation plots

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEVICES = ("nfet_01v8", "nfet_01v8_lvt")


def read_table(path):
    """Header comments and rows of a characterisation table."""
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    for row in rows:
        for key, value in row.items():
            try:
                row[key] = float(value)
            except ValueError:
                pass
    return header, rows


def command_of(header):
    return next(line.split(": ", 1)[1] for line in header if line.startswith("# command: "))


def stamp(figure, command):
    figure.text(0.01, 0.005, f"Run: {command}", fontsize=7, ha="left", va="bottom")


def sigma_plot(data, record, command, path):
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.6))
    temp = record["fit_temperature_c"]
    for axis, name in zip(axes, DEVICES):
        device = record["devices"][name]
        shaped, plain = device["shaped"], device["plain"]

        # measured sigma on the grid and at the held-out geometries
        grid = shaped["geometries"]
        x = [1 / math.sqrt(entry["w"] * entry["l"]) for entry in grid]
        axis.plot(x, [entry["sigma_mv"] for entry in grid], "o", color="tab:blue",
                  label=f"fit geometries, {grid[0]['samples']} samples each")
        held = device["held_out"]
        axis.plot([1 / math.sqrt(entry["w"] * entry["l"]) for entry in held],
                  [entry["measured_mv"] for entry in held], "s", mfc="none", color="tab:red",
                  markersize=8, label=f"held out, {held[0]['samples']} samples each")

        # plain Pelgrom line, and the shaped fit where the kit has a shape factor
        span = [0, 1.05 * max(x + [1 / math.sqrt(e["w"] * e["l"]) for e in held])]
        axis.plot(span, [plain["a_vt_mv_um"] * value for value in span], "-", color="tab:gray",
                  label=f"A_VT / sqrt(WL), A_VT = {plain['a_vt_mv_um']:.3f} mV um")
        if device["kit"]["shape_rule"] != "g = 1":
            axis.plot(x, [entry["predicted_mv"] for entry in grid], "x", color="tab:green",
                      label=f"A_VT g / sqrt(WL), A_VT = {shaped['a_vt_mv_um']:.3f} mV um")
            axis.plot([1 / math.sqrt(e["w"] * e["l"]) for e in held],
                      [entry["predicted_mv"] for entry in held], "+", color="tab:green",
                      markersize=10, label="shaped prediction at the held-out sizes")
        axis.plot(span, [device["kit"]["coefficient_mv_um"] * value for value in span], ":",
                  color="black", label=f"kit coefficient {device['kit']['coefficient_mv_um']:.3f} mV um")
        axis.set_title(f"{name} at {temp:g} degC")
        axis.set_xlabel("1 / sqrt(W L)  (1/um)")
        axis.set_ylabel("sigma(Vth)  (mV)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    stamp(figure, command)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=120)
    plt.close(figure)


def temperature_plot(data, command, path):
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.6), sharey=True)
    for axis, name in zip(axes, DEVICES):
        rows = [row for row in data[name] if row["role"] == "grid"]
        width = min(row["w_um"] for row in rows)
        lengths = sorted({row["l_um"] for row in rows})
        for length in lengths:
            chosen = sorted((row for row in rows if row["w_um"] == width and row["l_um"] == length),
                            key=lambda row: row["temp_c"])
            axis.semilogy([row["temp_c"] for row in chosen],
                          [row["terminal_median_a"] for row in chosen], "o-",
                          label=f"terminal, L = {length:g} um")
        shortest = sorted((row for row in rows if row["w_um"] == width and row["l_um"] == lengths[0]),
                          key=lambda row: row["temp_c"])
        axis.semilogy([row["temp_c"] for row in shortest],
                      [row["junction_median_a"] for row in shortest], "k--",
                      label="drain junction part")
        axis.fill_between([row["temp_c"] for row in shortest],
                          [row["terminal_p05_a"] for row in shortest],
                          [row["terminal_p95_a"] for row in shortest], color="tab:blue", alpha=0.15,
                          label=f"5 to 95% band, L = {lengths[0]:g} um")
        axis.set_title(f"{name}, W = {width:g} um")
        axis.set_xlabel("temperature  (degC)")
        axis.set_ylabel("median zero-VGS current at VDS = 0.3 V  (A)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7)
    stamp(figure, command)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=120)
    plt.close(figure)


def length_plot(data, command, path):
    figure, axes = plt.subplots(2, 2, figsize=(11, 7.5), sharex=True)
    for column, name in enumerate(DEVICES):
        rows = [row for row in data[name] if row["role"] == "grid"]
        width = min(row["w_um"] for row in rows)
        for temp in sorted({row["temp_c"] for row in rows}):
            chosen = sorted((row for row in rows if row["w_um"] == width and row["temp_c"] == temp),
                            key=lambda row: row["l_um"])
            lengths = [row["l_um"] for row in chosen]
            axes[0, column].semilogx(lengths, [1e3 * row["vth_mean_v"] for row in chosen], "o-",
                                     label=f"{temp:g} degC")
            axes[1, column].loglog(lengths, [row["channel_median_a"] for row in chosen], "o-",
                                   label=f"{temp:g} degC")
        axes[0, column].set_title(f"{name}, W = {width:g} um")
        axes[0, column].set_ylabel("mean Vth at 100 nA x W/L  (mV)")
        axes[1, column].set_ylabel("median zero-VGS channel current  (A)")
        axes[1, column].set_xlabel("L  (um)")
        lengths = sorted({row["l_um"] for row in rows})
        for axis in axes[:, column]:
            axis.set_xticks(lengths, [f"{length:g}" for length in lengths])
            axis.minorticks_off()
            axis.grid(alpha=0.3)
            axis.legend(fontsize=7)
    stamp(figure, command)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the characterisation tables.")
    parser.add_argument("--data", default="data/characterisation")
    parser.add_argument("--out", default="doc/characterisation")
    args = parser.parse_args(argv)
    data_folder, out = Path(args.data), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # read the tables and the fit
    data, commands = {}, set()
    for name in DEVICES:
        header, rows = read_table(data_folder / f"distributions_{name}.csv")
        data[name] = rows
        commands.add(command_of(header))
    record = json.loads((data_folder / "fit.json").read_text())
    commands.add(record["command"])
    if len(commands) != 1:
        print(f"plot: the tables come from different runs: {sorted(commands)}", file=sys.stderr)
        return 1
    command = commands.pop()

    # draw each figure
    for name, draw in (("sigma_vth.png", lambda path: sigma_plot(data, record, command, path)),
                       ("zero_vgs_temperature.png", lambda path: temperature_plot(data, command, path)),
                       ("length_trend.png", lambda path: length_plot(data, command, path))):
        draw(out / name)
        print(f"plot: wrote {out / name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
