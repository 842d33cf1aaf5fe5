"""Tsense cell layouts."""

import os
import pathlib
import re
import subprocess

import jinja2

from . import layout_detector, layout_follower, netlist
from .drawing import (CONTACT, CONTACT_SIDE_SHIFT, DIFF_SPACING, DIFF_SURROUND, GATE_EXTENSION,
                      GATE_TO_DIFFCONT, GATE_TO_POLYCONT, HEAD_HALF_HEIGHT, HEAD_HALF_WIDTH, LI_OVERHANG,
                      LI_SURROUND, LVT_GATE_TO_DIFFCONT, METAL_PAD, POLY_SIDE_SURROUND, RAIL_GAP,
                      RAIL_WIDTH, Gate, Layout, box_entry)

DETECTOR_CELLS = ["tsense_detector_x1", "tsense_detector_x2"]
WELL_CELLS = ["tsense_follower", "tsense_well"]
CELLS = ["tsense_leaf", "tsense_refleaf", "tsense_stub", "tsense_switch", "tsense_node4", "tsense_leafquad",
         "tsense_refquad"] + DETECTOR_CELLS + WELL_CELLS

# cells whose layout is drawn today
LAYOUT_CELLS = list(CELLS)

# Magic lines that are known and handled, matched against whole lines
KNOWN_MESSAGES = [
    # Magic keeps a cell's stamp pending when it was already stamped in the
    # same wall-clock second, and says so on save. The stamp it writes is
    # still that second's, and a stamp only tells a parent to re-check this
    # cell, so the line is harmless.
    re.compile(r"Magic error: writing out-of-date timestamp for \S+\."),
    # rule counts, checked on their own
    re.compile(r"drc errors: \d+"),
    re.compile(r"drc rule: .*"),
]
TROUBLE = re.compile(r"error|must be|can't|cannot|couldn't|invalid|unknown|not found|no such", re.IGNORECASE)

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
TEMPLATES = pathlib.Path(__file__).parent / "templates"


def gate_to_diffcont(devices, role):
    return LVT_GATE_TO_DIFFCONT if "lvt" in devices[role]["model"] else GATE_TO_DIFFCONT


def gate_enclosure(devices, gate):
    return gate.enclosure if gate.enclosure is not None else gate_to_diffcont(devices, gate.role)


def place_row(layout, devices, y, x_first, sequence):
    """Place one diffusion strip: node, gate, node, ... from left to right."""
    x = x_first
    left_edge = x_first - CONTACT / 2 - DIFF_SURROUND
    previous = None
    for index in range(0, len(sequence), 2):
        node = sequence[index]
        gate = sequence[index + 1] if index + 1 < len(sequence) else None
        layout.contacts.setdefault(node, []).append((x, y))

        # Record the node's diffusion between its gates
        if gate is None:
            right_edge = x + CONTACT / 2 + DIFF_SURROUND
        else:
            right_edge = x + gate_enclosure(devices, gate)
        neighbours = [neighbour for neighbour in (previous, gate) if neighbour is not None]
        layout.regions.append({
            "node": node, "length": right_edge - left_edge,
            "width": devices[neighbours[0].role]["w"], "devices": [neighbour.name for neighbour in neighbours],
        })
        if gate is None:
            return right_edge

        # Place the device on its contact centres
        spec = devices[gate.role]
        enclosure = gate_enclosure(devices, gate)
        length = spec["l"]
        gate_x = x + enclosure + length / 2
        cell_width = length + 2 * (enclosure + CONTACT / 2 + DIFF_SURROUND)
        cell_height = spec["w"] + GATE_EXTENSION + GATE_TO_POLYCONT + CONTACT / 2 + POLY_SIDE_SURROUND
        top = gate.side == "top"
        parameters = (
            f"w {spec['w']} l {length} nf 1 m 1 guard 0 topc {int(top)} botc {int(not top)} viagate 0"
            f" poly_surround {POLY_SIDE_SURROUND}"
        )
        if enclosure != GATE_TO_DIFFCONT:
            parameters += f" gate_to_diffcont {enclosure}"
        layout.devices.append(box_entry(
            name=gate.name, model=spec["model"], x=gate_x,
            y=y + CONTACT_SIDE_SHIFT if top else y - CONTACT_SIDE_SHIFT,
            width=cell_width, height=cell_height, parameters=parameters,
        ))

        # Lengthen the poly head along the gate
        offset = spec["w"] / 2 + GATE_TO_POLYCONT
        head_y = y + offset if top else y - offset
        layout.paint("poly", gate_x - HEAD_HALF_WIDTH, head_y - HEAD_HALF_HEIGHT,
                     gate_x + HEAD_HALF_WIDTH, head_y + HEAD_HALF_HEIGHT)

        # Record the poly contact's li pad
        half = CONTACT / 2 + LI_SURROUND
        layout.pads[gate.name] = (gate_x - half, head_y - CONTACT / 2, gate_x + half, head_y + CONTACT / 2, gate.net)

        left_edge = gate_x + length / 2
        x = left_edge + enclosure
        previous = gate
    return right_edge


def add_tap(layout, x_edge, y, width):
    """Draw a p+ substrate tap right of x_edge, wired to VSS on li."""
    x = x_edge + DIFF_SPACING + DIFF_SURROUND + CONTACT / 2
    layout.paint("psd", x - CONTACT / 2 - DIFF_SURROUND, y - width / 2, x + CONTACT / 2 + DIFF_SURROUND, y + width / 2)
    layout.paint("psc", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    layout.label("VSS", "locali", x - CONTACT / 2, y - CONTACT / 2 - LI_SURROUND, x + CONTACT / 2, y + CONTACT / 2 + LI_SURROUND)
    return x


def contact_pad(layout, node, index, width, layer="metal1"):
    x, y = layout.contacts[node][index]
    if layer == "metal1":
        return x - METAL_PAD, y - width / 2, x + METAL_PAD, y + width / 2
    return x - CONTACT / 2, y - width / 2 - LI_OVERHANG, x + CONTACT / 2, y + width / 2 + LI_OVERHANG


def label_gates(layout):
    for x1, y1, x2, y2, net in layout.pads.values():
        if net != "VSS":
            layout.label(net, "locali", x1, y1, x2, y2)


def draw_leaf(devices, cell):
    layout = Layout(cell, ["PARENT", "SEL", "SEL_N", "VDD", "VSS"])
    width = devices["switch"]["w"]
    role = {"tsense_leaf": "dut", "tsense_refleaf": "reference"}.get(cell)

    # Place switch and sensing device
    sequence = ["PARENT", Gate("XSW", "switch", "SEL", "top"), "LEAF"]
    if role:
        far = "VSS" if role == "dut" else "VDD_FAR"
        name = "XDUT" if role == "dut" else "XREF"
        sequence += [Gate(name, role, "VSS", "bottom"), far]
    right_edge = place_row(layout, devices, 0.0, 0.0, sequence)
    tap_x = add_tap(layout, right_edge, 0.0, width)

    # Place keeper on its own diffusion below
    keeper_y = -(width + 2 * (GATE_TO_POLYCONT + HEAD_HALF_HEIGHT) + DIFF_SPACING)
    place_row(layout, devices, keeper_y, 0.0, ["VDD", Gate("XKP", "keeper", "SEL_N", "bottom"), "LEAF"])
    label_gates(layout)

    # Join LEAF on metal1
    x1, _, x2, _ = contact_pad(layout, "LEAF", 0, width)
    layout.paint("metal1", x1, keeper_y, x2, 0.0)

    # Tie sensing gate to the tap on li
    if role:
        x1, y1, x2, y2, _ = layout.pads[name]
        layout.paint("locali", x1, y1, tap_x + CONTACT / 2, y2)
        layout.paint("locali", tap_x - CONTACT / 2, y1, tap_x + CONTACT / 2, 0.0)
    if role == "dut":
        x1, y1, x2, _ = contact_pad(layout, "VSS", 0, width, "locali")
        layout.paint("locali", x1, layout.pads[name][1], x2, y1)

    # Run the reference's VDD under the keeper on metal1
    keeper_vdd = contact_pad(layout, "VDD", 0, width)
    if role == "reference":
        far_x1, _, far_x2, far_y2 = contact_pad(layout, "VDD_FAR", 0, width)
        rail_y2 = keeper_vdd[1] - 2 * RAIL_GAP
        rail_y1 = rail_y2 - RAIL_WIDTH
        layout.paint("metal1", far_x1, rail_y1, far_x2, far_y2)
        layout.paint("metal1", keeper_vdd[0], rail_y1, far_x2, rail_y2)
        layout.paint("metal1", keeper_vdd[0], rail_y1, keeper_vdd[2], keeper_vdd[3])

    # Label supply and parent
    layout.label("VDD", "metal1", *keeper_vdd)
    layout.label("PARENT", "metal1", *contact_pad(layout, "PARENT", 0, width))
    return layout


def draw_switch(devices, cell):
    layout = Layout(cell, ["PARENT", "CHILD", "SEL", "SEL_N", "VDD", "VSS"])
    width = devices["switch"]["w"]

    # Place the strip with the tap on the VDD end
    sequence = ["PARENT", Gate("XSW", "switch", "SEL", "bottom"), "CHILD", Gate("XKP", "keeper", "SEL_N", "top"), "VDD"]
    right_edge = place_row(layout, devices, 0.0, 0.0, sequence)
    add_tap(layout, right_edge, 0.0, width)
    label_gates(layout)

    # Label diffusion nodes
    for node in ["PARENT", "CHILD", "VDD"]:
        layout.label(node, "metal1", *contact_pad(layout, node, 0, width))
    return layout


def draw_node4(devices, cell):
    ports = ["PARENT"] + [f"CHILD{i}" for i in range(4)] + [f"SEL{i}" for i in range(4)]
    ports += [f"SEL_N{i}" for i in range(4)] + ["VDD", "VSS"]
    layout = Layout(cell, ports)
    width = devices["switch"]["w"]

    # Place two strips side by side
    x = 0.0
    for first, second in [(0, 1), (2, 3)]:
        sequence = [
            "VDD", Gate(f"XKP{first}", "keeper", f"SEL_N{first}", "top"), f"CHILD{first}",
            Gate(f"XSW{first}", "switch", f"SEL{first}", "bottom"), "PARENT",
            Gate(f"XSW{second}", "switch", f"SEL{second}", "top"), f"CHILD{second}",
            Gate(f"XKP{second}", "keeper", f"SEL_N{second}", "bottom"), "VDD",
        ]
        right_edge = place_row(layout, devices, 0.0, x, sequence)
        x = right_edge + DIFF_SPACING + DIFF_SURROUND + CONTACT / 2
    add_tap(layout, right_edge, 0.0, width)
    label_gates(layout)

    # Join VDD above and PARENT below on metal1
    for node, sign in [("VDD", 1), ("PARENT", -1)]:
        pads = [contact_pad(layout, node, index, width) for index in range(len(layout.contacts[node]))]
        inner = width / 2 + RAIL_GAP
        y1, y2 = sorted([sign * inner, sign * (inner + RAIL_WIDTH)])
        for x1, pad_y1, x2, pad_y2 in pads:
            layout.paint("metal1", x1, min(y1, pad_y1), x2, max(y2, pad_y2))
        layout.label(node, "metal1", pads[0][0], y1, pads[-1][2], y2)

    # Label children
    for index in range(4):
        layout.label(f"CHILD{index}", "metal1", *contact_pad(layout, f"CHILD{index}", 0, width))
    return layout


def draw_leafquad(devices, cell):
    ports = ["PARENT"] + [f"SEL{i}" for i in range(4)] + [f"SEL_N{i}" for i in range(4)] + ["VDD", "VSS"]
    layout = Layout(cell, ports)
    reference = cell == "tsense_refquad"
    width = devices["switch"]["w"]
    pitch = width + 2 * (GATE_TO_POLYCONT + HEAD_HALF_HEIGHT) + DIFF_SPACING

    # Place two switch rows, each keeper on its switch's leaf diffusion
    for row, (first, second) in enumerate([(0, 1), (2, 3)]):
        sequence = [
            "VDD", Gate(f"XKP{first}", "keeper", f"SEL_N{first}", "top"), f"LEAF{first}",
            Gate(f"XSW{first}", "switch", f"SEL{first}", "bottom"), "PARENT",
            Gate(f"XSW{second}", "switch", f"SEL{second}", "top"), f"LEAF{second}",
            Gate(f"XKP{second}", "keeper", f"SEL_N{second}", "bottom"), "VDD",
        ]
        place_row(layout, devices, -row * pitch, 0.0, sequence)

    # Place the DUTs of each switch row on their own strip, sharing VSS
    # The DUT strips hold no other gate, so the DUTs keep the contacted
    # enclosure of a plain device instead of the lvt spacing.
    if reference:
        y = pitch
        sequence = ["LEAF0", Gate("XREF0", "reference", "VSS", "top", GATE_TO_DIFFCONT), "VDD_FAR"]
        right_edge = place_row(layout, devices, y, layout.contacts["LEAF0"][0][0], sequence)
        tap_x = add_tap(layout, right_edge, y, width)

        # Tie the reference gate to the tap on li, over its far contact
        x1, y1, _, y2, _ = layout.pads["XREF0"]
        layout.paint("locali", x1, y1, tap_x + CONTACT / 2, y2)
        layout.paint("locali", tap_x - CONTACT / 2, y, tap_x + CONTACT / 2, y2)
    strips = [] if reference else [(0, (0, 1), 1), (1, (2, 3), -1)]
    for row, (first, second), sign in strips:
        y = -row * pitch + sign * pitch
        x_first = layout.contacts[f"LEAF{first}"][0][0]
        sequence = [
            f"LEAF{first}", Gate(f"XDUT{first}", "dut", "VSS", "top", GATE_TO_DIFFCONT), "VSS",
            Gate(f"XDUT{second}", "dut", "VSS", "bottom", GATE_TO_DIFFCONT), f"LEAF{second}",
        ]
        right_edge = place_row(layout, devices, y, x_first, sequence)
        tap_x = add_tap(layout, right_edge, y, width)

        # Tie the DUT gates and the shared source to the tap on li
        source_x = layout.contacts["VSS"][-1][0]
        heads = [layout.pads[f"XDUT{index}"] for index in (first, second)]
        low = min(pad[1] for pad in heads)
        high = max(pad[3] for pad in heads)
        layout.paint("locali", source_x - CONTACT / 2, low, source_x + CONTACT / 2, high)
        x1, y1, _, y2, _ = layout.pads[f"XDUT{second}"]
        layout.paint("locali", x1, y1, tap_x + CONTACT / 2, y2)
        layout.paint("locali", tap_x - CONTACT / 2, min(y1, y), tap_x + CONTACT / 2, max(y2, y))
    label_gates(layout)

    # Join each leaf to its sensing drain on metal1
    for index in [0] if reference else range(4):
        x1, _, x2, _ = contact_pad(layout, f"LEAF{index}", 0, width)
        _, y_switch = layout.contacts[f"LEAF{index}"][0]
        _, y_dut = layout.contacts[f"LEAF{index}"][1]
        layout.paint("metal1", x1, min(y_switch, y_dut), x2, max(y_switch, y_dut))

    # Join PARENT and VDD of the two switch rows on metal1
    parents = [contact_pad(layout, "PARENT", index, width) for index in range(2)]
    layout.label("PARENT", "metal1", parents[0][0], parents[1][1], parents[0][2], parents[0][3])
    vdd = [contact_pad(layout, "VDD", index, width) for index in range(4)]
    for top, bottom in [(vdd[0], vdd[2]), (vdd[1], vdd[3])]:
        layout.paint("metal1", top[0], bottom[1], top[2], top[3])

    # Run the VDD rail above the upper DUT strip
    rail_y1 = pitch + width / 2 + RAIL_GAP
    rail_y2 = rail_y1 + RAIL_WIDTH
    for pad in vdd[:2]:
        layout.paint("metal1", pad[0], pad[1], pad[2], rail_y2)
    if reference:
        far = contact_pad(layout, "VDD_FAR", 0, width)
        layout.paint("metal1", far[0], far[1], far[2], rail_y2)
    layout.label("VDD", "metal1", vdd[0][0], rail_y1, vdd[1][2], rail_y2)
    return layout


def draw(devices, cell, netlists=None):
    """Draw one cell.

    The detectors and the follower are drawn from their device lines in
    `netlists`, as netlist.cells gives them, and the isolated well from its ports.
    """
    if cell in DETECTOR_CELLS + WELL_CELLS:
        if netlists is None or cell not in netlists:
            raise ValueError(f"{cell} is drawn from its device lines, so pass netlists = netlist.cells(design)")
        ports, lines = netlists[cell]
        if cell == "tsense_follower":
            return layout_follower.draw_follower(cell, ports, lines, netlist.FOLLOWER_FINGERS)
        if cell == "tsense_well":
            return layout_follower.draw_well(cell, ports)
        return layout_detector.draw_detector(cell, ports, lines)
    if cell in ("tsense_leafquad", "tsense_refquad"):
        return draw_leafquad(devices, cell)
    if cell == "tsense_switch":
        return draw_switch(devices, cell)
    if cell == "tsense_node4":
        return draw_node4(devices, cell)
    if cell in ("tsense_leaf", "tsense_refleaf", "tsense_stub"):
        return draw_leaf(devices, cell)
    raise ValueError(f"unknown cell {cell}")


def render(layout, out_dir, lef_dir):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
    )
    order = {name: index for index, name in enumerate(layout.ports)}
    ports = sorted(layout.labels, key=lambda label: order[label["name"]])
    seen = set()
    unique = []
    for port in ports:
        if port["name"] not in seen:
            seen.add(port["name"])
            unique.append(port)
    missing = set(layout.ports) - seen
    if missing:
        raise RuntimeError(f"{layout.cell}: no label for ports {sorted(missing)}")
    return environment.get_template("layout.tcl.j2").render(
        cell=layout.cell, devices=layout.devices, shapes=layout.shapes, ports=unique,
        out_dir=out_dir, lef_dir=lef_dir,
    )


def unexpected_lines(stdout, stderr):
    """Return Magic's lines that point to trouble and are not known."""
    lines = stderr.splitlines() + [line for line in stdout.splitlines() if TROUBLE.search(line)]
    return [
        line for line in (line.strip() for line in lines)
        if line and not any(pattern.fullmatch(line) for pattern in KNOWN_MESSAGES)
    ]


def write_layouts(devices: dict, out_dir: pathlib.Path, cells: list[str], lef_dir: pathlib.Path | None = None,
                  netlists: dict | None = None) -> dict:
    """Draw each cell in Magic, write its .mag, .gds and .lef, and return cell -> .mag path.

    The detector cells need `netlists`, the ports and device lines of netlist.cells(design).
    """
    out_dir = pathlib.Path(out_dir).resolve()
    lef_dir = pathlib.Path(lef_dir).resolve() if lef_dir else out_dir.parent / "lef"
    out_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    magicrc = pathlib.Path(pdk_root) / MAGICRC
    if not magicrc.is_file():
        raise FileNotFoundError(f"Magic startup file {magicrc} is missing")
    results = {}
    for cell in cells:
        print(f"layout: drawing {cell}", flush=True)

        # Write the script in its own run folder
        run_dir = out_dir.parent / "layout_runs" / cell
        run_dir.mkdir(parents=True, exist_ok=True)
        outputs = [out_dir / f"{cell}.mag", out_dir / f"{cell}.gds", lef_dir / f"{cell}.lef"]
        for stale in outputs:
            stale.unlink(missing_ok=True)
        script = run_dir / f"{cell}.tcl"
        script.write_text(render(draw(devices, cell, netlists), out_dir, lef_dir))

        # Run Magic with no input, so that a script error ends it instead of waiting at the prompt
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name]
        completed = subprocess.run(
            command, cwd=run_dir, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
        )
        log = run_dir / "magic.log"
        log.write_text(completed.stdout + completed.stderr)
        if completed.returncode != 0:
            raise RuntimeError(f"{cell}: Magic exited with code {completed.returncode}, see {log}")

        # Check messages, then rule errors
        unexpected = unexpected_lines(completed.stdout, completed.stderr)
        if unexpected:
            shown = "\n  ".join(unexpected[:10])
            raise RuntimeError(f"{cell}: unexpected Magic messages, see {log}:\n  {shown}")
        counts = re.findall(r"^drc errors: (\d+)$", completed.stdout, re.MULTILINE)
        if counts != ["0"]:
            rules = "\n  ".join(re.findall(r"^drc rule: (.*)$", completed.stdout, re.MULTILINE)[:10])
            found = counts[0] if counts else "no count of"
            raise RuntimeError(f"{cell}: Magic reported {found} rule errors, see {log}:\n  {rules}")

        # Check the outputs
        for path in outputs:
            if not path.is_file():
                raise FileNotFoundError(f"{cell}: Magic wrote no {path}")
        results[cell] = out_dir / f"{cell}.mag"
        print(f"layout: wrote {results[cell]} and {lef_dir / f'{cell}.lef'}", flush=True)
    return results


# drain net of each device kind, as in the netlist
DRAINS = {"XSW": "PARENT", "XKP": "VDD", "XDUT": "LEAF", "XREF": "LEAF"}


def diffusion_geometry(devices, netlists=None, cells=None):
    """Return cell -> device -> ad, as, pd, ps of the drawn diffusion, for `cells` or every drawn cell.

    A region shared by n devices gives each of them 1/n of its area and of its
    whole perimeter, gate edges included, which is how the netlist counts it.
    The detectors and the follower need `netlists`, as draw does. A folded
    device sums the diffusions of its fingers, and a capacitor has none.
    """
    geometry = {}
    for cell in LAYOUT_CELLS if cells is None else cells:
        layout = draw(devices, cell, netlists)
        result = {}
        for region in layout.regions:
            for name in region["devices"]:
                result.setdefault(name, {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            share = len(region["devices"])
            area = region["width"] * region["length"] / share
            perimeter = 2 * (region["width"] + region["length"]) / share
            for name in region["devices"]:
                if "terminal" in region:
                    key = region["terminal"]
                else:
                    drain = DRAINS[name.rstrip("0123456789")]
                    key = "d" if region["node"].rstrip("0123456789") == drain else "s"
                result[name][f"a{key}"] += area
                result[name][f"p{key}"] += perimeter
        geometry[cell] = {
            name: {key: round(value, 5) for key, value in values.items()} for name, values in result.items()
        }
    return geometry
