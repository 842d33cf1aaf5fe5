# Path structures of the tree

import copy
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bowtreesizer import netlist, size, wellbound
from bowtreesizer import design as designlib

STRUCTURES = ("leaf", "leafquad")
RUNS = Path("build") / "path_structures"
TEMPERATURES = (27, 100)
RANKS = Path("data") / "ranks" / "tsense256.json"

# Precharge level for the charge of the path diffusions
CHARGE_TEMP = 27
START = 1.2

# Offset sigma of the first well follower under mismatch, from tests/test_follower.py
FOLLOWER_SIGMA = 8.5e-3


def structure_design(design, structure):
    changed = copy.deepcopy(design)
    changed["tree"]["structure"] = structure
    return changed


def by_node(rows, currents):
    """Node -> [terminals, area, perimeter, current at each temperature]."""
    table = {}
    for row in rows:
        entry = table.setdefault(row["node"], [0, 0.0, 0.0] + [0.0] * len(TEMPERATURES))
        entry[0] += 1
        entry[1] += row["area"]
        entry[2] += row["perimeter"]
        for index, temp in enumerate(TEMPERATURES):
            entry[3 + index] += currents[temp][size._kind(row)]
    return table


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else "designs/tsense256.toml")
    design = designlib.load(path)
    level = design["window"]["vm1"]
    vdd = design["supply"]["vdd_nom"]
    shift = wellbound.rank_shift(json.loads(RANKS.read_text()))["weak"]
    designs = {structure: structure_design(design, structure) for structure in STRUCTURES}

    # Collect both paths of DUT 0
    paths = {}
    for structure in STRUCTURES:
        print(f"compare: collecting the path of DUT 0 with the {structure} structure", flush=True)
        paths[structure] = size.terminals(designs[structure], 0)

    # Simulate each kind of diffusion once at tt with VCL at VM1
    # The junction model has no process corner, so tt stands for ss and ff.
    print(f"compare: simulating the junctions at tt, VCL {level} V", flush=True)
    every = [row for rows in paths.values() for row in rows]
    table = size.simulate(design, every, [level], temps=TEMPERATURES, corners=("tt",), runs=RUNS,
                          workers=1)
    currents = {temp: {} for temp in TEMPERATURES}
    for (corner, _, temp, kind), current in table.items():
        currents[temp][kind] = current

    # Run the path bench of each structure and corner with the well on VSS
    def ratio(job):
        structure, corner = job
        print(f"compare: path bench of {structure} at {corner}", flush=True)
        rows, _ = wellbound.run_corner(designs[structure], corner, shift, runs=RUNS,
                                       offsets=(0.0,), temps=TEMPERATURES, structure=structure)
        return job, [row for row in rows if row["well"] == "vss"]

    jobs = [(structure, corner) for structure in STRUCTURES for corner in wellbound.CORNERS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        ratios = dict(pool.map(ratio, jobs))

    # Print both paths node by node
    heading = "terminals  um2     um     " + "  ".join(f"{t:>3} degC" for t in TEMPERATURES)
    for structure in STRUCTURES:
        print(f"\n{structure}: {heading}")
        total = [0.0] * (3 + len(TEMPERATURES))
        for node, values in by_node(paths[structure], currents).items():
            label = "selected leaf" if node.count("/") > 1 else node.lstrip("/")
            print(f"{label:<16}{format_row(values)}")
            total = [a + b for a, b in zip(total, values)]
        print(f"{'whole path':<16}{format_row(total)}")

    # Print J / I of each structure at VM2
    print(f"\nJ / I with VCL at VM2 and the DUT at the weak end of rank n ({1e3 * shift:+.2f} mV)")
    print(f"{'structure':<10}{'corner':<8}{'T/degC':>7}{'J/pA':>11}{'I/pA':>11}{'J/I':>9}")
    for (structure, corner), rows in ratios.items():
        for row in rows:
            if row["level"] == "vm2":
                print(f"{structure:<10}{corner:<8}{row['temp']:>7}{row['j'] * 1e12:>11.4f}"
                      f"{row['dut'] * 1e12:>11.4f}{row['ratio']:>9.3f}")

    # Print the precharge charge of each path
    print(f"\nprecharge of the path diffusions from VM2 to {START} V at tt and {CHARGE_TEMP} degC")
    charges = {structure: size.path_charge(design, paths[structure], design["window"]["vm2"], START,
                                           CHARGE_TEMP, RUNS, f"charge_{structure}")
               for structure in STRUCTURES}
    for structure, charge in charges.items():
        print(f"{structure:<10}{charge * 1e15:8.3f} fC, {vdd * charge * 1e15:8.3f} fJ from {vdd} V")
    saved = vdd * (charges["leaf"] - charges["leafquad"])
    print(f"leafquad takes {saved * 1e15:.3f} fJ less per precharge at {vdd} V")

    # Bias the path junctions by 3 sigma of the follower's offset, both ways
    # A well above VCL forward-biases the path diffusions, so the node-to-bulk
    # level is the negative of the well's offset.
    offsets = (3 * FOLLOWER_SIGMA, -3 * FOLLOWER_SIGMA)
    print(f"\npath junctions without the DUT drain at ss and 100 degC, well at VCL plus 3 sigma "
          f"({1e3 * 3 * FOLLOWER_SIGMA:.1f} mV) of the first follower's offset")
    for structure in STRUCTURES:
        rows = [row for row in paths[structure]
                if row["device"] != netlist.sensing_device(designs[structure], 0)]
        biased = size.simulate(design, rows, [-offset for offset in offsets], temps=(100,),
                               corners=("ss",), runs=RUNS / f"offset_{structure}", workers=1)
        for offset in offsets:
            total = sum(biased[("ss", -offset, 100, size._kind(row))] for row in rows)
            print(f"{structure:<10}well {1e3 * offset:+6.1f} mV: J {total * 1e12:8.3f} pA")
    return 0


def format_row(values):
    count, area, perimeter, *amperes = values
    return f"{int(count):>9} {area:>6.4f} {perimeter:>6.2f} " + " ".join(f"{a * 1e12:>9.4f}pA" for a in amperes)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
