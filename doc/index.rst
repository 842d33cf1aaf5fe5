bowtreesizer user guide
=======================

The design
----------

tsense256 holds 256 DUTs of nfet_01v8_lvt (0.42/0.15 um) with gate, source and body on VSS. A 4-ary tree of nfet_01v8 switches connects one DUT drain at a time to VCL. Each switch has an nfet keeper from VDD to its child node, driven by the complement of the switch's select, so no p+ diffusion touches a discharge path. An nfet precharges VCL when PRE is high. When PRE falls, the DUT's zero-VGS current discharges VCL, and the detectors X1 and X2 raise OUT1 and then OUT2 as VCL falls through their thresholds. A fifth level-1 branch ends in a reference device, which has the DUT's layout but its far diffusion on VDD, so its discharge measures the path leakage alone.

Ports of tsense256
------------------

SPICE names bit i of the bus SEL1 as ``SEL1_i`` and bit i of its complement SEL1_N as ``SEL1_N_i``, because ngspice reads brackets in a node name as a vector index.

============================== ========= ==================================================
Port                           Direction Description
============================== ========= ==================================================
VDD                            supply    1.4 to 1.95 V
VSS                            ground    substrate, DUT gates, sources and bodies
SEL1_0 to SEL1_4, SEL1_N_x     input     one-hot level-1 select and complement, bit 4 is the reference
SEL2 to SEL4, and complements  input     one-hot selects of levels 2 to 4, bits 0 to 3
PRE                            input     precharge, active high
VCL                            analog    the discharged node
OUT1, OUT2                     output    rise when VCL falls below the X1 and X2 thresholds
WELL                           analog    isolated p-well of the tree, held at VCL by the
                                         follower, only with well = true
DNW                            analog    deep n-well under WELL, only with well = true
============================== ========= ==================================================

DUT k is selected by SEL1_(k / 64), SEL2_((k / 16) mod 4), SEL3_((k / 4) mod 4) and SEL4_(k mod 4). The reference is index 256 of the same rule, so it is selected by SEL1_4, SEL2_0, SEL3_0 and SEL4_0. Its open siblings at level 4 are stub leaves with a switch and a keeper and no device. Level 4 is built from quads of four leaves, tsense_leafquad under each level-3 child and tsense_refquad on the reference branch, which the ``[tree]`` table of the design file selects. doc/sizing.rst gives the comparison that chose them.

A reading
---------

A reading converts DUT 1 and DUT 2 of the rank pair K = 16 times each, interleaved as DUT 1, DUT 2, reference, reference, DUT 2, DUT 1. The first reference discharge follows the first of DUT 2. If its count d0 is at least T = 16 times DUT 2's count d2, or it times out, the reading keeps that one reference discharge and leaves out the later ones. Otherwise it takes K of them. The reference's time-out is M = 480 times DUT 2's whole cycle, both counted from the release of PRE, and a timed-out reference counts as 1/d0 = 0. The reading forms r = d1 (d0 - d2) / (d2 (d0 - d1)) from the mean counts. K, M and T are in the ``[conversion]`` table of the design file.

Central cells
-------------

================== ========================================================== =========
Cell               Devices                                                    Layout
================== ========================================================== =========
tsense_leaf        leaf switch, keeper, DUT (DUT and switch share the LEAF    drawn
                   diffusion, 0.415 um between their gates for lvtn.3b),
                   kept for the path comparison and not placed in the core
tsense_refleaf     leaf switch, keeper, reference device, for the comparison  drawn
tsense_stub        leaf switch and keeper, for the comparison                  drawn
tsense_switch      one switch and its keeper, sharing the CHILD diffusion      drawn
tsense_node4       four switches and their keepers, switches paired on shared  drawn
                   PARENT diffusions, keepers sharing the CHILD diffusions
tsense_leafquad    four leaves, leaf switches paired on shared PARENT         drawn
                   diffusions, keepers sharing LEAF, DUTs in strips of
                   their own
tsense_refquad     tsense_leafquad with the reference device on LEAF0 and     drawn
                   stubs on LEAF1 to LEAF3
tsense_detector_x1 latching detector X1 on two diode-connected nfets, cleared  drawn
                   by PRE, threshold near 0.54 V at tt and 27 degC
tsense_detector_x2 latching detector X2, cleared by PRE, threshold near       drawn
                   0.32 V at tt and 27 degC
tsense_follower    well follower: zero-VGS lvt bias, pfet input pair in       drawn
                   n-wells on its tail, long nfet mirror, sink, pull-up, deep
                   n-well driver, clear and lift during PRE, 30 fF MIM
tsense_well        one isolated p-well with its p+ tap ring in a deep n-well  drawn
                   with its n-well ring, no device
tsense_wellquad    tsense_leafquad with its switches and keepers on WELL,     not yet
                   only with well = true
tsense_wellrefquad tsense_refquad with its switches and keepers on WELL, only not yet
                   with well = true
================== ========================================================== =========

Benches
-------

The benches are ngspice decks in bowtreesizer/benches/. bowtreesizer/bench.py writes each deck into its own folder under build/bench_runs/ and runs ngspice with gmin at 1e-18 S and one thread. It fails on a missing or garbled result and on any error that ngspice prints.

The current-split bench reads one DUT's drain-terminal current at VDS = 0.3 V through a voltage source at tt, ss and ff and at 0, 27 and 100 degC. It equals the channel current plus the drain junction and gate-induced currents within 3%, and in the run of ``pytest -s tests/test_r4_current.py`` within 0.003%. Without ad, as, pd and ps the drain junction sits at a fixed 10 fA, which is five times the whole DUT current at ss and 0 degC. The drawn areas are therefore required on every device.

The stall bench holds one selected path with the DUT at the weak end of rank n and finds the level at which VCL stops falling and the knee of the closed switches, at the three corners and four crossings. sizing.rst gives its results with the leakage inventory and the off-branch leakage bench.

The detector benches of ``python -m bowtreesizer.detector`` sweep each detector alone and drive its input through the threshold at the rank-n slope with a 20 ns step. The conversion bench ``python -m bowtreesizer.conversion`` runs one precharge and discharge of DUT 1, DUT 2 and the reference through the whole core and gives the energy and time of one reading. The noise study ``python -m bowtreesizer.noise`` propagates the shot noise of every discharge through r, chooses K, M, the reference ratio and C_L and gives the resolution of a reading. The energy budget ``python -m bowtreesizer.budget`` splits the energy of a reading by source. sizing.rst gives all four.

Running it
----------

On a fresh clone ``make`` first creates a virtual environment in ``.venv`` and installs the package with its pinned versions. It reinstalls them whenever pyproject.toml changes. You run ``make`` to write the netlists into build/netlist/ and the layouts into build/layout/. ``bowtreesizer emit`` writes only the netlists. Magic also writes a LEF view of each drawn cell into build/lef/. Every drawn cell labels its ports in the top cell, PARENT, CHILD and VDD on met1 and the selects and VSS on li1. You run ``make test`` for the tests and the sign-off. The design file reader refuses, naming the file and the key, a missing key, a wrong type, an unknown device, a width or length below the model's least bin and a kit that is not under ``$PDK_ROOT``.

Further pages
-------------

============================ ==========================================================
Page                         Contents
============================ ==========================================================
characterisation.rst         threshold mismatch, zero-VGS current and junction leakage
ranks.rst                    the rank pair, its Delta-Vth interval and trimmed residuals
sizing.rst                   leakage inventory, stall and knee levels, off-branch leakage,
                             path structures, detectors, energy and conversion time, noise
                             and resolution
design_review.rst            the project's review table
============================ ==========================================================
