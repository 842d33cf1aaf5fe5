# Noise of the reading

import json
import math
from pathlib import Path

import numpy as np
import pytest

from bowtreesizer import bench, core, design, kit, netlist, noise

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "data" / "noise" / "tsense256.json"
THERMAL = 0.02585
LEVELS = [0.2 + 0.05 * index for index in range(21)]


def made_point(corner, temp, scale=1.0, junction=5e-15, stage_load=20e-12):
    """A point with flat currents: DUT 2 below DUT 1 by 77 mV at n = 1.5, and a junction that grows faster."""
    kelvin = (temp + 273.15) / 298.15
    first = scale * 1e-12 * math.exp(0.05 * (temp - 25))
    second = first * math.exp(-0.077 / (1.5 * THERMAL * kelvin))
    leak = junction * math.exp(0.09 * (temp - 25))
    stages = {"x1": {"capacitance": 2.5e-15, "load": stage_load},
              "x2": {"capacitance": 2.5e-15, "load": stage_load}}
    kinds = {}
    for kind, current in (("dut1", first + leak), ("dut2", second + leak), ("reference", leak)):
        kinds[kind] = {"capacitance": 17e-15, "vm1": 0.53, "vm2": 0.32, "levels": LEVELS[::-1],
                       "currents": [current] * len(LEVELS), "supply": [0.2e-9] * len(LEVELS),
                       "stages": stages}
    return {"corner": corner, "temp": float(temp), "vdd": 1.8, "top": 1.2, "kinds": kinds}


def made_points(**changes):
    return [made_point(corner, temp, **changes.get(corner, {}))
            for corner in ("tt", "ss", "ff") for temp in noise.TEMPERATURES]


# Noise terms

def test_discharge_at_a_steady_current_by_hand():
    mean, variance = noise.discharge([0.3, 0.4, 0.5], [1e-12] * 3, 10e-15)
    electrons = 10e-15 * 0.2 / noise.CHARGE
    print(f"{electrons:.0f} electrons: {mean * 1e3:.6g} ms, relative deviation "
          f"{math.sqrt(variance) / mean:.5g} against 1 / sqrt(N) = {1 / math.sqrt(electrons):.5g}")
    assert mean == pytest.approx(2e-3, rel=1e-12)
    assert math.sqrt(variance) / mean == pytest.approx(1 / math.sqrt(electrons), rel=1e-12)


@pytest.mark.parametrize("d0", [None, 0.9])
def test_ratio_gradient_against_differences(d0):
    d1, d2 = 0.01, 0.07
    analytic = noise.ratio_gradient(d1, d2, d0)
    for index, name in enumerate(("d1", "d2", "d0")):
        if d0 is None and name == "d0":
            continue
        values = {"d1": d1, "d2": d2, "d0": d0}
        step = values[name] * 1e-6
        upper, lower = dict(values), dict(values)
        upper[name] += step
        lower[name] -= step
        numeric = (core.ratio(upper["d1"], upper["d2"], upper["d0"])
                   - core.ratio(lower["d1"], lower["d2"], lower["d0"])) / (2 * step)
        print(f"dr/d{name}: {analytic[index]:.6g} against {numeric:.6g}")
        assert analytic[index] == pytest.approx(numeric, rel=1e-6)


def test_compensated_ratio_by_hand():
    # I1 = 10, I2 = 2 and J = 1 in any unit: d = 1 / (I + J), d0 = 1 / J
    value = core.ratio(1 / 11, 1 / 3, 1.0)
    print(f"r {value:.6g} against I2 / I1 = 0.2")
    assert value == pytest.approx(0.2, rel=1e-12)


def test_zero_vgs_device_noise_is_two_q_i(tmp_path):
    loaded = design.load(ROOT / "designs" / "tsense256.toml")
    deck = bench.render("noise_device.spice.j2", kit="sky130A", corner="tt", temp=27.0,
                        device=bench.dut_line(loaded, "XDUT", ["DRAIN", "0", "0", "0"]))
    results = bench.run("noise_device", deck, ["current"], runs=tmp_path)
    current = results["current"]
    density = noise.shot_density(current)

    # Estimate the density from Poisson arrivals of the device's electrons
    generator = np.random.default_rng(noise.SEED)
    window = 1e-3
    rate = current / noise.CHARGE
    arrivals = generator.poisson(rate * window, size=20000) * noise.CHARGE
    estimate = 2 * arrivals.var(ddof=1) / window
    print(f"zero-VGS lvt DUT {current * 1e15:.4g} fA: tool {density:.5g} A^2/Hz, arrivals "
          f"{estimate:.5g} A^2/Hz, 2qI {2 * noise.CHARGE * current:.5g} A^2/Hz")
    assert current > 0
    assert density == pytest.approx(estimate, rel=0.10)


@pytest.mark.parametrize("capacitance", [10e-15, 40e-15, 80e-15])
def test_load_capacitor_has_its_capacitance(tmp_path, capacitance):
    side = netlist.mim_side(capacitance)
    deck = (f"* MIM capacitor of {side} um\n.lib {kit.model_library('sky130A')} tt\n"
            f".options gmin=1e-18\nVRAMP TOP 0 PWL(0 0 1u 1)\n"
            f"XCL TOP 0 {netlist.MIM} w={side} l={side}\n"
            ".control\nset num_threads=1\ntran 10n 1u\nmeas tran drawn integ i(VRAMP) from=0 to=1u\n"
            "let charge = -drawn\necho \"RESULT charge $&charge\"\n.endc\n.end\n")
    found = bench.run("mim", deck, ["charge"], runs=tmp_path)["charge"]
    print(f"{side} um square: {found * 1e15:.4g} fF for {capacitance * 1e15:.4g} fF")
    assert found == pytest.approx(capacitance, rel=0.02)


# Order and time-out rule

@pytest.mark.parametrize("k", [2, 16, 24])
def test_interleaved_order_cancels_a_linear_drift(k):
    order = noise.sequence(k)
    centres = {kind: np.mean([index for index, name in enumerate(order) if name == kind])
               for kind in noise.KINDS}
    print(f"K = {k}: {len(order)} discharges, mean positions {centres}")
    assert len(order) == 3 * k
    assert all(order.count(kind) == k for kind in noise.KINDS)
    assert len(set(centres.values())) == 1


@pytest.mark.parametrize("k", [2, 16, 24])
def test_single_reference_order_keeps_the_duts_centred(k):
    order = noise.sequence(k, 1)
    centres = {kind: np.mean([index for index, name in enumerate(order) if name == kind])
               for kind in ("dut1", "dut2")}
    print(f"K = {k}, one reference: {order[:8]} ..., DUT mean positions {centres}")
    assert len(order) == 2 * k + 1
    assert order.count("reference") == 1 and order.index("reference") == 2
    assert order.count("dut1") == order.count("dut2") == k
    assert centres["dut1"] == centres["dut2"]


@pytest.mark.parametrize("references", [0, 2, 15, 17])
def test_order_takes_one_or_k_reference_discharges(references):
    with pytest.raises(noise.NoiseError, match="reference discharges"):
        noise.sequence(16, references)


@pytest.mark.parametrize("k", [0, 1, 3])
def test_order_needs_even_k(k):
    with pytest.raises(noise.NoiseError, match="interleaved"):
        noise.sequence(k)


@pytest.mark.parametrize("scale, timed_out", [(1.001, True), (0.999, False)])
def test_reference_is_dropped_only_past_its_time_out(scale, timed_out):
    point = made_point("tt", 25.0)
    figures = {kind: noise.kind_figures(point["kinds"][kind], point["top"]) for kind in noise.KINDS}
    multiple = figures["reference"]["whole"] / figures["dut2"]["whole"]
    m = max(120, round(multiple / scale))
    point["kinds"]["reference"]["currents"] = [c * multiple / (m * scale)
                                               for c in point["kinds"]["reference"]["currents"]]
    found = noise.evaluate(point, 2, m, 1e7)
    counts = found["counts"]
    print(f"d0 / d2 {found['reference_multiple']:.5g} against M = {m}: timed out {found['timed_out']}")
    assert found["timed_out"] is timed_out
    expected = counts["dut1"] / counts["dut2"] if timed_out else \
        core.ratio(counts["dut1"], counts["dut2"], counts["reference"])
    assert found["ratio"] == pytest.approx(expected, rel=1e-12)


# Time-out

@pytest.mark.parametrize("multiples, expected", [
    ([100, 110, 119, 130, 150], 50 + 25 * math.log(119 / 120) / math.log(119 / 130)),
    ([150, 130, 119, 110, 100], 25 + 25 * math.log(130 / 120) / math.log(130 / 119)),
    ([121, 130, 140, 150, 160], "over the whole range"),
    ([121, 100, 90, 80, 70], 25 * math.log(121 / 120) / (math.log(121 / 120) - math.log(100 / 120))),
    ([100, 100, 100, 100, 100], "nowhere in the range"),
])
def test_firing_temperature(multiples, expected):
    found = noise.firing_temperature(list(noise.TEMPERATURES), multiples, 120)
    print(f"d0 / d2 {multiples}: fires at {found}")
    if isinstance(expected, str):
        assert found == expected
    else:
        assert found == pytest.approx(expected, rel=1e-9)


# Chooser

CURRENT = {"k": 2, "timeout_multiple": 120, "load_capacitance": 0.0}

# A reference ratio that no point reaches, so that every reading takes K reference discharges
NEVER = 2 ** 40


def choose(points, residual=0.3, limit=3.0, energy_limit=1.0, current=CURRENT, longest=math.inf,
           **candidates):
    candidates.setdefault("ratios", (NEVER,))
    return noise.choose(points, residual, limit, 1e7, energy_limit, current, longest=longest, **candidates)


def time_at(points, k, m=120, added=0.0):
    groups = noise.by_corner(points)
    return noise.energies(groups, k, m, 1e7, added, 0.0)["ss"][1]


@pytest.mark.parametrize("nudge, expected", [(1e-9, 16), (-1e-9, 12)])
def test_chooser_just_inside_and_past_the_time_limit(nudge, expected):
    points = made_points()
    longest = time_at(points, 16) * (1 + nudge)
    chosen = choose(points, longest=longest, ks=(8, 12, 16, 24), loads=(0.0,))
    print(f"reading at ss and 0 degC within {longest:.9g} s: K = {chosen['k']}")
    assert chosen["k"] == expected


def test_time_limit_defaults_to_the_current_design():
    points = made_points()
    chosen = noise.choose(points, 0.3, 3.0, 1e7, 1.0, {"k": 12, "timeout_multiple": 120,
                                                       "load_capacitance": 0.0}, ks=(8, 12, 16), loads=(0.0,),
                          ratios=(NEVER,))
    print(f"current K = 12: chosen K = {chosen['k']}, within {chosen['longest']:.6g} s")
    assert chosen["k"] == 12


def worst_at(points, k, m=120, clock=1e7, added=0.0):
    return max(noise.SIGMAS * row["trimmed"] for corner in ("tt", "ss", "ff")
               for row in noise.corner_study([p for p in points if p["corner"] == corner], k, m, clock,
                                             added)[0])


def energy_at(points, k, m=120, added=0.0):
    groups = noise.by_corner(points)
    return max(value[0] for value in noise.energies(groups, k, m, 1e7, added, 27.0).values())


@pytest.mark.parametrize("nudge, expected", [(1e-9, 16), (-1e-9, 12)])
def test_chooser_just_inside_and_past_the_energy_limit(nudge, expected):
    points = made_points()
    limit = energy_at(points, 16) * (1 + nudge)
    chosen = choose(points, energy_limit=limit, ks=(8, 12, 16, 24), loads=(0.0,))
    print(f"energy limit {limit * 1e9:.9g} nJ: K = {chosen['k']}, {chosen['energy'] * 1e9:.6g} nJ")
    assert chosen["k"] == expected


@pytest.mark.parametrize("nudge, risks", [(1e-9, 0), (-1e-9, 1)])
def test_chooser_just_inside_and_past_the_noise_budget(nudge, risks):
    points = made_points(ss={"junction": 20e-15})
    step = choose(points, ks=(8,), loads=(0.0,))["step"]
    limit = 0.3 + step + worst_at(points, 8) * (1 + nudge)
    chosen = choose(points, limit=limit, ks=(8,), loads=(0.0,))
    print(f"limit {limit:.9g} degC: risks {chosen['risks']}")
    assert len(chosen["risks"]) == risks


def test_chooser_keeps_the_time_out_step_within_its_limit(monkeypatch):
    # Make the reference slow enough at ff that the time-out fires inside the range
    points = made_points(ff={"scale": 40.0})
    steps = choose(points, limit=30.0)["steps"]
    print(f"steps by M: {steps}")
    assert steps[120] > 0
    monkeypatch.setattr(noise, "STEP_LIMIT", steps[120] * (1 + 1e-9))
    assert choose(points, limit=30.0)["timeout_multiple"] == 120
    monkeypatch.setattr(noise, "STEP_LIMIT", steps[120] * (1 - 1e-9))
    assert choose(points, limit=30.0)["timeout_multiple"] > 120


def test_chooser_does_not_depend_on_the_order_of_candidates():
    points = made_points()
    limit = energy_at(points, 16) * 1.01
    forward = choose(points, energy_limit=limit)
    backward = choose(points, energy_limit=limit, ks=noise.K_CHOICES[::-1], ms=noise.M_CHOICES[::-1],
                      loads=noise.LOAD_CHOICES[::-1])
    print(f"forward {forward['k']}, {forward['timeout_multiple']}, {forward['load_capacitance']}; "
          f"backward {backward['k']}, {backward['timeout_multiple']}, {backward['load_capacitance']}")
    assert forward == backward


@pytest.mark.parametrize("ks, generous, expected", [
    ((4, 64), True, 64), ((64, 4), True, 64), ((4, 64), False, 4), ((64, 4), False, 4),
])
def test_chooser_takes_the_least_noise_within_the_energy_in_both_orders(ks, generous, expected):
    points = made_points()
    limit = 1.0 if generous else (energy_at(points, 4) + energy_at(points, 64)) / 2
    chosen = choose(points, energy_limit=limit, ks=ks, loads=(0.0,))
    print(f"candidates {ks}, energy limit {limit * 1e9:.4g} nJ: K = {chosen['k']}")
    assert chosen["k"] == expected


def test_every_corner_binds_the_energy():
    points = made_points()
    for point in points:
        if point["corner"] == "ff":
            for entry in point["kinds"].values():
                entry["supply"] = [1e-6] * len(entry["supply"])
    limit = energy_at([p for p in points if p["corner"] != "ff"], 16) * 1.01
    print(f"ff draws 1 uA, energy limit {limit * 1e9:.4g} nJ")
    with pytest.raises(noise.NoiseError, match="no candidate keeps the energy"):
        choose(points, energy_limit=limit, loads=(0.0,))


def test_no_candidate_within_the_energy_fails():
    points = made_points()
    with pytest.raises(noise.NoiseError, match="no candidate keeps the energy"):
        choose(points, energy_limit=energy_at(points, 2) * 1.01, ks=(64,), loads=(0.0,))


@pytest.mark.parametrize("change, message", [
    (lambda points: points.clear(), "no points"),
    (lambda points: points[0]["kinds"].pop("reference"), "reference"),
    (lambda points: points[3]["kinds"]["dut1"]["currents"].__setitem__(5, -1e-15), "not positive"),
    (lambda points: points[0]["kinds"]["dut2"]["stages"]["x1"].__setitem__("load", 0.0), "stage"),
])
def test_garbled_points_fail(change, message):
    points = made_points()
    change(points)
    with pytest.raises(noise.NoiseError, match=message):
        choose(points)


def test_odd_k_fails():
    with pytest.raises(noise.NoiseError, match="interleaved"):
        choose(made_points(), ks=(3, 4))


def test_no_room_for_noise_fails():
    with pytest.raises(noise.NoiseError, match="no noise budget"):
        choose(made_points(), residual=3.0)


@pytest.mark.parametrize("text", ["", "{}", '{"residual": {"tt": {"plain": 1}}}', "not json"])
def test_garbled_rank_record_fails(tmp_path, text):
    path = tmp_path / "ranks.json"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.residual_of(path)


def test_missing_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "energy"\nmax = 20\n')
    with pytest.raises(noise.NoiseError, match="trim_error"):
        noise.limit_of(path)


def test_choice_is_written_into_the_design_file(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[conversion]\nk = 16\ntimeout_multiple = 120\nreference_ratio = 16\n"
                    "precharge_time = 1e-6\nload_capacitance = 0.0\nclock_hz = 1e7\n")
    choice = {"k": 24, "timeout_multiple": 480, "reference_ratio": 32, "load_capacitance": 1e-14}
    noise.write_choice(path, choice)
    text = path.read_text()
    print(text)
    assert "k = 24\n" in text and "timeout_multiple = 480\n" in text and "load_capacitance = 1e-14\n" in text
    assert "reference_ratio = 32\n" in text
    path.write_text("[conversion]\nk = 16\n")
    with pytest.raises(noise.NoiseError, match="timeout_multiple"):
        noise.write_choice(path, choice)


# Propagation against Poisson arrivals

@pytest.fixture(scope="module")
def record():
    if not RECORD.is_file():
        pytest.fail(f"{RECORD} is missing; run python -m bowtreesizer.noise")
    return json.loads(RECORD.read_text())


@pytest.mark.parametrize("corner, temp", [("ss", 50.0)])
def test_trimmed_deviation_against_poisson_arrivals(record, corner, temp):
    points = [point for point in record["points"] if point["corner"] == corner]
    chosen = record["chosen"]
    clock = record["clock_hz"]
    rows, _ = noise.corner_study(points, chosen["k"], chosen["timeout_multiple"], clock,
                                 chosen["load_capacitance"], chosen["reference_ratio"])
    propagated = next(row["trimmed"] for row in rows if row["temp"] == temp)
    print(f"simulating {noise.READINGS} trimmed readings at {corner} and {temp:g} degC, K = {chosen['k']}",
          flush=True)
    simulated, mean = noise.simulate_trimmed(points, temp, chosen["k"], chosen["timeout_multiple"], clock,
                                             added=chosen["load_capacitance"],
                                             reference_ratio=chosen["reference_ratio"])
    print(f"trimmed reading {mean:.4g} degC: propagated {propagated:.4g} degC rms, Poisson arrivals "
          f"{simulated:.4g} degC rms")
    assert simulated == pytest.approx(propagated, rel=0.10)


def test_record_names_its_command(record):
    assert record["command"].startswith("python -m bowtreesizer.noise")
    assert {point["corner"] for point in record["points"]} == set(noise.CORNERS)


# Reference rule

def ratio_of_counts(point):
    found = noise.evaluate(point, 16, 3840, 1e7)
    return found["counts"]["reference"] / found["counts"]["dut2"]


def test_one_reference_discharge_adds_its_variance_once():
    point = made_point("tt", 0.0)
    d0_over_d2 = ratio_of_counts(point)
    full = noise.evaluate(point, 16, 3840, 1e7)
    single = noise.evaluate(point, 16, 3840, 1e7, reference_ratio=16)
    gradient = noise.ratio_gradient(*(full["counts"][kind] for kind in noise.KINDS))
    hand = full["variance"] + gradient[2] ** 2 * full["variances"]["reference"] * (1 - 1 / 16)
    print(f"d0 / d2 {d0_over_d2:.4g}: {single['references']} reference discharge, variance "
          f"{single['variance']:.6g} against {hand:.6g} by hand, energy {single['energy'] * 1e9:.4g} nJ "
          f"against {full['energy'] * 1e9:.4g} nJ")
    assert d0_over_d2 > 16
    assert single["references"] == 1
    assert single["variance"] == pytest.approx(hand, rel=1e-12)
    repeats = {"dut1": 16, "dut2": 16, "reference": 1}
    assert single["energy"] == pytest.approx(noise.VDD * sum(repeats[kind] * full["charges"][kind]
                                                             for kind in noise.KINDS), rel=1e-12)
    assert single["time"] == pytest.approx(sum(repeats[kind] * full["cycles"][kind] for kind in noise.KINDS),
                                           rel=1e-12)


@pytest.mark.parametrize("margin, expected", [(1.0, 1), (4.0, 16)])
def test_energy_margin_divides_d0_over_d2(margin, expected):
    point = made_point("tt", 0.0)
    d0_over_d2 = ratio_of_counts(point)
    assert 16 < d0_over_d2 < 64
    found = noise.evaluate(point, 16, 3840, 1e7, reference_ratio=16, margin=margin)
    print(f"d0 / d2 {d0_over_d2:.4g} divided by {margin}: {found['references']} reference discharges")
    assert found["references"] == expected


def growth_at(points, k, ratio):
    groups = noise.by_corner(points)
    worst = 0.0
    for corner_points in groups.values():
        rows, _ = noise.corner_study(corner_points, k, 3840, 1e7, 0.0, ratio)
        full, _ = noise.corner_study(corner_points, k, 3840, 1e7, 0.0)
        worst = max([worst] + [row["trimmed"] / whole["trimmed"] for row, whole in zip(rows, full)])
    return worst


@pytest.mark.parametrize("nudge, expected", [(1e-9, 16), (-1e-9, 32)])
def test_least_ratio_just_inside_and_past_the_growth(monkeypatch, nudge, expected):
    points = made_points(tt={"junction": 1e-15})
    growth = growth_at(points, 16, 16)
    assert growth > 1.0
    assert growth_at(points, 16, 32) < growth
    monkeypatch.setattr(noise, "GROWTH", growth * (1 + nudge))
    groups = noise.by_corner(points)
    found = noise.least_ratio(groups, 16, 3840, 1e7, 0.0, 1.0, 0.0, (32, 16))
    print(f"growth {growth:.9g} at ratio 16, limit {noise.GROWTH:.9g}: ratio {found}")
    assert found == expected


@pytest.mark.parametrize("nudge, expected", [(1e-9, 16), (-1e-9, None)])
def test_least_ratio_just_inside_and_past_the_energy_with_margin(nudge, expected):
    points = made_points(tt={"junction": 1e-15})
    groups = noise.by_corner(points)
    energy = max(value[0] for value in noise.energies(groups, 16, 3840, 1e7, 0.0, 0.0, 16,
                                                      noise.MARGIN).values())
    found = noise.least_ratio(groups, 16, 3840, 1e7, 0.0, energy * (1 + nudge), 0.0, (16,))
    print(f"energy with the margin {energy * 1e9:.9g} nJ, limit nudged by {nudge}: ratio {found}")
    assert found == expected


@pytest.mark.parametrize("ratios", [(16, 64), (64, 16)])
def test_least_ratio_does_not_depend_on_the_order_of_candidates(ratios):
    points = made_points(tt={"junction": 1e-15})
    found = noise.least_ratio(noise.by_corner(points), 16, 3840, 1e7, 0.0, 1.0, 0.0, ratios)
    print(f"candidates {ratios}: ratio {found}")
    assert found == 16


def test_least_ratio_skips_candidates_under_the_design_minimum():
    points = made_points(tt={"junction": 1e-15})
    found = noise.least_ratio(noise.by_corner(points), 16, 3840, 1e7, 0.0, 1.0, 0.0, (2, 4, 8))
    assert found is None


def test_firing_step_by_hand():
    rows = [{"temp": 0.0, "counts": {"dut1": 0.01, "dut2": 0.08, "reference": 40.0}},
            {"temp": 25.0, "counts": {"dut1": 0.004, "dut2": 0.02, "reference": 4.0}}]
    firing, slope = 10.0, 2e-3
    share = 0.4
    counts = {kind: rows[0]["counts"][kind] * (rows[1]["counts"][kind] / rows[0]["counts"][kind]) ** share
              for kind in noise.KINDS}
    d1, d2, d0 = counts["dut1"], counts["dut2"], counts["reference"]
    hand = abs(d1 * (d0 - d2) / (d2 * (d0 - d1)) - d1 / d2) / slope
    found = noise.firing_step(rows, firing, slope)
    print(f"jump at {firing} degC: {found:.6g} degC against {hand:.6g} by hand")
    assert found == pytest.approx(hand, rel=1e-12)
    assert noise.firing_step(rows, "nowhere in the range", slope) == 0.0
    with pytest.raises(noise.NoiseError, match="outside the points"):
        noise.firing_step(rows, 30.0, slope)


def test_chooser_takes_a_single_reference_where_the_energy_needs_it():
    points = made_points(tt={"junction": 1e-15})
    groups = noise.by_corner(points)
    full = max(value[0] for value in noise.energies(groups, 16, 3840, 1e7, 0.0, 0.0).values())
    ruled = max(value[0] for value in noise.energies(groups, 16, 3840, 1e7, 0.0, 0.0, 16,
                                                     noise.MARGIN).values())
    limit = (full + ruled) / 2
    chosen = noise.choose(points, 0.3, 30.0, 1e7, limit, CURRENT, ks=(16,), ms=(3840,), loads=(0.0,),
                          nearest=0.0, longest=math.inf)
    print(f"energy {full * 1e9:.4g} nJ with K reference discharges, {ruled * 1e9:.4g} nJ under the rule, "
          f"limit {limit * 1e9:.4g} nJ: ratio {chosen['reference_ratio']}")
    assert ruled < full
    assert chosen["reference_ratio"] == 16


# Hand figures of the propagation

def test_threshold_interpolates_between_its_neighbours():
    levels = [1.0, 0.9, 0.8, 0.7, 0.6]
    output = [0.0, 0.1, 0.5, 1.5, 1.8]
    found = noise.threshold(levels, output, 1.8)
    print(f"output crosses 0.9 V between 0.8 V and 0.7 V: {found:.6g} V against 0.76 V by hand")
    assert found == pytest.approx(0.76, rel=1e-12)


@pytest.mark.parametrize("nearest, expected", [(27.0, 25.0), (80.0, 75.0), (12.5, 0.0), (-5.0, 0.0)])
def test_energy_is_taken_at_the_nearest_temperature(nearest, expected):
    groups = noise.by_corner(made_points())
    rows, _ = noise.corner_study(groups["tt"], 2, 120, 1e7)
    found = noise.energies(groups, 2, 120, 1e7, 0.0, nearest)["tt"]
    chosen = next(row for row in rows if row["temp"] == expected)
    others = [row["energy"] for row in rows if row["temp"] != expected]
    print(f"nearest to {nearest:g} degC: {found[0] * 1e9:.6g} nJ against {chosen['energy'] * 1e9:.6g} nJ "
          f"at {expected:g} degC")
    assert found == (chosen["energy"], chosen["time"])
    assert all(abs(other / chosen["energy"] - 1) > 1e-3 for other in others)


def test_trimmed_deviation_at_tt_and_25c_by_hand(record):
    points = [point for point in record["points"] if point["corner"] == "tt"]
    chosen = record["chosen"]
    rows, _ = noise.corner_study(points, chosen["k"], chosen["timeout_multiple"], record["clock_hz"],
                                 chosen["load_capacitance"], chosen["reference_ratio"])
    by_temp = {row["temp"]: row for row in rows}
    single, low, high = (by_temp[temp]["sigma"] for temp in (25.0, 0.0, 100.0))
    hand = math.sqrt(single ** 2 + 0.75 ** 2 * low ** 2 + 0.25 ** 2 * high ** 2)
    print(f"tt, 25 degC: one reading {single:.4g}, trim readings {low:.4g} and {high:.4g} degC rms, "
          f"trimmed {by_temp[25.0]['trimmed']:.4g} against {hand:.4g} degC rms by hand")
    assert by_temp[25.0]["trimmed"] == pytest.approx(hand, rel=1e-9)
    assert (single, low, high) == pytest.approx((0.365, 0.309, 1.01), abs=0.005)
    assert by_temp[25.0]["trimmed"] == pytest.approx(0.501, abs=0.002)


def test_study_refuses_a_core_with_its_tree_in_the_well(tmp_path):
    text = (ROOT / "designs" / "tsense256.toml").read_text()
    path = tmp_path / "tsense256.toml"
    path.write_text(text.replace('structure = "leafquad"\n', 'structure = "leafquad"\nwell = true\n', 1))
    loaded = design.load(path)
    netlist.write_netlists(loaded, tmp_path / "netlist")
    with pytest.raises(noise.NoiseError) as error:
        noise.measure(loaded, tmp_path / "netlist" / "tsense256.spice", ROOT / "data" / "ranks" / "tsense256.json",
                      runs=tmp_path / "runs")
    print(f"refused: {error.value}")
    assert "well" in str(error.value)
