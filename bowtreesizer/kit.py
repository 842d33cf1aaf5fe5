# Kit lookup

import ast
import functools
import math
import os
import re
from pathlib import Path


class KitError(ValueError):
    pass


def kit_root(kit):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise KitError(f"kit {kit!r} is not installed under {pdk_root}")
    return root


PARASITICS = Path("libs.tech") / "ngspice" / "parasitics"
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"
SUBSTRATE_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"
DIODE_MULTIPLIERS = tuple(f"sky130_fd_pr__model__parasitic__diode_{kind}__{side}junction_mult"
                          for kind in ("pw2dn", "ps2dn") for side in "ap")


def diode_multipliers(kit, corner):
    """Junction multipliers of the well's two diodes at a corner, read from the kit's corner file."""
    path = kit_root(kit) / "libs.tech" / "ngspice" / "corners" / corner / "nonfet.spice"
    if not path.is_file():
        raise KitError(f"no corner file {path}")
    text = path.read_text()
    found = {}
    for name in DIODE_MULTIPLIERS:
        match = re.search(rf"{re.escape(name)}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise KitError(f"{path} does not set {name}")
        found[name] = float(match.group(1))
    return found


def well_diode_models(kit, corner):
    """The kit's resistor-free p-well diode and its deep n-well to substrate diode, with their multipliers.

    Read them from the kit's ngspice parasitics, because the combined library's
    pw2dn gives a singular matrix at 100 um2 and more. A mismatch corner such
    as tt_mm takes its process corner's multipliers.
    """
    values = diode_multipliers(kit, corner.removesuffix("_mm"))
    lines = []
    for model in (WELL_DIODE, SUBSTRATE_DIODE):
        path = kit_root(kit) / PARASITICS / f"{model}.model.spice"
        if not path.is_file():
            raise KitError(f"no diode model {path}")
        lines.append(f".include {path}")
    return lines + [".param " + " ".join(f"{name}={value}" for name, value in values.items())]


def model_library(kit):
    return kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def _continuous(kit, name):
    return kit_root(kit) / "libs.tech" / "combined" / "continuous" / name


def _joined_lines(path):
    text = path.read_text()
    return re.sub(r"\n\+", " ", text).splitlines()


@functools.lru_cache(maxsize=8)
def _statements(path):
    """SPICE statements of a model file, comments dropped and continuations joined."""
    statements = []
    for line in Path(path).read_text().splitlines():
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return tuple(statements)


def _subcircuit(kit, model):
    """Statements inside the kit subcircuit of a device."""
    statements = _statements(_continuous(kit, "models_fet.spice"))
    body, inside = [], False
    for statement in statements:
        words = statement.split()
        if words[:2] == [".subckt", model]:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(statement)
    raise KitError(f"device {model!r} is not in kit {kit!r}")


def model_bins(kit, model):
    """Return the (wmin, wmax, lmin, lmax) of every model bin of a device, in um."""
    inner = None
    for statement in _subcircuit(kit, model):
        words = statement.split()
        if words[0].lower().startswith("m") and len(words) > 5:
            inner = words[5]
            break
    if inner is None:
        raise KitError(f"device {model!r} has no transistor in kit {kit!r}")

    # collect the bin limits
    bins = []
    pattern = re.compile(r"\b(wmin|wmax|lmin|lmax)\s*=\s*([0-9.eE+-]+)")
    for statement in _statements(_continuous(kit, "models_fet.spice")):
        words = statement.split()
        if len(words) > 1 and words[0] == ".model" and words[1].startswith(inner + "."):
            limits = {key: float(value) * 1e6 for key, value in pattern.findall(statement)}
            if len(limits) != 4:
                raise KitError(f"model bin {words[1]} of {model!r} lacks a size limit")
            bins.append((limits["wmin"], limits["wmax"], limits["lmin"], limits["lmax"]))
    if not bins:
        raise KitError(f"device {model!r} has no model bins in kit {kit!r}")
    return bins


def in_bins(bins, w, l):
    """True when a bin holds the width and length, in um."""
    slack = 1e-9
    return any(w_min - slack <= w <= w_max + slack and l_min - slack <= l <= l_max + slack
               for w_min, w_max, l_min, l_max in bins)


def model_minimum(kit, model):
    """Return the least (w, l) in um over the bins of a kit subcircuit."""
    bins = model_bins(kit, model)
    return min(b[0] for b in bins), min(b[2] for b in bins)


def mismatch_coefficient(kit, model):
    """The kit's threshold matching constant of a device, in V um."""
    name = f"sw_mm_vth0_{model}"
    pattern = re.compile(rf"\b{re.escape(name)}\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
    for statement in _statements(_continuous(kit, "models_global.spice")):
        found = pattern.search(statement)
        if found:
            return float(found.group(1))
    raise KitError(f"kit {kit!r} has no threshold matching constant {name}")


def _assignments(statements):
    """Parameter expressions of a subcircuit by lower-case name."""
    values = {}
    pattern = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
    for statement in statements:
        for name, value in pattern.findall(statement):
            values[name.lower()] = value.strip("{}").strip()
    return values


class _Evaluator:
    """Evaluate a kit parameter expression with corner terms at zero."""

    def __init__(self, assignments, fixed, draw):
        self.assignments = assignments
        self.fixed = fixed
        self.draw = draw
        self.seen = set()

    def value(self, name):
        if name in self.fixed:
            return self.fixed[name]
        if name in self.assignments:
            if name in self.seen:
                raise KitError(f"parameter {name} refers to itself")
            self.seen.add(name)
            result = self.expression(self.assignments[name])
            self.seen.discard(name)
            return result
        if name.startswith("sw_"):
            return 0.0
        raise KitError(f"unknown parameter {name!r} in a mismatch expression")

    def expression(self, text):
        try:
            tree = ast.parse(text.lower().replace("^", "**"), mode="eval")
        except SyntaxError:
            raise KitError(f"cannot read the kit expression {text!r}") from None
        return self.node(tree.body)

    def node(self, node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.node(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = self.node(node.left), self.node(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            for kind, operation in operations.items():
                if isinstance(node.op, kind):
                    return operation()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [self.node(argument) for argument in node.args]
            if node.func.id == "sqrt" and len(arguments) == 1:
                return math.sqrt(arguments[0])
            if node.func.id == "agauss" and len(arguments) == 3:
                nominal, variation, sigmas = arguments
                return nominal + self.draw * variation / sigmas
        raise KitError(f"unsupported term {ast.dump(node)} in a mismatch expression")


def mismatch_sigma(kit, model, w, l):
    """One-sigma threshold shift that the kit draws for one instance, in V.

    The delvto expression of the subcircuit is evaluated once with the AGAUSS
    draw at one sigma and once at zero, with every corner term at zero.
    """
    statements = _subcircuit(kit, model)
    assignments = _assignments(statements)
    if "delvto" not in assignments:
        raise KitError(f"device {model!r} has no delvto expression in kit {kit!r}")
    fixed = {"w": float(w), "l": float(l), "mult": 1.0, "mismatch_factor": 1.0,
             "mc_mm_switch": 1.0, f"sw_mm_vth0_{model}".lower(): mismatch_coefficient(kit, model)}
    shifted = _Evaluator(assignments, fixed, 1.0).value("delvto")
    nominal = _Evaluator(assignments, fixed, 0.0).value("delvto")
    return abs(shifted - nominal)


def mismatch_shape(kit, model, w, l):
    """Geometry factor g of the kit's mismatch, sigma = A g / sqrt(W L)."""
    return mismatch_sigma(kit, model, w, l) * math.sqrt(w * l) / mismatch_coefficient(kit, model)
