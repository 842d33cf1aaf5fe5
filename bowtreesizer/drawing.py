"""Drawing rules and layout records."""

from dataclasses import dataclass, field

# Magic ruleset for sky130A, in um
CONTACT = 0.17
DIFF_SURROUND = 0.06
GATE_TO_DIFFCONT = 0.145
GATE_TO_POLYCONT = 0.275
POLY_SURROUND = 0.08
POLY_SIDE_SURROUND = 0.05
LI_SURROUND = 0.08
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

# The generator surrounds a poly contact by 0.08 um on all sides, and that
# 0.33 um head sits 0.20 um from the next gate at the 0.44 um contacted pitch
# (poly.2 asks 0.21 um). Each head is drawn with 0.05 um across the gate
# instead, and the top cell adds the 0.08 um ends along it (licon.8a), which
# leaves 0.23 um to the next gate.
HEAD_HALF_WIDTH = CONTACT / 2 + POLY_SIDE_SURROUND
HEAD_HALF_HEIGHT = CONTACT / 2 + POLY_SURROUND

# Generators centre the cell on its bounding box, which is taller on the side
# of the poly contact, so each instance is shifted by this much.
CONTACT_SIDE_SHIFT = (GATE_TO_POLYCONT + CONTACT / 2 + POLY_SIDE_SURROUND - GATE_EXTENSION) / 2


@dataclass
class Gate:
    name: str
    role: str
    net: str
    side: str
    enclosure: float | None = None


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
    wiring: dict = field(default_factory=dict)

    def paint(self, layer, x1, y1, x2, y2):
        self.shapes.append(box_entry(layer=layer, x1=x1, y1=y1, x2=x2, y2=y2))

    def label(self, name, layer, x1, y1, x2, y2):
        self.paint(layer, x1, y1, x2, y2)
        self.labels.append(box_entry(name=name, layer=layer, x1=x1, y1=y1, x2=x2, y2=y2))


def box_entry(**values):
    return {key: round(value, 3) if isinstance(value, float) else value for key, value in values.items()}
