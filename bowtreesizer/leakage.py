# Off-branch leakage bench

import argparse
import csv
import math
import os
import sys
from collections import namedtuple
from pathlib import Path

from . import bench, core, order
from . import design as designlib
from . import kit as kitlib
from . import ranks as rankslib

CELL = "tsense256"
FIGURE = "off_branch_pct"
PROBABILITY = 0.95
MESSAGE = 400

Switch = namedtuple("Switch", "device side node")
Level = namedtuple("Level", "name volts charging discharging dut junction share rows")


class LeakageError(RuntimeError):
    pass


def selected_path(devices, asserted):
    """Path nodes from VCL through the closed switches, the DUT and the open switches on them."""

    # walk from VCL through every device whose gate is an asserted select
    closed = [device for device in devices if device.gate in asserted]
    nodes, frontier = ["VCL"], ["VCL"]
    while frontier:
        node = frontier.pop(0)
        for device in closed:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == node and there not in nodes and there not in core.RAILS:
                    nodes.append(there)
                    frontier.append(there)

    # find the zero-VGS DUT on the path
    duts = []
    for device in devices:
        for side, here, there in (("d", device.drain, device.source),
                                  ("s", device.source, device.drain)):
            if here in nodes and there == "VSS" and device.gate == "VSS":
                duts.append(Switch(device, side, here))
    if len(duts) != 1:
        found = ", ".join(dut.device.path for dut in duts) or "none"
        raise LeakageError(f"expected one DUT with gate and source on VSS on the selected "
                           f"path, found {found}")

    # collect the open switches with a diffusion on the path
    switches = []
    for device in devices:
        if not core.SELECT.match(device.gate) or device.gate in asserted:
            continue
        sides = [(side, node) for side, node in (("d", device.drain), ("s", device.source))
                 if node in nodes]
        if len(sides) > 1:
            raise LeakageError(f"open switch {device.path} joins two path nodes")
        if sides:
            switches.append(Switch(device, *sides[0]))
    if not switches:
        raise LeakageError("no open switch touches the selected path")
    return nodes, duts[0], switches


def rank_shift(ranks_path, dut):
    """Threshold shift of the weak end of rank n's interval at the netlist's DUT geometry."""
    record = core.rank_record(ranks_path, dut)
    shift = order.rank_quantile(record["n"], record["leaves"], record["sigma"], PROBABILITY)
    return {"rank": record["n"], "leaves": record["leaves"], "sigma": record["sigma"],
            "shift": shift, "w": record["w"], "l": record["l"]}


def split_parts(parts):
    """Magnitudes of the charging and discharging parts of currents that flow out of the path."""
    charging = sum(-part for part in parts if part < 0)
    discharging = sum(part for part in parts if part > 0)
    return charging, discharging


def share(charging, discharging, dut):
    """Both parts together as a percentage of the DUT current."""
    if not dut > 0:
        raise LeakageError(f"the selected DUT conducts {dut:.4e} A, not a current to divide by")
    return 100.0 * (charging + discharging) / dut


def evaluate(results, level, volts, dut, switches):
    """Charging and discharging parts, DUT current and share at one VCL level."""
    def values(key):
        return {quantity: results[f"{level}.{key}.{quantity}"] for quantity in core.QUANTITIES}

    parts, rows, junction = [], [], 0.0
    for index, switch in enumerate(switches):
        found = values(f"switch{index}")
        channel, diffusion = core.terminal_currents(found, switch.side)
        parts += [channel, diffusion]
        junction += -found["ibd" if switch.side == "d" else "ibs"]
        rows.append({"level": level, "switch": switch.device.path, "side": switch.side,
                     "node": switch.node, "channel_a": channel, "diffusion_a": diffusion})
    current = core.terminal_currents(values("dut"), dut.side)[0]
    charging, discharging = split_parts(parts)
    return Level(level, volts, charging, discharging, current, junction,
                 share(charging, discharging, current), rows)


def rounded_up(value, places=4):
    """Round a figure up, so that a share just past its limit never prints at the limit."""
    scale = 10 ** places
    return math.ceil(value * scale) / scale


def figure_lines(levels):
    """Lines in signoff's 'name = number' form, the worst level first."""
    worst = max(levels, key=lambda level: level.share)
    lines = [f"{FIGURE} = {rounded_up(worst.share)!r}"]
    for level in levels:
        lines += [f"{level.name}_pct = {level.share:.6g}",
                  f"{level.name}_charging_pa = {1e12 * level.charging:.6g}",
                  f"{level.name}_discharging_pa = {1e12 * level.discharging:.6g}",
                  f"{level.name}_dut_pa = {1e12 * level.dut:.6g}",
                  f"{level.name}_junction_pa = {1e12 * level.junction:.6g}"]
    return lines


def open_junction_current(levels):
    """Junction current of the open-branch diffusions on path nodes by level, in A."""
    return {level.name: level.junction for level in levels}


def log(text):
    print(f"leakage: {text}", flush=True)


def run(args):
    """Run the bench and return the levels that it measured."""
    design = designlib.load(args.design)
    window = design["window"]
    shape = design["design"]

    # read the core from the netlist
    netlist_path = Path(core.setting(args.netlist, "SIGNOFF_NETLIST", "netlist"))
    if not netlist_path.is_file():
        raise LeakageError(f"netlist {netlist_path} does not exist")
    log(f"reading {args.cell} from {netlist_path}")
    devices, ports = core.kit_devices(netlist_path.read_text(), args.cell)
    asserted = core.asserted_selects(args.dut, shape["arity"], shape["levels"])
    nodes, dut, switches = selected_path(devices, asserted)
    log(f"DUT {args.dut} is {dut.device.path} ({dut.device.model}) on node {dut.node}, "
        f"selected by {', '.join(sorted(asserted))}")
    log(f"path nodes {', '.join(nodes)}")
    for switch in switches:
        log(f"open switch {switch.device.path}, {'drain' if switch.side == 'd' else 'source'} "
            f"on {switch.node}, gate on {switch.device.gate}")

    # shift the DUT to the weak end of rank n
    rank = rank_shift(args.ranks, dut.device)
    log(f"rank {rank['rank']} of {rank['leaves']}, sigma(Vth) {1e3 * rank['sigma']:.2f} mV at "
        f"{rank['w']:g}/{rank['l']:g} um, weak end of the {PROBABILITY:.0%} interval "
        f"{1e3 * rank['shift']:+.2f} mV")

    # write and run the deck
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    corner = core.setting(args.corner, "SIGNOFF_CORNER", "corner")
    vdd = float(core.setting(args.vdd, "SIGNOFF_VDD", "vdd"))
    temp = float(core.setting(args.temp, "SIGNOFF_TEMP", "temp"))
    if header and not Path(header).is_file():
        raise LeakageError(f"header {header} does not exist")
    levels = [("vm1", window["vm1"]), ("vm2", window["vm2"])]
    probes = [{"device": core.probe(switch.device), "key": f"switch{index}", "quantity": quantity}
              for index, switch in enumerate(switches) for quantity in core.QUANTITIES]
    probes += [{"device": core.probe(dut.device), "key": "dut", "quantity": quantity}
               for quantity in core.QUANTITIES]
    deck = bench.render("leakage.spice.j2", kit=shape["kit"], cell=args.cell, index=args.dut,
                        corner=corner, header=str(Path(header).resolve()) if header else None,
                        temp=temp, netlist=str(netlist_path.resolve()), vdd=vdd,
                        levels=[{"name": name, "volts": volts} for name, volts in levels],
                        core=core.core_line(ports, asserted, args.cell),
                        loads=core.output_loads(ports, shape["kit"], corner),
                        dut=core.probe(dut.device), shift=rank["shift"], probes=probes)
    folder = os.environ.get("SIGNOFF_DIR") if args.dir is None else args.dir
    runs = Path(folder) if folder else bench.RUNS
    name = "leakage" if folder else f"leakage_{corner}_{temp:g}c"
    expected = ["delvto.unshifted", "delvto.shifted"]
    expected += [f"{level}.{key}" for level, _ in levels
                 for key in ["vcl", "dut.delvto"] + [f"{p['key']}.{p['quantity']}" for p in probes]]
    log(f"running ngspice at {corner}, {temp:g} degC, {vdd:g} V, VCL held at "
        f"{' and '.join(f'{volts:g} V' for _, volts in levels)}, in {runs / name}")
    results = bench.run(name, deck, expected, runs=runs)

    # check the shift and the forced levels
    bench.check_shift(results, rank["shift"], name)
    measured = []
    for level, volts in levels:
        if abs(results[f"{level}.vcl"] - volts) > 1e-6:
            raise LeakageError(f"VCL sits at {results[f'{level}.vcl']} V, not {volts} V")
        if abs(results[f"{level}.dut.delvto"] - results["delvto.shifted"]) > 1e-9:
            raise LeakageError(f"the DUT lost its shift at {level}")
        measured.append(evaluate(results, level, volts, dut, switches))

    # keep the currents of every open switch
    table = runs / name / "switches.csv"
    with table.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(measured[0].rows[0]))
        writer.writeheader()
        for level in measured:
            writer.writerows(level.rows)
    log(f"wrote the currents of {len(switches)} open switches at each level to {table}")
    return measured


def report(levels):
    for level in levels:
        log(f"{level.name} ({level.volts:g} V): charging {1e12 * level.charging:.4g} pA, "
            f"discharging {1e12 * level.discharging:.4g} pA, junctions {1e12 * level.junction:.4g} pA, "
            f"DUT at rank n {1e12 * level.dut:.4g} pA, share {level.share:.4g} %")
    worst = max(levels, key=lambda level: level.share)
    log(f"worse level {worst.name}")
    for line in figure_lines(levels):
        print(line, flush=True)


def parser():
    words = argparse.ArgumentParser(
        prog="python -m bowtreesizer.leakage",
        description="Off-branch leakage of the selected path as a share of the rank-n DUT "
                    "current. Under signoff, the netlist, header, corner, supply and run "
                    "folder come from its SIGNOFF_ variables.")
    words.add_argument("--netlist", help="netlist that defines the core (SIGNOFF_NETLIST)")
    words.add_argument("--header", help="models and options to include (SIGNOFF_HEADER)")
    words.add_argument("--corner", help="process corner (SIGNOFF_CORNER)")
    words.add_argument("--temp", help="temperature in degC without a header (SIGNOFF_TEMP)")
    words.add_argument("--vdd", help="supply in V (SIGNOFF_VDD)")
    words.add_argument("--dir", help="run folder (SIGNOFF_DIR, else build/bench_runs)")
    words.add_argument("--cell", default=CELL)
    words.add_argument("--dut", type=int, default=0, help="index of the selected DUT")
    words.add_argument("--design", default="designs/tsense256.toml")
    words.add_argument("--ranks", default="data/ranks/tsense256.json")
    return words


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        report(run(args))
    except (LeakageError, core.CoreError, bench.BenchError, designlib.DesignError,
            rankslib.RankStudyError, order.RankError, kitlib.KitError) as error:
        text = str(error)
        if len(text) > MESSAGE:
            text = text[:MESSAGE] + " ..."
        print(f"leakage: error: {text}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
