"""Well follower and isolated well layouts."""

import dataclasses

from . import drawing
from . import layout_detector as detector

GROUND = "VSS"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# bulk nets that the follower's devices may sit on, n-wells in this order
BULKS = {"n": [GROUND], "p": ["VDD", "TAIL", "DNW"]}

# Well geometry, in um
WELL_SPACING = 1.27

# Capacitor geometry, in um
# The generator's bottom plate reaches 0.2 um past the top plate on three
# sides and 1.66 um on the right, where its own via3 column lies. Its met4
# over the top plate stops 0.195 um inside it.
PLATE_SURROUND = 0.2
PLATE_CONTACT_SIDE = 1.66
TOP_METAL_INSET = 0.195
CAP_GAP = 1.0
PLATE_GAP = 2.0
PLATE_OVERLAP = 0.4
VIA2_HALF_SIZE = 0.14
VIA2_METAL2_END = 0.045
VIA3_HALF_SIZE = 0.16
WIRE_HALF_WIDTH = 0.2
ISLAND_HALF_SIZE = 0.25

# Isolated well geometry, in um
# The n-well ring must cover the deep n-well's edge from 1.03 um inside to
# 0.4 um outside (nwell.5a), so it is drawn 2 um wide with the edge 1.6 um in.
WELL_INTERIOR = 20.0
RING_TAP_WIDTH = drawing.CONTACT + 2 * drawing.DIFF_SURROUND
RING_CONTACT_INSET = 0.3
PTAP_TO_NWELL = 0.5
NWELL_RING_WIDTH = 2.0
DNWELL_PAST_RING = 0.4


@dataclasses.dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float


def read_capacitor(cell, line):
    """Parse one `X<name> top bottom sky130_fd_pr__cap_mim_m3_1 w= l=` line."""
    words = line.split()
    fields = [word for word in words if "=" not in word]
    if len(fields) != 4 or not fields[0].startswith("X") or fields[3] != CAPACITOR:
        raise detector.DeviceLineError(f"{cell}: expected X<name>, two plates and {CAPACITOR} in '{line}'")
    values = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            try:
                values[key] = float(text)
            except ValueError:
                raise detector.DeviceLineError(f"{cell}: {fields[0]} has {key} = '{text}', which is not a number") \
                    from None
    if set(values) != {"w", "l"}:
        raise detector.DeviceLineError(f"{cell}: {fields[0]} needs exactly w and l, has {sorted(values)}")
    return Capacitor(fields[0], fields[1], fields[2], values["w"], values["l"])


def split_fingers(cell, device, count):
    """Fold a device into `count` parallel fingers, each on contacted diffusions of its own."""
    if count == 1:
        return [device]
    width = round(device.w / count, 6)
    steps = width / detector.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise detector.DeviceLineError(f"{cell}: {device.name} folded {count} times gives fingers "
                                       f"{width} um wide, off the {detector.GRID} um grid")
    return [dataclasses.replace(device, name=f"{device.name}{index}", w=round(width, 2)) for index in range(count)]


def draw_follower(cell, ports, lines, fingers=None):
    """Draw the well follower: nfets on the substrate, then each pfet bulk net in an n-well of its own.

    Every terminal is strapped up to one met2 track per net, and the MIM
    capacitor stands right of the wells, joined to its two tracks.
    """
    fingers = fingers or {}
    capacitors = [read_capacitor(cell, line) for line in lines if CAPACITOR in line.split()]
    transistors = [line for line in lines if CAPACITOR not in line.split()]
    devices = detector.read_devices(cell, transistors, BULKS, fingers)
    if len(capacitors) > 1:
        raise detector.DeviceLineError(f"{cell}: the placer draws one MIM capacitor, not {len(capacitors)}")

    # Fold the listed devices
    unknown = sorted(set(fingers) - {device.name[1:] for device in devices})
    if unknown:
        raise detector.DeviceLineError(f"{cell}: fingers are given for {unknown}, which the lines do not hold")
    parents = {}
    placed = []
    for device in devices:
        for finger in split_fingers(cell, device, fingers.get(device.name[1:], 1)):
            parents[finger.name] = device.name
            placed.append(finger)
    layout = drawing.Layout(cell, list(ports))

    # Place the nfets right of the VSS column
    nfets = [device for device in placed if device.polarity == "n"]
    if not nfets:
        raise detector.DeviceLineError(f"{cell}: the follower placer needs at least one nfet")
    section = detector.place_substrate_section(layout, nfets, 0.0)
    columns = section["columns"]
    column = max(entry["x"] for entry in columns) + detector.COLUMN_PITCH
    well_left = section["diffusion_right"] + detector.NDIFF_TO_WELL + detector.WELL_MARGIN

    # Place each bulk net's pfets in an n-well of their own
    for bulk in BULKS["p"]:
        pfets = [device for device in placed if device.polarity == "p" and device.bulk == bulk]
        if not pfets:
            continue
        section = detector.place_well_section(layout, pfets, column, well_left, bulk)
        columns += section["columns"]
        column = section["tap_x"] + detector.COLUMN_PITCH
        well_left = section["well_right"] + WELL_SPACING
    right_edge = max(column, well_left - WELL_SPACING)

    # Give the capacitor a column for each plate, one on either side of it
    if capacitors:
        (capacitor,) = capacitors
        top_x = round(right_edge + CAP_GAP, 3)
        plate_left = round(top_x + PLATE_GAP, 3)
        bottom_x = round(plate_left + capacitor.w + PLATE_SURROUND + PLATE_CONTACT_SIDE + CAP_GAP, 3)
        columns.append({"net": capacitor.top, "x": top_x, "y": None, "device": capacitor.name,
                        "terminal": "top", "strap": False})
        columns.append({"net": capacitor.bottom, "x": bottom_x, "y": None, "device": capacitor.name,
                        "terminal": "bottom", "strap": False})
    layout.wiring = detector.wire_tracks(layout, columns)
    if capacitors:
        add_capacitor(layout, capacitor, top_x, plate_left, bottom_x)

    # Charge each finger's diffusion to its device
    for region in layout.regions:
        region["devices"] = [parents.get(name, name) for name in region["devices"]]
    return layout


def add_capacitor(layout, capacitor, top_x, plate_left, bottom_x):
    """Place the MIM capacitor between its plate columns and join each plate to its track on met4."""
    top_y = layout.wiring[capacitor.top]["y"]
    bottom_y = layout.wiring[capacitor.bottom]["y"]
    middle = round((top_y + bottom_y) / 2, 3)
    width = capacitor.w + PLATE_SURROUND + PLATE_CONTACT_SIDE
    height = capacitor.l + 2 * PLATE_SURROUND
    layout.devices.append(drawing.box_entry(
        name=capacitor.name, model=CAPACITOR, x=plate_left + width / 2, y=middle, width=width, height=height,
        parameters=f"w {capacitor.w:g} l {capacitor.l:g} nx 1 ny 1",
    ))

    # Run the top plate's met4 in from the left, the bottom plate's from the right
    top_reach = plate_left + PLATE_SURROUND + TOP_METAL_INSET + PLATE_OVERLAP
    bottom_reach = plate_left + width - PLATE_OVERLAP
    lift_to_metal4(layout, top_x, top_y, top_reach, middle)
    lift_to_metal4(layout, bottom_x, bottom_y, bottom_reach, middle)
    layout.wiring[capacitor.top]["plate"] = "metal4"
    layout.wiring[capacitor.bottom]["plate"] = "metal4"


def lift_to_metal4(layout, x, y, reach, middle):
    """Stack via2 and via3 on a track at (x, y), and run met4 up to middle, then across to reach.

    The met3 between the vias stays an island, because met3 in the parent
    cell near the capacitor counts as unrelated to it (capm.11).
    """
    layout.paint("metal2", x - VIA2_HALF_SIZE - VIA2_METAL2_END, y - VIA2_HALF_SIZE,
                 x + VIA2_HALF_SIZE + VIA2_METAL2_END, y + VIA2_HALF_SIZE)
    layout.paint("via2", x - VIA2_HALF_SIZE, y - VIA2_HALF_SIZE, x + VIA2_HALF_SIZE, y + VIA2_HALF_SIZE)
    layout.paint("metal3", x - ISLAND_HALF_SIZE, y - ISLAND_HALF_SIZE, x + ISLAND_HALF_SIZE, y + ISLAND_HALF_SIZE)
    layout.paint("via3", x - VIA3_HALF_SIZE, y - VIA3_HALF_SIZE, x + VIA3_HALF_SIZE, y + VIA3_HALF_SIZE)
    half = WIRE_HALF_WIDTH
    layout.paint("metal4", x - half, min(y, middle) - half, x + half, max(y, middle) + half)
    layout.paint("metal4", min(x, reach) - half, middle - half, max(x, reach) + half, middle + half)


def paint_ring(layout, layer, low, high, width):
    """Paint a closed square ring whose outer edge runs from low to high on both axes."""
    layout.paint(layer, low, low, high, low + width)
    layout.paint(layer, low, high - width, high, high)
    layout.paint(layer, low, low + width, low + width, high - width)
    layout.paint(layer, high - width, low + width, high, high - width)


def add_tap_ring(layout, net, centre_low, centre_high, diffusion, contact):
    """Draw a closed, contacted tap ring on li and met1 around a square, along the given centre lines."""
    half_tap = RING_TAP_WIDTH / 2
    half_cut = drawing.CONTACT / 2
    half_metal = half_cut + detector.MCON_SURROUND
    paint_ring(layout, diffusion, centre_low - half_tap, centre_high + half_tap, RING_TAP_WIDTH)
    paint_ring(layout, "locali", centre_low - half_cut, centre_high + half_cut, drawing.CONTACT)
    paint_ring(layout, "metal1", centre_low - half_metal, centre_high + half_metal, 2 * half_metal)

    # Cut each side, keeping the cuts clear of each other at the corners
    start, end = centre_low + RING_CONTACT_INSET, centre_high - RING_CONTACT_INSET
    for centre in (centre_low, centre_high):
        for layer in (contact, "viali"):
            layout.paint(layer, start, centre - half_cut, end, centre + half_cut)
            layout.paint(layer, centre - half_cut, start, centre + half_cut, end)

    # Label the bottom side
    layout.label(net, "metal1", centre_low - half_metal, centre_low - half_metal,
                 centre_high + half_metal, centre_low + half_metal)


def draw_well(cell, ports):
    """Draw an isolated p-well in a deep n-well, its interior of WELL_INTERIOR um left empty.

    The p-well is reached through a closed p+ tap ring just inside it, the
    deep n-well through the n+ taps of the n-well ring over its edge.
    """
    if sorted(ports) != ["DNW", "WELL"]:
        raise ValueError(f"{cell}: the isolated well has ports WELL and DNW, not {ports}")
    layout = drawing.Layout(cell, list(ports))

    # Tap the p-well around the interior
    ptap_centre = RING_TAP_WIDTH / 2
    add_tap_ring(layout, "WELL", -ptap_centre, WELL_INTERIOR + ptap_centre, "psd", "psc")

    # Draw the n-well ring, its taps, and the deep n-well under both
    nwell_inner = RING_TAP_WIDTH + PTAP_TO_NWELL
    nwell_outer = nwell_inner + NWELL_RING_WIDTH
    paint_ring(layout, "nwell", -nwell_outer, WELL_INTERIOR + nwell_outer, NWELL_RING_WIDTH)
    ntap_centre = nwell_inner + NWELL_RING_WIDTH / 2
    add_tap_ring(layout, "DNW", -ntap_centre, WELL_INTERIOR + ntap_centre, "nsd", "nsc")
    deep_edge = nwell_outer - DNWELL_PAST_RING
    layout.paint("dnwell", -deep_edge, -deep_edge, WELL_INTERIOR + deep_edge, WELL_INTERIOR + deep_edge)
    return layout
