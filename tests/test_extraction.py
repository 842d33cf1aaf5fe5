# Drawn diffusions against Magic's extraction

import subprocess
from pathlib import Path

import pytest

from bowtreesizer import layout

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 0.05


def devices(path):
    """(model, gate) -> list of {net: (area, perimeter)} for each transistor of a netlist.

    Parallel devices are summed, as netgen merges them, so that a folded device
    meets its fingers.
    """
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "sky130_fd_pr__" not in line or "ad=" not in line:
            continue
        fields = [w for w in words[1:] if "=" not in w]
        values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        drain, gate, source = (n.upper() for n in fields[:3])
        entry = {drain: (float(values["ad"]), float(values["pd"])),
                 source: (float(values["as"]), float(values["ps"]))}
        found.setdefault((fields[-1], gate), []).append(entry)
    return {key: merged(entries) for key, entries in found.items()}


def merged(entries):
    sums = {}
    for entry in entries:
        total = sums.setdefault(frozenset(entry), {net: (0.0, 0.0) for net in entry})
        for net, (area, perimeter) in entry.items():
            total[net] = (total[net][0] + area, total[net][1] + perimeter)
    return list(sums.values())


@pytest.mark.parametrize("cell", [cell for cell in layout.LAYOUT_CELLS if cell != "tsense_well"])
def test_drawn_diffusions_match_the_extraction(cell):
    mag = ROOT / "build" / "layout" / f"{cell}.mag"
    assert mag.exists(), f"{mag} is missing: run make first"
    done = subprocess.run(["signoff", "extract", "signoff/tsense256.toml", cell], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = devices(ROOT / "build" / "extracted" / f"{cell}.spice")
    drawn = devices(ROOT / "build" / "netlist" / f"{cell}.spice")
    assert drawn and sorted(drawn) == sorted(extracted)
    for key, entries in drawn.items():
        for entry in entries:
            match = [e for e in extracted[key] if set(e) == set(entry)]
            assert match, f"{cell}: no extracted {key} on {sorted(entry)}"
            for net, (area, perimeter) in entry.items():
                got_area, got_perimeter = match[0][net]
                print(f"{cell} {key[0].split('__')[1]} gate {key[1]} on {net}: netlist "
                      f"{area}/{perimeter}, Magic {got_area}/{got_perimeter}")
                assert got_area == pytest.approx(area, rel=TOLERANCE)
                assert got_perimeter == pytest.approx(perimeter, rel=TOLERANCE)


def test_isolated_well_extracts_two_nets_and_no_device():
    cell = "tsense_well"
    mag = ROOT / "build" / "layout" / f"{cell}.mag"
    assert mag.exists(), f"{mag} is missing: run make first"
    done = subprocess.run(["signoff", "extract", "signoff/tsense256.toml", cell], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines()

    # Check the ports, that no device is found, and that WELL and DNW stay apart
    assert f".subckt {cell} WELL DNW" in lines
    found = [line for line in lines if line[:1].upper() == "X"]
    print(f"{cell}: {len(found)} devices, {len(lines)} lines")
    assert not found
    assert any(line.split()[1:3] in (["DNW", "WELL"], ["WELL", "DNW"]) for line in lines if line.startswith("C"))
