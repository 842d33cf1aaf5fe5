# Rank pair study

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import interpolate, stats

from . import bench, order, size
from . import kit as kitlib

TRIM_LOW = 0.0
TRIM_HIGH = 100.0


class RankStudyError(RuntimeError):
    pass


def trimmed_residual(temps, ratio, low=TRIM_LOW, high=TRIM_HIGH):
    """Worst error in degC of a line through the ratio at the two trim temperatures."""
    temps = np.asarray(temps, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if low not in temps or high not in temps:
        raise RankStudyError(f"trim temperatures {low} and {high} degC are not simulated")
    at_low = ratio[temps == low][0]
    at_high = ratio[temps == high][0]
    if at_high == at_low:
        raise RankStudyError("the ratio is the same at both trim temperatures")
    reading = low + (high - low) * (ratio - at_low) / (at_high - at_low)
    inside = (temps >= low) & (temps <= high)
    return float(np.max(np.abs(reading[inside] - temps[inside])))


def least_residual(candidates):
    """Candidate with the least residual, ties to the smaller Delta-Vth, then offset."""
    if not candidates:
        raise RankStudyError("no candidate pair to choose from")
    return min(candidates, key=lambda c: (c["residual"], c["delta"], abs(c["offset"])))


def junction_current(junction, temps, area, perimeter):
    """Junction current of a diffusion total from per-area and per-perimeter densities.

    The densities are interpolated in log against 1/T between characterised temperatures.
    """
    known = sorted(junction)
    for t in temps:
        if not known[0] <= t <= known[-1]:
            raise RankStudyError(f"{t} degC lies outside the characterised junction data")
    inverse = [1 / (t + 273.15) for t in known]
    currents = [math.log(junction[t][0] * area + junction[t][1] * perimeter) for t in known]
    ascending = np.argsort(inverse)
    values = np.interp([1 / (t + 273.15) for t in temps],
                       np.asarray(inverse)[ascending], np.asarray(currents)[ascending])
    return np.exp(values)


class Characterisation:
    """Pelgrom fit and junction densities read from a characterisation's fit.json."""

    def __init__(self, folder, kit="sky130A", junction_width=0.42):
        path = Path(folder) / "fit.json"
        self.source = str(path)
        self.kit = kit
        self.junction_width = junction_width
        try:
            record = json.loads(path.read_text())
        except FileNotFoundError:
            raise RankStudyError(f"{path}: no characterisation, run bowtreesizer characterise "
                                 f"first") from None
        except json.JSONDecodeError as error:
            raise RankStudyError(f"{path}: garbled characterisation: {error}") from None
        try:
            self.command = record["command"]
            self.fits, self.junctions, self.edges = {}, {}, {}
            for entry in record["devices"].values():
                fit = entry["shaped"]
                self.fits[entry["model"]] = (_number(fit["a_vt_mv_um"]) * 1e-3,
                                             _number(fit["b_mv"] or 0.0) * 1e-3)
                self.junctions[entry["model"]] = {
                    _number(row["temp_c"]): (_number(row["j_area_a_per_um2"]),
                                             _number(row["j_perimeter_a_per_um"]))
                    for row in entry["junction"]}
                self.edges[entry["model"]] = [_number(row["gate_edge_um"])
                                              for row in entry["junction"]]
        except (KeyError, TypeError, AttributeError, ValueError) as error:
            raise RankStudyError(f"{path}: garbled characterisation ({error!r})") from None

    def _check(self, model):
        if model not in self.fits or not self.junctions.get(model):
            raise RankStudyError(f"{self.source}: {model} is not characterised")

    def sigma(self, model, w, l):
        """sigma(Vth) in V from the fit, with the kit's shape factor at this geometry."""
        self._check(model)
        a_vt, b = self.fits[model]
        shape = kitlib.mismatch_shape(self.kit, model, w, l)
        return math.sqrt((a_vt * shape / math.sqrt(w * l)) ** 2 + b ** 2)

    def gate_edge(self, model, width):
        """Gate edge in um that leaks nothing, from the edge found at the junction width."""
        self._check(model)
        edge = float(np.median(self.edges[model]))
        return width - (self.junction_width - edge)

    def junction(self, model):
        """Per-area (A/um2) and per-sidewall (A/um) densities by temperature in degC."""
        self._check(model)
        return self.junctions[model]


def _number(value):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{value!r} is not finite")
    return number


class ChannelTable:
    """Channel current of the DUT geometry against threshold shift and temperature."""

    def __init__(self, shifts, temps, currents):
        self.shifts = np.asarray(shifts, dtype=float)
        self.temps = list(temps)
        self.currents = np.asarray(currents, dtype=float)
        if np.any(self.currents <= 0):
            raise RankStudyError("a channel current is zero or negative")
        self._splines = [interpolate.CubicSpline(self.shifts, np.log(self.currents[i]))
                         for i in range(len(self.temps))]

    def current(self, shift):
        if not self.shifts[0] <= shift <= self.shifts[-1]:
            raise RankStudyError(f"shift {1e3 * shift:.1f} mV lies outside the simulated "
                                 f"{1e3 * self.shifts[0]:.1f} to {1e3 * self.shifts[-1]:.1f} mV")
        return np.array([math.exp(spline(shift)) for spline in self._splines])


def shifted_duts(design, count):
    """Instance lines and model probes of count DUTs that share the node DRAIN."""
    duts, probes = [], []
    for index in range(count):
        duts.append(bench.dut_line(design, f"DUT{index}", ["DRAIN", "0", "0", "0"]))
        probes.append(f"m.xdut{index}.m{design['device']['dut']['model']}")
    return duts, probes


def simulate_channels(design, corner, shifts, temps, vds, runs=bench.RUNS):
    """Run one deck of shifted DUTs at a corner and return its table and junction."""
    duts, probes = shifted_duts(design, len(shifts))
    deck = bench.render("rank_currents.spice.j2", kit=design["design"]["kit"], corner=corner,
                        vds=vds, duts=duts, probes=probes, shifts=shifts, temps=temps)
    keys = [f"t{t}.s{i}" for t in temps for i in range(len(shifts))]
    keys += [f"t{t}.junction" for t in temps]
    print(f"ranks: simulating {len(shifts)} shifted DUTs at {corner}", flush=True)
    results = bench.run(f"ranks_{corner}", deck, keys, runs=runs)
    currents = [[results[f"t{t}.s{i}"] for i in range(len(shifts))] for t in temps]
    junction = np.array([-results[f"t{t}.junction"] for t in temps])
    return ChannelTable(shifts, temps, currents), junction


def pair_residuals(table, dut_junction, path_leakage, low_shift, high_shift):
    """Trimmed residuals of one pair with and without the reference path's compensation.

    The reference path carries the same junctions as the DUT path, so subtracting its
    current leaves the two channel currents alone.
    """
    first = table.current(low_shift)
    second = table.current(high_shift)
    leakage = dut_junction + path_leakage
    compensated = second / first
    plain = (second + leakage) / (first + leakage)
    return (trimmed_residual(table.temps, compensated),
            trimmed_residual(table.temps, plain))


def scan(tables, junctions, path_leakage, sigma, leaves, deltas, offsets):
    """Residuals of every valid pair of the scan at every corner."""
    candidates, refused = [], []
    for delta in deltas:
        for offset in offsets:
            try:
                m, n = order.ranks(leaves, delta, offset, sigma)
            except order.RankError as error:
                refused.append({"delta": delta, "offset": offset, "reason": str(error)})
                continue
            # evaluate the devices that the ranks pick, not the design points
            low = order.expected_shift(m, leaves, sigma)
            high = order.expected_shift(n, leaves, sigma)
            corners = {}
            for corner, table in tables.items():
                compensated, plain = pair_residuals(table, junctions[corner], path_leakage,
                                                    low, high)
                corners[corner] = {"compensated": compensated, "uncompensated": plain}
            worst = max(values["compensated"] for values in corners.values())
            candidates.append({"delta": delta, "offset": offset, "m": m, "n": n,
                               "shifts": [low, high], "residual": worst, "corners": corners})
    return candidates, refused


def brute_force(m, n, leaves, sigma, populations, seed):
    """Compare seeded draws with the analytic order statistics."""
    low, high = order.draw_pairs(m, n, leaves, populations, seed)
    delta = sigma * (high - low)
    checks = []

    # mean of F at each order statistic, k / (N + 1)
    for rank, values in ((m, low), (n, high)):
        position = stats.norm.cdf(values)
        expected = rank / (leaves + 1)
        error = position.std(ddof=1) / math.sqrt(populations)
        checks.append({"what": f"mean F at rank {rank}", "drawn": float(position.mean()),
                       "analytic": expected, "standard_error": error})

    # quantiles of Delta-Vth
    for probability in (0.05, 0.5, 0.95):
        analytic = order.delta_quantile(probability, m, n, leaves, sigma)
        density = order.delta_density(analytic, m, n, leaves, sigma)
        error = math.sqrt(probability * (1 - probability) / populations) / density
        checks.append({"what": f"Delta-Vth quantile {probability}",
                       "drawn": float(np.quantile(delta, probability)),
                       "analytic": analytic, "standard_error": error})
    for check in checks:
        check["deviations"] = abs(check["drawn"] - check["analytic"]) / check["standard_error"]
    return checks


def run_study(design, characterisation, out_path, command, runs=bench.RUNS, workers=3):
    """Choose the rank pair and write its record."""
    setup = design["ranks"]
    leaves = design["design"]["leaves"]
    dut = design["device"]["dut"]
    sigma = characterisation.sigma(dut["model"], dut["w"], dut["l"])
    print(f"ranks: sigma(Vth) = {1e3 * sigma:.2f} mV at {dut['model']} "
          f"{dut['w']}/{dut['l']} um", flush=True)

    # path leakage from the selected path's diffusions
    # The models leak nothing along the gate edge (permod = 1), so the edge comes off
    # each terminal's perimeter before the sidewall density applies.
    terminals = [row for row in size.terminals(design, 0)
                 if (row["device"], row["terminal"]) != (size.leaf_device(design, 0), "d")]
    area = sum(row["area"] for row in terminals)
    perimeter = sum(row["perimeter"] for row in terminals)
    temps = list(setup["temperatures"])
    path_leakage = np.zeros(len(temps))
    for row in terminals:
        edge = characterisation.gate_edge(row["model"], row["w"])
        path_leakage += junction_current(characterisation.junction(row["model"]), temps,
                                         row["area"], row["perimeter"] - edge)
    print(f"ranks: {len(terminals)} path diffusions besides the DUT drain, {area:.4f} um2, "
          f"{perimeter:.3f} um", flush=True)

    # simulate the shifted DUTs at each corner
    deltas, offsets = setup["deltas"], setup["offsets"]
    reach = 3.2 * sigma
    shifts = list(np.round(np.arange(-reach, reach + setup["shift_step"], setup["shift_step"]), 6))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner: pool.submit(simulate_channels, design, corner, shifts, temps,
                                       setup["vds"], runs)
                   for corner in setup["corners"]}
        simulated = {corner: future.result() for corner, future in futures.items()}
    tables = {corner: value[0] for corner, value in simulated.items()}
    junctions = {corner: value[1] for corner, value in simulated.items()}

    # scan and choose
    candidates, refused = scan(tables, junctions, path_leakage, sigma, leaves, deltas, offsets)
    chosen = least_residual(candidates)
    m, n = chosen["m"], chosen["n"]
    print(f"ranks: chose Delta-Vth {1e3 * chosen['delta']:.1f} mV, offset "
          f"{1e3 * chosen['offset']:.1f} mV, ranks ({m}, {n}), worst compensated residual "
          f"{chosen['residual']:.3f} degC", flush=True)

    # interval and brute-force check
    interval = {f"{p}": order.delta_quantile(p, m, n, leaves, sigma) for p in (0.05, 0.5, 0.95)}
    checks = brute_force(m, n, leaves, sigma, setup["populations"], setup["seed"])
    for check in checks:
        print(f"ranks: {check['what']}: drawn {check['drawn']:.6g}, analytic "
              f"{check['analytic']:.6g}, {check['deviations']:.2f} standard errors", flush=True)
    conversions, passes = order.selection_conversions(leaves, m, n)
    from_minimum, passes_minimum = order.selection_conversions_from_minimum(leaves, n)

    record = {
        "command": command,
        "characterisation": characterisation.source,
        "leaves": leaves,
        "dut": dut,
        "sigma_vth": sigma,
        "vds": setup["vds"],
        "m": m,
        "n": n,
        "delta_vth": chosen["delta"],
        "vth_offset": chosen["offset"],
        "z": [(chosen["offset"] - chosen["delta"] / 2) / sigma,
              (chosen["offset"] + chosen["delta"] / 2) / sigma],
        "expected_shift": chosen["shifts"],
        "delta_vth_quantiles": interval,
        "one_sided_95": {"lower": interval["0.05"], "upper": interval["0.95"]},
        "residual": chosen["corners"],
        "path": {"terminals": len(terminals), "area_um2": area, "perimeter_um": perimeter},
        "selection": {"conversions": conversions, "passes": passes,
                      "from_minimum_only": from_minimum, "passes_from_minimum_only": passes_minimum},
        "brute_force": {"populations": setup["populations"], "seed": setup["seed"],
                        "checks": checks},
        "scan": [{key: c[key] for key in ("delta", "offset", "m", "n", "shifts", "residual", "corners")}
                 for c in candidates],
        "refused": refused,
    }
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_suffix(".json.part")
    temporary.write_text(json.dumps(record, indent=1) + "\n")
    temporary.replace(out_path)
    print(f"ranks: wrote {out_path}", flush=True)
    return record
