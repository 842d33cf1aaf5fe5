# Trim and supply benches

import json
import math
from collections import namedtuple
from pathlib import Path

import pytest

from bowtreesizer import core, noise, order, supply, trim

ROOT = Path(__file__).resolve().parent.parent
THERMAL = 8.617333e-5
KELVIN = 273.15


def counts_at(temp, delta=0.077, n=1.5, junction=0.1):
    """Discharge times of DUT 1, DUT 2 and the reference for exponential currents, in any unit."""
    kelvin = temp + KELVIN
    first = math.exp(0.05 * (temp - 25))
    second = first * math.exp(-delta / (n * THERMAL * kelvin))
    leak = junction * second * math.exp(0.03 * (temp - 25))
    return 1 / (first + leak), 1 / (second + leak), 1 / leak


# Ratio r

def test_ratio_is_the_current_ratio_by_hand():
    d1, d2, d0 = counts_at(27.0)
    current1, current2 = 1 / d1 - 1 / d0, 1 / d2 - 1 / d0
    print(f"r {core.ratio(d1, d2, d0):.6g} against I2 / I1 = {current2 / current1:.6g}")
    assert core.ratio(d1, d2, d0) == pytest.approx(current2 / current1, rel=1e-12)
    assert core.ratio(d1, d2) == pytest.approx(d1 / d2, rel=1e-12)


def test_ratio_rises_with_temperature():
    values = [core.ratio(*counts_at(temp)) for temp in (0.0, 25.0, 50.0, 75.0, 100.0)]
    print(f"r at 0 to 100 degC: {values}")
    assert all(b > a for a, b in zip(values, values[1:]))


def test_exchanged_counts_change_the_ratio():
    d1, d2, d0 = counts_at(50.0)
    value = core.ratio(d1, d2, d0)
    swapped_duts = core.ratio(d2, d1, d0)
    swapped_reference = core.ratio(d1, d0, d2)
    print(f"r {value:.6g}, with d1 and d2 exchanged {swapped_duts:.6g}, with d0 and d2 exchanged "
          f"{swapped_reference:.6g}")
    assert swapped_duts == pytest.approx(1 / value, rel=1e-12)
    assert abs(swapped_reference / value - 1) > 0.1


# Ends of the interval

def test_ends_keep_the_centre_and_take_the_quantiles():
    record = {"m": 3, "n": 230, "leaves": 256, "sigma": 0.0215}
    ends = trim.pair_ends(record)
    centre = (order.expected_shift(3, 256, 0.0215) + order.expected_shift(230, 256, 0.0215)) / 2
    for end, probability in zip(ends, trim.INTERVAL):
        shifts = end["shifts"]
        print(f"{probability}: Delta-Vth {1e3 * end['delta']:.3f} mV, DUT 1 {1e3 * shifts['dut1']:+.3f} mV, "
              f"DUT 2 {1e3 * shifts['dut2']:+.3f} mV")
        assert shifts["dut2"] - shifts["dut1"] == pytest.approx(end["delta"], rel=1e-12)
        assert (shifts["dut1"] + shifts["dut2"]) / 2 == pytest.approx(centre, rel=1e-12)
        assert end["delta"] == pytest.approx(order.delta_quantile(probability, 3, 230, 256, 0.0215), rel=1e-9)
    assert ends[0]["delta"] < ends[1]["delta"]


def test_committed_interval_at_the_drawn_dut():
    record = json.loads((ROOT / "data" / "ranks" / "tsense256.json").read_text())
    ends = trim.pair_ends({"m": record["m"], "n": record["n"], "leaves": record["leaves"],
                           "sigma": record["sigma_vth"]})
    quantiles = record["delta_vth_quantiles"]
    assert ends[0]["delta"] == pytest.approx(quantiles["0.05"], rel=1e-6)
    assert ends[1]["delta"] == pytest.approx(quantiles["0.95"], rel=1e-6)


def test_smaller_sigma_narrows_delta():
    wide = trim.pair_ends({"m": 3, "n": 230, "leaves": 256, "sigma": 0.0215})
    narrow = trim.pair_ends({"m": 3, "n": 230, "leaves": 256, "sigma": 0.0215 * math.sqrt(0.15 / 0.4)})
    print(f"Delta-Vth {1e3 * wide[1]['delta']:.2f} mV at 0.15 um, {1e3 * narrow[1]['delta']:.2f} mV at 0.4 um")
    assert narrow[1]["delta"] == pytest.approx(wide[1]["delta"] * math.sqrt(0.15 / 0.4), rel=1e-6)


# Trim arithmetic

def ideal_rows(a, temps=(0.0, 25.0, 50.0, 75.0, 100.0), variance=0.0):
    return [{"temp": temp, "ratio": math.exp(-a / (temp + KELVIN)), "variance": variance} for temp in temps]


@pytest.mark.parametrize("a", [531.0, 646.0, 900.0])
def test_residual_of_the_ideal_curve_by_hand(a):
    rows = ideal_rows(a)
    trim.trimmed_errors(rows, 0.0, 100.0)
    low, high = math.exp(-a / KELVIN), math.exp(-a / (100 + KELVIN))
    for row in rows:
        value = math.exp(-a / (row["temp"] + KELVIN))
        hand = 100 * (value - low) / (high - low) - row["temp"]
        print(f"a = {a:g} K, {row['temp']:g} degC: residual {row['residual']:+.4f} against {hand:+.4f} degC")
        assert row["residual"] == pytest.approx(hand, abs=1e-9)
        assert row["error"] == pytest.approx(abs(hand), abs=1e-9)


def test_trimmed_deviation_carries_the_trim_readings_by_hand():
    rows = ideal_rows(646.0)
    for row, sigma in zip(rows, (0.3, 0.35, 0.4, 0.6, 1.0)):
        row["variance"] = sigma ** 2
    slope = trim.trimmed_errors(rows, 0.0, 100.0)
    middle = rows[2]
    sigma = [math.sqrt(row["variance"]) / slope for row in rows]
    hand = math.sqrt(sigma[2] ** 2 + 0.25 * sigma[0] ** 2 + 0.25 * sigma[4] ** 2)
    print(f"50 degC: trimmed {middle['trimmed']:.6g} against {hand:.6g} degC rms by hand, error "
          f"{middle['error']:.6g}")
    assert middle["trimmed"] == pytest.approx(hand, rel=1e-12)
    assert middle["error"] == pytest.approx(abs(middle["residual"]) + 3 * hand, rel=1e-12)


@pytest.mark.parametrize("order_of_rows", [(0, 1), (1, 0)])
def test_worst_takes_the_largest_error_in_either_order(order_of_rows):
    rows = [{"temp": 25.0, "error": 2.0}, {"temp": 75.0, "error": 2.5}]
    picked = trim.worst([rows[index] for index in order_of_rows])
    assert picked["temp"] == 75.0


def test_worst_takes_the_lower_temperature_on_a_tie():
    assert trim.worst([{"temp": 75.0, "error": 2.0}, {"temp": 25.0, "error": 2.0}])["temp"] == 25.0


def test_falling_ratio_fails():
    rows = ideal_rows(646.0)
    for row in rows:
        row["ratio"] = 1 / row["ratio"]
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.trimmed_errors(rows, 0.0, 100.0)


def test_missing_trim_reading_fails():
    with pytest.raises(trim.TrimError, match="no readings at the trim temperatures"):
        trim.trimmed_errors(ideal_rows(646.0, temps=(0.0, 25.0, 50.0)), 0.0, 100.0)


# Noise of a reading

Cycle = namedtuple("Cycle", "kind count edges cycle")


def test_count_variance_is_one_over_the_electrons():
    cycle = Cycle("dut2", 0.01, {"vcl1": 0.55, "vcl2": 0.33}, 0.03)
    electrons = 17e-15 * 0.22 / noise.CHARGE
    found = trim.count_variance(cycle, 17e-15, 1e7)
    print(f"{electrons:.0f} electrons: relative deviation {math.sqrt(found) / 0.01:.6g}")
    assert found == pytest.approx(0.01 ** 2 / electrons + 1 / (6 * 1e7 ** 2), rel=1e-12)


@pytest.mark.parametrize("edges", [{"vcl1": 0.3, "vcl2": 0.33}, {"vcl1": 0.3}])
def test_garbled_window_fails(edges):
    cycle = Cycle("dut2", 0.01, edges, 0.03)
    with pytest.raises((trim.TrimError, KeyError)):
        trim.count_variance(cycle, 17e-15, 1e7)


@pytest.mark.parametrize("timed_out, references", [(False, 16), (True, 1)])
def test_reading_variance_by_hand(timed_out, references):
    counts = {"dut1": 1.0, "dut2": 5.0, "reference": 20.0}
    variances = {"dut1": 1e-4, "dut2": 25e-4, "reference": 4e-2}
    found = trim.reading(counts, variances, timed_out, 16, 16)
    gradient = noise.ratio_gradient(1.0, 5.0, None if timed_out else 20.0)
    hand = (gradient[0] ** 2 * 1e-4 + gradient[1] ** 2 * 25e-4) / 16
    if not timed_out:
        hand += gradient[2] ** 2 * 4e-2 / 16
    print(f"timed out {timed_out}: r {found['ratio']:.6g}, variance {found['variance']:.6g} against {hand:.6g}")
    assert found["references"] == references
    assert found["variance"] == pytest.approx(hand, rel=1e-12)


# Ramp

def ramp_rows(flat=False):
    rows = []
    for temp in (0.0, 25.0, 50.0, 75.0, 100.0):
        d1, d2, d0 = counts_at(25.0 if flat else temp)
        rows.append({"temp": temp, "counts": {"dut1": d1, "dut2": d2, "reference": d0},
                     "cycles": {"dut1": 3 * d1, "dut2": 3 * d2, "reference": 3 * d0},
                     "references": 16, "timed_out": False})
    return rows


def test_still_die_reads_no_ramp_error():
    found = trim.ramp_reading(ramp_rows(), 25.0, 16, 16, 0.01, rate=0.0)
    print(f"still: {found['error']:+.3e} degC over {found['time']:.4g}")
    assert found["error"] == pytest.approx(0.0, abs=1e-12)


def test_flat_counts_read_no_ramp_error():
    found = trim.ramp_reading(ramp_rows(flat=True), 25.0, 16, 16, 0.01, rate=1.0)
    assert found["error"] == pytest.approx(0.0, abs=1e-9)


def test_interpolation_is_log_linear_by_hand():
    rows = [{"temp": 0.0, "value": 8.0}, {"temp": 25.0, "value": 2.0}, {"temp": 50.0, "value": 1.0}]
    assert trim.interpolate(rows, 12.5, lambda row: row["value"]) == pytest.approx(4.0, rel=1e-12)
    assert trim.interpolate(rows, 75.0, lambda row: row["value"]) == pytest.approx(0.5, rel=1e-12)


# Time-out states

def test_firing_brackets_find_each_end_change():
    points = [{"temp": temp, "timed_out": states} for temp, states in
              ((0.0, [True, True]), (25.0, [False, True]), (50.0, [False, False]), (100.0, [False, False]))]
    assert trim.firing_brackets(points, [{}, {}]) == [(0.0, 25.0), (25.0, 50.0)]
    assert trim.firing_brackets(points[2:], [{}, {}]) == [None, None]


# Supply

def test_trimmed_readings_and_spread_by_hand():
    readings = supply.trimmed_readings({1.4: 0.15, 1.8: 0.16, 1.95: 0.155}, (0.0, 0.1), (100.0, 0.2))
    assert readings == {1.4: pytest.approx(50.0), 1.8: pytest.approx(60.0), 1.95: pytest.approx(55.0)}
    spread, step = supply.sensitivity(readings)
    print(f"spread {spread:.4g} degC per V, largest step {step:.4g} degC per V")
    assert spread == pytest.approx(10 / 0.55)
    assert step == pytest.approx(5 / 0.15)


@pytest.mark.parametrize("values", [{1.4: 20.0, 1.95: 25.0}, {1.4: 25.0, 1.95: 20.0}])
def test_spread_in_either_order(values):
    assert supply.sensitivity(values)[0] == pytest.approx(5 / 0.55)


def test_one_supply_or_a_falling_trim_fails():
    with pytest.raises(supply.SupplyError, match="two or more"):
        supply.sensitivity({1.8: 25.0})
    with pytest.raises(supply.SupplyError, match="does not rise"):
        supply.trimmed_readings({1.8: 0.1}, (0.0, 0.2), (100.0, 0.1))


# Command

def test_discharge_without_a_count_prints_out_of_range(monkeypatch, capsys):
    monkeypatch.setattr(trim, "run", lambda args: (None, [], {}))
    assert trim.main(["--netlist", "x"]) == 0
    assert f"error_c = {trim.OUT_OF_RANGE:g}" in capsys.readouterr().out


def test_missing_netlist_fails(capsys):
    assert trim.main(["--netlist", "no/such/netlist.spice", "--corner", "tt", "--vdd", "1.8"]) == 1
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("temps", ["0,100", "0,50,50", "0,fifty,100"])
def test_bad_temperatures_fail(temps, capsys):
    netlist = ROOT / "build" / "netlist" / "tsense256.spice"
    assert trim.main(["--netlist", str(netlist), "--corner", "tt", "--vdd", "1.8", "--temps", temps]) == 1
    assert "temperatures" in capsys.readouterr().err


# Cross-checks on the simulated core at tt

@pytest.fixture(scope="module")
def tt_points(tmp_path_factory):
    """Discharges of the expected pair at tt and 1.8 V, with the reference at 50 and 100 degC."""
    from bowtreesizer import conversion, design

    loaded = design.load(ROOT / "designs" / "tsense256.toml")
    netlist = ROOT / "build" / "netlist" / "tsense256.spice"
    devices, _ = core.kit_devices(netlist.read_text())
    dut = conversion.sensing_device(devices, core.asserted_selects(0, 4, 4))
    shifts = conversion.rank_shifts(ROOT / "data" / "ranks" / "tsense256.json", dut)
    pair = [{"delta": shifts["dut2"] - shifts["dut1"],
             "shifts": {"dut1": shifts["dut1"], "dut2": shifts["dut2"]}}]
    multiple = loaded["conversion"]["timeout_multiple"]
    runs = tmp_path_factory.mktemp("trim_tt")
    print("simulating the expected pair at tt, 1.8 V, at 100 and 50 degC with the reference and at "
          "27 degC without", flush=True)
    bench_session = conversion.CoreSession(loaded, netlist, None, "tt", 1.8, runs, "session")
    points, guide = {}, None
    try:
        for temp in (100.0, 50.0):
            points[temp], guide = trim.simulate_temperature(bench_session, temp, 1.8, pair, multiple, guide)
        cycles = {kind: bench_session.discharge(kind, 27.0, 1.8, pair[0]["shifts"], guide)
                  for kind in conversion.DUTS}
        level = (cycles["dut1"].edges["vcl1"] + cycles["dut1"].edges["vcl2"]) / 2
        currents = {kind: bench_session.current(kind, 27.0, 1.8, pair[0]["shifts"], level) for kind in conversion.DUTS}
    finally:
        bench_session.close()
    return {"points": points, "cycles": cycles, "currents": currents, "level": level, "delta": pair[0]["delta"]}


def test_uncompensated_ratio_against_the_operating_point(tt_points):
    cycles = tt_points["cycles"]
    counted = cycles["dut1"].count / cycles["dut2"].count
    (drawn1, channel1), (drawn2, channel2) = tt_points["currents"]["dut1"], tt_points["currents"]["dut2"]
    print(f"tt, 27 degC: d1 / d2 = {counted:.5g}; VCL held at {tt_points['level']:.4f} V draws "
          f"{drawn1 * 1e15:.5g} fA with DUT 1 and {drawn2 * 1e15:.5g} fA with DUT 2, ratio {drawn2 / drawn1:.5g}; "
          f"channels alone {channel2 / channel1:.5g}")
    assert counted == pytest.approx(drawn2 / drawn1, rel=0.05)


def test_growth_of_the_ratio_against_the_ideal_curve(tt_points):
    points = tt_points["points"]
    ratios = {}
    for temp in (50.0, 100.0):
        point = points[temp]
        cycles = point["ends"][0]
        reference = None if point["timed_out"][0] else point["reference"].count
        ratios[temp] = core.ratio(cycles["dut1"].count, cycles["dut2"].count, reference)

    # ideal exp(-a / T) with n from the two channels at 27 degC
    (_, channel1), (_, channel2) = tt_points["currents"]["dut1"], tt_points["currents"]["dut2"]
    delta = tt_points["delta"]
    n = delta / (THERMAL * (27.0 + KELVIN) * math.log(channel1 / channel2))
    a = delta / (n * THERMAL)
    growth = math.log(ratios[100.0] / ratios[50.0])
    hand = a * (1 / (50.0 + KELVIN) - 1 / (100.0 + KELVIN))
    print(f"Delta-Vth {1e3 * delta:.2f} mV, n {n:.4f}, a {a:.1f} K: ln r grows by {growth:.4f} from 50 to "
          f"100 degC against {hand:.4f} on the ideal curve")
    assert 1.2 < n < 1.8
    assert growth == pytest.approx(hand, rel=0.25)
