# Noise of the reading

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, conversion, core
from . import design as designlib

CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0.0, 25.0, 50.0, 75.0, 100.0)
KINDS = ("dut1", "dut2", "reference")
VDD = 1.8

# Sweep of the whole core from the precharged level down past VM2, in V
SWEEP_STEP = 0.005
SWEEP_END = 0.2
RAMP = 1e-6
TOP_STOP = 3e-6

# The starved stage of each detector slews from VSS to half of VDD, carried by
# its zero-VGS load, once VCL has crossed the detector's threshold.
STAGE_SWING = 0.5
STAGES = {"x1": "OUT1", "x2": "OUT2"}

# Candidates of the chooser, and its two budgets in degC. The time-out must
# move the trimmed reading by at most STEP_LIMIT where it fires, and three
# sigma of the trimmed reading must fit in what the trim_error row's limit
# leaves after the rank pair's residual and that step.
K_CHOICES = (2, 4, 6, 8, 12, 16, 24, 32, 48, 64, 96, 128)
M_CHOICES = (120, 240, 480, 960, 1920, 3840)
LOAD_CHOICES = (0.0, 10e-15, 20e-15, 40e-15, 80e-15)
STEP_LIMIT = 0.5
SIGMAS = 3.0
TIME_CORNER = "ss"

# Candidates of the reference ratio T. The least one is taken that raises the
# trimmed deviation by at most GROWTH at every point against K reference
# discharges, and that keeps the energy row with d0 / d2 divided by MARGIN,
# so that a weaker DUT 2 or a warmer die does not tip a corner into K of them.
RATIO_CHOICES = (16, 32, 64, 128, 256)
GROWTH = 1.1
MARGIN = 2.0

# Interleaved order of the single discharges within each group of six
ORDER = ("dut1", "dut2", "reference", "reference", "dut2", "dut1")

READINGS = 2000
SEED = 1212
RUNS = bench.RUNS / "noise"

# Figures of each evaluated point, by its address and added capacitance
FIGURES = {}


class NoiseError(RuntimeError):
    pass


def log(text):
    print(f"noise: {text}", flush=True)


# Noise terms

def shot_density(current):
    """One-sided shot-noise density of a current, in A^2/Hz."""
    return 2 * CHARGE * abs(current)


def thermal_charge(capacitance, temp):
    """Standard deviation of the charge that the precharge leaves on C, kT/C, in C."""
    return math.sqrt(BOLTZMANN * (temp + KELVIN) * capacitance)


def quantization_variance(clock_hz):
    """Variance of a count of an asynchronous clock between two edges, in s^2."""
    return 1 / (6 * clock_hz ** 2)


def segments(levels, currents, high, low):
    """Levels and currents of a descending sweep cut to the span from high down to low."""
    if len(levels) != len(currents) or len(levels) < 2:
        raise NoiseError("the sweep needs two or more levels, one current each")
    pairs = sorted(zip(levels, currents))
    xs = [x for x, _ in pairs]
    if not xs[0] <= low < high <= xs[-1]:
        raise NoiseError(f"the span {low:.4f} to {high:.4f} V lies outside the sweep "
                         f"{xs[0]:.4f} to {xs[-1]:.4f} V")
    inside = [x for x in xs if low < x < high]
    span = [low] + inside + [high]
    values = [float(np.interp(x, xs, [c for _, c in pairs])) for x in span]
    for value in values:
        if not value > 0:
            raise NoiseError(f"discharge current {value!r} A is not positive in the span")
    return span, values


def discharge(levels, currents, capacitance):
    """Mean and shot-noise variance of the time to move C from the top level to the bottom one.

    Each segment is the first passage of its electrons at the current of the
    segment, a gamma-distributed time, so its mean is Q / I and its variance
    q Q / I^2. Both are taken on the trapezoid rule.
    """
    mean = variance = 0.0
    for index in range(len(levels) - 1):
        charge = capacitance * (levels[index + 1] - levels[index])
        first, second = currents[index], currents[index + 1]
        mean += charge * (1 / first + 1 / second) / 2
        variance += CHARGE * charge * (1 / first ** 2 + 1 / second ** 2) / 2
    return mean, variance


def stage_terms(capacitance, current, swing):
    """Mean and variance of a starved stage's delay, as the first passage of its electrons."""
    if not (capacitance > 0 and current > 0 and swing > 0):
        raise NoiseError("a detector stage needs positive capacitance, load current and swing")
    charge = capacitance * swing
    return charge / current, CHARGE * charge / current ** 2


def ratio_gradient(d1, d2, d0=None):
    """Derivatives of r by d1, d2 and d0."""
    if d0 is None:
        return 1 / d2, -d1 / d2 ** 2, 0.0
    upper, lower = 1 / d2 - 1 / d0, 1 / d1 - 1 / d0
    return (upper / (lower ** 2 * d1 ** 2), -1 / (d2 ** 2 * lower),
            (lower - upper) / (lower ** 2 * d0 ** 2))


# Simulation of the core

def kind_lines(design, netlist_path, kind, shifts, cell=conversion.CELL):
    """Core line, probes and the detectors' stage terms for one selected kind."""
    devices, ports = core.kit_devices(Path(netlist_path).read_text(), cell)
    shape = design["design"]
    asserted = core.asserted_selects(conversion.kinds(design)[kind], shape["arity"], shape["levels"])
    probes = []
    if kind in shifts:
        device = conversion.sensing_device(devices, asserted)
        probes.append({"name": kind, "device": core.probe(device), "shift": shifts[kind]})
    stages = []
    for name, output in STAGES.items():
        instance = conversion.detector_instance(devices, output)
        node = f"{instance}/STAGE"
        terms = []
        loads = []
        for device in devices:
            if device.gate == node:
                terms.append({"device": core.probe(device), "quantity": "cgg"})
            for terminal, quantity in (("drain", "capbd"), ("source", "capbs")):
                if getattr(device, terminal) == node:
                    terms.append({"device": core.probe(device), "quantity": quantity})
            if node in (device.drain, device.source) and device.gate == "VDD" and "pfet" in device.model:
                loads.append(device)
        if len(loads) != 1 or not terms:
            raise NoiseError(f"expected one zero-VGS load on {node}, found {len(loads)}")
        stages.append({"name": name, "terms": terms, "load": core.probe(loads[0])})
    return devices, ports, asserted, probes, stages


def read_sweep(path, points, stages):
    """Columns of the noise sweep, by name."""
    names = ["vcl", "discharge", "supply", "out1", "out2"] + [f"{stage}_load" for stage in stages]
    if not Path(path).is_file():
        raise NoiseError(f"{path} is missing")
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"{path}: garbled line {line.strip()!r}") from None
        if len(values) != len(names):
            raise NoiseError(f"{path}: expected {len(names)} columns, found {len(values)}")
        rows.append(values)
    if len(rows) != points:
        raise NoiseError(f"{path}: {len(rows)} points, the sweep made {points}")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def threshold(levels, output, vdd):
    """VCL at which an output first rises through half of VDD on the falling sweep."""
    for index in range(1, len(levels)):
        if output[index - 1] < vdd / 2 <= output[index]:
            share = (vdd / 2 - output[index - 1]) / (output[index] - output[index - 1])
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise NoiseError("an output never rose through half of VDD on the sweep")


def load_before(levels, loads, vm):
    """Load current of a stage at the last sweep point above its threshold, before it trips."""
    above = [load for level, load in zip(levels, loads) if level > vm]
    if not above:
        raise NoiseError(f"no sweep point above the threshold {vm:.4f} V")
    return above[-1]


def precharge_level(design, netlist_path, corner, temp, runs, cell=conversion.CELL):
    """VCL at the end of the precharge pulse, from the conversion deck of the reference."""
    devices, ports = core.kit_devices(Path(netlist_path).read_text(), cell)
    args = type("Arguments", (), {"netlist_path": netlist_path, "cell": cell, "max_step": None})()
    deck, _ = conversion.render(args, design, "reference", conversion.kinds(design)["reference"],
                                devices, ports, {}, corner, VDD, temp, None, TOP_STOP)
    results = bench.run(f"top_{corner}_{temp:g}c", deck, ["top"], runs=runs)
    return results["top"]


def measure_point(design, netlist_path, corner, temp, shifts, runs=RUNS):
    """Currents, capacitance, thresholds and detector stages of every kind at one corner and temperature."""
    runs = Path(runs)
    top = precharge_level(design, netlist_path, corner, temp, runs)
    point = {"corner": corner, "temp": temp, "vdd": VDD, "top": top,
             "load_capacitance": design["conversion"]["load_capacitance"], "kinds": {}}
    for kind in KINDS:
        devices, ports, asserted, probes, stages = kind_lines(design, netlist_path, kind, shifts)
        deck = bench.render(
            "noise_point.spice.j2", kit=design["design"]["kit"], cell=conversion.CELL, kind=kind,
            corner=corner, temp=temp, netlist=str(Path(netlist_path).resolve()), vdd=VDD,
            low=conversion.HOLD_LEVEL, high=top, ramp=RAMP, low_end=SWEEP_END, step=SWEEP_STEP,
            core=core.core_line(ports, asserted, conversion.CELL),
            loads=core.output_loads(ports, design["design"]["kit"], corner),
            shifts=probes, stages=stages)
        name = f"noise_{corner}_{temp:g}c_{kind}"
        keys = ["charge", "points"] + [f"{stage['name']}.capacitance" for stage in stages]
        results = bench.run(name, deck, keys, runs=runs)
        sweep = read_sweep(runs / name / "currents.txt", int(results["points"]), STAGES)
        capacitance = results["charge"] / (top - conversion.HOLD_LEVEL)
        vm1 = threshold(sweep["vcl"], sweep["out1"], VDD)
        vm2 = threshold(sweep["vcl"], sweep["out2"], VDD)
        point["kinds"][kind] = {
            "capacitance": capacitance, "vm1": vm1, "vm2": vm2,
            "levels": sweep["vcl"], "currents": sweep["discharge"], "supply": sweep["supply"],
            "stages": {stage: {"capacitance": results[f"{stage}.capacitance"],
                               "load": load_before(sweep["vcl"], sweep[f"{stage}_load"], vm)}
                       for stage, vm in (("x1", vm1), ("x2", vm2))}}
    log(f"{corner}, {temp:g} degC: top {top:.4f} V, C_eff "
        f"{point['kinds']['dut1']['capacitance'] * 1e15:.2f} fF, VM1 "
        f"{point['kinds']['dut1']['vm1']:.4f} V, VM2 {point['kinds']['dut1']['vm2']:.4f} V")
    return point


def measure(design, netlist_path, ranks_path, corners=CORNERS, temps=TEMPERATURES, runs=RUNS,
            workers=4):
    """Measure every point of the study, several at once."""
    devices, ports = core.kit_devices(Path(netlist_path).read_text(), conversion.CELL)

    # Refuse a core with its tree in the well. Its sweep deck settles with
    # WELL at 0 V, and a 1 us ramp leaves the follower behind, so neither the
    # currents nor C_eff would be those of a discharge.
    if "WELL" in ports:
        raise NoiseError(f"{netlist_path}: the core has its tree in a well, which the noise study "
                         "cannot measure yet")
    shape = design["design"]
    first = conversion.sensing_device(devices, core.asserted_selects(0, shape["arity"], shape["levels"]))
    shifts = conversion.rank_shifts(ranks_path, first)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(measure_point, design, netlist_path, corner, temp, shifts, runs)
                for corner in corners for temp in temps]
        return [job.result() for job in jobs]


# Propagation

def kind_figures(entry, top, added=0.0):
    """Count, whole cycle, variances and supply charge of one kind, with C_L added to C_eff."""
    capacitance = entry["capacitance"] + added
    levels, currents = entry["levels"], entry["currents"]
    span, values = segments(levels, currents, entry["vm1"], entry["vm2"])
    count, shot = discharge(span, values, capacitance)

    # whole cycle from the precharged level, and the supply charge over it
    whole_span, whole_values = segments(levels, currents, top, entry["vm2"])
    whole, _ = discharge(whole_span, whole_values, capacitance)
    supply = [float(np.interp(x, levels[::-1], entry["supply"][::-1])) for x in whole_span]
    drawn = sum(capacitance * (whole_span[i + 1] - whole_span[i])
                * (supply[i] / whole_values[i] + supply[i + 1] / whole_values[i + 1]) / 2
                for i in range(len(whole_span) - 1))

    # detector stages
    delays = {name: stage_terms(stage["capacitance"], stage["load"], STAGE_SWING * VDD)
              for name, stage in entry["stages"].items()}
    return {"count": count + delays["x2"][0] - delays["x1"][0], "shot": shot,
            "detectors": delays["x1"][1] + delays["x2"][1], "whole": whole, "drawn": drawn,
            "capacitance": capacitance, "precharge": capacitance * (top - entry["vm2"]),
            "top_supply": supply[-1], "stages": delays}


def point_figures(point, extra):
    """Figures of every kind at one point, kept per point and added capacitance.

    The chooser evaluates each point hundreds of times, so a point must not
    change once it has been evaluated. Each kept entry holds its point, so
    that a new point at a reused address is not mistaken for it.
    """
    key = (id(point), extra)
    found = FIGURES.get(key)
    if found is None or found[0] is not point:
        found = (point, {kind: kind_figures(point["kinds"][kind], point["top"], extra) for kind in KINDS})
        FIGURES[key] = found
    return found[1]


def sequence(k, references=None):
    """Order of the single discharges of one reading.

    With k reference discharges it repeats ORDER, which cancels a linear drift
    in each kind's mean. With one, the reading keeps the first and leaves out
    the reference's later places, so DUT 1 and DUT 2 still share their mean
    position.
    """
    if k < 2 or k % 2:
        raise NoiseError(f"K = {k} does not fill the interleaved order of pairs")
    order = list(ORDER) * (k // 2)
    if references in (None, k):
        return order
    if references != 1:
        raise NoiseError(f"a reading takes 1 or K = {k} reference discharges, not {references!r}")
    first = order.index("reference")
    return order[:first + 1] + [kind for kind in order[first + 1:] if kind != "reference"]


def evaluate(point, k, m, clock_hz, added=0.0, reference_ratio=None, margin=1.0):
    """Mean ratio, its variance, cycles and energy of one reading at one point.

    With a reference ratio the reading takes as many reference discharges as
    the rule gives from the counts, with d2 taken margin times longer.
    """
    missing = [kind for kind in KINDS if kind not in point.get("kinds", {})]
    if missing:
        raise NoiseError(f"{point.get('corner')}, {point.get('temp')} degC: no {', '.join(missing)}")
    extra = added - point.get("load_capacitance", 0.0)
    figures = point_figures(point, extra)
    quantization = quantization_variance(clock_hz)
    variances = {kind: figure["shot"] + figure["detectors"] + quantization
                 for kind, figure in figures.items()}
    d1, d2, d0 = (figures[kind]["count"] for kind in KINDS)
    whole2, whole0 = figures["dut2"]["whole"], figures["reference"]["whole"]
    timed_out = whole0 > m * whole2
    kept = None if timed_out else d0
    references = k if reference_ratio is None else \
        core.reference_discharges(d0, margin * d2, k, reference_ratio, timed_out)
    gradient = ratio_gradient(d1, d2, kept)
    variance = ((gradient[0] ** 2 * variances["dut1"] + gradient[1] ** 2 * variances["dut2"]) / k
                + (0.0 if timed_out else gradient[2] ** 2 * variances["reference"] / references))

    # cycles and charge of k discharges of each DUT and of the reference's discharges
    loads = sum(core.farads(load) for load in core.OUTPUT_LOADS.values()) * VDD
    repeats = {"dut1": k, "dut2": k, "reference": references}
    cycles, charges = {}, {}
    for kind, figure in figures.items():
        cycle, drawn = figure["whole"], figure["drawn"]
        if kind == "reference" and timed_out:
            cycle, drawn = m * whole2, figure["top_supply"] * m * whole2
        cycles[kind] = cycle
        charges[kind] = drawn + figure["precharge"] + loads
    return {"corner": point["corner"], "temp": point["temp"], "k": k, "m": m, "added": added,
            "ratio": core.ratio(d1, d2, kept), "true_ratio": core.ratio(d1, d2, d0), "variance": variance,
            "timed_out": timed_out, "reference_multiple": whole0 / whole2,
            "references": references, "counts": {"dut1": d1, "dut2": d2, "reference": d0},
            "variances": variances, "shot": {kind: figures[kind]["shot"] for kind in KINDS},
            "detectors": {kind: figures[kind]["detectors"] for kind in KINDS},
            "quantization": quantization,
            "thermal_volts": thermal_charge(figures["dut1"]["capacitance"], point["temp"])
            / figures["dut1"]["capacitance"],
            "time": sum(repeats[kind] * cycles[kind] for kind in KINDS),
            "energy": VDD * sum(repeats[kind] * charges[kind] for kind in KINDS),
            "cycles": cycles, "charges": charges}


def firing_temperature(temps, multiples, m):
    """Temperature at which the reference's whole cycle reaches m times DUT 2's, or a word."""
    above = [multiple > m for multiple in multiples]
    if all(above):
        return "over the whole range"
    if not any(above):
        return "nowhere in the range"
    for index in range(1, len(temps)):
        if above[index] != above[index - 1]:
            low, high = (math.log(multiples[index - 1] / m), math.log(multiples[index] / m))
            share = low / (low - high)
            return temps[index - 1] + share * (temps[index] - temps[index - 1])
    raise NoiseError("the time-out changes state without a crossing")


def firing_step(rows, firing, slope):
    """Jump of the trimmed reading in degC where the time-out starts to fire, or zero outside the range.

    Each count is interpolated exponentially in temperature to the firing
    point, and the jump is the change of r when 1/d0 is dropped there.
    """
    if not isinstance(firing, float):
        return 0.0
    temps = [row["temp"] for row in rows]
    index = next((i for i in range(1, len(temps)) if temps[i - 1] <= firing <= temps[i]), None)
    if index is None:
        raise NoiseError(f"the firing temperature {firing:g} degC lies outside the points")
    share = (firing - temps[index - 1]) / (temps[index] - temps[index - 1])
    counts = {kind: rows[index - 1]["counts"][kind] * (rows[index]["counts"][kind]
                                                       / rows[index - 1]["counts"][kind]) ** share
              for kind in KINDS}
    jump = (core.ratio(counts["dut1"], counts["dut2"], counts["reference"])
            - core.ratio(counts["dut1"], counts["dut2"]))
    return abs(jump / slope)


def corner_study(points, k, m, clock_hz, added=0.0, reference_ratio=None, margin=1.0):
    """Deviation of one reading and of the trimmed reading, in degC, over one corner's temperatures.

    Each row's step is the error that the time-out leaves at its temperature,
    and the corner's step adds the jump where the time-out starts to fire.
    """
    by_temp = {point["temp"]: point for point in points}
    temps = sorted(by_temp)
    if len(temps) < 3 or len(points) != len(temps):
        raise NoiseError("a corner needs three or more distinct temperatures")
    rows = [evaluate(by_temp[temp], k, m, clock_hz, added, reference_ratio, margin) for temp in temps]
    low, high = rows[0], rows[-1]
    span = temps[-1] - temps[0]
    slope = (high["ratio"] - low["ratio"]) / span
    true_slope = (high["true_ratio"] - low["true_ratio"]) / span
    if slope == 0 or true_slope == 0:
        raise NoiseError(f"{points[0]['corner']}: the ratio does not change over the range")
    for row in rows:
        share = (row["temp"] - temps[0]) / span
        row["sigma"] = math.sqrt(row["variance"]) / abs(slope)
        row["trimmed"] = math.sqrt(row["sigma"] ** 2 + (1 - share) ** 2 * (math.sqrt(low["variance"]) / slope) ** 2
                                   + share ** 2 * (math.sqrt(high["variance"]) / slope) ** 2)
        reading = temps[0] + (row["ratio"] - low["ratio"]) / slope
        true_reading = temps[0] + (row["true_ratio"] - low["true_ratio"]) / true_slope
        row["step"] = abs(reading - true_reading)
    firing = firing_temperature(temps, [row["reference_multiple"] for row in rows], m)
    rows[0]["firing_step"] = firing_step(rows, firing, slope)
    return rows, firing


def by_corner(points):
    groups = {}
    for point in points:
        groups.setdefault(point["corner"], []).append(point)
    return groups


def energies(groups, k, m, clock_hz, added, nearest, reference_ratio=None, margin=1.0):
    """Energy and time of one reading at the energy row's temperature, by corner."""
    found = {}
    for corner, corner_points in groups.items():
        rows, _ = corner_study(corner_points, k, m, clock_hz, added, reference_ratio, margin)
        near = min(rows, key=lambda row: (abs(row["temp"] - nearest), row["temp"]))
        found[corner] = (near["energy"], near["time"])
    return found


def corner_step(rows):
    """Largest step of a corner, at its points and where the time-out starts to fire."""
    return max([row["step"] for row in rows] + [rows[0]["firing_step"]])


def least_ratio(groups, k, m, clock_hz, added, energy_limit, nearest, ratios=RATIO_CHOICES):
    """Least reference ratio that keeps the noise within GROWTH and the energy within its limit.

    The energy is checked at every corner with d0 / d2 divided by MARGIN.
    Returns the ratio, or None when no candidate fits.
    """
    full = {corner: corner_study(corner_points, k, m, clock_hz, added)[0]
            for corner, corner_points in groups.items()}
    for candidate in sorted(set(ratios)):
        if candidate < designlib.REFERENCE_RATIO_MIN:
            continue
        grown = False
        for corner, corner_points in groups.items():
            rows, _ = corner_study(corner_points, k, m, clock_hz, added, candidate)
            grown |= any(row["trimmed"] > GROWTH * whole["trimmed"] for row, whole in zip(rows, full[corner]))
        if grown:
            continue
        found = energies(groups, k, m, clock_hz, added, nearest, candidate, MARGIN)
        if all(energy <= energy_limit for energy, _ in found.values()):
            return candidate
    return None


def choose(points, residual, limit, clock_hz, energy_limit, current, ks=K_CHOICES, ms=M_CHOICES,
           loads=LOAD_CHOICES, nearest=27.0, longest=None, ratios=RATIO_CHOICES):
    """Time-out multiple, K, C_L and the reference ratio of the reading.

    M is the least candidate whose step stays within STEP_LIMIT, at the points
    and where the time-out starts to fire. For each K and C_L the reference
    ratio is the least candidate that keeps the trimmed deviation within
    GROWTH of K reference discharges at every point and the energy at the
    energy row's temperature within its limit at every corner, with d0 / d2
    divided by MARGIN. The reading must not grow beyond the current design's,
    or beyond longest where it is given, at the coldest point of the
    conversion-time row's corner, which is out of reach. Among those, the
    choice has the fewest points where three sigma of the trimmed reading
    exceeds the noise budget, then the least of the largest three sigma over
    all points, then the least energy at the worst corner. The points over the
    budget are risks of the error row.
    """
    groups = by_corner(points)
    if not groups:
        raise NoiseError("no points to choose from")
    allowed = sorted(m for m in set(ms) if m >= designlib.TIMEOUT_MULTIPLE_MIN)
    if not allowed:
        raise NoiseError(f"no time-out multiple of at least {designlib.TIMEOUT_MULTIPLE_MIN}")

    # time-out multiple
    steps = {}
    for m in allowed:
        steps[m] = max(corner_step(corner_study(corner_points, min(ks), m, clock_hz)[0])
                       for corner_points in groups.values())
    fitting = [m for m in allowed if steps[m] <= STEP_LIMIT]
    if not fitting:
        raise NoiseError(f"no time-out multiple keeps its step within {STEP_LIMIT} degC "
                         f"(least {min(steps.values()):.3g} degC)")
    m = fitting[0]
    budget = limit - residual - steps[m]
    if budget <= 0:
        raise NoiseError(f"the residual {residual:.3g} and the step {steps[m]:.3g} degC leave no "
                         f"noise budget under {limit:g} degC")

    # longest reading at the conversion-time row's corner
    if TIME_CORNER not in groups:
        raise NoiseError(f"no points at {TIME_CORNER}, the conversion-time row's corner")
    coldest = min(point["temp"] for point in groups[TIME_CORNER])
    if longest is None:
        longest = energies(groups, current["k"], current["timeout_multiple"], clock_hz,
                           current["load_capacitance"], coldest,
                           current.get("reference_ratio"))[TIME_CORNER][1]

    # averaging, C_L and the reference ratio
    options = []
    for added in sorted(set(loads)):
        if added < 0:
            raise NoiseError(f"C_L candidate {added!r} F is negative")
        for k in sorted(set(ks)):
            sequence(k)
            chosen_ratio = least_ratio(groups, k, m, clock_hz, added, energy_limit, nearest, ratios)
            if chosen_ratio is None:
                continue
            if energies(groups, k, m, clock_hz, added, coldest, chosen_ratio)[TIME_CORNER][1] > longest:
                continue
            found = energies(groups, k, m, clock_hz, added, nearest, chosen_ratio)
            spreads = []
            for corner, corner_points in sorted(groups.items()):
                rows, _ = corner_study(corner_points, k, m, clock_hz, added, chosen_ratio)
                spreads += [(corner, row["temp"], SIGMAS * row["trimmed"]) for row in rows]
            risks = [spread for spread in spreads if spread[2] > budget]
            worst = max(spread[2] for spread in spreads)
            energy = max(value[0] for value in found.values())
            time = max(value[1] for value in found.values())
            options.append((len(risks), worst, energy, time, added, k, chosen_ratio, risks))
    if not options:
        raise NoiseError(f"no candidate keeps the energy within {energy_limit * 1e9:g} nJ at every "
                         f"corner and the reading at {TIME_CORNER} and {coldest:g} degC within "
                         f"{longest:.4g} s")
    _, worst, energy, time, added, k, chosen_ratio, risks = min(options, key=lambda option: option[:7])
    return {"k": k, "timeout_multiple": m, "load_capacitance": added, "reference_ratio": chosen_ratio,
            "budget": budget, "step": steps[m], "steps": steps, "worst": worst, "energy": energy,
            "time": time, "longest": longest,
            "risks": [{"corner": c, "temp": t, "three_sigma": s} for c, t, s in risks]}


# Poisson arrivals

def simulate_counts(figure_entry, k, clock_hz, readings, generator, added=0.0):
    """Mean count of k discharges in each of the given readings, from drawn electron arrivals.

    Each segment of the window waits for its electrons from the DUT channel and
    the path junctions together, a gamma-distributed time, and each detector's
    stage waits for its own electrons from its load. The counter starts and
    stops on an asynchronous clock of random phase.
    """
    capacitance = figure_entry["capacitance"] + added
    span, values = segments(figure_entry["levels"], figure_entry["currents"], figure_entry["vm1"],
                            figure_entry["vm2"])
    elapsed = np.zeros((readings, k))
    for index in range(len(span) - 1):
        electrons = capacitance * (span[index + 1] - span[index]) / CHARGE
        current = 2 / (1 / values[index] + 1 / values[index + 1])
        elapsed += generator.gamma(electrons, CHARGE / current, size=(readings, k))
    delays = {}
    for name, stage in figure_entry["stages"].items():
        electrons = stage["capacitance"] * STAGE_SWING * VDD / CHARGE
        delays[name] = generator.gamma(electrons, CHARGE / stage["load"], size=(readings, k))
    start = delays["x1"]
    stop = elapsed + delays["x2"]
    phase = generator.random((readings, k))
    counts = np.floor(stop * clock_hz + phase) - np.floor(start * clock_hz + phase)
    return counts.mean(axis=1) / clock_hz


def simulate_trimmed(points, temp, k, m, clock_hz, readings=READINGS, seed=SEED, added=0.0,
                     reference_ratio=None):
    """Deviation in degC of seeded trimmed readings at one temperature of one corner.

    The number of reference discharges at each point follows the rule from
    the mean counts, as in the propagation.
    """
    if readings < 2:
        raise NoiseError("the simulation needs two or more readings")
    by_temp = {point["temp"]: point for point in points}
    low, high = min(by_temp), max(by_temp)
    if temp not in by_temp:
        raise NoiseError(f"no point at {temp:g} degC")
    generator = np.random.default_rng(seed)
    ratios = {}
    for at in (low, temp, high):
        point = by_temp[at]
        extra = added - point.get("load_capacitance", 0.0)
        found = evaluate(point, k, m, clock_hz, added, reference_ratio)
        repeats = {"dut1": k, "dut2": k, "reference": found["references"]}
        counts = {kind: simulate_counts(point["kinds"][kind], repeats[kind], clock_hz, readings, generator,
                                        extra)
                  for kind in KINDS}
        d0 = None if found["timed_out"] else counts["reference"]
        ratios[at] = core.ratio(counts["dut1"], counts["dut2"], d0)
    readings_c = low + (high - low) * (ratios[temp] - ratios[low]) / (ratios[high] - ratios[low])
    return float(np.std(readings_c, ddof=1)), float(np.mean(readings_c))


# Study

def study(points, clock_hz, residual, limit, energy_limit, current, chosen=None):
    """Choice and the figures of every corner and temperature at the chosen values."""
    chosen = chosen or choose(points, residual, limit, clock_hz, energy_limit, current)
    corners = {}
    for corner, corner_points in by_corner(points).items():
        rows, firing = corner_study(corner_points, chosen["k"], chosen["timeout_multiple"], clock_hz,
                                    chosen["load_capacitance"], chosen["reference_ratio"])
        full, _ = corner_study(corner_points, chosen["k"], chosen["timeout_multiple"], clock_hz,
                               chosen["load_capacitance"])
        single, _ = corner_study(corner_points, 2, chosen["timeout_multiple"], clock_hz,
                                 chosen["load_capacitance"], chosen["reference_ratio"])
        corners[corner] = {"rows": rows, "firing": firing, "firing_step": rows[0]["firing_step"],
                           "full": full, "single": single}
    return chosen, corners


def residual_of(ranks_path):
    """Worst compensated residual of the rank pair over the corners, in degC."""
    try:
        record = json.loads(Path(ranks_path).read_text())
        values = [float(entry["compensated"]) for entry in record["residual"].values()]
    except FileNotFoundError:
        raise NoiseError(f"{ranks_path}: no rank record") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise NoiseError(f"{ranks_path}: no usable residual ({error!r})") from None
    if not values:
        raise NoiseError(f"{ranks_path}: no residual")
    return max(values)


def limit_of(limits_path, row="trim_error"):
    import tomllib

    try:
        rows = tomllib.loads(Path(limits_path).read_text())["spec"]
        return float(next(entry["max"] for entry in rows if entry["name"] == row))
    except (FileNotFoundError, KeyError, StopIteration, TypeError, ValueError,
            tomllib.TOMLDecodeError) as error:
        raise NoiseError(f"{limits_path}: no limit of the {row} row ({error!r})") from None


def write_choice(design_path, chosen):
    """Write K, M, the reference ratio and C_L into the [conversion] table of the design file."""
    text = Path(design_path).read_text()
    for key, value in (("k", str(chosen["k"])), ("timeout_multiple", str(chosen["timeout_multiple"])),
                       ("reference_ratio", str(chosen["reference_ratio"])),
                       ("load_capacitance", repr(float(chosen["load_capacitance"])))):
        text, found = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.MULTILINE)
        if not found:
            raise NoiseError(f"{design_path}: no line {key} = ... to write")
    Path(design_path).write_text(text)


def rounded(value):
    """Six significant digits, which keeps the committed record small."""
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def report(chosen, corners, clock_hz):
    log(f"chosen: K = {chosen['k']}, M = {chosen['timeout_multiple']}, reference ratio "
        f"{chosen['reference_ratio']}, C_L {chosen['load_capacitance'] * 1e15:g} fF, clock "
        f"{clock_hz / 1e6:g} MHz; time-out step {chosen['step']:.3g} degC, noise budget "
        f"{chosen['budget']:.3g} degC, energy at most {chosen['energy'] * 1e9:.4g} nJ")
    for risk in chosen["risks"]:
        log(f"risk of the error row: three sigma of the trimmed reading {risk['three_sigma']:.3g} degC "
            f"at {risk['corner']}, {risk['temp']:g} degC, over the budget")
    for corner, found in corners.items():
        firing = found["firing"]
        where = f"at {firing:.1f} degC, with a jump of {found['firing_step']:.3g} degC" \
            if isinstance(firing, float) else firing
        log(f"{corner}: the time-out fires {where}")
        for row, full, single in zip(found["rows"], found["full"], found["single"]):
            counts = row["counts"]
            log(f"{corner}, {row['temp']:g} degC: one reading {row['sigma']:.3g} degC rms, trimmed "
                f"{row['trimmed']:.3g} degC rms ({full['trimmed']:.3g} with K reference discharges), "
                f"single pair {single['sigma']:.3g} degC, d1 {counts['dut1'] * 1e3:.4g} ms, d2 "
                f"{counts['dut2'] * 1e3:.4g} ms, d0/d2 {counts['reference'] / counts['dut2']:.3g} "
                f"(whole cycles {row['reference_multiple']:.3g}{', timed out' if row['timed_out'] else ''}), "
                f"{row['references']} reference discharges, {row['energy'] * 1e9:.4g} nJ, {row['time']:.4g} s")


def parser():
    words = argparse.ArgumentParser(
        prog="python -m bowtreesizer.noise",
        description="Shot noise, detector noise and quantization of the reading, propagated "
                    "through r at tt, ss and ff and 0 to 100 degC, and the choice of K, M, the "
                    "reference ratio and C_L.")
    words.add_argument("--design", default="designs/tsense256.toml")
    words.add_argument("--netlist", default="build/netlist/tsense256.spice")
    words.add_argument("--ranks", default="data/ranks/tsense256.json")
    words.add_argument("--limits", default="signoff/tsense256.limits.toml")
    words.add_argument("--out", default="data/noise/tsense256.json")
    words.add_argument("--points", help="read the measured points from this record instead of simulating")
    words.add_argument("--workers", type=int, default=4)
    words.add_argument("--write", action="store_true", help="write the choice into the design file")
    return words


def main(argv=None):
    args = parser().parse_args(argv)
    command = "python -m bowtreesizer.noise " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        design = designlib.load(args.design)
        clock_hz = design["conversion"]["clock_hz"]
        residual = residual_of(args.ranks)
        limit = limit_of(args.limits)
        energy_limit = limit_of(args.limits, "energy") * 1e-9
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        measured_by = command
        if args.points:
            source = json.loads(Path(args.points).read_text())
            points, measured_by = source["points"], source.get("measured_by", source.get("command"))
        else:
            points = rounded(measure(design, args.netlist, args.ranks, workers=args.workers))

            # Keep the measured points before the choice, which can fail on them
            out.write_text(json.dumps({"command": command, "measured_by": command, "points": points},
                                      indent=1) + "\n")
            log(f"wrote the measured points to {out}")
        chosen, corners = study(points, clock_hz, residual, limit, energy_limit, design["conversion"])
        report(chosen, corners, clock_hz)
        record = {"command": command, "measured_by": measured_by, "clock_hz": clock_hz, "residual": residual, "limit": limit,
                  "chosen": chosen, "corners": corners, "points": points}
        out.write_text(json.dumps(rounded(record), indent=1) + "\n")
        log(f"wrote {out}")
        if args.write:
            write_choice(args.design, chosen)
            log(f"wrote K, M, the reference ratio and C_L into {args.design}")
    except (NoiseError, conversion.ConversionError, core.CoreError, bench.BenchError,
            designlib.DesignError, json.JSONDecodeError, OSError) as error:
        print(f"noise: error: {str(error)[:conversion.MESSAGE]}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
