# Transistor-level well follower

from pathlib import Path

import pytest

from bowtreesizer import bench, design, follower, leakage, well, wellbound
from bowtreesizer import kit as kitlib
from bowtreesizer.well import Terminal

ROOT = Path(__file__).resolve().parent.parent
RANKS = ROOT / "data" / "ranks" / "tsense256.json"
NETLIST = ROOT / "build" / "netlist" / "tsense256.spice"
RUNS = ROOT / follower.RUNS
TARGET = 2e-3
ROW_OFFSET = 6.5e-3
ROW_LIMIT = 5.0
INPUT_LIMIT = 1e-16
CAPACITANCE_LIMIT = 5e-15
SHARE_AGREEMENT = 0.02
KNOWN_AGREEMENT = 0.02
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
def steps(loaded, rows):
    return {corner: follower.run_steps(loaded, corner, rows, runs=RUNS) for corner in wellbound.CORNERS}


# Split the samples into decks of ten, because a deck's time grows with the
# square of its sample count past about ten
@pytest.fixture(scope="module")
def spread(loaded):
    return follower.run_mismatch(loaded, runs=RUNS, deck_samples=follower.DECK_SAMPLES)


def three_sigma_offset(rows, spread):
    """Three sigma of the offset under mismatch plus the worst offset without it, in V."""
    sigma = max(entry["sigma"] for entry in spread.values())
    systematic = max(abs(row["offset"]) for key, row in rows.items() if key[0] == "ff" and key[1] == 100)
    return 3 * sigma + systematic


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


def test_table_of_the_follower(rows, steps, spread, rank):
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

    # one precharge and discharge at DUT 1's slope
    print(f"{'corner':<6} {'T/degC':>6} {'slope V/s':>10} {'VM1 at/s':>10} {'at VM1/mV':>9} "
          f"{'at VM2/mV':>9} {'C_in/fF':>8} {'peak/V':>7}")
    for corner, found in steps.items():
        for temp, step in found.items():
            print(f"{corner:<6} {temp:>6} {step['slope']:>10.4g} {step['settle']:>10.4g} "
                  f"{1e3 * step['offset_vm1']:>+9.3f} {1e3 * step['offset_vm2']:>+9.3f} "
                  f"{1e15 * step['capacitance']:>8.3f} {step['peak']:>7.3f}")

    # mismatch spread at tt_mm
    print(f"tt_mm, {follower.SAMPLES} samples, seed {follower.SEED}")
    print(f"{'T/degC':>6} {'VCL':<4} {'mean/mV':>8} {'sigma/mV':>8} {'low/mV':>8} {'high/mV':>8}")
    for (temp, level), entry in spread.items():
        print(f"{temp:>6} {level:<4} {1e3 * entry['mean']:>+8.3f} {1e3 * entry['sigma']:>8.3f} "
              f"{1e3 * entry['low']:>+8.3f} {1e3 * entry['high']:>+8.3f}")


def test_free_vcl_does_not_latch_high(rows):
    for corner, vdd in wellbound.CORNERS.items():
        for temp in wellbound.TEMPS:
            row = rows[(corner, temp, "vm2")]
            print(f"{corner} {temp} degC: free VCL started at VDD settles at "
                  f"{1e3 * row['stall_high']:.1f} mV, well {1e3 * row['well_high']:.1f} mV")
            assert row["stall_high"] < 0.5 * vdd


def test_input_capacitance_is_small(steps):
    for corner, found in steps.items():
        for temp, step in found.items():
            print(f"{corner} {temp} degC: {1e15 * step['capacitance']:+.3f} fF on VCL, a known "
                  f"{1e15 * follower.KNOWN_CAPACITANCE:g} fF reads {1e15 * step['known_capacitance']:+.3f} fF")
            assert step["known_capacitance"] == pytest.approx(follower.KNOWN_CAPACITANCE, rel=KNOWN_AGREEMENT)
            assert abs(step["capacitance"]) < CAPACITANCE_LIMIT


@pytest.mark.xfail(strict=True, reason="after a 1 us precharge and under DUT 1's slope the well lags VCL by "
                   "up to 3.3 mV at VM1 and VM2, against 2 mV")
def test_settles_and_tracks_within_the_target(steps):
    for corner, found in steps.items():
        for temp, step in found.items():
            print(f"{corner} {temp} degC: VCL reaches VM1 {step['settle']:.3g} s after the precharge, "
                  f"well {1e3 * step['offset_vm1']:+.3f} mV off there and {1e3 * step['offset_vm2']:+.3f} mV "
                  f"at VM2")
    worst = max(max(abs(step["offset_vm1"]), abs(step["offset_vm2"]))
                for found in steps.values() for step in found.values())
    assert worst < TARGET


def test_worst_offset_over_the_window(rows):
    worst = max(abs(row["offset"]) for key, row in rows.items() if key[1] == 100)
    print(f"worst offset at 100 degC without mismatch {1e3 * worst:.3f} mV, target {1e3 * TARGET:g} mV")
    assert worst < TARGET


def test_offset_with_mismatch_fits_the_off_branch_row(rows, spread):
    found = three_sigma_offset(rows, spread)
    print(f"three sigma at tt_mm plus the offset at ff and 100 degC: {1e3 * found:.3f} mV, "
          f"budget {1e3 * ROW_OFFSET:g} mV")
    assert found < ROW_OFFSET


@pytest.mark.xfail(strict=True, reason="the input pair and mirror give about 1.9 mV of offset sigma at "
                   "tt_mm, against 0.67 mV for 2 mV at three sigma")
def test_offset_with_mismatch_meets_the_target(spread):
    worst = max(max(abs(entry["low"]), abs(entry["high"])) for entry in spread.values())
    sigma = max(entry["sigma"] for entry in spread.values())
    print(f"tt_mm: worst sample offset {1e3 * worst:.3f} mV, largest sigma {1e3 * sigma:.3f} mV, "
          f"target {1e3 * TARGET:g} mV at three sigma")
    assert 3 * sigma < TARGET


def test_off_branch_share_at_three_sigma(loaded, rank, rows, spread):
    offset = three_sigma_offset(rows, spread)
    shares = well.ideal_shares(loaded, rank["weak"], (-offset, offset), RUNS, "well_share_ff")
    for (level, well_offset), share in shares.items():
        print(f"ff 100 degC {level}: well at VCL {1e3 * well_offset:+.2f} mV, off-branch share {share:.3f} %")
    assert max(shares.values()) < ROW_LIMIT


def test_path_share_matches_the_leakage_bench(loaded, rank, tmp_path):
    deck, keys, terminals, levels, settings = well.ideal_deck(
        loaded, "ff", rank["weak"], (0.0,), (100,), "leafquad")
    results = bench.run("well_share_vss", deck, keys, runs=RUNS)
    path = well.open_branch_share(results, "t100.vm2.vss", terminals)
    measured = leakage.run(leakage.parser().parse_args(
        ["--netlist", str(NETLIST), "--corner", "ff", "--temp", "100", "--vdd", "1.95",
         "--dir", str(tmp_path)]))
    bench_share = next(level.share for level in measured if level.name == "vm2")
    print(f"ff 100 degC VM2, well at VSS: path {path:.3f} %, leakage bench on the core {bench_share:.3f} %")
    assert path == pytest.approx(bench_share, rel=SHARE_AGREEMENT)


def share_results(open_parts, dut):
    values = {"id": 0.0, "vds": 0.1, "ibd": 0.0, "ibs": 0.0, "isub": 0.0, "igidl": 0.0, "igisl": 0.0,
              "igd": 0.0, "igs": 0.0, "igcd": 0.0, "igcs": 0.0}
    results, terminals = {}, []
    for index, (channel, junction) in enumerate(open_parts):
        terminals.append(Terminal(f"sw{index}", "d", "N", "open"))
        for quantity, value in values.items():
            results[f"s.sw{index}.{quantity}"] = value
        results[f"s.sw{index}.id"] = channel
        results[f"s.sw{index}.ibd"] = -junction
    terminals.append(Terminal("dut", "d", "LEAF", "dut"))
    for quantity, value in values.items():
        results[f"s.dut.{quantity}"] = value
    results["s.dut.id"] = dut
    return results, terminals


def test_share_adds_magnitudes_by_hand():
    results, terminals = share_results([(1e-13, 2e-13), (-3e-13, 1e-13)], 1e-11)
    found = well.open_branch_share(results, "s", terminals)
    print(f"0.1 + 0.2 + 0.3 + 0.1 pA over 10 pA: {found:.4f} %")
    assert found == pytest.approx(7.0)


def test_share_without_a_dut_current_fails():
    results, terminals = share_results([(1e-13, 2e-13)], 0.0)
    with pytest.raises(well.PathError):
        well.open_branch_share(results, "s", terminals)


def test_share_with_a_missing_result_fails():
    results, terminals = share_results([(1e-13, 2e-13)], 1e-11)
    del results["s.sw0.ibd"]
    with pytest.raises(KeyError):
        well.open_branch_share(results, "s", terminals)


def test_unknown_corner_has_no_diode_multipliers(loaded):
    with pytest.raises(follower.FollowerError) as error:
        follower.model_lines(loaded["design"]["kit"], "nocorner")
    print(f"refused: {error.value}")


def test_diode_multipliers_are_read_from_the_kit(loaded):
    found = kitlib.diode_multipliers(loaded["design"]["kit"], "tt")
    print(f"tt multipliers: {found}")
    assert set(found) == set(kitlib.DIODE_MULTIPLIERS)
    assert all(0.5 < value < 1.5 for value in found.values())


def test_garbled_result_fails(tmp_path):
    deck = ("* garbled\n.options gmin=1e-18\nV1 A 0 1\nR1 A 0 1k\n.control\nset num_threads=1\nop\n"
            "echo \"RESULT t100.vm2.sample0.offset 1 2\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError) as error:
        bench.run("garbled", deck, ["t100.vm2.sample0.offset"], runs=tmp_path)
    print(f"garbled line refused: {error.value}")
