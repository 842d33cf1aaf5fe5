# ngspice bench runner

import math
import os
import re
import subprocess
from pathlib import Path

import jinja2

from . import kit as kitlib
from . import netlist

BENCHES = Path(__file__).resolve().parent / "benches"
RUNS = Path("build") / "bench_runs"
GMIN = 1e-18
MARK = "RESULT"

# Scan both streams, because ngspice in batch mode reports a bad line, a missing
# vector or a failed analysis on them and still exits with 0. A pseudo-transient
# fallback for the operating point counts as a failure, because it can settle on a
# false point.
TROUBLE = re.compile(r"error|abort|no convergence|singular matrix|timestep too small"
                     r"|iteration limit|simulation interrupted|source stepping failed"
                     r"|transient op started", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def render(template, kit="sky130A", gmin=GMIN, **values):
    """Render a deck template of the package's benches with the model library and gmin filled in."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template(template).render(
        library=kitlib.model_library(kit), gmin=gmin, **values)


def dut_line(design, name, nodes):
    """DUT instance line with the drawn diffusions of the core's leaf cell."""
    devices = design["device"]
    return netlist.device(name, nodes, devices["dut"],
                          *netlist.dut_regions(devices, design["tree"]["structure"]))


def check_settings(deck):
    """Refuse a deck that does not set gmin at 1e-18 S or lower and one thread."""
    gmins = re.findall(r"^\s*\.options?\b.*\bgmin\s*=\s*([0-9.eE+-]+)", deck,
                       re.IGNORECASE | re.MULTILINE)
    if not gmins:
        raise BenchError("deck sets no gmin in .options")
    for value in gmins:
        if float(value) > GMIN:
            raise BenchError(f"deck sets gmin={value}, above {GMIN:g} S")
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.MULTILINE):
        raise BenchError("deck does not set num_threads=1")


def parse(text, expected, name="bench"):
    """Collect 'RESULT key value' lines, raising on a garbled line or a missing key."""
    results = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != MARK:
            continue
        if len(words) != 3:
            raise BenchError(f"{name}: garbled result line {line.strip()!r}")
        key, value = words[1], words[2]
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name}: {key} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name}: {key} is {value}")
        if key in results:
            raise BenchError(f"{name}: {key} is printed twice")
        results[key] = number
    missing = [key for key in expected if key not in results]
    if missing:
        raise BenchError(f"{name}: no result for {', '.join(missing)}")
    return results


def run(name, deck, expected, runs=RUNS, ngspice="ngspice"):
    """Run one deck in build/bench_runs/<name>/ and return its results by key."""
    check_settings(deck)
    folder = Path(runs) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck)

    # run ngspice in batch mode on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.spice"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{name}: {ngspice} is not on PATH") from None
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)

    # check the exit code and both streams
    trouble = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines()
               if TROUBLE.search(line)]
    if done.returncode != 0:
        raise BenchError(f"{name}: {ngspice} exited with {done.returncode}, see {folder}: "
                         f"{'; '.join(trouble[:5])}")
    if trouble:
        raise BenchError(f"{name}: ngspice reported: {'; '.join(trouble[:5])}")
    return parse(done.stdout, expected, name)


def check_shift(results, shift, name="bench"):
    """Refuse a run whose DUT did not move by the asked delvto shift."""
    applied = results["delvto.shifted"] - results["delvto.unshifted"]
    if abs(applied - shift) > 1e-6:
        raise BenchError(f"{name}: delvto moved by {1e3 * applied:.3f} mV, not "
                         f"{1e3 * shift:.3f} mV")
