# Variants of the well follower

import argparse
import re
import sys
from pathlib import Path

from bowtreesizer import conversion, core, follower, netlist, wellbound
from bowtreesizer import design as designlib

DESIGN = Path("designs") / "tsense256.toml"
RANKS = Path("data") / "ranks" / "tsense256.json"
RUNS = Path("build") / "follower_variants"
PULL_UP = "PU"


class VariantError(ValueError):
    pass


def resized(table, sizes, models, pull_ups):
    """The follower table with devices resized, models changed and the pull-up count set."""
    names = {row[0] for row in table}
    unknown = sorted((set(sizes) | set(models)) - names)
    if unknown:
        raise VariantError(f"the follower has no device {', '.join(unknown)}")
    rows = []
    for row in table:
        name, drain, gate, source, bulk, model, w, l = row
        if pull_ups is not None and name.startswith(PULL_UP) and name[len(PULL_UP):].isdigit():
            continue
        w, l = sizes.get(name, (w, l))
        rows.append((name, drain, gate, source, bulk, models.get(name, model), w, l))

    # Repeat the first pull-up device, as the cell does, to the count asked
    if pull_ups is not None:
        first = next(row for row in table if row[0] == f"{PULL_UP}0")
        rows += [(f"{PULL_UP}{index}", *first[1:]) for index in range(pull_ups)]
    return tuple(rows)


def parse_size(text):
    try:
        name, value = text.split("=")
        w, l = (float(part) for part in value.split("/"))
    except ValueError:
        raise VariantError(f"expected NAME=W/L in um, found {text!r}") from None
    return name, (w, l)


def parse_model(text):
    name, _, model = text.partition("=")
    if not name or not model.startswith("sky130_fd_pr__"):
        raise VariantError(f"expected NAME=sky130_fd_pr__..., found {text!r}")
    return name, model


def apply(args):
    """Put the variant's table and capacitor into netlist, where every bench reads them."""
    sizes = dict(parse_size(text) for text in args.size)
    models = dict(parse_model(text) for text in args.model)
    netlist.FOLLOWER_DEVICES = resized(netlist.FOLLOWER_DEVICES, sizes, models, args.pull_ups)
    if args.compensation is not None:
        netlist.FOLLOWER_COMPENSATION = args.compensation


def bench_rows(design, corners, runs):
    """Offset, supply and stall at VM1 and VM2, then the precharge step, of each corner."""
    rank = wellbound.rank_shift(wellbound.record(RANKS))
    for corner in corners:
        rows = follower.run_corner(design, corner, rank["weak"], runs=runs)
        for row in rows:
            print(f"{corner} {row['temp']} degC {row['level']}: offset {1e3 * row['offset']:+.3f} mV, "
                  f"J / I {row['ratio']:+.4f}, supply {1e9 * row['supply']:.3f} nA, "
                  f"stall {row['stall']:.3f} V", flush=True)
        table = {(row["corner"], row["temp"], row["level"]): row for row in rows}
        for temp, step in follower.run_steps(design, corner, table, runs=runs).items():
            print(f"{corner} {temp} degC step: lag {1e3 * step['offset_vm1']:+.3f} mV at VM1, "
                  f"{1e3 * step['offset_vm2']:+.3f} mV at VM2, input {1e15 * step['capacitance']:.3f} fF, "
                  f"well peak {step['peak']:.3f} V", flush=True)


def loop_rows(design, corners, runs):
    for corner in corners:
        for row in follower.run_loop(design, corner, runs=runs):
            print(f"{corner} {row['temp']} degC {row['level']}: unity {row['unity']:.4g} Hz, "
                  f"margin {row['margin']:.1f} deg", flush=True)


def well_core(design_path, runs, timeout_multiple=None, well=True):
    """Design file and netlist of the core with its tree in the well, or passive, in the run folder."""
    text = Path(design_path).read_text()
    if 'structure = "leafquad"\n' not in text:
        raise VariantError(f"{design_path} has no leafquad tree to put in the well")
    if well:
        text = text.replace('structure = "leafquad"\n', 'structure = "leafquad"\nwell = true\n', 1)
    if timeout_multiple is not None:
        text, count = re.subn(r"(?m)^timeout_multiple = \d+$", f"timeout_multiple = {timeout_multiple}", text)
        if count != 1:
            raise VariantError(f"{design_path} has no single timeout_multiple line")
    well_path = runs / "tsense256.toml"
    well_path.parent.mkdir(parents=True, exist_ok=True)
    well_path.write_text(text)
    loaded = designlib.load(well_path)
    netlist.write_netlists(loaded, runs / "netlist")
    return well_path, loaded, runs / "netlist" / "tsense256.spice"


def core_rows(design_path, corners, temp, vdd, runs, well=True):
    """DUT 1 and DUT 2 of the core, through the conversion bench's runs."""
    well_path, loaded, netlist_path = well_core(design_path, runs, well=well)
    args = conversion.parser().parse_args(["--netlist", str(netlist_path), "--design", str(well_path)])
    args.netlist_path = netlist_path
    devices, ports = core.kit_devices(netlist_path.read_text(), args.cell)
    indices = conversion.kinds(loaded)
    shape = loaded["design"]
    first = conversion.sensing_device(devices, core.asserted_selects(indices["dut1"], shape["arity"],
                                                                     shape["levels"]))
    shifts = conversion.rank_shifts(args.ranks, first)
    for corner in corners:
        cycles = {}
        for kind in ("dut1", "dut2"):
            cycle = conversion.run_kind(args, loaded, kind, indices[kind], devices, ports, shifts, corner,
                                        vdd, temp, None, runs / corner / kind)
            if cycle.count is None:
                raise VariantError(f"{corner} {kind}: the core gave no count")
            cycles[kind] = cycle
            print(f"{corner} {temp:g} degC {vdd:g} V {kind}: OUT1 {1e3 * cycle.t1:.4f} ms, "
                  f"OUT2 {1e3 * cycle.t2:.4f} ms, count {1e3 * cycle.count:.4f} ms, "
                  f"precharged {cycle.top:.4f} V, charge {1e12 * cycle.charge:.4g} pC", flush=True)
        print(f"{corner}: d1 / d2 {cycles['dut1'].count / cycles['dut2'].count:.4f}", flush=True)


def reading_rows(design_path, corners, temp, vdd, runs, timeout_multiple):
    """Energy and time of one reading on the well core, the reference under the time-out asked."""
    # Lift the design file's floor of M for this study only, because the well
    # core needs a smaller M than the passive tree's before the energy row holds
    if timeout_multiple is not None:
        designlib.TIMEOUT_MULTIPLE_MIN = min(designlib.TIMEOUT_MULTIPLE_MIN, timeout_multiple)
    well_path, _, netlist_path = well_core(design_path, runs, timeout_multiple)
    for corner in corners:
        args = conversion.parser().parse_args(
            ["--design", str(well_path), "--netlist", str(netlist_path), "--corner", corner,
             "--temp", f"{temp:g}", "--vdd", f"{vdd:g}", "--dir", str(runs / f"reading_{corner}")])
        cycles, select, energy, time, vdd_used, setup, references = conversion.run(args)
        conversion.report(cycles, select, energy, time, vdd_used, setup, references)
        if energy == conversion.OUT_OF_RANGE:
            raise VariantError(f"{corner}: the reading is out of range")
        print(f"{corner} {temp:g} degC {vdd:g} V, M = {setup['timeout_multiple']}: energy {energy:.4g} nJ, "
              f"time {time:.6g} ms, {references} reference discharges", flush=True)


def parser():
    words = argparse.ArgumentParser(description="Run the follower bench, its loop gain or the well core's "
                                                "pair on a variant of the follower")
    words.add_argument("bench", choices=("bench", "loop", "core", "reading"))
    words.add_argument("--corners", default="tt,ss,ff")
    words.add_argument("--size", action="append", default=[], help="NAME=W/L in um")
    words.add_argument("--model", action="append", default=[], help="NAME=MODEL")
    words.add_argument("--pull-ups", type=int, help="number of pull-up devices")
    words.add_argument("--compensation", type=float, help="Miller capacitor in F")
    words.add_argument("--temp", type=float, default=27.0)
    words.add_argument("--vdd", type=float, default=1.8)
    words.add_argument("--passive", action="store_true", help="keep the passive tree in the core bench")
    words.add_argument("--timeout-multiple", type=int, help="M of the reading on the well core")
    words.add_argument("--name", default="base", help="run folder under build/follower_variants")
    return words


def main(argv=None):
    args = parser().parse_args(argv)
    corners = args.corners.split(",")
    runs = RUNS / args.name
    try:
        apply(args)
        print(f"follower variants: {args.name}, {len(netlist.FOLLOWER_DEVICES)} devices, "
              f"{1e15 * netlist.FOLLOWER_COMPENSATION:g} fF", flush=True)
        if args.bench == "core":
            core_rows(DESIGN, corners, args.temp, args.vdd, runs, well=not args.passive)
        elif args.bench == "reading":
            reading_rows(DESIGN, corners, args.temp, args.vdd, runs, args.timeout_multiple)
        else:
            design = designlib.load(DESIGN)
            (bench_rows if args.bench == "bench" else loop_rows)(design, corners, runs)
    except (VariantError, follower.FollowerError, conversion.ConversionError, designlib.DesignError) as error:
        print(f"follower variants: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
