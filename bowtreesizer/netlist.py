# SPICE netlists of tsense256

import math
import re
from pathlib import Path

import jinja2

CONTACTED = 0.29
LVT_SHARED = 0.415


def region(w, length, share=1):
    """Area and perimeter of one diffusion region, split among `share` devices."""
    return round(w * length / share, 5), round(2 * (w + length) / share, 5)


def device(name, nodes, spec, drain, source):
    """One kit device line with drawn diffusion areas."""
    ad, pd = drain
    as_, ps = source
    return (f"X{name} {' '.join(nodes)} {spec['model']} w={spec['w']} l={spec['l']} "
            f"ad={ad} as={as_} pd={pd} ps={ps}")


def dut_regions(devices, structure):
    """Drain and source diffusions of a DUT in the leaf cell of the given structure."""
    w = devices["dut"]["w"]
    if structure == "leafquad":
        return region(w, CONTACTED), region(w, CONTACTED, 2)
    return region(w, LVT_SHARED, 2), region(w, LVT_SHARED)


def leaf_devices(devices, kind):
    switch, keeper = devices["switch"], devices["keeper"]
    lines = []

    # leaf switch shares LEAF with the DUT or reference device
    share = 1 if kind == "stub" else 2
    leaf_length = CONTACTED if kind == "stub" else LVT_SHARED
    lines.append(device("SW", ["PARENT", "SEL", "LEAF", "VSS"], switch,
                        region(switch["w"], CONTACTED),
                        region(switch["w"], leaf_length, share)))

    # keeper on its own diffusion
    lines.append(device("KP", ["VDD", "SEL_N", "LEAF", "VSS"], keeper,
                        region(keeper["w"], CONTACTED), region(keeper["w"], CONTACTED)))

    # DUT or reference device
    if kind == "leaf":
        dut = devices["dut"]
        lines.append(device("DUT", ["LEAF", "VSS", "VSS", "VSS"], dut, *dut_regions(devices, "leaf")))
    elif kind == "refleaf":
        ref = devices["reference"]
        lines.append(device("REF", ["LEAF", "VSS", "VDD", "VSS"], ref,
                            region(ref["w"], LVT_SHARED, 2), region(ref["w"], LVT_SHARED)))
    return lines


def switch_devices(devices, parent, child, sel, sel_n, suffix="", parent_share=1):
    switch, keeper = devices["switch"], devices["keeper"]
    return [
        device(f"SW{suffix}", [parent, sel, child, "VSS"], switch,
               region(switch["w"], CONTACTED, parent_share), region(switch["w"], CONTACTED, 2)),
        device(f"KP{suffix}", ["VDD", sel_n, child, "VSS"], keeper,
               region(keeper["w"], CONTACTED), region(keeper["w"], CONTACTED, 2)),
    ]


def node4_devices(devices):
    lines = []
    for index in range(4):
        lines += switch_devices(devices, "PARENT", f"CHILD{index}", f"SEL{index}",
                                f"SEL_N{index}", str(index), parent_share=2)
    return lines


def leafquad_devices(devices, kind="leaf", body="VSS"):
    """Four leaves under one level-3 child, in two switch rows and their sensing strips.

    The reference quad holds the reference device on LEAF0 alone, so that its
    other three leaves are stubs. With body WELL the switches and keepers sit
    in the isolated well, and the DUTs stay on VSS.
    """
    switch, keeper = devices["switch"], devices["keeper"]
    lines = []
    for index in range(4):
        leaf = f"LEAF{index}"

        # switch pairs share PARENT, keeper shares the leaf diffusion
        lines.append(device(f"SW{index}", ["PARENT", f"SEL{index}", leaf, body], switch,
                            region(switch["w"], CONTACTED, 2), region(switch["w"], CONTACTED, 2)))
        lines.append(device(f"KP{index}", ["VDD", f"SEL_N{index}", leaf, body], keeper,
                            region(keeper["w"], CONTACTED), region(keeper["w"], CONTACTED, 2)))

        # DUT on its own contacted drain, DUT pairs share VSS
        if kind == "leaf":
            dut = devices["dut"]
            lines.append(device(f"DUT{index}", [leaf, "VSS", "VSS", "VSS"], dut,
                                *dut_regions(devices, "leafquad")))

    # reference device with its far diffusion on VDD
    if kind == "refleaf":
        ref = devices["reference"]
        lines.append(device("REF0", ["LEAF0", "VSS", "VDD", "VSS"], ref,
                            region(ref["w"], CONTACTED), region(ref["w"], CONTACTED)))
    return lines


def detector_devices(parts):
    """Latching threshold detector on IN, cleared by PRE, each device on contacted diffusions of its own."""
    lines = []

    def add(name, nodes, spec):
        diffusion = region(spec["w"], CONTACTED)
        lines.append(device(name, nodes, spec, diffusion, diffusion))

    def stack(name, top, gate, bottom, spec, bulk="VSS"):
        count = spec.get("stack", 1)
        nodes = [top] + [f"{name}S{index}" for index in range(1, count)] + [bottom]
        for index in range(count):
            add(f"{name}{index}", [nodes[index], gate, nodes[index + 1], bulk], spec)

    # input stack against the zero-VGS load on STAGE, over the diode stack if there is one
    bottom = "VSS"
    if "degeneration" in parts:
        bottom = "D"
        stack("DEG", "D", "D", "VSS", parts["degeneration"])
    stack("IN", "STAGE", "IN", bottom, parts["input"])
    add("LOAD", ["STAGE", "VDD", "VDD", "VDD"], parts["load"])

    # latch, its feedback fed through enable pfets on IN if there are any
    add("SET", ["Y", "STAGE", bottom, "VSS"], parts["set"])
    add("HOLD", ["Y", "VDD", "VDD", "VDD"], parts["hold"])
    supply = "VDD"
    if "enable" in parts:
        supply = "MID"
        stack("EN", "MID", "IN", "VDD", parts["enable"], "VDD")
    add("FB", ["STAGE", "Y", supply, "VDD"], parts["feedback"])

    # clear on PRE, STAGE low and Y up to one threshold below VDD
    add("CLEAR", ["STAGE", "PRE", "VSS", "VSS"], parts["clear"])
    add("LIFT", ["VDD", "PRE", "Y", "VSS"], parts["lift"])

    # two inverters to OUT, the first pulling down to the input's own bottom
    stack("B1N", "NB", "STAGE", bottom, parts["first_n"])
    add("B1P", ["NB", "STAGE", "VDD", "VDD"], parts["first_p"])
    stack("B2N", "OUT", "NB", "VSS", parts["buffer_n"])
    add("B2P", ["OUT", "NB", "VDD", "VDD"], parts["buffer_p"])
    return lines


NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# Well follower as (name, drain, gate, source, bulk, model, w, l), sizes in um
FOLLOWER_DEVICES = (
    # zero-VGS reference and its pfet diode
    ("REF", "PB", "VSS", "VSS", "VSS", NFET_LVT, 8.4, 0.15),
    ("PB", "PB", "PB", "VDD", "VDD", PFET, 0.84, 1.0),

    # tail and input pair, each input in an n-well on TAIL so that VCL sees little gate capacitance
    ("TAIL", "TAIL", "PB", "VDD", "VDD", PFET, 6.72, 1.0),
    ("INW", "MIRROR", "WELL", "TAIL", "TAIL", PFET, 8.0, 4.0),
    ("INV", "GATE", "VCL", "TAIL", "TAIL", PFET, 8.0, 4.0),

    # Third input on PB takes the tail current into GATE once VCL rises past
    # the pair's range, so that the sink pulls the well below VCL there
    ("INX", "GATE", "PB", "TAIL", "TAIL", PFET, 2.0, 4.0),

    # Long nfet mirror. Its diode sits 0.15 V or more above VSS at 100 degC,
    # so that both halves stay in saturation.
    ("MD", "MIRROR", "MIRROR", "VSS", "VSS", NFET, 1.5, 20.0),
    ("MO", "GATE", "MIRROR", "VSS", "VSS", NFET, 1.5, 20.0),

    # well sink and its current-limited pull-up
    ("SINK", "WELL", "GATE", "VSS", "VSS", NFET, 2.0, 0.5),
    *((f"PU{index}", "WELL", "PB", "VDD", "VDD", PFET, 8.4, 1.0) for index in range(7)),

    # Deep n-well one source-gate voltage above the well, so that the follower
    # does not move the charge of the well's largest junction
    ("DF", "VSS", "WELL", "DNW", "DNW", PFET, 0.84, 1.0),
    ("DB", "DNW", "PB", "VDD", "VDD", PFET, 6.72, 1.0),

    # Hold the sink off and lift the deep n-well while PRE is asserted. The
    # Miller capacitor would otherwise kick the sink on as the well rises
    # with VCL, and a lagging deep n-well would forward-bias the well.
    ("CLEAR", "GATE", "PRE", "VSS", "VSS", NFET, 0.42, 0.15),
    ("DPRE", "VDD", "PRE", "DNW", "VSS", NFET, 0.42, 0.15),
)

# Miller capacitor from WELL to GATE, in F
FOLLOWER_COMPENSATION = 3e-14
FOLLOWER_PORTS = ["VCL", "PRE", "WELL", "DNW", "VDD", "VSS"]

# Devices that the layout folds, as name and finger count
FOLLOWER_FINGERS = {}

WELL_PORTS = ["WELL", "DNW"]


def follower_devices(table=None, compensation=None, fingers=None):
    """Well follower, each finger on contacted diffusions of its own, and its Miller capacitor.

    Read the module's table, capacitor and fingers at each call, so that a
    study that resizes the cell reaches every netlist and bench.
    """
    table = FOLLOWER_DEVICES if table is None else table
    compensation = FOLLOWER_COMPENSATION if compensation is None else compensation
    fingers = FOLLOWER_FINGERS if fingers is None else fingers
    lines = []
    for name, drain, gate, source, bulk, model, w, l in table:
        spec = {"model": model, "w": w, "l": l}

        # Sum the contacted ends of every finger
        count = fingers.get(name, 1)
        area, _ = region(w, CONTACTED)
        diffusion = (area, round(2 * (w + count * CONTACTED), 5))
        lines.append(device(name, [drain, gate, source, bulk], spec, diffusion, diffusion))
    side = mim_side(compensation)
    lines.append(f"XCC WELL GATE {MIM} w={side} l={side}")
    return lines


DETECTOR_PORTS = ["IN", "PRE", "OUT", "VDD", "VSS"]
LEAF_PORTS = ["PARENT", "SEL", "SEL_N", "VDD", "VSS"]
NODE4_PORTS = (["PARENT"] + [f"CHILD{i}" for i in range(4)] + [f"SEL{i}" for i in range(4)]
               + [f"SEL_N{i}" for i in range(4)] + ["VDD", "VSS"])
LEAFQUAD_PORTS = ["PARENT"] + [f"SEL{i}" for i in range(4)] + [f"SEL_N{i}" for i in range(4)] + ["VDD", "VSS"]


def cells(design):
    """Ports and device lines of every central cell."""
    devices = design["device"]
    table = {
        "tsense_leaf": (LEAF_PORTS, leaf_devices(devices, "leaf")),
        "tsense_refleaf": (LEAF_PORTS, leaf_devices(devices, "refleaf")),
        "tsense_stub": (LEAF_PORTS, leaf_devices(devices, "stub")),
        "tsense_switch": (["PARENT", "CHILD", "SEL", "SEL_N", "VDD", "VSS"],
                          switch_devices(devices, "PARENT", "CHILD", "SEL", "SEL_N")),
        "tsense_node4": (NODE4_PORTS, node4_devices(devices)),
        "tsense_leafquad": (LEAFQUAD_PORTS, leafquad_devices(devices)),
        "tsense_refquad": (LEAFQUAD_PORTS, leafquad_devices(devices, "refleaf")),
        "tsense_wellquad": (LEAFQUAD_PORTS + ["WELL"], leafquad_devices(devices, body="WELL")),
        "tsense_wellrefquad": (LEAFQUAD_PORTS + ["WELL"], leafquad_devices(devices, "refleaf", "WELL")),
    }
    for name in ("x1", "x2"):
        table[f"tsense_detector_{name}"] = (DETECTOR_PORTS,
                                            detector_devices(design["detector"][name]))
    table["tsense_follower"] = (FOLLOWER_PORTS, follower_devices())

    # Magic extracts the isolated well as two nets and no device
    table["tsense_well"] = (WELL_PORTS, [])
    return table


def select_nets(k, arity=4, levels=4):
    """Select bit of each level, level 1 first, for DUT k (k = 256 is the reference)."""
    digits = []
    for level in range(levels):
        digits.append((k // arity ** (levels - 1 - level)) % arity if level else k // arity ** (levels - 1))
    return digits


MIM = "sky130_fd_pr__cap_mim_m3_1"

# Area and perimeter capacitance of the kit's MIM capacitor at tt, from
# ramps of 4 and 8 um squares, in F per um2 and F per um
MIM_AREA = 1.999e-15
MIM_PERIMETER = 0.1537e-15


def mim_side(capacitance):
    """Side in um of a square MIM capacitor of the given capacitance, on a 0.01 um grid."""
    if not capacitance > 0:
        raise ValueError(f"a MIM capacitor needs a positive capacitance, not {capacitance!r}")
    a, b = MIM_AREA, 4 * MIM_PERIMETER
    return round((-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a), 2)


def join_device(design, name, vcl, pre, well):
    """The nfet of the precharge device's size that joins the well to VCL while PRE is asserted."""
    spec = design["device"]["precharge"]
    diffusion = region(spec["w"], CONTACTED)
    return device(name, [vcl, pre, well, well], spec, diffusion, diffusion)


def core_instances(design):
    """Instance lines of the tsense256 core, above the central cells."""
    arity, levels = design["design"]["arity"], design["design"]["levels"]
    lines = []

    def sel(level, index):
        return f"SEL{level}_{index}", f"SEL{level}_N_{index}"

    # The switch cells' VSS port is only their body, which sits in the well when there is one.
    well = design["tree"]["well"]
    body = "WELL" if well else "VSS"

    def node4(name, parent, children, level):
        selects = [sel(level, i)[0] for i in range(arity)]
        complements = [sel(level, i)[1] for i in range(arity)]
        nodes = [parent] + children + selects + complements + ["VDD", body]
        lines.append(f"X{name} {' '.join(nodes)} tsense_node4")

    # precharge and detectors
    pre = design["device"]["precharge"]
    lines.append(device("PRE", ["VDD", "PRE", "VCL", body], pre,
                        region(pre["w"], CONTACTED), region(pre["w"], CONTACTED)))
    lines.append("XDET1 VCL PRE OUT1 VDD VSS tsense_detector_x1")
    lines.append("XDET2 VCL PRE OUT2 VDD VSS tsense_detector_x2")

    # load capacitor
    added = design["conversion"]["load_capacitance"]
    if added > 0:
        side = mim_side(added)
        lines.append(f"XCL VCL VSS {MIM} w={side:.2f} l={side:.2f}")

    # level 1 with the reference branch
    node4("L1", "VCL", [f"N1_{a}" for a in range(arity)], 1)
    lines.append(f"XL1_REF VCL N1_{arity} {sel(1, arity)[0]} {sel(1, arity)[1]} VDD {body} tsense_switch")

    # Join the well to VCL while PRE is asserted, so that the well starts each
    # discharge at the precharged level. The path diffusions couple VCL to the
    # well, and a well that rose only after the precharge would drag VCL up.
    if well:
        lines.append(join_device(design, "JOIN", "VCL", "PRE", "WELL"))
        lines.append("XFOLLOW VCL PRE WELL DNW VDD VSS tsense_follower")

    # levels 2 and 3
    for a in range(arity):
        node4(f"L2_{a}", f"N1_{a}", [f"N2_{a}_{b}" for b in range(arity)], 2)
        for b in range(arity):
            node4(f"L3_{a}_{b}", f"N2_{a}_{b}", [f"N3_{a}_{b}_{c}" for c in range(arity)], 3)

    # reference branch, reached as index 256 with child 0 below level 1
    node4("R2", f"N1_{arity}", ["R2"] + [f"R2_OPEN{i}" for i in range(1, arity)], 2)
    node4("R3", "R2", ["R3"] + [f"R3_OPEN{i}" for i in range(1, arity)], 3)

    # leaves, one quad per level-3 child
    if design["tree"]["structure"] == "leafquad":
        level4 = " ".join([sel(4, d)[0] for d in range(arity)] + [sel(4, d)[1] for d in range(arity)])
        for k in range(0, arity ** levels, arity):
            a, b, c, _ = select_nets(k, arity, levels)
            if well:
                lines.append(f"XQUAD_{a}_{b}_{c} N3_{a}_{b}_{c} {level4} VDD VSS WELL tsense_wellquad")
            else:
                lines.append(f"XQUAD_{a}_{b}_{c} N3_{a}_{b}_{c} {level4} VDD VSS tsense_leafquad")
        if well:
            lines.append(f"XREFQUAD R3 {level4} VDD VSS WELL tsense_wellrefquad")
        else:
            lines.append(f"XREFQUAD R3 {level4} VDD VSS tsense_refquad")
        return lines

    # leaves, one cell per leaf
    for k in range(arity ** levels):
        a, b, c, d = select_nets(k, arity, levels)
        lines.append(f"XLEAF_{k} N3_{a}_{b}_{c} {sel(4, d)[0]} {sel(4, d)[1]} VDD VSS tsense_leaf")
    lines.append(f"XREFLEAF R3 {sel(4, 0)[0]} {sel(4, 0)[1]} VDD VSS tsense_refleaf")
    for d in range(1, arity):
        lines.append(f"XSTUB_{d} R3 {sel(4, d)[0]} {sel(4, d)[1]} VDD VSS tsense_stub")
    return lines


def sensing_device(design, k):
    """Instance path of DUT k in the core, or of the reference device for k = leaves."""
    leaves = design["design"]["leaves"]
    if not 0 <= k <= leaves:
        raise ValueError(f"DUT {k} is outside 0 to {leaves - 1}")
    quad = design["tree"]["structure"] == "leafquad"
    if k == leaves:
        return "/XREFQUAD/XREF0" if quad else "/XREFLEAF/XREF"
    if quad:
        a, b, c, d = select_nets(k, design["design"]["arity"], design["design"]["levels"])
        return f"/XQUAD_{a}_{b}_{c}/XDUT{d}"
    return f"/XLEAF_{k}/XDUT"


def core_ports(design):
    arity = design["design"]["arity"]
    ports = ["VDD", "VSS"]
    for level in range(1, design["design"]["levels"] + 1):
        width = arity + 1 if level == 1 else arity
        ports += [f"SEL{level}_{i}" for i in range(width)]
        ports += [f"SEL{level}_N_{i}" for i in range(width)]
    ports += ["PRE", "VCL", "OUT1", "OUT2"]
    return ports + ["WELL", "DNW"] if design["tree"]["well"] else ports


def _environment():
    loader = jinja2.PackageLoader("bowtreesizer", "templates")
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render_cell(design, name):
    ports, lines = cells(design)[name]
    return _environment().get_template("cell.spice.j2").render(
        name=name, ports=ports, lines=lines, cells=[])


def render_core(design):
    table = cells(design)
    lines = core_instances(design)

    # Keep only the cells that the core places
    used = {line.split()[-1] for line in lines}
    subcircuits = [{"name": name, "ports": ports, "lines": cell_lines}
                   for name, (ports, cell_lines) in table.items() if name in used]
    return _environment().get_template("core.spice.j2").render(
        name=design["design"]["name"], ports=core_ports(design),
        lines=lines, cells=subcircuits)


def write_netlists(design, out_dir):
    """Write one netlist per central cell and one for the core."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in cells(design):
        path = out_dir / f"{name}.spice"
        path.write_text(render_cell(design, name))
        written.append(path)
    path = out_dir / f"{design['design']['name']}.spice"
    path.write_text(render_core(design))
    written.append(path)
    return written


def flatten(text, top):
    """Flatten a netlist into (instance path, model, nodes, parameters) per kit device."""
    subcircuits, body = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            body = subcircuits.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body["lines"].append(words)

    devices = []

    def expand(name, nets, path):
        cell = subcircuits[name]
        mapping = dict(zip(cell["ports"], nets))
        for words in cell["lines"]:
            fields = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            target = fields[-1]
            nodes = [mapping.get(node, f"{path}/{node}") for node in fields[:-1]]
            if target in subcircuits:
                expand(target, nodes, f"{path}/{words[0]}")
            else:
                devices.append((f"{path}/{words[0]}", target, nodes, parameters))

    expand(top, subcircuits[top]["ports"], "")
    return devices


def path_nodes(devices, leaf_device):
    """Nodes from VCL down to the drain of one leaf device, through the tree switches."""
    by_source = {}
    for path, model, nodes, parameters in devices:
        if re.search(r"/XSW\d?$", path):
            by_source[nodes[2]] = nodes[0]
    drain = next(nodes[0] for path, model, nodes, parameters in devices if path == leaf_device)
    chain = [drain]
    while chain[-1] != "VCL":
        chain.append(by_source[chain[-1]])
    return list(reversed(chain))
