# Transistor-level well follower

from pathlib import Path

import pytest

from bowtreesizer import bench, design, follower, wellbound

ROOT = Path(__file__).resolve().parent.parent
RANKS = ROOT / "data" / "ranks" / "tsense256.json"
RUNS = ROOT / follower.RUNS
TARGET = 2e-3
INPUT_LIMIT = 1e-16
LEVELS = ("vm1", "vm2")


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.fixture(scope="module")
def rank():
    return wellbound.rank_shift(wellbound.record(RANKS))


@pytest.fixture(scope="module")
def rows(loaded, rank):
    """Rows of every corner with the DUT at the weak end of rank n."""
    found = []
    for corner in wellbound.CORNERS:
        found += follower.run_corner(loaded, corner, rank["weak"], runs=RUNS)
    return {(row["corner"], row["temp"], row["level"]): row for row in found}


@pytest.fixture(scope="module")
def spread(loaded):
    return follower.run_mismatch(loaded, runs=RUNS)


def test_offset_against_the_hand_estimate(rows):
    estimate, tolerance = follower.hand_offset()
    found = rows[("tt", 27, "vm1")]["offset"]
    print(f"tt 27 degC VM1: offset {1e3 * found:+.3f} mV, hand estimate "
          f"{1e3 * estimate:+.3f} mV within {1e3 * tolerance:.2f} mV")
    assert found == pytest.approx(estimate, abs=tolerance)


def test_input_is_a_gate_only(rows):
    for key, row in rows.items():
        print(f"{key}: current into the follower input {row['input']:.3e} A")
        assert abs(row["input"]) < INPUT_LIMIT


def test_table_of_the_follower(rows, spread, rank):
    print(f"\nrank n = {rank['n']}, DUT at {1e3 * rank['weak']:+.2f} mV")
    print(f"{'corner':<6} {'T/degC':>6} {'VCL':<4} {'offset/mV':>9} {'J/pA':>9} {'I/pA':>9} "
          f"{'J/I':>8} {'inject/pA':>9} {'supply/nA':>9} {'stall/mV':>8} {'high/mV':>8}")
    for (corner, temp, level), row in rows.items():
        print(f"{corner:<6} {temp:>6} {level:<4} {1e3 * row['offset']:>+9.3f} {1e12 * row['j']:>9.4f} "
              f"{1e12 * row['dut']:>9.4f} {row['ratio']:>8.4f} {1e12 * row['injection']:>9.2f} "
              f"{1e9 * row['supply']:>9.4f} {1e3 * row['stall']:>8.2f} {1e3 * row['stall_high']:>8.2f}")

    # energy over a discharge at 27 degC
    print(f"{'corner':<6} {'VDD/V':>5} {'t/s':>9} {'supply/pA':>9} {'energy/pJ':>9} {'at 1.8 V/pJ':>11}")
    for corner, vdd in wellbound.CORNERS.items():
        row = rows[(corner, 27, "vm2")]
        time = follower.discharge_time(row)
        print(f"{corner:<6} {vdd:>5.2f} {time:>9.4g} {1e12 * row['supply']:>9.2f} "
              f"{1e12 * row['supply'] * vdd * time:>9.3f} {1e12 * row['supply'] * 1.8 * time:>11.3f}")

    # mismatch spread at tt_mm
    print(f"tt_mm, {follower.SAMPLES} samples, seed {follower.SEED}")
    print(f"{'T/degC':>6} {'VCL':<4} {'mean/mV':>8} {'sigma/mV':>8} {'low/mV':>8} {'high/mV':>8}")
    for (temp, level), entry in spread.items():
        print(f"{temp:>6} {level:<4} {1e3 * entry['mean']:>+8.3f} {1e3 * entry['sigma']:>8.3f} "
              f"{1e3 * entry['low']:>+8.3f} {1e3 * entry['high']:>+8.3f}")


@pytest.mark.xfail(strict=True, reason="the operating point started at VDD finds a second solution at tt and "
                   "27 degC, VCL 1.54 V with the well at 1.67 V, once the precharge line sits ahead of "
                   "the leaves in the deck; the earlier pass depended on the device order")
def test_free_vcl_does_not_latch_high(rows):
    for corner, vdd in wellbound.CORNERS.items():
        for temp in wellbound.TEMPS:
            row = rows[(corner, temp, "vm2")]
            print(f"{corner} {temp} degC: free VCL started at VDD settles at "
                  f"{1e3 * row['stall_high']:.1f} mV, well {1e3 * row['well_high']:.1f} mV")
            assert row["stall_high"] < 0.5 * vdd


@pytest.mark.xfail(strict=True, reason="the step transient stops at about 0.3 ns with a timestep too small "
                   "at the lumped pw2dn diode of the well load, so settling is not measured")
def test_settles_before_vm1(loaded, rows):
    steps = follower.run_steps(loaded, "tt", runs=RUNS)
    for temp, step in steps.items():
        row = rows[("tt", temp, "vm1")]
        time = follower.discharge_time(row, swing=row["vdd"] - row["vcl"])
        print(f"tt {temp} degC: settles within {1e3 * follower.SETTLE_BAND:g} mV {step['settle']:.3g} s "
              f"after the step, the DUT alone takes {time:.3g} s from VDD to VM1")
        assert step["settle"] < time


def test_worst_offset_over_the_window(rows):
    worst = max(abs(row["offset"]) for key, row in rows.items() if key[1] == 100)
    print(f"worst offset at 100 degC without mismatch {1e3 * worst:.3f} mV, target {1e3 * TARGET:g} mV")
    assert worst < TARGET


@pytest.mark.xfail(strict=True, reason="the first follower's input pair and mirror give about 8.5 mV "
                   "of offset sigma at tt_mm, against 0.67 mV for 2 mV at three sigma")
def test_offset_with_mismatch_meets_the_target(spread):
    worst = max(max(abs(entry["low"]), abs(entry["high"])) for entry in spread.values())
    sigma = max(entry["sigma"] for entry in spread.values())
    print(f"tt_mm: worst sample offset {1e3 * worst:.3f} mV, largest sigma {1e3 * sigma:.3f} mV, "
          f"target {1e3 * TARGET:g} mV at three sigma")
    assert 3 * sigma < TARGET


def test_garbled_result_fails(tmp_path):
    deck = ("* garbled\n.options gmin=1e-18\nV1 A 0 1\nR1 A 0 1k\n.control\nset num_threads=1\nop\n"
            "echo \"RESULT t100.vm2.sample0.offset 1 2\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError) as error:
        bench.run("garbled", deck, ["t100.vm2.sample0.offset"], runs=tmp_path)
    print(f"garbled line refused: {error.value}")
