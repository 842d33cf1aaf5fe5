# Isolated-well bound of the path leakage

import json
from pathlib import Path

from . import bench
from . import ranks as rankslib
from .well import CORNERS, OFFSETS, PROBABILITY, TEMPS, ideal_deck, path_leakage, rank_shift, wells

RESIDUAL_LIMIT = 1.0
CHANNEL_SHIFTS = [0.0025 * step for step in range(-2, 19)]
RUNS = bench.RUNS / "wellbound"


class WellBoundError(RuntimeError):
    pass


def run_corner(design, corner, shift, runs=RUNS, offsets=OFFSETS, temps=TEMPS, structure="leaf"):
    """Run one corner's deck and return a row per temperature, level and well."""
    deck, keys, terminals, levels, settings = ideal_deck(design, corner, shift, offsets, temps,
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
