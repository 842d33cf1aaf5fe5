# ngspice session

import shutil

import pytest

from bowtreesizer import bench, session

DIVIDER = """* divider in a session
.options gmin=1e-18
VIN IN 0 1
RTOP IN OUT 1k
RBOTTOM OUT 0 3k
.control
set num_threads=1
echo "RESULT loaded 1"
.endc
.end
"""


@pytest.fixture
def runs(request):
    """Empty run folder of this test under build/bench_runs/session/."""
    folder = bench.RUNS / "session" / request.node.name.replace("[", "_").rstrip("]")
    shutil.rmtree(folder, ignore_errors=True)
    return folder


def divider_output(run):
    return run.command(["op", "let out = v(OUT)", 'echo "RESULT out $&out"'], ["out"], "op")["out"]


def test_one_load_serves_several_analyses(runs):
    print("loading a divider once and changing its source between two operating points")
    with session.Session("divider", DIVIDER, runs, expected=["loaded"]) as run:
        first = divider_output(run)
        run.command(["alter VIN dc=2"], [], "alter")
        second = divider_output(run)
    print(f"out {first} V, then {second} V")
    assert run.loaded == {"loaded": 1.0}
    assert (first, second) == (pytest.approx(0.75), pytest.approx(1.5))
    assert "took" in (runs / "divider" / "transcript.txt").read_text()


def test_error_in_a_step_fails(runs):
    with session.Session("divider", DIVIDER, runs) as run:
        with pytest.raises(bench.BenchError, match="reported during bad"):
            run.command(["let out = v(NOWHERE)"], [], "bad")


def test_missing_result_fails(runs):
    with session.Session("divider", DIVIDER, runs) as run:
        with pytest.raises(bench.BenchError, match="no result for level"):
            run.command(["op"], ["level"], "op")


def test_listing_is_read_without_the_trouble_check(runs):
    with session.Session("divider", DIVIDER, runs) as run:
        run.command(["option"], [], "options", check=False)
        print(run.printed[:200])
        assert "reltol" in run.printed


def test_ngspice_that_quits_fails(runs):
    with session.Session("divider", DIVIDER, runs) as run:
        with pytest.raises(bench.BenchError, match="ngspice ended during quit"):
            run.command(["quit"], [], "quit")


def test_missing_ngspice_fails(runs):
    with pytest.raises(bench.BenchError, match="not on PATH"):
        session.Session("divider", DIVIDER, runs, ngspice="no-such-ngspice")


def test_deck_without_gmin_fails(runs):
    with pytest.raises(bench.BenchError, match="gmin"):
        session.Session("divider", DIVIDER.replace(".options gmin=1e-18\n", ""), runs)
