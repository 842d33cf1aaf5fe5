# Isolated-well bound of the path leakage

import json
import re
from collections import namedtuple
from pathlib import Path

from . import bench, netlist, order
from . import ranks as rankslib
from .leakage import QUANTITIES, terminal_currents

PROBABILITY = 0.95
CORNERS = {"tt": 1.8, "ss": 1.4, "ff": 1.95}
TEMPS = (27, 100)
OFFSETS = (0.0, 1e-3, 3e-3)
LOAD = "8f"
LAG = 0.01
SWEEP_STEP = 0.005
RESIDUAL_LIMIT = 1.0
CHANNEL_SHIFTS = [0.0025 * step for step in range(-2, 19)]
RUNS = bench.RUNS / "wellbound"

Terminal = namedtuple("Terminal", "device side node role")

# Cells of the path with their tree switches and keepers in WELL
WELL_CELLS = ("tsense_node4", "tsense_switch", "tsense_leaf", "tsense_leafquad")

# Selected leaf node and DUT of the level-4 instances in each structure
SELECTED = {"leaf": ("XLEAF0.LEAF", "xleaf0.xdut"), "leafquad": ("XQUAD.LEAF0", "xquad.xdut0")}


class WellBoundError(RuntimeError):
    pass


def well_name(offset):
    return f"v{round(1e3 * offset):d}mv"


def wells(offsets=OFFSETS):
    """Well settings: at VSS, then at V(VCL) plus each offset."""
    settings = [{"name": "vss", "gain": 0, "offset": 0.0}]
    settings += [{"name": well_name(offset), "gain": 1, "offset": offset} for offset in offsets]
    return settings


def well_cells(design):
    """Path cells with a WELL port on the bulk of every switch and keeper.

    The DUT keeps its bulk on VSS, because its source sits on VSS and a body at
    VCL would forward-bias that source junction.
    """
    table = netlist.cells(design)
    cells = []
    for name in WELL_CELLS:
        ports, lines = table[name]
        moved = []
        for line in lines:
            words = line.split()
            if words[0].startswith(("XSW", "XKP")):
                if words[4] != "VSS":
                    raise WellBoundError(f"{name}: {words[0]} has its bulk on {words[4]}, not VSS")
                words[4] = "WELL"
            moved.append(" ".join(words))
        cells.append({"name": name, "ports": ports + ["WELL"], "lines": moved})
    return cells


def path_lines(design, structure="leaf"):
    """Instances of one selected path with child 0 closed at every level, and its terminals.

    The study keeps the single-leaf cells unless it is asked for another structure.
    """
    precharge = design["device"]["precharge"]
    diffusion = netlist.region(precharge["w"], netlist.CONTACTED)
    selects = "VDD 0 0 0 0 VDD VDD VDD VDD 0 WELL"
    lines = [
        f"XL1 VCL N1 OPEN1_1 OPEN1_2 OPEN1_3 {selects} tsense_node4",
        "XL1_REF VCL OPEN1_REF 0 VDD VDD 0 WELL tsense_switch",
        f"XL2 N1 N2 OPEN2_1 OPEN2_2 OPEN2_3 {selects} tsense_node4",
        f"XL3 N2 N3 OPEN3_1 OPEN3_2 OPEN3_3 {selects} tsense_node4",
        netlist.device("PRE", ["VDD", "0", "VCL", "WELL"], precharge, diffusion, diffusion),
    ]
    if structure == "leafquad":
        lines.append("XQUAD N3 VDD 0 0 0 0 VDD VDD VDD VDD 0 WELL tsense_leafquad")
        leaves = [(f"xquad.xsw{i}", f"xquad.xkp{i}") for i in range(4)]
        dut = "xquad.xdut0"
    else:
        lines += ["XLEAF0 N3 VDD 0 VDD 0 WELL tsense_leaf"]
        lines += [f"XLEAF{i} N3 0 VDD VDD 0 WELL tsense_leaf" for i in (1, 2, 3)]
        leaves = [(f"xleaf{i}.xsw", f"xleaf{i}.xkp") for i in range(4)]
        dut = "xleaf0.xdut"

    # list every diffusion terminal on a path node
    terminals = [Terminal("xl1.xsw0", "d", "VCL", "closed")]
    terminals += [Terminal(f"xl1.xsw{i}", "d", "VCL", "open") for i in (1, 2, 3)]
    terminals += [Terminal("xl1_ref.xsw", "d", "VCL", "open"), Terminal("xpre", "s", "VCL", "precharge")]
    for level, parent in ((2, "N1"), (3, "N2")):
        terminals += [Terminal(f"xl{level - 1}.xsw0", "s", parent, "closed"),
                      Terminal(f"xl{level - 1}.xkp0", "s", parent, "keeper"),
                      Terminal(f"xl{level}.xsw0", "d", parent, "closed")]
        terminals += [Terminal(f"xl{level}.xsw{i}", "d", parent, "open") for i in (1, 2, 3)]
    terminals += [Terminal("xl3.xsw0", "s", "N3", "closed"), Terminal("xl3.xkp0", "s", "N3", "keeper"),
                  Terminal(leaves[0][0], "d", "N3", "closed")]
    terminals += [Terminal(switch, "d", "N3", "open") for switch, _ in leaves[1:]]
    terminals += [Terminal(leaves[0][0], "s", "LEAF", "closed"),
                  Terminal(leaves[0][1], "s", "LEAF", "keeper"),
                  Terminal(dut, "d", "LEAF", "dut")]
    return lines, terminals


def probe(design, device, instance="xheld"):
    model = design["device"]["dut" if re.search(r"xdut\d*$", device) else "switch"]["model"]
    return f"m.{instance}.{device}.m{model}"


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


def path_leakage(results, stem, terminals):
    """J into the path at one point, split into junctions and off channels, with the DUT.

    A positive figure leaves the path nodes, as the DUT current does.
    """
    junction = channel = 0.0
    dut = dut_junction = None
    for terminal in terminals:
        values = {q: results[f"{stem}.{terminal.device.replace('.', '_')}.{q}"] for q in QUANTITIES}
        into, _ = terminal_currents(values, terminal.side)
        own = -values["ibd" if terminal.side == "d" else "ibs"]
        if terminal.role == "dut":
            dut, dut_junction = into, own
            continue
        junction += own
        if terminal.role != "closed":
            channel += into
    if dut is None:
        raise WellBoundError(f"{stem}: no DUT terminal on the path")
    return {"junction": junction, "channel": channel, "j": junction + channel,
            "dut": dut, "dut_junction": dut_junction}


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
