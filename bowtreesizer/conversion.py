# Conversion bench

import argparse
import json
import math
import os
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, core, netlist, order, session
from . import design as designlib
from . import kit as kitlib
from . import ranks as rankslib

CELL = "tsense256"
MESSAGE = 400

# A reading whose discharge gives no count is printed with these figures,
# far beyond any limit, so that signoff fails the row instead of the run.
OUT_OF_RANGE = 1e9

# Run a discharge for FIRST_STOP, then for the time that its slope gives
# to reach the hold level with REACH to spare, at least twice and at most
# GROWTH times longer each run, up to ATTEMPTS runs, until OUT2 has risen.
FIRST_STOP = 1e-3
GROWTH = 1000.0

# Run ten times longer when VCL has not fallen below its level at the end of
# the precharge, because the kick of PRE's fall can outlast a short run and
# a thousandfold run then costs hours at ss and 0 degC.
STALLED_GROWTH = 10.0
REACH = 1.5
ATTEMPTS = 5

# Stop a run under a time-out this far past it, and allow this many runs
# more to reach it
COVER = 1.01
LATE_ATTEMPTS = 5

# Timing of the precharge pulse within each deck, in s
HOLD_RELEASE = 1e-9
PRE_RISE = 10e-9
EDGE = 1e-9
GUARD = 2e-6
POINTS = 500

# Hold VCL at 0.1 V before each precharge, below both detectors at every
# corner and above every stall level, so that the operating point finds both
# latched. Near VM2 the latch of X1 has a second operating point at ss and
# 1.4 V.
HOLD_LEVEL = 0.1
SELECT_SWITCH = 10e-9
HAND_STEP = 0.005
HAND_RAMP = 1e-6
SELECT_STOP = 1e-6

EDGES = ("out1_fall", "out2_fall")

# A long step of the discharge, or the Newton step across X1's snap, can
# land X2 on its set state, which exists below 0.6 to 0.86 V while PRE is
# low. OUT2 then rises before OUT1, on the same time point, or at a VCL no
# lower than OUT1's. Such a run is repeated with the next setting of this
# list, extra options and a step divided by the factor, because no single
# setting avoids it at every corner and a tight reltol fails the operating
# point at ss, 0 degC and 1.4 V. A design whose thresholds are swapped gives
# OUT2 first under every setting, and so still gives no count.
SETTINGS = (("", 1), ("", 10), (" vntol=1e-9", 10), (" reltol=3e-4", 10))
COINCIDENT = 1e-9

# The Newton step across X1's snap can also leave X2 half set, with STAGE
# lifted and Y pulled part way down, while VCL still lies far above X2's
# threshold. OUT2 then rises in order, but the half-set latch draws tens of
# nanoamperes until it does. X2 must stay clear, with STAGE below the first
# fraction of VDD and Y above the second, over the first half of the count.
CLEAR_STAGE = 0.1
CLEAR_Y = 0.9

# Levels across the swing at which the bound takes its currents
BOUND_POINTS = 17

# Each run's first stop is ESTIMATE_MARGIN times the time to move C_eff from
# the precharged level to the hold level at the current drawn halfway down.
ESTIMATE_MARGIN = 1.5

# The step of a run is its stop over POINTS, and an edge lands
# within about one step. A discharge whose stop lay more than ACCEPT times
# past OUT2 is run again with its stop REFINE times past it. Counts then
# move by under 0.2% against a run with sixteen times the points.
ACCEPT = 1.2
REFINE = 1.05

# Once a kind has finished, its next first stop is AIM times the estimate
# scaled by how long that kind took against its own last estimate.
AIM = 1.1

# Ramp of VCL that gives C_eff, in s
RAMP_START = 10e-9
RAMP_TIME = 1e-6

OPTION = re.compile(r"^\s*(reltol|vntol)\s+\([a-z]+\)\s*=\s*(\S+)\s*$", re.MULTILINE)
DUTS = ("dut1", "dut2")

Cycle = namedtuple("Cycle", "kind index t1 t2 top count cycle charge edges stop timed_out")


class ConversionError(RuntimeError):
    pass


def log(text):
    print(f"conversion: {text}", flush=True)


def kinds(design):
    """Index of DUT 1, DUT 2 and the reference, with DUT 1 and DUT 2 in different level-1 subtrees."""
    leaves = design["design"]["leaves"]
    return {"dut1": 0, "dut2": leaves - 1, "reference": leaves}


def rank_shifts(ranks_path, dut):
    """Expected Vth shifts of ranks m and n at the netlist's DUT geometry, in V."""
    record = core.rank_record(ranks_path, dut)
    m, n, leaves, sigma = record["m"], record["n"], record["leaves"], record["sigma"]
    return {"dut1": order.expected_shift(m, leaves, sigma), "dut2": order.expected_shift(n, leaves, sigma),
            "m": m, "n": n, "sigma": sigma}


def sensing_device(devices, asserted):
    """The lvt device with its gate on VSS at the end of the closed path."""
    nodes, frontier = ["VCL"], ["VCL"]
    closed = [device for device in devices if device.gate in asserted]
    while frontier:
        node = frontier.pop(0)
        for device in closed:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == node and there not in nodes and there not in core.RAILS:
                    nodes.append(there)
                    frontier.append(there)
    found = [device for device in devices
             if device.gate == "VSS" and "lvt" in device.model
             and (device.drain in nodes[1:] or device.source in nodes[1:])]
    if len(found) != 1:
        names = ", ".join(device.path for device in found) or "none"
        raise ConversionError(f"expected one sensing device on the selected path, found {names}")
    return found[0]


def cycle_from(kind, index, results, vdd, timeout):
    """One precharge and discharge from the deck's results, or None while OUT2 has not risen.

    A reference whose OUT2 has not risen by its time-out, counted from the
    release of PRE, has no count, so 1/d0 is taken as zero.
    """
    if min(results["reset1"], results["reset2"]) < 0:
        return None
    edges = {"out1_fall": results["out1_fall"], "out2_fall": results["out2_fall"],
             "reset": max(results["reset1"], results["reset2"]) - PRE_RISE}
    if timeout and "timeout_at" in results and "charge_timeout" in results:
        if "t2" not in results or results["t2"] > results["timeout_at"]:
            return Cycle(kind, index, results.get("t1"), None, results["top"], math.inf,
                         results["timeout_at"] - PRE_RISE, -results["charge_timeout"], edges, None, True)
    if "t2" in results:
        if "t1" not in results or results["t2"] <= results["t1"]:
            return Cycle(kind, index, results.get("t1"), results["t2"], results["top"], None,
                         None, None, edges, None, False)
        edges.update(vcl1=results["vcl1"], vcl2=results["vcl2"])
        return Cycle(kind, index, results["t1"], results["t2"], results["top"],
                     results["t2"] - results["t1"], results["t2"] + GUARD - PRE_RISE,
                     -results["charge_cycle"], edges, None, False)
    return None


def next_stop(stop, top, end, target):
    """Stop time of the next run from the slope of the last one.

    top is the highest VCL after PRE fell, which can lie a few tens of
    millivolts above the level at PRE's fall.
    """
    fallen = top - end
    if fallen <= 0:
        return stop * STALLED_GROWTH
    needed = REACH * stop * (top - target) / fallen
    return min(max(needed, 2 * stop), GROWTH * stop)


def render(args, design, kind, index, devices, ports, shifts, corner, vdd, temp, header, stop,
           timeout=None, newton="", divisor=1):
    """Deck of one precharge and discharge of DUT 1, DUT 2 or the reference."""
    shape = design["design"]
    asserted = core.asserted_selects(index, shape["arity"], shape["levels"])
    probes = []
    if kind in shifts:
        device = sensing_device(devices, asserted)
        probes.append({"name": kind, "device": core.probe(device), "shift": shifts[kind]})
    pre_fall = PRE_RISE + design["conversion"]["precharge_time"]
    step = stop / (POINTS * divisor)
    if args.max_step:
        step = min(step, args.max_step)
    return bench.render(
        "conversion.spice.j2", kit=shape["kit"], cell=args.cell, kind=kind, corner=corner,
        header=str(Path(header).resolve()) if header else None, temp=temp,
        netlist=str(Path(args.netlist_path).resolve()), vdd=vdd, pre_rise=PRE_RISE,
        pre_fall=pre_fall, edge=EDGE, release_hold=HOLD_RELEASE,
        hold=HOLD_LEVEL, core=core.core_line(ports, asserted, args.cell),
        loads=core.output_loads(ports, shape["kit"], corner), shifts=probes, step=step, stop=stop,
        max_step=step, guard=GUARD, timeout=timeout, newton=newton,
        latch=detector_nodes(devices)), probes


def detector_instance(devices, output):
    """Instance path of the one detector whose devices drive an output."""
    drivers = {device.path.rsplit("/", 1)[0] for device in devices
               if output in (device.drain, device.source) and device.path.count("/") > 1}
    if len(drivers) != 1:
        raise ConversionError(f"expected one detector instance driving {output}, found "
                              f"{', '.join(sorted(drivers)) or 'none'}")
    return drivers.pop()


def detector_nodes(devices, output="OUT2", cell_nodes=("STAGE", "Y")):
    """ngspice names of the latch nodes of the detector that drives one output."""
    instance = detector_instance(devices, output)
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    names = {}
    for name in cell_nodes:
        node = f"{instance}/{name}"
        if node not in nodes:
            raise ConversionError(f"the detector {instance} on {output} has no node {name}")
        names[name.lower()] = ".".join(["xcore"] + [part for part in node.split("/") if part]).lower()
    return names


def jumped(results, vdd):
    """True when X2 left its cleared state over the first half of a finished count."""
    if "t1" not in results or not ("t2" in results or "timeout_at" in results):
        return False
    if "t2" in results and results["t2"] <= results["t1"]:
        return False
    missing = [key for key in ("x2_stage_peak", "x2_y_least") if key not in results]
    if missing:
        raise ConversionError(f"no {' or '.join(missing)} for a finished count")
    return results["x2_stage_peak"] > CLEAR_STAGE * vdd or results["x2_y_least"] < CLEAR_Y * vdd


def misordered(results):
    """True when OUT2 rose before OUT1, within COINCIDENT of it, or with VCL no lower."""
    if "t2" not in results:
        return False
    if "t1" not in results or results["t2"] - results["t1"] <= COINCIDENT:
        return True
    return results["vcl2"] >= results["vcl1"]


EXPECTED = ("top", "peak", "out1_high", "out2_high", "reset1", "reset2", "out1_fall", "out2_fall",
            "charge_run", "vcl_end")


def run_deck(args, design, kind, index, devices, ports, shifts, corner, vdd, temp, header, runs,
             stop, timeout, execute=None):
    """One run of a kind's deck, repeated under the next setting while its edges are out of order.

    execute(stop, timeout, newton, divisor) runs it elsewhere, in a session
    that has the core loaded, and returns its results and probes.
    """
    for number, (newton, divisor) in enumerate(SETTINGS):
        try:
            if execute is None:
                deck, probes = render(args, design, kind, index, devices, ports, shifts, corner, vdd, temp,
                                      header, stop, timeout, newton, divisor)
                expected = list(EXPECTED) + [f"{probe['name']}.delvto.{key}" for probe in probes
                                             for key in ("unshifted", "shifted")]
                results = bench.run(f"conversion_{kind}", deck, expected, runs=runs)
            else:
                results, probes = execute(stop, timeout, newton, divisor)
        except bench.BenchError as error:
            if not number:
                raise
            log(f"{kind}: the run with{newton or ' the default tolerances'} and {divisor} times the "
                f"points failed ({str(error)[:MESSAGE]})")
            continue
        for probe in probes:
            bench.check_shift({"delvto.shifted": results[f"{probe['name']}.delvto.shifted"],
                               "delvto.unshifted": results[f"{probe['name']}.delvto.unshifted"]},
                              probe["shift"], kind)
        disorder = misordered(results)
        if not disorder and not jumped(results, vdd):
            return results
        following = SETTINGS[number + 1] if number + 1 < len(SETTINGS) else None
        if disorder:
            seen = f"OUT1 rose at {results.get('t1', 'no time')} s and OUT2 at {results['t2']:g} s"
        else:
            seen = (f"X2 left its cleared state after OUT1 rose, with STAGE up to "
                    f"{results['x2_stage_peak']:.4g} V and Y down to {results['x2_y_least']:.4g} V")
        log(f"{kind}: {seen}" + (f", repeating with{following[0] or ' the default tolerances'} and "
                                 f"{following[1]} times the points" if following else ", under every setting"))

    # Give the cycle no count when every setting left the edges out of order or X2 half set
    final = {key: value for key, value in results.items() if key not in ("timeout_at", "charge_timeout")}
    final["t2"] = results.get("t1", results.get("t2"))
    return final


def run_kind(args, design, kind, index, devices, ports, shifts, corner, vdd, temp, header, runs,
             timeout=None, execute=None, first_stop=FIRST_STOP):
    """Run one kind's deck with growing stop times until OUT2 rises or the time-out is covered.

    Under a time-out no run stops more than COVER past it, and LATE_ATTEMPTS
    more runs are allowed, because a reference whose current is zero or
    negative never reaches VM1 and only a run past its time-out ends it.
    """
    deadline = PRE_RISE + design["conversion"]["precharge_time"] + timeout if timeout else None
    attempts = ATTEMPTS if deadline is None else ATTEMPTS + LATE_ATTEMPTS
    stop = first_stop if deadline is None else min(first_stop, deadline * COVER)
    for attempt in range(1, attempts + 1):
        log(f"{kind} (index {index}): run {attempt} of {attempts}, {stop:g} s")
        results = run_deck(args, design, kind, index, devices, ports, shifts, corner, vdd, temp,
                           header, runs, stop, timeout, execute=execute)
        found = cycle_from(kind, index, results, vdd, timeout)
        if found is not None:
            return found._replace(stop=stop)
        state = "OUT2 has not risen" if min(results["reset1"], results["reset2"]) > 0 else \
            "OUT1 and OUT2 have not both fallen"
        log(f"{kind}: {state} by {stop:g} s, VCL at {results['vcl_end']:.4f} V")
        stop = next_stop(stop, results["peak"], results["vcl_end"], HOLD_LEVEL)
        if deadline is not None:
            stop = min(stop, deadline * COVER)
    return Cycle(kind, index, None, None, None, None, None, None, {}, stop / GROWTH, False)


def select_charge(design, ports, corner, vdd, temp, header, runs, args):
    """Charge that one change of selection draws from VDD, in C.

    The deck moves from DUT 1's code to DUT 2's, which changes a line at every
    level. Only the lines that rise draw from VDD, through the drivers of the
    switch controller, so their sources count with the core's supply.
    """
    shape = design["design"]
    before = core.asserted_selects(kinds(design)["dut1"], shape["arity"], shape["levels"])
    after = core.asserted_selects(kinds(design)["dut2"], shape["arity"], shape["levels"])
    lines = []
    for port in ports:
        select, complement = core.SELECT.match(port), core.COMPLEMENT.match(port)
        if select:
            levels = [vdd if port in code else 0.0 for code in (before, after)]
        elif complement:
            name = "SEL{}_{}".format(*complement.groups())
            levels = [0.0 if name in code else vdd for code in (before, after)]
        else:
            continue
        lines.append({"port": port, "before": levels[0], "after": levels[1],
                      "rising": levels[1] > levels[0]})
    deck = bench.render(
        "conversion_select.spice.j2", kit=shape["kit"], cell=args.cell, corner=corner,
        header=str(Path(header).resolve()) if header else None, temp=temp,
        netlist=str(Path(args.netlist_path).resolve()), vdd=vdd,
        hold=HOLD_LEVEL,
        core=select_core_line(ports, args.cell), lines=lines, switch=SELECT_SWITCH, edge=EDGE,
        stop=SELECT_STOP, loads=core.output_loads(ports, shape["kit"], corner))
    rising = sum(line["rising"] for line in lines)
    log(f"change of selection: {rising} of {len(lines)} select lines rise")
    results = bench.run("conversion_select", deck, ["select_charge"], runs=runs)
    return -results["select_charge"]


def select_core_line(ports, cell):
    """Core instance with every select and complement on a net of its own."""
    nets = []
    for port in ports:
        if port == "VSS":
            nets.append("0")
        elif port in core.PASSED or core.SELECT.match(port) or core.COMPLEMENT.match(port):
            nets.append(port)
        else:
            raise ConversionError(f"port {port} of {cell} has no drive in this bench")
    return f"XCORE {' '.join(nets)} {cell}"


def hand_check(design, netlist_path, kind, found, corner, vdd, temp, shifts, runs, cell=CELL):
    """Discharge time and cycle energy of one simulated cycle against hand figures.

    A second deck drives VCL from a source. A ramp from the hold level to the
    precharged level gives C_eff, and a DC sweep down across the window gives
    the discharge current I(V) and the supply current. The hand time is the
    integral of C_eff / I over the window, and the hand energy is VDD times
    the precharge charge, the OUT loads charged to VDD and the supply current
    integrated over the same time.
    """
    shape = design["design"]
    devices, ports = core.kit_devices(Path(netlist_path).read_text(), cell)
    asserted = core.asserted_selects(kinds(design)[kind], shape["arity"], shape["levels"])
    probes = []
    if kind in shifts:
        device = sensing_device(devices, asserted)
        probes.append({"name": kind, "device": core.probe(device), "shift": shifts[kind]})
    low, high = HOLD_LEVEL, found.top
    threshold = found.edges["vcl2"]
    deck = bench.render("conversion_hand.spice.j2", kit=shape["kit"], cell=cell, kind=kind,
                        corner=corner, temp=temp, netlist=str(Path(netlist_path).resolve()), vdd=vdd,
                        low=low, high=high, ramp=HAND_RAMP, low_end=threshold, step=HAND_STEP,
                        core=core.core_line(ports, asserted, cell),
                        loads=core.output_loads(ports, shape["kit"], corner), shifts=probes)
    results = bench.run(f"hand_{kind}", deck, ["charge", "points"], runs=runs)
    levels, current, supply = read_sweep(Path(runs) / f"hand_{kind}" / "currents.txt",
                                         int(results["points"]))

    # integrate over the window on the trapezoid rule
    capacitance = results["charge"] / (high - low)
    if min(current) <= 0:
        raise ConversionError(f"{kind}: VCL draws no discharge current somewhere in the window")
    time = bias = 0.0
    for index in range(len(levels) - 1):
        step = abs(levels[index + 1] - levels[index])
        time += capacitance * step * (1 / current[index] + 1 / current[index + 1]) / 2
        bias += capacitance * step * (supply[index] / current[index]
                                      + supply[index + 1] / current[index + 1]) / 2
    loads = sum(core.farads(load) for load in core.OUTPUT_LOADS.values())
    charge = capacitance * (high - low) + loads * vdd + bias
    return {"capacitance": capacitance, "time": time, "charge": charge, "bias": bias,
            "precharge": capacitance * (high - low), "loads": loads * vdd,
            "simulated_time": found.t2 - PRE_RISE - design["conversion"]["precharge_time"],
            "simulated_charge": found.charge}


def read_sweep(path, points):
    """Level, discharge current and supply current of each point of the hand-check sweep."""
    if not path.is_file():
        raise ConversionError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ConversionError(f"{path}: garbled line {line.strip()!r}") from None
        if len(values) != 4:
            raise ConversionError(f"{path}: expected 4 columns, found {len(values)}")
        rows.append(values)
    if len(rows) != points:
        raise ConversionError(f"{path}: {len(rows)} points, the sweep made {points}")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def swing_currents(design, corner, temp, shifts, levels, runs=bench.RUNS):
    """Channel current of each shifted DUT with its drain at each level, in A, by shift then level."""
    duts, probes = rankslib.shifted_duts(design, len(shifts))
    deck = bench.render("swing_currents.spice.j2", kit=design["design"]["kit"], corner=corner,
                        temp=temp, levels=levels, duts=duts, probes=probes, shifts=shifts)
    keys = [f"v{v}.s{s}" for v in range(len(levels)) for s in range(len(shifts))]
    keys += [f"s{s}.applied" for s in range(len(shifts))]
    log(f"bound: {len(shifts)} shifted DUTs at {len(levels)} drain levels, {corner}, {temp:g} degC")
    results = bench.run(f"swing_{corner}", deck, keys, runs=runs)
    for index, shift in enumerate(shifts):
        bench.check_shift({"delvto.shifted": results[f"s{index}.applied"], "delvto.unshifted": 0.0},
                          shift, "swing currents")
    return [[results[f"v{v}.s{s}"] for v in range(len(levels))] for s in range(len(shifts))]


def integrate_time(charges, currents):
    """Time to move the given segment charges at the currents of their end levels, in s.

    Each segment takes its charge times the mean of 1/I at its two ends,
    which is the trapezoid rule for the integral of C dV / I(V).
    """
    if len(currents) != len(charges) + 1 or not charges:
        raise ConversionError(f"{len(charges)} segments need {len(charges) + 1} currents, "
                              f"not {len(currents)}")
    for current in currents:
        if not current > 0:
            raise ConversionError(f"discharge current {current!r} A is not positive")
    for charge in charges:
        if not charge > 0:
            raise ConversionError(f"segment charge {charge!r} C is not positive")
    return sum(charge * (1 / currents[index] + 1 / currents[index + 1]) / 2
               for index, charge in enumerate(charges))


def floor_time(charges, currents):
    """Time to move the whole charge at the largest current over the swing, in s."""
    integrate_time(charges, currents)
    return sum(charges) / max(currents)


def exponential_time(capacitance, low, high, current_low, current_high):
    """Hand figure of C dV / I integrated from low to high, with I exponential in V between its ends."""
    if not (current_low > 0 and current_high > 0 and high > low and capacitance > 0):
        raise ConversionError("the hand figure needs positive currents, capacitance and swing")
    if current_high == current_low:
        return capacitance * (high - low) / current_low
    slope = (high - low) / math.log(current_high / current_low)
    return capacitance * slope * (1 / current_low - 1 / current_high)


def time_bound(design, ranks_path, corner, temp, low, high, runs=bench.RUNS, points=BOUND_POINTS):
    """Least time of one reading with no averaging and no capacitance beyond the path's diffusions.

    Each discharge moves only the path's own junction capacitance from high
    down to low. The DUTs of ranks m and n carry their expected shifts from
    the Pelgrom fit, and the reference carries the path leakage alone. Every
    current is taken at each of the given number of levels across the swing
    and C dV / I is integrated over it, because the DUT channel (through
    DIBL) and the junctions carry their largest current at the top of the
    swing, not at the bottom. The floor beside each time moves the same
    charge at the largest current over the swing.
    """
    from . import size

    record = json.loads(Path(ranks_path).read_text())
    try:
        leaves = int(record["leaves"])
        sigma = float(record["sigma_vth"])
        ranks = (int(record["m"]), int(record["n"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ConversionError(f"{ranks_path}: no usable rank record ({error})") from None
    shifts = [order.expected_shift(rank, leaves, sigma) for rank in ranks]
    if points < 2:
        raise ConversionError(f"the swing needs at least two levels, not {points}")
    levels = [low + (high - low) * index / (points - 1) for index in range(points)]

    # charge each segment of the path's diffusions
    rows = size.terminals(design, 0)
    charges = size.swing_charges(design, rows, levels, temp=temp, runs=runs, name="bound_charge")

    # junction and channel currents at each level
    table = size.simulate(design, rows, levels, temps=(temp,), corners=(corner,), runs=runs, workers=1)
    leakage_currents = [sum(table[(corner, level, temp, size._kind(row))] for row in rows)
                        for level in levels]
    channels = swing_currents(design, corner, temp, shifts, levels, runs)
    currents = {"dut1": [c + j for c, j in zip(channels[0], leakage_currents)],
                "dut2": [c + j for c, j in zip(channels[1], leakage_currents)],
                "reference": leakage_currents}

    # integrate each discharge over the swing
    times = {kind: integrate_time(charges, values) for kind, values in currents.items()}
    floors = {kind: floor_time(charges, values) for kind, values in currents.items()}
    return {"levels": levels, "charges": charges, "charge": sum(charges),
            "capacitance": sum(charges) / (high - low), "currents": currents, "times": times,
            "floors": floors, "time": sum(times.values()), "shifts": shifts, "ranks": ranks}


def reading(cycles, select, vdd, k, ratio):
    """Energy in nJ, time in ms and reference discharges of one reading.

    The reading holds k discharges of each DUT and as many of the reference as
    the rule takes from the counts, with one change of selection per discharge.
    """
    if any(cycle.count is None or cycle.count <= 0 for cycle in cycles.values()):
        return OUT_OF_RANGE, OUT_OF_RANGE, None
    reference = cycles["reference"]
    repeats = {"dut1": k, "dut2": k,
               "reference": core.reference_discharges(reference.count, cycles["dut2"].count, k, ratio,
                                                      reference.timed_out)}
    charge = sum(repeats[kind] * (cycle.charge + select) for kind, cycle in cycles.items())
    time = sum(repeats[kind] * cycle.cycle for kind, cycle in cycles.items())
    return vdd * charge * 1e9, time * 1e3, repeats["reference"]


def run(args):
    """Run the bench and return the cycles, the select charge and the reading's figures."""
    design = designlib.load(args.design)
    setup = design["conversion"]
    args.netlist_path = Path(core.setting(args.netlist, "SIGNOFF_NETLIST", "netlist"))
    if not args.netlist_path.is_file():
        raise ConversionError(f"netlist {args.netlist_path} does not exist")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if header and not Path(header).is_file():
        raise ConversionError(f"header {header} does not exist")
    corner = core.setting(args.corner, "SIGNOFF_CORNER", "corner")
    vdd = float(core.setting(args.vdd, "SIGNOFF_VDD", "vdd"))
    temp = float(core.setting(args.temp, "SIGNOFF_TEMP", "temp"))
    folder = os.environ.get("SIGNOFF_DIR") if args.dir is None else args.dir
    runs = Path(folder) if folder else bench.RUNS / f"conversion_{corner}_{vdd:g}v_{temp:g}c"

    # read the core and the rank shifts
    log(f"reading {args.cell} from {args.netlist_path}")
    devices, ports = core.kit_devices(args.netlist_path.read_text(), args.cell)
    indices = kinds(design)
    shape = design["design"]
    first = sensing_device(devices, core.asserted_selects(indices["dut1"], shape["arity"], shape["levels"]))
    shifts = rank_shifts(args.ranks, first)
    log(f"ranks ({shifts['m']}, {shifts['n']}), sigma(Vth) {1e3 * shifts['sigma']:.2f} mV, DUT 1 "
        f"{1e3 * shifts['dut1']:+.2f} mV, DUT 2 {1e3 * shifts['dut2']:+.2f} mV; K = {setup['k']}, "
        f"M = {setup['timeout_multiple']}")

    # run DUT 1 and DUT 2 side by side, then the reference under its time-out
    common = (devices, ports, shifts, corner, vdd, temp, header)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {kind: pool.submit(run_kind, args, design, kind, indices[kind], *common,
                                  runs / kind) for kind in ("dut1", "dut2")}
        cycles = {kind: job.result() for kind, job in jobs.items()}
    # Skip the reference once a DUT gives no count, because the reading is
    # then out of range whatever the reference does, and its long runs would
    # only repeat the misordered edges.
    missing = [kind for kind in ("dut1", "dut2") if cycles[kind].count is None]
    if missing:
        log(f"reference: not run, because {' and '.join(missing)} gave no count")
        cycles["reference"] = Cycle("reference", indices["reference"], None, None, None, None, None,
                                    None, {}, None, False)
    else:
        whole = cycles["dut2"].t2 - PRE_RISE - setup["precharge_time"]
        timeout = setup["timeout_multiple"] * whole
        log(f"reference: time-out {timeout:.5g} s from the release of PRE, {setup['timeout_multiple']} "
            f"times DUT 2's whole cycle of {whole:.5g} s")
        cycles["reference"] = run_kind(args, design, "reference", indices["reference"], *common,
                                       runs / "reference", timeout)
    select = select_charge(design, ports, corner, vdd, temp, header, runs / "select", args)
    energy, time, references = reading(cycles, select, vdd, setup["k"], setup["reference_ratio"])
    return cycles, select, energy, time, vdd, setup, references


# Core in a session

class CoreSession:
    """The core loaded once in ngspice, with each select on a source and both DUTs' delvto at hand."""

    def __init__(self, design, netlist_path, header, corner, vdd, runs, name):
        shape = design["design"]
        self.design = design
        self.corner = corner
        self.runs = Path(runs)
        self.devices, self.ports = core.kit_devices(Path(netlist_path).read_text(), CELL)
        self.indices = kinds(design)
        self.sensing = {kind: sensing_device(self.devices, self.asserted(kind)) for kind in DUTS}
        self.latch = detector_nodes(self.devices)
        self.pre_fall = PRE_RISE + design["conversion"]["precharge_time"]
        selects = [port for port in self.ports if core.SELECT.match(port) or core.COMPLEMENT.match(port)]
        probes = [{"name": kind, "device": core.probe(device)} for kind, device in self.sensing.items()]
        deck = bench.render(
            "session_core.spice.j2", kit=shape["kit"], cell=CELL, corner=corner,
            header=str(Path(header).resolve()) if header else None, temp=27.0,
            netlist=str(Path(netlist_path).resolve()), vdd=vdd, pre_rise=PRE_RISE,
            pre_fall=self.pre_fall, edge=EDGE, hold=HOLD_LEVEL,
            release_hold=HOLD_RELEASE, ramp_start=RAMP_START, ramp_end=RAMP_START + RAMP_TIME,
            selects=selects, core=select_core_line(self.ports, CELL),
            loads=core.output_loads(self.ports, shape["kit"], corner), probes=probes)
        self.session = session.Session(name, deck, runs, expected=[f"{kind}.base" for kind in DUTS])
        try:
            self.base = {kind: self.session.loaded[f"{kind}.base"] for kind in DUTS}
            self.session.command(["option"], [], "options", check=False)
            found = dict(OPTION.findall(self.session.printed))
            if set(found) != {"reltol", "vntol"}:
                raise ConversionError(f"ngspice listed no reltol and vntol among its options, only {sorted(found)}")
            self.options = found
        except Exception:
            self.session.close()
            raise
        self.count = 0
        self.factors = {}

    def close(self):
        self.session.close()

    def asserted(self, kind):
        shape = self.design["design"]
        return core.asserted_selects(self.indices[kind], shape["arity"], shape["levels"])

    def setup(self, kind, temp, vdd, shifts, hold=HOLD_LEVEL, pre_on=1, ramp_grip=0,
              ramp_high=HOLD_LEVEL, newton=""):
        """Commands that set the temperature, supply and selects, and shift the selected DUT alone.

        The other DUT returns to the corner's own delvto, so that it draws
        from its keeper as an unselected DUT does.
        """
        asserted = self.asserted(kind)
        lines = []
        for port in self.ports:
            select, complement = core.SELECT.match(port), core.COMPLEMENT.match(port)
            if select:
                level = vdd if port in asserted else 0.0
            elif complement:
                level = 0.0 if "SEL{}_{}".format(*complement.groups()) in asserted else vdd
            else:
                continue
            lines.append({"port": port, "level": level})
        probes = [{"name": name, "device": core.probe(device), "base": self.base[name],
                   "shift": shifts.get(name, 0.0) if name == kind else 0.0}
                  for name, device in self.sensing.items()]
        text = bench.render("session_setup.spice.j2", temp=temp, vdd=vdd, hold=hold, pre_on=pre_on,
                            ramp_grip=ramp_grip, ramp_high=ramp_high, lines=lines, probes=probes,
                            reltol=self.options["reltol"], vntol=self.options["vntol"], newton=newton)
        return text, probes

    def label(self, text):
        self.count += 1
        return f"run {self.count}, {text}"

    def execute(self, kind, temp, vdd, shifts):
        """A function that runs one discharge of a kind in the session, for conversion.run_kind."""
        def run(stop, timeout, newton, divisor):
            text, probes = self.setup(kind, temp, vdd, shifts, newton=newton)
            step = stop / (POINTS * divisor)
            text += bench.render("conversion_measure.spice.j2", step=step, stop=stop, max_step=step,
                                 vdd=vdd, pre_rise=PRE_RISE, pre_fall=self.pre_fall,
                                 guard=GUARD, timeout=timeout, latch=self.latch)
            expected = list(EXPECTED) + [f"{probe['name']}.delvto.{key}" for probe in probes
                                                    for key in ("unshifted", "shifted")]
            label = self.label(f"{kind} at {temp:g} degC and {vdd:g} V, {stop:.4g} s")
            return self.session.command(text.splitlines(), expected, label), probes
        return run

    def current(self, kind, temp, vdd, shifts, level):
        """Current drawn from VCL held at a level, and the selected DUT's own drain current, in A."""
        text, _ = self.setup(kind, temp, vdd, shifts, hold=level)
        lines = text.splitlines() + ["op", "let current = -i(VHOLD)", 'echo "RESULT current $&current"']
        if kind in self.sensing:
            lines += [f"let channel = @{core.probe(self.sensing[kind])}[id]",
                      'echo "RESULT channel $&channel"']
        expected = ["current"] + (["channel"] if kind in self.sensing else [])
        found = self.session.command(lines, expected, self.label(f"{kind} held at {level:.4f} V"))
        return found["current"], found.get("channel")

    def capacitance(self, temp, vdd, top, kind="dut1"):
        """C_eff of VCL from a ramp between the hold level and the precharged level, with PRE low."""
        text, _ = self.setup(kind, temp, vdd, {}, pre_on=0, ramp_grip=1, ramp_high=top)
        end = RAMP_START + RAMP_TIME
        lines = text.splitlines() + [
            f"tran {RAMP_TIME / 200:g} {end:g}",
            f"meas tran charge integ i(VRAMPSENSE) from={RAMP_START:g} to={end:g}",
            'echo "RESULT charge $&charge"']
        found = self.session.command(lines, ["charge"], self.label(f"ramp to {top:.4f} V at {temp:g} degC"))
        if not found["charge"] > 0 or not top > HOLD_LEVEL:
            raise ConversionError(f"the ramp to {top:.4f} V took {found['charge']!r} C")
        return found["charge"] / (top - HOLD_LEVEL)

    def discharge(self, kind, temp, vdd, shifts, guide=None, timeout=None):
        """One discharge, with its stop taken from the guide and refined to land just past OUT2."""
        stop, estimate = first_stop(self, kind, temp, vdd, shifts, guide)
        execute = self.execute(kind, temp, vdd, shifts)
        found = run_kind(None, self.design, kind, self.indices[kind], self.devices, self.ports,
                                    shifts, self.corner, vdd, temp, None, self.runs, timeout,
                                    execute=execute, first_stop=stop)
        if found.count is None or found.timed_out:
            return found
        if estimate:
            self.factors[kind] = (found.t2 + GUARD) / estimate
        if found.stop <= ACCEPT * (found.t2 + GUARD):
            return found
        stop = REFINE * (found.t2 + GUARD)
        log(f"{kind} (index {self.indices[kind]}): run again to {stop:g} s for a finer step")
        results = run_deck(None, self.design, kind, self.indices[kind], self.devices, self.ports,
                                      shifts, self.corner, vdd, temp, None, self.runs, stop, timeout,
                                      execute=execute)
        refined = cycle_from(kind, self.indices[kind], results, vdd, timeout)
        if refined is None or refined.count is None or refined.timed_out:
            log(f"{kind}: the run to {stop:g} s gave no count under any setting, so the count "
                f"of {found.count:.6g} s from the run to {found.stop:g} s stands")
            return found
        return refined._replace(stop=stop)


def first_stop(bench_session, kind, temp, vdd, shifts, guide):
    """First stop of a run and the estimate that it came from, or the default and None.

    The estimate moves C_eff from the precharged level to the hold level at
    the current drawn halfway down the swing.
    """
    if guide is None:
        return FIRST_STOP, None
    level = (guide["top"] + guide["vm2"]) / 2
    current, _ = bench_session.current(kind, temp, vdd, shifts, level)
    if not current > 0:
        log(f"{kind} at {temp:g} degC: VCL draws {current:.4g} A at {level:.4f} V, so the first run "
            f"is {FIRST_STOP:g} s")
        return FIRST_STOP, None
    estimate = guide["capacitance"] * (guide["top"] - HOLD_LEVEL) / current
    scale = AIM * bench_session.factors[kind] if kind in bench_session.factors else ESTIMATE_MARGIN
    return max(FIRST_STOP, scale * estimate), estimate


def report(cycles, select, energy, time, vdd, setup, references=None):
    for cycle in cycles.values():
        if cycle.count is None:
            log(f"{cycle.kind}: no count, OUT1 at {cycle.t1}, OUT2 at {cycle.t2}")
            continue
        counted = "no count, timed out" if cycle.timed_out else f"count {cycle.count:.5g} s"
        log(f"{cycle.kind}: start {cycle.top:.4f} V, {counted}, cycle {cycle.cycle:.5g} s, "
            f"charge {cycle.charge * 1e15:.5g} fC, energy {vdd * cycle.charge * 1e12:.5g} pJ")
        log(f"{cycle.kind}: OUT1 and OUT2 low {cycle.edges['reset'] * 1e9:.4g} ns after PRE rose")
        for name in EDGES:
            if name in cycle.edges:
                log(f"{cycle.kind}: {name.replace('_', ' ')} edge {cycle.edges[name] * 1e9:.4g} ns")
        if "vcl2" in cycle.edges:
            log(f"{cycle.kind}: VCL at {cycle.edges['vcl1']:.4f} V when OUT1 rose and "
                f"{cycle.edges['vcl2']:.4f} V when OUT2 rose")
    log(f"one change of selection draws {select * 1e15:.4g} fC")
    if references is not None:
        reference, dut2 = cycles["reference"], cycles["dut2"]
        ratio = "the reference timed out" if reference.timed_out else \
            f"d0 / d2 = {reference.count / dut2.count:.4g}"
        log(f"{ratio} against a reference ratio of {setup['reference_ratio']}, so the reading takes "
            f"{references} reference discharge{'s' if references > 1 else ''}")
    log(f"one reading is {setup['k']} cycles of each DUT and the reference cycles above, each computed "
        f"from the single simulated cycle of its kind, with one change of selection per cycle")
    print(f"energy_nj = {energy:.6g}", flush=True)
    print(f"time_ms = {time:.6g}", flush=True)


def parser():
    words = argparse.ArgumentParser(
        prog="python -m bowtreesizer.conversion",
        description="Energy and time of one reading from one simulated precharge and discharge of "
                    "DUT 1, DUT 2 and the reference. Under signoff, the netlist, header, corner, "
                    "supply and run folder come from its SIGNOFF_ variables.")
    words.add_argument("--netlist", help="netlist that defines the core (SIGNOFF_NETLIST)")
    words.add_argument("--header", help="models and options to include (SIGNOFF_HEADER)")
    words.add_argument("--corner", help="process corner (SIGNOFF_CORNER)")
    words.add_argument("--temp", help="temperature in degC without a header (SIGNOFF_TEMP)")
    words.add_argument("--vdd", help="supply in V (SIGNOFF_VDD)")
    words.add_argument("--dir", help="run folder (SIGNOFF_DIR, else build/bench_runs)")
    words.add_argument("--cell", default=CELL)
    words.add_argument("--design", default="designs/tsense256.toml")
    words.add_argument("--ranks", default="data/ranks/tsense256.json")
    words.add_argument("--max-step", type=float, default=None,
                       help="cap on the time step in s, for long discharges that the default "
                            "step lets a latch jump across")
    return words


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        report(*run(args))
    except (ConversionError, core.CoreError, bench.BenchError, designlib.DesignError,
            rankslib.RankStudyError, order.RankError, kitlib.KitError) as error:
        text = str(error)
        if len(text) > MESSAGE:
            text = text[:MESSAGE] + " ..."
        print(f"conversion: error: {text}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
