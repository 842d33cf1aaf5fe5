# Core netlist structure

import re
from collections import Counter
from pathlib import Path

import pytest

from bowtreesizer import design, netlist

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.fixture(scope="module")
def core(loaded):
    """Flatten the core netlist into (path, model, nodes) device records."""
    text = netlist.render_core(loaded)
    devices = [(path, model, nodes) for path, model, nodes, _ in netlist.flatten(text, "tsense256")]
    print(f"flattened {len(devices)} devices")
    return devices


def test_device_counts(core):
    models = Counter(model for _, model, _ in core)
    duts = [d for d in core if re.search(r"/XDUT\d?$", d[0])]
    refs = [d for d in core if re.search(r"/XREF\d?$", d[0])]
    print(f"{len(duts)} DUTs, {len(refs)} reference devices")
    assert len(duts) == 256
    assert len(refs) == 1
    assert all(model == "sky130_fd_pr__nfet_01v8_lvt" for _, model, _ in duts + refs)
    detector_lvt = sum(1 for path, model, _ in core
                       if path.startswith("/XDET") and model == "sky130_fd_pr__nfet_01v8_lvt")
    assert models["sky130_fd_pr__nfet_01v8_lvt"] == 256 + 1 + detector_lvt


def level_of(path):
    """Tree level of a switch or keeper from its instance path."""
    top = path.split("/")[1]
    if top.startswith(("XLEAF", "XREFLEAF", "XSTUB", "XQUAD", "XREFQUAD")):
        return 4
    return int(re.match(r"X[LR](\d)", top).group(1))


@pytest.mark.parametrize("level, count", [(1, 5), (2, 20), (3, 68), (4, 260)])
def test_switch_and_keeper_counts(core, level, count):
    switches = [d for d in core if re.search(r"/XSW\d?$", d[0]) and level_of(d[0]) == level]
    keepers = [d for d in core if re.search(r"/XKP\d?$", d[0]) and level_of(d[0]) == level]
    print(f"level {level}: {len(switches)} switches, {len(keepers)} keepers")
    assert len(switches) == count
    assert len(keepers) == count


def path_gates(core, leaf_drain):
    """Gate nets of the switches from VCL down to one leaf node."""
    by_source = {}
    for path, model, (drain, gate, source, bulk) in core:
        if re.search(r"/XSW\d?$", path):
            by_source[source] = (drain, gate)
    gates, node = [], leaf_drain
    while node != "VCL":
        node, gate = by_source[node]
        gates.append(gate)
    return list(reversed(gates))


@pytest.mark.parametrize("k", [0, 255, 37, 198, 198, 37])
def test_dut_select_lines(core, loaded, k):
    dut = next(d for d in core if d[0] == netlist.sensing_device(loaded, k))
    gates = path_gates(core, dut[2][0])
    expected = [f"SEL1_{k // 64}", f"SEL2_{(k // 16) % 4}", f"SEL3_{(k // 4) % 4}", f"SEL4_{k % 4}"]
    print(f"DUT {k}: {gates}")
    assert gates == expected


def test_reference_select_lines(core, loaded):
    ref = next(d for d in core if d[0] == netlist.sensing_device(loaded, 256))
    assert path_gates(core, ref[2][0]) == ["SEL1_4", "SEL2_0", "SEL3_0", "SEL4_0"]


def test_unequal_duts_differ_in_both_orders(core, loaded):
    first = path_gates(core, next(d for d in core if d[0] == netlist.sensing_device(loaded, 37))[2][0])
    second = path_gates(core, next(d for d in core if d[0] == netlist.sensing_device(loaded, 198))[2][0])
    assert first != second and second != first


def test_keepers_hold_the_complement(core):
    for path, model, (drain, gate, source, bulk) in core:
        if re.search(r"/XKP\d?$", path):
            assert drain == "VDD"
            twin = next(d for d in core if re.search(r"/XSW\d?$", d[0]) and d[2][2] == source)
            assert gate == twin[2][1].replace("_", "_N_", 1), path


def test_no_pfet_on_a_discharge_path(core):
    path_nodes = {"VCL"}
    for path, model, nodes in core:
        if re.search(r"/XSW\d?$", path):
            path_nodes.update((nodes[0], nodes[2]))
    offenders = [d for d in core if "pfet" in d[1] and {d[2][0], d[2][2]} & path_nodes]
    print(f"{len(path_nodes)} path nodes, {len(offenders)} pfets on them")
    assert not offenders


def test_every_device_has_diffusion_areas(loaded):
    text = netlist.render_core(loaded)
    devices = [line for line in text.splitlines() if "sky130_fd_pr__" in line]
    assert devices
    for line in devices:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in line, line
        assert " m=" not in line


def reached_devices(core, asserted):
    """Leaf devices whose drain the closed switches join to VCL."""
    links = {}
    for path, model, (drain, gate, source, bulk) in core:
        if re.search(r"/XSW\d?$", path) and gate in asserted:
            links.setdefault(drain, set()).add(source)
            links.setdefault(source, set()).add(drain)
    seen, frontier = {"VCL"}, ["VCL"]
    while frontier:
        for node in links.get(frontier.pop(), ()):
            if node not in seen:
                seen.add(node)
                frontier.append(node)
    return sorted(path for path, model, nodes in core
                  if re.search(r"/X(DUT|REF)\d?$", path) and nodes[0] in seen)


@pytest.mark.parametrize("k", [0, 255, 37, 198])
def test_one_dut_reached(core, loaded, k):
    asserted = {f"SEL1_{k // 64}", f"SEL2_{(k // 16) % 4}", f"SEL3_{(k // 4) % 4}", f"SEL4_{k % 4}"}
    assert reached_devices(core, asserted) == [netlist.sensing_device(loaded, k)]


def test_only_code_zero_reaches_the_reference(core, loaded):
    reached_codes = []
    for code in range(64):
        asserted = {"SEL1_4", f"SEL2_{code // 16}", f"SEL3_{(code // 4) % 4}", f"SEL4_{code % 4}"}
        reached = reached_devices(core, asserted)
        assert reached in ([], [netlist.sensing_device(loaded, 256)]), reached
        if reached:
            reached_codes.append(code)
    print(f"lower codes that reach the reference: {reached_codes}")
    assert reached_codes == [0]
