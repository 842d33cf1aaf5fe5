# Rank pair study inputs and record

import json
import shutil
from pathlib import Path

import pytest

from bowtreesizer import cli, ranks

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "data" / "characterisation" / "fit.json"
RECORD = ROOT / "data" / "ranks" / "tsense256.json"
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def copy_fit(tmp_path, text):
    folder = tmp_path / "characterisation"
    folder.mkdir()
    (folder / "fit.json").write_text(text)
    return folder


def test_committed_characterisation_reads():
    characterisation = ranks.Characterisation(FIT.parent)
    sigma = characterisation.sigma(LVT, 0.42, 0.15)
    print(f"sigma(Vth) of the DUT from the fit: {1e3 * sigma:.2f} mV, kit 21.74 mV")
    assert sigma == pytest.approx(5.456e-3 / (0.42 * 0.15) ** 0.5, rel=0.05)
    assert characterisation.gate_edge(LVT, 0.42) == pytest.approx(0.368, abs=0.002)


def test_missing_characterisation_fails(tmp_path):
    print("checking a folder without fit.json")
    with pytest.raises(ranks.RankStudyError, match="no characterisation"):
        ranks.Characterisation(tmp_path)


@pytest.mark.parametrize("cut", ["truncated", "no_devices", "text_value", "no_model"])
def test_garbled_characterisation_fails(tmp_path, cut):
    text = FIT.read_text()
    record = json.loads(text)
    if cut == "truncated":
        broken = text[: len(text) // 2]
    elif cut == "no_devices":
        del record["devices"]
        broken = json.dumps(record)
    elif cut == "text_value":
        record["devices"]["nfet_01v8_lvt"]["shaped"]["a_vt_mv_um"] = "five"
        broken = json.dumps(record)
    else:
        del record["devices"]["nfet_01v8_lvt"]
        broken = json.dumps(record)
    print(f"checking a characterisation cut as {cut}")
    folder = copy_fit(tmp_path, broken)
    if cut == "no_model":
        with pytest.raises(ranks.RankStudyError, match="not characterised"):
            ranks.Characterisation(folder).sigma(LVT, 0.42, 0.15)
    else:
        with pytest.raises(ranks.RankStudyError, match="garbled"):
            ranks.Characterisation(folder)


def test_cli_writes_no_record_without_a_characterisation(tmp_path):
    out = tmp_path / "ranks.json"
    code = cli.main(["ranks", "--characterisation", str(tmp_path / "absent"), "--out", str(out),
                     "--build", str(tmp_path / "build")])
    assert code == 1
    assert not out.exists()


def test_committed_record_is_consistent():
    record = json.loads(RECORD.read_text())
    print(f"record made by: {record['command']}")
    print(f"ranks ({record['m']}, {record['n']}), Delta-Vth {1e3 * record['delta_vth']:.0f} mV, "
          f"offset {1e3 * record['vth_offset']:.0f} mV")
    assert 1 <= record["m"] < record["n"] <= record["leaves"]
    assert record["brute_force"]["populations"] >= 100_000
    assert all(check["deviations"] < 4 for check in record["brute_force"]["checks"])
    assert record["one_sided_95"]["lower"] < record["one_sided_95"]["upper"]
    for corner in ("tt", "ss", "ff"):
        assert set(record["residual"][corner]) == {"compensated", "uncompensated"}
    assert min(record["scan"], key=lambda c: (c["residual"], c["delta"], abs(c["offset"])))[
        "m"] == record["m"]


def characterised_row(temp):
    path = ROOT / "data" / "characterisation" / "distributions_nfet_01v8_lvt.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    columns = lines[0].split(",")
    for line in lines[1:]:
        row = dict(zip(columns, line.split(",")))
        if (row["role"], row["w_um"], row["l_um"], row["temp_c"]) == ("grid", "0.42", "0.15", temp):
            return row
    raise AssertionError(f"no characterised row at {temp} degC")


def test_shifted_channels_against_the_characterisation(tmp_path):
    from bowtreesizer import design as designlib
    loaded = designlib.load(ROOT / "designs" / "tsense256.toml")
    table, junction = ranks.simulate_channels(loaded, "tt", [-0.03, 0.0, 0.03], [27], 0.3,
                                              runs=tmp_path)
    row = characterised_row("27")
    slope = float(row["slope_mv_per_decade"]) * 1e-3
    ratio = table.current(0.03)[0] / table.current(0.0)[0]
    expected = 10 ** (-0.03 / slope)
    median = float(row["channel_median_a"])
    print(f"30 mV shift at tt, 27 degC: ratio {ratio:.4f}, {expected:.4f} from the "
          f"characterised {1e3 * slope:.1f} mV per decade")
    print(f"unshifted channel {table.current(0.0)[0]:.4e} A, characterised median {median:.4e} A")
    assert ratio == pytest.approx(expected, rel=0.1)
    assert table.current(0.0)[0] == pytest.approx(median, rel=0.1)
    with pytest.raises(ranks.RankStudyError, match="outside"):
        table.current(0.05)
