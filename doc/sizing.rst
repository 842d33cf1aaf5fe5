Sizing of the tsense256 path
============================

The selected DUT discharges VCL through four closed tree switches. Every n+ diffusion on the nodes of that path leaks into the substrate, every open branch hanging off the path draws or feeds a little current, and the path must let VCL fall through the detector window at every corner. This page gives the leakage inventory of the selected path, the stall and knee levels, and the off-branch leakage bench. The planned window is VM1 = 0.6 V and VM2 = 0.3 V, from the ``[window]`` table of designs/tsense256.toml.

Leakage inventory
-----------------

``bowtreesizer size`` lists every diffusion terminal on each node of the selected path for DUTs 0, 255, 37 and 198 and for the reference path, and simulates the junction current of each distinct diffusion at tt, ss and ff, at -40, 0, 27, 50, 75, 100 and 125 degC, with the node at VM1 and at VM2. Each diffusion is the drain of a device of its own model with gate, source and bulk at 0 V, and its current is that device's own drain junction ``[ibd]``. The kit's separate diode model is not used. The deck runs with gmin at 1e-24 S, because a path diffusion leaks about 1e-20 A at -40 degC. The results are in data/sizing/, made by ``bowtreesizer size designs/tsense256.toml --duts 0,255,37,198 --out data/sizing`` in 4 s.

Every DUT path and the reference path hold the same 27 diffusion terminals, 2.123 um2 and 24.39 um of drawn perimeter. The table gives the path of DUT 0 by node, with VCL at VM1 and tt.

================== ========= ========== ============== ============ ============
Node               Terminals Area (um2) Perimeter (um) 27 degC      100 degC
================== ========= ========== ============== ============ ============
VCL                6         0.487      5.68           2.2 fA       3.5 pA
N1_0               6         0.365      4.26           1.4 fA       2.2 pA
N2_0_0             6         0.365      4.26           1.4 fA       2.2 pA
N3_0_0_0           6         0.609      7.10           3.1 fA       4.8 pA
LEAF of XLEAF_0    3         0.296      3.09           1.3 fA       2.1 pA
whole path         27        2.123      24.39          9.5 fA       15.0 pA
================== ========= ========== ============== ============ ============

VCL carries the precharge source and the drains of the four level-1 switches and of the reference switch. N1 and N2 each carry the switch and keeper above them and the four shared drains of the node below. N3 carries the four leaf switches, whose drains the leaf cells do not share, and this is the largest node. The LEAF node carries the leaf switch, the leaf keeper and the DUT drain.

The path total is 0.23 aA at -40 degC, 0.24 fA at 0 degC, 9.5 fA at 27 degC, 0.14 pA at 50 degC, 1.7 pA at 75 degC, 15.0 pA at 100 degC and 103 pA at 125 degC. The junction parameters of the kit have no process corner, so tt, ss and ff give the same figures, and the level of the node changes them by less than 0.1%.

A hand sum at tt and 100 degC with 3 pA/um2 and 0.44 pA per um of drawn perimeter gives 17.1 pA against the simulated 15.0 pA, and tests/test_inventory.py holds the two within 20%. tests/test_extraction.py runs ``signoff extract`` on every drawn cell and compares the netlist's ad, as, pd and ps with Magic's, device by device. They agree exactly, since Magic splits a shared diffusion evenly between its two devices and counts the gate edge in the perimeter, as the netlist does.

Stall and knee levels
---------------------

tests/test_r1_stall.py builds one selected path from the project's own cells with the precharge device off, four closed switches, the open siblings at each level held by their keepers, and the open reference switch at level 1. The DUT sits at the weak end of rank n's 95% interval, +30.88 mV of delvto above the corner's own value, and 8 fF loads VCL. The stall level is the DC operating point of VCL, and a transient from 1.0 V must settle within 2 mV of it. The knee is the held VCL, swept from 0 V to VDD in 5 mV steps, at which the DUT drain first lags VCL by more than 10 mV. Above it the closed switches only follow as source followers. The stall level must lie at least 50 mV below VM2 and the knee at least 50 mV above VM1.

============= ======== ========= ========== ================ ========== ================
Corner        T (degC) VDD (V)   Stall (mV) VM2 - stall (mV) Knee (mV)  Knee - VM1 (mV)
============= ======== ========= ========== ================ ========== ================
tt            0        1.80      52.2       247.8            1342.8     742.8
tt            27       1.80      57.9       242.1            1332.4     732.4
tt, crossing  125      1.95      34.7       265.3            1399.9     799.9
ss            0        1.40      10.2       289.8            963.5      363.5
ss            0        1.80      13.9       286.1            1317.8     717.8
ss, crossing  100      1.40      2.9        297.2            876.2      276.2
ff            100      1.95      86.6       213.4            1448.1     848.1
ff, crossing  -40      1.40      38.7       261.3            1009.6     409.6
ff, crossing  0        1.95      65.6       234.4            1492.3     892.3
============= ======== ========= ========== ================ ========== ================

Every point meets both margins in the run of ``.venv/bin/python -m pytest -s tests/test_r1_stall.py``. A point that missed would be listed in the test as an expected failure naming the point and its level, and would go on signoff/pending. At tt, 27 degC and 1.8 V a hand estimate from the switch's threshold with body effect (0.953 V) and the characterised 82.8 mV per decade below the threshold current gives a knee of 1.342 V against 1.332 V simulated. The simpler VDD minus the threshold would put the knee 485 mV too low, because the switch passes femtoamperes about six decades below its threshold current.

The deck uses Gear integration and raised iteration limits. With the defaults the transient wandered by tenths of a millivolt at ss and 100 degC, and at ff and -40 degC ngspice fell back to a pseudo-transient operating point that put the knee about 150 mV low. The bench runner now fails any deck that falls back that way.

Off-branch leakage
------------------

The ``leakage`` bench of signoff/tsense256.toml measures the off_leakage row. signoff runs it as ``.venv/bin/python -m bowtreesizer.leakage`` at ff, 100 degC and 1.95 V on the netlist that it passes, which is the schematic until the core layout exists. The bench follows the closed switches from VCL to DUT 0, shifts that DUT by delvto to the weak end of rank n's 95% interval (rank 230, +30.88 mV), and holds VCL at VM1 and then at VM2. For each of the 13 open switches with a diffusion on the path (three at each level and the reference switch at level 1) it takes the channel current and the path-side junction, adds the magnitudes of the charging and of the discharging parts, and prints the worse share of the DUT current as ``off_branch_pct``. It rounds the share up, so a figure just over 5% never prints as 5.

=========== ============ ============ ============== ========
VCL         Charging     Discharging  DUT at rank n  Share
=========== ============ ============ ============== ========
VM1, 0.6 V  1.4e-5 pA    7.46 pA      43.8 pA        17.0%
VM2, 0.3 V  0.064 pA     7.46 pA      34.0 pA        22.1%
=========== ============ ============ ============== ========

The figures come from ``signoff run signoff/tsense256.toml``, where the bench adds 4 to 6 s. The row's limit is 5%, so it stays on signoff/pending. The open switches' junctions carry nearly all of it, and their hand sum J_A A + J_P (P - W) from the characterised densities is 7.457 pA, within 0.1% of the bench's. Cutting these diffusions is the subject of the path-structure study.

Path structures
---------------

At ss and 100 degC the path of today leaks 14.4 pA besides the DUT drain, against 0.84 pA of rank-n current at the weak end of its interval, so J / I is 17. The study compares structures that cut J itself. No structure is chosen yet, and the core still uses today's path.

The smallest path that the rules allow is drawn as tsense_leafquad, which holds the four leaves under one level-3 child. The leaf switches are paired on shared N3 drains, each keeper shares the LEAF diffusion with its switch, and the DUTs sit in strips of their own joined by met1. It is clean in drc, lvs, pex and lef, and Magic's extraction equals its netlist. Two sharings that the issue suggested do not pay. A DUT sharing an uncontacted diffusion with its switch needs 0.415 um between the gates (lvtn.3b), the length of today's contacted shared region. A single diffusion for all three leaf devices needs a T-shaped branch that leaks more than the two regions drawn. Today's node4 is already the least with straight strips, because every region holds two gates at the contacted minimum. The least width is 0.42 um for every device. The figures come from ``.venv/bin/python scripts/compare_leafquad_path.py``, which places one tsense_leafquad under each level-3 child of a copy of the core, and from signoff's area figure.

===================== ============= ============= ============== ============== ============
Path of DUT 0         Area (um2)    Perimeter     J at 27 degC   J at 100 degC  Leaf area
===================== ============= ============= ============== ============== ============
today                 2.123         24.39 um      9.5 fA         15.0 pA        8.28 um2
tsense_leafquad       1.827         21.30 um      7.6 fA         12.1 pA        5.44 um2
===================== ============= ============= ============== ============== ============

J here includes the DUT drain and is the same at every corner. The leaf area adds a quarter of the level-3 node4 to each leaf. The smallest path cuts J by 19% and the leaf area by 34%, but J / I at ss, 100 degC and VM2 only falls from 17 to about 14. The reference path would need a matching quad of its own, which is not drawn.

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

A rank pair placed lower in Vth moves J / I little. Of the scanned pairs whose compensated residual stays within 1 degC, (1, 184) has the largest rank-n current, 1.33 to 1.37 times that of (3, 230) at 100 degC, so J / I at ss, 100 degC and VM2 falls only from 17.2 to 12.5.

The bound brings J below the rank-n current at ss and 100 degC by a wide margin, so the follower is worth designing. Its transistor-level design (current, offset under mismatch, settling after the precharge, energy at tt, ss and ff) and the smallest-diffusion cells are not finished, and the choice is open.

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

Without mismatch the offset stays below 2 mV and J / I at ss, 100 degC and VM2 falls from 17.2 to -0.73. A free VCL settles at the same level from either side, so the loop does not latch high. Over one rank-n discharge at 27 degC the follower costs 2.3 pJ at tt, 3.6 pJ at ss and 1.8 pJ at ff at 1.8 V. Two checks miss and are listed in the test as expected failures. Thirty seeded tt_mm samples give an offset sigma of 8.4 to 8.7 mV, far beyond the 2 mV target, which would need about 160 times the area of the input pair and mirror, or an offset stored during the precharge. The settling after the precharge could not be simulated, because the transient stops near 0.3 ns with a time step too small at the deep n-well diode.
