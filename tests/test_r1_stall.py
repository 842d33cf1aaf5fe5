# R1 stall level and knee of one selected path

import csv
import json
import math
import re
from pathlib import Path

import pytest

from bowtreesizer import bench, design, netlist, order

ROOT = Path(__file__).resolve().parent.parent
RANKS = ROOT / "data" / "ranks" / "tsense256.json"
CHARACTERISATION = ROOT / "data" / "characterisation"
RUNS = ROOT / bench.RUNS
PROBABILITY = 0.95
LOAD = "8f"
START = 1.0
SETTLED = 0.5e-3
AGREEMENT = 2e-3
LAG = 0.01
SWEEP_STEP = 0.005
HAND_TOLERANCE = 0.05
SHIFT_AGREEMENT = 0.03

# Points of the review's stall bench, the sign-off corners and the crossings
CASES = [
    ("tt_0c_1v8", "tt", 0, 1.8, "review"),
    ("tt_27c_1v8", "tt", 27, 1.8, "corner"),
    ("tt_125c_1v95", "tt", 125, 1.95, "crossing"),
    ("ss_0c_1v4", "ss", 0, 1.4, "corner"),
    ("ss_0c_1v8", "ss", 0, 1.8, "review"),
    ("ss_100c_1v4", "ss", 100, 1.4, "crossing"),
    ("ff_100c_1v95", "ff", 100, 1.95, "corner"),
    ("ff_m40c_1v4", "ff", -40, 1.4, "crossing"),
    ("ff_0c_1v95", "ff", 0, 1.95, "crossing"),
]
IDS = [case[0] for case in CASES]

# Points that miss the window, each listed in signoff/pending
STALL_MISSES = {}
KNEE_MISSES = {}

PORTS = {
    "tsense_node4": ["PARENT", "CHILD0", "CHILD1", "CHILD2", "CHILD3", "SEL0", "SEL1", "SEL2",
                     "SEL3", "SEL_N0", "SEL_N1", "SEL_N2", "SEL_N3", "VDD", "VSS"],
    "tsense_switch": ["PARENT", "CHILD", "SEL", "SEL_N", "VDD", "VSS"],
    "tsense_leaf": ["PARENT", "SEL", "SEL_N", "VDD", "VSS"],
    "tsense_leafquad": ["PARENT", "SEL0", "SEL1", "SEL2", "SEL3", "SEL_N0", "SEL_N1", "SEL_N2",
                        "SEL_N3", "VDD", "VSS"],
}

# Level 4 of the deck's path in each structure, leaf 0 selected: instance
# lines, the selected leaf node and the selected DUT below the path instance
LEVEL4 = {
    "leaf": (["XLEAF0 N3 VDD 0 VDD 0 tsense_leaf"]
             + [f"XLEAF{index} N3 0 VDD VDD 0 tsense_leaf" for index in (1, 2, 3)],
             "XLEAF0.LEAF", "xleaf0.xdut"),
    "leafquad": (["XQUAD N3 VDD 0 0 0 0 VDD VDD VDD VDD 0 tsense_leafquad"],
                 "XQUAD.LEAF0", "xquad.xdut0"),
}

# Take the knee where the leaf lags a held VCL by 10 mV. Below it the closed
# switches pass the DUT current with a negligible drop, above it the DUT drain
# stops following VCL, and the sweep starts at 0 V so that a knee below VM1
# still reads as a level.
KNEE_DEFINITION = (
    f"knee: the held VCL, swept from 0 V to VDD in {1e3 * SWEEP_STEP:g} mV steps, at which the "
    f"selected DUT's drain (leaf) first lags VCL by more than {1e3 * LAG:g} mV")


def listed(misses):
    """Parameter sets with a strict xfail on every listed miss."""
    return [pytest.param(*case, id=case[0], marks=pytest.mark.xfail(strict=True, reason=misses[case[0]]))
            if case[0] in misses else pytest.param(*case, id=case[0]) for case in CASES]


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.fixture(scope="module")
def rank():
    """Rank n, sigma(Vth) and the weak end of rank n's interval from the rank record."""
    record = json.loads(RANKS.read_text())
    n, sigma, leaves = record["n"], record["sigma_vth"], record["leaves"]
    shift = order.rank_quantile(n, leaves, sigma, PROBABILITY)
    return {"n": n, "leaves": leaves, "sigma": sigma, "shift": shift,
            "expected": record["expected_shift"][1]}


@pytest.fixture(scope="module")
def window(loaded):
    return loaded["window"]


def settling(corner, temp):
    """Transient length that lets the weakest DUT settle, in s."""
    # Give the points at 0 degC and below 1000 s, because there the rank-n DUT
    # draws 0.2 to 7 fA and needs up to a minute to take 8 fF down by 1 V.
    return 1000.0 if temp <= 0 else 100.0


def check_log(name):
    """Refuse a run in which an operating point fell back to ngspice's pseudo-transient."""
    # The runner passes these notes, but the fallback's result has not settled
    # on femtoampere nodes and put false knees 150 mV low at -40 degC.
    folder = RUNS / name
    text = (folder / "stdout.txt").read_text() + (folder / "stderr.txt").read_text()
    fallbacks = [line.strip() for line in text.splitlines()
                 if re.search(r"source stepping failed|transient op started", line, re.IGNORECASE)]
    if fallbacks:
        raise bench.BenchError(f"{name}: ngspice fell back to a pseudo-transient operating point: "
                               f"{'; '.join(fallbacks[:3])}")


@pytest.fixture(scope="module")
def stall(loaded, rank):
    """Run one deck per corner on first use and keep its results."""
    cells = netlist.cells(loaded)
    precharge = loaded["device"]["precharge"]
    dut = loaded["device"]["dut"]["model"]
    switch = loaded["device"]["switch"]["model"]
    level4, leaf, selected = LEVEL4[loaded["tree"]["structure"]]
    used = ["tsense_node4", "tsense_switch", level4[0].split()[-1]]
    cache = {}

    def levels(corner):
        if corner not in cache:
            cases = []
            for name, case_corner, temp, vdd, kind in CASES:
                if case_corner != corner:
                    continue
                stop = settling(corner, temp)
                cases.append({"name": name, "temp": temp, "vdd": vdd, "step": stop / 1000,
                              "stop": stop, "max_step": stop / 200, "late": 0.9 * stop})
            deck = bench.render(
                "stall.spice.j2", kit=loaded["design"]["kit"], corner=corner, cases=cases,
                cells=[{"name": name, "ports": cells[name][0], "lines": cells[name][1]}
                       for name in used],
                level4=level4, leaf=leaf,
                precharge=netlist.device("PRE", ["VDD", "PRE", "VCL", "0"], precharge,
                                         netlist.region(precharge["w"], netlist.CONTACTED),
                                         netlist.region(precharge["w"], netlist.CONTACTED)),
                load=LOAD, start=START, shift=rank["shift"],
                stall_probe=f"m.xstall.{selected}.m{dut}", knee_probe=f"m.xknee.{selected}.m{dut}",
                switch_probe=f"m.xknee.xl1.xsw0.m{switch}", lag=LAG, sweep_step=SWEEP_STEP)
            keys = ["delvto.unshifted", "delvto.shifted"] + [
                f"{case['name']}.{key}" for case in cases
                for key in ("level", "leaf", "open", "dut", "delvto", "knee_delvto", "late", "final",
                            "knee", "follower", "switch_vth_zero", "switch_vth", "switch_vgs", "switch_vds",
                            "switch_source", "knee_leaf", "knee_dut")]
            names = ", ".join(f"{case['temp']} degC {case['vdd']} V" for case in cases)
            print(f"running the stall and knee deck at {corner}: {names}", flush=True)
            cache[corner] = bench.run(f"r1_stall_{corner}", deck, keys, runs=RUNS)
            check_log(f"r1_stall_{corner}")
        return cache[corner]

    return levels


def test_cells_have_the_ports_the_deck_wires(loaded):
    cells = netlist.cells(loaded)
    for name, ports in PORTS.items():
        print(f"{name}: {' '.join(cells[name][0])}")
        assert cells[name][0] == ports


def test_rank_shift_applies_through_delvto(loaded, rank):
    shift = rank["shift"]
    print(f"rank n = {rank['n']} of {rank['leaves']}, sigma(Vth) = {1e3 * rank['sigma']:.2f} mV: "
          f"weak end of the {PROBABILITY:.0%} interval {1e3 * shift:+.2f} mV, "
          f"expected shift {1e3 * rank['expected']:+.2f} mV")
    assert shift > rank["expected"]

    # compare the shifted DUT with the unshifted one and with a gate offset
    dut = loaded["device"]["dut"]
    deck = bench.render("shift.spice.j2", kit=loaded["design"]["kit"], corner="tt", temp=27,
                        vds=0.3, shift=shift, probe=f"m.xdut.m{dut['model']}",
                        dut=bench.dut_line(loaded, "DUT", ["DRAIN", "GATE", "0", "0"]))
    keys = ["gate.current", "plain.current", "plain.vth", "shifted.current", "shifted.vth"]
    results = bench.run("r1_rank_shift", deck, keys)
    ratio = results["shifted.current"] / results["plain.current"]
    print(f"tt, 27 degC, VDS 0.3 V: unshifted {results['plain.current']:.4e} A, "
          f"shifted {results['shifted.current']:.4e} A (ratio {ratio:.4f}), "
          f"gate at {-1e3 * shift:.2f} mV {results['gate.current']:.4e} A")
    print(f"vth {results['plain.vth']:.6f} V unshifted, {results['shifted.vth']:.6f} V shifted")
    assert results["shifted.vth"] - results["plain.vth"] == pytest.approx(shift, abs=1e-5)
    assert ratio < 0.7

    # Allow 3% between the two, which BSIM4 puts 1.7% apart at a 25 mV shift and 2.1% at 30.9 mV.
    assert results["shifted.current"] == pytest.approx(results["gate.current"], rel=SHIFT_AGREEMENT, abs=0)


@pytest.mark.parametrize("name, corner, temp, vdd, kind", CASES, ids=IDS)
def test_discharge_settles_at_the_operating_point(stall, rank, name, corner, temp, vdd, kind):
    results = stall(corner)
    level, late, final = (results[f"{name}.{key}"] for key in ("level", "late", "final"))
    stop = settling(corner, temp)
    print(f"\n{corner}, {temp} degC, {vdd} V ({kind}): VCL stalls at {1e3 * level:.2f} mV, "
          f"DUT at rank n draws {results[f'{name}.dut']:.4e} A, leaf {1e3 * results[f'{name}.leaf']:.2f} mV, "
          f"open child {results[f'{name}.open']:.3f} V")
    print(f"DUT delvto {1e3 * results[f'{name}.delvto']:.3f} mV in the stall path and "
          f"{1e3 * results[f'{name}.knee_delvto']:.3f} mV in the knee path, the corner's "
          f"{1e3 * results['delvto.unshifted']:.3f} mV plus {1e3 * rank['shift']:.2f} mV")
    for path in ("delvto", "knee_delvto"):
        assert results[f"{name}.{path}"] == pytest.approx(results["delvto.unshifted"] + rank["shift"],
                                                          abs=1e-5)

    # check that the transient settled and agrees with the operating point
    print(f"transient from {START} V: {1e3 * late:.3f} mV at {0.9 * stop:g} s, "
          f"{1e3 * final:.3f} mV at {stop:g} s; settled means under {1e3 * SETTLED:g} mV over the "
          f"last tenth and within {1e3 * AGREEMENT:g} mV of the operating point")
    assert abs(final - late) < SETTLED, f"{name}: VCL still moves {1e3 * (final - late):.3f} mV"
    assert abs(final - level) < AGREEMENT, \
        f"{name}: transient {1e3 * final:.2f} mV against operating point {1e3 * level:.2f} mV"


@pytest.mark.parametrize("name, corner, temp, vdd, kind", listed(STALL_MISSES))
def test_stall_level_is_below_vm2(stall, window, name, corner, temp, vdd, kind):
    level = stall(corner)[f"{name}.level"]
    limit = window["vm2"] - window["margin"]
    verdict = "pass" if level <= limit else "MISS"
    print(f"\n{name}: VCL stalls at {1e3 * level:.2f} mV against VM2 - margin = {1e3 * limit:.0f} mV, {verdict}")
    assert level <= limit, f"MISS {corner} {temp} degC {vdd} V: VCL stalls at {1e3 * level:.1f} mV"


@pytest.mark.parametrize("name, corner, temp, vdd, kind", listed(KNEE_MISSES))
def test_knee_is_above_vm1(stall, window, name, corner, temp, vdd, kind):
    results = stall(corner)
    knee = results[f"{name}.knee"]
    limit = window["vm1"] + window["margin"]
    verdict = "pass" if knee >= limit else "MISS"
    print(f"\n{KNEE_DEFINITION}")
    print(f"{name}: knee {1e3 * knee:.1f} mV, leaf {1e3 * results[f'{name}.knee_leaf']:.1f} mV "
          f"with DUT current {results[f'{name}.knee_dut']:.4e} A there, leaf {1e3 * results[f'{name}.follower']:.1f} mV "
          f"with VCL at VDD")
    print(f"{name}: knee {1e3 * knee:.1f} mV against VM1 + margin = {1e3 * limit:.0f} mV, {verdict}")
    assert knee >= limit, f"MISS {corner} {temp} degC {vdd} V: knee at {1e3 * knee:.1f} mV"


def characterised(model, w, l, temp):
    """Mean threshold and subthreshold slope of one geometry from the characterisation table."""
    path = CHARACTERISATION / f"distributions_{model.removeprefix('sky130_fd_pr__')}.csv"
    rows = csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#"))
    for row in rows:
        if (row["role"], float(row["w_um"]), float(row["l_um"]), float(row["temp_c"])) == ("grid", w, l, temp):
            return float(row["vth_mean_v"]), float(row["slope_mv_per_decade"]) / 1e3
    raise AssertionError(f"{path.name} has no grid row for {w}/{l} um at {temp} degC")


def test_knee_hand_check_at_tt_27(stall, loaded):
    name, corner, temp, vdd, kind = CASES[IDS.index("tt_27c_1v8")]
    results = stall(corner)
    switch = loaded["device"]["switch"]
    knee, vth, current = (results[f"{name}.{key}"] for key in ("knee", "switch_vth", "knee_dut"))
    plain_vth, slope = characterised(switch["model"], switch["w"], switch["l"], temp)
    threshold_current = loaded["characterise"]["threshold_current"] * switch["w"] / switch["l"]
    print(f"\n{KNEE_DEFINITION}")
    print(f"{corner}, {temp} degC, {vdd} V: top switch at the knee has its source at "
          f"{results[f'{name}.switch_source']:.3f} V and passes {current:.3e} A, model Vth "
          f"{results[f'{name}.switch_vth_zero']:.3f} V at zero source bias and {vth:.3f} V there")
    print(f"characterised {switch['model']} {switch['w']}/{switch['l']} um at {temp} degC: "
          f"Vth {plain_vth:.3f} V at {threshold_current:.2e} A, slope {1e3 * slope:.1f} mV per decade")

    # take the gate drive below Vth by the decades from threshold current down to the DUT current
    decades = math.log10(threshold_current / current)
    gate_drive = vth - slope * decades
    hand = vdd - gate_drive
    print(f"hand: VGS = {vth:.3f} V - {decades:.2f} decades x {1e3 * slope:.1f} mV = {gate_drive:.3f} V, "
          f"knee = VDD - VGS = {hand:.3f} V")
    print(f"simulated knee {knee:.3f} V ({1e3 * (knee - hand):+.1f} mV from the hand figure); "
          f"VDD - Vth alone gives {vdd - vth:.3f} V, VDD - 0.5 V gives {vdd - 0.5:.2f} V, "
          f"VGS at the knee {results[f'{name}.switch_vgs']:.3f} V")
    assert knee == pytest.approx(hand, abs=HAND_TOLERANCE)


def test_table_of_every_point(stall, window, rank):
    vm1, vm2, margin = window["vm1"], window["vm2"], window["margin"]
    print(f"\nstall level and knee with the DUT at {1e3 * rank['shift']:+.2f} mV "
          f"(rank n = {rank['n']}, {PROBABILITY:.0%} weak end), VM1 = {vm1} V, VM2 = {vm2} V, "
          f"margin {1e3 * margin:.0f} mV")
    print(KNEE_DEFINITION)
    print(f"{'point':<14} {'kind':<8} {'corner':<6} {'T/degC':>6} {'VDD/V':>5} {'stall/mV':>9} "
          f"{'VM2-stall':>9} {'knee/mV':>8} {'knee-VM1':>8} {'verdict':<16}")
    stall_misses, knee_misses = set(), set()
    levels, knees = {}, {}
    for name, corner, temp, vdd, kind in CASES:
        results = stall(corner)
        level, knee = results[f"{name}.level"], results[f"{name}.knee"]
        levels[name], knees[name] = level, knee
        notes = []
        if level > vm2 - margin:
            stall_misses.add(name)
            notes.append("stall MISS")
        if knee < vm1 + margin:
            knee_misses.add(name)
            notes.append("knee MISS")
        print(f"{name:<14} {kind:<8} {corner:<6} {temp:>6} {vdd:>5.2f} {1e3 * level:>9.2f} "
              f"{1e3 * (vm2 - level):>9.1f} {1e3 * knee:>8.1f} {1e3 * (knee - vm1):>8.1f} "
              f"{', '.join(notes) or 'pass':<16}")
    print(f"margins in mV, each must reach {1e3 * margin:.0f} mV")
    highest = max(levels, key=levels.get)
    lowest = min(knees, key=knees.get)
    print(f"highest stall level {1e3 * levels[highest]:.2f} mV at {highest}, "
          f"lowest knee {1e3 * knees[lowest]:.1f} mV at {lowest}")
    print(f"listed stall misses: {', '.join(sorted(STALL_MISSES)) or 'none'}; "
          f"listed knee misses: {', '.join(sorted(KNEE_MISSES)) or 'none'}")
    assert stall_misses == set(STALL_MISSES), "the stall misses differ from the listed ones"
    assert knee_misses == set(KNEE_MISSES), "the knee misses differ from the listed ones"
