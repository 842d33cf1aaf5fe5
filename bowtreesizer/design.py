# Design file reader

import tomllib
from pathlib import Path

from . import kit as kitlib


class DesignError(ValueError):
    pass


DEVICE_ROLES = ("dut", "switch", "keeper", "precharge", "reference")
DETECTOR_PARTS = ("input", "load", "buffer_n", "buffer_p")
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
        design["detector"][name] = {
            part: _device(path, detectors[name].get(part), f"detector.{name}.{part}", kit)
            if part in detectors[name] else _fail(path, f"detector.{name}.{part}", "missing key")
            for part in DETECTOR_PARTS
        }
    return design
