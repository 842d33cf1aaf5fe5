# Transistor-level well follower

import argparse
import cmath
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, netlist, well
from . import design as designlib
from . import kit as kitlib

NFET = netlist.NFET
MIM = netlist.MIM

# Rest of the tree on the well. Count 353 non-path child nodes, each with a
# keeper drain and a child diffusion at VDD, and assume 2120 um2 of well, 256
# leaf areas of 8.28 um2, for the deep n-well junction.
TREE_DIFFUSIONS = 706
KEEPER = {"model": NFET, "w": 0.42, "l": 0.15}
WELL_AREA = well.WELL_AREA
WELL_PERIMETER = well.WELL_PERIMETER
WELL_DIODE = kitlib.WELL_DIODE
SUBSTRATE_DIODE = kitlib.SUBSTRATE_DIODE

SAMPLES = 30
SEED = 4242
LOAD = "8f"
NODESET_SOURCE = 0.5
NODESET_GATE = 0.35
STEP_RESULTS = ("vm1_at", "offset_vm1", "offset_vm2", "input", "known", "peak")
KNOWN_CAPACITANCE = 10e-15

# Discharge of the step bench. DUT 1 of the expected pair carries about six
# times the rank-n current at 27 degC, and C_eff is the conversion bench's.
PRECHARGE_EDGE = 1e-6
PRECHARGE_DROP = 0.6
BELOW_VM2 = 0.05
DUT1_FACTOR = 6.0
EFFECTIVE_LOAD = 17.2e-15
DISCHARGE_SWING = 0.3
RUNS = bench.RUNS / "follower"

# mismatch runs
MISMATCH_CORNERS = ("tt_mm", "ss_mm", "ff_mm")
LEVELS = ("vm1", "vm2")
SPREAD = 3.0
RECORD_TOLERANCE = 1e-9

# Hold at most ten samples in a deck of a long run. Past about ten samples a
# deck's time grows with the square of its count, 12.5 s for 10, 49 s for 20
# and 120 s for 30 at ff_mm and 100 degC.
DECK_SAMPLES = 10

# Give deck k of a run the run's seed plus 1000 k. ngspice draws each instance's
# mismatch in netlist order, so deck 0 holds the first samples of a single deck
# with the run's seed, and two runs whose seeds differ by less than 1000 share
# no deck.
SEED_STEP = 1000
SEED_RULE = f"deck k, from 0, takes the run's seed plus {SEED_STEP} k"


class FollowerError(RuntimeError):
    pass


def follower_lines():
    """The follower cell's lines with VSS on the deck's ground."""
    lines = netlist.follower_devices()
    return [" ".join("0" if word == "VSS" else word for word in line.split()) for line in lines]


def model_lines(kit, corner):
    try:
        return kitlib.well_diode_models(kit, corner)
    except kitlib.KitError as error:
        raise FollowerError(str(error)) from error


def load_lines():
    """Lumped diffusions of the rest of the tree and the deep n-well junction.

    Reach each of them through its own 0 V source. With both tied straight to
    the well node, ngspice settles on a false operating point with the well at
    0 V that breaks the node's current sum by the pull-up current.
    """
    area, perimeter = netlist.region(KEEPER["w"], netlist.CONTACTED)
    half = TREE_DIFFUSIONS // 2
    lumped = (round(half * area, 4), round(half * perimeter, 4))
    return [
        "VTREE WELL WELL_TREE 0",
        "VDNW WELL WELL_DNW 0",
        netlist.device("TREE", ["VDD", "0", "VDD", "WELL_TREE"], KEEPER, lumped, lumped),
        f"DDNW WELL_DNW DNW {WELL_DIODE} area={WELL_AREA} pj={WELL_PERIMETER}",
        f"DSUB 0 DNW {SUBSTRATE_DIODE} area={WELL_AREA} pj={WELL_PERIMETER}",
    ]


def hand_offset():
    """Hand estimate of the offset at tt, 27 degC and VM1, with its tolerance, in V.

    The pair halves are drawn alike and carry the same current when WELL equals
    VCL, so the estimate is 0 V. The residual is the sink's gate swing divided by
    the first stage's gain. About 0.3 V of swing over a subthreshold gain of a
    few thousand gives 0.1 to 0.2 mV, which sets the tolerance.
    """
    return 0.0, 0.2e-3


def nodeset(instance, vcl):
    """Starting guesses for one follower instance held near VCL.

    The loop with the resistor-free well diode finds no operating point by
    gmin or source stepping from zero, so start it near its working point.
    """
    return (f"v(WELL_{instance})={vcl:g} v(xfollow_{instance}.tail)={vcl + NODESET_SOURCE:g} "
            f"v(xfollow_{instance}.gate)={NODESET_GATE:g} v(xfollow_{instance}.mirror)={NODESET_GATE:g}")


def render_deck(design, corner, shift, temps=well.TEMPS, samples=0, seed=None,
                path_instances=True, steps=None):
    lines, terminals = well.path_lines(design)
    window = design["window"]
    levels = [{"name": "vm1", "volts": window["vm1"]}, {"name": "vm2", "volts": window["vm2"]}]
    devices = sorted({terminal.device for terminal in terminals})
    probes = [{"device": well.probe(design, device), "key": device.replace(".", "_"),
               "quantity": quantity}
              for device in devices for quantity in well.QUANTITIES]
    vdd = well.CORNERS[corner.removesuffix("_mm")]
    deck = bench.render(
        "well_follower.spice.j2", kit=design["design"]["kit"], corner=corner, vdd=vdd,
        cells=well.well_cells(design), path=lines, follower=follower_lines(),
        models=model_lines(design["design"]["kit"], corner),
        load_lines=load_lines(), levels=levels, temps=temps, load=LOAD, shift=shift,
        probes=probes, held_dut=well.probe(design, "xleaf0.xdut"),
        free_dut=well.probe(design, "xleaf0.xdut", "xfree"),
        high_dut=well.probe(design, "xleaf0.xdut", "xhigh"),
        samples=samples, seed=seed, path_instances=path_instances,
        steps=steps or {}, nodeset=nodeset, known=f"{KNOWN_CAPACITANCE:g}",
        join=lambda instance: netlist.join_device(design, f"JOIN_{instance}", f"VCL_{instance}",
                                                  f"PRE_{instance}", f"WELL_{instance}"))
    keys = ["delvto.unshifted", "delvto.shifted"] if path_instances else []
    for temp in temps:
        for level in levels:
            stem = f"t{temp}.{level['name']}"
            if path_instances:
                keys += [f"{stem}.{name}" for name in ("vcl", "well", "supply", "input", "injection", "stall",
                                                       "stall_high", "well_high")]
                keys += [f"{stem}.{p['key']}.{p['quantity']}" for p in probes]
            keys += [f"{stem}.sample{sample}.offset" for sample in range(samples)]
        if steps:
            keys += [f"t{temp}.step.{name}" for name in STEP_RESULTS]
    return deck, keys, terminals, levels


def run_corner(design, corner, shift, runs=RUNS, temps=well.TEMPS):
    """Offset, J, supply current and settling of one corner, a row per temperature and level."""
    deck, keys, terminals, levels = render_deck(design, corner, shift, temps)
    vdd = well.CORNERS[corner]
    print(f"follower: running {corner} at {vdd} V, {', '.join(f'{t} degC' for t in temps)}", flush=True)
    results = bench.run(f"well_follower_{corner}", deck, keys, runs=runs)

    # check the shift and the held VCL
    bench.check_shift(results, shift, corner)
    rows = []
    for temp in temps:
        for level in levels:
            stem = f"t{temp}.{level['name']}"
            if abs(results[f"{stem}.vcl"] - level["volts"]) > 1e-6:
                raise FollowerError(f"{stem}: VCL sits at {results[f'{stem}.vcl']} V")
            row = {"corner": corner, "vdd": vdd, "temp": temp, "level": level["name"],
                   "vcl": level["volts"], "well": results[f"{stem}.well"],
                   "offset": results[f"{stem}.well"] - level["volts"],
                   "supply": results[f"{stem}.supply"], "input": results[f"{stem}.input"],
                   "injection": results[f"{stem}.injection"],
                   "stall": results[f"{stem}.stall"], "stall_high": results[f"{stem}.stall_high"],
                   "well_high": results[f"{stem}.well_high"]}
            row.update(well.path_leakage(results, f"{stem}", terminals))
            row["ratio"] = row["j"] / row["dut"]
            rows.append(row)
    return rows


def step_plan(design, rows, corner, temps=well.TEMPS):
    """Precharge edge, levels and stop of each temperature's discharge at DUT 1's slope."""
    vdd = well.CORNERS[corner]
    bottom = design["window"]["vm2"] - BELOW_VM2
    plan = {}
    for temp in temps:
        slope = DUT1_FACTOR * rows[(corner, temp, "vm2")]["dut"] / EFFECTIVE_LOAD
        top = vdd - PRECHARGE_DROP
        plan[temp] = {"edge": PRECHARGE_EDGE, "top": top, "bottom": bottom, "slope": slope,
                      "stop": 2 * PRECHARGE_EDGE + (top - bottom) / slope}
    return plan


def run_steps(design, corner, rows, runs=RUNS, temps=well.TEMPS):
    """Offset at VM1 and VM2, input capacitance and peak of the well over one discharge."""
    plan = step_plan(design, rows, corner, temps)
    deck, keys, _, _ = render_deck(design, corner, 0.0, temps, path_instances=False, steps=plan)
    print(f"follower: one precharge and discharge at {corner}, "
          + ", ".join(f"{temp} degC at {plan[temp]['slope']:.4g} V/s" for temp in temps), flush=True)
    results = bench.run(f"well_follower_step_{corner}", deck, keys, runs=runs)
    found = {}
    for temp in temps:
        step = {name: results[f"t{temp}.step.{name}"] for name in STEP_RESULTS}
        step["slope"] = plan[temp]["slope"]
        # The source's current into the node over the falling slope gives the capacitance
        step["capacitance"] = -step["input"] / plan[temp]["slope"]
        step["known_capacitance"] = -step["known"] / plan[temp]["slope"]
        step["settle"] = step["vm1_at"] - 2 * PRECHARGE_EDGE
        found[temp] = step
    return found


def discharge_time(row, load=8e-15, swing=DISCHARGE_SWING):
    """Time for the rank-n DUT alone to discharge the load by the swing."""
    return load * swing / row["dut"]


def deck_plan(samples, seed, deck_samples=DECK_SAMPLES):
    """Seed and sample count of each deck of a mismatch run."""
    if samples < 2:
        raise FollowerError(f"{samples} samples give no sigma")
    if deck_samples < 1:
        raise FollowerError(f"a deck must hold at least one sample, not {deck_samples}")
    return [(seed + SEED_STEP * index, min(deck_samples, samples - first))
            for index, first in enumerate(range(0, samples, deck_samples))]


def summarise(offsets, name="mismatch"):
    """Count, mean, sigma, lowest and highest of a list of offsets."""
    if len(offsets) < 2:
        raise FollowerError(f"{name}: {len(offsets)} samples give no sigma")
    if not all(math.isfinite(offset) for offset in offsets):
        raise FollowerError(f"{name}: an offset is not finite")
    return {"samples": len(offsets), "mean": statistics.fmean(offsets),
            "sigma": statistics.stdev(offsets), "low": min(offsets), "high": max(offsets)}


def spread_offsets(entry):
    """Well offsets at the mean minus and plus three sigma, in V."""
    return entry["mean"] - SPREAD * entry["sigma"], entry["mean"] + SPREAD * entry["sigma"]


def run_deck(design, corner, temps, seed, samples, runs):
    """Offsets of one seeded deck, by temperature and level."""
    deck, keys, _, levels = render_deck(design, corner, 0.0, temps, samples=samples, seed=seed,
                                        path_instances=False)
    name = f"well_follower_{corner}_t{'_'.join(str(temp) for temp in temps)}_n{samples}_s{seed}"
    results = bench.run(name, deck, keys, runs=runs)
    return {(temp, level["name"]): [results[f"t{temp}.{level['name']}.sample{sample}.offset"]
                                    for sample in range(samples)]
            for temp in temps for level in levels}


def run_mismatch(design, runs=RUNS, samples=SAMPLES, seed=SEED, temps=well.TEMPS, corner="tt_mm",
                 deck_samples=SAMPLES, workers=1):
    """Offsets of seeded mismatch samples at a mismatch corner, by temperature and level.

    The default bound keeps the 30 default samples in the single deck that the
    tests have run with seed 4242.
    """
    if corner not in MISMATCH_CORNERS:
        raise FollowerError(f"{corner} is not a mismatch corner, choose one of "
                            f"{', '.join(MISMATCH_CORNERS)}")
    plan = deck_plan(samples, seed, deck_samples)
    vdd = well.CORNERS[corner.removesuffix("_mm")]
    print(f"follower: running {corner} at {vdd} V, {', '.join(f'{t} degC' for t in temps)}, "
          f"{samples} samples in decks of at most {deck_samples}, seed {seed}, {workers} workers",
          flush=True)

    # run the decks and join their offsets in deck order
    started = time.monotonic()
    offsets = {}
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, design, corner, temps, deck_seed, count, runs)
                   for deck_seed, count in plan]
        for index, (future, (deck_seed, count)) in enumerate(zip(futures, plan)):
            for key, found in future.result().items():
                offsets.setdefault(key, []).extend(found)
            done += count
            print(f"follower: deck {index + 1} of {len(plan)}, seed {deck_seed}, {count} samples, "
                  f"{done} of {samples} after {time.monotonic() - started:.0f} s", flush=True)

    spread = {}
    for key, found in offsets.items():
        spread[key] = summarise(found, f"{corner} {key[0]} degC {key[1]}")
        spread[key]["offsets"] = found
    return spread


# Loop gain of the follower, broken at the gate of the input that reads WELL.
# A very large inductor from WELL to that gate carries the closed loop's
# operating point and opens the loop for AC, and a very large capacitor injects
# the AC source there. At 1 uHz the inductor's 6e24 ohm stands far above any
# impedance on WELL and the capacitor's 1.6e-25 ohm far below the gate's. The
# figures do not move when both become 1e24 or 1e36.
LOOP_INPUT = "INW"
LOOP_NODE = "LOOP"
LOOP_SINK = "SINK"
BREAK_INDUCTANCE = 1e30
BREAK_CAPACITANCE = 1e30
BAND = (1e-6, 1e9)
PER_DECADE = 20

# A well further than this from the held VCL is a false operating point
LOOP_OFFSET_LIMIT = 10e-3
LOOP_OP = ("vcl", "well", "dnw", "sink")
LOOP_AC = ("sink_ac",)
LOOP_AGREEMENT = 1e-4


def _grounded(lines):
    return [" ".join("0" if word == "VSS" else word for word in line.split()) for line in lines]


def loop_follower_lines():
    """The follower cell's lines with the loop input's gate on LOOP instead of WELL.

    Read the table and the Miller capacitor from netlist each call, so that a
    change of the cell's sizes reaches the bench.
    """
    table = netlist.FOLLOWER_DEVICES
    rows = [row for row in table if row[0] == LOOP_INPUT]
    if len(rows) != 1:
        raise FollowerError(f"the follower has {len(rows)} devices named {LOOP_INPUT}, not one")
    if rows[0][2] != "WELL":
        raise FollowerError(f"{LOOP_INPUT} has its gate on {rows[0][2]}, not WELL")
    if any(LOOP_NODE in row[1:5] for row in table):
        raise FollowerError(f"the follower already has a net {LOOP_NODE}")
    broken = [(row[0], row[1], LOOP_NODE, *row[3:]) if row[0] == LOOP_INPUT else row for row in table]
    lines = netlist.follower_devices(broken, netlist.FOLLOWER_COMPENSATION, netlist.FOLLOWER_FINGERS)
    return _grounded(lines)


def sink_probe(instance):
    """The sink's drain current in the instance XFOLLOW_<instance>, as ngspice names it."""
    rows = [row for row in netlist.FOLLOWER_DEVICES if row[0] == LOOP_SINK]
    if len(rows) != 1:
        raise FollowerError(f"the follower has {len(rows)} devices named {LOOP_SINK}, not one")
    return f"@m.xfollow_{instance}.x{LOOP_SINK}.m{rows[0][5]}[id]".lower()


def loop_op_values(instance):
    """Operating point quantities of one loop instance, as names and ngspice expressions."""
    return [("vcl", f"v(VCL_{instance})"), ("well", f"v(WELL_{instance})"),
            ("dnw", f"v(DNW_{instance}) - v(WELL_{instance})"), ("sink", sink_probe(instance))]


def loop_ac_values(instance):
    """The sink's current once more after the AC analysis, read from the operating point it linearised at."""
    return [("sink_ac", sink_probe(instance))]


def loop_keys(temps, levels, op=LOOP_OP, ac=LOOP_AC):
    return [f"t{temp}.{level['name']}.{name}" for temp in temps for level in levels
            for name in (*op, *ac, "points")]


def render_loop_deck(design, corner, temps=well.TEMPS):
    """Loop gain deck of one corner, an instance per VCL level, and its expected result keys."""
    window = design["window"]
    levels = [{"name": "vm1", "volts": window["vm1"]}, {"name": "vm2", "volts": window["vm2"]}]
    kit = design["design"]["kit"]
    deck = bench.render(
        "well_loop.spice.j2", kit=kit, corner=corner, vdd=well.CORNERS[corner.removesuffix("_mm")],
        follower=loop_follower_lines(), models=model_lines(kit, corner), load_lines=load_lines(),
        levels=levels, temps=temps, nodeset=nodeset, op_values=loop_op_values,
        ac_values=loop_ac_values, band=BAND,
        per_decade=PER_DECADE, inductance=f"{BREAK_INDUCTANCE:g}", capacitance=f"{BREAK_CAPACITANCE:g}")
    return deck, loop_keys(temps, levels), levels


def parse_loop(text, keys, name="well_loop"):
    """Results of a loop deck's output, raising FollowerError on a garbled line or a missing key."""
    try:
        return bench.parse(text, keys, name)
    except bench.BenchError as error:
        raise FollowerError(str(error)) from error


def loop_response(results, stem):
    """Frequencies and complex loop gains of one point, in the order of the sweep."""
    count = results.get(f"{stem}.points")
    if count is None:
        raise FollowerError(f"{stem}: no point count")
    if count != int(count) or count < 2:
        raise FollowerError(f"{stem}: {count} points")
    points = []
    for k in range(int(count)):
        try:
            frequency = results[f"{stem}.f.{k}"]
            gain = complex(results[f"{stem}.re.{k}"], results[f"{stem}.im.{k}"])
        except KeyError as error:
            raise FollowerError(f"{stem}: no result for {error.args[0]}") from None
        points.append((frequency, gain))
    indices = {str(k) for k in range(int(count))}
    extra = [key for key in results if key.startswith(f"{stem}.f.") and key.removeprefix(f"{stem}.f.") not in indices]
    if extra:
        raise FollowerError(f"{stem}: {', '.join(extra[:3])} beyond the count of {int(count)} points")
    return points


def _unwrapped_phases(gains):
    """Phases in degrees, the first in (-180, 180] and each next within 180 of the one before."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360.0 * round((phases[-1] - phase) / 360.0)
        phases.append(phase)
    return phases


def margins(points):
    """Low-frequency gain, unity-gain frequency and phase margin of a loop gain T = -v(WELL)/v(LOOP).

    The sweep must start above unity gain with negative feedback, a phase within
    90 degrees of 0, and cross unity once. The crossing is interpolated in dB
    against log frequency, its phase linearly between the same two points, and
    the margin is 180 degrees plus that phase.
    """
    if len(points) < 2:
        raise FollowerError(f"{len(points)} points are too few for a loop gain")
    frequencies = [frequency for frequency, _ in points]
    gains = [gain for _, gain in points]
    for frequency, gain in points:
        if not (math.isfinite(frequency) and frequency > 0):
            raise FollowerError(f"frequency {frequency!r} is not a positive number")
        if not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0:
            raise FollowerError(f"loop gain {gain!r} at {frequency:g} Hz is not a finite, nonzero number")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FollowerError("the frequencies do not rise through the sweep")
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = _unwrapped_phases(gains)
    if abs(phases[0]) > 90:
        raise FollowerError(f"the loop gain's phase at {frequencies[0]:g} Hz is {phases[0]:.1f} degrees, "
                            "positive feedback")
    if decibels[0] <= 0:
        raise FollowerError(f"the loop gain is {decibels[0]:.2f} dB at {frequencies[0]:g} Hz, never above unity")
    crossings = [k for k in range(1, len(points)) if (decibels[k - 1] > 0) != (decibels[k] > 0)]
    if not crossings:
        raise FollowerError(f"the loop gain does not cross unity between {frequencies[0]:g} and "
                            f"{frequencies[-1]:g} Hz, {decibels[-1]:.2f} dB at the top")
    if len(crossings) > 1:
        where = ", ".join(f"{frequencies[k]:.4g} Hz" for k in crossings)
        raise FollowerError(f"the loop gain crosses unity {len(crossings)} times, near {where}")
    k = crossings[0]
    share = decibels[k - 1] / (decibels[k - 1] - decibels[k])
    low, high = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
    phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
    return {"low": frequencies[0], "gain": decibels[0], "low_phase": phases[0],
            "unity": 10 ** (low + share * (high - low)), "phase": phase, "margin": 180.0 + phase}


def loop_rows(results, corner, levels, temps=well.TEMPS):
    """A row per temperature and level: margins and the operating point, checked."""
    rows = []
    for temp in temps:
        for level in levels:
            stem = f"t{temp}.{level['name']}"
            if abs(results[f"{stem}.vcl"] - level["volts"]) > 1e-6:
                raise FollowerError(f"{corner} {stem}: VCL sits at {results[f'{stem}.vcl']} V")
            offset = results[f"{stem}.well"] - level["volts"]
            if abs(offset) > LOOP_OFFSET_LIMIT:
                raise FollowerError(f"{corner} {stem}: the well sits {1e3 * offset:+.1f} mV off VCL, "
                                    "no operating point of the loop")
            sink, again = results[f"{stem}.sink"], results[f"{stem}.sink_ac"]
            if abs(again - sink) > LOOP_AGREEMENT * abs(sink):
                raise FollowerError(f"{corner} {stem}: the sink carries {sink:.6g} A at the operating point "
                                    f"and {again:.6g} A at the AC analysis's, another operating point")
            try:
                found = margins(loop_response(results, stem))
            except FollowerError as error:
                raise FollowerError(f"{corner} {stem}: {error}") from None
            found.update({"corner": corner, "vdd": well.CORNERS[corner], "temp": temp, "level": level["name"],
                          "vcl": level["volts"], "offset": offset, "dnw": results[f"{stem}.dnw"],
                          "sink": results[f"{stem}.sink"]})
            rows.append(found)
    return rows


def run_loop(design, corner, runs=RUNS, temps=well.TEMPS):
    """Loop gain, unity-gain frequency, phase margin, DNW - WELL and sink current of one corner."""
    deck, keys, levels = render_loop_deck(design, corner, temps)
    held = ", ".join(f"{level['volts']:g} V" for level in levels)
    print(f"follower loop: running {corner} at {well.CORNERS[corner]} V, "
          f"{', '.join(f'{t} degC' for t in temps)}, VCL at {held}, "
          f"{BAND[0]:g} to {BAND[1]:g} Hz", flush=True)
    try:
        results = bench.run(f"well_loop_{corner}", deck, keys, runs=runs)
    except bench.BenchError as error:
        raise FollowerError(str(error)) from error
    rows = loop_rows(results, corner, levels, temps)
    for row in rows:
        print(f"follower loop: {corner} {row['temp']} degC {row['level']}: {row['gain']:.1f} dB, "
              f"unity at {row['unity']:.4g} Hz, margin {row['margin']:.1f} deg, "
              f"DNW - WELL {1e3 * row['dnw']:+.1f} mV, sink {row['sink']:.3g} A", flush=True)
    return rows


# Mismatch record

def source_commit():
    """Commit of the checkout and whether its tracked files differ from it, or None outside git."""
    root = Path(__file__).resolve().parent.parent
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True)
    except FileNotFoundError:
        return None, None
    if head.returncode or status.returncode:
        return None, None
    return head.stdout.strip(), bool(status.stdout.strip())


def share_of_spread(design, shift, spread, temp, runs, tag):
    """Open-branch share at each level with the well at that level's mean minus and plus three sigma."""
    shares = {}
    for level in LEVELS:
        low, high = spread_offsets(spread[(temp, level)])
        print(f"follower: off-branch share at {level} with the well at {1e3 * low:+.3f} and "
              f"{1e3 * high:+.3f} mV", flush=True)
        found = well.ideal_shares(design, shift, (low, high), runs, f"well_share_{tag}_{level}")
        shares[level] = {"low_offset": low, "high_offset": high,
                         "at_low": found[(level, low)], "at_high": found[(level, high)]}
    return shares


def mismatch_record(command, corner, temp, seed, deck_samples, spread, shares, rank, wall):
    """Record of one mismatch run with its summary and the row's shares."""
    commit, modified = source_commit()
    levels = {}
    for level in LEVELS:
        entry = spread[(temp, level)]
        levels[level] = {key: entry[key] for key in ("mean", "sigma", "low", "high")}
        levels[level]["offsets"] = entry["offsets"]
    samples = spread[(temp, LEVELS[0])]["samples"]
    return {"command": command, "commit": commit, "modified": modified, "corner": corner,
            "vdd": well.CORNERS[corner.removesuffix("_mm")], "temperature": temp, "seed": seed,
            "seed_rule": SEED_RULE, "deck_samples": deck_samples,
            "decks": len(deck_plan(samples, seed, deck_samples)), "samples": samples,
            "wall_seconds": round(wall, 1), "levels": levels,
            "share": {"corner": well.SHARE_CORNER, "temperature": well.SHARE_TEMP,
                      "vdd": well.CORNERS[well.SHARE_CORNER], "structure": well.SHARE_STRUCTURE,
                      "rank": rank["n"], "shift": rank["weak"], **shares}}


def record_text(record):
    """JSON text of a record with each list of offsets on one line."""
    text = json.dumps(record, indent=1)
    return re.sub(r"\[[-+0-9.eE,\s]*\]", lambda match: json.dumps(json.loads(match.group(0))), text) + "\n"


def read_record(path):
    """Read a mismatch record and check its offsets against its count and its summary."""
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FollowerError(f"{path}: no record") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FollowerError(f"{path}: garbled record ({error})") from None
    try:
        count = record["samples"]
        if not isinstance(count, int) or isinstance(count, bool):
            raise FollowerError(f"{path}: sample count {count!r} is not a whole number")
        for level in LEVELS:
            entry = record["levels"][level]
            offsets = [float(offset) for offset in entry["offsets"]]
            if len(offsets) != count:
                raise FollowerError(f"{path}: {level} holds {len(offsets)} offsets, not {count}")
            found = summarise(offsets, f"{path} {level}")
            for key in ("mean", "sigma", "low", "high"):
                if not abs(found[key] - float(entry[key])) <= RECORD_TOLERANCE:
                    raise FollowerError(f"{path}: {level} {key} reads {entry[key]}, its offsets give "
                                        f"{found[key]}")
            share = record["share"][level]
            for key in ("low_offset", "high_offset", "at_low", "at_high"):
                if not math.isfinite(float(share[key])):
                    raise FollowerError(f"{path}: {level} share {key} is {share[key]}")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise FollowerError(f"{path}: garbled record ({error!r})") from None
    return record


def worst_share(record):
    """Greatest open-branch share of a record over its levels and both ends of its spread, in %."""
    return max(max(record["share"][level]["at_low"], record["share"][level]["at_high"]) for level in LEVELS)


def check_row(record, limit):
    """Worst share of a record, which must stay below the row's limit."""
    worst = worst_share(record)
    if not worst < limit:
        raise FollowerError(f"{record['corner']}: off-branch share {worst:.3f} % at the spread's end, "
                            f"limit {limit:g} %")
    return worst


def report(record):
    print(f"follower: {record['corner']}, {record['temperature']} degC, {record['samples']} samples, "
          f"seed {record['seed']}", flush=True)
    for level in LEVELS:
        entry, share = record["levels"][level], record["share"][level]
        print(f"follower: {level} mean {1e3 * entry['mean']:+.3f} mV, sigma {1e3 * entry['sigma']:.3f} mV, "
              f"lowest {1e3 * entry['low']:+.3f} mV, highest {1e3 * entry['high']:+.3f} mV", flush=True)
        print(f"follower: {level} off-branch share {share['at_low']:.3f} % with the well at "
              f"{1e3 * share['low_offset']:+.3f} mV and {share['at_high']:.3f} % at "
              f"{1e3 * share['high_offset']:+.3f} mV", flush=True)


# Command

def parser():
    words = argparse.ArgumentParser(prog="python -m bowtreesizer.follower",
                                    description="Benches of the transistor-level well follower.")
    commands = words.add_subparsers(dest="command", required=True)
    mismatch = commands.add_parser(
        "mismatch", help="seeded mismatch samples of the follower's offset and the off-branch share "
                         "at the mean minus and plus three sigma")
    mismatch.add_argument("--corner", choices=MISMATCH_CORNERS, default="tt_mm")
    mismatch.add_argument("--temp", type=int, default=100, help="temperature in degC")
    mismatch.add_argument("--samples", type=int, default=200)
    mismatch.add_argument("--seed", type=int, default=SEED)
    mismatch.add_argument("--deck-samples", type=int, default=DECK_SAMPLES,
                          help="most samples in one deck")
    mismatch.add_argument("--workers", type=int, default=3, help="ngspice processes at once")
    mismatch.add_argument("--design", default="designs/tsense256.toml")
    mismatch.add_argument("--ranks", default="data/ranks/tsense256.json")
    mismatch.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    mismatch.add_argument("--out", required=True, help="JSON record to write")
    return words


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(argv)
    command = shlex.join(["python", "-m", "bowtreesizer.follower", *argv])
    started = time.monotonic()
    try:
        if args.workers < 1:
            raise FollowerError(f"workers must be 1 or more, not {args.workers}")
        design = designlib.load(args.design)
        try:
            rank = well.rank_shift(json.loads(Path(args.ranks).read_text()))
        except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise FollowerError(f"{args.ranks}: no usable rank record ({error!r})") from None
        spread = run_mismatch(design, args.runs, args.samples, args.seed, (args.temp,), args.corner,
                              args.deck_samples, args.workers)
        tag = f"{args.corner}_t{args.temp}_n{args.samples}_s{args.seed}"
        shares = share_of_spread(design, rank["weak"], spread, args.temp, args.runs, tag)
        record = mismatch_record(command, args.corner, args.temp, args.seed, args.deck_samples, spread,
                                 shares, rank, time.monotonic() - started)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(record_text(record))
        report(read_record(out))
        print(f"follower: wrote {out} after {record['wall_seconds']:.0f} s", flush=True)
    except (FollowerError, bench.BenchError, well.PathError, kitlib.KitError, designlib.DesignError,
            OSError) as error:
        print(f"follower: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
