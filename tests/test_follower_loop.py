# Loop gain of the transistor-level well follower

import math
from pathlib import Path

import pytest

from bowtreesizer import bench, design, follower, netlist, wellbound

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / follower.RUNS / "loop"
MARGIN_LIMIT = 45.0
STEM = "t27.vm1"

# Ideal integrator in place of the follower, a transconductance into a capacitor
INTEGRATOR_GM = 1e-6
INTEGRATOR_C = 1e-12
INTEGRATOR_R = 1e12


def sweep(loop_gain, start, stop, per_decade=follower.PER_DECADE):
    """Points of a loop gain from start to stop Hz, per_decade a decade, as ngspice spaces them."""
    decades = round(math.log10(stop / start))
    return [(start * 10 ** (k / per_decade), loop_gain(start * 10 ** (k / per_decade)))
            for k in range(decades * per_decade + 1)]


def single_pole(f, a=1e3, pole=10.0):
    return a / (1 + 1j * f / pole)


def two_pole(f, a=1e4, first=1.0, second=1e4):
    return a / ((1 + 1j * f / first) * (1 + 1j * f / second))


def printed(points, stem=STEM):
    """The RESULT lines that the loop deck prints for the points, at ngspice's six digits."""
    lines = [f"RESULT {stem}.points {len(points)}"]
    for k, (f, gain) in enumerate(points):
        lines += [f"RESULT {stem}.f.{k} {f:g}", f"RESULT {stem}.re.{k} {gain.real:g}",
                  f"RESULT {stem}.im.{k} {gain.imag:g}"]
    return "\n".join(lines) + "\n"


def extracted(text, stem=STEM):
    results = follower.parse_loop(text, [f"{stem}.points"])
    return follower.margins(follower.loop_response(results, stem))


def test_single_pole_margin_by_hand():
    # |T| = 1 where 1 + (f / 10 Hz)^2 = 1e6, so f = 10 Hz x sqrt(999999) = 9999.995 Hz,
    # where the phase is -atan(999.9995) = -89.9427 degrees, a margin of 90.0573 degrees
    unity = 10.0 * math.sqrt(1e6 - 1)
    margin = 180.0 - math.degrees(math.atan(unity / 10.0))
    found = extracted(printed(sweep(single_pole, 1e-3, 1e7)))
    print(f"single pole: {found['gain']:.3f} dB, unity at {found['unity']:.6g} Hz against {unity:.6g} Hz, "
          f"margin {found['margin']:.4f} deg against {margin:.4f} deg")
    assert margin == pytest.approx(90.0573, abs=1e-4)
    assert found["gain"] == pytest.approx(60.0, abs=1e-3)
    assert found["unity"] == pytest.approx(unity, rel=1e-3)
    assert found["margin"] == pytest.approx(margin, abs=0.05)


def test_two_pole_margin_by_hand():
    # With y = f^2 in Hz^2, |T| = 1 where (1 + y)(1 + y / 1e8) = 1e8, that is
    # y^2 + (1e8 + 1) y - (1e16 - 1e8) = 0, so y = 6.18034e7 and f = 7861.5 Hz,
    # about 1e4 Hz x sqrt((sqrt(5) - 1) / 2). The phase there is
    # -atan(7861.5) - atan(0.78615) = -89.9927 - 38.1727 = -128.165 degrees,
    # a margin of 51.835 degrees.
    b, c = 1e8 + 1, -(1e16 - 1e8)
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    margin = 180.0 - math.degrees(math.atan(unity) + math.atan(unity / 1e4))
    found = extracted(printed(sweep(two_pole, 1e-4, 1e8)))
    print(f"two poles: {found['gain']:.3f} dB, unity at {found['unity']:.6g} Hz against {unity:.6g} Hz, "
          f"margin {found['margin']:.3f} deg against {margin:.3f} deg")
    assert unity == pytest.approx(7861.5, rel=1e-4)
    assert margin == pytest.approx(51.835, abs=1e-3)
    assert found["gain"] == pytest.approx(80.0, abs=1e-3)
    assert found["unity"] == pytest.approx(unity, rel=2e-3)
    assert found["margin"] == pytest.approx(margin, abs=0.2)


def test_phase_unwraps_past_minus_180():
    # three poles at 1 Hz with a gain of 1e4 cross unity near 21.5 Hz, past -180 degrees
    found = follower.margins(sweep(lambda f: 1e4 / (1 + 1j * f) ** 3, 1e-3, 1e4))
    unity = math.sqrt(1e4 ** (2 / 3) - 1)
    print(f"three poles: unity at {found['unity']:.4g} Hz against {unity:.4g} Hz, margin {found['margin']:.2f} deg")
    assert found["unity"] == pytest.approx(unity, rel=5e-3)
    assert found["margin"] == pytest.approx(180.0 - 3 * math.degrees(math.atan(unity)), abs=0.5)
    assert found["margin"] < 0


def test_no_crossing_inside_the_band_fails():
    points = sweep(single_pole, 1e-3, 1e3)
    with pytest.raises(follower.FollowerError, match="does not cross unity") as error:
        extracted(printed(points))
    print(f"refused: {error.value}")


def test_gain_below_unity_fails():
    with pytest.raises(follower.FollowerError, match="never above unity") as error:
        follower.margins(sweep(lambda f: single_pole(f, a=0.5), 1e-3, 1e7))
    print(f"refused: {error.value}")


def test_positive_feedback_fails():
    with pytest.raises(follower.FollowerError, match="positive feedback") as error:
        follower.margins(sweep(lambda f: -single_pole(f), 1e-3, 1e7))
    print(f"refused: {error.value}")


def test_several_crossings_fail():
    # A resonance of Q = 10 at 100 kHz lifts the single pole's 0.1 there by 51 times, above
    # unity again past its first crossing at 10 kHz
    def resonant(f, centre=1e5, q=10.0):
        band = 1j * f / (q * centre) / (1 - (f / centre) ** 2 + 1j * f / (q * centre))
        return single_pole(f) * (1 + 50 * band)

    points = sweep(resonant, 1e-3, 1e7)
    with pytest.raises(follower.FollowerError, match="crosses unity 3 times") as error:
        follower.margins(points)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("line", ["RESULT t27.vm1.re.3 1.0 2.0", "RESULT t27.vm1.re.3 nan",
                                  "RESULT t27.vm1.im.3 -1.2e3x", "RESULT t27.vm1.f.3"])
def test_garbled_data_fails(line):
    lines = [entry for entry in printed(sweep(single_pole, 1e-3, 1e7)).splitlines()
             if entry.split()[1] != line.split()[1]]
    lines.append(line)
    with pytest.raises(follower.FollowerError) as error:
        extracted("\n".join(lines))
    print(f"{line!r} refused: {error.value}")


@pytest.mark.parametrize("key", ["t27.vm1.points", "t27.vm1.f.40", "t27.vm1.re.0", "t27.vm1.im.200"])
def test_missing_data_fails(key):
    text = "".join(line + "\n" for line in printed(sweep(single_pole, 1e-3, 1e7)).splitlines()
                   if line.split()[1] != key)
    with pytest.raises(follower.FollowerError) as error:
        extracted(text)
    print(f"without {key}: {error.value}")


def test_points_beyond_the_count_fail():
    text = printed(sweep(single_pole, 1e-3, 1e7)) + "RESULT t27.vm1.f.9999 1e10\n"
    with pytest.raises(follower.FollowerError, match="beyond the count") as error:
        extracted(text)
    print(f"refused: {error.value}")


def test_frequencies_out_of_order_fail():
    points = sweep(single_pole, 1e-3, 1e7)
    points[10], points[11] = points[11], points[10]
    with pytest.raises(follower.FollowerError, match="do not rise") as error:
        extracted(printed(points))
    print(f"refused: {error.value}")


def loop_results(offset=0.0, sink_ac=1e-10):
    """Canned results of one corner's deck at both temperatures and levels."""
    results = {}
    for temp in (27, 100):
        for name, volts in (("vm1", 0.6), ("vm2", 0.3)):
            stem = f"t{temp}.{name}"
            results.update(follower.parse_loop(printed(sweep(single_pole, 1e-3, 1e7), stem), []))
            results.update({f"{stem}.vcl": volts, f"{stem}.well": volts + offset,
                            f"{stem}.dnw": 0.4, f"{stem}.sink": 1e-10, f"{stem}.sink_ac": sink_ac})
    return results


LEVELS = [{"name": "vm1", "volts": 0.6}, {"name": "vm2", "volts": 0.3}]


def test_rows_of_canned_results():
    rows = follower.loop_rows(loop_results(1e-4), "tt", LEVELS)
    print(f"{len(rows)} rows, the first {rows[0]}")
    assert len(rows) == 4
    assert all(row["margin"] == pytest.approx(90.06, abs=0.05) for row in rows)
    assert all(row["offset"] == pytest.approx(1e-4) for row in rows)


def test_false_operating_point_fails():
    with pytest.raises(follower.FollowerError, match="no operating point") as error:
        follower.loop_rows(loop_results(-0.3), "tt", LEVELS)
    print(f"refused: {error.value}")


def test_ac_at_another_operating_point_fails():
    with pytest.raises(follower.FollowerError, match="another operating point") as error:
        follower.loop_rows(loop_results(sink_ac=2e-10), "tt", LEVELS)
    print(f"refused: {error.value}")


def test_failed_run_raises_the_follower_error(monkeypatch):
    def failed(name, deck, keys, runs):
        raise bench.BenchError(f"{name}: ngspice reported: no convergence in dc operating point")
    monkeypatch.setattr(bench, "run", failed)
    with pytest.raises(follower.FollowerError, match="no convergence") as error:
        follower.run_loop(design.load(ROOT / "designs" / "tsense256.toml"), "tt", runs=RUNS)
    print(f"refused: {error.value}")


def test_loop_lines_follow_the_table(monkeypatch):
    def lines_of(table, compensation):
        monkeypatch.setattr(netlist, "FOLLOWER_DEVICES", table)
        monkeypatch.setattr(netlist, "FOLLOWER_COMPENSATION", compensation)
        return follower.loop_follower_lines()

    table = netlist.FOLLOWER_DEVICES
    closed = netlist.follower_devices(table, netlist.FOLLOWER_COMPENSATION)
    found = lines_of(table, netlist.FOLLOWER_COMPENSATION)
    for before, after in zip(closed, found):
        words, moved = before.split(), after.split()
        if words[0] == f"X{follower.LOOP_INPUT}":
            print(f"{before}\n  -> {after}")
            assert words[2] == "WELL" and moved[2] == follower.LOOP_NODE
            assert moved[:2] + moved[3:] == words[:2] + words[3:]
        else:
            assert moved == ["0" if word == "VSS" else word for word in words]
    assert len(found) == len(closed)

    # a resized input pair and Miller capacitor reach the bench
    resized = tuple(row[:6] + (12.0, 4.0) if row[0] == follower.LOOP_INPUT else row for row in table)
    changed = lines_of(resized, 6e-14)
    print(f"resized: {changed[[line.split()[0] for line in changed].index('XINW')]}, {changed[-1]}")
    assert any(line.startswith(f"XINW MIRROR {follower.LOOP_NODE} ") and " w=12.0 " in line for line in changed)
    assert changed[-1] != found[-1]


def test_unity_gain_of_an_ideal_integrator(tmp_path):
    """The loop deck with an ideal integrator as its cell crosses unity at gm / (2 pi C)."""
    cell = [f"GINT WELL 0 LOOP VCL {INTEGRATOR_GM:g}", f"CINT WELL 0 {INTEGRATOR_C:g}",
            f"RINT WELL 0 {INTEGRATOR_R:g}", "VDNW DNW WELL 0.5"]
    levels = [{"name": "vm1", "volts": 0.6}]
    deck = bench.render(
        "well_loop.spice.j2", corner="tt", vdd=1.8, follower=cell, models=[], load_lines=[],
        levels=levels, temps=(27,), nodeset=lambda n, volts: f"v(WELL_{n})={volts:g}",
        op_values=lambda n: [("vcl", f"v(VCL_{n})"), ("well", f"v(WELL_{n})")], ac_values=lambda n: [],
        band=follower.BAND, per_decade=follower.PER_DECADE, inductance=f"{follower.BREAK_INDUCTANCE:g}",
        capacitance=f"{follower.BREAK_CAPACITANCE:g}")
    keys = follower.loop_keys((27,), levels, ("vcl", "well"), ())
    results = bench.run("integrator", deck, keys, runs=tmp_path)
    found = follower.margins(follower.loop_response(results, "t27.vm1"))
    hand = INTEGRATOR_GM / (2 * math.pi * INTEGRATOR_C)
    print(f"ideal integrator: {found['gain']:.2f} dB, unity at {found['unity']:.6g} Hz against gm / (2 pi C) = "
          f"{hand:.6g} Hz, margin {found['margin']:.2f} deg, well at {results['t27.vm1.well']:.7f} V")
    assert found["gain"] == pytest.approx(20 * math.log10(INTEGRATOR_GM * INTEGRATOR_R), abs=0.01)
    assert found["unity"] == pytest.approx(hand, rel=0.01)
    assert found["margin"] == pytest.approx(90.0, abs=0.5)


# Points that miss, with the figures of the run that doc/sizing.rst gives
CORNERS = tuple(wellbound.CORNERS)
TEMPS = wellbound.TEMPS
MISSES = {
    ("tt", 27, "margin"): "tt 27 degC: phase margin 33.1 deg at VM1 and 28.8 deg at VM2, against 45 deg",
    ("tt", 100, "margin"): "tt 100 degC: phase margin 33.0 deg at VM1 and 28.9 deg at VM2, against 45 deg",
    ("ss", 27, "margin"): "ss 27 degC: phase margin 32.9 deg at VM1 and 30.3 deg at VM2, against 45 deg",
    ("ss", 100, "margin"): "ss 100 degC: phase margin 29.4 deg at VM1 and 27.2 deg at VM2, against 45 deg",
    ("ff", 27, "margin"): "ff 27 degC: phase margin 36.0 deg at VM1 and 31.4 deg at VM2, against 45 deg",
    ("ff", 100, "margin"): "ff 100 degC: phase margin 32.2 deg at VM1 and 29.3 deg at VM2, against 45 deg",
    ("ss", 100, "dnw"): "ss 100 degC: DNW 70.3 mV below WELL at VM1 and 69.6 mV below at VM2",
}


@pytest.fixture(scope="module")
def loop():
    loaded = design.load(ROOT / "designs" / "tsense256.toml")
    rows = []
    for corner in CORNERS:
        rows += follower.run_loop(loaded, corner, runs=RUNS)
    return {(row["corner"], row["temp"], row["level"]): row for row in rows}


def test_table_of_the_loop(loop):
    print(f"\n{'corner':<6} {'VDD/V':>5} {'T/degC':>6} {'VCL':<4} {'gain/dB':>7} {'unity/Hz':>10} "
          f"{'margin/deg':>10} {'DNW-WELL/mV':>11} {'sink/nA':>9} {'offset/mV':>9}")
    for (corner, temp, level), row in loop.items():
        print(f"{corner:<6} {row['vdd']:>5.2f} {temp:>6} {level:<4} {row['gain']:>7.1f} {row['unity']:>10.4g} "
              f"{row['margin']:>10.1f} {1e3 * row['dnw']:>+11.1f} {1e9 * row['sink']:>9.4g} "
              f"{1e3 * row['offset']:>+9.3f}")
    assert len(loop) == 2 * len(CORNERS) * len(TEMPS)


def point_cases():
    cases = []
    for corner in CORNERS:
        for temp in TEMPS:
            for check in ("margin", "dnw"):
                miss = MISSES.get((corner, temp, check))
                marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
                cases.append(pytest.param(corner, temp, check, marks=marks, id=f"{corner}-{temp}-{check}"))
    return cases


@pytest.mark.parametrize("corner, temp, check", point_cases())
def test_margin_and_deep_nwell_at_each_point(loop, corner, temp, check):
    for level in ("vm1", "vm2"):
        row = loop[(corner, temp, level)]
        print(f"{corner} {temp} degC {level}: margin {row['margin']:.1f} deg, unity at {row['unity']:.4g} Hz, "
              f"DNW - WELL {1e3 * row['dnw']:+.1f} mV")
        if check == "margin":
            assert row["margin"] >= MARGIN_LIMIT
        else:
            assert row["dnw"] > 0
