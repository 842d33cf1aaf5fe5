# Batch Monte Carlo benchmark

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from bowtreesizer import characterise
from bowtreesizer import design as designlib


def sigma_at(results, section, temp):
    index = section["temperatures"].index(temp)
    vth = np.concatenate([result["vth"][index] for result in results.values()])
    return vth.size, float(np.std(vth, ddof=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one ngspice process per sample against "
                                                 "one-parse batches, both on one worker.")
    parser.add_argument("design", nargs="?", default="designs/tsense256.toml")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--seed", type=int, default=700001)
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if args.samples < 200:
        parser.error("the benchmark needs 200 samples or more")

    design = designlib.load(args.design)
    section = design["characterise"]
    kit = design["design"]["kit"]
    dut = design["device"]["dut"]
    folder = Path(args.build) / "characterise" / "benchmark"
    print(f"benchmark: {args.samples} samples of {characterise.short(dut['model'])} "
          f"{dut['w']:g}/{dut['l']:g} um at {len(section['temperatures'])} temperatures, "
          f"one worker", flush=True)

    # draw one sample per ngspice process
    single = [characterise.Batch(f"single_s{args.seed + index}", dut["model"], dut["w"], dut["l"],
                                 1, args.seed + index, "benchmark", False)
              for index in range(args.samples)]
    start = time.monotonic()
    single_results = simulate_on_one_worker(single, section, kit, folder / "single")
    single_seconds = time.monotonic() - start

    # draw the same count in one-parse batches
    seed = args.seed + args.samples
    batches = [characterise.Batch(f"batch_s{seed + index}", dut["model"], dut["w"], dut["l"],
                                  count, seed + index, "benchmark", False)
               for index, count in enumerate(characterise.split(args.samples, section["batch_size"]))]
    start = time.monotonic()
    batch_results = simulate_on_one_worker(batches, section, kit, folder / "batch")
    batch_seconds = time.monotonic() - start

    # compare the times and the drawn spread
    temp = section["fit_temperature"]
    for name, results, seconds, decks in (("one process per sample", single_results,
                                           single_seconds, len(single)),
                                          ("one-parse batches", batch_results, batch_seconds,
                                           len(batches))):
        count, sigma = sigma_at(results, section, temp)
        print(f"benchmark: {name}: {decks} ngspice runs, {count} samples in {seconds:.1f} s "
              f"({1e3 * seconds / count:.1f} ms per sample), sigma(Vth) at {temp:g} degC "
              f"{1e3 * sigma:.2f} mV", flush=True)
    print(f"benchmark: ratio {single_seconds / batch_seconds:.1f}", flush=True)
    return 0


def simulate_on_one_worker(batches, section, kit, folder):
    """Run the batches on one worker, printing every twentieth deck."""
    def progress(message, flush=True):
        done = message.split()[1].split("/")[0] if message.startswith("characterise: ") else ""
        if done.isdigit() and (int(done) % 20 == 0 or int(done) == len(batches)):
            print(message, flush=flush)

    return characterise.simulate(batches, section, kit, folder, workers=1, progress=progress)


if __name__ == "__main__":
    sys.exit(main())
