# Mismatch spread of the well follower

import math
import shlex
from pathlib import Path

import pytest

from bowtreesizer import design, follower, well

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "data" / "follower"
COMMITTED = ["ff_mm_100c_200_s4242.json", "tt_mm_100c_200_s4242.json"]
ROW_LIMIT = 5.0
LEAST_SAMPLES = 200


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


def canned_record(offsets, shares=((1.0, 2.0), (3.0, 4.0))):
    """A record of the command's form around a short list of offsets at both levels."""
    spread = {(100, level): dict(follower.summarise(offsets), offsets=list(offsets))
              for level in follower.LEVELS}
    found = {level: {"low_offset": -1e-3, "high_offset": 1e-3, "at_low": low, "at_high": high}
             for level, (low, high) in zip(follower.LEVELS, shares)}
    rank = {"n": 230, "weak": 0.03}
    return follower.mismatch_record("canned", "ff_mm", 100, 4242, 10, spread, found, rank, 1.0)


def written(tmp_path, record, name="record.json"):
    path = tmp_path / name
    path.write_text(follower.record_text(record))
    return path


def test_summary_by_hand():
    found = follower.summarise([1e-3, -1e-3, 2e-3, 2e-3])
    low, high = follower.spread_offsets(found)
    print(f"1, -1, 2 and 2 mV: mean {1e3 * found['mean']:.4f} mV, sigma {1e3 * found['sigma']:.4f} mV, "
          f"three sigma ends {1e3 * low:+.4f} and {1e3 * high:+.4f} mV")

    # squares of 0, -2, 1 and 1 mV add to 6 mV2, over 3 that is 2 mV2
    assert found["samples"] == 4
    assert found["mean"] == pytest.approx(1e-3)
    assert found["sigma"] == pytest.approx(math.sqrt(2) * 1e-3)
    assert (found["low"], found["high"]) == (-1e-3, 2e-3)
    assert low == pytest.approx(1e-3 - 3 * math.sqrt(2) * 1e-3)
    assert high == pytest.approx(1e-3 + 3 * math.sqrt(2) * 1e-3)


@pytest.mark.parametrize("offsets", [[-2e-3, 3e-3, 0.5e-3], [3e-3, 0.5e-3, -2e-3]])
def test_lowest_and_highest_in_both_orders(offsets):
    found = follower.summarise(offsets)
    print(f"{[1e3 * offset for offset in offsets]} mV: lowest {1e3 * found['low']:+g}, highest "
          f"{1e3 * found['high']:+g} mV")
    assert (found["low"], found["high"]) == (-2e-3, 3e-3)


@pytest.mark.parametrize("offsets", [[], [1e-3], [1e-3, math.nan]])
def test_summary_without_a_sigma_fails(offsets):
    with pytest.raises(follower.FollowerError) as error:
        follower.summarise(offsets)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("samples, decks", [(10, [(4242, 10)]), (11, [(4242, 10), (5242, 1)]),
                                            (30, [(4242, 10), (5242, 10), (6242, 10)])])
def test_deck_plan_at_the_bound(samples, decks):
    found = follower.deck_plan(samples, 4242, 10)
    print(f"{samples} samples in decks of 10: {found}")
    assert found == decks


def test_long_run_takes_a_seed_per_deck():
    found = follower.deck_plan(200, 4242, follower.DECK_SAMPLES)
    print(f"200 samples: {len(found)} decks, seeds {found[0][0]} to {found[-1][0]}")
    assert [seed for seed, _ in found] == [4242 + 1000 * index for index in range(20)]
    assert sum(count for _, count in found) == 200


def test_default_run_stays_in_one_deck():
    found = follower.deck_plan(follower.SAMPLES, follower.SEED, follower.SAMPLES)
    print(f"default run: {found}")
    assert found == [(follower.SEED, follower.SAMPLES)]


@pytest.mark.parametrize("samples, deck_samples", [(1, 10), (30, 0)])
def test_deck_plan_without_samples_fails(samples, deck_samples):
    with pytest.raises(follower.FollowerError) as error:
        follower.deck_plan(samples, 4242, deck_samples)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("corner", ["tt", "ff", "mc"])
def test_corner_without_mismatch_fails(loaded, corner):
    with pytest.raises(follower.FollowerError) as error:
        follower.run_mismatch(loaded, corner=corner)
    print(f"refused: {error.value}")


def test_record_reads_back(tmp_path):
    path = written(tmp_path, canned_record([1e-3, -1e-3, 2e-3, 2e-3]))
    found = follower.read_record(path)
    print(f"read {path.name}: {found['samples']} samples, sigma at VM2 "
          f"{1e3 * found['levels']['vm2']['sigma']:.4f} mV")
    assert found["samples"] == 4
    assert found["seed_rule"] == follower.SEED_RULE
    assert len(path.read_text().splitlines()) < 60


def test_missing_record_fails(tmp_path):
    with pytest.raises(follower.FollowerError) as error:
        follower.read_record(tmp_path / "absent.json")
    print(f"refused: {error.value}")


@pytest.mark.parametrize("text", ['{"samples": 4, "levels": ', "not json", "\xff\xfe", "[]", "{}"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(follower.FollowerError) as error:
        follower.read_record(path)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("change", ["short", "long", "count as text", "summary", "no share"])
def test_record_off_its_count_or_summary_fails(tmp_path, change):
    record = canned_record([1e-3, -1e-3, 2e-3, 2e-3])
    if change == "short":
        record["levels"]["vm2"]["offsets"].pop()
    elif change == "long":
        record["levels"]["vm1"]["offsets"].append(0.0)
    elif change == "count as text":
        record["samples"] = "4"
    elif change == "summary":
        record["levels"]["vm1"]["sigma"] += 1e-6
    else:
        del record["share"]["vm2"]
    with pytest.raises(follower.FollowerError) as error:
        follower.read_record(written(tmp_path, record))
    print(f"{change}: refused: {error.value}")


@pytest.mark.parametrize("shares", [((1.0, 4.5), (3.0, 2.0)), ((4.5, 1.0), (2.0, 3.0)),
                                    ((1.0, 2.0), (3.0, 4.5)), ((2.0, 1.0), (4.5, 3.0))])
def test_worst_share_in_both_orders(shares):
    found = follower.worst_share(canned_record([1e-3, -1e-3], shares))
    print(f"shares {shares}: worst {found} %")
    assert found == 4.5


@pytest.mark.parametrize("share, fits", [(4.99, True), (5.0, False), (5.01, False)])
def test_row_at_its_limit(share, fits):
    record = canned_record([1e-3, -1e-3], ((1.0, share), (2.0, 3.0)))
    print(f"worst share {share} % against {ROW_LIMIT} %: {'fits' if fits else 'misses'}")
    if fits:
        assert follower.check_row(record, ROW_LIMIT) == share
    else:
        with pytest.raises(follower.FollowerError):
            follower.check_row(record, ROW_LIMIT)


def test_command_needs_a_mismatch_corner():
    with pytest.raises(SystemExit):
        follower.parser().parse_args(["mismatch", "--corner", "ff", "--out", "x.json"])


def test_command_without_a_rank_record_fails(tmp_path):
    out = tmp_path / "record.json"
    found = follower.main(["mismatch", "--corner", "ff_mm", "--samples", "20", "--ranks",
                           str(tmp_path / "absent.json"), "--runs", str(tmp_path), "--out", str(out)])
    print(f"command without a rank record exits with {found}")
    assert found == 1
    assert not out.exists()


@pytest.mark.parametrize("name", COMMITTED)
def test_committed_record_holds_its_command(name):
    record = follower.read_record(RECORDS / name)
    words = shlex.split(record["command"])
    args = follower.parser().parse_args(words[3:])
    print(f"{name}: {record['command']}, commit {record['commit']}")
    assert words[:3] == ["python", "-m", "bowtreesizer.follower"]
    assert (args.corner, args.temp, args.samples, args.seed) == \
        (record["corner"], record["temperature"], record["samples"], record["seed"])
    assert record["samples"] >= LEAST_SAMPLES
    assert record["commit"] and record["modified"] is False


@pytest.mark.parametrize("name", COMMITTED)
def test_committed_spread_fits_the_off_branch_row(name):
    record = follower.read_record(RECORDS / name)
    for level in follower.LEVELS:
        entry, share = record["levels"][level], record["share"][level]
        print(f"{record['corner']} {record['temperature']} degC {level}: sigma {1e3 * entry['sigma']:.3f} "
              f"mV, mean {1e3 * entry['mean']:+.3f} mV, share {share['at_low']:.3f} % and "
              f"{share['at_high']:.3f} % at the ends of three sigma")
    assert follower.check_row(record, ROW_LIMIT) < ROW_LIMIT
