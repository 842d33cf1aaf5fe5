# Isolated-well bound of the path leakage and a lower rank pair

from pathlib import Path

import pytest

from bowtreesizer import bench, design, well, wellbound

ROOT = Path(__file__).resolve().parent.parent
RANKS = ROOT / "data" / "ranks" / "tsense256.json"
RUNS = ROOT / wellbound.RUNS
CHANNEL_AGREEMENT = 0.05
WELLS = [well["name"] for well in wellbound.wells()]


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


@pytest.fixture(scope="module")
def record():
    return wellbound.record(RANKS)


@pytest.fixture(scope="module")
def rank(record):
    return wellbound.rank_shift(record)


@pytest.fixture(scope="module")
def bound(loaded, rank):
    """Rows and knees of every corner, run once with the DUT at the weak end of rank n."""
    rows, knees = [], {}
    for corner in wellbound.CORNERS:
        found, corner_knees = wellbound.run_corner(loaded, corner, rank["weak"], runs=RUNS)
        rows += found
        knees.update(corner_knees)
    return {(row["corner"], row["temp"], row["level"], row["well"]): row for row in rows}, knees


@pytest.fixture(scope="module")
def channels(loaded):
    window = loaded["window"]
    levels = {"vm1": window["vm1"], "vm2": window["vm2"]}
    return wellbound.channel_tables(loaded, list(wellbound.CORNERS), levels, runs=RUNS)


def test_well_cells_move_only_switch_and_keeper_bulks(loaded):
    for cell in well.well_cells(loaded):
        for line in cell["lines"]:
            words = line.split()
            expected = "WELL" if words[0].startswith(("XSW", "XKP")) else "VSS"
            print(f"{cell['name']}: {words[0]} bulk {words[4]}")
            assert words[4] == expected


@pytest.mark.parametrize("structure", ["leaf", "leafquad"])
def test_path_has_the_inventory_terminals(loaded, structure):
    _, terminals = well.path_lines(loaded, structure)
    roles = {}
    for terminal in terminals:
        roles[terminal.role] = roles.get(terminal.role, 0) + 1
    print(f"{structure}: {len(terminals)} diffusion terminals on the path: "
          f"{', '.join(f'{count} {role}' for role, count in sorted(roles.items()))}")
    assert len(terminals) == 27
    assert roles["dut"] == 1


@pytest.mark.parametrize("corner", list(wellbound.CORNERS))
def test_bound_at_zero_offset_is_below_today(bound, corner):
    rows, _ = bound
    for temp in wellbound.TEMPS:
        for level in ("vm1", "vm2"):
            today = rows[(corner, temp, level, "vss")]["j"]
            followed = rows[(corner, temp, level, "v0mv")]["j"]
            print(f"{corner} {temp} degC {level}: J {today:.4e} A with the well at VSS, "
                  f"{followed:.4e} A with the well at VCL")
            assert today > 0
            assert abs(followed) < today


def test_bench_dut_agrees_with_the_channel_table(bound, channels, rank):
    rows, _ = bound
    for corner in wellbound.CORNERS:
        for level in ("vm1", "vm2"):
            table = channels[(corner, level)]
            expected = table.current(rank["weak"])[table.temps.index(100.0)]
            found = rows[(corner, 100, level, "vss")]["dut"]
            print(f"{corner} 100 degC {level}: bench DUT {found:.4e} A, channel table {expected:.4e} A")
            assert found == pytest.approx(expected, rel=CHANNEL_AGREEMENT)


def test_table_of_the_bound(bound, rank):
    rows, knees = bound
    print(f"\nrank n = {rank['n']}, DUT at the weak end of its {wellbound.PROBABILITY:.0%} interval "
          f"{1e3 * rank['weak']:+.2f} mV (expected shift {1e3 * rank['expected']:+.2f} mV)")
    print("J leaves the path nodes when positive: path junctions plus off channels, "
          "without the DUT's own drain junction")
    print(f"{'corner':<6} {'T/degC':>6} {'VCL':>4} {'well':<6} {'J/pA':>10} {'junction/pA':>11} "
          f"{'channel/pA':>10} {'I/pA':>8} {'J/I':>9} {'DUT drain/pA':>12} {'well/pA':>8}")
    for (corner, temp, level, well), row in rows.items():
        print(f"{corner:<6} {temp:>6} {level:<4} {well:<6} {1e12 * row['j']:>10.4f} "
              f"{1e12 * row['junction']:>11.4f} {1e12 * row['channel']:>10.4f} {1e12 * row['dut']:>8.4f} "
              f"{row['ratio']:>9.4f} {1e12 * row['dut_junction']:>12.4f} {1e12 * row['well_supply']:>8.3f}")
    print("well: current that the well source supplies, negative when it sinks")
    for temp in wellbound.TEMPS:
        density = rows[("tt", temp, "vm2", "v0mv")]["dnw_per_um2"]
        print(f"pw2dn junction at {temp} degC with VCL at VM2: {1e12 * density:.4g} pA per um2 "
              f"flows from the deep n-well at VDD into the well")

    # judge the bound at ss and 100 degC
    for well in WELLS[1:]:
        worst = max(abs(rows[("ss", 100, level, well)]["ratio"]) for level in ("vm1", "vm2"))
        print(f"ss 100 degC, well {well}: worst |J|/I {worst:.4f}, "
              f"{'below' if worst < 1 else 'not below'} the rank-n current")

    # stall and knee with the well at VSS and at VCL
    print(f"{'corner':<6} {'T/degC':>6} {'VDD/V':>5} {'well':<6} {'stall/mV':>9} {'high/mV':>9} {'knee/mV':>8}")
    for corner, vdd in wellbound.CORNERS.items():
        for temp in wellbound.TEMPS:
            for well in WELLS:
                row = rows[(corner, temp, "vm2", well)]
                knee = knees.get((corner, temp, well))
                knee_text = f"{1e3 * knee:>8.1f}" if knee is not None else f"{'':>8}"
                print(f"{corner:<6} {temp:>6} {vdd:>5.2f} {well:<6} {1e3 * row['stall']:>9.2f} "
                      f"{1e3 * row['stall_high']:>9.2f} {knee_text}")
    print("stall: operating point of a free VCL started low; high: the same started at VDD")
    assert abs(rows[("ss", 100, "vm2", "v0mv")]["ratio"]) < 1


def test_lower_rank_pair(bound, channels, record):
    rows, _ = bound
    pairs = wellbound.lower_pairs(record)
    lowest = pairs[0]
    chosen = next(pair for pair in record["scan"] if (pair["m"], pair["n"]) == (record["m"], record["n"]))
    print(f"\n{len(pairs)} scan pairs within {wellbound.RESIDUAL_LIMIT:g} degC compensated residual; "
          f"lowest rank n: ({lowest['m']}, {lowest['n']}), Delta-Vth {1e3 * lowest['delta']:.0f} mV, "
          f"offset {1e3 * lowest['offset']:.0f} mV, residual {lowest['residual']:.3f} degC; "
          f"chosen ({chosen['m']}, {chosen['n']}) residual {chosen['residual']:.3f} degC")
    print(f"{'pair':<9} {'shift':<8} {'mV':>6} {'corner':<6} {'T/degC':>6} {'VCL':<4} {'I/pA':>9} "
          f"{'J/I today':>10} {'J/I well':>9}")
    currents = {}
    for pair in (chosen, lowest):
        shifts = wellbound.rank_shift(record, pair["n"])
        for name in ("weak", "expected"):
            for corner in wellbound.CORNERS:
                for temp in wellbound.TEMPS:
                    for level in ("vm1", "vm2"):
                        table = channels[(corner, level)]
                        current = table.current(shifts[name])[table.temps.index(float(temp))]
                        currents[(pair["n"], name, corner, temp, level)] = current
                        today = rows[(corner, temp, level, "vss")]["j"] / current
                        followed = rows[(corner, temp, level, "v0mv")]["j"] / current
                        print(f"({pair['m']},{pair['n']})".ljust(9) + f" {name:<8} "
                              f"{1e3 * shifts[name]:>+6.2f} {corner:<6} {temp:>6} {level:<4} "
                              f"{1e12 * current:>9.4f} {today:>10.4f} {followed:>9.4f}")
    for corner in wellbound.CORNERS:
        gain = currents[(lowest["n"], "weak", corner, 100, "vm2")] / currents[(chosen["n"], "weak", corner, 100, "vm2")]
        print(f"{corner} 100 degC VM2: rank {lowest['n']} draws {gain:.3f} times rank {chosen['n']}, "
              f"so J/I falls by that factor")
        assert gain > 1


def test_garbled_result_fails(tmp_path):
    deck = ("* garbled\n.options gmin=1e-18\nV1 A 0 1\nR1 A 0 1k\n.control\nset num_threads=1\nop\n"
            "echo \"RESULT t100.vm2.vss.vcl\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError) as error:
        bench.run("garbled", deck, ["t100.vm2.vss.vcl"], runs=tmp_path)
    print(f"garbled line refused: {error.value}")


def test_missing_result_fails(tmp_path):
    deck = ("* missing\n.options gmin=1e-18\nV1 A 0 1\nR1 A 0 1k\n.control\nset num_threads=1\nop\n"
            ".endc\n.end\n")
    with pytest.raises(bench.BenchError) as error:
        bench.run("missing", deck, ["t100.vm2.vss.vcl"], runs=tmp_path)
    print(f"missing result refused: {error.value}")
