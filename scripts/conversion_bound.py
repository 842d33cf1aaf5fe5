# Least conversion time at ss, 0 degC and 1.4 V

import sys
from pathlib import Path

from bowtreesizer import conversion
from bowtreesizer import design as designlib

RUNS = Path("build") / "conversion_bound"

# Precharged VCL at ss, 0 degC and 1.4 V, from the conversion bench
START = 0.757


def main(argv):
    design = designlib.load(argv[1] if len(argv) > 1 else "designs/tsense256.toml")
    print(f"bound: ss, 0 degC, VCL precharged to {START} V, VM2 {design['window']['vm2']} V", flush=True)
    bound = conversion.time_bound(design, "data/ranks/tsense256.json", "ss", 0.0, START, runs=RUNS)
    print(f"bound: path diffusions take {bound['charge'] * 1e15:.4g} fC, "
          f"{bound['capacitance'] * 1e15:.4g} fF over the swing", flush=True)
    for name, current, time in zip(("DUT 1", "DUT 2", "reference"),
                                   bound["currents"] + [bound["leakage"]], bound["times"]):
        print(f"bound: {name}: {current * 1e15:.4g} fA, {time:.4g} s", flush=True)
    k = design["conversion"]["k"]
    print(f"bound: one reading without averaging {bound['time']:.4g} s, with K = {k} "
          f"{k * bound['time']:.4g} s, against 0.1 s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
