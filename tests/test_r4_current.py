# R4 drain-terminal current of one DUT

import math
import re
from pathlib import Path

import pytest

from bowtreesizer import bench, design, kit, netlist

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
TEMPS = (0, 27, 100)
VDS = 0.3
TOLERANCE = 0.03
FLOOR = 1e-14
KBOQ = 8.617087e-5


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "designs" / "tsense256.toml")


def dut_areas(line):
    return {key: float(value) for key, value in re.findall(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)", line)}


@pytest.fixture(scope="module")
def readings(loaded):
    """Run one deck per corner on first use and keep its results."""
    dut = loaded["device"]["dut"]
    probe = f"m.xdut.m{dut['model']}"
    bare = f"XBARE SENSE_BARE 0 0 0 {dut['model']} w={dut['w']} l={dut['l']}"
    cache = {}

    def reading(corner):
        if corner not in cache:
            deck = bench.render("drain_current.spice.j2", kit=loaded["design"]["kit"],
                                corner=corner, vds=VDS, temps=TEMPS,
                                dut=bench.dut_line(loaded, "DUT", ["SENSE", "0", "0", "0"]),
                                bare=bare, probe=probe, bare_probe=f"m.xbare.m{dut['model']}")
            keys = [f"t{temp}.{name}" for temp in TEMPS
                    for name in ("terminal", "channel", "junction", "substrate", "gidl",
                                 "gate_drain", "gate_channel", "terminal_bare",
                                 "channel_bare", "junction_bare")]
            print(f"running the drain-current deck at {corner}, VDS = {VDS} V", flush=True)
            cache[corner] = bench.run(f"r4_drain_current_{corner}", deck, keys)
        return cache[corner]

    return reading


def test_bench_dut_carries_the_leaf_diffusions(loaded):
    cell = {"leaf": "tsense_leaf", "leafquad": "tsense_leafquad"}[loaded["tree"]["structure"]]
    leaf = next(line for line in netlist.cells(loaded)[cell][1] if line.startswith("XDUT"))
    line = bench.dut_line(loaded, "DUT", ["SENSE", "0", "0", "0"])
    print(f"leaf:  {leaf}\nbench: {line}")
    assert dut_areas(line) == dut_areas(leaf)
    assert set(dut_areas(line)) == {"ad", "as", "pd", "ps"}


@pytest.mark.parametrize("corner", CORNERS)
def test_terminal_current_is_channel_plus_junction(readings, corner):
    results = readings(corner)
    print(f"\n{corner}, VDS = {VDS} V, gmin = {bench.GMIN:g} S, currents in A")
    print(f"{'T/degC':>6} {'terminal':>12} {'channel':>12} {'junction':>12} {'isub':>10} "
          f"{'igidl':>10} {'igd+igcd':>10} {'sum':>12} {'error':>8}")
    for temp in TEMPS:
        value = {name: results[f"t{temp}.{name}"] for name in
                 ("terminal", "channel", "junction", "substrate", "gidl", "gate_drain", "gate_channel")}

        # add the parts as they enter the drain terminal
        # ibd is the bulk-to-drain diode current, negative in reverse, and gate
        # currents leave through the drain, so both are subtracted.
        gate = value["gate_drain"] + value["gate_channel"]
        total = value["channel"] + value["substrate"] + value["gidl"] - value["junction"] - gate
        error = (value["terminal"] - total) / value["terminal"]
        print(f"{temp:>6} {value['terminal']:>12.4e} {value['channel']:>12.4e} "
              f"{-value['junction']:>12.4e} {value['substrate']:>10.2e} {value['gidl']:>10.2e} "
              f"{gate:>10.2e} {total:>12.4e} {100 * error:>7.3f}%")
        assert value["terminal"] > 0
        assert -value["junction"] != pytest.approx(FLOOR, rel=0.01, abs=0), \
            f"{corner} {temp} degC: the drawn DUT's drain junction sits at the 10 fA floor"
        assert abs(error) < TOLERANCE, f"{corner} {temp} degC: terminal and sum differ by {100 * error:.2f}%"


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_areas_give_the_junction_floor(readings, corner):
    results = readings(corner)
    print(f"\n{corner}, the same DUT without ad, as, pd and ps")
    for temp in TEMPS:
        drawn = -results[f"t{temp}.junction"]
        bare = -results[f"t{temp}.junction_bare"]
        print(f"  {temp:>3} degC: drain junction {bare:.4e} A without areas, {drawn:.4e} A drawn; "
              f"terminal {results[f't{temp}.terminal_bare']:.4e} A against {results[f't{temp}.terminal']:.4e} A")
        assert bare == pytest.approx(FLOOR, rel=0.01, abs=0), \
            f"{corner} {temp} degC: bare drain junction {bare:.3e} A is not the 10 fA floor"
    print(f"  The bare junction sits at the model's fixed {FLOOR:g} A minimum at every temperature, "
          f"so every bench device needs its drawn ad, as, pd and ps.")


def model_card(model, w, l, kit_name):
    """Numeric parameters of the kit's model bin that covers w and l in um."""
    fets = kit.model_library(kit_name).parent / "continuous" / "models_fet.spice"
    lines = re.sub(r"\n\+", " ", fets.read_text()).splitlines()

    # find the inner model name of the subcircuit
    inside, inner = False, None
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", model]:
            inside = True
        elif inside and words and words[0].lower().startswith("m"):
            inner = words[5]
            break
    assert inner, f"{model} is not in {fets}"

    # pick the bin that holds the device
    pattern = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)(?=\s|$)")
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0] == ".model" and words[1].startswith(inner + "."):
            card = {key.lower(): float(value) for key, value in pattern.findall(line)}
            low_l, high_l, low_w, high_w = (round(card[key] * 1e6, 6) for key in ("lmin", "lmax", "wmin", "wmax"))
            if low_l <= l < high_l and low_w <= w < high_w:
                print(f"model bin {words[1]}")
                return card
    raise AssertionError(f"no bin of {inner} holds w={w} l={l}")


def test_junction_hand_check_at_tt_27(readings, loaded):
    dut = loaded["device"]["dut"]
    card = model_card(dut["model"], dut["w"], dut["l"], loaded["design"]["kit"])
    areas = dut_areas(bench.dut_line(loaded, "DUT", ["SENSE", "0", "0", "0"]))
    area, perimeter = areas["ad"] * 1e-12, areas["pd"] * 1e-6

    # take the drain parameters, which default to the source ones
    jsd = card.get("jsd", card["jss"])
    jswd = card.get("jswd", card["jsws"])
    jswgd = card.get("jswgd", card.get("jswgs", 0.0))
    njd = card.get("njd", card["njs"])
    xtid = card.get("xtid", card["xtis"])
    print(f"card: jss {jsd:g} A/m2, jsws {jswd:g} A/m, jswgs {jswgd:g} A/m, njs {njd}, "
          f"xtis {xtid}, tnom {card['tnom']} degC, permod {card['permod']:g}")

    # take the gate edge out of pd, which the card's permod = 1 says it includes
    width_cj = dut["w"] * 1e-6 - 2 * card.get("dwj", card.get("dwc", 0.0))
    sidewall = perimeter - width_cj if card["permod"] == 1 else perimeter

    # scale the densities from tnom to 27 degC as the model does
    temp, tnom = 27 + 273.15, card["tnom"] + 273.15
    gap = lambda kelvin: 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108.0)
    exponent = gap(tnom) / (KBOQ * tnom) - gap(temp) / (KBOQ * temp) + xtid * math.log(temp / tnom)
    scale = math.exp(exponent / njd)

    # reverse diode current at VDS
    saturation = (area * jsd + sidewall * jswd + width_cj * jswgd) * scale
    hand = saturation * (1 - math.exp(-VDS / (njd * KBOQ * temp)))
    unscaled = area * jsd + perimeter * jswd
    simulated = -readings("tt")["t27.junction"]
    print(f"ad {area:.4e} m2, pd {perimeter:.4e} m, gate edge {width_cj:.4e} m, "
          f"sidewall {sidewall:.4e} m")
    print(f"area part {area * jsd * scale:.4e} A, sidewall part {sidewall * jswd * scale:.4e} A, "
          f"scale from {card['tnom']:g} to 27 degC {scale:.4f}")
    print(f"hand {hand:.4e} A, simulated {simulated:.4e} A, ratio {simulated / hand:.4f}")
    print(f"ad * jss + pd * jsws without the gate edge and the scaling: {unscaled:.4e} A "
          f"({unscaled / simulated:.2f} times the simulated current)")
    assert 0.8 < simulated / hand < 1.25
