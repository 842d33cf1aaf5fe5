# Transistor-level well follower

import cmath
import math
import statistics

from . import bench, netlist, well
from . import kit as kitlib

NFET = netlist.NFET
MIM = netlist.MIM
DEVICES = netlist.FOLLOWER_DEVICES
COMPENSATION = netlist.FOLLOWER_COMPENSATION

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


class FollowerError(RuntimeError):
    pass


def follower_lines():
    """The follower cell's lines with VSS on the deck's ground."""
    lines = netlist.follower_devices(DEVICES, COMPENSATION)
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


def run_mismatch(design, runs=RUNS, samples=SAMPLES, seed=SEED, temps=well.TEMPS):
    """Offsets of seeded mismatch samples at tt_mm, by temperature and level."""
    deck, keys, _, levels = render_deck(design, "tt_mm", 0.0, temps, samples=samples, seed=seed,
                                        path_instances=False)
    print(f"follower: running tt_mm, {samples} samples, seed {seed}", flush=True)
    results = bench.run(f"well_follower_tt_mm_s{seed}", deck, keys, runs=runs)
    spread = {}
    for temp in temps:
        for level in levels:
            offsets = [results[f"t{temp}.{level['name']}.sample{sample}.offset"]
                       for sample in range(samples)]
            spread[(temp, level["name"])] = {"offsets": offsets, "mean": statistics.fmean(offsets),
                                             "sigma": statistics.stdev(offsets),
                                             "low": min(offsets), "high": max(offsets)}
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
