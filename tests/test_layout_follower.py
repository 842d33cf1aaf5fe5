# Follower and isolated well layouts

from pathlib import Path

import pytest

from bowtreesizer import design, layout, layout_detector, layout_follower, netlist

ROOT = Path(__file__).resolve().parent.parent
FOLLOWER = "tsense_follower"
WELL = "tsense_well"


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.fixture(scope="module")
def follower(loaded):
    return netlist.cells(loaded)[FOLLOWER]


def draw_follower(lines, fingers=netlist.FOLLOWER_FINGERS):
    return layout_follower.draw_follower(FOLLOWER, netlist.FOLLOWER_PORTS, lines, fingers)


def expected_terminals(lines, fingers):
    """net -> sorted (device, terminal) over every finger's drain, gate and source, and the plates."""
    found = {}
    for line in lines:
        words = line.split()
        if layout_follower.CAPACITOR in words:
            name, top, bottom = words[:3]
            found.setdefault(top, []).append((name, "top"))
            found.setdefault(bottom, []).append((name, "bottom"))
            continue
        name, drain, gate, source = words[:4]
        count = fingers.get(name[1:], 1)
        for finger in [name] if count == 1 else [f"{name}{index}" for index in range(count)]:
            for net, terminal in ((drain, "d"), (gate, "g"), (source, "s")):
                found.setdefault(net, []).append((finger, terminal))
    return {net: sorted(entries) for net, entries in found.items()}


def wired(drawn):
    """net -> sorted (device, terminal) that the layout joins to the net's track."""
    return {
        net: sorted((entry["device"], entry["terminal"]) for entry in track["columns"] if entry["device"])
        for net, track in drawn.wiring.items()
    }


def test_every_follower_net_is_wired(follower):
    ports, lines = follower
    drawn = draw_follower(lines)
    expected = expected_terminals(lines, netlist.FOLLOWER_FINGERS)
    print(f"{FOLLOWER}: {len(drawn.devices)} placed devices on {len(drawn.wiring)} tracks, nets {sorted(expected)}")

    # Check each net's track and what it reaches
    assert set(drawn.wiring) == set(expected)
    assert wired(drawn) == expected

    # Check the taps, the plates and the port labels
    taps = {net for net, track in drawn.wiring.items()
            if any(entry["terminal"] == "tap" for entry in track["columns"])}
    assert taps == {"VSS", "VDD", "TAIL", "DNW"}
    assert drawn.wiring["WELL"]["plate"] == drawn.wiring["GATE"]["plate"] == "metal4"
    assert {label["name"] for label in drawn.labels} == set(ports)


def test_each_pfet_bulk_has_a_well_of_its_own(follower):
    _, lines = follower
    drawn = draw_follower(lines)
    wells = sorted((shape for shape in drawn.shapes if shape["layer"] == "nwell"), key=lambda shape: shape["x1"])
    print(f"{FOLLOWER}: n-wells from x = {[well['x1'] for well in wells]}")
    assert len(wells) == 3

    # Check the spacing of neighbouring wells
    for left, right in zip(wells, wells[1:]):
        assert right["x1"] - left["x2"] >= layout_follower.WELL_SPACING - 1e-9

    # Check that each pfet sits in the well whose tap is on its bulk
    bulks = {line.split()[0]: line.split()[4] for line in lines}
    taps = [entry for track in drawn.wiring.values() for entry in track["columns"] if entry["terminal"] == "tap"]
    for device in drawn.devices:
        name = device["name"] if device["name"] in bulks else device["name"].rstrip("0123456789")
        if "pfet" not in device["model"]:
            continue
        (well,) = [well for well in wells if well["x1"] < device["x"] < well["x2"]]
        (tap,) = [tap for tap in taps if well["x1"] < tap["x"] < well["x2"]]
        assert tap["net"] == bulks[name], f"{device['name']} sits in the well of {tap['net']}"
    print("every pfet sits in its bulk's well")


def test_folded_device_keeps_its_width_in_fingers():
    fingers = {"TAIL": 2}
    lines = netlist.follower_devices(fingers=fingers)
    drawn = draw_follower(lines, fingers)
    folded = [device for device in drawn.devices if device["name"].startswith("XTAIL")]
    sizes = [dict(zip(*[iter(device["parameters"].split()[:4])] * 2)) for device in folded]
    total = sum(float(size["w"]) for size in sizes)
    print(f"XTAIL: {len(folded)} fingers, {total:.2f} um in all")
    assert len(folded) == fingers["TAIL"]
    assert total == pytest.approx(6.72, abs=1e-9)
    assert {float(size["l"]) for size in sizes} == {1.0}


def test_pull_up_is_drawn_as_its_seven_lines(follower):
    _, lines = follower
    drawn = draw_follower(lines)
    pull_up = sorted(device["name"] for device in drawn.devices if device["name"].startswith("XPU"))
    print(f"pull-up devices: {', '.join(pull_up)}")
    assert pull_up == [f"XPU{index}" for index in range(7)]


def test_isolated_well_is_ringed_and_empty(loaded):
    drawn = layout.draw(loaded["device"], WELL, netlist.cells(loaded))
    size = layout_follower.WELL_INTERIOR
    assert {label["name"] for label in drawn.labels} == {"WELL", "DNW"}
    assert drawn.devices == []

    # Check that nothing but the deep n-well lies in the interior
    inside = [shape for shape in drawn.shapes
              if shape["x2"] > 0 and shape["x1"] < size and shape["y2"] > 0 and shape["y1"] < size]
    print(f"{WELL}: layers over the interior: {sorted({shape['layer'] for shape in inside})}")
    assert {shape["layer"] for shape in inside} == {"dnwell"}

    # Check that each tap ring and its metal close around the interior
    for layer, offset in (("psd", layout_follower.RING_TAP_WIDTH / 2),
                          ("nsd", layout_follower.RING_TAP_WIDTH + layout_follower.PTAP_TO_NWELL
                           + layout_follower.NWELL_RING_WIDTH / 2),
                          ("metal1", layout_follower.RING_TAP_WIDTH / 2)):
        rings = [shape for shape in drawn.shapes if shape["layer"] == layer]
        steps = 400
        points = []
        for index in range(steps + 1):
            along = -offset + (size + 2 * offset) * index / steps
            points += [(along, -offset), (along, size + offset), (-offset, along), (size + offset, along)]
        gaps = [point for point in points
                if not any(r["x1"] <= point[0] <= r["x2"] and r["y1"] <= point[1] <= r["y2"] for r in rings)]
        assert not gaps, f"{layer} ring is open at {gaps[:3]}"
    print(f"{WELL}: p+ and n+ rings closed around {size} um")

    # Check the n-well ring over the deep n-well's edge
    (deep,) = [shape for shape in drawn.shapes if shape["layer"] == "dnwell"]
    wells = [shape for shape in drawn.shapes if shape["layer"] == "nwell"]
    outer = min(shape["x1"] for shape in wells)
    inner = min(shape["x2"] for shape in wells if shape["y1"] < 0 < shape["y2"])
    assert deep["x1"] - outer >= 0.4 - 1e-9
    assert inner - deep["x1"] >= 1.03 - 1e-9


@pytest.mark.parametrize("cell", [FOLLOWER, WELL])
def test_cell_needs_its_netlist(loaded, cell):
    with pytest.raises(ValueError, match="device lines"):
        layout.draw(loaded["device"], cell)
    print(f"refused {cell} without its netlist")


def test_isolated_well_refuses_other_ports():
    with pytest.raises(ValueError, match="ports WELL and DNW"):
        layout_follower.draw_well(WELL, ["WELL", "VSS"])
    print("refused an isolated well on VSS")


CAPACITOR = "XCC WELL GATE sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72"


FOLDED = {"TAIL": 2}


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines[:-1] + ["XCC WELL sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72"], "two plates"),
    (lambda lines: lines[:-1] + [CAPACITOR.replace("w=3.72", "w=3.72u")], "not a number"),
    (lambda lines: lines[:-1] + [CAPACITOR + " m=2"], "exactly w and l"),
    (lambda lines: lines + [CAPACITOR.replace("XCC", "XCD")], "one MIM capacitor"),
    (lambda lines: [line.replace("VDD VDD sky130", "VDD MIRROR sky130") if line.startswith("XTAIL ") else line
                    for line in lines], "bulk on MIRROR"),
    (lambda lines: [line for line in lines if not line.startswith("XTAIL ")], "do not hold"),
    (lambda lines: [line.replace("pd=14.6", "pd=14.02") if line.startswith("XTAIL ") else line
                    for line in lines], "states pd"),
])
def test_garbled_follower_line_is_refused(change, says):
    lines = netlist.follower_devices(fingers=FOLDED)
    changed = change(list(lines))
    print(f"drawing {FOLLOWER} from {len(changed)} changed lines, expecting '{says}'")
    with pytest.raises(layout_detector.DeviceLineError, match=says):
        draw_follower(changed, FOLDED)
    print("refused")


def test_fingers_off_the_grid_are_refused():
    fingers = {"TAIL": 9}
    lines = netlist.follower_devices(fingers=fingers)
    print("folding XTAIL nine times")
    with pytest.raises(layout_detector.DeviceLineError, match="off the 0.01 um grid"):
        draw_follower(lines, fingers)
    print("refused")
