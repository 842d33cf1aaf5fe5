# Least conversion time at ss, 0 degC and 1.4 V

import argparse
import math
import sys
from pathlib import Path

from bowtreesizer import conversion
from bowtreesizer import design as designlib

RUNS = Path("build") / "conversion_bound"

# Precharged VCL at ss, 0 degC and 1.4 V, from the conversion bench
START = 0.757

# Threshold sigmas of X1 and X2 in V, from the detector mismatch bench
# (200 samples at tt_mm, seed 6101)
SIGMA_X1 = 0.0262
SIGMA_X2 = 0.0188

# Sigmas of the window that keep VM1 above VM2
WINDOW_SIGMAS = 6


def show(name, bound, kinds):
    """Print the time and the largest-current floor of each kind, and their sum."""
    for kind in kinds:
        currents = bound["currents"][kind]
        print(f"bound: {name}: {kind}: {currents[0] * 1e15:.4g} fA at the bottom, "
              f"{currents[-1] * 1e15:.4g} fA at the top, {bound['times'][kind]:.4g} s "
              f"(floor at the largest current {bound['floors'][kind]:.4g} s)", flush=True)
    total = sum(bound["times"][kind] for kind in kinds)
    print(f"bound: {name}: {total:.4g} s without averaging", flush=True)
    return total


def main(argv):
    words = argparse.ArgumentParser(prog="scripts/conversion_bound.py",
                                    description="Least conversion time with the path's diffusions alone.")
    words.add_argument("design", nargs="?", default="designs/tsense256.toml")
    words.add_argument("--sigma-x1", type=float, default=SIGMA_X1)
    words.add_argument("--sigma-x2", type=float, default=SIGMA_X2)
    args = words.parse_args(argv[1:])
    design = designlib.load(args.design)
    vm2 = design["window"]["vm2"]
    ranks = "data/ranks/tsense256.json"
    k = design["conversion"]["k"]

    # bound the whole reading from the precharged level
    print(f"bound: ss, 0 degC, VCL precharged to {START} V, VM2 {vm2} V", flush=True)
    bound = conversion.time_bound(design, ranks, "ss", 0.0, vm2, START, runs=RUNS / "swing")
    print(f"bound: path diffusions take {bound['charge'] * 1e15:.4g} fC, "
          f"{bound['capacitance'] * 1e15:.4g} fF over the swing", flush=True)
    total = show("reading", bound, ("dut1", "dut2", "reference"))
    print(f"bound: reading with K = {k}: {k * total:.4g} s, against 0.1 s", flush=True)
    show("DUT 2 alone", bound, ("dut2",))

    # compare DUT 2 with the hand figure of an exponential current
    currents = bound["currents"]["dut2"]
    hand = conversion.exponential_time(bound["capacitance"], vm2, START, currents[0], currents[-1])
    print(f"bound: hand figure for DUT 2, C {bound['capacitance'] * 1e15:.4g} fF and I exponential "
          f"between its ends: {hand:.4g} s against {bound['times']['dut2']:.4g} s", flush=True)

    # bound DUT 2 over the narrowest window
    window = WINDOW_SIGMAS * math.hypot(args.sigma_x1, args.sigma_x2)
    print(f"bound: narrowest window {WINDOW_SIGMAS} x {1e3 * math.hypot(args.sigma_x1, args.sigma_x2):.3g} mV "
          f"= {1e3 * window:.4g} mV above VM2", flush=True)
    narrow = conversion.time_bound(design, ranks, "ss", 0.0, vm2, vm2 + window, runs=RUNS / "window")
    show("narrowest window, DUT 2 alone", narrow, ("dut2",))
    show("narrowest window, reading", narrow, ("dut1", "dut2", "reference"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
