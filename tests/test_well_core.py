# Core with its tree in the isolated well

import re
from pathlib import Path

import pytest

from bowtreesizer import conversion, core, design, leakage, netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "tsense256.toml"
ROW_LIMIT = 5.0
RATIO_AGREEMENT = 0.05
PASSIVE_NETLIST = ROOT / "build" / "netlist" / "tsense256.spice"


def well_design(tmp_path, line='well = true'):
    text = DESIGN.read_text().replace('structure = "leafquad"\n', f'structure = "leafquad"\n{line}\n', 1)
    path = tmp_path / "tsense256.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def well_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("well")
    loaded = design.load(well_design(folder))
    written = netlist.write_netlists(loaded, folder / "netlist")
    print(f"wrote {len(written)} netlists of the well core in {folder}")
    return loaded, folder / "netlist" / "tsense256.spice"


def test_design_without_the_key_has_no_well():
    loaded = design.load(DESIGN)
    print(f"tree of the design file: {loaded['tree']}")
    assert loaded["tree"]["well"] is False


@pytest.mark.parametrize("line, says", [('well = "yes"', "expected bool"), ("wall = true", "unknown key")])
def test_garbled_well_key_fails(tmp_path, line, says):
    with pytest.raises(design.DesignError) as error:
        design.load(well_design(tmp_path, line))
    print(f"{line!r} refused: {error.value}")
    assert says in str(error.value)


def test_well_needs_the_leafquad_tree(tmp_path):
    path = well_design(tmp_path)
    path.write_text(path.read_text().replace('structure = "leafquad"', 'structure = "leaf"', 1))
    with pytest.raises(design.DesignError) as error:
        design.load(path)
    print(f"single leaves with a well refused: {error.value}")


def test_switch_bodies_sit_in_the_well_and_dut_bodies_on_vss(well_netlist):
    _, path = well_netlist
    devices, ports = core.kit_devices(path.read_text(), "tsense256")
    print(f"{len(devices)} devices, ports end with {ports[-6:]}")
    assert ports[-2:] == ["WELL", "DNW"]
    switches = [device for device in devices if core.SELECT.match(device.gate) or core.COMPLEMENT.match(device.gate)]
    duts = [device for device in devices if device.gate == "VSS" and re.search(r"/XDUT\d$", device.path)]
    print(f"{len(switches)} switches and keepers, {len(duts)} DUTs")
    assert len(duts) == 256
    assert all(device.bulk == "WELL" for device in switches)
    assert all(device.bulk == "VSS" for device in duts)


def test_loads_of_a_well_core_need_the_corner():
    with pytest.raises(core.CoreError) as error:
        core.output_loads(["VDD", "VSS", "VCL", "OUT1", "OUT2", "WELL", "DNW"])
    print(f"refused: {error.value}")
    lines = core.output_loads(["VDD", "VSS", "VCL", "OUT1", "OUT2", "WELL", "DNW"], "sky130A", "ff")
    print("\n".join(line for line in lines if line.startswith("D")))
    assert any(line.startswith("DWELL WELL DNW") for line in lines)


def test_leakage_bench_on_the_well_core(well_netlist, tmp_path):
    loaded, path = well_netlist
    measured = leakage.run(leakage.parser().parse_args(
        ["--netlist", str(path), "--corner", "ff", "--temp", "100", "--vdd", "1.95", "--dir", str(tmp_path),
         "--design", str(well_design(tmp_path))]))
    worst = max(level.share for level in measured)
    for level in measured:
        print(f"ff 100 degC {level.name}: charging {1e12 * level.charging:.4f} pA, discharging "
              f"{1e12 * level.discharging:.4f} pA, DUT {1e12 * level.dut:.3f} pA, share {level.share:.3f} %")
    assert worst < ROW_LIMIT


def dut_cycles(design_path, netlist_path, runs, corner="ff", temp=27.0, vdd=1.8):
    """DUT 1 and DUT 2 of one core through the conversion bench's own runs."""
    args = conversion.parser().parse_args(["--netlist", str(netlist_path), "--design", str(design_path)])
    args.netlist_path = Path(netlist_path)
    loaded = design.load(design_path)
    devices, ports = core.kit_devices(args.netlist_path.read_text(), args.cell)
    indices = conversion.kinds(loaded)
    shape = loaded["design"]
    first = conversion.sensing_device(devices, core.asserted_selects(indices["dut1"], shape["arity"],
                                                                     shape["levels"]))
    shifts = conversion.rank_shifts(args.ranks, first)
    return {kind: conversion.run_kind(args, loaded, kind, indices[kind], devices, ports, shifts, corner, vdd,
                                      temp, None, runs / kind)
            for kind in ("dut1", "dut2")}


def test_well_core_converts_its_pair(well_netlist, tmp_path):
    _, path = well_netlist
    well = dut_cycles(well_design(tmp_path), path, tmp_path / "well")
    passive = dut_cycles(DESIGN, PASSIVE_NETLIST, tmp_path / "passive")
    for name, cycles in (("well", well), ("passive", passive)):
        for kind, cycle in cycles.items():
            print(f"ff 27 degC 1.8 V, {name} core, {kind}: OUT1 {cycle.t1} s, OUT2 {cycle.t2} s, "
                  f"count {cycle.count} s")
            assert cycle.count is not None and cycle.count > 0
    found = well["dut1"].count / well["dut2"].count
    expected = passive["dut1"].count / passive["dut2"].count
    print(f"d1 / d2: well core {found:.4f}, passive core {expected:.4f}")
    assert found == pytest.approx(expected, rel=RATIO_AGREEMENT)
