"""Tsense cell layouts."""

import os
import pathlib
import subprocess
from dataclasses import dataclass, field

import jinja2

CELLS = ["tsense_leaf", "tsense_refleaf", "tsense_stub", "tsense_switch", "tsense_node4"]

# cells whose layout is drawn today
LAYOUT_CELLS = ["tsense_leaf", "tsense_refleaf", "tsense_stub"]

# Magic ruleset for sky130A, in um
CONTACT = 0.17
DIFF_SURROUND = 0.06
GATE_TO_DIFFCONT = 0.145
GATE_TO_POLYCONT = 0.275
POLY_SURROUND = 0.08
GATE_EXTENSION = 0.13
DIFF_SPACING = 0.28
LVT_GATE_SPACE = 0.415
LI_OVERHANG = 0.02
METAL_PAD = 0.115
RAIL_WIDTH = 0.17
RAIL_GAP = 0.14

# An lvt gate keeps LVT_GATE_SPACE from the switch gate in the S/D direction, so
# its contact moves out until it lands on the switch's contact.
LVT_GATE_TO_DIFFCONT = LVT_GATE_SPACE - GATE_TO_DIFFCONT

# Generators centre the cell on its bounding box, which is taller on the side
# of the poly contact, so each instance is shifted by this much.
CONTACT_SIDE_SHIFT = (GATE_TO_POLYCONT + CONTACT / 2 + POLY_SURROUND - GATE_EXTENSION) / 2

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
TEMPLATES = pathlib.Path(__file__).parent / "templates"


@dataclass
class Gate:
    name: str
    role: str
    net: str
    side: str


@dataclass
class Layout:
    cell: str
    ports: list[str]
    devices: list[dict] = field(default_factory=list)
    shapes: list[dict] = field(default_factory=list)
    labels: list[dict] = field(default_factory=list)
    contacts: dict = field(default_factory=dict)
    pads: dict = field(default_factory=dict)
    regions: list[dict] = field(default_factory=list)

    def paint(self, layer, x1, y1, x2, y2):
        self.shapes.append(box_entry(layer=layer, x1=x1, y1=y1, x2=x2, y2=y2))

    def label(self, name, layer, x1, y1, x2, y2):
        self.paint(layer, x1, y1, x2, y2)
        self.labels.append(box_entry(name=name, layer=layer, x1=x1, y1=y1, x2=x2, y2=y2))


def box_entry(**values):
    return {key: round(value, 3) if isinstance(value, float) else value for key, value in values.items()}


def gate_to_diffcont(devices, role):
    return LVT_GATE_TO_DIFFCONT if "lvt" in devices[role]["model"] else GATE_TO_DIFFCONT


def place_row(layout, devices, y, x_first, sequence):
    """Place one diffusion strip: node, gate, node, ... from left to right."""
    x = x_first
    left_edge = x_first - CONTACT / 2 - DIFF_SURROUND
    for index in range(0, len(sequence), 2):
        node = sequence[index]
        layout.contacts.setdefault(node, []).append((x, y))
        gate = sequence[index + 1] if index + 1 < len(sequence) else None

        # Record the node's diffusion for the geometry report
        width = devices["switch"]["w"]
        if gate is None:
            right_edge = x + CONTACT / 2 + DIFF_SURROUND
        else:
            spec = devices[gate.role]
            right_edge = x + gate_to_diffcont(devices, gate.role) - CONTACT / 2
        layout.regions.append({"node": node, "x1": left_edge, "x2": right_edge, "y": y, "w": width})
        if gate is None:
            break

        # Place the device on its contact centres
        enclosure = gate_to_diffcont(devices, gate.role)
        length = spec["l"]
        gate_x = x + enclosure + length / 2
        cell_width = length + 2 * (enclosure + CONTACT / 2 + DIFF_SURROUND)
        cell_height = spec["w"] + GATE_EXTENSION + GATE_TO_POLYCONT + CONTACT / 2 + POLY_SURROUND
        top = gate.side == "top"
        parameters = (
            f"w {spec['w']} l {length} nf 1 m 1 guard 0 topc {int(top)} botc {int(not top)} viagate 0"
        )
        if enclosure != GATE_TO_DIFFCONT:
            parameters += f" gate_to_diffcont {enclosure}"
        layout.devices.append(box_entry(
            name=gate.name, model=spec["model"], x=gate_x,
            y=y + CONTACT_SIDE_SHIFT if top else y - CONTACT_SIDE_SHIFT,
            width=cell_width, height=cell_height, parameters=parameters,
        ))

        # Record the poly contact pad
        pad_inner = spec["w"] / 2 + GATE_TO_POLYCONT - CONTACT / 2
        pad_outer = pad_inner + CONTACT
        half = CONTACT / 2 + POLY_SURROUND
        y1, y2 = (y + pad_inner, y + pad_outer) if top else (y - pad_outer, y - pad_inner)
        layout.pads[gate.name] = (gate_x - half, y1, gate_x + half, y2, gate.net)

        left_edge = gate_x + length / 2
        x = gate_x + length / 2 + enclosure
    return right_edge


def add_tap(layout, x_edge, y, width):
    """Draw a p+ substrate tap right of x_edge, wired to VSS on li."""
    x = x_edge + DIFF_SPACING + DIFF_SURROUND + CONTACT / 2
    layout.paint("psd", x - CONTACT / 2 - DIFF_SURROUND, y - width / 2, x + CONTACT / 2 + DIFF_SURROUND, y + width / 2)
    layout.paint("psc", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    layout.label("VSS", "locali", x - CONTACT / 2, y - CONTACT / 2 - POLY_SURROUND, x + CONTACT / 2, y + CONTACT / 2 + POLY_SURROUND)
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
    sequence = ["PARENT", Gate("MSW", "switch", "SEL", "top"), "LEAF"]
    if role:
        far = "VSS" if role == "dut" else "VDD_FAR"
        name = "MDUT" if role == "dut" else "MREF"
        sequence += [Gate(name, role, "VSS", "bottom"), far]
    right_edge = place_row(layout, devices, 0.0, 0.0, sequence)
    tap_x = add_tap(layout, right_edge, 0.0, width)

    # Place keeper on its own diffusion below
    keeper_y = -(width + 2 * (GATE_TO_POLYCONT + CONTACT / 2 + POLY_SURROUND) + DIFF_SPACING)
    place_row(layout, devices, keeper_y, 0.0, ["VDD", Gate("MKP", "keeper", "SEL_N", "bottom"), "LEAF"])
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
    sequence = ["PARENT", Gate("MSW", "switch", "SEL", "bottom"), "CHILD", Gate("MKP", "keeper", "SEL_N", "top"), "VDD"]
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
            "VDD", Gate(f"MKP{first}", "keeper", f"SEL_N{first}", "top"), f"CHILD{first}",
            Gate(f"MSW{first}", "switch", f"SEL{first}", "bottom"), "PARENT",
            Gate(f"MSW{second}", "switch", f"SEL{second}", "top"), f"CHILD{second}",
            Gate(f"MKP{second}", "keeper", f"SEL_N{second}", "bottom"), "VDD",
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


def draw(devices, cell):
    if cell == "tsense_switch":
        return draw_switch(devices, cell)
    if cell == "tsense_node4":
        return draw_node4(devices, cell)
    if cell in ("tsense_leaf", "tsense_refleaf", "tsense_stub"):
        return draw_leaf(devices, cell)
    raise ValueError(f"unknown cell {cell}")


def render(layout, out_dir):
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
        cell=layout.cell, devices=layout.devices, shapes=layout.shapes, ports=unique, out_dir=out_dir,
    )


def write_layouts(devices: dict, out_dir: pathlib.Path, cells: list[str]) -> dict:
    """Draw each cell in Magic and return cell -> .mag path."""
    out_dir = pathlib.Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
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
        for stale in [out_dir / f"{cell}.mag", out_dir / f"{cell}.gds"]:
            stale.unlink(missing_ok=True)
        script = run_dir / f"{cell}.tcl"
        script.write_text(render(draw(devices, cell), out_dir))

        # Run Magic
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name]
        completed = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=600)
        (run_dir / "magic.log").write_text(completed.stdout + completed.stderr)
        if completed.returncode != 0 or "Error" in completed.stdout + completed.stderr:
            raise RuntimeError(f"{cell}: Magic failed, see {run_dir / 'magic.log'}")
        if "drc errors: 0" not in completed.stdout:
            raise RuntimeError(f"{cell}: Magic found rule errors, see {run_dir / 'magic.log'}")

        # Check the outputs
        for path in [out_dir / f"{cell}.mag", out_dir / f"{cell}.gds"]:
            if not path.is_file():
                raise FileNotFoundError(f"{cell}: Magic wrote no {path}")
        results[cell] = out_dir / f"{cell}.mag"
        print(f"layout: wrote {results[cell]}", flush=True)
    return results


def diffusion_geometry(devices):
    """Return cell -> device -> ad, as, pd, ps with shared regions split evenly."""
    geometry = {}
    for cell in CELLS:
        layout = draw(devices, cell)
        terminals = {
            "tsense_leaf": {"MSW": ("PARENT", "LEAF"), "MKP": ("VDD", "LEAF"), "MDUT": ("LEAF", "VSS")},
            "tsense_refleaf": {"MSW": ("PARENT", "LEAF"), "MKP": ("VDD", "LEAF"), "MREF": ("LEAF", "VDD_FAR")},
            "tsense_stub": {"MSW": ("PARENT", "LEAF"), "MKP": ("VDD", "LEAF")},
            "tsense_switch": {"MSW": ("PARENT", "CHILD"), "MKP": ("VDD", "CHILD")},
            "tsense_node4": {},
        }[cell]
        for index in range(4):
            if cell == "tsense_node4":
                terminals[f"MSW{index}"] = ("PARENT", f"CHILD{index}")
                terminals[f"MKP{index}"] = ("VDD", f"CHILD{index}")
        geometry[cell] = region_split(layout, terminals)
    return geometry


def region_split(layout, terminals):
    """Split each drawn diffusion region's area and perimeter among the devices touching it."""
    gates = {device["name"]: device["x"] for device in layout.devices}
    result = {name: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0} for name in terminals}
    for region in layout.regions:
        length = region["x2"] - region["x1"]
        area = length * region["w"]

        # Count only the edges not under a gate, as Magic does
        touching = [
            name for name, x in gates.items()
            if abs(x - region["x1"]) < 0.2 or abs(x - region["x2"]) < 0.2
            if any(abs(device["y"] - region["y"]) < 0.3 and device["name"] == name for device in layout.devices)
        ]
        perimeter = 2 * length + region["w"] * (2 - len(touching))
        for name in touching:
            drain, source = terminals[name]
            key = "d" if region["node"] == drain else "s"
            result[name][f"a{key}"] += area / len(touching)
            result[name][f"p{key}"] += perimeter / len(touching)
    return {name: {key: round(value, 4) for key, value in values.items()} for name, values in result.items()}
