# Transistor-level well follower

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
