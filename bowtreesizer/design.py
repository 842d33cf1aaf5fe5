# Design file reader

import math
import tomllib
from pathlib import Path

from . import kit as kitlib


class DesignError(ValueError):
    pass


DEVICE_ROLES = ("dut", "switch", "keeper", "precharge", "reference")
DETECTOR_PARTS = ("input", "load", "set", "hold", "feedback", "clear", "lift", "first_n", "first_p",
                  "buffer_n", "buffer_p")
OPTIONAL_PARTS = ("degeneration", "enable")
KNOWN_MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
)

SCHEMA = {
    "design": {"name": str, "kit": str, "leaves": int, "arity": int, "levels": int},
    "supply": {"vdd_min": float, "vdd_nom": float, "vdd_max": float},
    "temperature": {"trim_low_c": float, "trim_high_c": float,
                    "wide_low_c": float, "wide_high_c": float},
}


def _fail(path, key, message):
    raise DesignError(f"{path}: {key}: {message}")


def _take(path, table, key, kind, where):
    name = f"{where}.{key}"
    if key not in table:
        _fail(path, name, "missing key")
    value = table[key]
    good = isinstance(value, kind) and not isinstance(value, bool)
    if kind is float:
        good = isinstance(value, (int, float)) and not isinstance(value, bool)
    if not good:
        _fail(path, name, f"expected {kind.__name__}, got {type(value).__name__}")
    return float(value) if kind is float else value


def _device(path, table, where, kit):
    if not isinstance(table, dict):
        _fail(path, where, "expected a table")
    model = _take(path, table, "model", str, where)
    if model not in KNOWN_MODELS:
        _fail(path, f"{where}.model", f"unknown device {model!r}")
    w = _take(path, table, "w", float, where)
    l = _take(path, table, "l", float, where)
    w_min, l_min = kitlib.model_minimum(kit, model)
    if w < w_min - 1e-9:
        _fail(path, f"{where}.w", f"{w} um is below the model's minimum of {w_min} um")
    if l < l_min - 1e-9:
        _fail(path, f"{where}.l", f"{l} um is below the model's minimum of {l_min} um")
    device = {"model": model, "w": w, "l": l}
    if "stack" in table:
        device["stack"] = _take(path, table, "stack", int, where)
        if device["stack"] < 1:
            _fail(path, f"{where}.stack", "must be 1 or more")
    return device


CHARACTERISE_SCALARS = {
    "corner": str, "fit_temperature": float, "vds_threshold": float, "vds_zero": float,
    "threshold_current": float, "gate_start": float, "gate_stop": float, "gate_step": float,
    "gmin": float, "samples": int, "batch_size": int, "seed": int, "held_out_samples": int,
    "held_out_seed": int, "tolerance": float, "junction_width": float,
}
CHARACTERISE_LISTS = ("devices", "widths", "lengths", "temperatures", "held_out",
                      "junction_areas", "junction_perimeters")
GMIN_LIMIT = 1e-18


def batch_count(samples, batch_size):
    """Decks needed for one geometry when a deck holds at most batch_size instances."""
    return math.ceil(samples / batch_size)


def _numbers(path, table, key, where, minimum=1):
    name = f"{where}.{key}"
    if key not in table:
        _fail(path, name, "missing key")
    values = table[key]
    if not isinstance(values, list) or len(values) < minimum:
        _fail(path, name, f"expected a list of at least {minimum} numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            _fail(path, name, f"expected numbers, got {value!r}")
    if len(set(values)) != len(values):
        _fail(path, name, "holds a value twice")
    return [float(value) for value in values]


def _library_has_mismatch(kit, corner):
    """True when the .lib section of the model library switches mismatch on."""
    inside = False
    for line in kitlib.model_library(kit).read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", corner]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return False
        elif inside and line.replace(" ", "").lower() == ".parammc_mm_switch=1":
            return True
    return None if not inside else False


def _characterise_set(path, table, where_of, kit, minimum_grid):
    """Check one set of characterisation keys, whose names are placed by where_of."""
    result = {}
    for key, kind in CHARACTERISE_SCALARS.items():
        result[key] = _take(path, table, key, kind, where_of(key))

    # devices with a matching constant in the kit
    devices = table.get("devices")
    if not isinstance(devices, list) or not devices:
        _fail(path, f"{where_of('devices')}.devices", "expected a list of device names")
    for model in devices:
        if model not in KNOWN_MODELS or "nfet" not in str(model):
            _fail(path, f"{where_of('devices')}.devices", f"unknown nfet {model!r}")
        try:
            kitlib.mismatch_coefficient(kit, model)
        except kitlib.KitError as error:
            _fail(path, f"{where_of('devices')}.devices", str(error))
    if len(set(devices)) != len(devices):
        _fail(path, f"{where_of('devices')}.devices", "names a device twice")
    result["devices"] = list(devices)

    # mismatch corner of the model library
    drawn = _library_has_mismatch(kit, result["corner"])
    if drawn is None:
        _fail(path, f"{where_of('corner')}.corner", f"no section {result['corner']!r} in the model library")
    if not drawn:
        _fail(path, f"{where_of('corner')}.corner", f"section {result['corner']!r} draws no mismatch")

    # grid inside the model bins
    for key in ("widths", "lengths"):
        result[key] = _numbers(path, table, key, where_of(key), minimum_grid)
        if min(result[key]) <= 0:
            _fail(path, f"{where_of(key)}.{key}", "sizes must be positive")
    bins = {model: kitlib.model_bins(kit, model) for model in devices}
    for model in devices:
        for w in result["widths"]:
            for l in result["lengths"]:
                if not kitlib.in_bins(bins[model], w, l):
                    key = "widths" if any(b[2] <= l <= b[3] for b in bins[model]) else "lengths"
                    _fail(path, f"{where_of(key)}.{key}",
                          f"{w}/{l} um is outside the model bins of {model}")

    # held-out geometries off the grid and inside the bins
    held_out = table.get("held_out")
    name = f"{where_of('held_out')}.held_out"
    if not isinstance(held_out, list) or not held_out:
        _fail(path, name, "expected a list of [w, l] pairs")
    result["held_out"] = []
    for pair in held_out:
        if (not isinstance(pair, list) or len(pair) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in pair)):
            _fail(path, name, f"expected a [w, l] pair, got {pair!r}")
        w, l = float(pair[0]), float(pair[1])
        if w in result["widths"] and l in result["lengths"]:
            _fail(path, name, f"{w}/{l} um is on the fitted grid")
        for model in devices:
            if not kitlib.in_bins(bins[model], w, l):
                _fail(path, name, f"{w}/{l} um is outside the model bins of {model}")
        if (w, l) in result["held_out"]:
            _fail(path, name, f"{w}/{l} um is listed twice")
        result["held_out"].append((w, l))

    # temperatures and bias
    result["temperatures"] = _numbers(path, table, "temperatures", where_of("temperatures"))
    if result["fit_temperature"] not in result["temperatures"]:
        _fail(path, f"{where_of('fit_temperature')}.fit_temperature", "is not one of the temperatures")
    for key in ("vds_threshold", "vds_zero", "threshold_current", "gate_step", "tolerance"):
        if result[key] <= 0:
            _fail(path, f"{where_of(key)}.{key}", "must be positive")
    if result["tolerance"] >= 1:
        _fail(path, f"{where_of('tolerance')}.tolerance", "must be below 1")
    if result["gate_stop"] <= result["gate_start"]:
        _fail(path, f"{where_of('gate_stop')}.gate_stop", "must lie above gate_start")
    steps = (result["gate_stop"] - result["gate_start"]) / result["gate_step"]
    if abs(steps - round(steps)) > 1e-6:
        _fail(path, f"{where_of('gate_step')}.gate_step", "must divide the sweep into whole steps")
    if not 0 < result["gmin"] <= GMIN_LIMIT:
        _fail(path, f"{where_of('gmin')}.gmin", f"must be positive and at most {GMIN_LIMIT:g} S")

    # sample counts and seed ranges
    for key in ("samples", "held_out_samples"):
        if result[key] < 2:
            _fail(path, f"{where_of(key)}.{key}", "must be 2 or more")
    if result["batch_size"] < 1:
        _fail(path, f"{where_of('batch_size')}.batch_size", "must be 1 or more")
    grid_decks = (len(devices) * len(result["widths"]) * len(result["lengths"])
                  * batch_count(result["samples"], result["batch_size"]))
    held_decks = len(devices) * len(result["held_out"]) * batch_count(result["held_out_samples"],
                                                                    result["batch_size"])
    for key in ("seed", "held_out_seed"):
        if result[key] < 1:
            _fail(path, f"{where_of(key)}.{key}", "must be 1 or more")
    grid_seeds = range(result["seed"], result["seed"] + grid_decks)
    held_seeds = range(result["held_out_seed"], result["held_out_seed"] + held_decks)
    if grid_seeds.start < held_seeds.stop and held_seeds.start < grid_seeds.stop:
        _fail(path, f"{where_of('held_out_seed')}.held_out_seed",
              f"seeds {held_seeds.start} to {held_seeds.stop - 1} overlap the fit's seeds "
              f"{grid_seeds.start} to {grid_seeds.stop - 1}")

    # junction-only instances
    w_min = max(kitlib.model_minimum(kit, model)[0] for model in devices)
    if result["junction_width"] < w_min - 1e-9:
        _fail(path, f"{where_of('junction_width')}.junction_width",
              f"{result['junction_width']} um is below the model's minimum of {w_min} um")
    for key in ("junction_areas", "junction_perimeters"):
        result[key] = _numbers(path, table, key, where_of(key), 2)
        if min(result[key]) <= 0:
            _fail(path, f"{where_of(key)}.{key}", "must be positive")
    if min(result["junction_perimeters"]) <= result["junction_width"]:
        _fail(path, f"{where_of('junction_perimeters')}.junction_perimeters",
              "each perimeter must exceed the junction width, which it includes")
    return result


def _characterise(path, raw, kit):
    """Check the [characterise] table and its reduced [characterise.quick] form."""
    table = raw.get("characterise")
    if table is None:
        return None
    if not isinstance(table, dict):
        _fail(path, "characterise", "expected a table")
    quick = table.get("quick", {})
    if not isinstance(quick, dict):
        _fail(path, "characterise.quick", "expected a table")
    known = set(CHARACTERISE_SCALARS) | set(CHARACTERISE_LISTS) | {"quick"}
    for where, keys in (("characterise", table), ("characterise.quick", quick)):
        for key in keys:
            if key not in known or (where == "characterise.quick" and key == "quick"):
                _fail(path, f"{where}.{key}", "unknown key")
    full = {key: value for key, value in table.items() if key != "quick"}
    section = _characterise_set(path, full, lambda key: "characterise", kit, 5)
    section["quick"] = _characterise_set(
        path, {**full, **quick},
        lambda key: "characterise.quick" if key in quick else "characterise", kit, 2)
    return section


RANK_CORNERS = ("tt", "ss", "ff")


def _window(path, raw, design):
    """Check the planned thresholds against each other and the supply."""
    table = raw.get("window")
    if not isinstance(table, dict):
        _fail(path, "window", "missing table")
    result = {key: _take(path, table, key, float, "window") for key in ("vm1", "vm2", "margin")}
    if result["margin"] <= 0:
        _fail(path, "window.margin", "must be positive")
    if not 0 < result["vm2"] < result["vm1"]:
        _fail(path, "window.vm2", "must lie above 0 V and below vm1")
    if result["vm1"] >= design["supply"]["vdd_min"]:
        _fail(path, "window.vm1", "must lie below the lowest supply")
    return result


TREE_STRUCTURES = ("leaf", "leafquad")


def _tree(path, raw):
    """Check the structure of the tree's lowest level."""
    table = raw.get("tree")
    if not isinstance(table, dict):
        _fail(path, "tree", "missing table")
    structure = _take(path, table, "structure", str, "tree")
    if structure not in TREE_STRUCTURES:
        _fail(path, "tree.structure", f"expected one of {', '.join(TREE_STRUCTURES)}, got {structure!r}")
    extra = set(table) - {"structure", "well"}
    if extra:
        _fail(path, f"tree.{sorted(extra)[0]}", "unknown key")
    well = table.get("well", False)
    if not isinstance(well, bool):
        _fail(path, "tree.well", f"expected bool, got {type(well).__name__}")
    if well and structure != "leafquad":
        _fail(path, "tree.well", "the well holds the leafquad tree only")
    return {"structure": structure, "well": well}


TIMEOUT_MULTIPLE_MIN = 120

# A single reference discharge off the centre of the reading does not cancel a
# temperature ramp, so the rule keeps K of them wherever d0 is under this many d2.
REFERENCE_RATIO_MIN = 16


def _conversion(path, raw):
    """Check the averaging, the reference time-out and the precharge pulse."""
    table = raw.get("conversion")
    if not isinstance(table, dict):
        _fail(path, "conversion", "missing table")
    result = {"k": _take(path, table, "k", int, "conversion"),
              "timeout_multiple": _take(path, table, "timeout_multiple", int, "conversion"),
              "reference_ratio": _take(path, table, "reference_ratio", int, "conversion"),
              "precharge_time": _take(path, table, "precharge_time", float, "conversion"),
              "load_capacitance": _take(path, table, "load_capacitance", float, "conversion"),
              "clock_hz": _take(path, table, "clock_hz", float, "conversion")}
    if result["k"] < 1:
        _fail(path, "conversion.k", "needs at least one discharge of each kind")
    if result["timeout_multiple"] < TIMEOUT_MULTIPLE_MIN:
        _fail(path, "conversion.timeout_multiple", f"must be at least {TIMEOUT_MULTIPLE_MIN}")
    ratio = result["reference_ratio"]
    if ratio < REFERENCE_RATIO_MIN or ratio & (ratio - 1):
        _fail(path, "conversion.reference_ratio", f"must be a power of two of at least {REFERENCE_RATIO_MIN}")
    if not 0 < result["precharge_time"] <= 1e-3:
        _fail(path, "conversion.precharge_time", "must lie above 0 and at most 1 ms")
    if result["load_capacitance"] < 0:
        _fail(path, "conversion.load_capacitance", "must not be negative")
    if not result["clock_hz"] > 0:
        _fail(path, "conversion.clock_hz", "must lie above 0")
    return result


def _ranks(path, raw, design):
    """Check the rank pair study's scan, corners and draws."""
    table = raw.get("ranks")
    if not isinstance(table, dict):
        _fail(path, "ranks", "missing table")
    result = {}
    for key, kind in (("vds", float), ("shift_step", float), ("populations", int), ("seed", int)):
        result[key] = _take(path, table, key, kind, "ranks")
    for key in ("temperatures", "deltas", "offsets"):
        result[key] = _numbers(path, table, key, "ranks", 2)
    if result["populations"] < 100_000:
        _fail(path, "ranks.populations", "needs at least 100000 populations")
    if not 0 < result["vds"] <= design["supply"]["vdd_max"]:
        _fail(path, "ranks.vds", "must lie between 0 V and the highest supply")
    if not 0 < result["shift_step"] <= 0.01:
        _fail(path, "ranks.shift_step", "must lie above 0 and at most 0.01 V")
    if max(result["offsets"]) >= 0:
        _fail(path, "ranks.offsets", "the pair's centre must sit below the mean Vth")
    if min(result["deltas"]) <= 0:
        _fail(path, "ranks.deltas", "Delta-Vth must be positive")
    temperature = design["temperature"]
    for limit in (temperature["trim_low_c"], temperature["trim_high_c"]):
        if float(limit) not in result["temperatures"]:
            _fail(path, "ranks.temperatures", f"must hold the trim temperature {limit} degC")
    corners = table.get("corners")
    if (not isinstance(corners, list) or not corners
            or any(corner not in RANK_CORNERS for corner in corners)
            or len(set(corners)) != len(corners)):
        _fail(path, "ranks.corners", f"expected distinct corners among {', '.join(RANK_CORNERS)}")
    result["corners"] = list(corners)
    return result


def load(path):
    """Read and check a design file, returning a plain dict."""
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML: {error}") from None

    # scalar sections
    design = {}
    for section, keys in SCHEMA.items():
        table = raw.get(section)
        if not isinstance(table, dict):
            _fail(path, section, "missing table")
        design[section] = {key: _take(path, table, key, kind, section)
                           for key, kind in keys.items()}

    # kit on this machine
    kit = design["design"]["kit"]
    try:
        kitlib.kit_root(kit)
    except kitlib.KitError as error:
        _fail(path, "design.kit", str(error))

    # tree shape
    shape = design["design"]
    if shape["arity"] ** shape["levels"] != shape["leaves"]:
        _fail(path, "design.leaves", "must equal arity to the power of levels")

    # devices
    devices = raw.get("device")
    if not isinstance(devices, dict):
        _fail(path, "device", "missing table")
    design["device"] = {}
    for role in DEVICE_ROLES:
        if role not in devices:
            _fail(path, f"device.{role}", "missing key")
        design["device"][role] = _device(path, devices[role], f"device.{role}", kit)

    # threshold detectors
    detectors = raw.get("detector")
    if not isinstance(detectors, dict):
        _fail(path, "detector", "missing table")
    design["detector"] = {}
    for name in ("x1", "x2"):
        if name not in detectors:
            _fail(path, f"detector.{name}", "missing key")
        table = detectors[name]
        where = f"detector.{name}"
        extra = set(table) - set(DETECTOR_PARTS) - set(OPTIONAL_PARTS)
        if extra:
            _fail(path, f"{where}.{sorted(extra)[0]}", "unknown key")
        entry = {}
        for part in DETECTOR_PARTS + OPTIONAL_PARTS:
            if part in table:
                entry[part] = _device(path, table[part], f"{where}.{part}", kit)
            elif part in DETECTOR_PARTS:
                _fail(path, f"{where}.{part}", "missing key")
        design["detector"][name] = entry

    # tree structure and window
    design["tree"] = _tree(path, raw)
    design["window"] = _window(path, raw, design)
    design["conversion"] = _conversion(path, raw)

    # characterisation grid and rank study
    design["characterise"] = _characterise(path, raw, kit)
    design["ranks"] = _ranks(path, raw, design)
    return design
