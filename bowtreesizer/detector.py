# Threshold detectors X1 and X2

import argparse
import bisect
import concurrent.futures
import json
import math
import re
import statistics
import sys
import time
from pathlib import Path

from . import bench, core, netlist
from . import design as designlib

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

CORNERS = ("tt", "ss", "ff")
TEMPS = (0, 27, 100)
VDDS = (1.4, 1.8, 1.95)
NOMINAL = {"temp": 27, "vdd": 1.8}
STRUCTURES = ("first_cut", "latch", "skewed")
CLEARED_BY_PRE = ("latch",)
DETECTORS = ("x1", "x2")
LOADS = {"x1": core.OUTPUT_LOADS["OUT1"], "x2": core.OUTPUT_LOADS["OUT2"]}
VCL_LOAD = 8e-15
EDGE_LIMIT = 1e-6

# Window of the thresholds: worst stall + 50 mV and lowest knee - 50 mV
WINDOW = (0.139, 0.836)

# Precharge level below VDD, near one nfet threshold with body effect
PRECHARGE_DROP = 0.55
SWEEP_STEP = 0.002
PRE_RELEASE = 0.1
MISMATCH_CORNER = "tt_mm"
MISMATCH_SAMPLES = 200
MISMATCH_SEED = 6101
WORKERS = 3
RANKS = Path("data") / "ranks" / "tsense256.json"
RUNS = bench.RUNS

# Edge bench ramp: 40 mV either side of VM at the rank-n slope, then back at 1 V in 50 ns
FAST_RATE = 1.0 / 50e-9
APPROACH = 0.04
SETTLE = 1e-6
PRE_EDGE = 1e-9
TAIL = 10e-6
MAX_STEP = 20e-9
TRTOL = 1
EDGE_MARGIN = 200e-9


class DetectorError(RuntimeError):
    pass


def part(model, w, l, **extra):
    return {"model": model, "w": w, "l": l, **extra}


# First-cut sizes that the design file held before the latch
FIRST_CUT = {
    "x1": {"input": part(NFET, 0.42, 1.0, stack=4), "load": part(NFET_LVT, 8.4, 0.15),
           "buffer_n": part(NFET, 0.42, 0.15), "buffer_p": part(PFET, 0.42, 0.15)},
    "x2": {"input": part(NFET, 0.42, 1.0, stack=2), "load": part(NFET_LVT, 4.2, 0.15),
           "buffer_n": part(NFET, 0.42, 0.15), "buffer_p": part(PFET, 0.42, 0.15)},
}

# Conventional skewed inverter with a two-inverter buffer
SKEWED = {
    "x1": {"input_n": part(NFET, 0.42, 0.15), "input_p": part(PFET_HVT, 0.42, 6.0),
           "buffer_n": part(NFET, 0.42, 0.15), "buffer_p": part(PFET, 0.42, 0.15)},
    "x2": {"input_n": part(NFET_LVT, 2.0, 0.15), "input_p": part(PFET_HVT, 0.42, 6.0),
           "buffer_n": part(NFET, 0.42, 0.15), "buffer_p": part(PFET, 0.42, 0.15)},
}

RECEIVER = core.RECEIVER

# Latch devices that close the loop, left out of the mismatch sweep, with
# the enable pfets numbered by their place in the stack
LOOP_DEVICES = re.compile(r"^X(FB|EN\d*)$")
PORTS = netlist.DETECTOR_PORTS


def line(name, drain, gate, source, bulk, spec):
    """One device with its own contacted drain and source."""
    diffusion = netlist.region(spec["w"], netlist.CONTACTED)
    return netlist.device(name, [drain, gate, source, bulk], spec, diffusion, diffusion)


def receiver_lines():
    """Minimum inverter of the control logic on OUT, ports A Y VDD VSS."""
    return [line("RN", "Y", "A", "VSS", "VSS", RECEIVER["n"]),
            line("RP", "Y", "A", "VDD", "VDD", RECEIVER["p"])]


def buffer_lines(spec):
    lines = []
    for name, node_in, node_out in (("1", "STAGE", "MID"), ("2", "MID", "OUT")):
        lines.append(line(f"BN{name}", node_out, node_in, "VSS", "VSS", spec["buffer_n"]))
        lines.append(line(f"BP{name}", node_out, node_in, "VDD", "VDD", spec["buffer_p"]))
    return lines


def first_cut_lines(spec):
    lines = []

    # input stack from STAGE down to VSS
    stack = spec["input"]["stack"]
    nodes = ["STAGE"] + [f"S{index}" for index in range(1, stack)] + ["VSS"]
    for index in range(stack):
        lines.append(line(f"IN{index}", nodes[index], "IN", nodes[index + 1], "VSS", spec["input"]))

    # zero-VGS nfet load with its source on STAGE
    lines.append(line("LOAD", "VDD", "STAGE", "STAGE", "VSS", spec["load"]))
    return lines + buffer_lines(spec)


def latch_lines(parts, loop=True):
    lines = netlist.detector_devices(parts)
    if loop:
        return lines
    return [text for text in lines if not LOOP_DEVICES.match(text.split()[0])]


def skewed_lines(spec):
    lines = [line("INN", "STAGE", "IN", "VSS", "VSS", spec["input_n"]),
             line("INP", "STAGE", "IN", "VDD", "VDD", spec["input_p"])]
    return lines + buffer_lines(spec)


def structure_lines(design, structure, name, loop=True):
    if structure == "first_cut":
        return first_cut_lines(FIRST_CUT[name])
    if structure == "latch":
        return latch_lines(design["detector"][name], loop)
    if structure == "skewed":
        return skewed_lines(SKEWED[name])
    raise DetectorError(f"unknown structure {structure!r}")


def cell_name(structure, name):
    return f"det_{structure}_{name}"


def cells(design, structures=STRUCTURES, names=DETECTORS):
    found = [{"name": "det_receiver", "ports": ["A", "Y", "VDD", "VSS"], "lines": receiver_lines()}]
    for structure in structures:
        for name in names:
            found.append({"name": cell_name(structure, name), "ports": PORTS,
                          "lines": structure_lines(design, structure, name)})
    return found


def units(structures=STRUCTURES, names=DETECTORS):
    return [{"key": f"{structure}_{name}", "structure": structure, "name": name,
             "cell": cell_name(structure, name), "load": LOADS[name]}
            for structure in structures for name in names]


# Tables written by wrdata

def read_table(path, columns, name="bench"):
    """Columns of a wrdata table with the expected column count, refusing a cut or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise DetectorError(f"{name}: ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise DetectorError(f"{name}: {path.name} holds {len(lines)} lines")
    rows = []
    for number, text in enumerate(lines[1:], start=2):
        words = text.split()
        if len(words) != columns:
            raise DetectorError(f"{name}: {path.name} line {number} has {len(words)} of "
                                f"{columns} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DetectorError(f"{name}: {path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise DetectorError(f"{name}: {path.name} line {number} holds nan or inf")
        rows.append(row)
    return [list(column) for column in zip(*rows)]


def crossing(xs, ys, level, direction, first=True, after=None, before=None):
    """x where ys crosses level in the given direction ('rise' or 'fall') within [after, before], or None."""
    low = 1 if after is None else max(1, bisect.bisect_left(xs, after))
    high = len(ys) if before is None else bisect.bisect_right(xs, before)
    indices = range(low, high) if first else range(high - 1, low - 1, -1)
    for index in indices:
        a, b = ys[index - 1], ys[index]
        hit = (a < level <= b) if direction == "rise" else (a > level >= b)
        if hit:
            return xs[index - 1] + (level - a) * (xs[index] - xs[index - 1]) / (b - a)
    return None


def integrate(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop] of a rising time axis."""
    if stop <= start:
        return 0.0

    def at(t):
        index = min(max(bisect.bisect_right(times, t), 1), len(times) - 1)
        left, right = times[index - 1], times[index]
        share = 0.0 if right == left else (t - left) / (right - left)
        return values[index - 1] + share * (values[index] - values[index - 1])

    start, stop = max(start, times[0]), min(stop, times[-1])
    inner = range(bisect.bisect_right(times, start), bisect.bisect_left(times, stop))
    points = [(start, at(start))] + [(times[i], values[i]) for i in inner] + [(stop, at(stop))]
    return sum(0.5 * (points[i][1] + points[i - 1][1]) * (points[i][0] - points[i - 1][0])
               for i in range(1, len(points)))


def edge_time(times, values, vdd, direction, after=0.0, before=None):
    """10% to 90% time of the first edge within [after, before], or None when it does not finish."""
    first, last = (0.1, 0.9) if direction == "rise" else (0.9, 0.1)
    start = crossing(times, values, first * vdd, direction, after=after, before=before)
    if start is None:
        return None
    stop = crossing(times, values, last * vdd, direction, after=start, before=before)
    if stop is None:
        return None
    return {"start": start, "stop": stop, "time": stop - start}


def edge_verdict(edge_seconds, limit=EDGE_LIMIT):
    """True when an edge finished under the limit; a missing edge fails."""
    return edge_seconds is not None and edge_seconds < limit


def worst(values):
    """Largest value, where None (not measured) counts as worst."""
    if any(value is None for value in values):
        return None
    return max(values)


def least_margin(levels, low, high):
    """Smallest distance of the levels inside [low, high], negative when one is outside."""
    return min(min(level - low, high - level) for level in levels)


# DC bench

def dc_cases(temps=TEMPS, vdds=VDDS):
    return [{"name": f"t{temp}_v{str(vdd).replace('.', 'p')}", "temp": temp, "vdd": vdd,
             "start": round(vdd - PRECHARGE_DROP, 4)} for temp in temps for vdd in vdds]


def run_dc(design, corner, runs=RUNS, structures=STRUCTURES, temps=TEMPS, vdds=VDDS, names=DETECTORS):
    """Falling and rising thresholds and supply currents of the given candidates at one corner.

    Sweep one latch per deck where the thresholds matter. With two latches on
    one swept VCL, the Newton step at one latch's jump can land the other on
    its set branch, which is also a DC solution below its reset level.
    """
    name = f"detector_dc_{'_'.join(structures)}_{'_'.join(names)}_{corner}"
    folder = (Path(runs) / name).resolve()
    cases = dc_cases(temps, vdds)
    found_units = units(structures, names)
    deck = bench.render("detector_dc.spice.j2", kit=design["design"]["kit"], corner=corner,
                        cells=cells(design, structures, names), units=found_units,
                        receiver="det_receiver", cases=cases, step=SWEEP_STEP, release=PRE_RELEASE,
                        folder=folder)
    keys = [f"{case['name']}.{sweep}.points" for case in cases for sweep in ("fall", "rise")]
    print(f"detector: DC sweeps of {', '.join(u['key'] for u in found_units)} at {corner}, "
          f"{len(cases)} cases", flush=True)
    started = time.monotonic()
    results = bench.run(name, deck, keys, runs=runs)
    rows = read_dc(folder, cases, found_units, results, corner)
    print(f"detector: DC sweeps of {', '.join(u['key'] for u in found_units)} at {corner} took "
          f"{time.monotonic() - started:.0f} s", flush=True)
    return rows


def read_dc(folder, cases, found_units, results, corner):
    rows = {}
    columns = 1 + 3 * len(found_units)
    released = round(PRE_RELEASE / SWEEP_STEP)
    for case in cases:
        tables = {}
        for sweep in ("fall", "rise"):
            table = read_table(Path(folder) / f"{case['name']}_{sweep}.txt", columns,
                               f"{corner} {case['name']} {sweep}")
            if len(table[0]) != int(results[f"{case['name']}.{sweep}.points"]):
                raise DetectorError(f"{corner} {case['name']}: {sweep} table is cut")
            tables[sweep] = table
        for index, unit in enumerate(found_units):
            fall, rise = tables["fall"], tables["rise"]
            out, supply, receiver = (1 + 3 * index, 2 + 3 * index, 3 + 3 * index)
            vdd = case["vdd"]
            rows[(corner, case["temp"], vdd, unit["key"])] = {
                "vm": crossing(fall[0], fall[out], vdd / 2, "rise"),
                "reset": crossing(rise[0], rise[out], vdd / 2, "fall", first=False),
                "idle": -fall[supply][released], "late": -fall[supply][-1],
                "peak": max(-value for value in fall[supply]),
                "receiver_peak": max(-value for value in fall[receiver]),
                "start": case["start"], "released": fall[0][released],
                "vcl": fall[0], "supply": [-value for value in fall[supply]],
            }
    return rows


def quasi_static_charge(row, slope, low=None, high=None):
    """Supply charge of the detector while VCL falls at `slope` from high to low.

    The default runs from the level where PRE is released down to VM.
    """
    if row.get("vm") is None or "vcl" not in row:
        return None
    low = row["vm"] if low is None else low
    high = row.get("released", row["start"]) if high is None else high

    # Integrate the DC supply current over VCL, which rises along the reversed sweep
    levels = list(reversed(row["vcl"]))
    currents = list(reversed(row["supply"]))
    return integrate(levels, currents, low, high) / slope


# Mismatch bench

def run_mismatch(design, structure, name, runs=RUNS, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED,
                 step=SWEEP_STEP):
    """Falling thresholds of seeded samples of one detector alone at tt_mm, 27 degC and 1.8 V."""
    tag = f"detector_mm_{structure}_{name}_n{samples}_s{seed}"
    folder = (Path(runs) / tag).resolve()

    # Open the latch for this sweep and read its trip on Y. With hundreds of
    # latches on one swept VCL, one latch's jump drags many others onto their
    # set branch at the same point. With the loop open, OUT waits for STAGE to
    # reach the first inverter's threshold, far above the level at which SET
    # pulls Y down and the closed loop snaps.
    lines = structure_lines(design, structure, name, loop=False)
    probe, direction = ("Y", "fall") if structure == "latch" else ("OUT", "rise")
    cell = {"name": cell_name(structure, name), "ports": PORTS, "lines": lines}
    vdd = NOMINAL["vdd"]
    deck = bench.render("detector_mismatch.spice.j2", kit=design["design"]["kit"],
                        corner=MISMATCH_CORNER, title=f"{structure} {name}", cell=cell,
                        samples=samples, seed=seed, vdd=vdd, temp=NOMINAL["temp"],
                        start=round(vdd - PRECHARGE_DROP, 4), step=step, probe=probe, folder=folder)
    print(f"detector: {structure} {name} at {MISMATCH_CORNER}, {samples} samples, seed {seed}",
          flush=True)
    started = time.monotonic()
    results = bench.run(tag, deck, ["mismatch.points"], runs=runs)
    table = read_table(folder / "mismatch.txt", 1 + samples, tag)
    if len(table[0]) != int(results["mismatch.points"]):
        raise DetectorError(f"{tag}: table is cut")
    levels = [crossing(table[0], table[1 + sample], vdd / 2, direction) for sample in range(samples)]
    summary = mismatch_summary(levels, f"{structure} {name}")
    summary["wall"] = time.monotonic() - started
    summary["probe"] = probe
    print(f"detector: {structure} {name} mismatch took {summary['wall']:.0f} s", flush=True)
    return summary


def mismatch_summary(levels, name="detector"):
    """Mean and sigma of the sample thresholds; a sample that never switches fails."""
    missing = sum(level is None for level in levels)
    if missing:
        raise DetectorError(f"{name}: {missing} of {len(levels)} samples never switched")
    if len(levels) < 2:
        raise DetectorError(f"{name}: {len(levels)} samples give no sigma")
    return {"samples": len(levels), "mean": statistics.fmean(levels),
            "sigma": statistics.stdev(levels), "low": min(levels), "high": max(levels)}


# Edge bench

def rank_shifts(path=RANKS):
    record = json.loads(Path(path).read_text())
    shifts = record["expected_shift"]
    return {"m": {"rank": record["m"], "shift": shifts[0]}, "n": {"rank": record["n"], "shift": shifts[1]}}


DUT_CURRENTS = {"tt": 0.40e-12, "ss": 0.039e-12, "ff": 2.9e-12}


def dut_current(corner, shift, slope=1.5 * 0.02585):
    """Zero-VGS current of the lvt DUT at 27 degC, shifted by delvto, for timing only."""
    return DUT_CURRENTS[corner] * math.exp(-shift / slope)


def ramp(vm, slope, vdd=NOMINAL["vdd"]):
    """Times and levels of the VCL ramp and PRE pulses of one detector with its DC threshold vm.

    PRE holds the latch clear for SETTLE at the precharge level, where the
    operating point could otherwise land on the set state. VCL then drops
    fast to VM + 40 mV and falls at the slope. PRE rises again at the bottom
    of the ramp, as it does in the core, and falls SETTLE after VCL is back
    at the precharge level.
    """
    precharge = vdd - PRECHARGE_DROP
    high, low = vm + APPROACH, vm - APPROACH
    start = SETTLE + PRE_EDGE
    drop = start + (precharge - high) / FAST_RATE
    bottom = drop + SETTLE + (high - low) / slope
    top = bottom + (precharge - low) / FAST_RATE
    release = top + SETTLE
    return {"points": [(0.0, precharge), (start, precharge), (drop, high), (drop + SETTLE, high),
                       (bottom, low), (top, precharge)],
            "pre": [(0.0, vdd), (SETTLE, vdd), (start, 0.0), (bottom, 0.0), (bottom + PRE_EDGE, vdd),
                    (release, vdd), (release + PRE_EDGE, 0.0)],
            "vm": vm, "drop": drop + SETTLE, "cross": drop + SETTLE + APPROACH / slope,
            "bottom": bottom, "top": top, "release": release}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def run_edges(design, structure, corner, vms, slope, runs=RUNS, max_step=MAX_STEP, trtol=TRTOL):
    """Transient of both detectors of one structure on their own VCL ramps through VM and back."""
    name = f"detector_edge_{structure}_{corner}"
    folder = (Path(runs) / name).resolve()
    found_units = [unit for unit in units([structure]) if vms.get(unit["name"]) is not None]
    if not found_units:
        raise DetectorError(f"{name}: no DC threshold to ramp through")
    for unit in found_units:
        unit["ramp"] = ramp(vms[unit["name"]], slope)
        unit["pwl"] = pwl(unit["ramp"]["points"])
        unit["pre_pwl"] = pwl(unit["ramp"]["pre"])
    stop = max(unit["ramp"]["release"] for unit in found_units) + TAIL
    deck = bench.render("detector_edge.spice.j2", kit=design["design"]["kit"], corner=corner,
                        title=structure, temp=NOMINAL["temp"], vdd=NOMINAL["vdd"],
                        cells=cells(design, [structure], [u["name"] for u in found_units]),
                        units=found_units, receiver="det_receiver", slope=f"{slope:.4g}",
                        stop=f"{stop:.9g}", max_step=f"{max_step:.3g}", trtol=trtol, folder=folder)
    print(f"detector: {structure} edges at {corner}, slope {slope:.4g} V/s, {1e3 * stop:.4g} ms",
          flush=True)
    started = time.monotonic()
    results = bench.run(name, deck, ["edge.thousands", "edge.ones"], runs=runs)
    table = read_table(folder / "edge.txt", 1 + 6 * len(found_units), name)
    if len(table[0]) != int(1000 * results["edge.thousands"] + results["edge.ones"]):
        raise DetectorError(f"{name}: table is cut")
    starts = [table[2 + 6 * index][0] for index in range(len(found_units))]
    if max(starts) > 0.1 * NOMINAL["vdd"]:
        raise DetectorError(f"{name}: the operating point put OUT at {max(starts):.3g} V, off the reset branch")
    found = read_edges(table, found_units)
    found["wall"] = time.monotonic() - started
    found["points"] = len(table[0])
    print(f"detector: {structure} edges at {corner} took {found['wall']:.0f} s, "
          f"{found['points']} points", flush=True)
    return found


def read_edges(table, found_units, vdd=NOMINAL["vdd"]):
    times = table[0]
    found = {}
    for index, unit in enumerate(found_units):
        column = 1 + 6 * index
        vcl, out, supply, ground, receiver, receiver_ground = table[column:column + 6]
        shape = unit["ramp"]
        rising = edge_time(times, out, vdd, "rise", after=shape["drop"], before=shape["bottom"])
        falling = edge_time(times, out, vdd, "fall", after=shape["bottom"])
        entry = {"rise": rising, "fall": falling,
                 "t50": crossing(times, out, vdd / 2, "rise", after=shape["drop"]),
                 "cross": crossing(times, vcl, shape["vm"], "fall", after=shape["drop"])}

        # windows around each edge, widened by the edge time or 200 ns
        windows = []
        for edge in (rising, falling):
            margin = max(EDGE_MARGIN, edge["time"]) if edge else None
            windows.append((edge["start"] - margin, edge["stop"] + margin) if edge else None)
        entry["windows"] = windows

        # crowbar charge of each edge in the detector and its receiving inverter
        if windows[0]:
            entry["supply_rise"] = integrate(times, supply, *windows[0])
            entry["crowbar_rise"] = integrate(times, ground, *windows[0])
            entry["receiver_rise"] = integrate(times, receiver, *windows[0])
        if windows[1]:
            entry["crowbar_fall"] = integrate(times, supply, *windows[1])
            entry["receiver_fall"] = integrate(times, receiver_ground, *windows[1])

        # detector supply charge from VCL at VM to the end of the rising edge window
        if windows[0] and entry["cross"] is not None:
            entry["edge_charge"] = integrate(times, supply, entry["cross"], windows[0][1])
        found[unit["name"]] = entry
    return found


def delays(found, vms, corner, ranks):
    """Delay of each detector and (delay X2 - delay X1) / d1, d1 from the rank-m current."""
    result = {}
    for name in DETECTORS:
        entry = found.get(name) or {}
        cross, t50 = entry.get("cross"), entry.get("t50")
        result[name] = None if cross is None or t50 is None else t50 - cross
    if vms.get("x1") is None or vms.get("x2") is None:
        result["d1"] = None
    else:
        result["d1"] = VCL_LOAD * (vms["x1"] - vms["x2"]) / dut_current(corner, ranks["m"]["shift"])
    result["ratio"] = (None if result["x1"] is None or result["x2"] is None or not result["d1"]
                       else (result["x2"] - result["x1"]) / result["d1"])
    return result


# Table

def fmt(value, scale=1.0, digits=3):
    if value is None:
        return "miss"
    return f"{value * scale:.{digits}g}"


def row_of(rows, corner, temp, vdd, key):
    """DC row of one grid point, or an empty row when its deck failed."""
    return rows.get((corner, temp, vdd, key), {"vm": None, "reset": None, "idle": None, "late": None,
                                               "start": vdd - PRECHARGE_DROP})


def nominal_vms(rows, structure, corner):
    return {name: row_of(rows, corner, NOMINAL["temp"], NOMINAL["vdd"], f"{structure}_{name}")["vm"]
            for name in DETECTORS}


def report_dc(rows, structures, misses):
    low, high = WINDOW
    print(f"\nthresholds for falling VCL in mV, window {1e3 * low:.0f} to {1e3 * high:.0f} mV")
    print(f"{'structure':<10} {'det':<3} {'corner':<6}"
          + "".join(f" {t:>3}C/{v:<4}" for t in TEMPS for v in VDDS))
    for structure in structures:
        for name in DETECTORS:
            for corner in CORNERS:
                levels = [row_of(rows, corner, t, v, f"{structure}_{name}")["vm"] for t in TEMPS for v in VDDS]
                print(f"{structure:<10} {name:<3} {corner:<6}" + "".join(f" {fmt(x, 1e3, 4):>9}" for x in levels))
                bad = [x for x in levels if x is None or not low <= x <= high]
                if bad:
                    misses.append(f"window {structure} {name} {corner}: {len(bad)} of {len(levels)} "
                                  f"grid points outside {1e3 * low:.0f} to {1e3 * high:.0f} mV or not switching")
    print(f"\nreset level for rising VCL in mV against the precharge level VDD - {PRECHARGE_DROP} V")
    for structure in structures:
        cleared = structure in CLEARED_BY_PRE
        if cleared:
            print(f"{structure:<10} cleared by PRE, which the sweep asserts over its top "
                  f"{1e3 * PRE_RELEASE:.0f} mV, so the level only bounds its set state")
        for name in DETECTORS:
            for corner in CORNERS:
                levels = [row_of(rows, corner, t, v, f"{structure}_{name}")["reset"] for t in TEMPS for v in VDDS]
                print(f"{structure:<10} {name:<3} {corner:<6}" + "".join(f" {fmt(x, 1e3, 4):>9}" for x in levels))
                for t in TEMPS:
                    for v in VDDS:
                        row = row_of(rows, corner, t, v, f"{structure}_{name}")
                        if not cleared and (row["reset"] is None or row["reset"] > row["start"] - 0.02):
                            misses.append(f"reset {structure} {name} {corner} {t} degC {v} V: "
                                          f"{fmt(row['reset'], 1e3, 4)} mV against {1e3 * row['start']:.0f} mV")
    print(f"\nsupply current of the detector {1e3 * PRE_RELEASE:.0f} mV below the precharge level, where PRE is "
          "released (idle), and after OUT rose (late), pA")
    for structure in structures:
        for name in DETECTORS:
            for corner in CORNERS:
                text = " ".join(f"{fmt(row_of(rows, corner, t, 1.8, f'{structure}_{name}')['idle'], 1e12, 3)}/"
                                f"{fmt(row_of(rows, corner, t, 1.8, f'{structure}_{name}')['late'], 1e12, 3)}"
                                for t in TEMPS)
                print(f"{structure:<10} {name:<3} {corner:<6} 1.8 V, 0/27/100 degC: {text}")


def report(rows, spread, edges, structures, ranks, misses):
    summary = {"rows": [], "misses": misses,
               "sigma": {f"{s} {n}": v for (s, n), v in spread.items()}}
    print("\nmismatch at tt_mm, 27 degC and 1.8 V. The latch is swept with XFB and XEN left out, "
          "and its threshold is read where Y falls through VDD/2.")
    for (structure, name), sigma in spread.items():
        if sigma:
            print(f"{structure:<10} {name:<3} {sigma['samples']} samples: mean {1e3 * sigma['mean']:.1f} mV, "
                  f"sigma {1e3 * sigma['sigma']:.2f} mV, {1e3 * sigma['low']:.1f} to "
                  f"{1e3 * sigma['high']:.1f} mV")
    print("\ncomparison at 27 degC and 1.8 V. VCL drops from the precharge level to VM + 40 mV, falls at the rank-n slope "
          "to VM - 40 mV and rises again at 1 V in 50 ns.")
    print("Bias is the DC supply current integrated from the precharge level down to VM over the "
          "rank-n slope, plus the transient's supply charge from VM to the end of the rising edge window.")
    print("Held is the DC supply charge of X1 while VCL falls on from VM1 to VM2 at the same slope.")
    print("Crowbar: detector VSS and receiver VDD charge over the rising edge, detector VDD and "
          "receiver VSS charge over the falling edge. d1 = 8 fF (VM1 - VM2) / I_m.")
    print(f"{'structure':<10} {'det':<3} {'corner':<6} {'VM/mV':>7} {'sig/mV':>7} {'rise/ns':>8} "
          f"{'fall/ns':>8} {'cbR/fC':>8} {'rxR/fC':>8} {'cbF/fC':>8} {'rxF/fC':>8} {'biasQ/fC':>9} "
          f"{'biasE/fC':>9} {'bias/fC':>9} {'held/fC':>9} {'dly/us':>9} {'(x2-x1)/d1':>10}")
    for structure in structures:
        for corner in CORNERS:
            found = edges.get((structure, corner)) or {}
            vms = nominal_vms(rows, structure, corner)
            slope = dut_current(corner, ranks["n"]["shift"]) / VCL_LOAD
            timing = delays(found, vms, corner, ranks)
            for name in DETECTORS:
                entry = found.get(name) or {}
                sigma = spread.get((structure, name)) if corner == "tt" else None
                rise, fall = entry.get("rise"), entry.get("fall")
                quasi = quasi_static_charge(row_of(rows, corner, NOMINAL["temp"], NOMINAL["vdd"],
                                                   f"{structure}_{name}"), slope)
                edge_charge = entry.get("edge_charge")
                bias = None if quasi is None or edge_charge is None else quasi + edge_charge

                # X1 stays latched until VCL reaches VM2, on its set branch of the DC sweep
                held = 0.0
                if name == "x1":
                    held = (None if vms["x2"] is None else
                            quasi_static_charge(row_of(rows, corner, NOMINAL["temp"], NOMINAL["vdd"],
                                                       f"{structure}_x1"), slope, vms["x2"], vms["x1"]))
                row = {"structure": structure, "detector": name, "corner": corner, "vm": vms[name],
                       "sigma": sigma["sigma"] if sigma else None,
                       "rise": rise["time"] if rise else None, "fall": fall["time"] if fall else None,
                       "crowbar_rise": entry.get("crowbar_rise"), "receiver_rise": entry.get("receiver_rise"),
                       "crowbar_fall": entry.get("crowbar_fall"), "receiver_fall": entry.get("receiver_fall"),
                       "bias_quasi_static": quasi, "bias_edge": edge_charge, "bias": bias, "held": held,
                       "delay": timing[name], "d1": timing["d1"], "ratio": timing["ratio"],
                       "slope": slope}
                summary["rows"].append(row)
                print(f"{structure:<10} {name:<3} {corner:<6} {fmt(row['vm'], 1e3, 4):>7} "
                      f"{fmt(row['sigma'], 1e3, 3) if corner == 'tt' else '':>7} "
                      f"{fmt(row['rise'], 1e9, 3):>8} {fmt(row['fall'], 1e9, 3):>8} "
                      f"{fmt(row['crowbar_rise'], 1e15, 3):>8} {fmt(row['receiver_rise'], 1e15, 3):>8} "
                      f"{fmt(row['crowbar_fall'], 1e15, 3):>8} {fmt(row['receiver_fall'], 1e15, 3):>8} "
                      f"{fmt(quasi, 1e15, 3):>9} {fmt(edge_charge, 1e15, 3):>9} {fmt(bias, 1e15, 3):>9} "
                      f"{fmt(held, 1e15, 3):>9} "
                      f"{fmt(row['delay'], 1e6, 3):>9} "
                      f"{fmt(row['ratio'], 1, 3) if name == 'x2' else '':>10}", flush=True)
                for key in ("rise", "fall"):
                    if not edge_verdict(row[key]):
                        misses.append(f"edge {structure} {name} {corner} {key}: "
                                      f"{fmt(row[key], 1e9, 3)} ns against 1 us")
            if timing["d1"]:
                print(f"{'':<10} d1 at {corner}: {1e6 * timing['d1']:.4g} us, rank-n slope {slope:.4g} V/s")
    return summary


def run_pool(jobs, label, misses):
    """Run (key, function, arguments) jobs on the workers; a failed job is a miss."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, function, arguments in jobs}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (bench.BenchError, DetectorError) as error:
                results[key] = None
                misses.append(f"{label} {' '.join(key)}: {error}")
                print(f"MISS {label} {' '.join(key)}: {error}", flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bowtreesizer.detector")
    parser.add_argument("design", nargs="?", default="designs/tsense256.toml")
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES)
    parser.add_argument("--structures", default=",".join(STRUCTURES))
    parser.add_argument("--stages", default="dc,mismatch,edges")
    parser.add_argument("--json", default="build/bench_runs/detector_summary.json")
    args = parser.parse_args(argv)
    design = designlib.load(args.design)
    structures = [s for s in args.structures.split(",") if s]
    unknown = sorted(set(structures) - set(STRUCTURES))
    if unknown:
        parser.error(f"unknown structure {unknown[0]!r}")
    stages = set(args.stages.split(","))
    ranks = rank_shifts()
    started = time.monotonic()
    misses = []

    # DC grid of each detector alone at every corner
    rows = {}
    jobs = [((structure, name, corner), run_dc, (design, corner, RUNS, [structure], TEMPS, VDDS, [name]))
            for structure in structures for name in DETECTORS for corner in CORNERS]
    for found in run_pool(jobs, "dc", misses).values():
        rows.update(found or {})
    dc_wall = time.monotonic() - started
    print(f"detector: DC grid done in {dc_wall:.0f} s", flush=True)
    report_dc(rows, structures, misses)

    # mismatch at tt_mm and edge transients at 27 degC and 1.8 V on one pool
    jobs = []
    if "mismatch" in stages:
        jobs += [(("mismatch", structure, name), run_mismatch, (design, structure, name, RUNS, args.samples))
                 for structure in structures for name in DETECTORS]
    if "edges" in stages:
        jobs += [(("edges", structure, corner), run_edges,
                  (design, structure, corner, nominal_vms(rows, structure, corner),
                   dut_current(corner, ranks["n"]["shift"]) / VCL_LOAD))
                 for structure in structures for corner in CORNERS]
    transient_started = time.monotonic()
    done = run_pool(jobs, "run", misses)
    spread = {key[1:]: value for key, value in done.items() if key[0] == "mismatch"}
    edges = {key[1:]: value for key, value in done.items() if key[0] == "edges"}
    print(f"detector: mismatch and edges done in {time.monotonic() - transient_started:.0f} s", flush=True)

    summary = report(rows, spread, edges, structures, ranks, misses)
    summary["wall"] = {"dc": dc_wall, "total": time.monotonic() - started,
                       "mismatch": {f"{s} {n}": v["wall"] for (s, n), v in spread.items() if v},
                       "edges": {f"{s} {c}": v["wall"] for (s, c), v in edges.items() if v}}
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(summary, indent=1))
    print(f"detector: wall time {time.monotonic() - started:.0f} s, summary in {args.json}")
    for miss in misses:
        print(f"MISS {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
