# Conversion bench

import copy
import subprocess
import sys
from pathlib import Path

import pytest

from bowtreesizer import bench, conversion, core, design, netlist

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


def results(t1=0.01, t2=0.02, **changes):
    """Results of one deck whose OUT1 and OUT2 fell at the precharge and rose at t1 and t2."""
    values = {"top": 1.2, "reset1": 2e-7, "reset2": 5e-8, "out1_fall": 1e-9, "out2_fall": 1e-9,
              "vcl1": 0.6, "vcl2": 0.3, "charge_cycle": -1e-12}
    if t1 is not None:
        values["t1"] = t1
    if t2 is not None:
        values["t2"] = t2
    values.update(changes)
    return values


def cycle(kind, count, charge=1e-12, span=0.03):
    return conversion.Cycle(kind, 0, 0.0, count, 1.2, count, span, charge, {}, 1.0, False)


def test_cycle_counts_from_out1_to_out2():
    found = conversion.cycle_from("dut1", 0, results(), VDD, None)
    print(f"count {found.count:g} s, cycle {found.cycle:.6g} s, charge {found.charge:g} C")
    assert found.count == pytest.approx(0.01)
    assert found.cycle == pytest.approx(0.02 + conversion.GUARD - conversion.PRE_RISE)
    assert found.charge == pytest.approx(1e-12)


@pytest.mark.parametrize("t1, t2", [(0.02, 0.01), (0.02, 0.02), (None, 0.02)])
def test_out2_before_out1_gives_no_count(t1, t2):
    print(f"OUT1 at {t1}, OUT2 at {t2}")
    found = conversion.cycle_from("dut1", 0, results(t1, t2), VDD, None)
    assert found.count is None


@pytest.mark.parametrize("t1, t2, levels, expected", [
    (0.01, 0.01, (0.6, 0.3), True),
    (0.01, 0.01 + 0.9e-9, (0.6, 0.3), True),
    (0.01, 0.01 + 1.1e-9, (0.6, 0.3), False),
    (0.01 + 0.5e-9, 0.01, (0.6, 0.3), True),
    (0.02, 0.01, (0.6, 0.3), True),
    (None, 0.01, (0.6, 0.3), True),
    (0.01, None, (0.6, 0.3), False),
    (0.01, 0.02, (0.38, 0.40), True),
    (0.01, 0.02, (0.40, 0.38), False),
])
def test_misordered_edges_ask_for_a_repeat(t1, t2, levels, expected):
    print(f"OUT1 at {t1} s and {levels[0]} V, OUT2 at {t2} s and {levels[1]} V: repeat {expected}")
    assert conversion.misordered(results(t1, t2, vcl1=levels[0], vcl2=levels[1])) is expected


CLEAR = {"x2_stage_peak": 1e-4, "x2_y_least": 1.79}


@pytest.mark.parametrize("changes, expected", [
    ({}, False),
    ({"x2_stage_peak": 0.1 * VDD - 1e-4}, False),
    ({"x2_stage_peak": 0.1 * VDD + 1e-4}, True),
    ({"x2_y_least": 0.9 * VDD + 1e-4}, False),
    ({"x2_y_least": 0.9 * VDD - 1e-4}, True),
    ({"x2_stage_peak": 0.27, "x2_y_least": 0.34}, True),
])
def test_half_set_x2_asks_for_a_repeat(changes, expected):
    values = results(**(CLEAR | changes))
    print(f"STAGE up to {values['x2_stage_peak']:.4g} V, Y down to {values['x2_y_least']:.4g} V "
          f"at {VDD} V: repeat {expected}")
    assert conversion.jumped(values, VDD) is expected


@pytest.mark.parametrize("values", [results(t2=None), results(t1=None), results(t1=0.02, t2=0.01)])
def test_latch_check_waits_for_an_ordered_count(values):
    assert conversion.jumped(values, VDD) is False


@pytest.mark.parametrize("values", [results(), results(t2=None, timeout_at=0.5),
                                    results(x2_stage_peak=1e-4)])
def test_finished_count_without_the_latch_figures_fails(values):
    with pytest.raises(conversion.ConversionError, match="for a finished count"):
        conversion.jumped(values, VDD)


def run_deck_with(monkeypatch, runs, tmp_path):
    """run_deck over canned results, one per setting, and the log that it wrote."""
    queue = list(runs)
    lines = []
    monkeypatch.setattr(conversion, "render", lambda *args: ("* deck", []))
    monkeypatch.setattr(conversion.bench, "run", lambda *args, **kwargs: queue.pop(0))
    monkeypatch.setattr(conversion, "log", lines.append)
    arguments = (None, None, "dut2", 255, [], [], {}, "ff", VDD, 0.0, None, tmp_path, 0.1, None)
    return conversion.run_deck(*arguments), lines, queue


def test_half_set_run_is_repeated_with_more_points(monkeypatch, tmp_path):
    half_set = results(**(CLEAR | {"x2_stage_peak": 0.27, "x2_y_least": 0.34}))
    clear = results(t2=0.03, **CLEAR)
    found, lines, left = run_deck_with(monkeypatch, [half_set, clear], tmp_path)
    print("\n".join(lines))
    assert found["t2"] == 0.03
    assert not left
    assert "X2 left its cleared state" in lines[0] and "10 times the points" in lines[0]


def test_half_set_under_every_setting_gives_no_count(monkeypatch, tmp_path):
    half_set = results(t2=None, timeout_at=0.5, charge_timeout=-3e-12,
                       **(CLEAR | {"x2_y_least": 0.34}))
    found, lines, _ = run_deck_with(monkeypatch, [half_set] * len(conversion.SETTINGS), tmp_path)
    print("\n".join(lines))
    assert "under every setting" in lines[-1]
    assert conversion.cycle_from("reference", 256, found, VDD, 0.49).count is None


def test_latch_nodes_of_the_detector_on_out2():
    devices, _ = core.kit_devices((ROOT / "build" / "netlist" / "tsense256.spice").read_text())
    nodes = conversion.detector_nodes(devices)
    print(f"X2 latch nodes {nodes}")
    assert nodes == {"stage": "xcore.xdet2.stage", "y": "xcore.xdet2.y"}


@pytest.mark.parametrize("drop, message", [("OUT2", "found none"), ("/XDET2/Y", "has no node Y")])
def test_latch_nodes_missing_fail(drop, message):
    devices, _ = core.kit_devices((ROOT / "build" / "netlist" / "tsense256.spice").read_text())
    renamed = [device._replace(**{terminal: "ELSEWHERE" for terminal in ("drain", "gate", "source")
                                  if getattr(device, terminal) == drop}) for device in devices]
    with pytest.raises(conversion.ConversionError, match=message):
        conversion.detector_nodes(renamed)


def test_reference_inside_its_time_out_runs_to_out2():
    values = results(t1=0.01, t2=0.4, timeout_at=0.5, charge_timeout=-3e-12)
    found = conversion.cycle_from("reference", 256, values, VDD, 0.49)
    print(f"count {found.count:g} s against a time-out of 0.49 s: timed out {found.timed_out}")
    assert not found.timed_out
    assert found.count == pytest.approx(0.39)


def run_kind_with(monkeypatch, runs, timeout):
    """run_kind over canned deck results, and the stop time of each run."""
    queue, stops = list(runs), []

    def run_deck(*args, **kwargs):
        stops.append(args[12])
        return queue.pop(0)
    monkeypatch.setattr(conversion, "run_deck", run_deck)
    monkeypatch.setattr(conversion, "log", lambda text: print(text, flush=True))
    setup = {"conversion": {"precharge_time": 1e-6}}
    found = conversion.run_kind(None, setup, "reference", 256, [], [], {}, "ff", VDD, 100.0, None,
                                None, timeout)
    return found, stops


def test_stalled_reference_runs_on_to_its_time_out(monkeypatch):
    stalled = results(t1=None, t2=None, peak=1.2, vcl_end=1.25)
    timed_out = results(t1=None, t2=None, peak=1.2, vcl_end=1.3, timeout_at=0.05 + 1.01e-6,
                        charge_timeout=-5e-12)
    found, stops = run_kind_with(monkeypatch, [stalled, stalled, timed_out], 0.05)
    deadline = 0.05 + conversion.PRE_RISE + 1e-6
    print(f"stops {stops}, deadline {deadline:g} s, timed out {found.timed_out}")
    assert stops == [pytest.approx(1e-3), pytest.approx(1e-2), pytest.approx(deadline * conversion.COVER)]
    assert found.timed_out and found.count == float("inf")


def test_stalled_reference_under_a_long_time_out_gets_the_late_runs(monkeypatch):
    stalled = results(t1=None, t2=None, peak=1.2, vcl_end=1.25)
    timed_out = results(t1=None, t2=None, peak=1.2, vcl_end=1.3, timeout_at=3000.0, charge_timeout=-5e-9)
    runs = conversion.ATTEMPTS + conversion.LATE_ATTEMPTS
    found, stops = run_kind_with(monkeypatch, [stalled] * (runs - 1) + [timed_out], 3000.0)
    print(f"{len(stops)} runs, stops {stops}")
    assert len(stops) == runs
    assert stops[-1] == pytest.approx((3000.0 + conversion.PRE_RISE + 1e-6) * conversion.COVER)
    assert found.timed_out


def test_run_under_a_time_out_never_stops_far_past_it(monkeypatch):
    falling = results(t1=None, t2=None, peak=1.2, vcl_end=1.1999)
    timed_out = results(t1=None, t2=None, peak=1.2, vcl_end=1.19, timeout_at=0.002 + 1.01e-6,
                        charge_timeout=-5e-12)
    found, stops = run_kind_with(monkeypatch, [falling, timed_out], 0.002)
    print(f"stops {stops}")
    assert stops[1] == pytest.approx((0.002 + conversion.PRE_RISE + 1e-6) * conversion.COVER)
    assert found.timed_out


@pytest.mark.parametrize("reset1, reset2", [(-1, 5e-8), (2e-7, -1)])
def test_output_not_yet_reset_asks_for_a_longer_run(reset1, reset2):
    print(f"OUT1 low at {reset1}, OUT2 low at {reset2}")
    assert conversion.cycle_from("dut1", 0, results(reset1=reset1, reset2=reset2), VDD, None) is None


def test_out2_not_yet_risen_asks_for_a_longer_run():
    assert conversion.cycle_from("dut1", 0, results(t2=None), VDD, None) is None


@pytest.mark.parametrize("t1, t2", [(0.01, None), (0.01, 0.6), (None, None)])
def test_reference_stops_at_its_time_out(t1, t2):
    values = results(t1=t1, t2=t2, timeout_at=0.5, charge_timeout=-3e-12)
    found = conversion.cycle_from("reference", 256, values, VDD, 0.49)
    print(f"OUT1 at {t1}, OUT2 at {t2}: timed out {found.timed_out}, count {found.count} s, "
          f"cycle {found.cycle:.6g} s")
    assert found.timed_out
    assert found.count == float("inf")
    assert found.cycle == pytest.approx(0.5 - conversion.PRE_RISE)
    assert found.charge == pytest.approx(3e-12)


@pytest.mark.parametrize("first, second", [(2e-7, 5e-8), (5e-8, 2e-7)])
def test_reset_is_the_later_output(first, second):
    found = conversion.cycle_from("dut1", 0, results(reset1=first, reset2=second), VDD, None)
    print(f"OUT1 low at {first:g} s, OUT2 low at {second:g} s: reset {found.edges['reset']:g} s")
    assert found.edges["reset"] == pytest.approx(2e-7 - conversion.PRE_RISE)


def test_reading_sums_the_kinds_times_k():
    cycles = {"dut1": cycle("dut1", 0.01, 1e-12, 0.02), "dut2": cycle("dut2", 0.1, 2e-12, 0.2),
              "reference": cycle("reference", 1.0, 4e-12, 2.0)}
    energy, time, references = conversion.reading(cycles, 0.5e-12, VDD, 16, 16)
    hand_energy = 16 * VDD * (7e-12 + 3 * 0.5e-12) * 1e9
    print(f"d0 / d2 = 10: {references} reference discharges, energy {energy:.6g} nJ against "
          f"{hand_energy:.6g}, time {time:.6g} ms")
    assert references == 16
    assert energy == pytest.approx(hand_energy)
    assert time == pytest.approx(16 * 2.22 * 1e3)


@pytest.mark.parametrize("count, timed_out, expected", [
    (1.59, False, 16), (1.6, False, 1), (1.61, False, 1), (float("inf"), True, 1)])
def test_reading_takes_one_reference_discharge_past_the_ratio(count, timed_out, expected):
    cycles = {"dut1": cycle("dut1", 0.01, 1e-12, 0.02), "dut2": cycle("dut2", 0.1, 2e-12, 0.2),
              "reference": cycle("reference", count, 4e-12, 2.0)._replace(timed_out=timed_out)}
    energy, time, references = conversion.reading(cycles, 0.5e-12, VDD, 16, 16)
    hand_energy = VDD * (16 * (3e-12 + 2 * 0.5e-12) + expected * (4e-12 + 0.5e-12)) * 1e9
    print(f"d0 {count} s against 16 x 0.1 s, timed out {timed_out}: {references} reference discharges, "
          f"{energy:.6g} nJ against {hand_energy:.6g}")
    assert references == expected
    assert energy == pytest.approx(hand_energy)
    assert time == pytest.approx((16 * 0.22 + expected * 2.0) * 1e3)


@pytest.mark.parametrize("bad", ["dut1", "dut2", "reference"])
def test_reading_without_a_count_is_out_of_range(bad):
    cycles = {kind: cycle(kind, 0.01) for kind in ("dut1", "dut2", "reference")}
    cycles[bad] = cycles[bad]._replace(count=None)
    energy, time, references = conversion.reading(cycles, 0.0, VDD, 16, 16)
    print(f"{bad} without a count: energy {energy:g} nJ, time {time:g} ms")
    assert energy == time == conversion.OUT_OF_RANGE
    assert references is None
    assert energy > 20 and time > 100


@pytest.mark.parametrize("top, end, expected", [
    (1.2, 1.1, 1.5 * 1e-3 * (1.2 - 0.25) / 0.1),
    (1.2, 1.2, 1e-3 * conversion.STALLED_GROWTH),
    (1.2, 1.21, 1e-3 * conversion.STALLED_GROWTH),
    (1.2, 0.26, 2e-3),
    (1.2, 1.19999, 1e-3 * conversion.GROWTH),
])
def test_next_stop_follows_the_slope_within_its_bounds(top, end, expected):
    found = conversion.next_stop(1e-3, top, end, 0.25)
    print(f"VCL {top} V to {end} V in 1 ms: next run {found:.6g} s")
    assert found == pytest.approx(expected)


def test_hold_level_sits_below_the_window(loaded):
    level = conversion.HOLD_LEVEL
    print(f"VCL held at {level} V before the precharge")
    assert level < loaded["window"]["vm2"]


def test_duts_sit_in_different_level_one_subtrees(loaded):
    indices = conversion.kinds(loaded)
    print(f"DUT 1 {indices['dut1']}, DUT 2 {indices['dut2']}, reference {indices['reference']}")
    assert indices["dut1"] // 64 != indices["dut2"] // 64
    assert indices["reference"] == 256


def run_command(*words):
    return subprocess.run([sys.executable, "-m", "bowtreesizer.conversion", *words], cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    done = run_command("--netlist", str(tmp_path / "nowhere.spice"), "--corner", "tt",
                       "--temp", "27", "--vdd", "1.8", "--dir", str(tmp_path))
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "does not exist" in done.stderr


def test_netlist_without_the_core_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no core here\n.subckt other A B\n.ends other\n")
    done = run_command("--netlist", str(garbled), "--corner", "tt", "--temp", "27", "--vdd", "1.8",
                       "--dir", str(tmp_path))
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "no subcircuit tsense256" in done.stderr


def test_garbled_result_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.parse("RESULT top nan-ish\n", ["top"], "conversion")


@pytest.fixture(scope="module")
def dut1_at_tt(loaded, tmp_path_factory):
    """One simulated cycle of DUT 1 at tt, 27 degC and 1.8 V, and its hand figures."""
    netlist_path = ROOT / "build" / "netlist" / "tsense256.spice"
    devices, ports = core.kit_devices(netlist_path.read_text())
    shape = loaded["design"]
    first = conversion.sensing_device(devices, core.asserted_selects(0, shape["arity"], shape["levels"]))
    shifts = conversion.rank_shifts(ROOT / "data" / "ranks" / "tsense256.json", first)
    runs = tmp_path_factory.mktemp("conversion")
    args = type("Arguments", (), {"netlist_path": netlist_path, "cell": conversion.CELL, "max_step": None})()
    print("running one cycle of DUT 1 at tt, 27 degC and 1.8 V", flush=True)
    found = conversion.run_kind(args, loaded, "dut1", 0, devices, ports, shifts, "tt", VDD, 27.0,
                                None, runs / "dut1")
    print("running the hand-check deck", flush=True)
    hand = conversion.hand_check(loaded, netlist_path, "dut1", found, "tt", VDD, 27.0, shifts,
                                 runs / "hand")
    return found, hand


def test_crossing_ff_1v4_0c_keeps_x2_clear(loaded, tmp_path, monkeypatch):
    """The reference at ff, 0 degC and 1.4 V, the crossing where X2 once stayed half set.

    With the models of the corner alone and no header, the reference's run to 86.4 s took
    one 21.6 ms step across X1's snap and left X2 half set for 23 s, which drew 167 nC in
    place of 6.7 nC. That run counted its time-out from OUT1. The case runs without a
    time-out, so that the reference runs on to its OUT2 through the same runs. The core
    keeps the design of that run, without C_L.
    """
    without = copy.deepcopy(loaded)
    without["conversion"]["load_capacitance"] = 0.0
    netlist.write_netlists(without, tmp_path)
    netlist_path = tmp_path / "tsense256.spice"
    devices, ports = core.kit_devices(netlist_path.read_text())
    shifts = {"m": 3, "n": 230, "sigma": 0.0}
    lines = []
    monkeypatch.setattr(conversion, "log", lambda text: (lines.append(text), print(text, flush=True)))
    args = type("Arguments", (), {"netlist_path": netlist_path, "cell": conversion.CELL, "max_step": None})()
    print("running the reference at ff, 0 degC and 1.4 V", flush=True)
    found = conversion.run_kind(args, without, "reference", 256, devices, ports, shifts, "ff", 1.4, 0.0,
                                None, tmp_path / "runs")
    print(f"reference: count {found.count} s, charge {found.charge * 1e9:.4g} nC, "
          f"timed out {found.timed_out}", flush=True)
    assert any("X2 left its cleared state" in line for line in lines)
    assert found.count is not None
    assert found.charge < 20e-9


def test_charged_reference_ends_at_the_time_out_from_pre(loaded, tmp_path):
    """A reference whose path draws a negative current never reaches VM1 and stops at its time-out."""
    netlist.write_netlists(loaded, tmp_path)
    netlist_path = tmp_path / "tsense256.spice"
    source = (ROOT / "tests" / "cases" / "reference_charging_source.spice").read_text()
    text = netlist_path.read_text().replace(".ends tsense_refquad", source + ".ends tsense_refquad", 1)
    assert "ICHARGE" in text
    netlist_path.write_text(text)
    devices, ports = core.kit_devices(text)
    shifts = {"m": 3, "n": 230, "sigma": 0.0}
    args = type("Arguments", (), {"netlist_path": netlist_path, "cell": conversion.CELL, "max_step": None})()
    timeout = 0.005
    print(f"running the charged reference at ff, 100 degC and 1.8 V under a time-out of {timeout} s",
          flush=True)
    found = conversion.run_kind(args, loaded, "reference", 256, devices, ports, shifts, "ff", VDD, 100.0,
                                None, tmp_path / "runs", timeout=timeout)
    deadline = conversion.PRE_RISE + loaded["conversion"]["precharge_time"] + timeout
    print(f"reference: OUT1 at {found.t1}, timed out {found.timed_out}, cycle {found.cycle:.6g} s, "
          f"last stop {found.stop:.6g} s, charge {found.charge * 1e15:.4g} fC", flush=True)
    assert found.t1 is None
    assert found.timed_out
    assert found.cycle == pytest.approx(deadline - conversion.PRE_RISE, rel=1e-6)
    assert deadline < found.stop <= deadline * conversion.COVER * (1 + 1e-9)
    assert found.charge > 0


def test_discharge_time_against_c_v_over_i(dut1_at_tt):
    found, hand = dut1_at_tt
    print(f"C_eff {hand['capacitance'] * 1e15:.3f} fF from the ramp, VCL from {found.top:.4f} V to "
          f"{found.edges['vcl2']:.4f} V: integral of C_eff dV / I {hand['time'] * 1e3:.4f} ms, "
          f"simulated {hand['simulated_time'] * 1e3:.4f} ms")
    assert hand["time"] == pytest.approx(hand["simulated_time"], rel=0.2)


def test_cycle_energy_against_c_v_squared_and_bias(dut1_at_tt):
    found, hand = dut1_at_tt
    print(f"precharge {hand['precharge'] * 1e15:.4g} fC, OUT loads {hand['loads'] * 1e15:.4g} fC, "
          f"bias and crowbar {hand['bias'] * 1e15:.4g} fC: hand {hand['charge'] * 1e15:.4g} fC, "
          f"simulated {hand['simulated_charge'] * 1e15:.4g} fC, at {VDD} V")
    assert hand["charge"] == pytest.approx(hand["simulated_charge"], rel=0.2)


def test_hand_charge_parts(dut1_at_tt):
    _, hand = dut1_at_tt
    loads = (10e-15 + 12e-15) * VDD
    print(f"OUT loads {hand['loads'] * 1e15:.4g} fC against 22 fF times {VDD} V, {loads * 1e15:.4g} fC")
    assert hand["loads"] == pytest.approx(loads, rel=1e-9)
    assert hand["charge"] == pytest.approx(hand["precharge"] + hand["loads"] + hand["bias"], rel=1e-9)


def test_sweep_reader_takes_level_and_both_currents(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text(" 1.2 1e-12 1.2 2e-12\n 1.1 9e-13 1.1 3e-12\n")
    levels, current, supply = conversion.read_sweep(path, 2)
    print(f"levels {levels}, discharge {current}, supply {supply}")
    assert levels == [1.2, 1.1] and current == [1e-12, 9e-13] and supply == [2e-12, 3e-12]


@pytest.mark.parametrize("text, points, message", [
    (" 1.2 1e-12 1.2 2e-12\n", 2, "1 points"),
    (" 1.2 1e-12 1.2\n", 1, "4 columns"),
    (" 1.2 x 1.2 2e-12\n", 1, "garbled"),
])
def test_cut_or_garbled_sweep_fails(tmp_path, text, points, message):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(conversion.ConversionError, match=message):
        conversion.read_sweep(path, points)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(conversion.ConversionError, match="missing"):
        conversion.read_sweep(tmp_path / "currents.txt", 1)


def test_constant_current_takes_charge_over_current():
    time = conversion.integrate_time([1e-15, 2e-15], [1e-15, 1e-15, 1e-15])
    print(f"3 fC at 1 fA: {time:.6g} s")
    assert time == pytest.approx(3.0)


def test_trapezoid_meets_the_exponential_hand_figure():
    capacitance, low, high, bottom, top = 7e-15, 0.3, 0.757, 0.93e-15, 1.7e-15
    levels = [low + (high - low) * index / 64 for index in range(65)]
    currents = [bottom * (top / bottom) ** ((level - low) / (high - low)) for level in levels]
    charges = [capacitance * (b - a) for a, b in zip(levels, levels[1:])]
    time = conversion.integrate_time(charges, currents)
    hand = conversion.exponential_time(capacitance, low, high, bottom, top)
    print(f"64 segments {time:.6g} s, closed form {hand:.6g} s")
    assert time == pytest.approx(hand, rel=1e-3)
    assert capacitance * (high - low) / top < time < capacitance * (high - low) / bottom


def test_equal_end_currents_give_charge_over_current():
    assert conversion.exponential_time(7e-15, 0.3, 0.8, 1e-15, 1e-15) == pytest.approx(3.5)


@pytest.mark.parametrize("currents", [[1e-15, 2e-15, 4e-15], [4e-15, 2e-15, 1e-15]])
def test_floor_takes_the_largest_current_in_either_order(currents):
    floor = conversion.floor_time([1e-15, 1e-15], currents)
    print(f"currents {currents}: floor {floor:.4g} s")
    assert floor == pytest.approx(0.5)


@pytest.mark.parametrize("charges, currents, message", [
    ([1e-15], [1e-15], "need 2 currents"),
    ([], [1e-15], "need 1 currents"),
    ([1e-15], [1e-15, 0.0], "not positive"),
    ([1e-15], [1e-15, -1e-15], "not positive"),
    ([1e-15], [1e-15, float("nan")], "not positive"),
    ([-1e-15], [1e-15, 1e-15], "not positive"),
])
def test_short_or_garbled_swing_fails(charges, currents, message):
    with pytest.raises(conversion.ConversionError, match=message):
        conversion.integrate_time(charges, currents)
    with pytest.raises(conversion.ConversionError, match=message):
        conversion.floor_time(charges, currents)


@pytest.mark.parametrize("values", [(7e-15, 0.3, 0.757, 0.0, 1e-15), (7e-15, 0.757, 0.3, 1e-15, 2e-15),
                                    (0.0, 0.3, 0.757, 1e-15, 2e-15)])
def test_hand_figure_refuses_a_bad_swing(values):
    with pytest.raises(conversion.ConversionError):
        conversion.exponential_time(*values)


def test_bound_without_a_rank_record_fails(loaded, tmp_path):
    record = tmp_path / "ranks.json"
    record.write_text('{"m": 3}')
    with pytest.raises(conversion.ConversionError, match="no usable rank record"):
        conversion.time_bound(loaded, record, "ss", 0.0, 0.3, 0.757, runs=tmp_path)


def test_bound_at_ss_against_the_hand_figure(loaded, tmp_path):
    print("bounding one reading at ss, 0 degC, from 0.757 V to VM2 on 5 levels", flush=True)
    vm2 = loaded["window"]["vm2"]
    bound = conversion.time_bound(loaded, ROOT / "data" / "ranks" / "tsense256.json", "ss", 0.0, vm2,
                                  0.757, runs=tmp_path, points=5)
    currents = bound["currents"]["dut2"]
    hand = conversion.exponential_time(bound["capacitance"], vm2, 0.757, currents[0], currents[-1])
    print(f"DUT 2: {currents[0] * 1e15:.4g} fA at VM2, {currents[-1] * 1e15:.4g} fA at the top, "
          f"C {bound['capacitance'] * 1e15:.4g} fF: {bound['times']['dut2']:.4g} s against the "
          f"hand figure {hand:.4g} s, floor {bound['floors']['dut2']:.4g} s")
    assert currents[-1] > 1.3 * currents[0]
    assert bound["times"]["dut2"] == pytest.approx(hand, rel=0.1)
    assert bound["floors"]["dut2"] < bound["times"]["dut2"] < bound["charge"] / currents[0]
    assert bound["time"] == pytest.approx(sum(bound["times"].values()))


def stand_in(counts, calls):
    """A run_kind that returns the given count for each kind and records what it was asked."""
    def run_kind(args, design, kind, index, *rest):
        timeout = rest[-1] if kind == "reference" else None
        calls.append((kind, timeout))
        count = counts[kind]
        return conversion.Cycle(kind, index, 0.0, count, 0.8, count, count and 2 * count, 1e-13,
                                {}, 1e-3, False)
    return run_kind


def stand_in_arguments(folder):
    """Bench arguments for the core netlist at tt, 27 degC and 1.8 V."""
    return conversion.parser().parse_args(
        ["--netlist", str(ROOT / "build" / "netlist" / "tsense256.spice"), "--corner", "tt",
         "--temp", "27", "--vdd", "1.8", "--dir", str(folder)])


@pytest.mark.parametrize("missing", ["dut1", "dut2"])
def test_reference_is_skipped_when_a_dut_gives_no_count(monkeypatch, tmp_path, missing):
    counts = {"dut1": 0.01, "dut2": 0.05, "reference": 1.0}
    counts[missing] = None
    calls = []
    monkeypatch.setattr(conversion, "run_kind", stand_in(counts, calls))
    monkeypatch.setattr(conversion, "select_charge", lambda *args: 1e-13)
    cycles, select, energy, time, vdd, setup, references = conversion.run(stand_in_arguments(tmp_path))
    print(f"{missing} without a count: runs {calls}, energy {energy:g} nJ, time {time:g} ms")
    assert sorted(kind for kind, _ in calls) == ["dut1", "dut2"]
    assert cycles["reference"].count is None
    assert energy == time == conversion.OUT_OF_RANGE


def test_reference_runs_under_its_time_out_when_both_duts_count(monkeypatch, tmp_path, loaded):
    counts = {"dut1": 0.01, "dut2": 0.05, "reference": 1.0}
    calls = []
    monkeypatch.setattr(conversion, "run_kind", stand_in(counts, calls))
    monkeypatch.setattr(conversion, "select_charge", lambda *args: 1e-13)
    cycles, select, energy, time, vdd, setup, references = conversion.run(stand_in_arguments(tmp_path))
    print(f"runs {calls}, energy {energy:g} nJ, time {time:g} ms")
    whole = 0.05 - conversion.PRE_RISE - loaded["conversion"]["precharge_time"]
    assert calls[-1] == ("reference", pytest.approx(loaded["conversion"]["timeout_multiple"] * whole))
    assert energy < conversion.OUT_OF_RANGE


@pytest.mark.parametrize("d0, d2, expected", [(1.59, 0.1, 16), (1.6, 0.1, 1), (1.61, 0.1, 1),
                                              (0.1, 1.59, 16), (16.0, 1.0, 1)])
def test_reference_rule_just_short_of_and_past_the_ratio(d0, d2, expected):
    found = core.reference_discharges(d0, d2, 16, 16)
    print(f"d0 {d0} s, d2 {d2} s, ratio 16: {found} reference discharges")
    assert found == expected


def test_reference_rule_on_a_time_out_takes_one():
    assert core.reference_discharges(None, 0.1, 16, 16, timed_out=True) == 1


@pytest.mark.parametrize("d0, d2, k, ratio", [
    (None, 0.1, 16, 16), (1.0, None, 16, 16), (0.0, 0.1, 16, 16), (1.0, -0.1, 16, 16),
    ("1.0", 0.1, 16, 16), (float("nan"), 0.1, 16, 16), (1.0, 0.1, 0, 16), (1.0, 0.1, 16, 12),
    (1.0, 0.1, 16, 1), (1.0, 0.1, 16.0, 16)])
def test_reference_rule_refuses_missing_or_garbled_counts(d0, d2, k, ratio):
    print(f"d0 {d0!r}, d2 {d2!r}, K {k!r}, ratio {ratio!r}")
    with pytest.raises(core.CoreError):
        core.reference_discharges(d0, d2, k, ratio)


def test_bound_adds_the_junctions_to_each_dut_channel(loaded, tmp_path, monkeypatch):
    from bowtreesizer import size

    # stand in for the simulations with flat currents on three levels
    levels = [0.3, 0.5, 0.7]
    charges = [2e-15, 3e-15]
    junction, channels = 0.5e-15, [1e-15, 0.25e-15]
    monkeypatch.setattr(size, "terminals", lambda design, k: [{"model": "m", "w": 1, "l": 1, "area": 1,
                                                               "perimeter": 1}])
    monkeypatch.setattr(size, "swing_charges", lambda *args, **kwargs: charges)
    monkeypatch.setattr(size, "simulate", lambda design, rows, levels, temps, corners, runs, workers: {
        (corners[0], level, temps[0], ("m", 1, 1, 1, 1)): junction for level in levels})
    monkeypatch.setattr(conversion, "swing_currents", lambda design, corner, temp, shifts, levels, runs: [
        [channel] * len(levels) for channel in channels])
    bound = conversion.time_bound(loaded, ROOT / "data" / "ranks" / "tsense256.json", "ss", 0.0, 0.3, 0.7,
                                  runs=tmp_path, points=3)
    hand = {"dut1": 5e-15 / 1.5e-15, "dut2": 5e-15 / 0.75e-15, "reference": 5e-15 / 0.5e-15}
    print(f"times {bound['times']} against {hand} by hand")
    assert bound["times"] == pytest.approx(hand, rel=1e-12)
    assert bound["time"] == pytest.approx(sum(hand.values()), rel=1e-12)
