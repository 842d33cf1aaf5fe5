# Design file reader

import shutil
from pathlib import Path

import pytest

from bowtreesizer import design
from variants import variant

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "tsense256.toml"


def test_default_design_reads():
    print("reading the default design")
    loaded = design.load(DESIGN)
    assert loaded["design"]["leaves"] == 256
    assert loaded["device"]["dut"] == {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 0.42, "l": 0.15}


@pytest.mark.parametrize("old, new, key", [
    ('leaves = 256\n', '', "design.leaves"),
    ('arity = 4', 'arity = "4"', "design.arity"),
    ('model = "sky130_fd_pr__nfet_01v8_lvt"\nw = 0.42', 'model = "sky130_fd_pr__nfet_01v8_zvt"\nw = 0.42', "device.dut.model"),
    ('[device.switch]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.42',
     '[device.switch]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.41', "device.switch.w"),
    ('kit = "sky130A"', 'kit = "nokit"', "design.kit"),
    ('[detector.x2]\ninput = { model = "sky130_fd_pr__nfet_01v8", w = 0.84, l = 0.15',
     '[detector.x2]\ninput = { model = "sky130_fd_pr__nfet_01v8", w = 0.84, l = 0.149',
     "detector.x2.input.l"),
    ('degeneration = { model = "sky130_fd_pr__nfet_01v8", w',
     'degeneration = { model = "sky130_fd_pr__nfet_01v8_zvt", w', "detector.x1.degeneration.model"),
    ('[detector.x2]\n', '[detector.x2]\ncomparator = 1\n', "detector.x2.comparator"),
    ('[detector.x2]\ninput = { model = "sky130_fd_pr__nfet_01v8", w = 0.84, l = 0.15, stack = 4 }\n',
     '[detector.x2]\n', "detector.x2.input"),
    ('structure = "leafquad"', 'structure = "ring"', "tree.structure"),
    ('structure = "leafquad"', '', "tree.structure"),
    ('[tree]\n', '[trees]\n', "tree"),
    ('timeout_multiple = 480', 'timeout_multiple = 119', "conversion.timeout_multiple"),
    ('k = 16', 'k = 0', "conversion.k"),
    ('reference_ratio = 16', 'reference_ratio = 8', "conversion.reference_ratio"),
    ('reference_ratio = 16', 'reference_ratio = 24', "conversion.reference_ratio"),
    ('reference_ratio = 16', 'reference_ratio = "16"', "conversion.reference_ratio"),
    ('reference_ratio = 16\n', '', "conversion.reference_ratio"),
    ('precharge_time = 1e-6', 'precharge_time = "1u"', "conversion.precharge_time"),
    ('load_capacitance = 0.0', 'load_capacitance = -1e-15', "conversion.load_capacitance"),
    ('clock_hz = 1e7', 'clock_hz = 0.0', "conversion.clock_hz"),
])
def test_bad_design_is_refused(tmp_path, old, new, key):
    print(f"checking that {key} is refused")
    path = variant(tmp_path, old, new)
    out = tmp_path / "out"
    with pytest.raises(design.DesignError) as caught:
        design.load(path)
    assert str(path) in str(caught.value)
    assert key in str(caught.value)
    assert not out.exists()


def test_width_at_minimum_is_accepted(tmp_path):
    print("checking that a width at the model's minimum reads")
    old = 'w = 0.84, l = 1.0 }\nset = { model = "sky130_fd_pr__nfet_01v8", w = 0.42,'
    path = variant(tmp_path, old, old.replace("w = 0.42", "w = 0.420"))
    assert design.load(path)["detector"]["x1"]["set"]["w"] == 0.42


def test_missing_and_garbled_files_fail(tmp_path):
    print("checking a missing and a garbled design file")
    with pytest.raises(design.DesignError, match="file not found"):
        design.load(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(DESIGN.read_text()[:200] + "\n[device\n")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(garbled)


def test_cli_writes_nothing_on_a_bad_design(tmp_path):
    print("checking that emit writes nothing for a bad design")
    from bowtreesizer import cli
    path = variant(tmp_path, 'kit = "sky130A"', 'kit = "nokit"')
    build = tmp_path / "build"
    assert cli.main(["emit", str(path), "--build", str(build)]) == 2
    assert not build.exists()


@pytest.mark.parametrize("old, new, key", [
    ("populations = 200000", "populations = 99999", "ranks.populations"),
    ("vds = 0.45", "vds = 2.0", "ranks.vds"),
    ("vds = 0.45", 'vds = "0.45"', "ranks.vds"),
    ('corners = ["tt", "ss", "ff"]', 'corners = ["tt", "sf"]', "ranks.corners"),
    ('corners = ["tt", "ss", "ff"]', 'corners = ["tt", "tt"]', "ranks.corners"),
    ("temperatures = [0.0, 5.0,", "temperatures = [5.0,", "ranks.temperatures"),
    ("deltas = [0.030,", "deltas = [-0.030,", "ranks.deltas"),
    ("shift_step = 0.0025", "shift_step = 0.02", "ranks.shift_step"),
    ("-0.010, -0.005]", "-0.010, 0.0]", "ranks.offsets"),
    ("[ranks]", "[rank]", "ranks"),
    ("vm2 = 0.3", "vm2 = 0.7", "window.vm2"),
    ("vm1 = 0.6", "vm1 = 1.4", "window.vm1"),
    ("margin = 0.05", "margin = 0", "window.margin"),
])
def test_bad_rank_study_or_window_is_refused(tmp_path, old, new, key):
    print(f"checking that {key} is refused")
    path = variant(tmp_path, old, new)
    with pytest.raises(design.DesignError) as caught:
        design.load(path)
    assert key in str(caught.value)


def test_rank_populations_at_the_least_count_read(tmp_path):
    path = variant(tmp_path, "populations = 200000", "populations = 100000")
    assert design.load(path)["ranks"]["populations"] == 100000
