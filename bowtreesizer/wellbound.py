# Isolated-well bound of the path leakage

import json
from pathlib import Path

from . import bench, order
from . import ranks as rankslib
from .well import CORNERS, QUANTITIES, SELECTED, TEMPS, path_lines, path_leakage, probe, well_cells

PROBABILITY = 0.95
OFFSETS = (0.0, 1e-3, 3e-3)
LOAD = "8f"
LAG = 0.01
SWEEP_STEP = 0.005
RESIDUAL_LIMIT = 1.0
CHANNEL_SHIFTS = [0.0025 * step for step in range(-2, 19)]
RUNS = bench.RUNS / "wellbound"


class WellBoundError(RuntimeError):
    pass


def well_name(offset):
    return f"v{round(1e3 * offset):d}mv"


def wells(offsets=OFFSETS):
    """Well settings: at VSS, then at V(VCL) plus each offset."""
    settings = [{"name": "vss", "gain": 0, "offset": 0.0}]
    settings += [{"name": well_name(offset), "gain": 1, "offset": offset} for offset in offsets]
    return settings


def rank_shift(record, n=None):
    """Weak end of rank n's 95% interval and the expected shift, in V."""
    n = record["n"] if n is None else n
    sigma, leaves = record["sigma_vth"], record["leaves"]
    return {"n": n, "sigma": sigma, "leaves": leaves,
            "weak": order.rank_quantile(n, leaves, sigma, PROBABILITY),
            "expected": order.expected_shift(n, leaves, sigma)}


def render_deck(design, corner, shift, offsets=OFFSETS, temps=TEMPS, structure="leaf"):
    """Deck of one corner and the result keys that it must print."""
    lines, terminals = path_lines(design, structure)
    leaf, dut = SELECTED[structure]
    window = design["window"]
    levels = [{"name": "vm1", "volts": window["vm1"]}, {"name": "vm2", "volts": window["vm2"]}]
    devices = sorted({terminal.device for terminal in terminals})
    probes = [{"device": probe(design, device), "key": device.replace(".", "_"), "quantity": quantity}
              for device in devices for quantity in QUANTITIES]
    settings = wells(offsets)
    knee_wells = [settings[0], settings[1]]
    deck = bench.render(
        "well_bound.spice.j2", kit=design["design"]["kit"], corner=corner, vdd=CORNERS[corner],
        cells=well_cells(design), path=lines, levels=levels, wells=settings,
        knee_wells=knee_wells, temps=temps, load=LOAD, shift=shift, probes=probes,
        held_dut=probe(design, dut), free_dut=probe(design, dut, "xfree"),
        high_dut=probe(design, dut, "xhigh"), leaf=leaf,
        lag=LAG, sweep_step=SWEEP_STEP)
    keys = ["delvto.unshifted", "delvto.shifted"]
    for temp in temps:
        for level in levels:
            for well in settings:
                stem = f"t{temp}.{level['name']}.{well['name']}"
                keys += [f"{stem}.{name}" for name in ("vcl", "well", "well_supply", "stall",
                                                       "stall_high", "dnw_per_um2")]
                keys += [f"{stem}.{p['key']}.{p['quantity']}" for p in probes]
        keys += [f"t{temp}.knee.{well['name']}" for well in knee_wells]
    return deck, keys, terminals, levels, settings


def run_corner(design, corner, shift, runs=RUNS, offsets=OFFSETS, temps=TEMPS, structure="leaf"):
    """Run one corner's deck and return a row per temperature, level and well."""
    deck, keys, terminals, levels, settings = render_deck(design, corner, shift, offsets, temps,
                                                          structure)
    print(f"wellbound: running {corner} at {CORNERS[corner]} V, "
          f"{', '.join(f'{t} degC' for t in temps)}, wells {', '.join(w['name'] for w in settings)}",
          flush=True)
    results = bench.run(f"well_bound_{structure}_{corner}", deck, keys, runs=runs)

    # check the shift, the held VCL and the well
    bench.check_shift(results, shift, corner)
    rows = []
    for temp in temps:
        for level in levels:
            for well in settings:
                stem = f"t{temp}.{level['name']}.{well['name']}"
                if abs(results[f"{stem}.vcl"] - level["volts"]) > 1e-6:
                    raise WellBoundError(f"{stem}: VCL sits at {results[f'{stem}.vcl']} V")
                target = well["gain"] * level["volts"] + well["offset"]
                if abs(results[f"{stem}.well"] - target) > 1e-6:
                    raise WellBoundError(f"{stem}: the well sits at {results[f'{stem}.well']} V, "
                                         f"not {target} V")
                row = {"corner": corner, "vdd": CORNERS[corner], "temp": temp,
                       "level": level["name"], "vcl": level["volts"], "well": well["name"],
                       "well_supply": results[f"{stem}.well_supply"],
                       "stall": results[f"{stem}.stall"],
                       "stall_high": results[f"{stem}.stall_high"],
                       "dnw_per_um2": results[f"{stem}.dnw_per_um2"]}
                row.update(path_leakage(results, stem, terminals))
                row["ratio"] = row["j"] / row["dut"]
                rows.append(row)
    knees = {(corner, temp, well["name"]): results[f"t{temp}.knee.{well['name']}"]
             for temp in temps for well in settings[:2]}
    return rows, knees


def lower_pairs(record, limit=RESIDUAL_LIMIT):
    """Scan pairs whose compensated residual stays within the limit, lowest rank n first."""
    kept = [pair for pair in record["scan"] if pair["residual"] <= limit]
    if not kept:
        raise WellBoundError(f"no pair of the scan stays within {limit} degC")
    return sorted(kept, key=lambda pair: (pair["n"], pair["residual"]))


def channel_tables(design, corners, vds_levels, runs=RUNS, temps=(27.0, 100.0)):
    """Channel tables of the DUT against shift, by corner and drain level."""
    tables = {}
    for name, vds in vds_levels.items():
        for corner in corners:
            table, _ = rankslib.simulate_channels(design, corner, CHANNEL_SHIFTS, list(temps), vds,
                                                  runs=Path(runs) / f"channels_{name}")
            tables[(corner, name)] = table
    return tables


def record(path):
    return json.loads(Path(path).read_text())
