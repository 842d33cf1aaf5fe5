# Supply bench

import argparse
import os
import sys
from pathlib import Path

from . import bench, conversion, core, noise, order, trim
from . import design as designlib
from . import kit as kitlib
from . import ranks as rankslib

SUPPLIES = (1.4, 1.6, 1.8, 1.95)
TRIM_VDD = 1.8
TRIM_TEMPS = (0.0, 100.0)


class SupplyError(RuntimeError):
    pass


def log(text):
    print(f"supply: {text}", flush=True)


def trimmed_readings(ratios, trim_low, trim_high):
    """Reading in degC at each supply from its ratio, after a trim of two (temp, ratio) pairs."""
    (low, r_low), (high, r_high) = trim_low, trim_high
    slope = (r_high - r_low) / (high - low)
    if not slope > 0:
        raise SupplyError(f"the ratio does not rise from {low:g} to {high:g} degC (slope {slope!r})")
    return {vdd: low + (value - r_low) / slope for vdd, value in ratios.items()}


def sensitivity(readings):
    """Spread of the trimmed reading over the supplies, per volt of their range, and the largest step."""
    supplies = sorted(readings)
    if len(supplies) < 2:
        raise SupplyError("the sensitivity needs two or more supplies")
    values = list(readings.values())
    steps = [abs(readings[b] - readings[a]) / (b - a) for a, b in zip(supplies, supplies[1:])]
    return (max(values) - min(values)) / (supplies[-1] - supplies[0]), max(steps)


def point_ratio(point):
    """Noiseless ratio of one point under the time-out rule."""
    cycles = point["ends"][0]
    timed_out = point["timed_out"][0]
    return core.ratio(cycles["dut1"].count, cycles["dut2"].count,
                      None if timed_out else point["reference"].count)


def run(args):
    """Ratios at the trim points and at each supply, or None when a discharge gives no count."""
    design = designlib.load(args.design)
    setup = design["conversion"]
    netlist_path = Path(core.setting(args.netlist, "SIGNOFF_NETLIST", "netlist"))
    if not netlist_path.is_file():
        raise SupplyError(f"netlist {netlist_path} does not exist")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if header and not Path(header).is_file():
        raise SupplyError(f"header {header} does not exist")
    corner = core.setting(args.corner, "SIGNOFF_CORNER", "corner")
    temp = float(core.setting(args.temp, "SIGNOFF_TEMP", "temp"))
    try:
        supplies = sorted(float(word) for word in args.supplies.split(","))
    except ValueError:
        raise SupplyError(f"the supplies {args.supplies!r} are not numbers") from None
    if len(supplies) < 2 or len(set(supplies)) != len(supplies):
        raise SupplyError(f"the bench needs two or more distinct supplies, not {args.supplies!r}")
    folder = os.environ.get("SIGNOFF_DIR") if args.dir is None else args.dir
    runs = Path(folder) if folder else bench.RUNS / f"supply_{corner}_{temp:g}c"

    # expected shifts of the rank pair at the netlist's DUT geometry
    devices, _ = core.kit_devices(netlist_path.read_text(), trim.CELL)
    shape = design["design"]
    dut = conversion.sensing_device(devices, core.asserted_selects(0, shape["arity"], shape["levels"]))
    shifts = conversion.rank_shifts(args.ranks, dut)
    pair = [{"delta": shifts["dut2"] - shifts["dut1"], "shifts": {"dut1": shifts["dut1"], "dut2": shifts["dut2"]}}]
    log(f"{corner}: ranks ({shifts['m']}, {shifts['n']}), DUT 1 {1e3 * shifts['dut1']:+.2f} mV, DUT 2 "
        f"{1e3 * shifts['dut2']:+.2f} mV; trim at {TRIM_VDD:g} V and {TRIM_TEMPS[0]:g} and {TRIM_TEMPS[1]:g} "
        f"degC, readings at {temp:g} degC and {', '.join(f'{vdd:g}' for vdd in supplies)} V")

    # simulate the trim points and the supplies, hottest and highest first
    points = [(TRIM_TEMPS[1], TRIM_VDD)] + [(temp, vdd) for vdd in reversed(supplies)] + [(TRIM_TEMPS[0], TRIM_VDD)]
    bench_session = conversion.CoreSession(design, netlist_path, header, corner, TRIM_VDD, runs, "session")
    found, guide = {}, None
    try:
        for at_temp, at_vdd in points:
            result = trim.simulate_temperature(bench_session, at_temp, at_vdd, pair, setup["timeout_multiple"],
                                               guide)
            if result is None:
                return None
            point, guide = result
            found[(at_temp, at_vdd)] = point_ratio(point)
            state = "timed out" if point["timed_out"][0] else "finished"
            log(f"{at_temp:g} degC, {at_vdd:g} V: r {found[(at_temp, at_vdd)]:.6g}, reference {state}")
    finally:
        bench_session.close()
    return {"trim": [(t, found[(t, TRIM_VDD)]) for t in TRIM_TEMPS],
            "ratios": {vdd: found[(temp, vdd)] for vdd in supplies}, "temp": temp}


def parser():
    words = argparse.ArgumentParser(
        prog="python -m bowtreesizer.supply",
        description="Spread of the trimmed reading per volt of supply, with the trim taken at 1.8 V. "
                    "Under signoff, the netlist, header, corner, temperature and run folder come from "
                    "its SIGNOFF_ variables, and the bench sets its own supplies.")
    words.add_argument("--netlist", help="netlist that defines the core (SIGNOFF_NETLIST)")
    words.add_argument("--header", help="models and options to include (SIGNOFF_HEADER)")
    words.add_argument("--corner", help="process corner (SIGNOFF_CORNER)")
    words.add_argument("--temp", help="temperature of the readings in degC (SIGNOFF_TEMP)")
    words.add_argument("--dir", help="run folder (SIGNOFF_DIR, else build/bench_runs)")
    words.add_argument("--supplies", default=",".join(f"{vdd:g}" for vdd in SUPPLIES))
    words.add_argument("--design", default="designs/tsense256.toml")
    words.add_argument("--ranks", default="data/ranks/tsense256.json")
    return words


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        found = run(args)
        if found is None:
            log("a discharge gave no count, so the sensitivity is out of range")
            value = trim.OUT_OF_RANGE
        else:
            readings = trimmed_readings(found["ratios"], *found["trim"])
            for vdd, reading in sorted(readings.items()):
                log(f"{vdd:g} V: trimmed reading {reading:.3f} degC at {found['temp']:g} degC")
            value, step = sensitivity(readings)
            log(f"spread {value:.4g} degC per V over the whole range, largest step {step:.4g} degC per V "
                f"between neighbouring supplies")
        print(f"line_sensitivity_c_per_v = {value:.6g}", flush=True)
    except (SupplyError, trim.TrimError, conversion.ConversionError, core.CoreError, bench.BenchError,
            designlib.DesignError, rankslib.RankStudyError, order.RankError, kitlib.KitError,
            noise.NoiseError) as error:
        text = str(error)
        if len(text) > conversion.MESSAGE:
            text = text[:conversion.MESSAGE] + " ..."
        print(f"supply: error: {text}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
