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
    written = layout.write_layouts(design["device"], Path(args.build) / "layout", cells,
                                   netlists=netlist.cells(design))
    for cell, path in written.items():
        print(f"build: laid out {cell} in {path}", flush=True)
    return 0


def characterise(args):
    from . import characterise as characteriselib

    design = designlib.load(args.design)
    out = args.out or ("build/characterise/quick_results" if args.quick
                       else "data/characterisation")
    words = ["bowtreesizer", "characterise", args.design, "--out", out]
    if args.workers:
        words += ["--workers", str(args.workers)]
    if args.quick:
        words.append("--quick")
    try:
        result = characteriselib.run(design, out, build=args.build, workers=args.workers,
                                     quick=args.quick, command=" ".join(words))
    except characteriselib.CharacteriseError as error:
        print(f"bowtreesizer: characterise: {error}", file=sys.stderr)
        return 1
    misses = characteriselib.report(result["devices"])
    if misses:
        print(f"bowtreesizer: characterise: held-out check missed at {', '.join(misses)}",
              file=sys.stderr)
        return 1
    return 0


def rank_pair(args):
    from . import ranks as rankslib

    design = designlib.load(args.design)
    words = ["bowtreesizer", "ranks", args.design, "--characterisation", args.characterisation,
             "--out", args.out]
    try:
        characterisation = rankslib.Characterisation(
            args.characterisation, design["design"]["kit"],
            design["characterise"]["junction_width"])
        rankslib.run_study(design, characterisation, args.out, " ".join(words),
                           runs=Path(args.build) / "bench_runs")
    except (rankslib.RankStudyError, rankslib.bench.BenchError) as error:
        print(f"bowtreesizer: ranks: {error}", file=sys.stderr)
        return 1
    return 0


def size(args):
    from . import size as sizelib

    design = designlib.load(args.design)
    ks = [int(k) for k in args.duts.split(",")] + [design["design"]["leaves"]]
    words = ["bowtreesizer", "size", args.design, "--duts", args.duts, "--out", args.out]
    try:
        paths, table = sizelib.inventory(design, ks, runs=Path(args.build) / "bench_runs")
        totals = sizelib.write_inventory(paths, table, args.out, " ".join(words))
    except (sizelib.SizingError, sizelib.bench.BenchError) as error:
        print(f"bowtreesizer: size: {error}", file=sys.stderr)
        return 1
    vm1 = design["window"]["vm1"]
    for k in ks:
        line = ", ".join(f"{corner} {totals[(k, corner, vm1, 100)]:.3e} A"
                         for corner in sizelib.CORNERS)
        print(f"size: path of {'the reference' if k == ks[-1] else f'DUT {k}'} at 100 degC and "
              f"VCL = {vm1} V: {line}", flush=True)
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

    # characterisation
    command = commands.add_parser("characterise", help="Monte Carlo threshold and leakage tables")
    command.add_argument("design", nargs="?", default="designs/tsense256.toml")
    command.add_argument("--out", help="results folder (data/characterisation, or a build "
                                       "folder with --quick)")
    command.add_argument("--workers", type=int, help="ngspice processes at once (all cores)")
    command.add_argument("--quick", action="store_true", help="the reduced grid that pytest runs")
    command.add_argument("--build", default="build")
    command.set_defaults(function=characterise)

    # leakage inventory
    command = commands.add_parser("size", help="leakage inventory of the selected paths")
    command.add_argument("design", nargs="?", default="designs/tsense256.toml")
    command.add_argument("--duts", default="0,255,37,198", help="DUT indices, comma separated")
    command.add_argument("--out", default="data/sizing")
    command.add_argument("--build", default="build")
    command.set_defaults(function=size)

    # rank pair
    command = commands.add_parser("ranks", help="rank pair, its Delta-Vth interval and residuals")
    command.add_argument("design", nargs="?", default="designs/tsense256.toml")
    command.add_argument("--characterisation", default="data/characterisation")
    command.add_argument("--out", default="data/ranks/tsense256.json")
    command.add_argument("--build", default="build")
    command.set_defaults(function=rank_pair)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except designlib.DesignError as error:
        print(f"bowtreesizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
