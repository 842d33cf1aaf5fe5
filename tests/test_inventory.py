# Leakage inventory of the selected path

import csv
from pathlib import Path

import pytest

from bowtreesizer import design as designlib
from bowtreesizer import bench, netlist, size

ROOT = Path(__file__).resolve().parent.parent
TOTALS = ROOT / "data" / "sizing" / "path_totals.csv"

# hand figures at 100 degC, per um2 of area and per um of drawn perimeter
AREA_DENSITY = 3e-12
PERIMETER_DENSITY = 0.44e-12


@pytest.fixture(scope="module")
def loaded():
    return designlib.load(ROOT / "designs" / "tsense256.toml")


def summary(rows):
    return len(rows), round(sum(r["area"] for r in rows), 5), round(sum(r["perimeter"] for r in rows), 5)


@pytest.mark.parametrize("k", [0, 255, 37, 198, 198, 37])
def test_every_path_has_the_same_diffusions(loaded, k):
    rows = size.terminals(loaded, k)
    print(f"DUT {k}: {summary(rows)[0]} terminals, {summary(rows)[1]} um2, {summary(rows)[2]} um")
    assert summary(rows) == summary(size.terminals(loaded, 0))
    assert sum(1 for r in rows if r["device"] == netlist.sensing_device(loaded, k)) == 1


def test_reference_path_has_the_diffusions_of_a_dut_path(loaded):
    reference = size.terminals(loaded, 256)
    dut = size.terminals(loaded, 0)
    print(f"reference {summary(reference)}, DUT 0 {summary(dut)}")
    assert summary(reference) == summary(dut)
    assert sorted(size._kind(r) for r in reference) == sorted(size._kind(r) for r in dut)


@pytest.mark.parametrize("first, second", [(37, 198), (198, 37)])
def test_unequal_duts_take_other_nodes(loaded, first, second):
    assert {r["node"] for r in size.terminals(loaded, first)} != \
        {r["node"] for r in size.terminals(loaded, second)}


@pytest.mark.parametrize("k", [-1, 257])
def test_dut_outside_the_array_fails(loaded, k):
    with pytest.raises(size.SizingError, match="outside"):
        size.terminals(loaded, k)


def test_path_total_against_a_hand_sum(loaded, tmp_path):
    rows = size.terminals(loaded, 0)
    vm1 = loaded["window"]["vm1"]
    table = size.simulate(loaded, rows, [vm1], temps=(100,), corners=("tt",), runs=tmp_path)
    total = size.path_totals({0: rows}, table)[(0, "tt", vm1, 100)]
    count, area, perimeter = summary(rows)
    hand = AREA_DENSITY * area + PERIMETER_DENSITY * perimeter
    print(f"tt, 100 degC, VCL {vm1} V: simulated {total:.4e} A, hand {hand:.4e} A from "
          f"{area} um2 and {perimeter} um")
    assert total == pytest.approx(hand, rel=0.2)


def test_committed_totals_match_a_fresh_run(loaded, tmp_path):
    rows = size.terminals(loaded, 256)
    vm2 = loaded["window"]["vm2"]
    table = size.simulate(loaded, rows, [vm2], temps=(27,), corners=("ff",), runs=tmp_path)
    fresh = size.path_totals({256: rows}, table)[(256, "ff", vm2, 27)]
    lines = [line for line in TOTALS.read_text().splitlines() if not line.startswith("#")]
    committed = next(float(row["total_a"]) for row in csv.DictReader(lines)
                     if (row["k"], row["corner"], row["vcl_v"], row["temp_c"]) == ("256", "ff", str(vm2), "27"))
    print(f"reference path at ff, 27 degC: fresh {fresh:.5g} A, committed {committed:.5g} A")
    assert fresh == pytest.approx(committed, rel=1e-3)


def test_path_charge_against_a_steady_current(loaded, tmp_path):
    rows = size.terminals(loaded, 0)
    vm2 = loaded["window"]["vm2"]
    ramped = size.path_charge(loaded, rows, vm2, 1.2, runs=tmp_path, name="ramped")
    timed = size.path_charge(loaded, rows, vm2, 1.2, runs=tmp_path, name="timed", current=1e-9)
    print(f"path of DUT 0 from {vm2} V to 1.2 V at tt, 27 degC: {ramped * 1e15:.3f} fC from the "
          f"ramp, {timed * 1e15:.3f} fC from 1 nA and the rise time")
    assert 4e-15 < ramped < 10e-15
    assert timed == pytest.approx(ramped, rel=0.02)


def test_path_charge_without_a_rise_fails(loaded, tmp_path):
    print("charging one diffusion with 1 fA, which cannot reach 1.2 V within 1 ms")
    rows = size.terminals(loaded, 0)[:1]
    with pytest.raises(bench.BenchError, match="out of interval"):
        size.path_charge(loaded, rows, 0.3, 1.2, runs=tmp_path, name="stalled", current=1e-15)


@pytest.mark.parametrize("levels", [[0.3], [0.3, 0.3, 0.5], [0.5, 0.3]])
def test_swing_without_rising_levels_fails(loaded, tmp_path, levels):
    rows = size.terminals(loaded, 0)
    with pytest.raises(size.SizingError, match="levels must rise"):
        size.swing_charges(loaded, rows, levels, runs=tmp_path)


def test_swing_segments_add_up_to_the_whole_charge(loaded, tmp_path):
    rows = size.terminals(loaded, 0)
    print("charging the path of DUT 0 over four segments and in one piece", flush=True)
    parts = size.swing_charges(loaded, rows, [0.3, 0.45, 0.6, 0.75, 0.9], runs=tmp_path)
    whole = size.path_charge(loaded, rows, 0.3, 0.9, runs=tmp_path, name="whole")
    print(f"segments {[f'{part * 1e15:.4g}' for part in parts]} fC, sum {sum(parts) * 1e15:.4g} fC, "
          f"whole {whole * 1e15:.4g} fC")
    assert sum(parts) == pytest.approx(whole, rel=0.02)
    assert parts[0] > parts[-1]
