# Selected path with its switches in a well

import re
from collections import namedtuple

from . import bench, netlist, order
from .core import QUANTITIES, WELL_AREA, WELL_PERIMETER, terminal_currents

CORNERS = {"tt": 1.8, "ss": 1.4, "ff": 1.95}
TEMPS = (27, 100)

# ideal well bench
PROBABILITY = 0.95
OFFSETS = (0.0, 1e-3, 3e-3)
LOAD = "8f"
LAG = 0.01
SWEEP_STEP = 0.005

# path of the off-branch row
SHARE_CORNER = "ff"
SHARE_TEMP = 100
SHARE_STRUCTURE = "leafquad"

Terminal = namedtuple("Terminal", "device side node role")

# Cells of the path with their tree switches and keepers in WELL
WELL_CELLS = ("tsense_node4", "tsense_switch", "tsense_leaf", "tsense_leafquad")

# Selected leaf node and DUT of the level-4 instances in each structure
SELECTED = {"leaf": ("XLEAF0.LEAF", "xleaf0.xdut"), "leafquad": ("XQUAD.LEAF0", "xquad.xdut0")}


class PathError(RuntimeError):
    pass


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
                    raise PathError(f"{name}: {words[0]} has its bulk on {words[4]}, not VSS")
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
        raise PathError(f"{stem}: no DUT terminal on the path")
    return {"junction": junction, "channel": channel, "j": junction + channel,
            "dut": dut, "dut_junction": dut_junction}


def open_branch_share(results, stem, terminals):
    """Magnitudes of the open branches' channel and diffusion currents on the path, in % of the DUT's.

    This is the leakage bench's figure, taken on the single path.
    """
    total = 0.0
    dut = None
    for terminal in terminals:
        values = {q: results[f"{stem}.{terminal.device.replace('.', '_')}.{q}"] for q in QUANTITIES}
        channel, diffusion = terminal_currents(values, terminal.side)
        if terminal.role == "dut":
            dut = channel
        elif terminal.role == "open":
            total += abs(channel) + abs(diffusion)
    if dut is None or not dut > 0:
        raise PathError(f"{stem}: no DUT current to divide by")
    return 100.0 * total / dut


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


def ideal_deck(design, corner, shift, offsets=OFFSETS, temps=TEMPS, structure="leaf"):
    """Deck of one corner with an ideal well, and the result keys that it must print."""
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
            for setting in settings:
                stem = f"t{temp}.{level['name']}.{setting['name']}"
                keys += [f"{stem}.{name}" for name in ("vcl", "well", "well_supply", "stall",
                                                       "stall_high", "dnw_per_um2")]
                keys += [f"{stem}.{p['key']}.{p['quantity']}" for p in probes]
        keys += [f"t{temp}.knee.{setting['name']}" for setting in knee_wells]
    return deck, keys, terminals, levels, settings


def ideal_shares(design, shift, offsets, runs, name):
    """Open-branch share on the row's path with an ideal well at VCL plus each offset, in %.

    The path is the leafquad path at ff, 100 degC and 1.95 V with the DUT
    shifted by the given delvto. Return the shares by level name and offset.
    """
    names = [well_name(offset) for offset in offsets]
    if len(set(names)) != len(names):
        raise PathError(f"{name}: offsets {', '.join(f'{1e3 * offset:+.3f}' for offset in offsets)} mV "
                        f"share the well names {', '.join(names)}")
    deck, keys, terminals, levels, settings = ideal_deck(design, SHARE_CORNER, shift, offsets,
                                                         (SHARE_TEMP,), SHARE_STRUCTURE)
    results = bench.run(name, deck, keys, runs=runs)

    # check the shift, the held VCL and the well
    bench.check_shift(results, shift, name)
    shares = {}
    for level in levels:
        for setting in settings[1:]:
            stem = f"t{SHARE_TEMP}.{level['name']}.{setting['name']}"
            vcl, held = results[f"{stem}.vcl"], results[f"{stem}.well"]
            target = level["volts"] + setting["offset"]
            if abs(vcl - level["volts"]) > 1e-6 or abs(held - target) > 1e-6:
                raise PathError(f"{stem}: VCL at {vcl} V and the well at {held} V, not "
                                f"{level['volts']} and {target} V")
            shares[(level["name"], setting["offset"])] = open_branch_share(results, stem, terminals)
    return shares
