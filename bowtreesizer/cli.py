# bowtreesizer command line

import argparse
import sys
from pathlib import Path

from . import design as designlib
from . import netlist


def emit(args):
    design = designlib.load(args.design)
    out = Path(args.build) / "netlist"
    for path in netlist.write_netlists(design, out):
        print(f"emit: wrote {path}", flush=True)
    return 0


def build(args):
    emit(args)
    design = designlib.load(args.design)
    try:
        from . import layout
    except ImportError:
        print("build: no layout generator in this package", file=sys.stderr)
        return 1
    cells = list(layout.LAYOUT_CELLS)
    written = layout.write_layouts(design["device"], Path(args.build) / "layout", cells)
    for cell, path in written.items():
        print(f"build: laid out {cell} in {path}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bowtreesizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (("emit", emit, "write the SPICE netlists"),
                                 ("build", build, "emit, then draw the layouts")):
        command = commands.add_parser(name, help=text)
        command.add_argument("design", nargs="?", default="designs/tsense256.toml")
        command.add_argument("--build", default="build")
        command.set_defaults(function=function)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except designlib.DesignError as error:
        print(f"bowtreesizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
