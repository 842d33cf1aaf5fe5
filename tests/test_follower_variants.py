# Variants of the well follower for the sizing study

import importlib.util
from pathlib import Path

import pytest

from bowtreesizer import netlist

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("follower_variants", ROOT / "scripts" / "follower_variants.py")
variants = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(variants)

TABLE = netlist.FOLLOWER_DEVICES


def test_resize_changes_only_the_named_device():
    rows = variants.resized(TABLE, {"SINK": (4.0, 0.5)}, {}, None)
    changed = [(old, new) for old, new in zip(TABLE, rows) if old != new]
    print(f"changed rows: {changed}")
    assert len(rows) == len(TABLE)
    assert [new for _, new in changed] == [("SINK", "WELL", "GATE", "VSS", "VSS", netlist.NFET, 4.0, 0.5)]


def test_pull_up_count_repeats_the_first_device():
    for count in (3, 9):
        rows = variants.resized(TABLE, {}, {}, count)
        pull_ups = [row for row in rows if row[0].startswith("PU")]
        print(f"{count} pull-ups asked, {len(pull_ups)} drawn")
        assert [row[0] for row in pull_ups] == [f"PU{index}" for index in range(count)]
        assert {row[1:] for row in pull_ups} == {next(row for row in TABLE if row[0] == "PU0")[1:]}


def test_model_change_keeps_the_size():
    rows = variants.resized(TABLE, {}, {"INV": netlist.PFET + "_lvt"}, None)
    (inv,) = [row for row in rows if row[0] == "INV"]
    print(f"INV becomes {inv}")
    assert inv[5] == "sky130_fd_pr__pfet_01v8_lvt" and inv[6:] == (8.0, 4.0)


@pytest.mark.parametrize("sizes, models", [({"NOSUCH": (1.0, 1.0)}, {}), ({}, {"NOSUCH": netlist.PFET})])
def test_unknown_device_fails(sizes, models):
    with pytest.raises(variants.VariantError) as error:
        variants.resized(TABLE, sizes, models, None)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("text", ["SINK=4", "SINK=4/x", "SINK", "SINK=4/0.5/1"])
def test_garbled_size_fails(text):
    with pytest.raises(variants.VariantError) as error:
        variants.parse_size(text)
    print(f"{text!r} refused: {error.value}")


@pytest.mark.parametrize("text", ["INV=", "INV=pfet_lvt", "=sky130_fd_pr__pfet_01v8_lvt"])
def test_garbled_model_fails(text):
    with pytest.raises(variants.VariantError) as error:
        variants.parse_model(text)
    print(f"{text!r} refused: {error.value}")


def test_netlist_reads_the_table_at_each_call(monkeypatch):
    monkeypatch.setattr(netlist, "FOLLOWER_DEVICES", variants.resized(TABLE, {}, {}, 2))
    lines = netlist.follower_devices()
    pull_ups = [line for line in lines if line.startswith("XPU")]
    print(f"{len(pull_ups)} pull-up lines after the table changed")
    assert len(pull_ups) == 2
