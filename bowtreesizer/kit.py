# Kit lookup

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


def model_library(kit):
    return kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def _joined_lines(path):
    text = path.read_text()
    return re.sub(r"\n\+", " ", text).splitlines()


def model_minimum(kit, model):
    """Return the least (w, l) in um over the bins of a kit subcircuit."""
    fets = kit_root(kit) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    lines = _joined_lines(fets)

    # find the inner model name of the subcircuit
    inner = None
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", model]:
            inside = True
        elif inside and words and words[0].lower().startswith("m"):
            inner = words[5]
            break
    if inner is None:
        raise KitError(f"device {model!r} is not in kit {kit!r}")

    # collect the bin limits
    widths, lengths = [], []
    pattern = re.compile(r"\b(wmin|lmin)\s*=\s*([0-9.eE+-]+)")
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0] == ".model" and words[1].startswith(inner + "."):
            for key, value in pattern.findall(line):
                (widths if key == "wmin" else lengths).append(float(value) * 1e6)
    if not widths or not lengths:
        raise KitError(f"device {model!r} has no model bins in kit {kit!r}")
    return min(widths), min(lengths)
