# Mismatch and leakage characterisation

import contextlib
import csv
import json
import logging
import math
import os
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy import optimize, stats

from . import bench
from . import design as designlib
from . import kit as kitlib
from . import netlist

PROBES = ("id", "ibd", "isub", "igidl", "igd", "igcd")
SPLIT_LIMIT = 0.03

# The sense source resolves the drain current only to about one unit in the
# last place of the drain voltage across the drain series resistance, 2.5e-19 A
# at W = 0.42 um and 6e-18 A at W = 6.72 um. The check against the BSIM4 parts
# therefore allows this much on top of SPLIT_LIMIT.
SENSE_FLOOR = 5e-17
CHI_SQUARE_P = 0.01
HANG_GUARD = 3600.0
END_MARK = "CHARACTERISE END"
DECK = "deck.spice"
RUN = "batch.spice"


class CharacteriseError(RuntimeError):
    pass


class ThresholdError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Batch:
    name: str
    model: str
    w: float
    l: float
    samples: int
    seed: int
    role: str
    junctions: bool


def short(model):
    return model.replace("sky130_fd_pr__", "")


def geometry_tag(w, l):
    return f"{w:g}x{l:g}".replace(".", "p")


def split(samples, size):
    """Sample counts of the decks of one geometry, as equal as possible."""
    count = designlib.batch_count(samples, size)
    base, extra = divmod(samples, count)
    return [base + (1 if index < extra else 0) for index in range(count)]


def plan(section):
    """Every deck of a run, fit geometries first, each with its own seed."""
    batches = []

    # fitted grid
    seed = section["seed"]
    for model in section["devices"]:
        first = True
        for w in section["widths"]:
            for l in section["lengths"]:
                for count in split(section["samples"], section["batch_size"]):
                    name = f"{short(model)}_{geometry_tag(w, l)}_s{seed}"
                    batches.append(Batch(name, model, w, l, count, seed, "grid", first))
                    first = False
                    seed += 1

    # held-out geometries from their own seed range
    seed = section["held_out_seed"]
    for model in section["devices"]:
        for w, l in section["held_out"]:
            for count in split(section["held_out_samples"], section["batch_size"]):
                name = f"{short(model)}_{geometry_tag(w, l)}_s{seed}"
                batches.append(Batch(name, model, w, l, count, seed, "held_out", False))
                seed += 1
    return batches


def gate_points(section):
    steps = round((section["gate_stop"] - section["gate_start"]) / section["gate_step"])
    return section["gate_start"] + section["gate_step"] * np.arange(steps + 1)


def threshold_target(section, w, l):
    return section["threshold_current"] * w / l


# Threshold extraction

def thresholds(gate, currents, target):
    """Gate voltage at which each column of currents first reaches target.

    The crossing is interpolated linearly in log(current) between the two
    sweep points around it.
    """
    gate = np.asarray(gate, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.ndim == 1:
        currents = currents[:, None]
    if currents.shape[0] != gate.size or gate.size < 2:
        raise ThresholdError(f"{currents.shape[0]} current points against {gate.size} gate points")

    # find the first point at or above the criterion
    above = currents >= target
    reached = above.any(axis=0)
    if not reached.all():
        column = int(np.argmin(reached))
        raise ThresholdError(f"sample {column} never reaches {target:.4g} A up to "
                             f"VGS = {gate[-1]:g} V (largest {currents[:, column].max():.4g} A)")
    index = above.argmax(axis=0)
    if (index == 0).any():
        column = int(np.argmin(index))
        raise ThresholdError(f"sample {column} is already above {target:.4g} A at "
                             f"VGS = {gate[0]:g} V, so its crossing is not in the sweep")

    # interpolate in log(current)
    columns = np.arange(currents.shape[1])
    low, high = currents[index - 1, columns], currents[index, columns]
    if (low <= 0).any():
        column = int(np.argmax(low <= 0))
        raise ThresholdError(f"sample {column} has a current of {low[column]:.4g} A "
                             f"below its crossing")
    fraction = (math.log(target) - np.log(low)) / (np.log(high) - np.log(low))
    return gate[index - 1] + fraction * (gate[index] - gate[index - 1])


def threshold(gate, current, target):
    return float(thresholds(gate, np.asarray(current, dtype=float)[:, None], target)[0])


# Pelgrom fit

def pelgrom_fit(geometries, sigmas, counts, shapes=None, p_limit=CHI_SQUARE_P):
    """Fit sigma = A g / sqrt(W L) by weighted least squares.

    Each sigma carries a relative sampling error of 1 / sqrt(2 (n - 1)). A
    B term, sigma^2 = A^2 g^2 / (W L) + B^2, is added only when the
    chi-square of the one-term fit has p < p_limit.
    """
    geometries = [(float(w), float(l)) for w, l in geometries]
    sigmas = np.asarray(sigmas, dtype=float)
    counts = np.asarray(counts, dtype=float)
    shapes = np.ones(len(geometries)) if shapes is None else np.asarray(shapes, dtype=float)
    if not len(geometries) == sigmas.size == counts.size == shapes.size:
        raise CharacteriseError("geometries, sigmas, counts and shapes differ in length")
    if sigmas.size < 2 or (counts < 2).any() or (sigmas <= 0).any():
        raise CharacteriseError("a Pelgrom fit needs two or more geometries with positive sigma")
    x = shapes / np.sqrt([w * l for w, l in geometries])
    errors = sigmas / np.sqrt(2 * (counts - 1))

    # one-term fit
    weights = 1 / errors ** 2
    a_vt = float(np.sum(weights * sigmas * x) / np.sum(weights * x ** 2))
    chi_square = float(np.sum(((sigmas - a_vt * x) / errors) ** 2))
    dof = sigmas.size - 1
    p_value = float(stats.chi2.sf(chi_square, dof))
    result = {"a_vt": a_vt, "b": None, "b_term": False, "chi_square": chi_square, "dof": dof,
              "p_value": p_value, "p_limit": p_limit,
              "one_term": {"a_vt": a_vt, "chi_square": chi_square, "dof": dof, "p_value": p_value}}

    # add B only when the residuals call for it
    if p_value < p_limit and sigmas.size > 2:
        def residual(parameters):
            a, b = parameters
            return (np.sqrt((a * x) ** 2 + b ** 2) - sigmas) / errors
        solution = optimize.least_squares(residual, [a_vt, 0.1 * float(sigmas.min())],
                                          bounds=([0, 0], [np.inf, np.inf]))
        a_vt, b = (float(value) for value in solution.x)
        chi_square = float(np.sum(residual(solution.x) ** 2))
        dof = sigmas.size - 2
        result.update(a_vt=a_vt, b=b, b_term=True, chi_square=chi_square, dof=dof,
                      p_value=float(stats.chi2.sf(chi_square, dof)))

    predicted = np.sqrt((result["a_vt"] * x) ** 2 + (result["b"] or 0.0) ** 2)
    result["geometries"] = [
        {"w": w, "l": l, "g": float(g), "samples": int(n), "sigma": float(s),
         "predicted": float(p), "residual": float(s / p - 1), "pull": float((s - p) / e)}
        for (w, l), g, n, s, p, e in zip(geometries, shapes, counts, sigmas, predicted, errors)]
    return result


def pelgrom_predict(fit, w, l, shape=1.0):
    return math.sqrt((fit["a_vt"] * shape / math.sqrt(w * l)) ** 2 + (fit["b"] or 0.0) ** 2)


def held_out_check(predicted, measured, tolerance):
    """Relative deviation of a held-out sigma from its prediction, and whether it is in tolerance."""
    deviation = measured / predicted - 1
    return deviation, abs(deviation) <= tolerance


# Deck and simulation

def _environment():
    loader = jinja2.PackageLoader("bowtreesizer", "templates")
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True)


def junction_pairs(section):
    return [(area, perimeter) for area in section["junction_areas"]
            for perimeter in section["junction_perimeters"]]


def render_deck(batch, section, kit, folder):
    """SPICE deck of one batch, writing its tables into folder."""
    spec = {"model": batch.model, "w": batch.w, "l": batch.l}
    diffusion = netlist.region(batch.w, netlist.CONTACTED)
    instances = [{"line": netlist.device(f"M{index}", [f"D{index}", "GATE", "0", "0"], spec,
                                         diffusion, diffusion),
                  "probe": f"m.xm{index}.m{batch.model}"} for index in range(batch.samples)]
    junctions = []
    if batch.junctions:
        junction_spec = {"model": batch.model, "w": section["junction_width"],
                         "l": kitlib.model_minimum(kit, batch.model)[1]}
        for index, (area, perimeter) in enumerate(junction_pairs(section)):
            junctions.append({"line": netlist.device(f"J{index}", ["DRAIN", "0", "0", "0"],
                                                     junction_spec, (area, perimeter),
                                                     (area, perimeter)),
                              "probe": f"m.xj{index}.m{batch.model}"})
    return _environment().get_template("characterise.spice.j2").render(
        title=f"{short(batch.model)} {batch.w:g}/{batch.l:g} um, {batch.samples} samples, "
              f"seed {batch.seed}",
        library=kitlib.model_library(kit), corner=section["corner"], gmin=section["gmin"],
        seed=batch.seed, vds_threshold=section["vds_threshold"], vds_zero=section["vds_zero"],
        gate_start=section["gate_start"], gate_stop=section["gate_stop"],
        gate_step=section["gate_step"], temperatures=section["temperatures"],
        instances=instances, junctions=junctions, probes=PROBES, folder=Path(folder).resolve())


def _simulator(ngspice):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    found = shutil.which(ngspice)
    if found is None:
        raise CharacteriseError(f"{ngspice} is not on PATH")

    # Use a subclass, because create_from and the compatibility mode are set on the class.
    simulator = type("CharacteriseNgspice", (NGspiceSimulator,), {})
    simulator.set_compatibility_mode(None)
    simulator.create_from(found)
    return simulator


@contextlib.contextmanager
def _one_thread():
    old = os.environ.get("OMP_NUM_THREADS")
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        yield
    finally:
        if old is None:
            os.environ.pop("OMP_NUM_THREADS", None)
        else:
            os.environ["OMP_NUM_THREADS"] = old


def _read_table(path, batch):
    """Header and rows of a wrdata table, refusing a missing, cut or garbled file."""
    if not path.is_file():
        raise CharacteriseError(f"{batch.name}: ngspice wrote no {path.name} in {path.parent}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise CharacteriseError(f"{batch.name}: {path.name} is empty")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise CharacteriseError(f"{batch.name}: {path.name} line {number} has {len(words)} "
                                    f"of {len(header)} columns (cut or garbled)")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{batch.name}: {path.name} line {number} holds a value "
                                    f"that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise CharacteriseError(f"{batch.name}: {path.name} line {number} holds nan or inf")
        rows.append(row)
    return header, np.array(rows).reshape(len(rows), len(header))


def _log_text(folder):
    """The ngspice log and console output of a batch, empty when neither exists."""
    text = ""
    for name in (Path(RUN).with_suffix(".log"), Path(RUN).with_suffix(".exe.log"),
                 Path(RUN).with_suffix(".fail")):
        if (folder / name).is_file():
            text += (folder / name).read_text(errors="replace") + "\n"
    return text


def _trouble(folder):
    lines = [line.strip() for line in _log_text(folder).splitlines() if bench.TROUBLE.search(line)]
    return "; ".join(lines[:3])


def read_batch(batch, section, folder):
    """Per-sample thresholds and zero-VGS currents of one finished batch."""
    folder = Path(folder)
    temperatures = section["temperatures"]

    # check the log for trouble and for its last line
    if not (folder / Path(RUN).with_suffix(".log")).is_file():
        raise CharacteriseError(f"{batch.name}: ngspice wrote no log in {folder}")
    text = _log_text(folder)
    said = _trouble(folder)
    if said:
        raise CharacteriseError(f"{batch.name}: ngspice reported: {said}")
    if END_MARK not in text:
        raise CharacteriseError(f"{batch.name}: the ngspice log in {folder} stops before its end")

    gate = gate_points(section)
    target = threshold_target(section, batch.w, batch.l)
    count = batch.samples
    result = {"vth": np.empty((len(temperatures), count)),
              "sense": np.empty((len(temperatures), count)),
              "junction_only": np.empty((len(temperatures), len(junction_pairs(section))))
              if batch.junctions else None}
    for probe in PROBES:
        result[probe] = np.empty((len(temperatures), count))

    for index, temp in enumerate(temperatures):
        # threshold sweep
        header, table = _read_table(folder / f"sweep_{index}.txt", batch)
        expected = ["v-sweep"] + [f"i(vs{sample})" for sample in range(count)]
        if [name.lower() for name in header] != expected:
            raise CharacteriseError(f"{batch.name}: sweep_{index}.txt has the wrong columns")
        if table.shape[0] != gate.size:
            raise CharacteriseError(f"{batch.name}: sweep_{index}.txt has {table.shape[0]} of "
                                    f"{gate.size} rows (cut)")
        if not np.allclose(table[:, 0], gate, atol=1e-9):
            raise CharacteriseError(f"{batch.name}: sweep_{index}.txt is not on the gate grid")
        try:
            result["vth"][index] = thresholds(gate, table[:, 1:], target)
        except ThresholdError as error:
            raise ThresholdError(f"{batch.name} at {temp:g} degC: {error}") from None

        # zero-VGS point
        header, table = _read_table(folder / f"zero_{index}.txt", batch)
        if table.shape[0] != 1:
            raise CharacteriseError(f"{batch.name}: zero_{index}.txt has {table.shape[0]} rows, not 1")
        values = dict(zip((name.lower() for name in header[1::2]), table[0, 1::2]))
        try:
            result["sense"][index] = [values[f"vs{sample}#branch"] for sample in range(count)]
            for probe in PROBES:
                result[probe][index] = [values[f"@m.xm{sample}.m{batch.model}[{probe}]"]
                                        for sample in range(count)]
            if batch.junctions:
                result["junction_only"][index] = [
                    -values[f"@m.xj{item}.m{batch.model}[ibd]"]
                    for item in range(len(junction_pairs(section)))]
        except KeyError as error:
            raise CharacteriseError(f"{batch.name}: zero_{index}.txt has no {error.args[0]}") from None

    # add the parts as they enter the drain terminal and check them against the sense source
    result["terminal"] = (result["id"] + result["isub"] + result["igidl"] - result["ibd"]
                          - result["igd"] - result["igcd"])
    deviation = np.abs(result["sense"] - result["terminal"])
    excess = deviation - SPLIT_LIMIT * np.abs(result["terminal"]) - SENSE_FLOOR
    if (excess > 0).any():
        index, sample = np.unravel_index(int(np.argmax(excess)), excess.shape)
        raise CharacteriseError(
            f"{batch.name} at {temperatures[index]:g} degC: sample {sample} draws "
            f"{result['sense'][index, sample]:.4g} A through its sense source against "
            f"{result['terminal'][index, sample]:.4g} A from its BSIM4 parts")
    result["sense_deviation"] = deviation.max(axis=1)
    return result


def simulate(batches, section, kit, folder, workers, ngspice="ngspice", timeout=HANG_GUARD,
             progress=print):
    """Run every batch, one ngspice process per worker, and read its results.

    The first failed batch stops the run, and no batch is retried.
    """
    from spicelib import SimRunner

    # Silence spicelib's complaint about the raw file, which these decks never
    # write because their analyses run in the control section.
    logging.getLogger("spicelib.RunTask").setLevel(logging.CRITICAL)
    simulator = _simulator(ngspice)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    runner = SimRunner(simulator=simulator, parallel_sims=workers, timeout=timeout, cwd=folder)

    # Skip any .spiceinit of the user, so that every run parses the deck alike.
    runner.add_command_line_switch("-n", None)
    pending = list(batches)
    running, results, failure = {}, {}, None
    start = time.monotonic()

    def collect():
        nonlocal failure
        runner.update_completed()
        for task in [task for task in running if not task.is_alive()]:
            batch = running.pop(task)
            if failure is not None:
                continue
            if task.retcode != 0:
                reason = task.exception_text or f"exit code {task.retcode}"
                said = _trouble(folder / batch.name)
                failure = CharacteriseError(f"{batch.name}: ngspice failed ({reason}), see "
                                            f"{folder / batch.name}" + (f": {said}" if said else ""))
                continue
            try:
                results[batch.name] = read_batch(batch, section, folder / batch.name)
            except CharacteriseError as error:
                failure = error
                continue
            seconds = task.stop_time - task.start_time
            progress(f"characterise: {len(results)}/{len(batches)} {batch.name}, "
                     f"{batch.samples} samples in {seconds:.1f} s, "
                     f"{time.monotonic() - start:.0f} s elapsed", flush=True)

    with _one_thread():
        while (pending and failure is None) or running:
            collect()
            if pending and failure is None and len(running) < workers:
                batch = pending.pop(0)
                batch_folder = folder / batch.name
                batch_folder.mkdir()
                deck = render_deck(batch, section, kit, batch_folder)
                try:
                    bench.check_settings(deck)
                except bench.BenchError as error:
                    failure = CharacteriseError(f"{batch.name}: {error}")
                    continue
                (batch_folder / DECK).write_text(deck)
                task = runner.run(batch_folder / DECK, wait_resource=False, run_filename=RUN,
                                  timeout=timeout, exe_log=True)
                if task is None:
                    failure = CharacteriseError(f"{batch.name}: spicelib did not start ngspice")
                    continue
                running[task] = batch
            else:
                time.sleep(0.2)
        runner.wait_completion()
    if failure is not None:
        raise failure
    return results


# Tables

def _percentiles(values):
    return [float(value) for value in np.percentile(values, [5, 50, 95])]


def _slope(vth, channel):
    """Threshold change per decade of zero-VGS channel current across the samples, in mV."""
    if vth.size < 3 or np.ptp(vth) == 0 or (channel <= 0).any():
        return float("nan")
    decades = np.polyfit(vth, np.log10(channel), 1)[0]
    return float(-1e3 / decades)


def summarise(batches, results, section):
    """Statistics per device, role, geometry and temperature, with the pooled samples."""
    groups = {}
    for batch in batches:
        key = (batch.model, batch.role, batch.w, batch.l)
        group = groups.setdefault(key, {"seeds": [], "results": []})
        group["seeds"].append(batch.seed)
        group["results"].append(results[batch.name])

    rows = []
    for (model, role, w, l), group in groups.items():
        pooled = {name: np.concatenate([result[name] for result in group["results"]], axis=1)
                  for name in ("vth", "terminal", "id", "ibd")}
        for index, temp in enumerate(section["temperatures"]):
            vth = pooled["vth"][index]
            samples = vth.size
            sigma = float(np.std(vth, ddof=1))
            row = {"device": short(model), "role": role, "w_um": w, "l_um": l, "temp_c": temp,
                   "samples": samples, "seeds": " ".join(str(seed) for seed in group["seeds"]),
                   "vth_mean_v": float(np.mean(vth)), "vth_sigma_v": sigma,
                   "vth_sigma_error_v": sigma / math.sqrt(2 * (samples - 1))}
            for name, values in (("terminal", pooled["terminal"][index]),
                                 ("channel", pooled["id"][index]),
                                 ("junction", -pooled["ibd"][index])):
                low, middle, high = _percentiles(values)
                row.update({f"{name}_p05_a": low, f"{name}_median_a": middle, f"{name}_p95_a": high})
            row["slope_mv_per_decade"] = _slope(vth, pooled["id"][index])
            row["sense_deviation_max_a"] = float(max(result["sense_deviation"][index]
                                                     for result in group["results"]))
            row["model"] = model
            rows.append(row)
    return rows


def junction_fit(batches, results, section):
    """Fit I_j = J_A AD + J_P PD + I_E per device and temperature from the junction-only devices."""
    pairs = np.array(junction_pairs(section))
    rows = []
    for batch in batches:
        if not batch.junctions:
            continue
        for index, temp in enumerate(section["temperatures"]):
            current = results[batch.name]["junction_only"][index]
            if (current <= 0).any():
                raise CharacteriseError(f"{batch.name} at {temp:g} degC: a junction-only device "
                                        f"leaks no reverse current")

            # weight each point by its own size
            design_matrix = np.column_stack([pairs[:, 0], pairs[:, 1], np.ones(len(pairs))])
            weighted = design_matrix / current[:, None]
            solution, *_ = np.linalg.lstsq(weighted, np.ones(len(pairs)), rcond=None)
            area, perimeter, edge = (float(value) for value in solution)
            if area <= 0 or perimeter <= 0:
                raise CharacteriseError(f"{batch.name} at {temp:g} degC: the junction fit gives "
                                        f"J_A = {area:.3g} A/um2 and J_P = {perimeter:.3g} A/um")
            residual = float(np.max(np.abs(design_matrix @ solution / current - 1)))
            rows.append({"device": short(batch.model), "temp_c": temp,
                         "j_area_a_per_um2": area, "j_perimeter_a_per_um": perimeter,
                         "edge_a": edge, "gate_edge_um": -edge / perimeter,
                         "devices": len(pairs), "residual_max": residual,
                         "seed": batch.seed})
    return rows


def fit_devices(section, kit, summary, junctions):
    """Pelgrom fits, the kit comparison and the held-out check of every device."""
    fit_temp = section["fit_temperature"]
    devices = {}
    for model in section["devices"]:
        rows = {(row["role"], row["w_um"], row["l_um"], row["temp_c"]): row
                for row in summary if row["model"] == model}
        grid = [(w, l) for w in section["widths"] for l in section["lengths"]]
        shapes = [kitlib.mismatch_shape(kit, model, w, l) for w, l in grid]
        coefficient = kitlib.mismatch_coefficient(kit, model)

        def sigmas_at(temp):
            return ([rows[("grid", w, l, temp)]["vth_sigma_v"] for w, l in grid],
                    [rows[("grid", w, l, temp)]["samples"] for w, l in grid])

        # fits at the fit temperature
        sigmas, counts = sigmas_at(fit_temp)
        shaped = pelgrom_fit(grid, sigmas, counts, shapes)
        plain = pelgrom_fit(grid, sigmas, counts)
        for fit in (shaped, plain):
            for entry in fit["geometries"]:
                entry["kit_sigma"] = kitlib.mismatch_sigma(kit, model, entry["w"], entry["l"])
                entry["seeds"] = rows[("grid", entry["w"], entry["l"], fit_temp)]["seeds"]

        # one-term coefficient at every temperature
        by_temperature = []
        for temp in section["temperatures"]:
            sigmas, counts = sigmas_at(temp)
            fit = pelgrom_fit(grid, sigmas, counts, shapes)
            by_temperature.append({"temp_c": temp, "a_vt_mv_um": 1e3 * fit["one_term"]["a_vt"],
                                   "chi_square": fit["one_term"]["chi_square"],
                                   "p_value": fit["one_term"]["p_value"]})

        # held-out geometries with seeds outside the fit
        held_out = []
        for w, l in section["held_out"]:
            row = rows[("held_out", w, l, fit_temp)]
            shape = kitlib.mismatch_shape(kit, model, w, l)
            predicted = pelgrom_predict(shaped, w, l, shape)
            deviation, passed = held_out_check(predicted, row["vth_sigma_v"], section["tolerance"])
            held_out.append({
                "w": w, "l": l, "g": shape, "seeds": row["seeds"], "samples": row["samples"],
                "fit_samples": int(sum(counts)), "predicted_mv": 1e3 * predicted,
                "measured_mv": 1e3 * row["vth_sigma_v"],
                "plain_predicted_mv": 1e3 * pelgrom_predict(plain, w, l),
                "kit_sigma_mv": 1e3 * kitlib.mismatch_sigma(kit, model, w, l),
                "deviation": deviation, "tolerance": section["tolerance"], "passed": passed})

        devices[short(model)] = {
            "model": model,
            "kit": {"coefficient_mv_um": 1e3 * coefficient,
                    "shape_rule": "g = 1" if all(abs(g - 1) < 1e-12 for g in shapes)
                    else "g from the delvto and swx_vth expressions of the kit subcircuit"},
            "shaped": _fit_record(shaped),
            "plain": _fit_record(plain),
            "fitted_over_kit": shaped["a_vt"] / coefficient,
            "by_temperature": by_temperature,
            "held_out": held_out,
            "junction": [row for row in junctions if row["device"] == short(model)],
        }
    return devices


def _fit_record(fit):
    record = {"a_vt_mv_um": 1e3 * fit["a_vt"], "b_mv": None if fit["b"] is None else 1e3 * fit["b"],
              "b_term": fit["b_term"], "chi_square": fit["chi_square"], "dof": fit["dof"],
              "p_value": fit["p_value"], "p_limit": fit["p_limit"],
              "one_term": {"a_vt_mv_um": 1e3 * fit["one_term"]["a_vt"],
                           "chi_square": fit["one_term"]["chi_square"],
                           "dof": fit["one_term"]["dof"], "p_value": fit["one_term"]["p_value"]},
              "geometries": []}
    for entry in fit["geometries"]:
        record["geometries"].append({
            "w": entry["w"], "l": entry["l"], "g": entry["g"], "samples": entry["samples"],
            "seeds": entry["seeds"], "sigma_mv": 1e3 * entry["sigma"],
            "predicted_mv": 1e3 * entry["predicted"], "residual": entry["residual"],
            "pull": entry["pull"], "kit_sigma_mv": 1e3 * entry["kit_sigma"]})
    return record


# Output files

def _criteria(section):
    return {
        "threshold": (f"gate voltage at which the drain-terminal current reaches "
                      f"{section['threshold_current']:g} A x W/L with VDS = "
                      f"{section['vds_threshold']:g} V, interpolated in log(current) on a "
                      f"{section['gate_step']:g} V sweep from {section['gate_start']:g} to "
                      f"{section['gate_stop']:g} V"),
        "zero_vgs": (f"drain-terminal current at VDS = {section['vds_zero']:g} V with gate, "
                     f"source and bulk at VSS, the sum [id] + [isub] + [igidl] - [ibd] - [igd] - "
                     f"[igcd] of the BSIM4 probes, checked against a 0 V sense source within "
                     f"{100 * SPLIT_LIMIT:g}% plus {SENSE_FLOOR:g} A"),
        "split": "channel is the BSIM4 [id] probe and junction is -[ibd]",
        "diffusions": (f"drain and source {netlist.CONTACTED} um long, ad = as = W x "
                       f"{netlist.CONTACTED} um2, pd = ps = 2 (W + {netlist.CONTACTED}) um"),
        "corner": section["corner"], "gmin_s": section["gmin"],
    }


def _seed_text(batches):
    grid = sorted(batch.seed for batch in batches if batch.role == "grid")
    held = sorted(batch.seed for batch in batches if batch.role == "held_out")
    return (f"fit {grid[0]} to {grid[-1]}, held out {held[0]} to {held[-1]}, "
            f"one seed per deck as listed in each row")


def _header(title, command, batches, section):
    criteria = _criteria(section)
    return [f"# {title}", f"# command: {command}", f"# seeds: {_seed_text(batches)}",
            f"# threshold: {criteria['threshold']}", f"# zero-VGS current: {criteria['zero_vgs']}",
            f"# drawn diffusions: {criteria['diffusions']}",
            f"# corner {section['corner']}, gmin {section['gmin']:g} S"]


def _write_csv(path, header_lines, rows, columns):
    with open(path, "w", newline="") as stream:
        for line in header_lines:
            stream.write(line + "\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_cell(row[column]) for column in columns])


def _cell(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


DISTRIBUTION_COLUMNS = [
    "role", "w_um", "l_um", "temp_c", "samples", "seeds", "vth_mean_v", "vth_sigma_v",
    "vth_sigma_error_v", "terminal_p05_a", "terminal_median_a", "terminal_p95_a",
    "channel_p05_a", "channel_median_a", "channel_p95_a", "junction_p05_a",
    "junction_median_a", "junction_p95_a", "slope_mv_per_decade", "sense_deviation_max_a"]
JUNCTION_COLUMNS = ["device", "temp_c", "j_area_a_per_um2", "j_perimeter_a_per_um", "edge_a",
                    "gate_edge_um", "devices", "residual_max", "seed"]


def write_outputs(folder, command, batches, section, summary, junctions, devices):
    folder = Path(folder)
    for model in section["devices"]:
        rows = [row for row in summary if row["model"] == model]
        _write_csv(folder / f"distributions_{short(model)}.csv",
                   _header(f"Threshold and zero-VGS current of {short(model)} per geometry and "
                           f"temperature", command, batches, section), rows, DISTRIBUTION_COLUMNS)
    pairs = ", ".join(f"({area:g} um2, {perimeter:g} um)" for area, perimeter in junction_pairs(section))
    _write_csv(folder / "junction.csv",
               _header("Drain junction leakage per area and per perimeter, fitted as "
                       "I_j = J_A AD + J_P PD + I_E", command, batches, section)
               + [f"# junction-only devices of W = {section['junction_width']:g} um at "
                  f"(AD, PD) = {pairs}, read through [ibd] at VDS = {section['vds_zero']:g} V",
                  "# PD includes the gate edge (permod = 1), which leaks nothing in these models, "
                  "so I_E = -J_P x gate_edge_um"],
               junctions, JUNCTION_COLUMNS)
    record = {"command": command, "seeds": _seed_text(batches),
              "decks": [{"name": batch.name, "device": short(batch.model), "w": batch.w,
                         "l": batch.l, "role": batch.role, "samples": batch.samples,
                         "seed": batch.seed} for batch in batches],
              "criteria": _criteria(section), "fit_temperature_c": section["fit_temperature"],
              "chi_square_rule": (f"a B term is added only when the one-term fit has a chi-square "
                                  f"p-value below {CHI_SQUARE_P:g}, with a relative sampling error "
                                  f"of 1/sqrt(2(n-1)) on each sigma"),
              "devices": devices}
    (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")


def publish(staging, out):
    """Move a finished staging folder into place, replacing the old results."""
    out = Path(out)
    old = out.parent / f".{out.name}.old-{os.getpid()}"
    if out.exists():
        out.rename(old)
    staging.rename(out)
    shutil.rmtree(old, ignore_errors=True)


def run(design, out, build="build", workers=None, quick=False, ngspice="ngspice", command=None,
        timeout=HANG_GUARD, progress=print):
    """Characterise the devices of a design and write the tables and the fit into out."""
    section = design.get("characterise")
    if section is None:
        raise CharacteriseError("the design file has no [characterise] table")
    if quick:
        section = section["quick"]
    kit = design["design"]["kit"]
    workers = workers or os.cpu_count() or 1
    if workers < 1:
        raise CharacteriseError(f"workers must be 1 or more, not {workers}")
    command = command or "bowtreesizer characterise"
    batches = plan(section)
    total = sum(batch.samples for batch in batches)
    progress(f"characterise: {len(batches)} decks, {total} samples, "
             f"{len(section['temperatures'])} temperatures, {workers} workers", flush=True)

    # simulate and reduce
    start = time.monotonic()
    folder = Path(build) / "characterise" / ("quick" if quick else "full")
    results = simulate(batches, section, kit, folder, workers, ngspice, timeout, progress)
    summary = summarise(batches, results, section)
    junctions = junction_fit(batches, results, section)
    devices = fit_devices(section, kit, summary, junctions)

    # write into a staging folder and publish it whole
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    staging = out.parent / f".{out.name}.partial-{os.getpid()}"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    try:
        write_outputs(staging, command, batches, section, summary, junctions, devices)
        publish(staging, out)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    seconds = time.monotonic() - start
    progress(f"characterise: wrote {out} in {seconds:.0f} s", flush=True)
    return {"devices": devices, "seconds": seconds, "batches": batches, "summary": summary,
            "junctions": junctions}


def report(devices, progress=print):
    """Print the fits, the kit comparison and the held-out check, and return the misses."""
    misses = []
    for name, device in devices.items():
        shaped, plain = device["shaped"], device["plain"]
        b_text = f", B = {shaped['b_mv']:.3f} mV" if shaped["b_term"] else ""
        progress(f"{name}: A_VT = {shaped['a_vt_mv_um']:.3f} mV um{b_text} against the kit's "
                 f"{device['kit']['coefficient_mv_um']:.3f} mV um ({device['kit']['shape_rule']}), "
                 f"chi-square {shaped['chi_square']:.1f} on {shaped['dof']} degrees of freedom, "
                 f"p = {shaped['p_value']:.3g}", flush=True)
        progress(f"{name}: plain Pelgrom A_VT = {plain['a_vt_mv_um']:.3f} mV um, chi-square "
                 f"{plain['one_term']['chi_square']:.1f}, p = {plain['one_term']['p_value']:.3g}",
                 flush=True)
        for entry in device["held_out"]:
            verdict = "PASS" if entry["passed"] else "MISS"
            progress(f"{name}: held out {entry['w']:g}/{entry['l']:g} um, predicted "
                     f"{entry['predicted_mv']:.2f} mV from {entry['fit_samples']} fit samples, "
                     f"measured {entry['measured_mv']:.2f} mV from {entry['samples']} samples "
                     f"(seeds {entry['seeds']}), {100 * entry['deviation']:+.1f}% against "
                     f"{100 * entry['tolerance']:.0f}%: {verdict}", flush=True)
            if not entry["passed"]:
                misses.append(f"{name} {entry['w']:g}/{entry['l']:g}")
    return misses
