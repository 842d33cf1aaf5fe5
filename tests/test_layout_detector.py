# Detector layouts from device lines

from pathlib import Path

import pytest

from bowtreesizer import design, layout, layout_detector, netlist

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["IN", "OUT", "VDD", "VSS"]


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


def part(model, w, l):
    return {"model": f"sky130_fd_pr__{model}", "w": w, "l": l}


def contacted(name, nodes, spec):
    ends = netlist.region(spec["w"], netlist.CONTACTED)
    return netlist.device(name, nodes, spec, ends, ends)


def snapping_detector():
    """A detector of 20 devices in the four models, with sources on inner nodes on both sides."""
    rows = [
        ("IN0", ["STAGE", "IN", "S1", "VSS"], part("nfet_01v8", 0.42, 1.0)),
        ("IN1", ["S1", "IN", "S2", "VSS"], part("nfet_01v8", 0.42, 1.0)),
        ("IN2", ["S2", "IN", "VSS", "VSS"], part("nfet_01v8", 0.42, 1.0)),
        ("LOAD", ["VDD", "STAGE", "STAGE", "VSS"], part("nfet_01v8_lvt", 8.0, 0.15)),
        ("LV", ["S2", "STAGE", "S1", "VSS"], part("nfet_01v8_lvt", 3.0, 0.3)),
        ("SN", ["SNAP", "STAGE", "F1", "VSS"], part("nfet_01v8", 1.0, 0.5)),
        ("SP", ["SNAP", "STAGE", "F2", "VDD"], part("pfet_01v8_hvt", 2.0, 0.5)),
        ("F1", ["F1", "OUT", "VSS", "VSS"], part("nfet_01v8", 0.42, 0.15)),
        ("F2", ["F2", "OUT", "VDD", "VDD"], part("pfet_01v8_hvt", 0.84, 0.15)),
        ("K1", ["F1", "SNAP", "VSS", "VSS"], part("nfet_01v8_lvt", 0.6, 2.0)),
        ("K2", ["F2", "SNAP", "VDD", "VDD"], part("pfet_01v8_hvt", 0.6, 2.0)),
        ("M1", ["MID", "OUT", "F1", "VSS"], part("nfet_01v8", 0.42, 0.15)),
        ("M2", ["MID", "OUT", "F2", "VDD"], part("pfet_01v8", 0.42, 0.15)),
        ("BN1", ["MID", "SNAP", "VSS", "VSS"], part("nfet_01v8", 0.42, 0.15)),
        ("BP1", ["MID", "SNAP", "VDD", "VDD"], part("pfet_01v8", 0.84, 0.15)),
        ("BN2", ["OUT", "MID", "VSS", "VSS"], part("nfet_01v8", 0.84, 0.15)),
        ("BP2", ["OUT", "MID", "VDD", "VDD"], part("pfet_01v8", 1.68, 0.15)),
        ("BIAS", ["SNAP", "VSS", "VDD", "VDD"], part("pfet_01v8", 0.42, 6.0)),
        ("LEAK", ["STAGE", "VDD", "VSS", "VSS"], part("nfet_01v8", 0.42, 6.0)),
        ("PW", ["F2", "MID", "VDD", "VDD"], part("pfet_01v8", 8.0, 0.5)),
    ]
    return [contacted(name, nodes, spec) for name, nodes, spec in rows]


def device_lists(loaded):
    table = netlist.cells(loaded)
    lists = {cell: table[cell][1] for cell in layout.DETECTOR_CELLS}
    lists["snapping"] = snapping_detector()

    # Drop the last device of X2, so that the lists differ in length
    lists["shortened"] = table[layout.DETECTOR_CELLS[-1]][1][:-1]
    return lists


def terminals(lines):
    """net -> sorted (device, terminal) over drain, gate and source."""
    found = {}
    for line in lines:
        name, drain, gate, source = line.split()[:4]
        for net, terminal in ((drain, "d"), (gate, "g"), (source, "s")):
            found.setdefault(net, []).append((name, terminal))
    return {net: sorted(entries) for net, entries in found.items()}


def wired(drawn):
    """net -> sorted (device, terminal) that the layout straps to the net's track."""
    return {
        net: sorted((entry["device"], entry["terminal"]) for entry in track["columns"] if entry["device"])
        for net, track in drawn.wiring.items()
    }


def test_device_lists_differ_in_length(loaded):
    lengths = {cell: len(lines) for cell, lines in device_lists(loaded).items()}
    print(f"device counts: {lengths}")
    assert len(set(lengths.values())) >= 3


@pytest.mark.parametrize("cell", layout.DETECTOR_CELLS + ["snapping"])
def test_list_and_its_reverse_draw_the_same_nets(loaded, cell):
    lines = device_lists(loaded)[cell]
    forward = layout_detector.draw_detector(cell, PORTS, lines)
    backward = layout_detector.draw_detector(cell, PORTS, list(reversed(lines)))
    print(f"{cell}: {len(lines)} devices on {len(forward.wiring)} tracks forward, {len(backward.wiring)} backward")

    # Check the placed devices, the nets and what each net reaches
    assert sorted(device["name"] for device in forward.devices) == sorted(line.split()[0] for line in lines)
    assert sorted(device["name"] for device in backward.devices) == sorted(line.split()[0] for line in lines)
    assert wired(forward) == wired(backward)

    # Check that the order moved the devices
    assert [device["name"] for device in forward.devices] != [device["name"] for device in backward.devices]


@pytest.mark.parametrize("cell", layout.DETECTOR_CELLS + ["snapping"])
def test_every_net_is_wired(loaded, cell):
    lines = device_lists(loaded)[cell]
    drawn = layout_detector.draw_detector(cell, PORTS, lines)
    expected = terminals(lines)
    print(f"{cell}: nets {sorted(expected)}")

    # Check each net's track and the terminals strapped to it
    assert set(drawn.wiring) == set(expected)
    assert wired(drawn) == expected

    # Check that the rails join the supplies, and that each port is labelled on its track
    for net in ("VDD", "VSS"):
        assert any(entry["terminal"] == "tap" for entry in drawn.wiring[net]["columns"])
    labelled = {label["name"] for label in drawn.labels}
    assert labelled == set(PORTS)


def test_tracks_on_one_level_keep_apart(loaded):
    drawn = layout_detector.draw_detector("snapping", PORTS, snapping_detector())
    levels = {}
    for net, track in drawn.wiring.items():
        levels.setdefault(track["level"], []).append((track["x1"], track["x2"], net))
    print(f"snapping: {len(drawn.wiring)} nets on {len(levels)} levels")
    for spans in levels.values():
        spans.sort()
        for (_, right, left_net), (left, _, right_net) in zip(spans, spans[1:]):
            assert left - right >= layout_detector.COLUMN_PITCH - 1e-9, f"{left_net} meets {right_net}"


def test_drawn_diffusion_matches_the_lines():
    lines = snapping_detector()
    drawn = layout_detector.draw_detector("snapping", PORTS, lines)
    by_device = {}
    for region in drawn.regions:
        (name,) = region["devices"]
        by_device.setdefault(name, {})[region["terminal"]] = region
    for line in lines:
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        for terminal in ("d", "s"):
            region = by_device[words[0]][terminal]
            area, perimeter = netlist.region(region["width"], region["length"])
            assert area == pytest.approx(float(values[f"a{terminal}"]), abs=1e-6)
            assert perimeter == pytest.approx(float(values[f"p{terminal}"]), abs=1e-6)
    print(f"snapping: {len(lines)} devices match their ad, as, pd and ps")


def test_snapping_detector_is_drawn_clean(tmp_path, loaded):
    cell = "tsense_detector_x1"
    print(f"drawing the 20-device detector as {cell} in {tmp_path}")
    netlists = {cell: (PORTS, snapping_detector())}
    written = layout.write_layouts(loaded["device"], tmp_path / "layout", [cell], netlists=netlists)

    # Check the rule count and the views
    log = (tmp_path / "layout_runs" / cell / "magic.log").read_text()
    assert "drc errors: 0" in log.splitlines()
    assert written[cell].is_file()
    assert f"MACRO {cell}\n" in (tmp_path / "lef" / f"{cell}.lef").read_text()
    print("no rule errors, LEF written")


GOOD = "XEXTRA MID STAGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


@pytest.mark.parametrize("line, says", [
    ("XEXTRA MID STAGE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
     "four nets and a model"),
    ("EXTRA MID STAGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
     "four nets and a model"),
    (GOOD.replace("nfet_01v8", "nfet_g5v0d10v5"), "does not draw"),
    (GOOD.replace(" ps=1.42", ""), "needs exactly"),
    (GOOD + " m=2", "needs exactly"),
    (GOOD.replace("w=0.42", "w=0.42u"), "not a number"),
    (GOOD.replace("l=0.15", "l=0.155"), "off the 0.01 um grid"),
    (GOOD.replace("VSS VSS sky130", "VSS MID sky130"), "bulk on MID"),
    ("XEXTRA MID STAGE VDD VSS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
     "bulk on VSS"),
    (GOOD.replace("ad=0.1218", "ad=0.0609"), "states ad = 0.0609"),
])
def test_unreadable_line_is_refused(loaded, line, says):
    print(f"drawing a detector holding: {line}")
    lines = netlist.cells(loaded)["tsense_detector_x2"][1] + [line]
    with pytest.raises(layout_detector.DeviceLineError, match=says):
        layout_detector.draw_detector("tsense_detector_x2", PORTS, lines)
    print("refused")


def test_repeated_name_is_refused(loaded):
    lines = netlist.cells(loaded)["tsense_detector_x2"][1]
    with pytest.raises(layout_detector.DeviceLineError, match="repeat"):
        layout_detector.draw_detector("tsense_detector_x2", PORTS, lines + lines[-1:])
    print("refused a repeated device name")


def test_detector_needs_its_lines(loaded):
    with pytest.raises(ValueError, match="device lines"):
        layout.draw(loaded["device"], "tsense_detector_x1")
    print("refused a detector without its device lines")
