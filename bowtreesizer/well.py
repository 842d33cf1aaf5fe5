# Selected path with its switches in a well

import re
from collections import namedtuple

from . import netlist
from .core import QUANTITIES, WELL_AREA, WELL_PERIMETER, terminal_currents

CORNERS = {"tt": 1.8, "ss": 1.4, "ff": 1.95}
TEMPS = (27, 100)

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
