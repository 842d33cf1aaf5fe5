# Trim bench

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import bench, conversion, core, noise, order
from . import design as designlib
from . import kit as kitlib
from . import ranks as rankslib

CELL = conversion.CELL
TEMPS = (0.0, 25.0, 50.0, 75.0, 100.0)
SIGMAS = 3.0
OUT_OF_RANGE = conversion.OUT_OF_RANGE

# Ends of the interval of Delta-Vth, as probabilities of its distribution
INTERVAL = (0.05, 0.95)

# Temperatures are added between two with different time-out states until
# the two nearest lie within FIRING_BRACKET of each other, at most
# FIRING_ROUNDS times.
FIRING_BRACKET = 6.25
FIRING_ROUNDS = 6

# Ramp of the die during one reading, in degC per s
RAMP_RATE = 1.0 / 60



class TrimError(RuntimeError):
    pass


def log(text):
    print(f"trim: {text}", flush=True)


# Rank pair at the netlist's DUT

def pair_ends(record, probabilities=INTERVAL):
    """Vth shifts of DUT 1 and DUT 2 at each end of the interval of Delta-Vth.

    The pair keeps the centre of the expected shifts of ranks m and n, and
    Delta-Vth takes each end of its interval at the fitted sigma(Vth).
    """
    m, n, leaves, sigma = record["m"], record["n"], record["leaves"], record["sigma"]
    low, high = order.expected_shift(m, leaves, sigma), order.expected_shift(n, leaves, sigma)
    centre = (low + high) / 2
    ends = []
    for probability in probabilities:
        delta = order.delta_quantile(probability, m, n, leaves, sigma)
        ends.append({"probability": probability, "delta": delta,
                     "shifts": {"dut1": centre - delta / 2, "dut2": centre + delta / 2}})
    return ends


# Discharges at one temperature

def whole(cycle, pre_fall):
    """Time from the release of PRE to the rise of OUT2, in s."""
    return cycle.t2 - pre_fall


def simulate_temperature(bench_session, temp, vdd, ends, multiple, guide=None):
    """Discharges of DUT 1 and DUT 2 at each end and of the reference once, at one temperature.

    The reference runs under the longer of the two ends' time-outs, and
    each end then judges it against its own. Returns the point, or None
    when a discharge gives no count.
    """
    point = {"temp": temp, "vdd": vdd, "ends": []}
    for end in ends:
        cycles = {}
        for kind in conversion.DUTS:
            cycles[kind] = bench_session.discharge(kind, temp, vdd, end["shifts"], guide)
            if cycles[kind].count is None:
                log(f"{kind} at {temp:g} degC, Delta-Vth {1e3 * end['delta']:.2f} mV: no count")
                return None
            if guide is None or guide["measured"] != (temp, vdd):
                top = cycles[kind].top
                guide = {"top": top, "vm2": cycles[kind].edges["vcl2"], "measured": (temp, vdd),
                         "capacitance": bench_session.capacitance(temp, vdd, top)}
        point["ends"].append(cycles)
    point["capacitance"] = guide["capacitance"]
    point["top"] = guide["top"]

    # one reference discharge under the longer time-out
    pre_fall = bench_session.pre_fall
    timeouts = [multiple * whole(cycles["dut2"], pre_fall) for cycles in point["ends"]]
    reference = bench_session.discharge("reference", temp, vdd, {}, guide, max(timeouts))
    if reference.count is None:
        log(f"reference at {temp:g} degC: no count and no time-out")
        return None
    point["reference"] = reference
    point["timeouts"] = timeouts
    point["timed_out"] = [reference.timed_out or whole(reference, pre_fall) > timeout for timeout in timeouts]
    return point, guide


# Reading and its noise

def count_variance(cycle, capacitance, clock_hz):
    """Variance of one count, in s^2, from the electrons moved between the two edges.

    The count is the first passage of C_eff (VCL at OUT1 - VCL at OUT2) / q
    electrons at a current that changes little over the window, so its
    relative variance is one over their number. The detectors' stages add
    under 2% of this in the noise study, and are left out.
    """
    window = cycle.edges["vcl1"] - cycle.edges["vcl2"]
    if not (window > 0 and capacitance > 0 and cycle.count > 0):
        raise TrimError(f"{cycle.kind}: a window of {window!r} V on {capacitance!r} F gives no count noise")
    electrons = capacitance * window / noise.CHARGE
    return cycle.count ** 2 / electrons + noise.quantization_variance(clock_hz)


def reading(counts, variances, timed_out, k, reference_ratio):
    """Ratio, its variance and the reference discharges of one reading of K discharges of each DUT."""
    d1, d2, d0 = counts["dut1"], counts["dut2"], counts["reference"]
    kept = None if timed_out else d0
    references = core.reference_discharges(d0, d2, k, reference_ratio, timed_out)
    gradient = noise.ratio_gradient(d1, d2, kept)
    variance = (gradient[0] ** 2 * variances["dut1"] + gradient[1] ** 2 * variances["dut2"]) / k
    if not timed_out:
        variance += gradient[2] ** 2 * variances["reference"] / references
    return {"ratio": core.ratio(d1, d2, kept), "variance": variance, "references": references,
            "timed_out": timed_out}


def end_rows(points, end_index, k, reference_ratio, clock_hz):
    """Reading at each temperature for one end of the interval."""
    rows = []
    for point in points:
        cycles = dict(point["ends"][end_index], reference=point["reference"])
        timed_out = point["timed_out"][end_index]
        counts = {kind: cycle.count for kind, cycle in cycles.items()}
        variances = {kind: count_variance(cycle, point["capacitance"], clock_hz)
                     for kind, cycle in cycles.items() if kind != "reference" or not timed_out}
        variances.setdefault("reference", 0.0)
        found = reading(counts, variances, timed_out, k, reference_ratio)
        found.update(temp=point["temp"], counts=counts, side=point.get("side", False),
                     cycles={kind: cycle.cycle for kind, cycle in cycles.items()})
        rows.append(found)
    return sorted(rows, key=lambda row: row["temp"])


def trimmed_errors(rows, low, high, sigmas=SIGMAS):
    """Residual, trimmed deviation and error of each row after a trim at the low and high temperatures.

    The trim readings carry their own noise, so the trimmed reading at x of
    the span has the variance sigma^2 + (1 - x)^2 sigma_low^2 + x^2 sigma_high^2.
    """
    by_temp = {row["temp"]: row for row in rows}
    if low not in by_temp or high not in by_temp or not high > low:
        raise TrimError(f"no readings at the trim temperatures {low:g} and {high:g} degC")
    slope = (by_temp[high]["ratio"] - by_temp[low]["ratio"]) / (high - low)
    if not slope > 0:
        raise TrimError(f"the ratio does not rise from {low:g} to {high:g} degC (slope {slope!r})")
    sigma_low = math.sqrt(by_temp[low]["variance"]) / slope
    sigma_high = math.sqrt(by_temp[high]["variance"]) / slope
    for row in rows:
        share = (row["temp"] - low) / (high - low)
        row["reading"] = low + (row["ratio"] - by_temp[low]["ratio"]) / slope
        row["residual"] = row["reading"] - row["temp"]
        row["sigma"] = math.sqrt(row["variance"]) / slope
        row["trimmed"] = math.sqrt(row["sigma"] ** 2 + (1 - share) ** 2 * sigma_low ** 2
                                   + share ** 2 * sigma_high ** 2)
        row["error"] = abs(row["residual"]) + sigmas * row["trimmed"]
    return slope


def worst(rows):
    """Row with the largest error, the lower temperature on a tie."""
    return max(rows, key=lambda row: (row["error"], -row["temp"]))


def interpolate(rows, temp, value):
    """A count or cycle at a temperature, log-linear between the nearest rows, extended past the ends."""
    temps = [row["temp"] for row in rows]
    index = next((i for i in range(1, len(temps)) if temp <= temps[i]), len(temps) - 1)
    first, second = rows[index - 1], rows[index]
    a, b = value(first), value(second)
    if not (a > 0 and b > 0):
        raise TrimError(f"cannot interpolate {a!r} and {b!r} to {temp:g} degC")
    share = (temp - first["temp"]) / (second["temp"] - first["temp"])
    return a * (b / a) ** share


def ramp_reading(rows, start, k, reference_ratio, slope, rate=RAMP_RATE):
    """Error in degC of one reading that starts at a temperature while the die warms at rate.

    The discharges follow the interleaved order, each with the count and
    cycle of the temperature that the die has when it starts, and the
    reading is compared with the still reading at the middle of its time.
    """
    ordered = [row for row in rows if not row.get("side")]
    first = min(ordered, key=lambda row: abs(row["temp"] - start))
    references = first["references"]
    timed_out = first["timed_out"]
    kinds = conversion.DUTS if timed_out else noise.KINDS
    finished = {kind: [row for row in ordered if kind in conversion.DUTS or not row["timed_out"]] for kind in kinds}
    if any(len(finished[kind]) < 2 for kind in kinds):
        return None
    sums = {kind: 0.0 for kind in noise.KINDS}
    time = 0.0
    for kind in noise.sequence(k, references):
        temp = start + rate * time
        if kind in kinds:
            sums[kind] += interpolate(finished[kind], temp, lambda row: row["counts"][kind])
        time += interpolate(ordered, temp, lambda row: row["cycles"][kind])
    means = {"dut1": sums["dut1"] / k, "dut2": sums["dut2"] / k,
             "reference": sums["reference"] / references}
    middle = start + rate * time / 2
    still = {kind: interpolate(finished[kind], middle, lambda row: row["counts"][kind]) for kind in kinds}
    moving = core.ratio(means["dut1"], means["dut2"], None if timed_out else means["reference"])
    resting = core.ratio(still["dut1"], still["dut2"], None if timed_out else still["reference"])
    return {"start": start, "time": time, "middle": middle, "error": (moving - resting) / slope}


# Bench

def firing_brackets(points, ends):
    """For each end, the nearest pair of temperatures whose time-out states differ, or None."""
    brackets = []
    for index in range(len(ends)):
        ordered = sorted(points, key=lambda point: point["temp"])
        pair = None
        for low, high in zip(ordered, ordered[1:]):
            if low["timed_out"][index] != high["timed_out"][index]:
                pair = (low["temp"], high["temp"])
        brackets.append(pair)
    return brackets


def run(args):
    """Simulate the discharges and return the rows of each end, or None when one gives no count."""
    design = designlib.load(args.design)
    setup = design["conversion"]
    netlist_path = Path(core.setting(args.netlist, "SIGNOFF_NETLIST", "netlist"))
    if not netlist_path.is_file():
        raise TrimError(f"netlist {netlist_path} does not exist")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if header and not Path(header).is_file():
        raise TrimError(f"header {header} does not exist")
    corner = core.setting(args.corner, "SIGNOFF_CORNER", "corner")
    vdd = float(core.setting(args.vdd, "SIGNOFF_VDD", "vdd"))
    try:
        temps = sorted(float(word) for word in args.temps.split(","))
    except ValueError:
        raise TrimError(f"the temperatures {args.temps!r} are not numbers") from None
    if len(temps) < 3 or len(set(temps)) != len(temps):
        raise TrimError(f"the bench needs three or more distinct temperatures, not {args.temps!r}")
    folder = os.environ.get("SIGNOFF_DIR") if args.dir is None else args.dir
    runs = Path(folder) if folder else bench.RUNS / f"trim_{corner}_{vdd:g}v"

    # shifts at both ends of the interval, at the netlist's DUT geometry
    devices, _ = core.kit_devices(netlist_path.read_text(), CELL)
    shape = design["design"]
    dut = conversion.sensing_device(devices, core.asserted_selects(0, shape["arity"], shape["levels"]))
    record = core.rank_record(args.ranks, dut)
    ends = pair_ends(record)
    log(f"{corner}, {vdd:g} V: DUT {record['w']:g}/{record['l']:g} um, ranks ({record['m']}, {record['n']}), "
        f"sigma(Vth) {1e3 * record['sigma']:.3f} mV from the Pelgrom fit")
    for end in ends:
        log(f"Delta-Vth at {end['probability']:g}: {1e3 * end['delta']:.3f} mV, DUT 1 "
            f"{1e3 * end['shifts']['dut1']:+.3f} mV, DUT 2 {1e3 * end['shifts']['dut2']:+.3f} mV")
    log(f"K = {setup['k']}, M = {setup['timeout_multiple']}, reference ratio {setup['reference_ratio']}, "
        f"temperatures {', '.join(f'{temp:g}' for temp in temps)} degC")

    # simulate each temperature, hottest first
    bench_session = conversion.CoreSession(design, netlist_path, header, corner, vdd, runs, "session")
    points, guide = [], None
    try:
        for temp in sorted(temps, reverse=True):
            found = simulate_temperature(bench_session, temp, vdd, ends, setup["timeout_multiple"], guide)
            if found is None:
                return None, ends, record
            point, guide = found
            points.append(point)
            states = ", ".join("timed out" if state else "finished" for state in point["timed_out"])
            log(f"{temp:g} degC: reference {states} at the two ends")

        # close in on each change of the time-out state
        for _ in range(FIRING_ROUNDS):
            brackets = [pair for pair in firing_brackets(points, ends)
                        if pair is not None and pair[1] - pair[0] > FIRING_BRACKET]
            if not brackets:
                break
            low, high = max(brackets, key=lambda pair: pair[1] - pair[0])
            temp = (low + high) / 2
            log(f"the time-out changes state between {low:g} and {high:g} degC, adding {temp:g} degC")
            found = simulate_temperature(bench_session, temp, vdd, ends, setup["timeout_multiple"], guide)
            if found is None:
                return None, ends, record
            point, guide = found
            point["side"] = True
            points.append(point)
    finally:
        bench_session.close()
    return points, ends, record


def evaluate(points, ends, setup, clock_hz, low, high):
    """Rows, slope, worst row and ramp readings of each end."""
    found = []
    for index, end in enumerate(ends):
        rows = end_rows(points, index, setup["k"], setup["reference_ratio"], clock_hz)
        slope = trimmed_errors(rows, low, high)
        ramps = [ramp_reading(rows, row["temp"], setup["k"], setup["reference_ratio"], slope)
                 for row in rows if not row["side"] and row["temp"] < high]
        ramps = [ramp for ramp in ramps if ramp is not None]
        found.append({"end": end, "rows": rows, "slope": slope, "worst": worst(rows), "ramps": ramps})
    return found


def report(found):
    for entry in found:
        end = entry["end"]
        log(f"Delta-Vth {1e3 * end['delta']:.2f} mV: slope {entry['slope']:.5g} per degC")
        for row in entry["rows"]:
            state = "timed out" if row["timed_out"] else f"{row['references']} reference discharges"
            log(f"  {row['temp']:g} degC: r {row['ratio']:.6g}, {state}, residual {row['residual']:+.3f} degC, "
                f"one reading {row['sigma']:.3f} degC rms, trimmed {row['trimmed']:.3f} degC rms, "
                f"error {row['error']:.3f} degC")
        for ramp in entry["ramps"]:
            log(f"  reading from {ramp['start']:g} degC under {60 * RAMP_RATE:g} degC per minute: "
                f"{ramp['time']:.4g} s, {ramp['error']:+.3f} degC against the still reading at "
                f"{ramp['middle']:.2f} degC")
    top = max((entry["worst"] for entry in found), key=lambda row: row["error"])
    log(f"worst error {top['error']:.4g} degC at {top['temp']:g} degC")
    return top["error"]


def parser():
    words = argparse.ArgumentParser(
        prog="python -m bowtreesizer.trim",
        description="Error of the trimmed reading at each end of the interval of Delta-Vth, with its "
                    "noise. Under signoff, the netlist, header, corner, supply and run folder come from "
                    "its SIGNOFF_ variables, and the bench sets its own temperatures.")
    words.add_argument("--netlist", help="netlist that defines the core (SIGNOFF_NETLIST)")
    words.add_argument("--header", help="models and options to include (SIGNOFF_HEADER)")
    words.add_argument("--corner", help="process corner (SIGNOFF_CORNER)")
    words.add_argument("--vdd", help="supply in V (SIGNOFF_VDD)")
    words.add_argument("--dir", help="run folder (SIGNOFF_DIR, else build/bench_runs)")
    words.add_argument("--temps", default=",".join(f"{temp:g}" for temp in TEMPS),
                       help="temperatures in degC, the trim at the lowest and the highest")
    words.add_argument("--design", default="designs/tsense256.toml")
    words.add_argument("--ranks", default="data/ranks/tsense256.json")
    return words


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        points, ends, _ = run(args)
        if points is None:
            log("a discharge gave no count, so the error is out of range")
            error = OUT_OF_RANGE
        else:
            design = designlib.load(args.design)
            temps = sorted(point["temp"] for point in points if not point.get("side"))
            found = evaluate(points, ends, design["conversion"], design["conversion"]["clock_hz"],
                             temps[0], temps[-1])
            error = report(found)
        print(f"error_c = {error:.6g}", flush=True)
    except (TrimError, conversion.ConversionError, core.CoreError, bench.BenchError, designlib.DesignError,
            rankslib.RankStudyError, order.RankError, kitlib.KitError, noise.NoiseError) as error:
        text = str(error)
        if len(text) > conversion.MESSAGE:
            text = text[:conversion.MESSAGE] + " ..."
        print(f"trim: error: {text}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
