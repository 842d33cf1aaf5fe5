# Energy budget of a reading

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from bowtreesizer import budget, core, design

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "tsense256.spice"
ASSERTED = {"SEL1_4", "SEL2_0", "SEL3_0", "SEL4_0"}


def device(path, drain="D", gate="G", source="S", bulk="VSS"):
    return core.Device(path, "sky130_fd_pr__nfet_01v8", drain, gate, source, bulk, {"w": "0.42"})


@pytest.mark.parametrize("path, group", [
    ("/XPRE", "precharge"), ("/XREFQUAD/XREF0", "reference"), ("/XQUAD_0_0_0/XKP3", "keepers"),
    ("/XL1/XKP0", "keepers"), ("/XQUAD_3_3_3/XDUT2", "duts"), ("/XL2_0/XSW1", "switches"),
    ("/XDET1/XLOAD", "x1"), ("/XDET2/XPRE", "x2"),
])
def test_devices_fall_into_their_groups(path, group):
    assert budget.group_of(device(path)) == group


@pytest.mark.parametrize("path", ["/XQUAD_0_0_0/XDUTX", "/XCL", "/XDET3/XLOAD"])
def test_device_of_no_group_fails(path):
    with pytest.raises(budget.BudgetError, match="no group"):
        budget.group_of(device(path))


@pytest.mark.parametrize("node, group, expected", [
    ("VDD", "keepers", "VDD_keepers"), ("VDD", "x2", "VDD_x2"), ("VSS", "duts", "VSS_DUTS"),
    ("VSS", "keepers", "0"), ("SEL1_4", "switches", "SEL_HIGH"), ("SEL1_0", "switches", "0"),
    ("SEL2_N_0", "keepers", "0"), ("SEL2_N_1", "keepers", "SEL_HIGH"), ("VCL", "switches", "VCL"),
    ("/XQUAD_0_0_0/LEAF1", "duts", "F_XQUAD_0_0_0_LEAF1"),
])
def test_nets_of_the_flattened_deck(node, group, expected):
    assert budget.flat_node(node, group, ASSERTED) == expected


def test_unknown_net_fails():
    with pytest.raises(budget.BudgetError, match="unexpected net"):
        budget.flat_node("NOWHERE", "keepers", ASSERTED)


def test_flattened_core_keeps_every_device_off_the_bare_rails():
    devices, ports = core.kit_devices(NETLIST.read_text())
    lines, groups = budget.flat_lines(devices, ASSERTED)
    words = [word for line in lines for word in line.split()[1:5]]
    print(f"{len(lines)} device lines, groups drawing from VDD {groups}")
    assert len(lines) == len(devices)
    assert "VDD" not in words and "VSS" not in words
    assert groups == ["keepers", "x1", "x2", "precharge", "reference"]
    assert all("VDD" not in line.split() for line in budget.receiver_lines(ports))


STATIC = {"currents": {"keepers": 1.0e-9, "x1": 0.25e-9, "x2": 0.25e-9, "receivers": 1e-12,
                       "duts": 0.9e-9},
          "total": 1.501e-9, "precharge": 50e-15}


def cycles(reference=2.0):
    return {"dut1": {"cycle": 0.002, "charge": 60e-15}, "dut2": {"cycle": 0.012, "charge": 70e-15},
            "reference": {"cycle": reference, "charge": 4e-12}}


@pytest.mark.parametrize("references", [1, 16])
def test_parts_add_up_to_the_reading(references):
    found = budget.contributions(STATIC, cycles(), 100e-15, references, 16)
    time = 16 * 0.014 + references * 2.0
    drawn = 16 * 130e-15 + references * 4e-12
    discharges = 32 + references
    hand_edges = 1.8 * (drawn - 1.501e-9 * time - 50e-15 * discharges)
    print(f"{references} reference discharges: parts {found['parts']}, total {found['total'] * 1e9:.6g} nJ")
    assert found["time"] == pytest.approx(time)
    assert found["parts"]["keepers"] == pytest.approx(1.8 * 1e-9 * time)
    assert found["parts"]["precharge charge"] == pytest.approx(1.8 * 50e-15 * discharges)
    assert found["parts"]["selection"] == pytest.approx(1.8 * 100e-15 * discharges)
    assert found["parts"]["edges, crowbar and settling"] == pytest.approx(hand_edges)
    assert "duts" not in found["parts"]
    assert sum(found["parts"].values()) == pytest.approx(found["total"], rel=1e-9)
    assert found["total"] == pytest.approx(1.8 * (drawn + 100e-15 * discharges))


@pytest.mark.parametrize("references", [0, 17, "1", None])
def test_reference_count_out_of_range_fails(references):
    with pytest.raises(budget.BudgetError, match="reference discharges"):
        budget.contributions(STATIC, cycles(), 100e-15, references, 16)


def test_missing_or_empty_cycle_fails():
    partial = cycles()
    partial.pop("dut2")
    with pytest.raises(budget.BudgetError, match="no cycle of dut2"):
        budget.contributions(STATIC, partial, 100e-15, 1, 16)
    with pytest.raises(budget.BudgetError, match="no time or charge"):
        budget.contributions(STATIC, cycles(reference=None), 100e-15, 1, 16)


@pytest.mark.parametrize("hand, fails", [(1.0499e-9, False), (1.0501e-9, True), (0.9501e-9, False),
                                         (0.9499e-9, True)])
def test_hand_figure_just_inside_and_past_its_tolerance(hand, fails):
    found = {"ff": {"hand_duts": hand, "static": {"currents": {"duts": 1e-9}}}}
    print(f"hand {hand:g} A against 1e-9 A: fails {fails}")
    if fails:
        with pytest.raises(budget.BudgetError, match="hand figure"):
            budget.check_hand(found)
    else:
        budget.check_hand(found)


@pytest.mark.parametrize("hand, measured", [(1e-9, 0.0), (0.0, 1e-9), (float("nan"), 1e-9), (1e-9, -1e-9)])
def test_hand_figure_of_no_current_fails(hand, measured):
    found = {"ff": {"hand_duts": hand, "static": {"currents": {"duts": measured}}}}
    with pytest.raises(budget.BudgetError, match="by hand"):
        budget.check_hand(found)


def test_unknown_corner_fails(capsys):
    assert budget.main(["--corners", "nokit"]) == 1
    assert "corners must be among" in capsys.readouterr().err


def test_unselected_duts_at_ff_against_single_devices(tmp_path):
    loaded = design.load(ROOT / "designs" / "tsense256.toml")
    print("simulating the static currents of the core at ff, 27 degC and 1.8 V", flush=True)
    static = budget.static_currents(loaded, NETLIST, "ff", tmp_path)
    level = sum(static["levels"].values()) / len(static["levels"])
    hand = budget.hand_duts(loaded, "ff", level, static["duts"], tmp_path)
    share = hand / static["currents"]["duts"] - 1
    print(f"{static['duts']} unselected DUTs draw {static['currents']['duts'] * 1e12:.5g} pA, the same "
          f"number of single DUTs at {level:.4f} V draw {hand * 1e12:.5g} pA ({100 * share:+.2f}%); "
          f"leaves at {static['levels']}")
    assert static["duts"] == 256
    assert abs(share) <= budget.HAND_TOLERANCE
    assert max(static["levels"].values()) - min(static["levels"].values()) < 0.1
    assert static["currents"]["keepers"] >= static["currents"]["duts"]


@pytest.mark.parametrize("total, fails", [(1.0e-9 * (1 + 0.9e-3), False), (1.0e-9 * (1 + 1.1e-3), True),
                                          (1.0e-9 * (1 - 0.9e-3), False), (1.0e-9 * (1 - 1.1e-3), True),
                                          (float("nan"), True)])
def test_groups_must_add_up_to_the_supply(total, fails):
    currents = {"keepers": 0.6e-9, "x1": 0.2e-9, "x2": 0.2e-9, "duts": 0.59e-9}
    print(f"groups draw 1 nA, supply {total!r} A: fails {fails}")
    if fails:
        with pytest.raises(budget.BudgetError, match="add up|draw"):
            budget.check_closure(currents, total, "ff")
    else:
        budget.check_closure(currents, total, "ff")


# Corner run and record with stand-in benches

def stand_in_bench(monkeypatch, offset):
    """Replace the simulations of one corner, with the bench's energy off the parts by the given share."""
    static = dict(STATIC, duts=255, levels={"X1": 1.2, "X2": 1.2}, vcl=(1.2, 1.2))
    made = {kind: SimpleNamespace(cycle=entry["cycle"], charge=entry["charge"], count=100, timed_out=False)
            for kind, entry in cycles().items()}
    total = budget.contributions(static, cycles(), 100e-15, 1, 16)["total"]
    monkeypatch.setattr(budget, "static_currents", lambda *args, **kwargs: static)
    monkeypatch.setattr(budget, "hand_duts", lambda *args, **kwargs: 0.9e-9)
    monkeypatch.setattr(budget.conversion, "run", lambda args: (
        made, 100e-15, total * 1e9 * (1 + offset), 1.0, None, {"k": 16}, 1))


@pytest.mark.parametrize("offset, fails", [(0.0, False), (0.5e-6, False), (-0.5e-6, False),
                                           (2e-6, True), (-2e-6, True)])
def test_corner_run_checks_that_the_parts_add_up(monkeypatch, tmp_path, offset, fails):
    stand_in_bench(monkeypatch, offset)
    args = budget.parser().parse_args(["--netlist", str(NETLIST)])
    loaded = design.load(ROOT / "designs" / "tsense256.toml")
    print(f"bench energy off the parts by {offset:+.1e}: refused {fails}")
    if fails:
        with pytest.raises(budget.BudgetError, match="the parts add up"):
            budget.corner_budget(loaded, args, "tt", tmp_path)
    else:
        found = budget.corner_budget(loaded, args, "tt", tmp_path)
        assert found["references"] == 1 and found["discharges"] == 33


def test_main_writes_its_record(monkeypatch, tmp_path, capsys):
    committed = json.loads((ROOT / "data" / "budget" / "tsense256.json").read_text())["corners"]
    monkeypatch.setattr(budget, "corner_budget", lambda design, args, corner, runs: committed[corner])
    out = tmp_path / "budget.json"
    argv = ["--design", str(ROOT / "designs" / "tsense256.toml"), "--corners", "tt,ff", "--out", str(out)]
    assert budget.main(argv) == 0
    record = json.loads(out.read_text())
    print(f"record of {sorted(record['corners'])} from {record['command']}")
    assert record["command"] == "python -m bowtreesizer.budget " + " ".join(argv)
    assert sorted(record["corners"]) == ["ff", "tt"]
    assert record["corners"]["ff"]["energy_nj"] == committed["ff"]["energy_nj"]
