# Transistor-level well follower

import statistics

from . import bench, netlist, well

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# Devices as (name, drain, gate, source, bulk, model, w, l), sizes in um
DEVICES = (
    # zero-VGS reference and its pfet diode
    ("REF", "PB", "0", "0", "0", NFET_LVT, 4.2, 0.15),
    ("PB", "PB", "PB", "VDD", "VDD", PFET, 0.84, 1.0),

    # tail and pfet input pair, VCL on the output side
    ("TAIL", "TAIL", "PB", "VDD", "VDD", PFET, 3.36, 1.0),
    ("INW", "MIRROR", "WELL", "TAIL", "VDD", PFET, 2.0, 1.0),
    ("INV", "GATE", "VCL", "TAIL", "VDD", PFET, 2.0, 1.0),

    # nfet mirror load
    ("MD", "MIRROR", "MIRROR", "0", "0", NFET, 1.0, 1.0),
    ("MO", "GATE", "MIRROR", "0", "0", NFET, 1.0, 1.0),

    # well sink
    ("SINK", "WELL", "GATE", "0", "0", NFET, 2.0, 0.5),

    # clamp bias, four nfet diodes fed from the reference
    ("PC", "CLAMP", "PB", "VDD", "VDD", PFET, 0.84, 1.0),
    ("D1", "CLAMP", "CLAMP", "STACK1", "0", NFET, 0.42, 1.0),
    ("D2", "STACK1", "STACK1", "STACK2", "0", NFET, 0.42, 1.0),
    ("D3", "STACK2", "STACK2", "STACK3", "0", NFET, 0.42, 1.0),
    ("D4", "STACK3", "STACK3", "0", "0", NFET, 0.42, 1.0),

    # pull-up into the well, its current limited by the reference and its level by the clamp
    ("PU", "LIMIT", "PB", "VDD", "VDD", PFET, 0.84, 1.0),
    ("UP", "LIMIT", "CLAMP", "WELL", "WELL", NFET, 0.42, 1.0),
)

# Rest of the tree on the well. Count 353 non-path child nodes, each with a
# keeper drain and a child diffusion at VDD, and assume 2120 um2 of well, 256
# leaf areas of 8.28 um2, for the deep n-well junction.
TREE_DIFFUSIONS = 706
KEEPER = {"model": NFET, "w": 0.42, "l": 0.15}
WELL_AREA = 2120.0
WELL_PERIMETER = 184.0

SAMPLES = 30
SEED = 4242
LOAD = "8f"
SETTLE_BAND = 1e-3
STEPS = {27: {"edge": 1e-5, "stop": 2e-2}, 100: {"edge": 1e-7, "stop": 2e-4}}
DISCHARGE_SWING = 0.3
RUNS = bench.RUNS / "follower"


class FollowerError(RuntimeError):
    pass


def follower_lines():
    lines = []
    for name, drain, gate, source, bulk, model, w, l in DEVICES:
        spec = {"model": model, "w": w, "l": l}
        diffusion = netlist.region(w, netlist.CONTACTED)
        lines.append(netlist.device(name, [drain, gate, source, bulk], spec, diffusion, diffusion))
    return lines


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
        f"XDNW WELL_DNW VDD sky130_fd_pr__model__parasitic__diode_pw2dn area={WELL_AREA} perim={WELL_PERIMETER}",
    ]


def hand_offset():
    """Hand estimate of the offset at tt, 27 degC and VM1, with its tolerance, in V.

    The pair halves are drawn alike and carry the same current when WELL equals
    VCL, so the estimate is 0 V. The residual is the sink's gate swing divided by
    the first stage's gain. About 0.3 V of swing over a subthreshold gain of a
    few thousand gives 0.1 to 0.2 mV, which sets the tolerance.
    """
    return 0.0, 0.2e-3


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
        load_lines=load_lines(), levels=levels, temps=temps, load=LOAD, shift=shift,
        probes=probes, held_dut=well.probe(design, "xleaf0.xdut"),
        free_dut=well.probe(design, "xleaf0.xdut", "xfree"),
        high_dut=well.probe(design, "xleaf0.xdut", "xhigh"),
        samples=samples, seed=seed, path_instances=path_instances,
        steps=steps or {}, settle_band=SETTLE_BAND)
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
            keys += [f"t{temp}.step.{name}" for name in ("settle", "final", "peak")]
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


def run_steps(design, corner, runs=RUNS, temps=well.TEMPS):
    """Settling after a step of VCL from VDD to VM1, by temperature."""
    deck, keys, _, _ = render_deck(design, corner, 0.0, temps, path_instances=False, steps=STEPS)
    print(f"follower: stepping VCL from VDD to VM1 at {corner}", flush=True)
    results = bench.run(f"well_follower_step_{corner}", deck, keys, runs=runs)
    return {temp: {"settle": results[f"t{temp}.step.settle"] - 2 * STEPS[temp]["edge"],
                   "final": results[f"t{temp}.step.final"], "peak": results[f"t{temp}.step.peak"]}
            for temp in temps}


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
