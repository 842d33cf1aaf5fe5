# Path diffusions with tsense_leafquad

import re
import sys
from pathlib import Path

from bowtreesizer import design as designlib
from bowtreesizer import netlist, size

LEAF_LINE = re.compile(r"^XLEAF_\d+ (N3_\d+_\d+_\d+) SEL4_\d+ SEL4_N_\d+ VDD VSS tsense_leaf$")
RUNS = Path("build") / "leafquad_path"
TEMPERATURES = (27, 100)


def quad_core(design):
    """Core netlist with the four leaves of each level-3 child replaced by one tsense_leafquad."""
    text = netlist.render_core(design)
    quad = netlist.render_cell(design, "tsense_leafquad").splitlines()[1:]
    selects = " ".join([f"SEL4_{i}" for i in range(4)] + [f"SEL4_N_{i}" for i in range(4)])
    lines, placed = [], set()
    for line in text.splitlines():
        match = LEAF_LINE.match(line)
        if not match:
            lines.append(line)
            continue
        parent = match.group(1)
        if parent not in placed:
            placed.add(parent)
            lines.append(f"XQUAD_{parent[3:]} {parent} {selects} VDD VSS tsense_leafquad")
    return "\n".join(quad + lines) + "\n"


def terminals(text, top, target):
    """Every diffusion terminal on the path to target, its own drain included, as size.terminals gives them."""
    devices = netlist.flatten(text, top)
    nodes = netlist.path_nodes(devices, target)
    rows = []
    for path, model, (drain, gate, source, bulk), parameters in devices:
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if node in nodes:
                rows.append({"node": node, "model": model, "w": float(parameters["w"]),
                             "l": float(parameters["l"]), "area": float(parameters[area]),
                             "perimeter": float(parameters[perimeter])})
    return nodes, rows


def by_node(nodes, rows, currents):
    """Node -> [terminals, area, perimeter, current at each temperature]."""
    table = {node: [0, 0.0, 0.0] + [0.0] * len(TEMPERATURES) for node in nodes}
    for row in rows:
        entry = table[row["node"]]
        entry[0] += 1
        entry[1] += row["area"]
        entry[2] += row["perimeter"]
        kind = (row["model"], row["w"], row["l"], row["area"], row["perimeter"])
        for index, temp in enumerate(TEMPERATURES):
            entry[3 + index] += currents[temp][kind]
    return table


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else "designs/tsense256.toml")
    design = designlib.load(path)
    top = design["design"]["name"]
    level = design["window"]["vm1"]

    # Collect both paths of DUT 0
    print("compare: collecting the path of DUT 0 in today's core", flush=True)
    today = terminals(netlist.render_core(design), top, "/XLEAF_0/XDUT")
    print("compare: collecting the path of DUT 0 with tsense_leafquad", flush=True)
    quad = terminals(quad_core(design), top, "/XQUAD_0_0_0/XDUT0")

    # Simulate each kind of diffusion once at tt with VCL at VM1
    # The junction model has no process corner, so tt stands for ss and ff.
    print(f"compare: simulating the junctions at tt, VCL {level} V", flush=True)
    table = size.simulate(design, today[1] + quad[1], [level], temps=TEMPERATURES, corners=("tt",),
                          runs=RUNS, workers=1)
    currents = {temp: {} for temp in TEMPERATURES}
    for (corner, _, temp, kind), current in table.items():
        currents[temp][kind] = current

    # Print both paths node by node
    heading = "terminals  um2     um     " + "  ".join(f"{t:>3} degC" for t in TEMPERATURES)
    print(f"{'node':<16}{'today: ' + heading:<62}{'leafquad: ' + heading}")
    columns = {}
    for name, (nodes, rows) in (("today", today), ("quad", quad)):
        columns[name] = by_node(nodes, rows, currents)
    totals = {name: [0.0] * (3 + len(TEMPERATURES)) for name in columns}
    for (node, old), new in zip(columns["today"].items(), columns["quad"].values()):
        label = "LEAF of DUT 0" if node.count("/") > 1 else node.lstrip("/")
        print(f"{label:<16}{format_row(old):<62}{format_row(new)}")
        for name, values in (("today", old), ("quad", new)):
            totals[name] = [total + value for total, value in zip(totals[name], values)]
    print(f"{'whole path':<16}{format_row(totals['today']):<62}{format_row(totals['quad'])}")
    return 0


def format_row(values):
    count, area, perimeter, *currents = values
    return f"{int(count):>9} {area:>6.4f} {perimeter:>6.2f} " + " ".join(f"{c * 1e12:>9.4f}pA" for c in currents)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
