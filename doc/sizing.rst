Sizing of the tsense256 path
============================

The selected DUT discharges VCL through four closed tree switches. Every n+ diffusion on the nodes of that path leaks into the substrate, every open branch hanging off the path draws or feeds a little current, and the path must let VCL fall through the detector window at every corner. This page gives the leakage inventory of the selected path, the stall and knee levels, the off-branch leakage bench, the comparison that chose the structure of the tree, the detectors, and the energy and time of a reading. The planned window is VM1 = 0.6 V and VM2 = 0.3 V, from the ``[window]`` table of designs/tsense256.toml, and the detectors reach 0.535 V and 0.317 V at tt and 27 degC.

The tree uses the ``leafquad`` structure of the ``[tree]`` table. Each level-3 child holds one tsense_leafquad with four leaves, and the reference branch ends in the matching tsense_refquad. Levels 1 to 3 use tsense_node4, and the reference switch at level 1 is a tsense_switch. The figures below are for this structure unless a row says otherwise.

Leakage inventory
-----------------

``bowtreesizer size`` lists every diffusion terminal on each node of the selected path for DUTs 0, 255, 37 and 198 and for the reference path, and simulates the junction current of each distinct diffusion at tt, ss and ff, at -40, 0, 27, 50, 75, 100 and 125 degC, with the node at VM1 and at VM2. Each diffusion is the drain of a device of its own model with gate, source and bulk at 0 V, and its current is that device's own drain junction ``[ibd]``. The kit's separate diode model is not used. The deck runs with gmin at 1e-24 S, because a path diffusion leaks about 1e-20 A at -40 degC. The results are in data/sizing/, made by ``bowtreesizer size designs/tsense256.toml --duts 0,255,37,198 --out data/sizing`` in 7 s.

Every DUT path and the reference path hold the same 27 diffusion terminals, 1.827 um2 and 21.30 um of drawn perimeter. The table gives the path of DUT 0 by node, with VCL at VM1 and tt.

==================== ========= ========== ============== ============ ============
Node                 Terminals Area (um2) Perimeter (um) 27 degC      100 degC
==================== ========= ========== ============== ============ ============
VCL                  6         0.487      5.68           2.2 fA       3.5 pA
N1_0                 6         0.365      4.26           1.4 fA       2.2 pA
N2_0_0               6         0.365      4.26           1.4 fA       2.2 pA
N3_0_0_0             6         0.365      4.26           1.4 fA       2.2 pA
LEAF0 of XQUAD_0_0_0 3         0.244      2.84           1.1 fA       1.8 pA
whole path           27        1.827      21.30          7.6 fA       12.1 pA
==================== ========= ========== ============== ============ ============

VCL carries the precharge source and the drains of the four level-1 switches and of the reference switch. N1, N2 and N3 each carry the switch and keeper above them and the four drains of the node below, which share their diffusions in pairs. The LEAF node carries the leaf switch and the keeper on one shared diffusion and the DUT drain on its own.

The path total is 0.19 aA at -40 degC, 0.19 fA at 0 degC, 7.6 fA at 27 degC, 0.11 pA at 50 degC, 1.35 pA at 75 degC, 12.1 pA at 100 degC and 83 pA at 125 degC. The junction parameters of the kit have no process corner, so tt, ss and ff give the same figures, and the level of the node changes them by less than 0.1%.

A hand sum at tt and 100 degC with 3 pA/um2 and 0.44 pA per um of drawn perimeter gives 14.9 pA against the simulated 12.1 pA, and tests/test_inventory.py holds the simulated figure within 20% of the hand sum. tests/test_extraction.py runs ``signoff extract`` on every drawn cell and compares the netlist's ad, as, pd and ps with Magic's, device by device. They agree exactly, since Magic splits a shared diffusion evenly between its two devices and counts the gate edge in the perimeter, as the netlist does.

Stall and knee levels
---------------------

tests/test_r1_stall.py builds one selected path from the project's own cells with the precharge device off, four closed switches, the open siblings at each level held by their keepers, and the open reference switch at level 1. Level 4 is one tsense_leafquad with leaf 0 selected. The DUT sits at the weak end of rank n's 95% interval, +30.88 mV of delvto above the corner's own value, and 8 fF loads VCL. The stall level is the DC operating point of VCL, and a transient from 1.0 V must settle within 2 mV of it. The knee is the held VCL, swept from 0 V to VDD in 5 mV steps, at which the DUT drain first lags VCL by more than 10 mV. Above it the closed switches only follow as source followers. The stall level must lie at least 50 mV below VM2 and the knee at least 50 mV above VM1.

============= ======== ========= ========== ================ ========== ================
Corner        T (degC) VDD (V)   Stall (mV) VM2 - stall (mV) Knee (mV)  Knee - VM1 (mV)
============= ======== ========= ========== ================ ========== ================
tt            0        1.80      52.4       247.7            1343.0     743.0
tt            27       1.80      58.4       241.6            1332.5     732.5
tt, crossing  125      1.95      38.9       261.1            1406.9     806.9
ss            0        1.40      10.7       289.3            963.9      363.9
ss            0        1.80      14.5       285.5            1318.0     718.0
ss, crossing  100      1.40      3.5        296.5            885.9      285.9
ff            100      1.95      88.9       211.1            1449.1     849.1
ff, crossing  -40      1.40      38.7       261.3            1009.6     409.6
ff, crossing  0        1.95      65.6       234.4            1492.1     892.1
============= ======== ========= ========== ================ ========== ================

Every point meets both margins in the run of ``.venv/bin/python -m pytest -s tests/test_r1_stall.py``. A point that missed would be listed in the test as an expected failure naming the point and its level, and would go on signoff/pending. At tt, 27 degC and 1.8 V a hand estimate from the switch's threshold with body effect (0.953 V) and the characterised 82.8 mV per decade below the threshold current gives a knee of 1.342 V against 1.333 V simulated. The simpler VDD minus the threshold would put the knee 485 mV too low, because the switch passes femtoamperes about six decades below its threshold current.

The deck uses Gear integration and raised iteration limits. With the defaults the transient wandered by tenths of a millivolt at ss and 100 degC, and at ff and -40 degC ngspice fell back to a pseudo-transient operating point that put the knee about 150 mV low. The bench runner now fails any deck that falls back that way.

Off-branch leakage
------------------

The ``leakage`` bench of signoff/tsense256.toml measures the off_leakage row. signoff runs it as ``.venv/bin/python -m bowtreesizer.leakage`` at ff, 100 degC and 1.95 V on the netlist that it passes, which is the schematic until the core layout exists. The bench follows the closed switches from VCL to DUT 0, shifts that DUT by delvto to the weak end of rank n's 95% interval (rank 230, +30.88 mV), and holds VCL at VM1 and then at VM2. For each of the 13 open switches with a diffusion on the path (three at each level and the reference switch at level 1) it takes the channel current and the path-side junction, adds the magnitudes of the charging and of the discharging parts, and prints the worse share of the DUT current as ``off_branch_pct``. It rounds the share up, so a figure just over 5% never prints as 5.

=========== ============ ============ ============== ========
VCL         Charging     Discharging  DUT at rank n  Share
=========== ============ ============ ============== ========
VM1, 0.6 V  1.4e-5 pA    5.51 pA      43.8 pA        12.6%
VM2, 0.3 V  0.064 pA     5.51 pA      34.0 pA        16.4%
=========== ============ ============ ============== ========

The figures come from ``signoff run signoff/tsense256.toml``, where the bench adds 4 to 6 s. The row's limit is 5%, so it stays on signoff/pending. The open switches' junctions carry nearly all of it. Each of the twelve open switches at levels 1 to 4 has half of a shared contacted region on the path, and the reference switch a whole one, so their hand sum J_A A + J_P (P - W) from the characterised densities is 12 x 0.374 + 1.024 = 5.51 pA, within 0.1% of the bench's. With the single-leaf cells the bench read 22.1%, because the four leaf switches did not share their N3 drains.

Path structures
---------------

With the single-leaf cells of the first netlist, the path leaked 14.4 pA besides the DUT drain at ss and 100 degC, against 0.84 pA of rank-n current at the weak end of its interval, so J / I was 17.2. Three structures were compared by J, by the stall and knee levels, by area and by the energy that they add, and a rank pair placed lower in Vth was tried. The figures of the first two tables come from ``.venv/bin/python scripts/compare_path_structures.py``, which took 45 s on 3 workers. It builds the core with each structure, simulates each path diffusion's junction, and runs the path bench of bowtreesizer/benches/well_bound.spice.j2 with the well on VSS.

The single-leaf path is the first netlist, with tsense_leaf, tsense_refleaf and tsense_stub at level 4. These cells stay drawn and signed off for this comparison, and the core no longer places them.

The smallest path that the rules allow is drawn as tsense_leafquad, which holds the four leaves under one level-3 child. The leaf switches are paired on shared N3 drains, each keeper shares the LEAF diffusion with its switch, and the DUTs sit in strips of their own joined by met1. tsense_refquad copies it for the reference branch with the reference device on LEAF0 alone, so its other three leaves are stubs. Two sharings that were tried do not pay. A DUT sharing an uncontacted diffusion with its switch needs 0.415 um between the gates (lvtn.3b), the length of a contacted shared region. A single diffusion for all three leaf devices needs a T-shaped branch that leaks more than the two regions drawn. tsense_node4 is already the least with straight strips, because every region holds two gates at the contacted minimum. The least width is 0.42 um for every device.

============== ========== ========= ============ ============= ========== ============ =============
Path of DUT 0  Area (um2) Perimeter J at 27 degC J at 100 degC Leaf area  Worst stall  Lowest knee
============== ========== ========= ============ ============= ========== ============ =============
single leaf    2.123      24.39 um  9.5 fA       15.0 pA       8.28 um2   86.6 mV      876.2 mV
leafquad       1.827      21.30 um  7.6 fA       12.1 pA       5.44 um2   88.9 mV      885.9 mV
============== ========== ========= ============ ============= ========== ============ =============

J in this table is the junction sum of the whole path with the DUT drain, and it is the same at every corner. The leaf area adds a quarter of the level-3 node4 to each leaf, from signoff's area figures. The stall and knee columns are the worst of the nine points of tests/test_r1_stall.py, for the single leaf from its run before the change of structure and for leafquad from ``.venv/bin/python -m pytest -s tests/test_r1_stall.py`` on the chosen tree.

The next table gives J / I with VCL at VM2. Here J is the signed current of the path junctions other than the DUT drain and of the open devices' channels, and I is the rank-n DUT channel at the weak end of its interval.

============== =========== =========== =========== =========== =========== ===========
Structure      tt, 27 degC tt, 100     ss, 27      ss, 100     ff, 27      ff, 100
============== =========== =========== =========== =========== =========== ===========
single leaf    0.094       2.37        1.07        17.2        0.011       0.42
leafquad       0.072       1.81        0.82        13.1        0.008       0.32
============== =========== =========== =========== =========== =========== ===========

Neither passive path adds any bias or switching. The leafquad path takes 6.00 fC from VM2 to 1.2 V at tt and 27 degC against 6.37 fC for the single leaf, so each precharge costs 0.67 fJ less at 1.8 V. The charge is the integral of the current that a source draws as it ramps the path diffusions over 1 us, and tests/test_inventory.py checks it against a second deck that charges them with a steady 1 nA and times the rise (5.996 against 6.009 fC).

The isolated-well bound puts the bulk of every tree switch, keeper and the precharge device into a well node that an ideal source holds at V(VCL) plus an offset. The DUTs stay in the substrate, because their sources sit on VSS and a body at VCL would forward-bias them. The bench is bowtreesizer/benches/well_bound.spice.j2, and the figures below come from ``.venv/bin/python -m pytest -s tests/test_wellbound.py``. J is the signed sum of the path junctions other than the DUT drain and the channels of the open devices, positive when it leaves the path like the DUT current.

================ ========= ============ ============ ============ ============
ss, 100 degC     VCL       well at VSS  offset 0     offset 1 mV  offset 3 mV
================ ========= ============ ============ ============ ============
J (pA)           VM1       14.44        0.00         -0.35        -1.08
J (pA)           VM2       14.42        -0.0005      -0.35        -1.08
J / I            VM1       12.5         0.0000       -0.30        -0.93
J / I            VM2       17.2         -0.0005      -0.42        -1.29
================ ========= ============ ============ ============ ============

Each millivolt of offset forward-biases the 26 path diffusions by about 0.35 pA at 100 degC, so a follower must hold the well within about 2 mV of VCL over the window, mismatch included, to keep J below I at ss. The DUT drain junction, 0.57 pA at 100 degC, stays in every case. With the well at VCL the closed switches lose their body effect, the stall level rises to 26 mV at ss, 100 degC and 1.4 V and to 125 mV at ff, 100 degC and 1.95 V, and the knee rises by 200 to 245 mV. All of them keep their margins. With an unbounded ideal well driver a free VCL also has a second operating point near or above VDD, which a real follower must exclude by bounding its output. The deep n-well to p-well junction adds about 0.063 pA per um2 of well at 100 degC to what the follower sinks, and the well's area is not known until its layout exists.

The isolated-well figures above were taken on the single-leaf path. A rank pair placed lower in Vth moves J / I little. Of the scanned pairs whose compensated residual stays within 1 degC, (1, 184) has the largest rank-n current, 1.33 to 1.37 times that of (3, 230) at 100 degC, so J / I at ss, 100 degC and VM2 falls only from 17.2 to 12.5.

The bound brings J below the rank-n current at ss and 100 degC by a wide margin, so a follower was designed at transistor level. It is described in the next section.

A first follower
----------------

bowtreesizer/benches/well_follower.spice.j2 replaces the ideal well source by a first follower of 1.8 V devices. A zero-VGS nfet_01v8_lvt of 4.2/0.15 um sets its bias, a pfet input pair of 2/1 um with an nfet mirror compares WELL with VCL, an nfet of 2/0.5 um sinks the well current, and a current-limited pull-up through an nfet held by four diodes keeps WELL from running away. Only the gate of one input pfet touches VCL. The bench loads the well with the rest of the tree, 706 diffusions at VDD and 2120 um2 of deep n-well diode, which inject 1.06 nA at 100 degC. The figures come from ``.venv/bin/python -m pytest -s tests/test_follower.py``.

========== ======== ======================= =================== ==============
Corner     T (degC) Offset at VM1, VM2 (mV) J / I at VM2        Supply (nA)
========== ======== ======================= =================== ==============
tt         27       0.04, 0.07              -0.001              0.052
tt         100      0.69, 0.74              -0.051              2.14
ss         27       0.15, 0.20              -0.006              0.007
ss         100      1.67, 1.72              -0.73               0.46
ff         27       0.05, 0.09              -0.003              0.35
ff         100      0.18, 0.23              -0.022              9.50
========== ======== ======================= =================== ==============

Without mismatch the offset stays below 2 mV and J / I at ss, 100 degC and VM2 falls from 17.2 to -0.73. A free VCL whose operating point starts at VDD finds a second solution at tt and 27 degC, at 1.54 V with the well at 1.67 V. An earlier run of the same circuit had settled low from both sides, and only the order of the devices in the deck differed, so the loop has a high operating point that the solver may or may not find. Over one rank-n discharge at 27 degC the follower costs 2.3 pJ at tt, 3.6 pJ at ss and 1.8 pJ at ff at 1.8 V. Three checks miss and are listed in the test as expected failures, the high operating point above and the two below. Thirty seeded tt_mm samples give an offset sigma of 8.4 to 8.7 mV, far beyond the 2 mV target, which would need about 160 times the area of the input pair and mirror, or an offset stored during the precharge. The settling after the precharge could not be simulated, because the transient stops near 0.3 ns with a time step too small at the deep n-well diode.

A second follower
-----------------

The second follower is the cell tsense_follower, whose devices netlist.py lists in ``FOLLOWER_DEVICES``. It keeps the zero-VGS lvt bias of the first, now 8.4/0.15 um, so that its currents follow the DUT currents over corner and temperature. Its pfet input pair is 8/4 um per side, and each input sits in an n-well tied to its own source node TAIL. The gate then moves with its channel and its well, and VCL sees about 1 fF. The mirror is two nfet_01v8 of 1.5/20 um, whose diode stays 0.15 V or more above VSS at 100 degC, so that both halves stay in saturation. With a mirror of 8/4 um the diode sat at 40 mV at ss and 100 degC and the offset reached 12 mV. A third pfet input with its gate on the bias node PB takes the tail current into GATE once VCL rises past the pair's range, so the sink then pulls the well below VCL. This removes the first follower's second operating point near VDD. The sink is an nfet of 2/0.5 um, the pull-up seven pfets of 8.4/1 um on PB, and a MIM capacitor of 30 fF from WELL to GATE compensates the loop. A pfet of 0.84/1 um holds the deep n-well one source-gate voltage above the well, so that the p-well to deep n-well junction keeps its bias and the follower does not move its charge. Without it the loop rang after each precharge at ss and 100 degC and sat 12.4 mV off at VM1. While PRE is asserted, an nfet holds GATE at VSS, so that the Miller capacitor does not kick the sink on as the well rises with VCL, and another lifts the deep n-well toward VDD, so that a lagging deep n-well does not forward-bias the well.

The bench is the first follower's, bowtreesizer/benches/well_follower.spice.j2. The well's junction to the deep n-well is the kit's resistor-free pw2dn diode, and the deep n-well's junction to the substrate is the kit's ps2dn diode. Both sit on 2,120 um2 and are read from the kit's ngspice parasitics with their corner's multipliers. The loop finds its operating point only from node sets near its working point. A transient per corner and temperature holds VCL at VM2, lifts it to VDD - 0.6 V within 1 us with PRE asserted and the well joined to VCL, as the core does, and lets it fall at six times the rank-n current over 17.2 fF, about DUT 1's slope. A 10 fF capacitor on the same ramp reads 10.00 fF, which checks the sign and scale of the input capacitance. The figures come from ``.venv/bin/python -m pytest -s tests/test_follower.py`` on the working tree that became commit 5006fb6.

========== ======== ============= =========== ============ ============ =========
Corner     T (degC) Offset at VM2 Supply (nA) Lag at VM1   Lag at VM2   C_in (fF)
                    (mV)                      (mV)         (mV)
========== ======== ============= =========== ============ ============ =========
tt         27       +0.14         0.38        +2.28        +2.20        1.07
tt         100      +0.08         21.0        +3.17        +2.89        1.39
ss         27       +0.15         0.035       +2.21        +2.17        0.93
ss         100      -0.41         3.00        +3.29        +2.65        1.20
ff         27       +0.14         8.00        +1.13        +1.11        1.03
ff         100      +0.11         250         +1.93        +1.85        1.32
========== ======== ============= =========== ============ ============ =========

bowtreesizer/benches/well_loop.spice.j2 gives the loop gain. It breaks the loop at INW's gate, where an inductor of 1e30 H from WELL carries the closed loop's operating point and a capacitor of 1e30 F injects the AC source, and keeps the follower bench's load and models with VCL held at VM1 and VM2. The loop gain -v(WELL) / v(LOOP) is swept from 1 uHz to 1 GHz at 20 points a decade, and the unity crossing is interpolated in dB against log frequency. The figures come from ``.venv/bin/python -m pytest -s tests/test_follower_loop.py`` at commit dfd1825, 28 s on one core. The phase margin is 27 to 36 degrees at every point, below 45, and at ss and 100 degC the deep n-well sits 70 mV below WELL at the operating point. A scratch run of the follower bench's deck at ss, not kept, gave -69.8 mV there for its held instance.

========== ======== ==== ========= ============ ========== ============= ==========
Corner     T (degC) VCL  Gain (dB) Unity (Hz)   Margin     DNW - WELL    Sink (nA)
                                                (deg)      (mV)
========== ======== ==== ========= ============ ========== ============= ==========
tt         27       VM1  88.2      1085         33.1       +531.0        0.258
tt         27       VM2  85.8      1050         28.8       +531.8        0.261
tt         100      VM1  86.8      41,570       33.0       +475.8        16.4
tt         100      VM2  83.8      39,920       28.9       +478.1        16.6
ss         27       VM1  87.2      104.6        32.9       +457.0        0.0238
ss         27       VM2  85.0      104.0        30.3       +458.0        0.0241
ss         100      VM1  85.9      6035         29.4       -70.3         2.12
ss         100      VM2  82.4      5968         27.2       -69.6         2.15
ff         27       VM1  87.3      19,720       36.0       +641.6        5.78
ff         27       VM2  84.8      18,900       31.4       +642.5        5.84
ff         100      VM1  86.9      411,500      32.2       +672.3        190
ff         100      VM2  83.7      397,000      29.3       +673.6        192
========== ======== ==== ========= ============ ========== ============= ==========

Thirty seeded tt_mm samples, in three decks of ten whose seeds are 4242, 5242 and 6242, give an offset sigma of 1.66 mV at 27 degC and 1.68 mV at 100 degC. Three sigma plus the worst offset at ff and 100 degC is 5.14 mV, inside the off-branch row's 6.5 mV. With an ideal well held that far above and below VCL on the leafquad path at ff, 100 degC and 1.95 V, the open branches carry 3.48% and 3.14% of the rank-n current at VM2, against 16.41% with the well at VSS. These mismatch figures come from the same test on the working tree that merged the spread runs below after commit 7a4d069. A single deck of thirty samples gave 1.91 and 1.93 mV before, and a deck's run time grows with the square of its samples past about ten, so the test now takes about 3 minutes instead of 10. The same path reads 16.41% against 16.38% from the leakage bench on the core, a second simulation of the row. J / I at ss, 100 degC and VM2 falls from 13.1 to 0.17 without mismatch. A free VCL started at VDD settles at the same low level as one started at 0 V at every corner and temperature, 20 to 125 mV.

Two longer runs at 100 degC with seed 4242 compare ff_mm with tt_mm on 200 samples each. ``python -m bowtreesizer.follower mismatch --corner ff_mm --temp 100 --samples 200 --seed 4242 --out data/follower/ff_mm_100c_200_s4242.json`` and the same command with ``--corner tt_mm`` ran on commit 39d515f and wrote the two records in data/follower/. They give an offset sigma of 1.74 mV at ff_mm and 1.67 mV at tt_mm at both levels, with means of +0.11 to +0.13 mV and +0.09 to +0.11 mV. The mean plus three sigma is 5.36 mV at ff_mm and 5.11 mV at tt_mm. With the ideal well at the mean plus and minus three sigma, the open branches of the leafquad path at ff, 100 degC and 1.95 V carry at most 3.58% of the rank-n current at ff_mm and 3.47% at tt_mm, both at VM2, so the off-branch row holds at ff_mm on 200 samples. Each run splits into 20 decks of 10 samples, where deck k takes the seed plus 1000 k, and took 162 s at ff_mm and 141 s at tt_mm on three ngspice processes.

Two checks miss and stand as expected failures in the test. The 2 mV that keeps J below I at ss under mismatch would need a sigma three times smaller, about nine times the area of the pair and mirror. After the precharge and under DUT 1's slope the well lags VCL by 1.1 to 3.3 mV at VM1 and VM2, against the same 2 mV. The lag scales with the slope, so it moves DUT 1 and DUT 2 by about the same share of their current and largely cancels in r. After PRE falls the well overshoots the driven VCL by up to 0.45 V before the loop turns the sink on. Over one rank-n discharge at 27 degC and 1.8 V the follower takes 16.9 pJ at tt, 17.7 pJ at ss and 41.9 pJ at ff, from a supply that follows the DUT currents, 0.035 nA at ss to 8.0 nA at ff at 27 degC. The kit bins the pfets by width, so the mirrors do not copy by their width ratios. At tt and 27 degC REF and PB carry 54 pA, the tail 31 pA and the seven pull-up devices about 0.26 nA together.

The follower in the core
------------------------

``well = true`` in the ``[tree]`` table of the design file puts the tree in the well. Every switch and keeper of the four levels, the reference branch's switches and the precharge nfet then have their body on WELL, the leaf quads become tsense_wellquad and tsense_wellrefquad with the DUTs and the reference device on VSS, and the core gains the follower, the ports WELL and DNW, and an nfet of the precharge device's size that joins the well to VCL while PRE is asserted. Each bench adds the two well diodes between WELL, DNW and VSS, on 2,120 um2 until a core layout gives the drawn area. tests/test_well_core.py builds this core, checks where the bodies sit, and runs the leakage bench and DUT 1 and DUT 2 of the conversion bench on it.

The path diffusions carry most of VCL's capacitance, and in the well they couple VCL to the well instead of to VSS. The follower bench drives VCL from a source and does not show this. In the core every move of the well that VCL does not lead moves VCL with it, so the well must start each discharge at the precharged level. Three attempts without the clear, the join or the lifted deep n-well got no valid reading, each recorded in designs/attempts/ with its change, its figures and its commands, all at ff, 27 degC and 1.8 V.

============================================ ============================================================
Record                                       What the conversion bench showed
============================================ ============================================================
well_1_follower_in_core.patch                VCL precharged to 1.167 V, then rose to 1.995 V with DUT 1
                                             and 2.005 V with DUT 2, above the supply, before it fell
                                             through the window. The reference's time-out came to 22.7 s.
well_2_join_at_precharge.patch               An nfet joins VCL to the well during PRE. VCL reached only
                                             0.825 V, fell through both thresholds within 20 us, DUT 2's
                                             OUT2 ahead of its OUT1, and rose again to 1.22 V.
well_3_lvt_pair_and_precharged_well.patch    lvt inputs of 16/8 um, the join and a precharged deep
                                             n-well. VCL reached 0.847 V, OUT1 rose 21 us after PRE,
                                             and VCL rose again to 1.21 V before OUT2.
============================================ ============================================================

In the second and third the Miller capacitor kicked GATE up with the rising well during PRE, so the sink pulled the well, and VCL through the join, down. With GATE held at VSS during PRE and the deep n-well lifted, the core converts. The figures below come from ``python -m bowtreesizer.conversion`` at 27 degC and 1.8 V on a copy of the design file with ``well = true``, run on the working tree that followed commit 614c758, where the join was a device of the follower cell with its body on WELL. The core now places the same device itself.

========== ============ ============ ============= ======================== ===========
Corner     Precharged,  d1 (ms)      d2 (ms)       Reference                Energy (nJ)
           highest VCL                                                      at M = 480
           (V)
========== ============ ============ ============= ======================== ===========
tt         1.248, 1.502 4.526        28.68         5.91 s, d0 / d2 = 206    29.50
ss         1.172, 1.513 36.57        256.7         4.38 s, d0 / d2 = 17.1   8.018
ff         1.310, 1.467 0.6910       4.088         timed out at 10.29 s     128.3
========== ============ ============ ============= ======================== ===========

d1 / d2 is 0.158 at tt, 0.142 at ss and 0.169 at ff. After PRE falls the pull-up lifts the well before the loop turns the sink on, and the well drags VCL up by 0.15 to 0.34 V, which lengthens every cycle before OUT1 but not the count. In a scratch transient of DUT 2's deck at ff, not kept, the well sat 0.96 mV above VCL at VM1 and 0.78 mV at VM2. With the reference in the well, d0 / d2 rises to about 200 at tt and the reference times out at ff, so M = 480 gives 29.5 and 128.3 nJ against the 20 nJ row, where the passive tree reads 1.61 and 8.08 nJ. At ff the reference's wait alone is about 0.26 nJ per unit of M, so M would have to fall below about 58, where the step that the time-out leaves is about 2 degC at 27 degC. At ss, 0 degC and 1.4 V the reference's time-out came to 5,487 s, and its run was stopped.


Settling and the reference's wait in the well
---------------------------------------------

In the core VCL floats on the DUT's current, and most of its capacitance couples to the well, so each move that the follower makes after the precharge moves VCL too. DUT 1's deck from the run below at ff, 27 degC and 1.8 V was run again by hand with VCL, WELL, TAIL and GATE written out, and that waveform was not kept. When PRE falls the well sits 36 mV below VCL, because the join does not finish charging it within the 1 us pulse, and GATE sits at VSS. The input pair is at the top of its range, where TAIL needs all of VDD, so the loop slews. The pull-up lifts the well, VCL follows it from 1.302 V to 1.457 V, the well rises to 1.75 V and rings, and it stays more than 5 mV from VCL until 2.36 ms after PRE. This is the rise of VCL in the table above. It lengthens every cycle before OUT1 but not the count.

``scripts/follower_variants.py`` runs the follower bench, the loop gain or DUT 1 and DUT 2 of the core on a variant of the follower cell, given by the options in the first column of the table. Each row comes from ``.venv/bin/python scripts/follower_variants.py bench``, ``loop`` and ``core --corners ff`` with those options, on the working tree that followed commit 8322456. The margin is the least and the greatest over the six points of the loop bench, the lag is the step's at VM1 at ss and 100 degC, and the core columns are DUT 2's OUT1 and OUT2 at ff, 27 degC and 1.8 V.

================================ =========== ============ =========== ========================= ==============
Variant                          Supply at   Phase margin Lag at ss,  Worst offset at VM2       DUT 2 OUT1,
                                 ff, 27 degC (deg)        100 degC    (mV)                      OUT2 in the
                                 (nA)                     (mV)                                  core (ms)
================================ =========== ============ =========== ========================= ==============
``--passive`` (no well)                                                                         7.634, 12.40
The cell as drawn                8.00        27.2 to 36.0 +3.29       -0.41 at ss, 100 degC     17.35, 21.47
``--pull-ups 5``                 6.33        20.0 to 30.0 +4.76       -0.50 at ss, 100 degC     not run
``--pull-ups 3``                 4.66        7.7 to 18.1  +5.61       -0.63 at ss, 100 degC     15.68, 19.70
``--compensation 1.2e-13``       8.00        46.9 to 52.8 +16.5       -0.41 at ss, 100 degC     16.33, 20.44
lvt inputs INW, INV and INX      7.94        none         +3.92       +52.9 at ff, 100 degC     10.88, 15.19
================================ =========== ============ =========== ========================= ==============

Fewer pull-up devices cut the supply and the phase margin with it, because the sink's current sets the second pole on the well's 0.69 pF. A larger Miller capacitor restores the margin but leaves the settling in the core almost as long, and it triples the lag. The lvt inputs extend the pair's range above the precharged level, so DUT 2 reaches OUT1 at 10.88 ms instead of 17.35 ms, but at 100 degC and VM2 the pair leaves its range at the bottom. The well then sits 24 to 53 mV above VCL at tt and ff, the stall level rises to 0.30 to 0.32 V, and the loop bench finds no operating point. No variant in the table settles after the precharge, keeps its margin and holds the well at VM2 together.

At 27 degC the reference on the well core times out at tt and ff, so its wait is M times DUT 2's whole cycle, and the drag above lengthens that cycle. The design file refuses M below 120, the floor that the plan sets, so ``scripts/follower_variants.py reading --timeout-multiple 60`` lifts the floor for this study alone and runs the whole conversion bench on the well core. The table gives one reading at 27 degC and 1.8 V with K = 16, from that command with ``--corners`` set to each corner on the same working tree.

========================== ============== =========================== =========== =========== ===========
Corner                     DUT 2's whole  Reference                   Reference   Reading     Reading
                           cycle (ms)                                 (nJ)        (nJ)        (ms)
========================== ============== =========================== =========== =========== ===========
tt                         146.2          timed out at 8.773 s        9.263       12.18       11,497
ss                         1461           4.232 s, d0 / d2 = 17.06    3.985       8.053       53,465
ff                         21.47          timed out at 1.288 s        14.70       19.57       1693
ff, ``--pull-ups 3``       19.70          timed out at 1.182 s        9.044       12.12       1552
========================== ============== =========================== =========== =========== ===========

At ff the reading is 16 times DUT 1's 46.79 pJ and DUT 2's 257.6 pJ, the reference's 14.70 nJ and 33 changes of selection of 0.22 pJ each, which gives the 19.57 nJ that the bench reports. Each unit of M costs 0.245 nJ at ff and 0.154 nJ at tt, so M = 61 is the most that ff allows within 20 nJ, and 112 with three pull-up devices. Where the time-out fires, dropping J moves the reading by about 130 / M degC at 27 degC, which is 2.2 degC at M = 60. The noise study keeps that step within 0.5 degC, which needs M of about 260.

The noise study cannot yet choose M for the well. On the well core its sweep deck settles with WELL at 0 V. At tt and 0 degC X1 then trips at 0.956 V instead of near 0.49 V, and below 0.87 V VCL's source feeds 12 uA into the core. Its 1 us ramp leaves the follower behind and reads C_eff at 63 to 92 fF, where DUT 2's count on the well core, 4.117 ms against 4.766 ms on the passive core at ff, gives about 15.0 fF against the passive core's 17.4 fF. ``noise.measure`` now refuses a core with a well, and tests/test_noise.py holds that.

The well is therefore not adopted. With M = 60 its reading holds the energy row at every corner, but that M lies below the plan's floor of 120, and its step of about 2.2 degC adds to a trim row that already fails. The well needs a follower that settles after the precharge inside the pair's range and draws less at ff, so that M can rise toward 120 within the energy row, and its own reference rule, which the noise study would choose once it can measure the well core. The stall and knee bench and the rank study were not run on the well core.

Choice of structure
-------------------

The tree uses leafquad, set by ``structure = "leafquad"`` in the ``[tree]`` table of designs/tsense256.toml. It cuts the path junctions by 19%, J / I at ss, 100 degC and VM2 from 17.2 to 13.1, the off-branch share at ff from 22.1% to 16.4% and the leaf area by 34%. It adds no bias and no device, takes less charge per precharge, and keeps the stall and knee margins at all nine points.

The isolated well is not chosen yet. The first follower's offset sigma of 8.5 mV under mismatch was far too large. At 3 sigma, a well 25.5 mV above VCL forward-biases the path diffusions of the leafquad tree until they carry 9.3 pA into the path at ss and 100 degC, and a well 25.5 mV below it leaves 5.1 pA, against 11.0 pA for the passive path. The same script prints these figures. The second follower meets the off-branch row in DC with 3 sigma of its offset and brings J / I at ss and 100 degC near 0.3, and the core with the well converts its pair. With the reference in the well and M = 480 the energy row fails at tt and ff, and the offset's margin at ff and the sign of J at ss stay open, so the well waits for its own reference rule and M.

With J / I near 13 at ss and 100 degC, the error row at ss still rests on the reference path cancelling the path leakage. The trim bench and the datasheet carry that risk, with the error stated for a 1% and a 5% difference between the two paths.

Detectors
---------

X1 and X2 are inverting threshold detectors on VCL. OUT1 rises when VCL falls below VM1 and OUT2 when it falls below VM2, and the control logic counts the clock cycles between the two rising edges. Each output must switch within 1 us on its load, a minimum inverter of the project's own and 10 fF on OUT1 or 12 fF on OUT2, while VCL falls at picoamperes per femtofarad.

The chosen structure is a latch that PRE clears. A stack of input nfets on VCL pulls STAGE down against a zero-VGS pfet_01v8_lvt load of 0.84/1 um. Once VCL falls below the threshold, the load lifts STAGE, SET pulls Y down against a zero-VGS hold pfet, and a pfet_01v8_hvt feedback device, fed through two pfet_01v8_hvt enable devices whose gates are on VCL, pulls STAGE to VDD. Until the latch closes, every device in the loop conducts picoamperes, and after it closes unstarved devices drive NB and OUT. While PRE is high, CLEAR pulls STAGE low and LIFT, an nfet from VDD, raises Y to one threshold below VDD, where the feedback pfet is off. The hold pfet then lifts Y the rest of the way. X2 has four input nfets of 0.84/0.15 um in series. X1 has two of 1.68/0.15 um, with their source, SET and the first inverter on two diode-connected nfets of 1.68/0.15 um, which put its threshold about 0.22 V above that of X2. The sizes are in the ``[detector.x1]`` and ``[detector.x2]`` tables of designs/tsense256.toml.

The first latch had no CLEAR or LIFT and reset only through its enable pfets, once VCL rose above a reset level. At 1.4 V that level was 831 to 841 mV at ss, above the 757 mV that the precharge reaches at 0 degC, so X1 never reset there and the conversion bench had no count at the corner of the conversion-time row. In DC sweeps of X1 alone, run from scratch decks that are not kept, weaker enable stacks moved the reset level by under 25 mV at ss, 0 degC and 1.4 V, because the crowbar of the first inverter lifts the diode node as STAGE falls. In the same sweeps an nfet that discharges the feedback supply from VCL did reset X1, but it draws the enable current as crowbar through the whole discharge. Clearing the latch from PRE resets it at every precharge level and takes no current between precharges. A version without the enable pfets was tried and dropped. Its set state exists at every VCL while PRE is low, and in the conversion bench a long step of ngspice landed X2 on it during the reference's discharge at ss, 0 degC and 1.4 V under every tolerance that was tried. With the enable pfets the set state of X2 exists only below 597 to 857 mV over the DC grid below, and that of X1 only below 1.09 to 1.27 V at 1.8 and 1.95 V. At 1.4 V X1 holds until PRE, which the DC sweep asserts over the top 100 mV of its range, clears it at 783 to 785 mV. The enable pfets are 0.42/0.15 um, because their gates sit on VCL in inversion. In a run of the conversion bench at tt, 27 degC and 1.8 V with 0.42/1 um enable pfets, the reading took 52 s and 20.4 nJ, over the energy row's limit, against 38.8 s and 15.1 nJ with the short ones.

Three more changes followed from the conversion bench at ss, 0 degC and 1.4 V. With 0.84/2 um loads X1 switched with VCL at 0.288 V in DUT 1's discharge and at 0.372 V in DUT 2's, because the load carried only tens of femtoamperes into the first inverter's gates and the starved node lagged behind VCL. The loads are now 0.84/1 um and the first inverter has minimum gates. In scratch transients of one detector, not kept, shorter loads cut the lag further, but an operating point of the load alone shows a 0.84/0.5 um load drawing 210 pA at tt and 27 degC, which would cost both detectors about 25 nJ per reading over the reference's 2 s wait. The input and diode devices grew to four times the minimum area or more, which cut the mismatch of the thresholds by a factor of three.

It was compared with the first cut of the design file (a stack of long input nfets against a zero-VGS lvt nfet load, then two plain inverters) and with a conventional skewed inverter (an input nfet against a pfet_01v8_hvt of 0.42/6 um, then two inverters). The first-cut and skewed figures come from the run of ``.venv/bin/python -m bowtreesizer.detector`` before the latch was changed, which took 1433 s on 3 workers. The latch's figures come from ``.venv/bin/python -m bowtreesizer.detector --structures latch``, which took 698 s on 3 workers. The DC bench sweeps VCL down in 2 mV steps from the precharge level and releases PRE over the first 100 mV, so each latch starts cleared. The edge bench holds PRE high for 1 us at the precharge level, drops VCL to VM + 40 mV, lets it fall at the rank-n slope (24.9 V/s at tt, 2.42 V/s at ss and 180 V/s at ff) to VM - 40 mV, raises PRE and brings VCL back at 1 V in 50 ns, with a 20 ns step. The mismatch bench sweeps 200 samples of one detector at tt_mm with seed 6101, the latch with its feedback pfet left out.

================ ============ =============== =============== ============= ============= =================
Structure        Corner       VM1, VM2 (mV)   Rise X1, X2     Fall X1, X2   Bias X1, X2   (delay X2 - X1)
                                              (ns)            (ns)          (fC)          / d1
================ ============ =============== =============== ============= ============= =================
first cut        tt           185, 106        62,500, none    0.55, none    1.15e7, none  none
first cut        ss           121, none       427,000, none   0.61, none    4.75e7, none  none
first cut        ff           265, 165        13,400, none    0.49, none    2.92e6, none  none
latch            tt           535, 317        11.1, 3.0       0.21, 0.25    542, 788      -0.14
latch            ss           423, 263        14.9, 2.8       0.28, 0.32    825, 1190     -0.32
latch            ff           649, 373        8.6, 2.1        0.18, 0.20    769, 1290     -0.056
skewed           tt           597, 463        7,010, 13,000   0.21, 0.25    1.77e6, 3.4e6 0.056
skewed           ss           641, 501        42,100, 64,900  0.24, 0.27    6.0e6, 1.5e7  -0.082
skewed           ff           561, 409        2,210, 5,140    0.20, 0.28    5.6e5, 1.3e6  -0.028
================ ============ =============== =============== ============= ============= =================

All figures are at 27 degC and 1.8 V. The crowbar charge of a latch edge is 7.5 to 12.6 fC in the detector and under 22 fC in the receiving inverter, against 2e6 fC for a first-cut edge at tt. The bias is the DC supply current integrated from the level where PRE is released down to VM over the slope, plus the transient's charge across the edge. d1 is 8 fF (VM1 - VM2) over the rank-m current. X1 waits longer than X2 after its threshold, by 0.14 d1 at tt, 0.32 d1 at ss and 0.056 d1 at ff, because its diodes slow the starved node. That adds the same time to every discharge at a corner and temperature and does not cancel in r, so the trim bench must carry it.

Over the grid of tt, ss and ff at 0, 27 and 100 degC and 1.4, 1.8 and 1.95 V, the latch's VM1 lies between 369 and 745 mV and its VM2 between 235 and 437 mV, inside the 139 to 836 mV that the stall and knee levels leave. The first cut lies outside at 26 of 54 points, and the skewed inverter lies inside but follows VDD. Each detector draws 2.6 to 3.2 pA at ss, 20 to 23 pA at tt and 260 to 290 pA at ff while VCL waits above its threshold at 27 degC and 1.8 V.

============ ================== ================== ==================
Structure    Sigma X1 (mV)      Sigma X2 (mV)      Range X1, X2 (mV)
============ ================== ================== ==================
first cut    8.4                not finished       149 to 205, none
latch        26.2               18.8               475 to 602, 277 to 366
skewed       44.1               8.4                487 to 725, 435 to 481
============ ================== ================== ==================

The first latch, with minimum input and load devices, spread by 91.1 mV for X1 and 48.3 mV for X2, and its samples overlapped between 285 and 427 mV. The larger devices separate the two ranges by 109 mV.

The latch is chosen, because it is the only structure whose measured edges take nanoseconds and whose bias stays at hundreds of femtocoulombs per discharge. The skewed inverter keeps the window but spends nanocoulombs in crowbar on each discharge, and the first cut neither switches cleanly nor stays in the window.

Two checks miss and stand as risks. The starved nodes still lag VCL when it falls fast, so the counted window differs between the two DUTs, and the ratio with it. In the conversion bench below, VCL moves from OUT1's rise to OUT2's by 221.7 mV for DUT 1 and 227.1 mV for DUT 2 at tt, by 157.6 and 166.9 mV at ss and by 292.3 and 283.8 mV at ff, all at 27 degC and 1.8 V. A difference of 2.4% to 5.6% is worth several degC of r, and the trim bench must show how much of it the trim removes. The first cut's X2 gives no DC result at ss and its mismatch deck was stopped after 21 minutes.

Energy and conversion time
--------------------------

The ``conversion`` bench of signoff/tsense256.toml runs ``.venv/bin/python -m bowtreesizer.conversion`` on the core netlist. It holds VCL at 0.1 V, below both detectors, raises PRE for 1 us and then lets the selected device discharge VCL until OUT2 rises, for DUT 1 (DUT 0 at rank m's expected threshold, -49.99 mV), DUT 2 (DUT 255 at rank n's, +27.10 mV) and the reference. A second short deck moves the selects from DUT 1's code to DUT 2's and takes the charge of the rising lines from VDD. A reading is K = 16 cycles of each DUT and one or K cycles of the reference, with one change of selection per cycle, computed from one simulated cycle of each kind times its count. The rule that sets the reference's cycles and its time-out are in the section on the energy of a reading below. K, M and the rule's ratio T come from the ``[conversion]`` table, which the noise study below sets to K = 16, M = 480 and T = 16. The figures of this section were taken with M = 120, a time-out counted from the reference's OUT1 and K reference cycles in every reading. The deck cannot resolve the rising edges, because its step grows to milliseconds on a long discharge, so it takes their times only. The edges come from the detector benches above. The bench keeps one deck per run. Run instead in one ngspice session of the core, as the trim and supply benches are, with each first stop estimated from the current drawn halfway down the swing and a second run when that stop lay more than 1.2 times past OUT2, it read 1.60787 nJ and 4097.5 ms at tt, 27 degC and 1.8 V without a header, against 1.60908 nJ and 4102.58 ms. In the CI run of commit 98ff621 that form read within 0.1% of the energy table below at 27 degC, but at ss, 0 degC and 1.4 V its reference gave no count under every setting, X2 setting 20 ms after X1's snap, where one deck per run gives 861.0 s. The bench therefore stays in the form that gives the conversion-time row its figure.

The figures below come from ``.venv/bin/python -m bowtreesizer.conversion --netlist build/netlist/tsense256.spice --corner C --temp T --vdd V`` on the schematic, which took 9 to 15 minutes per point with seven runs sharing 8 cores.

========== ============ ============ ============ ============ ============= ============ ============
Corner     DUT 1 cycle  DUT 2 cycle  Reference    Selection    Reference     Reading      Reading
           (pJ, ms)     (pJ, ms)     (pJ, s)      (fC)         timed out     energy (nJ)  time (s)
========== ============ ============ ============ ============ ============= ============ ============
tt, 1.8 V  6.3, 15.9    37.6, 96.1   899, 2.31    111.6        no            15.1         38.8
ss, 1.8 V  6.7, 154     31.6, 752    93.3, 2.24   109.8        no            2.11         50.3
ff, 1.8 V  6.9, 2.15    39.1, 12.4   6887, 2.22   117.1        yes           111          35.7
========== ============ ============ ============ ============ ============= ============ ============

All three points are at 27 degC. signoff's own run of the bench, with the passives of each corner, reads 15.10, 2.120 and 110.8 nJ. The energy row held at tt and ss and missed its 20 nJ limit at ff by 5.5 times, until the reference rule of the section on the energy of a reading below. The reference's cycle carries nearly all of it. The core draws about 0.19 nA at tt and 1.47 nA at ff from VDD while VCL waits, mostly through the 255 unselected DUTs that their keepers hold near VDD, and each detector adds about 20 pA at tt and 290 pA at ff through its load. The reference waits over 2 s at 27 degC at every corner, because its discharge current is the path leakage alone. The plan's estimate of under 0.1 nJ for the unselected DUTs did not count this wait. At ff and 27 degC the reference also takes longer than 120 times the count of DUT 2, so the time-out of M = 120 fires inside the trim range, which M must be raised to prevent. Against the first latch (13.0, 2.01 and 87.8 nJ in signoff's run) the reading costs more at tt and ff, because the loads draw more during the reference's wait. C_eff fell from 19.3 to 17.2 fF, since the short enable pfets load VCL less than the long ones did, more than the larger input devices add. At tt one run of DUT 2, and at ff one run of DUT 1 and one of the reference, put both rising edges on one time point. The repeat with ten times the points gave ordered edges, for the reference at ff only with vntol = 1e-9 added.

tests/test_conversion.py checks the DUT 1 cycle at tt against a second deck that drives VCL from a source. Its ramp gives C_eff = 17.2 fF, and a DC sweep across the window gives the discharge current. C_eff (V_start - VM2) / I, integrated over the window, gives 14.0 ms against 15.9 ms simulated. The hand charge is the precharge charge (19.4 fC), the OUT loads charged to VDD (39.6 fC) and the sweep's supply current integrated over the same time (3016 fC), 3075 fC in all against 3520 fC simulated. The test holds both within 20%. The simulated cycle is longer than the hand figure mostly because the starved nodes lag VCL, which the DC sweep does not see. The whole pytest run took 544 s with other runs sharing the cores.

At ss, 0 degC and 1.4 V, the corner of the conversion-time row, PRE now resets X1 from the 0.76 V that the precharge reaches. In signoff's run of the bench the reference's first run put both rising edges on one time point, and the repeat with ten times the points gave a reading of 861.0 s, with cycles of 0.935 s for DUT 1, 6.81 s for DUT 2 and 46.1 s for the reference, 8,610 times the 100 ms limit.

``.venv/bin/python scripts/conversion_bound.py`` gives the least time that the design could reach at that point. It charges only the path's own diffusions, takes the current of each discharge with VCL at 17 levels from VM2 to the precharged 0.757 V, and integrates C dV / I over the swing. The current of a DUT is largest at the top of the swing, not at VM2, because of the channel's DIBL. DUT 2 conducts 0.93 fA of channel current at VM2 and 1.72 fA at 0.757 V, and 0.19 fA of path leakage at both, since the path junctions are in reverse saturation at 0 degC. An earlier form of the bound took every current at VM2. The run took 30 s and gave the figures below.

=============================== ============ ============ ============== ===========================
Discharge                       Current at   Current at   Time (s)       Floor at the largest
                                VM2 (fA)     top (fA)                    current (s)
=============================== ============ ============ ============== ===========================
DUT 1, 0.757 V to VM2           8.24         14.9         0.289          0.212
DUT 2, 0.757 V to VM2           1.13         1.91         2.19           1.66
reference, 0.757 V to VM2       0.194        0.194        16.3           16.3
one reading, no averaging                                 18.8           18.2
one reading, K = 16                                       301            292
DUT 2, narrowest window         1.13         1.42         1.10           0.975
one reading, narrowest window                             8.39           8.25
=============================== ============ ============ ============== ===========================

The path's diffusions take 3.17 fC over the swing, 6.94 fF on average. The narrowest window is 193.5 mV above VM2. It is six times the combined sigma of the two thresholds (26.2 mV for X1 and 18.8 mV for X2 in the mismatch bench above), so VM1 stays above VM2 except in about one part in a billion. Even DUT 2 alone over that window, with no averaging and no reference, takes 1.10 s, eleven times the 100 ms limit. The row is therefore out of reach by analysis. As a hand check, C (V_top - VM2) / ln(I_top / I_VM2) times (1 / I_VM2 - 1 / I_top), which takes DUT 2's current as exponential in VCL between its two ends, gives 2.19 s, within 0.1% of the integral. tests/test_conversion.py repeats that comparison on five levels and holds it within 10%.

Five variants were started with ``.venv/bin/python -m bowtreesizer.conversion --corner ss --temp 0 --vdd 1.4`` on their own netlists, each taking 10 to 25 minutes with other runs sharing the cores. The patches in designs/attempts/ give the variants against the design file of the commit that added them. To repeat one, apply its patch to a copy of designs/tsense256.toml, write its netlist with ``.venv/bin/python -m bowtreesizer.cli emit COPY --build DIR`` and pass ``--design COPY --netlist DIR/netlist/tsense256.spice`` to the bench. The rank-pair run took data/ranks/tsense256.json with m = 1 and n = 193 through ``--ranks``, and no file of it is kept. The first is the latch before the enable pfets came back, and the others are attempts on the chosen design. The runs marked 1 ms held the step to 1 ms with ``--max-step 1e-3``.

=============================================== =========== =========== =========== ===========
Design                                          DUT 1 cycle DUT 2 cycle Reference   Reading
                                                (s)         (s)         cycle (s)   (s)
=============================================== =========== =========== =========== ===========
chosen design (signoff's run)                   0.935       6.81        46.1        861.0
first PRE-cleared latch, no enable pfets,       0.897       6.12        39.8        749.8
0.84/2 um loads (1 ms)
attempt 1: six X2 input nfets, VM2 higher by    0.981       7.14        48.7        909.4
about 40 mV (1 ms)
attempt 2: X1 inputs and diodes 0.84 um wide,   0.823       5.97        40.4        754.4
less gate on VCL (1 ms)
attempt 3: every detector input 0.42 um wide    0.482       3.50        25.0        463.8
attempt with the rank pair (1, 193) (1 ms)      stopped     stopped     stopped     none
=============================================== =========== =========== =========== ===========

The reference's cycle is 85% of the reading, and it scales with C_eff. The chosen design takes 15% longer than the first PRE-cleared latch, because its larger X1 devices and the enable pfets add capacitance to VCL. That buys a third of the threshold mismatch and a latch whose set state does not exist at the top of the discharge. Attempt 1 shortened the swing by about 40 mV out of 0.52 V, and its two extra input gates added more capacitance to VCL than that saved. Attempts 2 and 3 cut the time by 12% and 46%. The detectors' input gates are the largest part of C_eff that the design sets, and in attempt 3 the weaker inputs also raise VM1 above the 0.77 V precharged level at this corner, so OUT1 rises as PRE falls and the count runs from the precharged level. At tt, 27 degC and 1.8 V attempt 3 reads 10.3 nJ and 25.2 s against the chosen 15.1 nJ and 38.8 s. Neither attempt is adopted yet, because by the area of their inputs each should raise the threshold mismatch by a factor of about 1.4 or 2, which was not simulated, and attempt 3 counts from the precharged level at ss, and the trim bench that would show what that costs in the error rows does not exist yet. The stronger rank pair (1, 193) only shortens the DUT cycles, 15% of the reading. Its run was stopped, because with the step held to 1 ms its reference cycle, which does not depend on the pair, ran into a jump of X2 at X1's snap under every setting, as the chosen design's did. The best measured figure is 463.8 s, for attempt 3. The locked conversion_time row names the three attempt patches as its out_of_reach records, and each patch begins with its record: what it changes, the figure that it reached and the commands that measured it against the design file of commit 7d072d2.

The bench also ran at five crossings of the specification's ranges, outside CI, with ``signoff sim signoff/tsense256.toml conversion --schematic -j 1 --corner C --at vdd=V --at temp=T`` on commit d834da0, the passives of each corner included. Every point converted in order. Only the run at ff, 0 degC and 1.4 V repeated a run, DUT 2's, whose edges fell on one time point, and the reference timed out there. The figures equal those of the same runs on commit 6fec736.

=============== ========== =========== =========== ============= ============ ============
Crossing        DUT 1      DUT 2       Reference   Reference     Energy (nJ)  Time (s)
                count (s)  count (s)   count (s)   timed out
=============== ========== =========== =========== ============= ============ ============
ff, 0, 1.4 V    3.92e-3    2.80e-2     3.36        yes           149.9        480.6
ss, 0, 1.95 V   0.377      2.73        15.9        no            35.47        1678
ff, 100, 1.4 V  2.85e-5    9.23e-5     4.52e-4     no            1.238        0.0190
ss, 100, 1.4 V  2.01e-4    2.64e-4     2.89e-4     no            0.1233       0.0368
tt, 100, 1.4 V  9.84e-5    2.32e-4     3.86e-4     no            0.3571       0.0265
=============== ========== =========== =========== ============= ============ ============

A half-set X2 is the other way in which a long step goes wrong. Run with the models of the corner alone and no header, as ``.venv/bin/python -m bowtreesizer.conversion --netlist build/netlist/tsense256.spice --corner ff --temp 0 --vdd 1.4``, the bench on commit 6fec736 printed 3,740 nJ. The reference's run to 86.4 s crossed X1's snap in one step of 21.6 ms, and X2 came out of it with STAGE at 0.27 V and Y at 0.34 V while VCL stood at 0.63 V. X2 then drew 76 nA at first and 2.0 nA in the median until OUT2 rose 23 s later, so the cycle took 167 nC against 6.7 nC. OUT2 still rose after OUT1 and with VCL lower, so the order check passed. The bench now reads X2's STAGE and Y over the first half of every finished count, from 2 us after OUT1's rise, and repeats the run as it repeats misordered edges when STAGE rises above 0.1 VDD or Y falls below 0.9 VDD. In the waveforms of the same runs, written with ``wrdata`` from copies of the bench's decks, STAGE reached 1.6 mV for DUT 1 and 1.3 mV for DUT 2 over that half, and Y stayed at 1.40 V. tests/test_conversion.py keeps the reference at this point as a test case. It now logs the half-set latch, repeats the run with ten times the points and gets 6.71 nC, in 145 s.

The planted fault tests/faults/x_thresholds_swapped.patch exchanges the ``[detector.x1]`` and ``[detector.x2]`` tables. In ``signoff run signoff/tsense256.toml`` OUT2 then rises before OUT1 in every cycle and under every setting of the bench's repeat list, and the bench prints 1e9 nJ and 1e9 ms at tt, ss and ff. Now that the energy row holds on the schematic at every corner, signoff counts the fault as caught. In the clean-clone CI run of commit fe4bab6 the faults group passed the fault's own item and failed only because nothing failed under the fault's pending row any more, so the row is removed. Under the fault, the last run of DUT 1 and of DUT 2 is repeated under every setting before the bench gives up on its order. The bench then leaves the reference out, because the reading is out of range whatever the reference does, and its long runs would only repeat the same misordered edges. In ``signoff run signoff/tsense256.toml`` on the working tree before this change was committed, the fault took 273 s against 326 s in a clean clone's CI run of the commit before it, both on 8 cores. The fault's log says "reference: not run, because dut1 and dut2 gave no count" at tt, ss and ff.

Noise and resolution
--------------------

``python -m bowtreesizer.noise`` propagates the noise of one reading through r = d1 (d0 - d2) / (d2 (d0 - d1)) at tt, ss and ff and at 0, 25, 50, 75 and 100 degC, all at 1.8 V, and chooses K, M, the reference ratio T and C_L. It simulates the whole core on the schematic at each point with each of DUT 1, DUT 2 and the reference selected. A short run of the conversion deck gives the precharged level. A ramp of VCL from 0.1 V to that level gives C_eff. A DC sweep of VCL from there down to 0.2 V in 5 mV steps gives the discharge current I(V), the supply current, VM1 and VM2 where OUT1 and OUT2 rise, and the current of each detector's zero-VGS load just above its threshold. An operating point gives the capacitance of each detector's starved stage from the cgg, capbd and capbs of the devices on it. The measurement took 451 s on 4 workers in the run of ``python -m bowtreesizer.noise --design designs/tsense256.toml --netlist build/netlist/tsense256.spice --ranks data/ranks/tsense256.json --limits signoff/tsense256.limits.toml --out data/noise/tsense256.json --workers 4``, and ``python -m bowtreesizer.noise --points data/noise/tsense256.json --write`` then made the choice from the kept points in 22 s. The same command made it again with the reference rule in about 6 s, on the working tree that became commit fe4bab6, and wrote the figures below. data/noise/tsense256.json holds both commands, the points and the figures below.

The study counts these terms in each discharge.

======================== ==================================================================================
Term                     Model
======================== ==================================================================================
DUT channel, junctions   full shot noise 2qI of the whole discharge current. Each 5 mV segment of the window
                         is the first passage of its electrons, C dV / q, so its time has the mean
                         C dV / I and the variance q C dV / I^2
detector stages          each starved stage slews from VSS to VDD / 2 on its load's current once VCL has
                         crossed the threshold, also as a first passage of its electrons
quantization             an asynchronous 10 MHz clock, 1 / (6 f^2) for each count
kT/C of the precharge    0.26 to 0.30 mV on VCL. It moves only the start of the discharge, and the count
                         runs from OUT1, so it adds nothing to d
======================== ==================================================================================

The kit's noise analysis is not used, because it gives about a tenth of 2qI for a zero-VGS device. tests/test_noise.py checks that the tool's density for the lvt DUT, from its simulated current at tt and 27 degC, equals the density of Poisson arrivals of its electrons within 10%. The shot noise of the window dominates at every point. Over every kind and point, the detector stages add at most 1.7% of its variance and the quantization at most 7.5%, the latter for DUT 1 at ff and 100 degC, whose count is about 270 clock cycles.

The variances of d1 and d2, each divided by K, and of d0, divided by the number of reference discharges, go through the gradient of r. The trimmed reading maps r linearly through its values at 0 and 100 degC, and its variance at T is sigma(T)^2 + (1 - x)^2 sigma(0)^2 + x^2 sigma(100)^2 with x = T / 100 degC, where the trim readings use the same K. The reference drops out of r only where its whole cycle from the release of PRE exceeds M times DUT 2's. tests/test_noise.py compares the propagated deviation of the trimmed reading at ss and 50 degC with 2,000 seeded readings drawn from Poisson arrivals at the DUT channel, the junctions and both detector stages, with the counter's random phase. They agree within 1%, 3.204 against 3.235 degC rms.

The chooser takes M first. The step that it checks is the larger of the error that the time-out leaves at each point and the jump of the trimmed reading at the temperature where the time-out starts to fire, with each count interpolated exponentially to that temperature. The first choice looked only at the points, where M = 240 moved the reading by 0.10 degC at most. At the firing temperature the jump is 1.44, 0.68 and 0.32 degC for M = 120, 240 and 480, so M is now 480, which fires at ff and 12.2 degC and nowhere in 0 to 100 degC at tt and ss. The noise budget is the trim_error limit of 3 degC less the rank pair's worst compensated residual, 0.32 degC, and that step, which leaves 2.37 degC for three sigma of the trimmed reading. K (2 to 128, even, for the interleaved order) and C_L (0, 10, 20, 40 and 80 fF) must keep the reading at ss and 0 degC, the corner of the conversion-time row, no longer than the current design's. For each K and C_L the chooser takes the least reference ratio T (16, 32, 64, 128 or 256) under which no point's trimmed deviation grows by more than 10% against K reference discharges, and under which the energy at 25 degC stays within the energy row's 20 nJ at every corner with d0 / d2 halved. Among these it takes the fewest points over the noise budget, then the least three sigma, then the least energy. It kept K = 16 and no C_L, and took T = 16. Before the rule it kept K = 16 for the same reasons, and without the time rule it took K = 6 with 40 fF, but the reference's OUT1 at ss, 0 degC and 1.4 V then rose only after 108 s, and the conversion bench put X2's edge too close to it under every setting of its repeat list, so that point gave no count.

================ ============ ============ ============== ============ ============ ============== ========= ==========
Corner, T (degC) One reading  Trimmed      Three sigma,   Energy (nJ)  Time (s)     E sigma^2      d0 / d2   Reference
                 (degC rms)   (degC rms)   trimmed (degC)                           (nJ degC^2)              discharges
================ ============ ============ ============== ============ ============ ============== ========= ==========
tt, 0            0.309        0.437        1.31           4.97         86.1         0.474          75.4      1
tt, 25           0.365        0.501        1.5            1.5          4.42         0.201          19.1      1
tt, 50           0.438        0.686        2.06           4.29         2.67         0.825          6.22      16
tt, 75           0.601        0.969        2.91           1.64         0.264        0.593          2.76      16
tt, 100          1.01         1.43         4.28           0.785        0.0378       0.798          1.67      16
ss, 0            0.392        0.554        1.66           13           1.32e+03     2              5.79      16
ss, 25           0.594        1.63         4.89           2.02         55.4         0.713          2.43      16
ss, 50           1.16         3.2          9.61           0.738        3.89         0.997          1.5       16
ss, 75           2.62         5.18         15.5           0.38         0.398        2.6            1.2       16
ss, 100          5.96         8.43         25.3           0.244        0.0531       8.65           1.09      16
ff, 0            0.275        0.389        1.17           18.2         36           1.37           826       1
ff, 25           0.317        0.401        1.2            8.05         2.92         0.811          165       1
ff, 50           0.365        0.471        1.41           2.26         0.204        0.301          40.7      1
ff, 75           0.42         0.582        1.74           7.56         0.211        1.34           12.5      16
ff, 100          0.528        0.746        2.24           2.66         0.027        0.74           4.83      16
================ ============ ============ ============== ============ ============ ============== ========= ==========

The energy and time are the model's, K cycles of each DUT and the reference's cycles under the rule at the simulated supply current, with the precharge and the output loads. The column d0 / d2 is the ratio of the counts, from OUT1 to OUT2, on which the rule acts, and the reading takes one reference discharge where it reaches 16. Every trimmed deviation is within 0.4% of the figure with K reference discharges, and the largest change is at tt and 25 degC, from 0.499 to 0.501 degC rms. At tt and 25 degC the model gives 1.50 nJ and 4.42 s, against 14.7 nJ and 43.4 s with K reference discharges. The time-out fires nowhere in 0 to 100 degC at tt and ss, and at 12.2 degC at ff, where the trim benches must check both sides.

Three sigma of the trimmed reading alone exceeds the 3 degC limit at ss from 25 to 100 degC (4.9 to 25 degC) and at tt at 100 degC (4.3 degC), and it exceeds the 2.37 degC budget also at tt and 75 degC (2.9 degC). These points are risks of the error row. The reference path's leakage, J, is close to the DUT current there (d0 / d2 of 1.1 to 3.2 at ss), and subtracting it amplifies the shot noise of d0 and d2. Meeting the budget at ss and 100 degC by averaging alone would take about 1,500 cycles of each kind, whose energy the reading at 27 degC could not afford with a fixed K. A K that grows where the discharges are short, or a path that leaks less, is the way to close them.

With M = 240 and K reference discharges in every reading, ``signoff sim signoff/tsense256.toml conversion --schematic -j 1`` at the four points of the energy and conversion-time rows read 15.10 nJ at tt, 2.120 nJ at ss and 118.2 nJ at ff, all at 27 degC and 1.8 V, and 861.0 s at ss, 0 degC and 1.4 V. The section below gives the same runs with the reference rule.

Energy of a reading
-------------------

The reference's wait was nearly all of the energy of a reading at tt and ff. The reference discharges VCL through the path leakage alone, which takes 2.2 to 2.4 s at 27 degC at every corner, while its noise and any error in d0 enter r scaled by about d2 / d0. A reading therefore now takes K = 16 discharges of each DUT and as many reference discharges as a rule gives from the chip's own counts. The first reference discharge follows the first of DUT 2. If its count d0 is at least T = 16 times DUT 2's count d2, or the reference times out, the reading keeps that one and leaves the reference's later places out of the interleaved order. Otherwise it takes K, as before. DUT 1 and DUT 2 keep the same mean position in both orders. The rule needs no knowledge of the corner or the temperature, and at ss, where J is close to the DUT current, it keeps every reference discharge, because d0 / d2 of the counts stays under 6 from 0 to 100 degC. The time-out is M = 480 times DUT 2's whole cycle, both counted from the release of PRE, and the conversion bench now counts it so, whether or not the reference's OUT1 has risen. The noise study above chose T and M.

Before it was built, the rule was reviewed by one reviewer who had only the plan, the specification and a short proposal. doc/design_review.rst keeps the five findings. They made T at least 16, added the energy check with d0 / d2 halved, which keeps the row within its limit if a weaker DUT 2 or a warmer die takes a corner into K reference discharges, and moved M to 480, because the jump at the firing temperature was 0.68 degC for M = 240.

The table gives signoff's runs of the conversion bench at the points of the energy and conversion-time rows and at the crossing where the reference times out, with ``signoff sim signoff/tsense256.toml conversion --schematic -j 1 --corner C --at vdd=V --at temp=T`` on snapshots of the working tree of this change. Each run took 3 to 6 minutes. The figures before the change come from the same command with M = 240 and K reference discharges, except the crossing, which was run with M = 120 and the time-out counted from OUT1, as the crossing table above gives. At ss the reading is unchanged.

==================== ================== ================== ========== =====================
Point                Before             After              d0 / d2    Reference discharges
==================== ================== ================== ========== =====================
tt, 27 degC, 1.8 V   15.10 nJ           1.610 nJ, 4.104 s  17.61      1
ss, 27 degC, 1.8 V   2.120 nJ           2.120 nJ, 50.39 s  2.348      16
ff, 27 degC, 1.8 V   118.2 nJ           8.083 nJ, 2.594 s  149.3      1
ss, 0 degC, 1.4 V    861.0 s            1.976 nJ, 861.0 s  5.734      16
ff, 0 degC, 1.4 V    149.9 nJ, 480.6 s  8.267 nJ, 27.10 s  timed out  1
==================== ================== ================== ========== =====================

The energy row holds at every corner on the schematic, and each corner is under the goal of 10 nJ. At tt the margin over the ratio is small. With the rank record's n set to 237, whose expected threshold (+30.74 mV) lies near the weak end of rank n's interval (+30.88 mV), ``.venv/bin/python -m bowtreesizer.conversion --netlist build/netlist/tsense256.spice --corner tt --temp 27 --vdd 1.8 --ranks R`` read d0 / d2 = 16.27 and 1.660 nJ, still with one reference discharge. A DUT 2 a little weaker still, or a die a little warmer, takes tt into 16 reference discharges and about 15 nJ, which the chooser's check with d0 / d2 halved keeps within the limit. The conversion-time row is unchanged at 861.0 s, because ss keeps its 16 reference discharges, and stays out of reach. The resolution of one reading at tt and 25 degC, the study's nearest point to 27 degC, is 0.365 degC rms against 0.363 before the rule, and the trimmed reading's is 0.501 against 0.499.

The core netlist is the same, byte for byte, before and after this change, because the rule and the time-out live in the benches and the control logic. The stall and knee bench, the leakage bench and the noise study's measured points therefore stand as they are. The clean-clone CI runs of commit fe4bab6 ran the stall and knee test again, which met every margin, and the leakage bench, which read 16.3763% as before. The noise propagation was run again on the kept points with the rule.

Energy budget
~~~~~~~~~~~~~

``.venv/bin/python -m bowtreesizer.budget --out data/budget/tsense256.json --workers 3`` took 7 minutes on a snapshot of the working tree of this change. It flattens the core into a deck in which each group of devices draws from VDD through a sense source of its own, and the 256 unselected DUTs return to VSS through another. With the reference selected, it holds VCL at 0.1 V, precharges it for 1 us, takes the charge of the precharge over the first 5 us, and takes the mean currents from 20 to 40 ms, while VCL still waits near its precharged level. In the first few milliseconds after PRE the detectors' loads draw about twice their bias at ss (5.0 and 6.3 pA against 2.6 and 3.2 pA), which counts with the edges below. It then runs the conversion bench at each corner without a header (1.8 V, 27 degC) and splits the reading's energy into the static current of each source over the reading's time, the precharge and selection charge of each discharge, and the rest of each cycle's charge, which is its edges, its crowbar and that settling. The parts add up to the bench's figure, which differs from signoff's by under 0.3% because signoff's runs add the passives of each corner.

================================ ========== ========== ==========
Source                           tt (pA)    ss (pA)    ff (pA)
================================ ========== ========== ==========
unselected DUTs (256)            167.9      16.37      1096
keepers, with the DUTs' current  168.4      16.83      1096
detector X1                      20.32      2.613      261.9
detector X2                      22.5       3.168      289.9
receiving inverters              0.07168    0.0024     0.8115
precharge device                 0.00065    0.00065    0.00065
reference device                 0.00067    0.00067    0.00067
select lines                     0.00017    0.00039    1.2e-05
all of VDD                       211.3      22.61      1649
================================ ========== ========== ==========

The keepers carry the current of the unselected DUTs, whose leaves they hold near VDD less one threshold, 1.34 to 1.43 V, and add under 0.5 pA of their own. The loads of X1 and X2 draw the rest. The receiving inverters, the precharge device, the reference device and the select lines are negligible.

============================ =============== =============== ===============
Item                         tt              ss              ff
============================ =============== =============== ===============
DUT 1 cycle (s, pC)          0.01587, 3.52   0.1545, 3.715   0.002146, 3.844
DUT 2 cycle (s, pC)          0.09601, 20.9   0.7522, 17.54   0.0124, 21.83
reference cycle (s, pC)      2.312, 499.6    2.245, 51.96    2.356, 4088
precharge per discharge (fC) 42.69           39.47           50.19
selection per discharge (fC) 111.6           109.8           117.1
reference discharges         1               16              1
reading (s)                  4.103           50.43           2.589
============================ =============== =============== ===============

================================ ========== ========== ==========
Part                             tt (nJ)    ss (nJ)    ff (nJ)
================================ ========== ========== ==========
keepers, with the DUTs' current  1.244      1.528      5.107
detector X1                      0.15       0.2372     1.22
detector X2                      0.1661     0.2876     1.351
receiving inverters              0.00053    0.00021    0.0038
precharge device                 4.8e-06    5.9e-05    3e-06
reference device                 4.9e-06    6.1e-05    3.1e-06
select lines                     1.2e-06    3.5e-05    5.5e-08
precharge charge                 0.0025     0.0034     0.003
selection charge                 0.0066     0.0095     0.007
edges, crowbar and settling      0.03963    0.05244    0.4119
reading                          1.609      2.118      8.104
================================ ========== ========== ==========

As a hand check, 256 single DUTs with their drains at the mean of two held leaves (one held by its own keeper, one through a closed leaf switch) draw 166.5, 16.23 and 1088 pA at tt, ss and ff, within 0.9% of the flattened core's 167.9, 16.37 and 1096 pA. The command refuses a difference over 5%, and tests/test_budget.py repeats the comparison at ff.

With one reference discharge the static current sets the energy at tt and ff. At ff the unselected DUTs give 5.1 nJ of the 8.1 nJ and the detectors' loads 2.6 nJ. Two levers of the plan were not taken, because the row and its goal hold at every corner without them. A keeper fed from the level-1 select of its subtree instead of VDD would leave only the unselected DUTs of the selected level-1 subtree and one chain in each other subtree held, 66 of the 256 by count. Scaled from the table, that would take about 3.8 nJ off the reading at ff, and it would change the cells, their layout and the off-branch row's environment. Detector loads that draw only while a detector can switch would take off up to 2.6 nJ at ff. Neither was simulated.

Error after the trim
--------------------

The trim, trim_wide and supply benches of signoff/tsense256.toml give the error and line-sensitivity rows, with the noise of the reading. ``.venv/bin/python -m bowtreesizer.trim`` reads the W and L of the DUT on DUT 0's path from the netlist that it is given and takes sigma(Vth) there from the Pelgrom fit of data/characterisation (21.505 mV for the drawn 0.42 x 0.15 um). It turns ranks m and n into the 5% and 95% points of Delta-Vth at that sigma, 68.71 and 86.38 mV, and places DUT 0 and DUT 255, in different level-1 subtrees, so that the pair keeps its expected centre (-11.44 mV) at both ends. At each of 0, 25, 50, 75 and 100 degC it simulates DUT 1 and DUT 2 at both ends and the reference once, selected by SEL1_4 with SEL2_0, SEL3_0 and SEL4_0, with the loads on OUT1 and OUT2 of every bench. The reference runs under the longer of the two ends' time-outs, M = 480 times DUT 2's whole cycle from the release of PRE, and each end then judges it against its own.

Parsing the kit's subcircuits for the whole core takes about 30 s, and one discharge takes 5 to 7 s, so the bench loads the core once per corner in ngspice's pipe mode and runs every discharge in that session. A discharge's edge lands within about one step of its run, and a step is the run's stop over 500. Each first stop therefore comes from C_eff and the current that VCL draws halfway down the swing, scaled by how long that kind took against its last estimate, and a discharge whose stop lay more than 1.2 times past OUT2 runs again with its stop 1.05 times past it. Short runs in one session at ss, 100 degC and 1.8 V, at the high end of the interval, show the effect. DUT 1's count was 220.88 us with a 2 ms stop, 220.04 and 220.50 us with four and sixteen times the points, and 220.41 us with the stop 1.05 times past OUT2. With sixteen times the points as the measure, the stop just past OUT2 left DUT 2 0.20% and the reference 0.05% off, where the 3 ms stop had left the reference 0.16% off and put both of DUT 2's edges on one time point.

The bench forms r = d1 (d0 - d2) / (d2 (d0 - d1)) with core.ratio, or d1 / d2 where the reference timed out, and maps it linearly through its values at the lowest and highest temperature. The variance of one count is its square over the electrons that C_eff moves between the two edges, plus the 10 MHz clock's 1 / (6 f^2). C_eff comes from a ramp of VCL from 0.1 V to the precharged level with PRE low. The detectors' stages, under 2% of the shot noise in the noise study, are left out. A reading averages K = 16 discharges of each DUT and one or 16 of the reference by the rule, and the trimmed reading's variance at x of the span is sigma(T)^2 + (1 - x)^2 sigma(0)^2 + x^2 sigma(100)^2, where the trim readings use the same K. The error at each temperature is the absolute residual plus three times that deviation, and the bench prints the worst over temperatures and ends as ``error_c``. Where the time-out changes state between two temperatures at either end, the bench adds midpoints until the nearest two lie within 6.25 degC, so that both sides of the jump are read. It also logs one reading from each temperature under a ramp of 1 degC per minute in the interleaved order, with counts and cycles interpolated between temperatures. It prints 1e9 when a discharge gives no count.

``trim_wide`` runs the same bench at -40, 0, 40, 80 and 125 degC for the stretch row. ``.venv/bin/python -m bowtreesizer.supply`` trims the expected pair (DUT 1 at -49.99 mV, DUT 2 at +27.10 mV) at 1.8 V and 0 and 100 degC, reads it at 27 degC and 1.4, 1.6, 1.8 and 1.95 V, and prints the spread of the trimmed reading over the supplies divided by their 0.55 V range, the specification's figure, as ``line_sensitivity_c_per_v``. It logs the largest step between neighbouring supplies beside it.

The table gives the sign-off run of the clean-clone CI of commit 98ff621 (``signoff run signoff/tsense256.toml`` on the schematic, with the passives of each corner), on six cores beside another run.

============== ============================= ======================================================================
Bench, corner  Figure                        Worst point or cause
============== ============================= ======================================================================
trim, tt       5.653 degC                    75 degC, low end of the interval: residual +2.60 degC and three sigma
                                             of the trimmed reading 3.06 degC
trim, ss       28.92 degC                    100 degC, high end: three sigma 28.9 degC, residual 0 at a trim point
trim, ff       out of range                  the reference at 25 degC gave no count
supply, tt     out of range                  the reference at 27 degC and 1.6 V gave no count
supply, ss     out of range                  DUT 2 at 0 degC and 1.8 V gave no count
supply, ff     1.027 degC per V              trimmed readings 26.73, 26.81, 27.30 and 26.79 degC at 1.4, 1.6, 1.8
                                             and 1.95 V
============== ============================= ======================================================================

At tt the residuals of the low end are +0.50, +0.84 and +2.60 degC at 25, 50 and 75 degC and those of the high end -1.55, -0.01 and +0.63 degC. One reading's deviation at 25 degC is 0.415 and 0.310 degC rms at the two ends, on either side of the noise study's 0.365 degC for the expected pair. Under a ramp of 1 degC per minute the reading that starts at 0 degC moves by +0.82 degC at tt and by +1.29 to +1.56 degC at ss, where it lasts about 675 s, and by under 0.1 degC from 25 degC up. The time-out fired nowhere at tt and ss. An earlier run of the same bench, with every discharge run again to 1.05 times past OUT2 (commit 6178357, ``signoff sim signoff/tsense256.toml trim --schematic``), read 5.734 degC at tt, and its residuals of the high end at tt were -0.90, -2.38 and -2.56 degC. The residuals therefore carry about 2 degC of numerical error between runs whose steps differ, larger than the 0.2% per count that the short runs above suggest, because the compensation and the ratio of two counts add the errors of three.

A discharge of a second or more can give no count, and the benches then print 1e9. In the failed runs both outputs rise on one time point, or X2 sets within tens of milliseconds after X1 snaps while VCL stands far above X2's threshold, under every setting of the repeat list. Which discharges fail changes with the stops. The runs of commit 6178357 failed at trim ss, where the reference at 0 degC gave no count, at trim ff, where the reference at 12.5 degC gave none, and at supply ss, and read supply at tt in range at 3.02 degC per V. The failure is at least partly numerical. The reference at tt, 27 degC and 1.6 V, which gave coincident edges in the CI run, keeps X2 clear (STAGE under 0.2 mV, Y at 1.600 V) with a stop of 1.4 s, in one session of the core with 500 points and in a deck of the old form with 500 and with 25,000 points. At ss, 0 degC and 1.8 V, however, a deck of the old form also sets X2 with stops of 70 and 100 s. There the reference takes about 65 s to reach VM1, X2 set near 0.43 V against its DC threshold of 0.242 V, and VCL rose by about 30 mV when X1 snapped, which fits X1's latched stage coupling into VCL through the enable pfets whose gates are on VCL, while X2's latch is held only by zero-VGS devices that pass femtoamperes at that corner. Whether that kick sets X2 on silicon is not settled, and the detector benches did not run a discharge this slow. The benches do not yet try a second stop when every setting fails at the first. At -40 degC the operating point of the whole core does not converge at gmin 1e-18 S, since gmin and source stepping both fail. In the CI run trim_wide stopped with that error at ss and printed out of range at tt, where the reference at 0 degC gave no count, and at ff, where the reference at 125 degC gave none, so the stretch row was not measured. The run of commit 6178357 stopped with the same error at tt.

The cross-checks run in tests/test_trim.py on the schematic at tt and 1.8 V with the expected pair, and the figures here are from the pytest stage of the CI run above. At 27 degC d1 / d2 from the bench's discharges is 0.1632, and the currents that VCL draws when held at the middle of DUT 1's window (0.436 V) with each DUT selected give 0.1650, 1.1% apart. The two channels alone give 0.1571, and the difference is the path leakage that both discharges carry. Their ratio gives n = 1.610 for the 77.09 mV of the expected pair, so a = 555.6 K. From 50 to 100 degC the compensated ln r grows by 0.2607 against 0.2304 on the ideal curve exp(-a/T). The ideal curve with n = 1.610 leaves residuals of +1.25, +1.76 and +1.38 degC at 25, 50 and 75 degC for the low end of the interval and +0.01, +0.22 and +0.30 degC for the high end, against the bench's figures above.

The dut_length fault lengthens the DUT to 0.18 um in a copy of the design file, so that netlist and layout both carry it. The trim bench then reads sigma(Vth) 19.63 mV from the fit and places the interval at 62.73 to 78.85 mV. At tt it read 6.80 degC, against 5.73 degC for the drawn DUT, on the code of commit 6178357 (``signoff sim signoff/tsense256.toml trim --schematic`` for the drawn DUT, and the bench's command on a patched copy built with ``make`` for the fault). The row fails without the fault too, so signoff's fault check cannot catch it yet, and the fault stands on signoff/pending. The layout generator draws the leaf quad clean for DUT lengths up to 0.18 um only. At 0.25 um its DUT strip outgrows the switch row, the metal1 joins of the leaves miss their contacts, and Magic reports li and metal1 spacing errors. tests/test_layout.py keeps that length as a listed miss.
