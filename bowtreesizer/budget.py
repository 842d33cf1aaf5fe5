# Energy budget of a reading

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, conversion, core, order
from . import design as designlib
from . import kit as kitlib
from . import ranks as rankslib

CORNERS = ("tt", "ss", "ff")
TEMP = 27.0
VDD = 1.8
RUNS = bench.RUNS / "budget"
KINDS = ("dut1", "dut2", "reference")

# Groups of devices by the last part of their instance path. Every device of
# the detectors counts with its detector, whatever its name.
PATTERNS = (("precharge", r"XPRE"), ("reference", r"XREF\d*"), ("keepers", r"XKP\d*"),
            ("duts", r"XDUT\d*"), ("switches", r"XSW\d*"))
DETECTORS = {"/XDET1/": "x1", "/XDET2/": "x2"}
GROUPS = ("keepers", "x1", "x2", "receivers", "precharge", "reference", "switches")
NAMES = {"duts": "unselected DUTs", "keepers": "keepers", "x1": "detector X1", "x2": "detector X2",
         "receivers": "receiving inverters", "precharge": "precharge device",
         "reference": "reference device", "switches": "tree switches", "selects": "select lines"}

# Timing of the static deck, in s. The precharge charge is taken up to
# SETTLED. The detectors' loads draw about twice their bias for the first
# milliseconds after PRE at ss, so the mean currents are taken from START
# to STOP, long before the reference brings VCL near VM1 at any corner.
STEP = 80e-6
SETTLED = 5e-6
START = 20e-3
STOP = 40e-3

# Two leaves for the hand figure of the unselected DUTs: one that its own
# keeper holds and one that a level-3 keeper holds through a closed leaf switch
LEAVES = {"leaf_kept": "/XQUAD_0_0_0/LEAF1", "leaf_passed": "/XQUAD_1_1_1/LEAF0"}
HAND_TOLERANCE = 0.05

# Share by which the groups may miss the supply's current
CLOSURE = 1e-3


class BudgetError(RuntimeError):
    pass


def log(text):
    print(f"budget: {text}", flush=True)


def group_of(device):
    """Group of one flattened device by its instance path."""
    for prefix, group in DETECTORS.items():
        if device.path.startswith(prefix):
            return group
    name = device.path.rsplit("/", 1)[-1]
    for group, pattern in PATTERNS:
        if re.fullmatch(pattern, name):
            return group
    raise BudgetError(f"no group for the device {device.path}")


def flat_node(node, group, asserted):
    """Net of the flattened deck for one terminal of a device of the given group."""
    if node == "VDD":
        return f"VDD_{group}"
    if node == "VSS":
        return "VSS_DUTS" if group == "duts" else "0"
    if core.SELECT.match(node):
        return "SEL_HIGH" if node in asserted else "0"
    complement = core.COMPLEMENT.match(node)
    if complement:
        return "0" if "SEL{}_{}".format(*complement.groups()) in asserted else "SEL_HIGH"
    if node in core.PASSED:
        return node
    if node.startswith("/"):
        return "F" + node.replace("/", "_")
    raise BudgetError(f"unexpected net {node}")


def flat_lines(devices, asserted):
    """Device lines of the flattened core and the groups that draw from VDD."""
    lines, drawing = [], set()
    for device in devices:
        group = group_of(device)
        nodes = [flat_node(node, group, asserted)
                 for node in (device.drain, device.gate, device.source, device.bulk)]
        if "VDD" in (device.drain, device.gate, device.source, device.bulk):
            drawing.add(group)
        values = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"XF{device.path.replace('/', '_')} {' '.join(nodes)} {device.model} {values}")
    return lines, [group for group in GROUPS if group in drawing]


def receiver_lines(ports):
    """The bench's receiving inverters with their VDD on a sense source of their own."""
    return [" ".join("VDD_receivers" if word == "VDD" else word for word in line.split())
            for line in core.output_loads(ports)]


def static_currents(design, netlist_path, corner, runs, temp=TEMP, vdd=VDD, cell=conversion.CELL):
    """Mean current of each group from VDD while VCL waits, with the reference selected, in A."""
    shape = design["design"]
    devices, ports = core.kit_devices(Path(netlist_path).read_text(), cell)
    asserted = core.asserted_selects(shape["leaves"], shape["arity"], shape["levels"])
    lines, groups = flat_lines(devices, asserted)
    leaves = {name: flat_node(node, "switches", asserted) for name, node in LEAVES.items()}
    pre_fall = conversion.PRE_RISE + design["conversion"]["precharge_time"]
    deck = bench.render("budget_static.spice.j2", kit=shape["kit"], cell=cell, corner=corner, temp=temp,
                        vdd=vdd, groups=groups + ["receivers"], pre_rise=conversion.PRE_RISE,
                        pre_fall=pre_fall, edge=conversion.EDGE, release_hold=conversion.HOLD_RELEASE,
                        hold=conversion.HOLD_LEVEL, lines=lines, loads=receiver_lines(ports),
                        step=STEP, stop=STOP, start=START, settled=SETTLED, leaves=leaves)
    expected = groups + ["receivers", "selects", "duts", "supply", "precharge_charge", "vcl_start", "vcl_stop"]
    expected += list(leaves)
    log(f"{corner}: static deck of {len(devices)} devices, groups {', '.join(groups)}")
    results = bench.run(f"static_{corner}", deck, expected, runs=runs)
    currents = {group: results[group] for group in groups + ["receivers", "selects", "duts"]}
    total = -results["supply"]
    check_closure(currents, total, corner)
    count = sum(1 for device in devices if group_of(device) == "duts")
    return {"currents": currents, "total": total, "precharge": -results["precharge_charge"],
            "duts": count, "levels": {name: results[name] for name in leaves},
            "vcl": (results["vcl_start"], results["vcl_stop"])}


def check_closure(currents, total, corner):
    """Refuse groups whose currents from VDD do not add up to the supply's within CLOSURE.

    The unselected DUTs draw through the keepers, so they are not added again.
    """
    drawn = sum(value for group, value in currents.items() if group != "duts")
    if not abs(drawn - total) <= CLOSURE * abs(total):
        raise BudgetError(f"{corner}: the groups draw {drawn:.6g} A against {total:.6g} A from VDD")


def hand_duts(design, corner, level, count, runs, temp=TEMP):
    """Current of count unselected DUTs, each a single device with its drain at the leaf level, in A."""
    deck = bench.render("budget_dut.spice.j2", kit=design["design"]["kit"], corner=corner, temp=temp,
                        level=level, dut=bench.dut_line(design, "XDUT", ["DRAIN", "0", "0", "0"]))
    return count * bench.run(f"dut_{corner}", deck, ["current"], runs=runs)["current"]


def contributions(static, cycles, select, references, k, vdd=VDD):
    """Energy of one reading by source, in J, from the static currents and the bench's cycles.

    The static current draws over the whole reading. Each discharge takes its
    precharge charge and each a change of selection, and the rest of each
    cycle's charge belongs to its edges, its crowbar and the settling of the
    detectors after PRE.
    """
    missing = [kind for kind in KINDS if kind not in cycles]
    if missing:
        raise BudgetError(f"no cycle of {', '.join(missing)}")
    repeats = {"dut1": k, "dut2": k, "reference": references}
    if not (isinstance(references, int) and 1 <= references <= k):
        raise BudgetError(f"{references!r} reference discharges in a reading of K = {k}")
    for kind, cycle in cycles.items():
        if cycle.get("cycle") is None or cycle.get("charge") is None:
            raise BudgetError(f"the {kind} cycle has no time or charge")
    time = sum(repeats[kind] * cycles[kind]["cycle"] for kind in repeats)
    discharges = sum(repeats.values())
    parts = {group: vdd * current * time for group, current in static["currents"].items() if group != "duts"}
    parts["precharge charge"] = vdd * static["precharge"] * discharges
    parts["selection"] = vdd * select * discharges
    drawn = sum(repeats[kind] * cycles[kind]["charge"] for kind in repeats)
    parts["edges, crowbar and settling"] = vdd * (drawn - static["total"] * time
                                                  - static["precharge"] * discharges)
    total = vdd * (drawn + select * discharges)
    return {"parts": parts, "time": time, "total": total, "discharges": discharges}


def corner_budget(design, args, corner, runs):
    """Static currents, the conversion bench's cycles and the energy parts at one corner."""
    static = static_currents(design, args.netlist, corner, runs / corner)
    level = sum(static["levels"].values()) / len(static["levels"])
    hand = hand_duts(design, corner, level, static["duts"], runs / corner)
    log(f"{corner}: {static['duts']} unselected DUTs draw {static['currents']['duts'] * 1e12:.5g} pA, "
        f"{static['duts']} single DUTs at {level:.4f} V draw {hand * 1e12:.5g} pA")
    bench_args = conversion.parser().parse_args(
        ["--netlist", str(args.netlist), "--corner", corner, "--temp", f"{TEMP:g}", "--vdd", f"{VDD:g}",
         "--dir", str(runs / corner / "conversion"), "--design", str(args.design), "--ranks", str(args.ranks)])
    cycles, select, energy, time, _, setup, references = conversion.run(bench_args)
    if references is None:
        raise BudgetError(f"{corner}: the conversion bench gave no count")
    kept = {kind: {"cycle": cycle.cycle, "charge": cycle.charge,
                   "count": None if cycle.timed_out else cycle.count,
                   "timed_out": cycle.timed_out} for kind, cycle in cycles.items()}
    parts = contributions(static, kept, select, references, setup["k"])
    if abs(parts["total"] - energy * 1e-9) > 1e-6 * energy * 1e-9:
        raise BudgetError(f"{corner}: the parts add up to {parts['total'] * 1e9:.6g} nJ, the bench "
                          f"reads {energy:.6g} nJ")
    return {"static": static, "hand_duts": hand, "hand_level": level, "cycles": kept, "select": select,
            "references": references, "energy_nj": energy, "time_ms": time, **parts}


def check_hand(found):
    """Refuse a corner whose unselected DUTs differ from the hand figure by more than HAND_TOLERANCE."""
    for corner, entry in found.items():
        measured, hand = entry["static"]["currents"]["duts"], entry["hand_duts"]
        if not (measured > 0 and hand > 0):
            raise BudgetError(f"{corner}: the unselected DUTs draw {measured!r} A against {hand!r} A by hand")
        share = hand / measured - 1
        log(f"{corner}: the unselected DUTs differ from the hand figure by {100 * share:+.2f}%")
        if abs(share) > HAND_TOLERANCE:
            raise BudgetError(f"{corner}: the unselected DUTs differ from the hand figure by "
                              f"{100 * share:+.2f}%")


def report(found):
    for corner, entry in found.items():
        static = entry["static"]
        log(f"{corner}: VCL {static['vcl'][0]:.4f} V to {static['vcl'][1]:.4f} V while the currents are "
            f"taken, {static['total'] * 1e12:.5g} pA from VDD in all")
        for group, current in static["currents"].items():
            log(f"{corner}: {NAMES[group]} {current * 1e12:.5g} pA")
        for kind, cycle in entry["cycles"].items():
            log(f"{corner}: {kind} cycle {cycle['cycle']:.5g} s, {cycle['charge'] * 1e15:.5g} fC")
        log(f"{corner}: precharge {static['precharge'] * 1e15:.5g} fC and selection "
            f"{entry['select'] * 1e15:.5g} fC per discharge, {entry['discharges']} discharges with "
            f"{entry['references']} of the reference, {entry['time']:.5g} s")
        for name, part in entry["parts"].items():
            log(f"{corner}: energy of {NAMES.get(name, name)} {part * 1e9:.4g} nJ")
        log(f"{corner}: reading {entry['energy_nj']:.5g} nJ, {entry['time_ms']:.6g} ms")


def parser():
    words = argparse.ArgumentParser(
        prog="python -m bowtreesizer.budget",
        description="Static current of each source, the conversion bench's cycles and the energy "
                    "that each part adds to one reading, at 1.8 V and 27 degC on the schematic.")
    words.add_argument("--design", default="designs/tsense256.toml")
    words.add_argument("--netlist", default="build/netlist/tsense256.spice")
    words.add_argument("--ranks", default="data/ranks/tsense256.json")
    words.add_argument("--corners", default=",".join(CORNERS))
    words.add_argument("--out", default="data/budget/tsense256.json")
    words.add_argument("--workers", type=int, default=3)
    return words


def main(argv=None):
    args = parser().parse_args(argv)
    command = "python -m bowtreesizer.budget " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        design = designlib.load(args.design)
        corners = [corner for corner in args.corners.split(",") if corner]
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown or not corners:
            raise BudgetError(f"corners must be among {', '.join(CORNERS)}, not {args.corners!r}")
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            jobs = {corner: pool.submit(corner_budget, design, args, corner, RUNS) for corner in corners}
            found = {corner: job.result() for corner, job in jobs.items()}
        report(found)
        check_hand(found)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"command": command, "corners": found}, indent=1) + "\n")
        log(f"wrote {out}")
    except (BudgetError, conversion.ConversionError, core.CoreError, bench.BenchError,
            designlib.DesignError, rankslib.RankStudyError, order.RankError, kitlib.KitError,
            OSError) as error:
        print(f"budget: error: {str(error)[:conversion.MESSAGE]}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
