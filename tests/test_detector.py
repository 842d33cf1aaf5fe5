# Threshold detectors X1 and X2

from pathlib import Path

import pytest

from bowtreesizer import bench, design, detector

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "bench_runs" / "pytest_detector"
SAMPLES = 10
SEED = 7301
VDD = detector.NOMINAL["vdd"]


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.fixture(scope="module")
def threshold(loaded):
    print("\nDC sweep of the latch X2 at ff, 27 degC and 1.8 V")
    rows = detector.run_dc(loaded, "ff", runs=RUNS, structures=["latch"], temps=(27,), vdds=(VDD,),
                           names=["x2"])
    return rows[("ff", 27, VDD, "latch_x2")]


@pytest.fixture(scope="module")
def edges(loaded, threshold):
    ranks = detector.rank_shifts(ROOT / detector.RANKS)
    slope = detector.dut_current("ff", ranks["n"]["shift"]) / detector.VCL_LOAD
    print(f"ramp of the latch X2 at ff through VM2 = {1e3 * threshold['vm']:.1f} mV at {slope:.4g} V/s")
    return detector.run_edges(loaded, "latch", "ff", {"x2": threshold["vm"]}, slope, runs=RUNS)


def test_latch_edges_are_in_order_and_fast(edges):
    entry = edges["x2"]
    rise, fall = entry["rise"], entry["fall"]
    print(f"latch X2 at ff: rise {1e9 * rise['time']:.3g} ns, fall {1e9 * fall['time']:.3g} ns, "
          f"delay {1e6 * (entry['t50'] - entry['cross']):.3g} us")
    assert entry["cross"] < entry["t50"] < rise["stop"] < fall["start"]
    assert detector.edge_verdict(rise["time"]) and detector.edge_verdict(fall["time"])


def test_rising_edge_charge_by_hand(edges):
    # Check the crowbar figure. Over the rising edge the detector's VDD charge
    # less its VSS charge is what OUT took, 12 fF at VDD and the receiving gate,
    # less the few femtocoulombs that NB and Y return to VSS as they fall.
    entry = edges["x2"]
    delivered = entry["supply_rise"] - entry["crowbar_rise"]
    hand = 12e-15 * VDD
    print(f"rising edge: VDD charge {1e15 * entry['supply_rise']:.2f} fC, crowbar "
          f"{1e15 * entry['crowbar_rise']:.2f} fC, delivered {1e15 * delivered:.2f} fC against "
          f"{1e15 * hand:.2f} fC on the 12 fF load")
    assert 0 < entry["crowbar_rise"] < entry["supply_rise"]
    assert 0.5 * hand < delivered < 1.3 * hand


def test_edge_limit_on_the_reader():
    for seconds, verdict in ((0.999e-6, True), (1.001e-6, False), (None, False)):
        print(f"edge {seconds} s: {'pass' if detector.edge_verdict(seconds) else 'fail'}")
        assert detector.edge_verdict(seconds) is verdict


def test_edge_time_of_a_ramp():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    rising = detector.edge_time(times, [0.0, 0.0, 1.8, 1.8], 1.8, "rise")
    falling = detector.edge_time(times, [1.8, 1.8, 0.0, 0.0], 1.8, "fall")
    print(f"ramp of 1.8 V in 1 us: rise {rising['time']:.4g} s, fall {falling['time']:.4g} s")
    assert rising["time"] == pytest.approx(0.8e-6)
    assert falling["time"] == pytest.approx(0.8e-6)
    assert detector.edge_time(times, [1.8, 1.8, 0.0, 0.0], 1.8, "rise") is None
    assert detector.edge_time(times, [0.0, 0.0, 1.8, 1.8], 1.8, "rise", before=1.5e-6) is None


def test_worst_and_least_in_both_orders():
    for values in ([1e-7, 3e-7], [3e-7, 1e-7]):
        print(f"worst of {values}: {detector.worst(values)}")
        assert detector.worst(values) == 3e-7
    assert detector.worst([1e-7, None]) is None
    low, high = detector.WINDOW
    for levels in ([0.30, 0.60], [0.60, 0.30]):
        margin = detector.least_margin(levels, low, high)
        print(f"least margin of {levels} in {low} to {high} V: {margin:.3f} V")
        assert margin == pytest.approx(0.161)


def test_open_loop_latch_drops_the_feedback(loaded):
    closed = detector.structure_lines(loaded, "latch", "x1")
    opened = detector.structure_lines(loaded, "latch", "x1", loop=False)
    dropped = sorted(text.split()[0] for text in set(closed) - set(opened))
    print(f"open loop drops {dropped}")
    assert dropped == ["XEN0", "XEN1", "XFB"]


def test_mismatch_sample_count(loaded):
    spread = detector.run_mismatch(loaded, "latch", "x2", runs=RUNS, samples=SAMPLES, seed=SEED, step=0.004)
    print(f"open-loop latch X2 at tt_mm, {SAMPLES} samples, seed {SEED}: mean {1e3 * spread['mean']:.1f} mV, "
          f"sigma {1e3 * spread['sigma']:.2f} mV")
    assert spread["samples"] == SAMPLES
    assert 0 < spread["sigma"] < 0.1


def test_a_sample_that_never_switches_fails():
    with pytest.raises(detector.DetectorError) as error:
        detector.mismatch_summary([0.3, None, 0.31])
    print(f"refused: {error.value}")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text("time v(a)\n0 1\n1e-9 1.2\n2e-9 x\n")
    with pytest.raises(detector.DetectorError) as error:
        detector.read_table(path, 2, "garbled")
    print(f"refused: {error.value}")
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(detector.DetectorError) as error:
        detector.read_table(path, 2, "cut")
    print(f"refused: {error.value}")
    with pytest.raises(detector.DetectorError) as error:
        detector.read_table(tmp_path / "missing.txt", 2, "missing")
    print(f"refused: {error.value}")


def test_garbled_result_line_fails(tmp_path):
    deck = ("* garbled\n.options gmin=1e-18\nV1 A 0 1\nR1 A 0 1k\n.control\nset num_threads=1\nop\n"
            "echo \"RESULT t27_v1p8.fall.points 1 2\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError) as error:
        bench.run("garbled", deck, ["t27_v1p8.fall.points"], runs=tmp_path)
    print(f"refused: {error.value}")

