# Off-branch leakage bench

import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bowtreesizer import core, design, leakage, netlist

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tsense256.limits.toml"
JUNCTIONS = ROOT / "data" / "characterisation" / "junction.csv"
RUNS = ROOT / "build" / "bench_runs"
AGREEMENT = 0.20
DUT_CURRENT = 40e-12


def row_limit():
    """The off_leakage row's max from the locked limits file, in percent."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "off_leakage")


def open_switch(path, side="d"):
    device = core.Device(path, "sky130_fd_pr__nfet_01v8", "PARENT", "SEL1_1", "CHILD",
                            "VSS", {"w": "0.42", "l": "0.15"})
    return leakage.Switch(device, side, "VCL")


def probe_values(level, key, **given):
    values = dict.fromkeys(core.QUANTITIES, 0.0)
    values.update(given)
    return {f"{level}.{key}.{quantity}": value for quantity, value in values.items()}


def measured(channels, junctions, dut=DUT_CURRENT):
    """One level whose open switches carry these channel and junction currents out of the path.

    A switch's path side is its drain at a lower voltage than its far side, so vds is
    negative and the kit reports [id] positive for a channel current that charges the path.
    """
    switches, results = [], {}
    for index, (channel, junction) in enumerate(zip(channels, junctions)):
        switches.append(open_switch(f"/XL1/XSW{index}"))
        results.update(probe_values("vm2", f"switch{index}", vds=-1.2, id=channel,
                                    ibd=-junction))
    results.update(probe_values("vm2", "dut", vds=0.3, id=dut))
    return leakage.evaluate(results, "vm2", 0.3, open_switch("/XLEAF_0/XDUT"), switches)


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.fixture(scope="module")
def schematic(loaded, tmp_path_factory):
    path = tmp_path_factory.mktemp("leakage") / "tsense256.spice"
    path.write_text(netlist.render_core(loaded))
    return path


def run_command(*words, path=None):
    """Run the bench's command line outside signoff."""
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    done = subprocess.run([sys.executable, "-m", "bowtreesizer.leakage", *words], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    print(done.stdout, end="")
    print(done.stderr, end="")
    return done


def test_channel_sign_follows_the_terminal():
    print("reverse mode: [id] positive with vds negative charges the drain's node")
    values = dict.fromkeys(core.QUANTITIES, 0.0)
    values.update(vds=-1.2, id=2e-15, ibd=-3e-13)
    channel, diffusion = core.terminal_currents(values, "d")
    print(f"  drain side: channel {channel:.3e} A, diffusion {diffusion:.3e} A into the device")
    assert channel == pytest.approx(-2e-15)
    assert diffusion == pytest.approx(3e-13)

    print("forward mode: [id] positive with vds positive discharges the drain's node")
    values.update(vds=0.3)
    assert core.terminal_currents(values, "d")[0] == pytest.approx(2e-15)
    assert core.terminal_currents(values, "s")[0] == pytest.approx(-2e-15)


@pytest.mark.parametrize("charging, discharging", [(3e-12, 1e-12), (1e-12, 3e-12)],
                         ids=["charging_larger", "discharging_larger"])
def test_parts_add_by_magnitude(charging, discharging):
    level = measured([charging, 0.0], [0.0, discharging])
    net = abs(discharging - charging)
    print(f"charging {1e12 * level.charging:.3f} pA, discharging {1e12 * level.discharging:.3f} pA, "
          f"share {level.share:.3f} % against {100 * net / DUT_CURRENT:.3f} % for the net current")
    assert level.charging == pytest.approx(charging)
    assert level.discharging == pytest.approx(discharging)
    assert level.share == pytest.approx(100 * (charging + discharging) / DUT_CURRENT)


def test_share_just_past_the_limit():
    limit = row_limit()
    level = measured([0.5e-12], [1.5e-12 + 4e-18])
    line = leakage.figure_lines([level])[0]
    printed = float(line.split("=")[1])
    print(f"share {level.share!r} % prints as '{line}' against the row's max of {limit} %")
    assert line.startswith(f"{leakage.FIGURE} = ")
    assert level.share > limit
    assert printed > limit


def test_share_just_inside_the_limit():
    limit = row_limit()
    level = measured([0.5e-12], [1.498e-12])
    line = leakage.figure_lines([level])[0]
    printed = float(line.split("=")[1])
    print(f"share {level.share!r} % prints as '{line}' against the row's max of {limit} %")
    assert printed == pytest.approx(4.995, abs=2e-4)
    assert printed < limit


def test_worse_level_is_reported():
    low = measured([0.1e-12], [1e-12], dut=50e-12)._replace(name="vm1")
    high = measured([0.1e-12], [1e-12], dut=30e-12)
    lines = leakage.figure_lines([low, high])
    print("\n".join(lines))
    assert lines[0] == f"{leakage.FIGURE} = {leakage.rounded_up(high.share)!r}"


@pytest.mark.parametrize("index", [0, 37, 255])
def test_path_is_found_in_the_schematic(loaded, schematic, index):
    devices, ports = core.kit_devices(schematic.read_text())
    asserted = core.asserted_selects(index, 4, 4)
    nodes, dut, switches = leakage.selected_path(devices, asserted)
    print(f"DUT {index}: {dut.device.path} on {dut.node}, {len(switches)} open switches, "
          f"path {' '.join(nodes)}")
    assert dut.device.path == netlist.sensing_device(loaded, index)
    assert len(nodes) == 5
    assert len(switches) == 13
    assert sum(switch.device.gate == "SEL1_4" for switch in switches) == 1


def test_missing_netlist_fails():
    print("running the bench on a netlist that does not exist")
    done = run_command("--netlist", "build/nowhere/tsense256.spice", "--corner", "ff",
                       "--temp", "100", "--vdd", "1.95")
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert leakage.FIGURE not in done.stdout


@pytest.mark.parametrize("output, message", [
    ("RESULT delvto.unshifted -0.07 extra", "garbled result line"),
    ("RESULT delvto.unshifted -0.0x7", "is not a number"),
    ("Circuit: tsense256", "no result for"),
], ids=["extra_word", "bad_number", "no_results"])
def test_garbled_ngspice_output_fails(schematic, tmp_path, request, output, message):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\necho '{output}'\n")
    fake.chmod(0o755)
    print(f"running the bench with an ngspice that prints '{output}'")
    done = run_command("--netlist", str(schematic), "--corner", "ff", "--temp", "100",
                       "--vdd", "1.95", "--dir", str(RUNS / "pytest_leakage_fake" / request.node.callspec.id),
                       path=tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert leakage.FIGURE not in done.stdout


@pytest.fixture(scope="module")
def bench_ff(schematic):
    """Run the bench once at ff, 100 degC and 1.95 V on the schematic."""
    print("running the leakage bench at ff, 100 degC, 1.95 V", flush=True)
    args = leakage.parser().parse_args([
        "--netlist", str(schematic), "--corner", "ff", "--temp", "100", "--vdd", "1.95",
        "--design", str(ROOT / "designs" / "tsense256.toml"),
        "--ranks", str(ROOT / "data" / "ranks" / "tsense256.json"),
        "--dir", str(RUNS / "pytest_leakage")])
    cwd = Path.cwd()
    os.chdir(ROOT)
    try:
        levels = leakage.run(args)
    finally:
        os.chdir(cwd)
    leakage.report(levels)
    devices, _ = core.kit_devices(schematic.read_text())
    _, _, switches = leakage.selected_path(devices, core.asserted_selects(0, 4, 4))
    return levels, switches


def hand_junctions(switches, temp=100.0):
    """J_A area + J_P (perimeter - gate edge) over the open switches' path-side diffusions."""
    with JUNCTIONS.open() as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    total, densities = 0.0, {}
    for switch in switches:
        device = switch.device
        model = device.model.removeprefix("sky130_fd_pr__")
        row = next(row for row in rows
                   if row["device"] == model and float(row["temp_c"]) == temp)
        area_density = float(row["j_area_a_per_um2"])
        edge_density = float(row["j_perimeter_a_per_um"])
        densities[model] = (area_density, edge_density)
        width = float(device.parameters["w"])
        area = float(device.parameters["ad" if switch.side == "d" else "as"])
        perimeter = float(device.parameters["pd" if switch.side == "d" else "ps"])
        total += area_density * area + edge_density * (perimeter - width)
    return total, densities


def test_bench_figures_at_ff_100c(bench_ff):
    levels, switches = bench_ff
    for level in levels:
        print(f"{level.name}: share {level.share:.2f} %, charging {1e12 * level.charging:.4g} pA, "
              f"discharging {1e12 * level.discharging:.4g} pA, DUT {1e12 * level.dut:.4g} pA")
        assert level.dut > 0
        assert level.charging + level.discharging > 0
        assert len(level.rows) == len(switches) == 13
    assert [level.name for level in levels] == ["vm1", "vm2"]


def test_junctions_agree_with_hand_sum(bench_ff):
    levels, switches = bench_ff
    hand, densities = hand_junctions(switches)
    for model, (area_density, edge_density) in densities.items():
        print(f"{model} at 100 degC: J_A {area_density:.3e} A/um2, J_P {edge_density:.3e} A/um")
    print(f"hand sum over {len(switches)} path-side diffusions: {1e12 * hand:.4f} pA")
    for name, bench in leakage.open_junction_current(levels).items():
        print(f"{name}: bench {1e12 * bench:.4f} pA, {100 * (bench / hand - 1):+.2f} % "
              f"from the hand sum (within {100 * AGREEMENT:.0f} %)")
        assert bench == pytest.approx(hand, rel=AGREEMENT)
