# Leakage inventory of the selected path

import csv
import io
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, netlist

CORNERS = ("tt", "ss", "ff")

# A path diffusion leaks about 1e-20 A at -40 degC, which gmin at 1e-18 S would hide
# under 3e-19 A at 0.3 V, so the junction deck runs far lower.
JUNCTION_GMIN = 1e-24
TEMPERATURES = (-40, 0, 27, 50, 75, 100, 125)


class SizingError(RuntimeError):
    pass


def leaf_device(design, k):
    """Instance path of DUT k, or of the reference device for k = leaves."""
    try:
        return netlist.sensing_device(design, k)
    except ValueError as error:
        raise SizingError(str(error)) from None


def terminals(design, k):
    """Every diffusion terminal on the nodes of the path to DUT k, its own drain included."""
    devices = netlist.flatten(netlist.render_core(design), design["design"]["name"])
    target = leaf_device(design, k)
    nodes = netlist.path_nodes(devices, target)
    rows = []
    for path, model, (drain, gate, source, bulk), parameters in devices:
        for terminal, node, area, perimeter in (("d", drain, "ad", "pd"), ("s", source, "as", "ps")):
            if node in nodes:
                rows.append({"node": node, "level": nodes.index(node), "device": path,
                             "terminal": terminal, "model": model, "w": float(parameters["w"]),
                             "l": float(parameters["l"]), "area": float(parameters[area]),
                             "perimeter": float(parameters[perimeter])})
    return rows


def kinds(rows):
    """Distinct (model, w, l, area, perimeter) diffusions, which share one simulation each."""
    return sorted({(r["model"], r["w"], r["l"], r["area"], r["perimeter"]) for r in rows})


def simulate(design, rows, levels, temps=TEMPERATURES, corners=CORNERS, runs=bench.RUNS,
             workers=3):
    """Junction current of each distinct diffusion at each corner, level and temperature.

    Each diffusion is the drain of a device of its own model with gate, source and bulk
    at 0 V. Its current is the model's own drain junction [ibd], so the channel that
    also flows plays no part, and the kit's separate diode model is not used.
    """
    distinct = kinds(rows)
    lines, probes = [], []
    for index, (model, w, l, area, perimeter) in enumerate(distinct):
        spec = {"model": model, "w": w, "l": l}
        lines.append(netlist.device(f"J{index}", ["NODE", "0", "0", "0"], spec,
                                    (area, perimeter), (0.0, 0.0)))
        probes.append(f"m.xj{index}.m{model}")

    def run(corner):
        deck = bench.render("junctions.spice.j2", kit=design["design"]["kit"], gmin=JUNCTION_GMIN,
                            corner=corner,
                            levels=levels, temps=temps, devices=lines, probes=probes)
        keys = [f"v{v}.t{t}.d{d}" for v in range(len(levels)) for t in temps
                for d in range(len(distinct))]
        print(f"size: simulating {len(distinct)} diffusions at {corner}", flush=True)
        return bench.run(f"junctions_{corner}", deck, keys, runs=runs)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(corners, pool.map(run, corners)))
    table = {}
    for corner in corners:
        for v, level in enumerate(levels):
            for t in temps:
                for d, kind in enumerate(distinct):
                    table[(corner, level, t, kind)] = results[corner][f"v{v}.t{t}.d{d}"]
    return table


def charge_devices(rows):
    """Each diffusion as the drain of a device of its own on NODE, with the rest at 0 V."""
    lines = []
    for index, row in enumerate(rows):
        spec = {"model": row["model"], "w": row["w"], "l": row["l"]}
        lines.append(netlist.device(f"C{index}", ["NODE", "0", "0", "0"], spec,
                                    (row["area"], row["perimeter"]), (0.0, 0.0)))
    return lines


def path_charge(design, rows, low, high, temp=27, runs=bench.RUNS, name="path_charge",
                current=None):
    """Charge that the given diffusions take from low to high at tt, in C.

    A ramped source gives it as the integral of its current over 1 us. With a
    steady current instead, the deck times the rise, so the two agree only if
    both are right.
    """
    lines = charge_devices(rows)
    ramp = 1e-6 if current is None else 1e-3
    deck = bench.render("path_charge.spice.j2", kit=design["design"]["kit"], corner="tt",
                        low=low, high=high, ramp=ramp, step=ramp / 1000, temp=temp,
                        devices=lines, current=current, segments=())
    print(f"size: charging {len(rows)} diffusions from {low} V to {high} V", flush=True)
    return bench.run(name, deck, ["charge"], runs=runs)["charge"]


def swing_charges(design, rows, levels, temp=27, corner="tt", runs=bench.RUNS, name="swing_charge"):
    """Charge that the given diffusions take between each pair of neighbouring levels, in C.

    One ramp from the first level to the last gives every segment, because
    the ramp is linear and each segment is the integral of its current over
    the time that the ramp spends between the two levels.
    """
    levels = [float(level) for level in levels]
    if len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise SizingError(f"levels must rise and hold at least two values, not {levels}")
    lines = charge_devices(rows)
    ramp = 1e-6
    span = levels[-1] - levels[0]
    times = [ramp * (level - levels[0]) / span for level in levels]
    deck = bench.render("path_charge.spice.j2", kit=design["design"]["kit"], corner=corner,
                        low=levels[0], high=levels[-1], ramp=ramp, step=ramp / 2000, temp=temp,
                        devices=lines, current=None, segments=list(zip(times, times[1:])))
    print(f"size: charging {len(rows)} diffusions over {len(levels) - 1} segments from "
          f"{levels[0]} V to {levels[-1]} V", flush=True)
    keys = [f"segment{index}" for index in range(len(levels) - 1)]
    results = bench.run(name, deck, keys + ["charge"], runs=runs)
    return [results[key] for key in keys]


def inventory(design, ks, runs=bench.RUNS, workers=3):
    """Terminals of each path in ks and the junction current of each distinct diffusion."""
    window = design["window"]
    levels = [window["vm1"], window["vm2"]]
    paths = {k: terminals(design, k) for k in ks}
    every = [row for rows in paths.values() for row in rows]
    table = simulate(design, every, levels, runs=runs, workers=workers)
    return paths, table


def path_totals(paths, table):
    """Sum of the junction currents of each path by DUT, corner, level and temperature."""
    totals = {}
    for (corner, level, temp, kind), current in table.items():
        for k, rows in paths.items():
            count = sum(1 for row in rows if _kind(row) == kind)
            key = (k, corner, level, temp)
            totals[key] = totals.get(key, 0.0) + count * current
    return totals


def _kind(row):
    return (row["model"], row["w"], row["l"], row["area"], row["perimeter"])


def _write_csv(path, title, command, notes, columns, rows):
    text = io.StringIO()
    text.write(f"# {title}\n# command: {command}\n")
    for note in notes:
        text.write(f"# {note}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    temporary = path.with_suffix(".part")
    temporary.write_text(text.getvalue())
    temporary.replace(path)
    print(f"size: wrote {path}", flush=True)


def write_inventory(paths, table, folder, command):
    """Write the terminals, the currents of each diffusion kind and the path totals."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    distinct = sorted({kind for (_, _, _, kind) in table})
    index = {kind: number for number, kind in enumerate(distinct)}
    reference = "k = 256 is the reference path"

    rows = [[k, row["node"], row["level"], row["device"], row["terminal"], row["model"],
             row["w"], row["l"], row["area"], row["perimeter"], index[_kind(row)]]
            for k, path_rows in paths.items() for row in path_rows]
    _write_csv(folder / "path_terminals.csv", "Diffusion terminals on each selected path", command,
               [reference, "level counts the nodes from VCL (0) to the DUT drain; area in um2, "
                           "perimeter in um including the gate edge"],
               ["k", "node", "level", "device", "terminal", "model", "w_um", "l_um", "area_um2",
                "perimeter_um", "kind"], rows)

    rows = [[index[kind], kind[0], kind[1], kind[2], kind[3], kind[4], corner, level, temp,
             f"{current:.5g}"]
            for (corner, level, temp, kind), current in sorted(table.items())]
    _write_csv(folder / "junction_currents.csv", "Junction current of each kind of path diffusion",
               command, ["the FET model's own drain junction [ibd] of a device of that model, "
                         "with gate, source and bulk at 0 V and the node at vcl, gmin 1e-24 S; "
                         "the kit's separate diode model is not used"],
               ["kind", "model", "w_um", "l_um", "area_um2", "perimeter_um", "corner", "vcl_v",
                "temp_c", "current_a"], rows)

    totals = path_totals(paths, table)
    rows = [[k, len(paths[k]), round(sum(r["area"] for r in paths[k]), 5),
             round(sum(r["perimeter"] for r in paths[k]), 5), corner, level, temp, f"{total:.5g}"]
            for (k, corner, level, temp), total in sorted(totals.items())]
    _write_csv(folder / "path_totals.csv", "Junction leakage of each selected path", command,
               [reference, "every diffusion on the path nodes, the DUT drain included"],
               ["k", "terminals", "area_um2", "perimeter_um", "corner", "vcl_v", "temp_c",
                "total_a"], rows)
    return totals
