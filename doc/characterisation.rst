Characterisation of the 1.8 V nfets
===================================

tsense256 reads temperature from the ratio of the zero-VGS currents of two DUTs of nfet_01v8_lvt, so the spread of their thresholds is the resource that the design spends. This report gives the threshold mismatch, the zero-VGS current and the drain junction leakage of nfet_01v8_lvt and nfet_01v8 at the tt_mm section of the sky130A models, measured by ``bowtreesizer characterise``. The rank-pair and sizing steps read these results from data/characterisation/.

The testbench
-------------

Each ngspice deck holds one device and one geometry. Up to 1000 instances of the kit subcircuit share the deck, and tt_mm draws the threshold mismatch of each instance separately, so sky130.lib.spice is parsed once for a whole batch of samples. Every instance has its own 0 V sense source between the shared drain and its drain, its gate on a shared gate source, and its source and bulk on VSS. Every instance carries the drawn diffusions of a contacted device, which are 0.29 um long on both sides (ad = as = 0.29 W um2, pd = ps = 2 (W + 0.29) um). The seed of the deck is set with ``.options seed``, and each deck of a run has a seed of its own.

The control section visits the six temperatures with ``option temp`` on the same drawn instances. At each temperature it runs two analyses.

=================== ================================================================= ===========
Quantity            Bias and criterion                                                Read from
=================== ================================================================= ===========
threshold Vth       gate swept from 0 to 1.4 V in 10 mV steps at VDS = 0.05 V, Vth is the sense source
                    gate voltage at which the drain current reaches 100 nA x W/L,
                    interpolated linearly in log(current)
zero-VGS current    op at VGS = VBS = 0 and VDS = 0.3 V                               BSIM4 probes
channel part        the same operating point                                          ``[id]``
junction part       the same operating point                                          ``-[ibd]``
=================== ================================================================= ===========

The zero-VGS drain-terminal current is the sum ``[id] + [isub] + [igidl] - [ibd] - [igd] - [igcd]`` of the probes of each instance. The run compares it with the current in the instance's sense source and fails if they differ by more than 3% plus 5e-17 A. The sense source cannot resolve less, because its current is the drop across the drain series resistance, and one unit in the last place of the 0.3 V drain voltage across that resistance is already 2.5e-19 A at W = 0.42 um and 6e-18 A at W = 6.72 um. In the run below the two agree within 1.6e-17 A everywhere. ``[id]`` is the channel part alone, not the terminal current, and the junction part is the difference.

Every deck sets gmin to 1e-24 S. At -40 degC the drain junction of a minimum device leaks 1.6e-20 A, and the project's usual 1e-18 S would add 3e-19 A at 0.3 V and hide it. The decks also set ``num_threads=1``, and ngspice runs with ``-n`` so that no .spiceinit changes how the deck is read.

Nine junction-only instances of each device (W = 0.42 um, AD of 0.1, 1 and 8 um2 against PD of 1.5, 5 and 20 um) sit in the first deck of that device. Their ``[ibd]`` at VDS = 0.3 V gives the junction leakage per area J_A and per perimeter J_P, fitted as I_j = J_A AD + J_P PD + I_E at each temperature. PD includes the gate edge, because the models use permod = 1, and the models give the gate edge no leakage (jswgs is not set). The fit therefore carries I_E = -J_P W_edge, and W_edge comes out as the junction width of each model, 0.42 um for nfet_01v8 and 0.368 um for nfet_01v8_lvt.

Running it
----------

The grid, the temperatures, the bias, the sample counts, the seeds and the held-out geometries are in the ``[characterise]`` table of designs/tsense256.toml, and design.py checks them against the kit's model bins. ``[characterise.quick]`` is the reduced grid that pytest runs.

================================================================= =======================================================
Command                                                           Result
================================================================= =======================================================
``bowtreesizer characterise designs/tsense256.toml --workers 8``  the full grid into data/characterisation/
``bowtreesizer characterise --quick``                             the reduced grid into build/characterise/quick_results/
``.venv/bin/python scripts/plot_characterisation.py``             the figures of this report into doc/characterisation/
``.venv/bin/python scripts/benchmark_batch.py``                   the batch benchmark, about 15 minutes on one core
================================================================= =======================================================

Without ``--workers`` the command starts one ngspice process per core. spicelib launches each process in batch mode in its own folder under build/characterise/, with OMP_NUM_THREADS=1. A failed, missing, cut or garbled ngspice output stops the run, no deck is retried, and a time-out of one hour per deck serves only as a guard against a hang. The results are written into a staging folder beside the output folder and moved into place only when every deck has been read, so a failed run leaves the old results untouched.

===================================== ==================================================================
File in data/characterisation/        Contents
===================================== ==================================================================
distributions_nfet_01v8.csv           per geometry and temperature the sample count, the seeds, the mean
distributions_nfet_01v8_lvt.csv       and sigma of Vth, the 5%, 50% and 95% points of the terminal,
                                      channel and junction currents, the Vth change per decade of
                                      channel current, and the largest sense-source deviation
junction.csv                          J_A, J_P and the gate-edge term per device and temperature
fit.json                              the fits, the kit comparison, the held-out check and every deck
                                      with its seed
===================================== ==================================================================

Each file begins with the command and the seeds that made it. The results below come from ``bowtreesizer characterise designs/tsense256.toml --out data/characterisation --workers 8``, which ran 54 decks and 24,000 samples at six temperatures in 2 min 13 s of wall time on 8 workers (13.6 min of CPU time). An earlier run of the same command on 3 workers took 4 min 57 s and wrote the same numbers. Each figure names that run in its lower left corner.

The grid
--------

================== ======================================================
Setting            Value
================== ======================================================
devices            nfet_01v8, nfet_01v8_lvt
widths             0.42, 0.84, 1.68, 3.36, 6.72 um
lengths            0.15, 0.3, 0.6, 1.2, 2.4 um
temperatures       -40, 0, 27, 50, 100, 125 degC
corner             tt_mm of libs.tech/combined/sky130.lib.spice
fit samples        400 per geometry, seeds 1001 to 1050
held out           0.6/0.2 um and 2/1 um, 1000 samples each, seeds 900001 to 900004
================== ======================================================

Threshold mismatch
------------------

The kit draws the threshold shift of nfet_01v8_lvt as 5.456 mV um / sqrt(W L), so its shape factor g is 1. The kit draws the shift of nfet_01v8 as 3.356 mV um / sqrt(W L) inside swx_vth, and delvto multiplies swx_vth by (0.008 x 8 / L + 0.992)(0.035 x 7 / W + 0.965)(0.001 x 56 / (W L) + 0.999). That factor is 4.15 at 0.42/0.15 um and 1.02 at 6.72/2.4 um. The tool reads the delvto and swx_vth expressions from the kit subcircuit, evaluates them with the AGAUSS draw at one sigma and the corner terms at zero, and takes g(W, L) from the result. It fits sigma(Vth) = A_VT g / sqrt(W L) at 27 degC by least squares, weighting each point by its sampling error sigma / sqrt(2 (n - 1)). A B term, sigma^2 = A_VT^2 g^2 / (W L) + B^2, is added only when the chi-square of the one-term fit has a p-value below 0.01.

.. image:: characterisation/sigma_vth.png

============== ============== ============== ============ ========================== =========
Device         A_VT fitted    kit            fitted / kit chi-square (25 geometries) B term
============== ============== ============== ============ ========================== =========
nfet_01v8_lvt  5.398 mV um    5.456 mV um    0.989        17.8 on 24, p = 0.81       not needed
nfet_01v8      3.318 mV um    3.356 mV um    0.989        32.0 on 24, p = 0.13       not needed
============== ============== ============== ============ ========================== =========

A plain Pelgrom law does not describe nfet_01v8. Its best A_VT is 4.464 mV um with a chi-square of 1364 on 24 degrees of freedom, and its residuals run from -22% to +230%. Adding a B term does not help, because B fits to zero and the chi-square stays at 1364. The misfit lies in the shape of the kit's mismatch and not in a floor. Use the shaped fit with the kit's g for nfet_01v8, and the plain law for nfet_01v8_lvt, where both are the same.

The constant-current threshold moves slightly less than the drawn delvto. In one check of 400 nfet_01v8_lvt devices of 0.42/0.15 um, read with the ``[delvto]`` probe during development, the slope was 0.968. Both fitted coefficients therefore sit about 1% below the kit's. The fitted A_VT of nfet_01v8_lvt stays between 5.390 and 5.405 mV um from -40 to 125 degC, and that of nfet_01v8 between 3.312 and 3.329 mV um.

Held-out check
--------------

Two geometries are left out of the fit and simulated with 1000 samples each from seeds that the fit never used. The measured sigma must lie within 15% of the fit's prediction.

============== ========= =============== ============== ============ ==========
Device         W/L (um)  predicted       measured       deviation    samples
============== ========= =============== ============== ============ ==========
nfet_01v8      0.6/0.2   25.30 mV        26.51 mV       +4.8%        1000
nfet_01v8      2/1       2.77 mV         2.87 mV        +3.8%        1000
nfet_01v8_lvt  0.6/0.2   15.58 mV        15.28 mV       -1.9%        1000
nfet_01v8_lvt  2/1       3.82 mV         3.73 mV        -2.3%        1000
============== ========= =============== ============== ============ ==========

Each prediction comes from 10,000 fit samples. The plain Pelgrom law would predict 12.9 mV for nfet_01v8 at 0.6/0.2 um, less than half the measurement.

Zero-VGS current over temperature
---------------------------------

.. image:: characterisation/zero_vgs_temperature.png

The table gives the median currents at W = 0.42 um, L = 0.15 um and VDS = 0.3 V, with the contacted drain of this testbench (ad = 0.122 um2, pd = 1.42 um). The DUT of the core has a smaller shared drain, so its junction part is smaller than in this table.

======== ================== ================== ================== ==================
T (degC) lvt terminal       lvt junction       nfet_01v8 terminal nfet_01v8 junction
======== ================== ================== ================== ==================
-40      6.0e-16 A          1.7e-20 A          4.0e-18 A          1.6e-20 A
0        2.8e-14 A          1.7e-17 A          4.0e-16 A          1.6e-17 A
27       2.1e-13 A          6.7e-16 A          4.9e-15 A          6.5e-16 A
50       9.2e-13 A          9.6e-15 A          3.3e-14 A          9.3e-15 A
100      1.2e-11 A          1.1e-12 A          1.5e-12 A          1.0e-12 A
125      3.9e-11 A          7.3e-12 A          8.8e-12 A          7.1e-12 A
======== ================== ================== ================== ==================

Across the 400 samples of the lvt DUT geometry the threshold changes by 64 mV per decade of zero-VGS channel current at -40 degC, 93 mV at 27 degC and 123 mV at 125 degC. The junction part of the minimum nfet_01v8 overtakes its channel part between 50 and 100 degC.

Trend against length
--------------------

.. image:: characterisation/length_trend.png

At W = 0.42 um and 27 degC the constant-current threshold falls with length for both devices. It drops from 614 mV at L = 0.15 um to 433 mV at 2.4 um for nfet_01v8_lvt, and from 699 mV to 530 mV for nfet_01v8, with most of the step between 0.15 and 0.3 um. The zero-VGS channel current of nfet_01v8_lvt falls only slowly with length, from 2.1e-13 A at 0.15 um to 8.4e-14 A at 2.4 um. The minimum-length nfet_01v8 conducts 20 times less than the same device at 0.3 um (4.2e-15 A against 9.7e-14 A), so in these models a short nfet_01v8 leaks least. Take these trends from the tables rather than from a shorter-is-leakier rule.

Junction leakage per area and perimeter
---------------------------------------

============ ================= ================= ================
T (degC)     J_A (A/um2)       J_P (A/um)        gate edge (um)
============ ================= ================= ================
-40          4.7e-20           1.0e-20           0.42 and 0.368
0            4.8e-17           1.1e-17           0.42 and 0.368
27           1.9e-15           4.1e-16           0.42 and 0.368
50           2.7e-14           5.9e-15           0.42 and 0.368
100          3.01e-12          6.57e-13          0.42 and 0.368
125          2.1e-11           4.5e-12           0.42 and 0.368
============ ================= ================= ================

Both devices give the same J_A and J_P, because they share the n+ junction parameters. J_P is the leakage per micron of PD outside the gate edge. Per micron of drawn PD, including the gate edge, the sidewall of a minimum contacted drain of nfet_01v8_lvt (pd = 1.42 um) leaks 0.74 of J_P, which is 0.49 pA/um at 100 degC. At 100 degC J_A and J_P agree with the cards' jss = 2.75e-3 A/m2 and jsws = 6e-10 A/m, scaled from 30 degC, within 0.1%.

Batch benchmark
---------------

``scripts/benchmark_batch.py`` draws 200 samples of nfet_01v8_lvt 0.42/0.15 um at the six temperatures, first with one ngspice process per sample and then in one-parse batches, both on one worker in the same run. One process per sample spends about 4 s per sample, almost all of it reading the model library, while a batch of 200 takes about 6.5 s in all. The ratio is given in the README with the run that measured it.

Tests
-----

tests/test_characterise.py checks the threshold extraction on curves whose threshold follows by hand and on a curve that never reaches the criterion, the Pelgrom fit on synthetic data with a known A_VT in both orders of the geometries, the B-term rule, the 15% check just inside and just past its limit, the kit's coefficients against a hand calculation, and the design file's characterisation keys. It runs the reduced grid in about 30 s on 3 workers, and it requires that a missing, cut or garbled ngspice output, a failed simulation, an absent ngspice and the kit nokit each fail with a message and leave no results behind. It also holds the committed fit.json to the held-out check and to the kit within 10%, which catches a factor of sqrt(2) or 2.
