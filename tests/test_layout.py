# Cell layouts

import copy
import re
from pathlib import Path

import pytest

from bowtreesizer import design, layout, netlist

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.mark.parametrize("cell", layout.LAYOUT_CELLS)
def test_cell_is_drawn_clean(tmp_path, loaded, cell):
    print(f"drawing {cell} in {tmp_path}")
    written = layout.write_layouts(loaded["device"], tmp_path / "layout", [cell], netlists=netlist.cells(loaded))

    # Check the rule count and the views
    log = (tmp_path / "layout_runs" / cell / "magic.log").read_text()
    assert "drc errors: 0" in log.splitlines()
    assert written[cell].is_file()
    assert (tmp_path / "layout" / f"{cell}.gds").is_file()
    lef = (tmp_path / "lef" / f"{cell}.lef").read_text()
    assert f"MACRO {cell}\n" in lef
    print(f"{cell}: no rule errors, LEF written")


@pytest.mark.parametrize("key, value, says", [
    ("w", 0.30, "Mos width must be >= 0.42 um"),
    ("l", 0.10, "Mos length must be >= 0.15 um"),
    ("model", "sky130_fd_pr__nfet_01v8_bogus", "No import routine"),
])
def test_garbled_device_is_refused(tmp_path, loaded, key, value, says):
    print(f"drawing tsense_switch with keeper {key} = {value}")
    devices = copy.deepcopy(loaded["device"])
    devices["keeper"][key] = value
    with pytest.raises(RuntimeError, match=re.escape(says)):
        layout.write_layouts(devices, tmp_path / "layout", ["tsense_switch"])
    print("refused")


def test_drawn_diffusion_matches_netlist(loaded):
    table = netlist.cells(loaded)
    drawn = layout.diffusion_geometry(loaded["device"], table)
    for cell in layout.LAYOUT_CELLS:
        print(f"comparing ad, as, pd and ps of {cell}")
        lines = [line for line in table[cell][1] if "ad=" in line]
        assert set(drawn[cell]) == {line.split()[0] for line in lines}
        for line in lines:
            words = line.split()
            values = dict(word.split("=") for word in words if "=" in word)
            for key in ("ad", "as", "pd", "ps"):
                assert drawn[cell][words[0]][key] == pytest.approx(float(values[key]), abs=1e-6), \
                    f"{cell} {words[0]} {key}"


def test_leafquad_shares_its_path_diffusions(loaded):
    print("reading the diffusion regions of tsense_leafquad")
    drawn = layout.draw(loaded["device"], "tsense_leafquad")
    shared = {}
    for region in drawn.regions:
        shared.setdefault(region["node"], []).append(sorted(region["devices"]))

    # Check that switch pairs share PARENT
    assert sorted(shared["PARENT"]) == [["XSW0", "XSW1"], ["XSW2", "XSW3"]]

    # Check that each keeper shares its leaf with the switch, and the DUT drain stands alone
    for index in range(4):
        regions = shared[f"LEAF{index}"]
        print(f"LEAF{index}: {regions}")
        assert sorted(regions) == [[f"XDUT{index}"], [f"XKP{index}", f"XSW{index}"]]


def test_leafquad_leaf_holds_two_contacted_regions(loaded):
    print("reading ad, as, pd and ps of tsense_leafquad")
    width = loaded["device"]["switch"]["w"]
    geometry = layout.diffusion_geometry(loaded["device"], cells=["tsense_leafquad"])["tsense_leafquad"]
    shared = width * netlist.CONTACTED / 2
    for index in range(4):
        # Check the leaf and the PARENT share of each switch
        leaf = geometry[f"XSW{index}"]["as"] + geometry[f"XKP{index}"]["as"] + geometry[f"XDUT{index}"]["ad"]
        print(f"LEAF{index}: {leaf:.5f} um2")
        assert leaf == pytest.approx(2 * width * netlist.CONTACTED, abs=1e-6)
        assert geometry[f"XSW{index}"]["ad"] == pytest.approx(shared, abs=1e-6)


def test_refquad_copies_the_path_diffusions_of_a_leafquad(loaded):
    print("reading the regions of tsense_refquad against tsense_leafquad")
    regions = {}
    for cell in ("tsense_leafquad", "tsense_refquad"):
        drawn = layout.draw(loaded["device"], cell)
        regions[cell] = {}
        for region in drawn.regions:
            key = (round(region["length"], 5), region["width"], len(region["devices"]))
            regions[cell].setdefault(region["node"], []).append(key)

    # Check PARENT and the selected leaf, which lie on the reference path
    for node in ("PARENT", "LEAF0"):
        print(f"{node}: leafquad {sorted(regions['tsense_leafquad'][node])}, "
              f"refquad {sorted(regions['tsense_refquad'][node])}")
        assert sorted(regions["tsense_refquad"][node]) == sorted(regions["tsense_leafquad"][node])

    # Check that the other leaves end in stubs
    for index in (1, 2, 3):
        assert len(regions["tsense_refquad"][f"LEAF{index}"]) == 1


@pytest.mark.parametrize("length", [
    0.18,
    pytest.param(0.25, marks=pytest.mark.xfail(
        strict=True, reason="the DUT strip of the leaf quad grows with the DUT length while the switch row "
                            "does not, so its leaf contacts leave the metal1 joins above the switch row and "
                            "Magic reports li and metal1 spacing errors")),
])
def test_leafquad_with_a_longer_dut_is_drawn_clean(tmp_path, loaded, length):
    devices = copy.deepcopy(loaded["device"])
    devices["dut"]["l"] = length
    print(f"drawing tsense_leafquad with the DUT {length} um long")
    changed = copy.deepcopy(loaded)
    changed["device"] = devices
    try:
        layout.write_layouts(devices, tmp_path / "layout", ["tsense_leafquad"], netlists=netlist.cells(changed))
    except RuntimeError as error:
        pytest.fail(str(error)[:300])
    log = (tmp_path / "layout_runs" / "tsense_leafquad" / "magic.log").read_text()
    assert "drc errors: 0" in log.splitlines()
