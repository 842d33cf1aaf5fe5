# Core netlist and stimulus shared by the benches

import json
import os
import re
from collections import namedtuple
from pathlib import Path

from . import kit as kitlib
from . import netlist
from . import ranks as rankslib

CELL = "tsense256"
QUANTITIES = ("id", "vds", "ibd", "ibs", "isub", "igidl", "igisl", "igd", "igs", "igcd", "igcs")
SELECT = re.compile(r"^SEL(\d+)_(\d+)$")
COMPLEMENT = re.compile(r"^SEL(\d+)_N_(\d+)$")
RAILS = ("VDD", "VSS")
PASSED = ("VDD", "VCL", "PRE", "OUT1", "OUT2", "WELL", "DNW")
RECEIVER = {"n": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15},
            "p": {"model": "sky130_fd_pr__pfet_01v8", "w": 0.42, "l": 0.15}}
OUTPUT_LOADS = {"OUT1": "10f", "OUT2": "12f"}

# Drawn well for the junctions of WELL and DNW. No core layout gives its area
# yet, so take 256 leaf areas of 8.28 um2.
WELL_AREA = 2120.0
WELL_PERIMETER = 184.0

Device = namedtuple("Device", "path model drain gate source bulk parameters")


class CoreError(RuntimeError):
    pass


def kit_devices(text, cell=CELL):
    """Flattened transistors of a cell, and the cell's ports, from a SPICE netlist."""

    # join continuation lines and keep subcircuit frames and instances
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    kept, ports = [], None
    for statement in statements:
        words = statement.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            kept.append(" ".join([head] + words[1:]))
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
        elif head.startswith("x"):
            kept.append(statement)
    if ports is None:
        raise CoreError(f"the netlist holds no subcircuit {cell}")

    # flatten down to kit transistors
    try:
        flat = netlist.flatten("\n".join(kept), cell)
    except (KeyError, IndexError) as error:
        raise CoreError(f"cannot flatten {cell}: {error!r}") from None
    devices = [Device(path, model, *nodes, parameters)
               for path, model, nodes, parameters in flat
               if re.match(r"sky130_fd_pr__[np]fet", model) and len(nodes) == 4]
    return devices, ports


def asserted_selects(index, arity, levels):
    """Select nets driven high for one DUT, level 1 first."""
    digits = netlist.select_nets(index, arity, levels)
    return {f"SEL{level + 1}_{digit}" for level, digit in enumerate(digits)}


def probe(device):
    """ngspice name of the transistor inside a kit device of the core instance."""
    parts = [part for part in device.path.split("/") if part]
    return ".".join(["m", "xcore"] + parts + ["m" + device.model]).lower()


def core_line(ports, asserted, cell=CELL):
    """Core instance with the selects of one DUT and every other select open."""
    nets = []
    for port in ports:
        select, complement = SELECT.match(port), COMPLEMENT.match(port)
        if port == "VSS":
            nets.append("0")
        elif port in PASSED:
            nets.append(port)
        elif select:
            nets.append("VDD" if port in asserted else "0")
        elif complement:
            level, index = complement.groups()
            nets.append("0" if f"SEL{level}_{index}" in asserted else "VDD")
        else:
            raise CoreError(f"port {port} of {cell} has no drive in this bench")
    missing = [port for port in ("VDD", "VSS", "VCL") if port not in ports]
    if missing:
        raise CoreError(f"{cell} has no port {', '.join(missing)}")
    return f"XCORE {' '.join(nets)} {cell}"


def output_loads(ports, kit=None, corner=None):
    """A minimum inverter and the wiring capacitance on each output, and the well's junctions if there is a well."""
    lines = []
    if "WELL" in ports:
        if kit is None or corner is None:
            raise CoreError("the core has a well, and its junctions need the kit and the corner")
        lines += kitlib.well_diode_models(kit, corner)
        lines += [f"DWELL WELL DNW {kitlib.WELL_DIODE} area={WELL_AREA} pj={WELL_PERIMETER}",
                  f"DDNW 0 DNW {kitlib.SUBSTRATE_DIODE} area={WELL_AREA} pj={WELL_PERIMETER}"]
    for port, load in OUTPUT_LOADS.items():
        if port not in ports:
            continue
        for kind, rail in (("n", "0"), ("p", "VDD")):
            part = RECEIVER[kind]
            diffusion = netlist.region(part["w"], netlist.CONTACTED)
            lines.append(netlist.device(f"R{kind.upper()}_{port}", [f"RX_{port}", port, rail, rail],
                                        part, diffusion, diffusion))
        lines.append(f"C_{port} {port} 0 {load}")
    return lines


def farads(text):
    """Value of a capacitance written with an f or p suffix, in F."""
    scale = {"f": 1e-15, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def number(text, name):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CoreError(f"cannot read {name}={text!r} in the netlist") from None


def rank_record(ranks_path, dut):
    """Ranks m and n, the array size and sigma(Vth) at the netlist's DUT geometry."""

    # read the chosen ranks
    try:
        record = json.loads(Path(ranks_path).read_text())
        m, n, leaves = int(record["m"]), int(record["n"]), int(record["leaves"])
        folder = Path(record["characterisation"]).parent
    except FileNotFoundError:
        raise CoreError(f"{ranks_path}: no rank pair, run bowtreesizer ranks first") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CoreError(f"{ranks_path}: garbled rank pair ({error!r})") from None

    # take sigma(Vth) at the drawn DUT from the Pelgrom fit
    w = number(dut.parameters.get("w"), "w")
    length = number(dut.parameters.get("l"), "l")
    sigma = rankslib.Characterisation(folder).sigma(dut.model, w, length)
    return {"m": m, "n": n, "leaves": leaves, "sigma": sigma, "w": w, "l": length}


def terminal_currents(values, side):
    """Channel and diffusion currents into a device at one terminal, in A.

    ngspice's BSIM4 gives [id] for the effective drain, which is the source terminal
    when vds is negative, so the channel current is turned to the terminal here.
    """
    forward = values["vds"] >= 0
    into_drain = values["id"] if forward else -values["id"]
    if side == "d":
        channel = into_drain
        diffusion = values["igidl"] - values["ibd"] - values["igd"] - values["igcd"]
        if forward:
            diffusion += values["isub"]
    else:
        channel = -into_drain
        diffusion = values["igisl"] - values["ibs"] - values["igs"] - values["igcs"]
        if not forward:
            diffusion += values["isub"]
    return channel, diffusion


def setting(value, variable, name):
    value = value if value is not None else os.environ.get(variable)
    if value in (None, ""):
        raise CoreError(f"no {name}: pass --{name} or run under signoff, which sets {variable}")
    return value


def ratio(d1, d2, d0=None):
    """r = d1 (d0 - d2) / (d2 (d0 - d1)) = I2 / I1, or d1 / d2 when the reference timed out."""
    if d0 is None:
        return d1 / d2
    return d1 * (d0 - d2) / (d2 * (d0 - d1))


def reference_discharges(d0, d2, k, ratio, timed_out=False):
    """Reference discharges of one reading under the rule that the chip applies to its own counts.

    The reading takes one reference discharge when the first gives d0 at
    least ratio times d2 or times out, and k otherwise.
    """
    if not (isinstance(k, int) and k >= 1):
        raise CoreError(f"K = {k!r} is not a positive count")
    if not (isinstance(ratio, int) and ratio >= 2 and ratio & (ratio - 1) == 0):
        raise CoreError(f"the reference ratio {ratio!r} is not a power of two from 2")
    if timed_out:
        return 1
    for name, value in (("d0", d0), ("d2", d2)):
        if not isinstance(value, (int, float)) or not value > 0 or value != value:
            raise CoreError(f"{name} = {value!r} is not a positive count")
    return 1 if d0 >= ratio * d2 else k
