# R1 stall level of VCL on one selected path

from pathlib import Path

import pytest
from scipy.stats import norm

from bowtreesizer import bench, design, netlist

ROOT = Path(__file__).resolve().parent.parent
LEAVES = 256
RANK = 224
SIGMA_VTH = 0.0217
VM2 = 0.2
LOAD = "8f"
START = 1.0
STOP = 100.0
SETTLED = 0.5e-3
AGREEMENT = 2e-3
CASES = [
    ("tt_0c_1v8", "tt", 0, 1.8),
    ("tt_27c_1v8", "tt", 27, 1.8),
    ("ss_0c_1v4", "ss", 0, 1.4),
    ("ss_0c_1v8", "ss", 0, 1.8),
    ("ff_100c_1v95", "ff", 100, 1.95),
]
PORTS = {
    "tsense_node4": ["PARENT", "CHILD0", "CHILD1", "CHILD2", "CHILD3", "SEL0", "SEL1", "SEL2",
                     "SEL3", "SEL_N0", "SEL_N1", "SEL_N2", "SEL_N3", "VDD", "VSS"],
    "tsense_switch": ["PARENT", "CHILD", "SEL", "SEL_N", "VDD", "VSS"],
    "tsense_leaf": ["PARENT", "SEL", "SEL_N", "VDD", "VSS"],
}


def rank_shift():
    """Vth shift of rank n from the order statistic's normal quantile."""
    z = norm.ppf(RANK / LEAVES)
    return z, z * SIGMA_VTH


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.fixture(scope="module")
def stall(loaded):
    """Run one stall deck per corner on first use and keep its results."""
    cells = netlist.cells(loaded)
    precharge = loaded["device"]["precharge"]
    probe = f"m.xleaf0.xdut.m{loaded['device']['dut']['model']}"
    cache = {}

    def levels(corner):
        if corner not in cache:
            cases = [{"name": name, "temp": temp, "vdd": vdd}
                     for name, case_corner, temp, vdd in CASES if case_corner == corner]
            deck = bench.render(
                "stall.spice.j2", kit=loaded["design"]["kit"], corner=corner, cases=cases,
                cells=[{"name": name, "ports": cells[name][0], "lines": cells[name][1]}
                       for name in PORTS],
                precharge=netlist.device("PRE", ["VDD", "PRE", "VCL", "0"], precharge,
                                         netlist.region(precharge["w"], netlist.CONTACTED),
                                         netlist.region(precharge["w"], netlist.CONTACTED)),
                load=LOAD, start=START, shift=rank_shift()[1], probe=probe,
                step=STOP / 1000, stop=STOP, max_step=STOP / 200, late=0.9 * STOP)
            keys = ["delvto.unshifted", "delvto.shifted"] + [
                f"{case['name']}.{key}" for case in cases
                for key in ("level", "leaf", "open", "dut", "delvto", "late", "final")]
            print(f"running the stall deck at {corner}", flush=True)
            cache[corner] = bench.run(f"r1_stall_{corner}", deck, keys)
        return cache[corner]

    return levels


def test_cells_have_the_ports_the_deck_wires(loaded):
    cells = netlist.cells(loaded)
    for name, ports in PORTS.items():
        print(f"{name}: {' '.join(cells[name][0])}")
        assert cells[name][0] == ports


def test_rank_shift_applies_through_delvto(loaded):
    z, shift = rank_shift()
    print(f"rank {RANK} of {LEAVES}: z = {z:.4f}, shift = {1e3 * shift:.2f} mV "
          f"at sigma(Vth) = {1e3 * SIGMA_VTH} mV")
    dut = loaded["device"]["dut"]
    deck = bench.render("shift.spice.j2", kit=loaded["design"]["kit"], corner="tt", temp=27,
                        vds=0.3, shift=shift, probe=f"m.xdut.m{dut['model']}",
                        dut=bench.dut_line(loaded, "DUT", ["DRAIN", "GATE", "0", "0"]))
    keys = ["gate.current", "plain.current", "plain.vth", "shifted.current", "shifted.vth"]
    results = bench.run("r1_rank_shift", deck, keys)

    # compare the shifted DUT with the unshifted one and with a gate offset
    ratio = results["shifted.current"] / results["plain.current"]
    print(f"tt, 27 degC, VDS 0.3 V: unshifted {results['plain.current']:.4e} A, "
          f"shifted {results['shifted.current']:.4e} A (ratio {ratio:.4f}), "
          f"gate at -{1e3 * shift:.2f} mV {results['gate.current']:.4e} A")
    print(f"vth {results['plain.vth']:.6f} V unshifted, {results['shifted.vth']:.6f} V shifted")
    assert results["shifted.vth"] - results["plain.vth"] == pytest.approx(shift, abs=1e-5)
    assert ratio < 0.7
    assert results["shifted.current"] == pytest.approx(results["gate.current"], rel=0.02, abs=0)


@pytest.mark.parametrize("name, corner, temp, vdd", CASES, ids=[case[0] for case in CASES])
def test_stall_level_is_below_vm2(stall, name, corner, temp, vdd):
    results = stall(corner)
    level = results[f"{name}.level"]
    late, final = results[f"{name}.late"], results[f"{name}.final"]
    shift = rank_shift()[1]
    print(f"\n{corner}, {temp} degC, {vdd} V: VCL stalls at {1e3 * level:.2f} mV "
          f"(operating point), DUT at rank n draws {results[f'{name}.dut']:.4e} A, "
          f"leaf node {1e3 * results[f'{name}.leaf']:.2f} mV, open child {results[f'{name}.open']:.3f} V")
    print(f"transient from {START} V: {1e3 * late:.3f} mV at {0.9 * STOP:g} s, "
          f"{1e3 * final:.3f} mV at {STOP:g} s")
    print(f"DUT delvto {1e3 * results[f'{name}.delvto']:.3f} mV, the corner's "
          f"{1e3 * results['delvto.unshifted']:.3f} mV plus {1e3 * shift:.2f} mV for rank n")
    assert results[f"{name}.delvto"] == pytest.approx(results["delvto.unshifted"] + shift, abs=1e-5)

    # check that the transient settled and agrees with the operating point
    print(f"settled when VCL moves less than {1e3 * SETTLED:g} mV over the last tenth of the "
          f"transient and lies within {1e3 * AGREEMENT:g} mV of the operating point")
    assert abs(final - late) < SETTLED, f"{name}: VCL still moves {1e3 * (final - late):.3f} mV"
    assert abs(final - level) < AGREEMENT, \
        f"{name}: transient {1e3 * final:.2f} mV against operating point {1e3 * level:.2f} mV"

    verdict = "below VM2" if level < VM2 else "MISS, above VM2"
    print(f"{name}: {1e3 * level:.2f} mV, {verdict} = {VM2} V")
    assert level < VM2, f"MISS {corner} {temp} degC {vdd} V: VCL stalls at {level:.3f} V"


def test_worst_corner(stall):
    levels = {(name, corner, temp, vdd): stall(corner)[f"{name}.level"]
              for name, corner, temp, vdd in CASES}
    print("\nstall level of VCL with the DUT at rank n")
    for (name, corner, temp, vdd), level in levels.items():
        print(f"  {corner} {temp:>3} degC {vdd:.2f} V  {1e3 * level:7.2f} mV")
    (name, corner, temp, vdd), level = max(levels.items(), key=lambda item: item[1])
    print(f"worst corner: {corner}, {temp} degC, {vdd} V at {1e3 * level:.2f} mV, "
          f"{1e3 * (VM2 - level):.1f} mV below VM2")
    assert level < VM2
