"""Threshold detector layouts."""

from dataclasses import dataclass

from . import drawing

SUPPLY = "VDD"
GROUND = "VSS"

# kit devices that the placer draws, with their polarity
MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
PARAMETERS = {"w", "l", "ad", "as", "pd", "ps"}

# Generator geometry, in um
CONTACT_TO_GATE = drawing.GATE_TO_DIFFCONT
END_LENGTH = CONTACT_TO_GATE + drawing.CONTACT / 2 + drawing.DIFF_SURROUND
GATE_TO_POLYCONT = {"n": 0.275, "p": 0.32}
HEAD_REACH = drawing.CONTACT / 2 + drawing.POLY_SURROUND
GENERATOR_WELL = 0.18

# Wiring and tap geometry, in um
# Magic paints via1 as its 0.26 um metal cover, not as the 0.15 um cut, and
# wants 0.03 um more metal on two opposite sides of it.
COLUMN_PITCH = 0.5
TRACK_PITCH = 0.5
CHANNEL_BASE = 0.9
METAL_SPACING = 0.14
STRAP_HALF_WIDTH = 0.13
VIA_HALF_SIZE = 0.13
VIA_END = 0.03
MCON_SURROUND = 0.06
STRAP_OVERLAP = 0.2
TAP_GAP = 0.33
TAP_HALF_HEIGHT = drawing.CONTACT / 2 + drawing.DIFF_SURROUND
TAP_END = 0.12
RAIL_MARGIN = 0.2
NDIFF_TO_WELL = 0.34
WELL_MARGIN = 0.06
WELL_TO_PDIFF = 0.3
WELL_TAP_SURROUND = 0.2
GRID = 0.01


class DeviceLineError(ValueError):
    """A device line that the placer cannot draw."""


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    diffusion: dict

    @property
    def polarity(self):
        return MODELS[self.model]


def read_device(cell, line, bulks=None):
    """Parse one `X<name> drain gate source bulk model w= l= ad= as= pd= ps=` line.

    `bulks` maps n and p to the bulk nets that the placer can tie, VSS and VDD by default.
    """
    words = line.split()
    fields = [word for word in words if "=" not in word]
    if len(fields) != 6 or not fields[0].startswith("X") or len(fields[0]) < 2:
        raise DeviceLineError(f"{cell}: expected X<name>, four nets and a model in '{line}'")
    name, drain, gate, source, bulk, model = fields
    if model not in MODELS:
        raise DeviceLineError(f"{cell}: {name} is a {model}, which the detector placer does not draw")

    # Read the parameters, all of them and nothing else
    values = {}
    for word in words:
        if "=" not in word:
            continue
        key, _, text = word.partition("=")
        try:
            values[key] = float(text)
        except ValueError:
            raise DeviceLineError(f"{cell}: {name} has {key} = '{text}', which is not a number") from None
    if set(values) != PARAMETERS:
        odd = sorted(set(values) ^ PARAMETERS)
        raise DeviceLineError(f"{cell}: {name} needs exactly {sorted(PARAMETERS)}, differs in {odd}")

    # Check the grid, since the generator centres the gate and halves w and l
    for key in ("w", "l"):
        steps = values[key] / GRID
        if values[key] <= 0 or abs(steps - round(steps)) > 1e-6:
            raise DeviceLineError(f"{cell}: {name} has {key} = {values[key]}, off the {GRID} um grid")

    # Check the bulk against the well scheme
    polarity = MODELS[model]
    allowed = (bulks or {"n": [GROUND], "p": [SUPPLY]})[polarity]
    if bulk not in allowed:
        raise DeviceLineError(f"{cell}: {name} has its bulk on {bulk}; the placer ties every "
                              f"{polarity}fet bulk to {' or '.join(allowed)}")
    diffusion = {key: values[key] for key in ("ad", "as", "pd", "ps")}
    return Device(name, drain, gate, source, bulk, model, values["w"], values["l"], diffusion)


def check_diffusion(cell, device, fingers=1):
    """Refuse a line whose ad, as, pd and ps are not one contacted end for each finger."""
    area = round(device.w * END_LENGTH, 5)
    perimeter = round(2 * (device.w + fingers * END_LENGTH), 5)
    wanted = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    for key, value in wanted.items():
        if abs(device.diffusion[key] - value) > 1e-6:
            raise DeviceLineError(
                f"{cell}: {device.name} states {key} = {device.diffusion[key]}, but a diffusion of its own "
                f"with a contacted end of {END_LENGTH:.2f} um on each of {fingers} fingers gives {value}")


def read_devices(cell, lines, bulks=None, fingers=None):
    """Parse and check device lines. `fingers` maps a device name, without its X, to its finger count."""
    devices = [read_device(cell, line, bulks) for line in lines]
    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DeviceLineError(f"{cell}: device names repeat: {repeated}")
    for device in devices:
        check_diffusion(cell, device, (fingers or {}).get(device.name[1:], 1))
    return devices


def device_frame(device):
    """Bounding box of the generated device around its gate centre.

    A pfet's box is the n-well that the generator draws around it, which
    reaches further than its poly and contacts on every side.
    """
    half_length = device.l / 2 + END_LENGTH
    top = device.w / 2 + GATE_TO_POLYCONT[device.polarity] + HEAD_REACH
    bottom = device.w / 2 + drawing.GATE_EXTENSION
    if device.polarity == "p":
        half_length += GENERATOR_WELL
        top = device.w / 2 + GATE_TO_POLYCONT["p"] + GENERATOR_WELL
        bottom += GENERATOR_WELL
    return half_length, bottom, top


def place_section(layout, devices, first_column):
    """Place one row of devices, diffusion tops on y = 0, and return their columns."""
    columns = []
    column = first_column
    for device in devices:
        drain_x = round(column, 3)
        gate_x = round(drain_x + CONTACT_TO_GATE + device.l / 2, 3)
        source_x = round(gate_x + device.l / 2 + CONTACT_TO_GATE, 3)

        # Strap a long gate straight up, and a short one from a column right of its source
        inline = gate_x - drain_x >= COLUMN_PITCH - 1e-9
        gate_column = gate_x if inline else round(source_x + COLUMN_PITCH, 3)
        gate_y = -device.w / 2
        head_y = GATE_TO_POLYCONT[device.polarity]

        # Place the generated device
        half_length, bottom, top = device_frame(device)
        layout.devices.append(drawing.box_entry(
            name=device.name, model=device.model, x=gate_x, y=gate_y + (top - bottom) / 2,
            width=2 * half_length, height=top + bottom,
            parameters=f"w {device.w:g} l {device.l:g} nf 1 m 1 guard 0 topc 1 botc 0 viagate 0",
        ))

        # Run a short gate's contact on li to its column, past the source contact
        half = drawing.CONTACT / 2
        if not inline:
            pad = max(HEAD_REACH, device.l / 2)
            layout.paint("locali", gate_x - pad, head_y - half, gate_column + half, head_y + half)
        layout.paint("viali", gate_column - half, head_y - half, gate_column + half, head_y + half)

        # Record the drain, which the generator puts on the left, then the source and gate
        start = -min(STRAP_OVERLAP, device.w / 2)
        columns += [
            {"net": device.drain, "x": drain_x, "y": start, "device": device.name, "terminal": "d"},
            {"net": device.gate, "x": gate_column, "y": head_y - half - MCON_SURROUND,
             "device": device.name, "terminal": "g"},
            {"net": device.source, "x": source_x, "y": start, "device": device.name, "terminal": "s"},
        ]
        for node, terminal in ((device.drain, "d"), (device.source, "s")):
            layout.regions.append({"node": node, "length": END_LENGTH, "width": device.w,
                                   "devices": [device.name], "terminal": terminal})
        end = drawing.CONTACT / 2 + drawing.DIFF_SURROUND
        column = max(max(source_x, gate_column) + COLUMN_PITCH, source_x + 2 * end + drawing.DIFF_SPACING)
    return columns


def add_tap_strip(layout, x1, x2, y, diffusion, contact):
    """Draw a contacted tap strip with its met1 rail."""
    layout.paint(diffusion, x1, y - TAP_HALF_HEIGHT, x2, y + TAP_HALF_HEIGHT)
    half = drawing.CONTACT / 2
    cut_x1, cut_x2 = x1 + TAP_END, x2 - TAP_END
    layout.paint(contact, cut_x1, y - half, cut_x2, y + half)
    layout.paint("locali", cut_x1 - drawing.LI_SURROUND, y - half, cut_x2 + drawing.LI_SURROUND, y + half)
    layout.paint("viali", cut_x1, y - half, cut_x2, y + half)
    layout.paint("metal1", cut_x1 - MCON_SURROUND, y - half - MCON_SURROUND,
                 cut_x2 + MCON_SURROUND, y + half + MCON_SURROUND)
    return y - half - MCON_SURROUND


def assign_tracks(columns):
    """Give each net one horizontal met2 track, sharing a level where spans do not meet."""
    spans = {}
    for column in columns:
        low, high = spans.get(column["net"], (column["x"], column["x"]))
        spans[column["net"]] = (min(low, column["x"]), max(high, column["x"]))
    levels = []
    tracks = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for level, right in enumerate(levels):
            if low - right - 2 * (VIA_HALF_SIZE + VIA_END) >= METAL_SPACING - 1e-9:
                levels[level] = high
                break
        else:
            level = len(levels)
            levels.append(high)
        tracks[net] = {"level": level, "y": CHANNEL_BASE + level * TRACK_PITCH, "x1": low, "x2": high}
    return tracks


def draw_detector(cell, ports, lines):
    """Draw a detector from its device lines: nfets, then pfets in one n-well, all wired above."""
    devices = read_devices(cell, lines)
    layout = drawing.Layout(cell, list(ports))
    nfets = [device for device in devices if device.polarity == "n"]
    pfets = [device for device in devices if device.polarity == "p"]
    columns = []
    column = 0.0

    # Place the nfets right of the VSS rail column
    if nfets:
        section = place_substrate_section(layout, nfets, column)
        columns += section["columns"]
        diffusion_right = section["diffusion_right"]
        column = max(entry["x"] for entry in columns) + COLUMN_PITCH

    # Place the pfets in one n-well, left of the VDD rail column
    if pfets:
        well_left = column
        if nfets:
            well_left = diffusion_right + NDIFF_TO_WELL + WELL_MARGIN
        columns += place_well_section(layout, pfets, column, well_left, SUPPLY)["columns"]

    layout.wiring = wire_tracks(layout, columns)
    return layout


def place_substrate_section(layout, nfets, ground_x):
    """Place nfets right of a VSS column at ground_x, over a substrate tap strip.

    Return the section's columns and the right edge of its diffusion.
    """
    columns = place_section(layout, nfets, ground_x + COLUMN_PITCH)
    last_source = max(entry["x"] for entry in columns if entry["terminal"] == "s")
    diffusion_right = last_source + drawing.CONTACT / 2 + drawing.DIFF_SURROUND

    # Tap the substrate under the row
    tap_y = -max(device.w for device in nfets) - TAP_GAP - TAP_HALF_HEIGHT
    rail = add_tap_strip(layout, ground_x - RAIL_MARGIN, diffusion_right, tap_y, "psd", "psc")
    columns.append({"net": GROUND, "x": ground_x, "y": rail, "device": None, "terminal": "tap"})
    return {"columns": columns, "diffusion_right": diffusion_right}


def place_well_section(layout, pfets, column, well_left, bulk):
    """Place pfets in one n-well from well_left, tapped to `bulk` on a column at its right.

    Return the section's columns, the tap column and the well's right edge.
    """
    first = max(column, well_left + WELL_TO_PDIFF + drawing.CONTACT / 2 + drawing.DIFF_SURROUND)
    section = place_section(layout, pfets, first)
    tap_x = round(max(entry["x"] for entry in section) + COLUMN_PITCH, 3)

    # Tap the well under the row
    tap_y = -max(device.w for device in pfets) - TAP_GAP - TAP_HALF_HEIGHT
    tap_left = first - drawing.CONTACT / 2 - drawing.DIFF_SURROUND
    rail = add_tap_strip(layout, tap_left, tap_x + RAIL_MARGIN, tap_y, "nsd", "nsc")
    section.append({"net": bulk, "x": tap_x, "y": rail, "device": None, "terminal": "tap"})
    well_right = tap_x + RAIL_MARGIN + WELL_TAP_SURROUND
    layout.paint("nwell", well_left, tap_y - TAP_HALF_HEIGHT - WELL_TAP_SURROUND,
                 well_right, GATE_TO_POLYCONT["p"] + GENERATOR_WELL)
    return {"columns": section, "tap_x": tap_x, "well_right": well_right}


def wire_tracks(layout, columns):
    """Strap each column up to its net's met2 track, draw the tracks and label the ports on theirs.

    A column with `strap` False gets its track but no strap, for wiring that the caller draws.
    """
    tracks = assign_tracks(columns)

    # Strap every terminal up to its net's track
    for entry in columns:
        if not entry.get("strap", True):
            continue
        track = tracks[entry["net"]]
        x, y = entry["x"], track["y"]
        layout.paint("metal1", x - STRAP_HALF_WIDTH, entry["y"], x + STRAP_HALF_WIDTH, y + VIA_HALF_SIZE + VIA_END)
        layout.paint("via1", x - VIA_HALF_SIZE, y - VIA_HALF_SIZE, x + VIA_HALF_SIZE, y + VIA_HALF_SIZE)

    # Draw the tracks, labelling the ports on theirs
    for net, track in tracks.items():
        box = (track["x1"] - VIA_HALF_SIZE - VIA_END, track["y"] - VIA_HALF_SIZE,
               track["x2"] + VIA_HALF_SIZE + VIA_END, track["y"] + VIA_HALF_SIZE)
        if net in layout.ports:
            layout.label(net, "metal2", *box)
        else:
            layout.paint("metal2", *box)
        track["columns"] = [entry for entry in columns if entry["net"] == net]
    return tracks
