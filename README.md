# bowtreesizer

bowtreesizer sizes leakage-based, reference-free temperature sensors on the SKY130 1.8 V devices, and proves itself on the core that it sizes and lays out. That core is tsense256. It has 256 zero-VGS DUT nfets behind a 4-ary, four-level tree switch. The selected DUT discharges a precharged node VCL, two threshold detectors time the fall, and the ratio of the discharge times of a chosen rank pair is PTAT.

## Commands

| What | Command |
|---|---|---|---|---|---|
| Main job on the default design (netlists and layouts of designs/tsense256.toml into build/) | `make` |
| Tests (pytest, then the whole sign-off run) | `make test` |

Both commands set themselves up. On a fresh clone they create a virtual environment in `.venv` and install the package with its pinned versions, and they reinstall it whenever pyproject.toml is newer than the last install. You need python3 with the venv module, make, and the tools below. `.ci/run` installs the system packages, runs `make` in a fresh clone and checks what it wrote, and then runs `make` and `make test` here and prints signoff/pending.

## Tools it needs

| Tool | Use |
|---|---|---|---|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice | every simulation, with gmin at 1e-18 S and drawn diffusion areas |
| Magic | the layouts, drawn with the kit's device generators |
| Netgen, KLayout | run by `signoff` for LVS and DRC |
| sky130A under `$PDK_ROOT` | models (libs.tech/combined/sky130.lib.spice) and Magic technology |

## Python packages

The package pins Jinja2 3.1.6, NumPy 2.4.6, SciPy 1.17.1, spicelib 1.6.4, Matplotlib 3.10.8 and pytest 9.2.0. SciPy 1.18 and Matplotlib 3.11 need Python 3.12, and the machine's python3 is 3.11, so the pins are the newest releases that install on it.

## Layout of the repository

| Folder | Contents |
|---|---|---|---|---|---|
| bowtreesizer/ | the package, its Jinja2 templates and its ngspice bench decks |
| designs/ | tsense256.toml, the design file |
| signoff/ | tsense256.toml, the locked limits and the pending list |
| tests/ | pytest tests |
| doc/ | the user guide, the characterisation and rank pair reports, and the project's design review table |
| data/ | results of `bowtreesizer characterise` and `bowtreesizer ranks`, each headed by the command that made it |
| scripts/ | the batch benchmark and the plot scripts of the reports |

## Characterisation

`bowtreesizer characterise designs/tsense256.toml --workers 8` runs the Monte Carlo characterisation of nfet_01v8 and nfet_01v8_lvt at tt_mm and writes data/characterisation/. Its grid, temperatures and seeds are in the `[characterise]` table of the design file, and doc/characterisation.rst gives the results and the figures. The full grid of 24,000 samples at six temperatures took 2 min 13 s on 8 workers here.

Many instances share one deck, because the kit draws mismatch per instance, so the model library is parsed once per batch of samples. `.venv/bin/python scripts/benchmark_batch.py` timed 200 samples of nfet_01v8_lvt 0.42/0.15 um on one worker. One ngspice process per sample took 770.7 s, and one batch of the same 200 samples took 6.5 s, a ratio of 118.9.

## Rank pair

`bowtreesizer ranks` reads data/characterisation/ and writes data/ranks/tsense256.json with the ranks m and n, the one-sided 95% bounds of Delta-Vth at N = 256, the trimmed residual at tt, ss and ff with and without compensation, and the selection count. doc/ranks.rst gives the method and the results.

## Off-branch leakage bench

signoff runs the `leakage` bench of signoff/tsense256.toml as `.venv/bin/python -m bowtreesizer.leakage` at ff, 100 degC and 1.95 V. Until the core layout exists, it runs on the schematic. The bench finds the path of DUT 0 and the open tree switches on it in the netlist that signoff passes, shifts the DUT by delvto to the weak end of rank n's 95% interval, and holds VCL at VM1 and then at VM2 of the design file. It adds the magnitudes of the channel and junction currents that the open switches draw from or feed into the path, and prints the worse share of the rank-n DUT current as `off_branch_pct`. You can run it outside signoff with `--netlist`, `--corner`, `--temp` and `--vdd`.

The table comes from `signoff run signoff/tsense256.toml`.

| VCL | Charging | Discharging | DUT at rank n | Share |
|---|---|---|---|---|---|---|---|---|
| VM1, 0.6 V | 1.4e-5 pA | 5.51 pA | 43.8 pA | 12.6% |
| VM2, 0.3 V | 0.064 pA | 5.51 pA | 34.0 pA | 16.4% |

The row's limit is 5%, so it stays on signoff/pending. The bench adds 4 to 6 s to `signoff run signoff/tsense256.toml`, and tests/test_leakage.py takes about 25 s.

## Conversion bench

signoff runs the `conversion` bench of signoff/tsense256.toml as `.venv/bin/python -m bowtreesizer.conversion` for the energy row at tt, ss and ff (1.8 V, 27 degC) and for the conversion-time row at ss (1.4 V, 0 degC). It simulates one precharge and discharge of DUT 1 (DUT 0, shifted to rank m's expected threshold), DUT 2 (DUT 255, rank n) and the reference (SEL1_4 with SEL2_0, SEL3_0 and SEL4_0) through the whole core, with a minimum inverter and 10 fF on OUT1 and 12 fF on OUT2, and one change of selection in a short deck of its own. A reading is K cycles of each DUT and one or K cycles of the reference, computed from the single simulated cycle of each kind times its count. It takes one reference cycle when the reference's count is at least T times DUT 2's or the reference times out, as the chip will from its own counts, and K otherwise. The reference stops at M times DUT 2's whole cycle, both counted from the release of PRE, whether or not its OUT1 has risen. K, M, T and the precharge pulse come from the `[conversion]` table of the design file. It prints `energy_nj` and `time_ms`, and prints both as 1e9 when a discharge gives no count, for example when OUT2 rises before OUT1. When both outputs rise on one time point, which ngspice's Newton step across X1's snap can produce, the bench repeats that run with ten times the points and then with tighter tolerances, and logs each repeat. The same step can also leave X2 half set while VCL still lies far above its threshold, and OUT2 then rises in order while X2 draws tens of nanoamperes. The bench therefore reads X2's STAGE and Y over the first half of each finished count and repeats the run in the same way when STAGE rises above 0.1 VDD or Y falls below 0.9 VDD. `--max-step` caps the time step for a long discharge at ss, 0 degC and 1.4 V. You can run it outside signoff with `--netlist`, `--corner`, `--temp` and `--vdd`. doc/sizing.rst gives its figures.

When DUT 1 or DUT 2 gives no count, the bench leaves the reference out and prints 1e9 at once, because the reading is out of range whatever the reference does.

The planted fault tests/faults/x_thresholds_swapped.patch exchanges the detector tables, and signoff checks that the energy row then fails.

## Trim and supply benches

signoff runs the `trim` bench as `.venv/bin/python -m bowtreesizer.trim` at tt, ss and ff and 1.8 V. It reads the DUT's W and L from the netlist, takes sigma(Vth) there from the Pelgrom fit, and turns ranks m and n into Vth shifts of DUT 0 and DUT 255 at each end of the 95% interval of Delta-Vth, keeping the pair's expected centre. In one ngspice session (bowtreesizer/session.py), which loads the core once in ngspice's pipe mode because parsing the kit's subcircuits for the whole core takes about 30 s and one discharge a few seconds, it simulates both DUTs at both ends and the reference once at 0, 25, 50, 75 and 100 degC, with the reference judged against each end's own time-out. Where the time-out changes state between two temperatures, it adds midpoints until the two nearest lie within 6.25 degC. It forms r with `core.ratio`, trims at 0 and 100 degC, adds three times the deviation of the trimmed reading, whose trim readings carry their own noise, and prints the worst as `error_c`. It logs one reading from each temperature under a ramp of 1 degC per minute. The `trim_wide` bench runs the same command with `--temps=-40,0,40,80,125` for the stretch row. The `supply` bench, `.venv/bin/python -m bowtreesizer.supply`, trims the expected pair at 1.8 V and prints as `line_sensitivity_c_per_v` the spread of the trimmed reading at 27 degC over 1.4, 1.6, 1.8 and 1.95 V divided by 0.55 V. Both print 1e9 when a discharge gives no count. doc/sizing.rst gives their figures.

The planted fault tests/faults/dut_length.patch lengthens the DUT in the design file to 0.18 um, the longest DUT that the leaf quad's layout draws clean.

## Well follower

`.venv/bin/python -m pytest -s tests/test_follower.py` runs the bench of the well follower, the cell tsense_follower, on one selected path whose switches sit in an isolated p-well. It holds VCL at VM1 and VM2 at tt, ss and ff and 27 and 100 degC and reads the well's offset, J / I and the supply, starts a free VCL from 0 V and from VDD, runs one precharge and discharge at DUT 1's slope for the lag and the input capacitance, runs 30 seeded tt_mm samples in three decks of ten for the offset's sigma, and reads the off-branch share with the well at three sigma of the offset. The well's junctions are the kit's resistor-free pw2dn diode and its ps2dn diode, read from the kit's ngspice parasitics. It takes about 4 minutes. `well = true` in the `[tree]` table of a copy of the design file builds the core with the tree in the well, the follower and the join of the well to VCL during PRE. tests/test_well_core.py runs the leakage bench and DUT 1 and DUT 2 of the conversion bench on it in about 4 minutes. `.venv/bin/python -m pytest -s tests/test_follower_loop.py` runs the follower's AC loop gain at the same six points in about 30 s. `.venv/bin/python -m bowtreesizer.follower mismatch --corner ff_mm --temp 100 --samples 200 --seed 4242 --out FILE` writes a record of the offset's spread and the off-branch share at three sigma, in about 3 minutes on three ngspice processes, and data/follower/ keeps the runs at ff_mm and tt_mm. `.venv/bin/python scripts/follower_variants.py bench|loop|core|reading` runs the follower bench, the loop gain, DUT 1 and DUT 2 of the well core or a whole reading on the well core on a resized follower (`--size`, `--model`, `--pull-ups`, `--compensation`), and `reading --timeout-multiple` sets M below the design file's floor for that study alone. The chosen design keeps the passive tree, and doc/sizing.rst says why.

## Noise study

`.venv/bin/python -m bowtreesizer.noise` simulates the whole core at tt, ss and ff and 0, 25, 50, 75 and 100 degC at 1.8 V, propagates the shot noise of the discharges, the detectors' starved stages and the counter's quantization through r, and chooses K, the reference time-out multiple M, the reference ratio T and the load capacitance C_L. It writes data/noise/tsense256.json, and with `--write` it writes its choice into the `[conversion]` table of the design file. `--points data/noise/tsense256.json` makes the choice again from the kept points without simulating. The simulation takes about 8 minutes on 4 workers and the choice about 6 s. doc/sizing.rst gives the method, the choice (K = 16, M = 480, T = 16, no C_L) and the resolution at each corner and temperature, with the points where the trimmed reading's noise alone exceeds the error row.

## Energy budget

`.venv/bin/python -m bowtreesizer.budget` splits the energy of one reading at tt, ss and ff (1.8 V, 27 degC) by source. It flattens the core into a deck in which each group of devices (keepers, X1, X2, precharge device, reference device) and the receiving inverters draw from VDD through a sense source of their own, and the 256 unselected DUTs return to VSS through another. It takes their mean currents while VCL waits with the reference selected, and the charge of the precharge. It then runs the conversion bench at each corner and splits the reading into the static current of each source over the reading's time, the precharge and selection charge of each discharge, and the rest of each cycle, which is its edges, its crowbar and the settling of the detectors after PRE. It checks the unselected DUTs against as many single DUTs with their drains at the held leaf level, within 5%. It writes data/budget/tsense256.json and takes about 10 minutes on 3 workers. doc/sizing.rst gives the table.

## Least conversion time

`.venv/bin/python scripts/conversion_bound.py` bounds the conversion time at ss, 0 degC and 1.4 V with the path's own diffusions alone. It integrates C dV / I over the swing from the precharged level to VM2, with each current taken at 17 levels, and prints the floor that the largest current over the swing gives beside it. It also bounds DUT 2 alone over the narrowest window that the detectors' threshold mismatch allows. doc/sizing.rst gives its figures. It takes about 30 s.

## CI time

The table gives the time of each stage of `.ci/run` on a clean clone with an empty HOME and a copy of the shared folder beside it. The first two columns are runs on 8 cores, of commit 4499be5 and of commit 0c1ca3f, where the conversion bench leaves the reference out of a reading that a DUT already put out of range. The third is the run of commit d834da0 pinned to two cores with `taskset -c 0,1`, while other runs used the remaining six. The fourth is the run of commit a24c46e on 8 cores, which adds the noise study's tests (28.5 s alone) and the crossing case of the conversion bench (145 s alone). The fifth and sixth are runs of commit fe4bab6, which adds the reference rule, the time-out from PRE and the energy budget, started together and pinned with `taskset` to two cores (0 and 1) and to the other six. Its new tests add about 75 s for the charged reference of tests/test_conversion.py and 52 s for the static currents of tests/test_budget.py, each timed alone on the working tree afterwards. Both runs failed only because the planted fault x_thresholds_swapped was now caught and its pending row had nothing under it, and the next commit removed the row. signoff runs its groups side by side, so only its whole time is shown for the last four. The CI limit is 60 minutes. The last two columns are runs of commit 98ff621, which adds the trim, trim_wide and supply benches, the dut_length fault and the session of the core, started together and pinned with `taskset` to two cores (0 and 1) and to the other six. The six-core run passed in 47 min 30 s, with signoff's groups taking 1186 s for the spec benches, 727 s for the faults and 514 s for DRC, side by side. The two-core run passed pytest in 924 s and ended with rc 0 after 6057 s, so the benches of this change break the 60-minute limit on two cores. The next commit returned the conversion bench to one deck per run, so that its reference at ss, 0 degC and 1.4 V gives a count again, which adds a few minutes on each core count. The trim bench and its fault each take three sessions of 4 to 14 minutes on one core, and sharing the simulated discharges between the trim, trim_wide and supply benches and the fault is the first lever to bring it back. The last two columns are runs of the well follower's commits, 614c758 pinned to two cores (0 and 1) and 673635f, which adds only the port table of doc/index.rst, pinned to the other six and started 33 minutes later. Both passed with rc 0. The follower's tests add about 8 minutes to pytest and those of the core with the well about 4 minutes, timed alone on the working tree. The two-core run took 85 min 45 s, so the 60-minute limit on two cores is still broken.

The last two columns are runs of commit 996690f, which adds the follower's loop bench, its mismatch records and the follower variants, and runs the follower test's 30 samples in decks of ten, started together and pinned to two cores (0 and 1) and to the other six. Both passed with rc 0, pytest with 726 passed and 12 listed misses. The six-core run took 56 min 23 s and the two-core run 98 min 34 s, so the 60-minute limit on two cores is still broken.

| Stage | 4499be5, 8 cores (s) | 0c1ca3f, 8 cores (s) | d834da0, 2 cores (s) | a24c46e, 8 cores (s) | fe4bab6, 2 cores (s) | fe4bab6, 6 cores (s) | 98ff621, 2 cores (s) | 98ff621, 6 cores (s) | 614c758, 2 cores (s) | 673635f, 6 cores (s) | 996690f, 2 cores (s) | 996690f, 6 cores (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| make in a fresh clone, with the install | 24 | 26 | 24 | 35 | 32 | 32 |  |  |  |  ||  |
| make in the checkout | 24 | 24 | 25 | 33 | 28 | 32 |  |  |  |  ||  |
| pytest | 321 (339 passed, 3 listed misses) | 373 (358 passed, 3 listed misses) | 643 (400 passed, 3 listed misses) | 704 (452 passed, 3 listed misses) | 808 (536 passed, 3 listed misses) | 884 (536 passed, 3 listed misses) | 924 (604 passed, 6 listed misses) | 867 (604 passed, 6 listed misses) | 1233 (641 passed, 5 listed misses) | 1486 (642 passed, 5 listed misses) | 1534 (726 passed, 12 listed misses) | 1497 (726 passed, 12 listed misses) |
| signoff drc, lvs, pex and lef | 9 | 10 | | | | |  |  | 438 | 409 | 614 | 406 |
| signoff spec benches | 161 | 146 | | | | |  |  | 2088 | 1111 | 2609 | 1160 |
| signoff faults | 326 | 193 | | | | |  |  | 1759 | 646 | 1686 | 640 |
| whole signoff run | | | 1019 | 588 | 1461 | 618 |  |  |  |  ||  |
| whole run | 867 | 773 | 1722 | 1372 | 2340 | 1578 | 6057 | 2850 | 5145 | 3318 | 5914 | 3383 |
