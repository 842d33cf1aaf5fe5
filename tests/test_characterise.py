# Characterisation of the 1.8 V nfets

import csv
import dataclasses
import json
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from bowtreesizer import characterise, cli, design, kit
from variants import variant

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "tsense256.toml"
DATA = ROOT / "data" / "characterisation"
RUNS = ROOT / "build" / "pytest_characterise"
WORKERS = 3
KIT_TOLERANCE = 0.10
LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"


# Threshold extraction

def test_threshold_of_an_exponential_curve():
    print("extracting the threshold of I = 1 pA x 10^(VGS / 80 mV) at 100 nA")
    gate = 0.003 + 0.01 * np.arange(100)
    current = 1e-12 * 10 ** (gate / 0.08)

    # five decades from 1 pA to 100 nA at 80 mV per decade
    hand = 5 * 0.080
    found = characterise.threshold(gate, current, 1e-7)
    print(f"hand {hand:.6f} V, extracted {found:.9f} V")
    assert found == pytest.approx(hand, abs=1e-9)


def test_thresholds_of_shifted_curves():
    print("extracting three curves shifted by 0, +17 and -23 mV")
    gate = 0.01 * np.arange(121)
    shifts = np.array([0.0, 0.017, -0.023])
    currents = 1e-12 * 10 ** ((gate[:, None] - shifts[None, :]) / 0.09)
    found = characterise.thresholds(gate, currents, 1e-7)
    hand = 5 * 0.090 + shifts
    print(f"hand {hand}, extracted {found}")
    assert found == pytest.approx(hand, abs=1e-9)


def test_threshold_never_reached_fails():
    print("extracting the threshold of a curve that levels off at 50 nA")
    gate = 0.01 * np.arange(141)
    current = 5e-8 / (1 + np.exp(-(gate - 0.5) / 0.03))
    with pytest.raises(characterise.ThresholdError, match="never reaches 1e-07 A"):
        characterise.threshold(gate, current, 1e-7)


def test_threshold_above_the_criterion_at_the_first_point_fails():
    print("extracting the threshold of a curve that starts above the criterion")
    gate = 0.01 * np.arange(50)
    current = 1e-6 * 10 ** (gate / 0.08)
    with pytest.raises(characterise.ThresholdError, match="already above"):
        characterise.threshold(gate, current, 1e-7)


# Pelgrom fit

GRID = [(w, l) for w in (0.42, 0.84, 1.68, 3.36, 6.72) for l in (0.15, 0.3, 0.6, 1.2, 2.4)]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_pelgrom_fit_recovers_a_known_coefficient(order):
    print(f"fitting sigma = 4.2 mV um / sqrt(W L) over 25 geometries in {order} order")
    geometries = GRID if order == "forward" else GRID[::-1]
    sigmas = [4.2e-3 / math.sqrt(w * l) for w, l in geometries]
    fit = characterise.pelgrom_fit(geometries, sigmas, [400] * len(geometries))
    print(f"A_VT {1e3 * fit['a_vt']:.6f} mV um, chi-square {fit['chi_square']:.3g}, "
          f"B term {fit['b_term']}")
    assert fit["a_vt"] == pytest.approx(4.2e-3, rel=1e-9)
    assert not fit["b_term"]
    assert [entry["w"] for entry in fit["geometries"]] == [w for w, l in geometries]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_pelgrom_fit_with_a_shape_factor(order):
    print(f"fitting sigma = 3.0 mV um g / sqrt(W L) with g = 1 + 0.5 / L, {order} order")
    geometries = GRID if order == "forward" else GRID[::-1]
    shapes = [1 + 0.5 / l for w, l in geometries]
    sigmas = [3.0e-3 * g / math.sqrt(w * l) for (w, l), g in zip(geometries, shapes)]
    fit = characterise.pelgrom_fit(geometries, sigmas, [400] * len(geometries), shapes)
    plain = characterise.pelgrom_fit(geometries, sigmas, [400] * len(geometries))
    print(f"shaped A_VT {1e3 * fit['a_vt']:.6f} mV um, plain {1e3 * plain['a_vt']:.3f} mV um "
          f"with p = {plain['one_term']['p_value']:.3g}")
    assert fit["a_vt"] == pytest.approx(3.0e-3, rel=1e-9)
    assert plain["one_term"]["p_value"] < 0.01


def test_pelgrom_fit_adds_b_only_when_the_residuals_call_for_it():
    print("fitting data with a 2 mV floor, and data scattered within their sampling error")
    counts = [400] * len(GRID)
    floored = [math.sqrt((5e-3 / math.sqrt(w * l)) ** 2 + 2e-3 ** 2) for w, l in GRID]
    fit = characterise.pelgrom_fit(GRID, floored, counts)
    print(f"floor: A_VT {1e3 * fit['a_vt']:.4f} mV um, B {1e3 * fit['b']:.4f} mV, "
          f"one-term p = {fit['one_term']['p_value']:.3g}")
    assert fit["b_term"]
    assert fit["a_vt"] == pytest.approx(5e-3, rel=1e-3)
    assert fit["b"] == pytest.approx(2e-3, rel=1e-3)

    # scatter each point by half its sampling error, alternating in sign
    relative = 0.5 / math.sqrt(2 * (400 - 1))
    scattered = [5e-3 / math.sqrt(w * l) * (1 + relative * (-1) ** index)
                 for index, (w, l) in enumerate(GRID)]
    fit = characterise.pelgrom_fit(GRID, scattered, counts)
    print(f"scatter: A_VT {1e3 * fit['a_vt']:.4f} mV um, p = {fit['p_value']:.3g}, "
          f"B term {fit['b_term']}")
    assert not fit["b_term"]
    assert fit["a_vt"] == pytest.approx(5e-3, rel=relative)


def test_two_term_fit_reports_its_own_chi_square():
    print("fitting data with a 2 mV floor and a scatter of a quarter of the sampling error")
    counts = [400] * len(GRID)
    relative = 0.25 / math.sqrt(2 * (400 - 1))
    sigmas = [math.sqrt((5e-3 / math.sqrt(w * l)) ** 2 + 2e-3 ** 2) * (1 + relative * (-1) ** index)
              for index, (w, l) in enumerate(GRID)]
    fit = characterise.pelgrom_fit(GRID, sigmas, counts)
    chi_square = 0.0
    for (w, l), sigma in zip(GRID, sigmas):
        predicted = math.sqrt((fit["a_vt"] / math.sqrt(w * l)) ** 2 + fit["b"] ** 2)
        chi_square += ((sigma - predicted) / (sigma / math.sqrt(2 * (400 - 1)))) ** 2
    print(f"B term {fit['b_term']}, chi-square {fit['chi_square']:.6g} against {chi_square:.6g} by hand, "
          f"{fit['dof']} degrees of freedom, p = {fit['p_value']:.4g}")
    assert fit["b_term"]
    assert fit["dof"] == len(GRID) - 2
    assert fit["chi_square"] == pytest.approx(chi_square, rel=1e-9)
    assert fit["p_value"] == pytest.approx(stats.chi2.sf(chi_square, len(GRID) - 2), rel=1e-9)


@pytest.mark.parametrize("fit, w, l, expected", [
    ({"a_vt": 5e-3, "b": 2e-3}, 1.0, 1.0, math.sqrt(29) * 1e-3),
    ({"a_vt": 5e-3, "b": 2e-3}, 4.0, 1.0, math.sqrt(10.25) * 1e-3),
    ({"a_vt": 5e-3, "b": None}, 4.0, 1.0, 2.5e-3),
])
def test_prediction_with_and_without_a_b_term(fit, w, l, expected):
    predicted = characterise.pelgrom_predict(fit, w, l)
    print(f"A {fit['a_vt']} V um, B {fit['b']} V at {w}/{l} um: {1e3 * predicted:.6f} mV, "
          f"by hand {1e3 * expected:.6f} mV")
    assert predicted == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("measured, passes", [
    (11.49, True), (11.51, False), (8.51, True), (8.49, False),
])
def test_held_out_check_at_its_limit(measured, passes):
    deviation, passed = characterise.held_out_check(10.0, measured, 0.15)
    print(f"predicted 10 mV, measured {measured} mV: {100 * deviation:+.1f}%, passed {passed}")
    assert passed is passes


# Kit mismatch coefficient

def test_kit_sigma_of_the_lvt_dut_by_hand():
    hand = 5.456e-3 / math.sqrt(0.42 * 0.15)
    read = kit.mismatch_sigma("sky130A", LVT, 0.42, 0.15)
    print(f"nfet_01v8_lvt 0.42/0.15 um: hand {1e3 * hand:.3f} mV, read from the kit {1e3 * read:.3f} mV")
    assert read == pytest.approx(hand, rel=1e-9)
    assert kit.mismatch_shape("sky130A", LVT, 3.36, 2.4) == pytest.approx(1.0)


def test_kit_sigma_of_a_minimum_nfet_by_hand():
    w, l = 0.42, 0.15

    # geometry factors of delvto in the nfet_01v8 subcircuit
    factor = ((0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
              * (0.001 * 56 / (w * l) + 0.999))
    hand = 3.356e-3 * factor / math.sqrt(w * l)
    read = kit.mismatch_sigma("sky130A", NFET, w, l)
    print(f"nfet_01v8 0.42/0.15 um: factor {factor:.4f}, hand {1e3 * hand:.2f} mV, "
          f"read from the kit {1e3 * read:.2f} mV")
    assert factor == pytest.approx(4.147, abs=1e-3)
    assert read == pytest.approx(hand, rel=1e-9)


# Design keys

@pytest.mark.parametrize("old, new, key, message", [
    ("widths = [0.42, 0.84, 1.68, 3.36, 6.72]", "widths = [0.42, 0.84, 1.68, 3.36]",
     "characterise.widths", "at least 5"),
    ("lengths = [0.15, 0.3, 0.6, 1.2, 2.4]", "lengths = [0.1, 0.3, 0.6, 1.2, 2.4]",
     "characterise.lengths", "outside the model bins"),
    ("widths = [0.42, 0.84, 1.68, 3.36, 6.72]", "widths = [0.42, 0.84, 1.68, 3.36, 2000.0]",
     "characterise.widths", "outside the model bins"),
    ("held_out = [[0.6, 0.2], [2.0, 1.0]]", "held_out = [[0.6, 0.2], [0.42, 0.15]]",
     "characterise.held_out", "on the fitted grid"),
    ("held_out = [[0.6, 0.2], [2.0, 1.0]]", "held_out = [[0.6, 0.2], [2.0, 30.0]]",
     "characterise.held_out", "outside the model bins"),
    ("gmin = 1e-24", "gmin = 1e-12", "characterise.gmin", "at most 1e-18"),
    ("held_out_seed = 900001", "held_out_seed = 1040", "characterise.held_out_seed", "overlap"),
    ("fit_temperature = 27.0", "fit_temperature = 30.0", "characterise.fit_temperature",
     "not one of"),
    ('corner = "tt_mm"', 'corner = "tt"', "characterise.corner", "draws no mismatch"),
    ('corner = "tt_mm"', 'corner = "xx_mm"', "characterise.corner", "no section"),
    ('devices = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"]',
     'devices = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]',
     "characterise.devices", "unknown nfet"),
    ("gate_step = 0.01", "gate_step = 0.03", "characterise.gate_step", "whole steps"),
    ("samples = 400\n", "", "characterise.samples", "missing key"),
    ("samples = 400", 'samples = "400"', "characterise.samples", "expected int"),
    ("junction_perimeters = [1.5, 5.0, 20.0]", "junction_perimeters = [0.3, 5.0]",
     "characterise.junction_perimeters", "exceed the junction width"),
    ("tolerance = 0.15", "tolerance = 0.15\nspread = 3", "characterise.spread", "unknown key"),
    ("widths = [0.42, 1.68]", "widths = [0.42]", "characterise.quick.widths", "at least 2"),
    ("held_out_seed = 800001", "held_out_seed = 505", "characterise.quick.held_out_seed",
     "overlap"),
])
def test_bad_characterise_keys_are_refused(tmp_path, old, new, key, message):
    print(f"checking that {key} is refused: {message}")
    path = variant(tmp_path, old, new)
    with pytest.raises(design.DesignError) as caught:
        design.load(path)
    print(f"  {caught.value}")
    assert key in str(caught.value)
    assert message in str(caught.value)


def test_design_without_a_characterise_table_is_refused():
    print("running characterise on a design without a [characterise] table")
    loaded = design.load(DESIGN)
    loaded["characterise"] = None
    with pytest.raises(characterise.CharacteriseError, match=r"no \[characterise\] table"):
        characterise.run(loaded, RUNS / "unused", build=RUNS)
    assert not (RUNS / "unused").exists()


# Short form of the characterisation

@pytest.fixture(scope="module")
def quick(tmp_path_factory):
    """Run the reduced grid through the command line once."""
    out = tmp_path_factory.mktemp("quick") / "characterisation"
    print(f"\nrunning bowtreesizer characterise --quick with {WORKERS} workers into {out}")
    status = cli.main(["characterise", str(DESIGN), "--quick", "--out", str(out),
                       "--workers", str(WORKERS), "--build", str(RUNS / "quick")])
    return status, out


def read_header(path):
    return [line for line in path.read_text().splitlines() if line.startswith("#")]


def read_rows(path):
    """Columns of a characterisation table as arrays, numbers where they parse."""
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    columns = {}
    for key in rows[0]:
        values = [row[key] for row in rows]
        try:
            columns[key] = np.array([float(value) for value in values])
        except ValueError:
            columns[key] = np.array(values)
    return columns


def test_quick_run_writes_every_table(quick):
    status, out = quick
    assert status == 0
    names = sorted(path.name for path in out.iterdir())
    print(f"wrote {names}")
    assert names == ["distributions_nfet_01v8.csv", "distributions_nfet_01v8_lvt.csv",
                     "fit.json", "junction.csv"]
    for name in names[:2] + names[3:]:
        header = read_header(out / name)
        assert header[1].startswith("# command: bowtreesizer characterise ")
        assert "--quick" in header[1]
        assert header[2].startswith("# seeds: fit 501 to 508, held out 800001 to 800004")
    record = json.loads((out / "fit.json").read_text())
    assert record["command"].startswith("bowtreesizer characterise ")
    assert record["seeds"].startswith("fit 501 to 508")
    assert not list(out.parent.glob(".characterisation.*"))


def test_quick_run_splits_the_terminal_current(quick):
    status, out = quick
    for name in ("distributions_nfet_01v8.csv", "distributions_nfet_01v8_lvt.csv"):
        rows = read_rows(out / name)
        worst = float(np.max(rows["sense_deviation_max_a"]))
        print(f"{name}: sense source against the sum of the BSIM4 parts, worst {worst:.3g} A, "
              f"smallest median terminal current {rows['terminal_median_a'].min():.3g} A")
        assert worst < characterise.SENSE_FLOOR + characterise.SPLIT_LIMIT * rows["terminal_p95_a"].max()
        assert (rows["terminal_median_a"] > 0).all()
        assert (rows["terminal_median_a"] >= rows["channel_median_a"]).all()
        assert (rows["junction_median_a"] > 0).all()


def check_held_out(record):
    for name, device in record["devices"].items():
        for entry in device["held_out"]:
            print(f"{name} {entry['w']:g}/{entry['l']:g} um: predicted {entry['predicted_mv']:.2f} mV "
                  f"from {entry['fit_samples']} fit samples, measured {entry['measured_mv']:.2f} mV "
                  f"from {entry['samples']} samples (seeds {entry['seeds']}), "
                  f"{100 * entry['deviation']:+.1f}%")
            fit_seeds = {deck["seed"] for deck in record["decks"] if deck["role"] == "grid"}
            assert not {int(seed) for seed in entry["seeds"].split()} & fit_seeds
            assert abs(entry["measured_mv"] / entry["predicted_mv"] - 1) <= 0.15
            assert entry["passed"]


def check_kit(record):
    lvt = record["devices"]["nfet_01v8_lvt"]
    print(f"nfet_01v8_lvt: fitted A_VT {lvt['shaped']['a_vt_mv_um']:.3f} mV um, "
          f"kit 5.456 mV um by hand")
    assert lvt["shaped"]["a_vt_mv_um"] == pytest.approx(5.456, rel=KIT_TOLERANCE)

    # compare nfet_01v8 at its minimum size with the hand value of the kit
    nfet = record["devices"]["nfet_01v8"]
    w, l = 0.42, 0.15
    hand = 3.356 * 4.1469 / math.sqrt(w * l)
    g = next(entry["g"] for entry in nfet["shaped"]["geometries"]
             if (entry["w"], entry["l"]) == (w, l))
    fitted = math.sqrt((nfet["shaped"]["a_vt_mv_um"] * g / math.sqrt(w * l)) ** 2
                       + (nfet["shaped"]["b_mv"] or 0.0) ** 2)
    print(f"nfet_01v8 0.42/0.15 um: fitted sigma {fitted:.2f} mV, kit {hand:.2f} mV by hand, "
          f"fitted A_VT {nfet['shaped']['a_vt_mv_um']:.3f} mV um against 3.356")
    assert fitted == pytest.approx(hand, rel=KIT_TOLERANCE)
    assert nfet["shaped"]["a_vt_mv_um"] == pytest.approx(3.356, rel=KIT_TOLERANCE)


def test_quick_held_out_geometries_match_the_fit(quick):
    status, out = quick
    check_held_out(json.loads((out / "fit.json").read_text()))


def test_quick_fit_matches_the_kit(quick):
    status, out = quick
    check_kit(json.loads((out / "fit.json").read_text()))


def test_quick_junction_leakage_at_100c_by_hand(quick):
    status, out = quick
    rows = read_rows(out / "junction.csv")

    # scale jss = 2.75e-3 A/m2 and jsws = 6e-10 A/m of the cards from tnom = 30 degC
    kelvin, nominal = 373.15, 303.15
    gap = lambda t: 1.16 - 7.02e-4 * t ** 2 / (t + 1108.0)
    boltzmann = 8.617333e-5
    scale = math.exp((gap(nominal) / (boltzmann * nominal) - gap(kelvin) / (boltzmann * kelvin)
                      + 2 * math.log(kelvin / nominal)) / 1.2928)
    area, perimeter = 2.75e-15 * scale, 6e-16 * scale
    hot = np.flatnonzero(rows["temp_c"] == 100.0)
    assert hot.size == 2
    for index in hot:
        found_area, found_perimeter = rows["j_area_a_per_um2"][index], rows["j_perimeter_a_per_um"][index]
        print(f"{rows['device'][index]} at 100 degC: J_A {1e12 * found_area:.3f} pA/um2 "
              f"(hand {1e12 * area:.3f}), J_P {1e12 * found_perimeter:.3f} pA/um "
              f"(hand {1e12 * perimeter:.3f}), gate edge {rows['gate_edge_um'][index]:.3f} um")
        assert found_area == pytest.approx(area, rel=0.05)
        assert found_perimeter == pytest.approx(perimeter, rel=0.05)


def test_committed_results():
    path = DATA / "fit.json"
    print(f"reading {path}")
    assert path.is_file(), f"{path} is missing; run bowtreesizer characterise"
    record = json.loads(path.read_text())
    print(f"made by: {record['command']}")
    assert "--quick" not in record["command"]
    check_held_out(record)
    check_kit(record)


# Seeds

def test_seeds_repeat_and_differ():
    loaded = design.load(DESIGN)
    section = loaded["characterise"]["quick"]
    first = characterise.Batch("seed41_a", LVT, 0.42, 0.15, 30, 41, "grid", False)
    batches = [first, dataclasses.replace(first, name="seed41_b"),
               dataclasses.replace(first, name="seed42", seed=42)]
    print("running 30 samples with seed 41 twice and with seed 42 once")
    results = characterise.simulate(batches, section, "sky130A", RUNS / "seeds", WORKERS)
    same = results["seed41_a"]["vth"], results["seed41_b"]["vth"]
    other = results["seed42"]["vth"]
    print(f"seed 41: {same[0][0, :3]} and {same[1][0, :3]} V, seed 42: {other[0, :3]} V")
    assert np.array_equal(*same)
    assert not np.allclose(same[0], other)


# Failures

WRAPPER = '''#!{python}
import pathlib
import subprocess
import sys

mode = {mode!r}
deck = pathlib.Path(sys.argv[-1])
if mode == "failed":
    deck.write_text(deck.read_text().replace(".control", "XBROKEN 1 2 nosuchcell\\n.control", 1))
status = subprocess.run([{ngspice!r}] + sys.argv[1:]).returncode
folder = deck.parent
if mode == "missing":
    (folder / "zero_1.txt").unlink()
elif mode == "truncated":
    table = folder / "sweep_1.txt"
    text = table.read_text()
    table.write_text(text[: len(text) // 2])
elif mode == "garbled":
    table = folder / "zero_0.txt"
    lines = table.read_text().splitlines()
    words = lines[1].split()
    words[3] = "1.2.3e-1x"
    lines[1] = " ".join(words)
    table.write_text("\\n".join(lines) + "\\n")
elif mode == "log_cut":
    log = deck.with_suffix(".log")
    log.write_text(log.read_text().replace("CHARACTERISE END", ""))
sys.exit(status)
'''


@pytest.mark.parametrize("mode, message", [
    ("missing", "ngspice wrote no zero_1.txt"),
    ("truncated", "cut"),
    ("garbled", "not a number"),
    ("log_cut", "stops before its end"),
    ("failed", "ngspice failed"),
])
def test_bad_ngspice_output_fails_and_leaves_nothing(tmp_path, mode, message):
    print(f"running the quick grid on one worker with ngspice output {mode}")
    wrapper = tmp_path / "ngspice_wrapper"
    wrapper.write_text(WRAPPER.format(python=sys.executable, mode=mode,
                                      ngspice=shutil.which("ngspice")))
    wrapper.chmod(0o755)
    out = tmp_path / "results" / "characterisation"
    with pytest.raises(characterise.CharacteriseError) as caught:
        characterise.run(design.load(DESIGN), out, build=RUNS / mode, workers=1, quick=True,
                         ngspice=str(wrapper))
    print(f"  {caught.value}")
    assert message in str(caught.value)
    assert not out.exists()
    assert not (tmp_path / "results").exists() or not any((tmp_path / "results").iterdir())


def test_missing_ngspice_fails(tmp_path):
    print("running the quick grid with an ngspice that is not installed")
    out = tmp_path / "characterisation"
    with pytest.raises(characterise.CharacteriseError, match="no-such-ngspice is not on PATH"):
        characterise.run(design.load(DESIGN), out, build=RUNS / "absent", workers=1, quick=True,
                         ngspice="no-such-ngspice")
    assert not out.exists()


def test_nokit_fails_and_writes_nothing(tmp_path, capsys):
    print("running characterise on a design whose kit is nokit")
    path = variant(tmp_path, 'kit = "sky130A"', 'kit = "nokit"')
    out = tmp_path / "characterisation"
    status = cli.main(["characterise", str(path), "--out", str(out), "--build",
                       str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(f"  exit {status}: {error.strip()}")
    assert status == 2
    assert "design.kit" in error and "'nokit' is not installed" in error
    assert not out.exists()
    assert not (tmp_path / "build").exists()


# Tables

@pytest.mark.parametrize("size", [2, 3])
def test_slope_needs_three_thresholds(size):
    vth = np.array([0.40, 0.42, 0.44])[:size]
    channel = 1e-12 * 10 ** (-(vth - 0.40) / 0.080)
    found = characterise._slope(vth, channel)
    print(f"{size} thresholds: {found} mV per decade")
    if size < 3:
        assert math.isnan(found)
    else:
        assert found == pytest.approx(80.0, rel=1e-9)


def test_each_geometry_is_predicted_with_its_b_term():
    counts = [400] * len(GRID)
    floored = [math.sqrt((5e-3 / math.sqrt(w * l)) ** 2 + 2e-3 ** 2) for w, l in GRID]
    fit = characterise.pelgrom_fit(GRID, floored, counts)
    assert fit["b_term"]
    for entry in fit["geometries"]:
        hand = math.sqrt(fit["a_vt"] ** 2 / (entry["w"] * entry["l"]) + fit["b"] ** 2)
        print(f"{entry['w']:g}/{entry['l']:g} um: {1e3 * entry['predicted']:.5f} mV against "
              f"{1e3 * hand:.5f} mV by hand")
        assert entry["predicted"] == pytest.approx(hand, rel=1e-12)
        assert entry["residual"] == pytest.approx(0.0, abs=1e-3)
