# ngspice bench runner

import shutil

import pytest

from bowtreesizer import bench

GOOD = """* divider
.options gmin=1e-18
VIN IN 0 1
RTOP IN OUT 1k
RBOTTOM OUT 0 3k
.control
set num_threads=1
op
let out = v(OUT)
echo "RESULT out $&out"
{extra}
.endc
.end
"""


def deck(extra=""):
    return GOOD.replace("{extra}", extra)


@pytest.fixture
def runs(request):
    """Empty run folder of this test under build/bench_runs/runner/."""
    folder = bench.RUNS / "runner" / request.node.name.replace("[", "_").rstrip("]")
    shutil.rmtree(folder, ignore_errors=True)
    return folder


def test_good_deck_reads(runs):
    print("running a resistor divider")
    results = bench.run("divider", deck(), ["out"], runs=runs)
    print(f"out = {results['out']} V")
    assert results["out"] == pytest.approx(0.75)
    assert (runs / "divider" / "deck.spice").is_file()
    assert (runs / "divider" / "stdout.txt").is_file()


def test_missing_measurement_raises(runs):
    print("asking for a result the deck does not print")
    with pytest.raises(bench.BenchError, match="no result for level"):
        bench.run("missing", deck(), ["out", "level"], runs=runs)


def test_missing_vector_raises(runs):
    print("printing a vector that does not exist")
    extra = 'let level = v(NOWHERE)\necho "RESULT level $&level"'
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.run("vector", deck(extra), ["out", "level"], runs=runs)


def test_netlist_error_raises(runs):
    print("running a deck with an unknown subcircuit")
    text = deck().replace("RBOTTOM OUT 0 3k", "XBOTTOM OUT 0 nosuchcell")
    with pytest.raises(bench.BenchError, match="exited with 1.*unknown subckt"):
        bench.run("netlist", text, ["out"], runs=runs)


def test_failing_tool_raises(runs):
    print("running a tool that exits with 1 and one that is absent")
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.run("exit", deck(), ["out"], runs=runs, ngspice="false")
    with pytest.raises(bench.BenchError, match="not on PATH"):
        bench.run("absent", deck(), ["out"], runs=runs, ngspice="no-such-ngspice")


@pytest.mark.parametrize("text, message", [
    ("RESULT out\n", "garbled result line"),
    ("RESULT out 0.75 V\n", "garbled result line"),
    ("RESULT out 0.7x5\n", "not a number"),
    ("RESULT out nan\n", "out is nan"),
    ("RESULT out 0.75\nRESULT out 0.75\n", "printed twice"),
    ("out = 0.75\n", "no result for out"),
    ("", "no result for out"),
])
def test_garbled_output_raises(text, message):
    print(f"parsing {text!r}")
    with pytest.raises(bench.BenchError, match=message):
        bench.parse(text, ["out"])


def test_parse_reads_ngspice_numbers():
    print("parsing numbers as ngspice echoes them")
    text = "Note: some chatter\nRESULT current 2.03155E-13\nRESULT level -9.31277e-03\n"
    assert bench.parse(text, ["current", "level"]) == {"current": 2.03155e-13, "level": -9.31277e-3}


@pytest.mark.parametrize("old, new, message", [
    (".options gmin=1e-18\n", "", "no gmin"),
    ("gmin=1e-18", "gmin=1e-12", "above"),
    ("set num_threads=1\n", "", "num_threads"),
], ids=["no_gmin", "high_gmin", "no_thread_setting"])
def test_settings_are_enforced(runs, old, new, message):
    print(f"checking that a deck with {old.strip()!r} changed is refused")
    with pytest.raises(bench.BenchError, match=message):
        bench.run("settings", deck().replace(old, new), ["out"], runs=runs)
    assert not (runs / "settings").exists()


def test_pseudo_transient_fallback_raises(runs):
    print("echoing the line that ngspice prints when it falls back to a transient operating point")
    extra = 'echo "Transient op started"'
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.run("fallback", deck(extra), ["out"], runs=runs)


@pytest.mark.parametrize("applied, fails", [(0.0308805, False), (0.0308825, True), (0.0308795, True)])
def test_shift_check_just_inside_and_past(applied, fails):
    results = {"delvto.unshifted": -0.01, "delvto.shifted": -0.01 + applied}
    print(f"asked 30.881 mV of delvto, applied {1e3 * applied:.4f} mV")
    if fails:
        with pytest.raises(bench.BenchError, match="delvto moved"):
            bench.check_shift(results, 0.030881, "shift")
    else:
        bench.check_shift(results, 0.030881, "shift")
