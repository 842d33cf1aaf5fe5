Design review table
===================

Each row is a finding of the design review of the plan, with the case that fails, its severity, the fix, and the test or run that covers it here. Where a row is still open, it names the open issue that will cover it.

==== ============================== ======== ============================== ============================================================
No.  Failing case                   Severity Fix                            Test or run
==== ============================== ======== ============================== ============================================================
R1   off pfets on the path stall    high     keepers and precharge are      tests/test_structure.py checks that no pfet has a drain or
     VCL above VM2                           nfets                          source on a path node. tests/test_r1_stall.py checks the
                                                                            stall level and the knee at the finding's five points and at
                                                                            four crossings of the specification's ranges, with the DUT
                                                                            at the weak end of rank n. On the leafquad tree its run
                                                                            gives the highest stall level, 88.9 mV, at ff, 100 degC and
                                                                            1.95 V. The trim, supply and conversion benches on the
                                                                            extracted core wait for the core layout issue and the issue
                                                                            on the trim and supply benches.
R2   path junction leakage does not high     leakage reference path, shared The reference branch is in the core netlist, and
     cancel                                  diffusions, rank residual from tests/test_inventory.py checks that its path has the
                                             the full discharge currents    diffusions of a DUT path. ``bowtreesizer ranks`` computes
                                                                            the trimmed residual with the path leakage, with and without
                                                                            compensation, at tt, ss and ff. The run in "Results" of *The
                                                                            rank pair of tsense256* gives 0.17 to 0.32 degC with
                                                                            compensation and 14.4 to 25.7 degC without.
                                                                            tests/test_order.py and tests/test_ranks.py cover the study.
                                                                            The trim bench with the reference path is not built yet (the
                                                                            issue on the trim and supply benches).
R3   off-branch leakage budget      high     terminal currents, a shifted   The leakage bench of the sign-off reads 16.4% at ff and 100
     wrong by ten times                      rank-n DUT, magnitudes of both degC on the schematic of the leafquad tree (22.1% with
                                             parts                          single leaves), so the row stays pending.
                                                                            tests/test_leakage.py checks its sign handling, the 5% edge,
                                                                            bad inputs and its junction current against a hand sum. The
                                                                            run on the extracted core waits for the core layout issue,
                                                                            and the well that would cut the junctions for the issue on
                                                                            the well held at VCL.
R4   default gmin and missing areas medium   gmin 1e-18 S, ad, as, pd, ps   signoff sets gmin to 1e-18 S, and tests/test_bench.py checks
     swamp fA                                on every device                that the bench runner refuses a deck without gmin or with a
                                                                            larger one. tests/test_structure.py checks ad, as, pd and ps
                                                                            on every device of the core netlist.
                                                                            tests/test_r4_current.py checks the current split and shows
                                                                            the 10 fA floor.
R5   energy at tt only, starving    medium   zero-VGS loads in the          The detectors are latches with zero-VGS pfet loads. With the
     not realisable                          detectors, energy at all three reference rule (K = 16, M = 480, T = 16), signoff sim of the
                                             corners                        conversion bench reads 1.610 nJ at tt, 2.120 nJ at ss and
                                                                            8.083 nJ at ff at 27 degC and 1.8 V on the schematic, in the
                                                                            runs that "Energy of a reading" of *Sizing of the tsense256
                                                                            path* gives, so the row holds at every corner on the
                                                                            schematic. It stays pending only for want of the extracted
                                                                            core. tests/test_conversion.py checks one cycle at tt
                                                                            against C V^2 and the integrated supply current, and the
                                                                            reading's energy and time with one and with K reference
                                                                            discharges. The run on the extracted core belongs to the
                                                                            core layout issue.
R6   one clock and 24-bit counter   medium   sized counter with flags       Not built yet. The counter, its width, its flags and their
     do not cover the range                                                 tests belong to the control-logic issue.
R7   dut_length fault could not     medium   trim bench reads the DUT       The trim bench reads the DUT's W and L from the netlist that
     break the trim                          geometry                       it is given and takes sigma(Vth) there from the Pelgrom fit.
                                                                            The dut_length fault and its tests are in "Tests of the trim
                                                                            and supply benches" below. The fault is not caught yet,
                                                                            because the row already fails without it.
R8   selection takes far longer     low      rank m from the minimum, rank  ``bowtreesizer ranks`` counts 964 conversions in 4 passes
     than planned                            n from the maximum             for the chosen pair (3, 230), against 3,358 from the minimum
                                                                            only, and tests/test_order.py checks the count by hand. The
                                                                            sorter and its tests are not built yet (the control-logic
                                                                            issue), and neither is the Verilog-A selection run (the
                                                                            co-simulation issue).
==== ============================== ======== ============================== ============================================================

Cases from the second review
----------------------------

A second reading of the plan raised five cases, S1 to S5. Each held for the plan as it was then written. The table gives the rule that the project now follows and where it stands here.

==== ======================================== ============================================== ============================================================
No.  Case                                     Rule                                           Status
==== ======================================== ============================================== ============================================================
S1   subtracting the path leakage amplifies   the tool propagates shot noise and             The noise propagation of ``python -m bowtreesizer.noise``
     the shot noise of d0 and d2 to tens of   quantization of d0, d1 and d2 through r and    and its Poisson cross-check are in "Noise and resolution" of
     degC at ss and 100 degC                  chooses C_L, path leakage and averaging        *Sizing of the tsense256 path*, and the tests are in the
                                              together                                       section below. The study keeps K = 16 and no C_L, and with
                                                                                             the reference rule it sets M = 480 and T = 16. Three sigma
                                                                                             of the trimmed reading exceeds the noise budget at ss from
                                                                                             25 to 100 degC and at tt at 75 and 100 degC, so trim_error
                                                                                             stays pending with those points as risks. The trim bench
                                                                                             with noise belongs to the issue on the trim and supply
                                                                                             benches. The path part is in "Path structures" and "Choice
                                                                                             of structure", from scripts/compare_path_structures.py,
                                                                                             tests/test_wellbound.py and tests/test_follower.py. The
                                                                                             leafquad tree lowers J / I at ss, 100 degC and VM2 from 17.2
                                                                                             to 13.1. A well held at VCL is left to the issue on the well
                                                                                             held at VCL.
S2   OUT1 and OUT2 drive an unspecified load  OUT1 carries 10 fF and OUT2 12 fF with a       The conversion bench, the leakage bench and the detector
     with picoampere-starved stages           minimum inverter of the project's own, in      benches load both outputs so, and the conversion bench
                                              every bench, and the receiving gates count in  counts the receiving gates, which it feeds from VDD. The
                                              the energy                                     output edges are in the next section.
S3   the reference path is complete for only  the reference is closed only by SEL1_4 with    The core closes it only at that code, and the conversion
     one lower select code                    SEL2_0, SEL3_0 and SEL4_0, and the controller  bench drives that code for the reference.
                                              and every bench drive that code with SEL1_4    tests/test_structure.py checks all 64 lower codes under
                                                                                             SEL1_4, and tests/test_inventory.py that the reference path
                                                                                             has the diffusions of a DUT path. The switch controller and
                                                                                             its test are not built yet (the control-logic issue).
S4   the compensated ratio was the reciprocal r = d1 (d0 - d2) / (d2 (d0 - d1)) = I2/I1, the core.ratio forms r for the noise study, the trim bench and
     of the ratio that the trim is designed   rising ratio, everywhere                       the supply bench. Its tests are in "Tests of the trim and
     for                                                                                     supply benches" below. The logic test of the quotient is not
                                                                                             built yet (the control-logic issue).
S5   whether d0 is measured depended on a     the reference is converted in every reading    The conversion bench converts the reference in every
     corner and temperature that the chip     under one time-out, M times DUT 2's whole      reading, counts its time-out from the release of PRE and
     does not know                            cycle, both counted from the release of PRE,   counts its wait in time and energy. tests/test_conversion.py
                                              and 1/d0 is zero only on time-out              checks a reference that stops at its time-out, with and
                                                                                             without OUT1, and one that ends before it. The noise study
                                                                                             applies the same rule, sets M = 480 from the step that the
                                                                                             time-out leaves, and tests/test_noise.py checks that 1/d0 is
                                                                                             dropped only past the time-out. The logic and the trim bench
                                                                                             are not built yet (the control-logic issue, the issue on the
                                                                                             trim and supply benches).
==== ======================================== ============================================== ============================================================

Findings on the detectors
-------------------------

Two findings concern the edges that the detectors give the control logic.

==== ======================================== ============================================== ============================================================
No.  Finding                                  Fix                                            Test or run
==== ======================================== ============================================== ============================================================
S2   no load on OUT1 and OUT2, so every row   a minimum inverter and 10 fF on OUT1, 12 fF on The conversion bench of the sign-off at tt, ss and ff, and
     could pass with a core that cannot drive OUT2, in every bench, and an output edge       the edge bench of ``python -m bowtreesizer.detector``.
     its counter                              driven by unstarved devices                    tests/test_detector.py checks the edges of X2 at ff under 1
                                                                                             us and the charge of its rising edge by hand. The conversion
                                                                                             bench cannot resolve the rising edges, because its step
                                                                                             grows to milliseconds.
T1   a starved output stage costs hundreds of the latch, whose OUT edge unstarved devices    The edge bench of ``python -m bowtreesizer.detector
     nanojoules per edge                      drive once it regenerates                      --structures latch`` at tt, ss and ff gives rising edges of
                                                                                             2.1 to 14.9 ns in the run given in "Detectors" of *Sizing of
                                                                                             the tsense256 path*. tests/test_detector.py checks X2's
                                                                                             edges at ff, and the conversion bench counts the energy of
                                                                                             the chosen latch.
==== ======================================== ============================================== ============================================================

Tests of the noise study
------------------------

``python -m bowtreesizer.noise`` propagates the noise of the reading and chooses K, M, the reference ratio and C_L. These tests in tests/test_noise.py stand for the noise part of S1 and for S5, T2, T3 and T5.

==== ============================================================================================================
No.  Test
==== ============================================================================================================
S1   A trimmed reading at ss and 50 degC with the chosen K, M, ratio and C_L, propagated from the record of the
     study, agrees with 2,000 seeded readings drawn from Poisson arrivals of electrons at the DUT channel, the
     path junctions and both detectors' stages within 10% (3.204 against 3.235 degC rms). Because the 100 degC
     trim reading dominates there, a second test holds the trimmed deviation at tt and 25 degC, where all three
     readings weigh, to the hand sum of 0.365 degC for the reading and 0.309 and 1.01 degC for the trim readings
     weighted by 0.75 and 0.25, which gives 0.501 degC rms. The chooser is tested just inside and just past the
     energy limit, the time limit and the noise budget, in both orders of its candidates, and with garbled or
     missing points, which fail.
S5   The ratio drops 1/d0 only where the reference's whole cycle exceeds M times DUT 2's, checked just past and
     just short of the time-out.
T2   The temperature at which the time-out fires is interpolated at each corner and reported, and the test holds
     it to hand figures for a crossing in either direction, for no crossing and for a time-out over the whole
     range. The step that the time-out leaves sets M, tested just inside and past its 0.5 degC limit. The step
     includes the jump of the trimmed reading where the time-out starts to fire, which a test holds to a hand
     figure from counts interpolated to the firing temperature.
T3   The order of the 3 K single discharges repeats DUT 1, DUT 2, reference, reference, DUT 2, DUT 1, and the
     test checks that each kind has the same mean position, so that a linear drift cancels, and that an odd K
     fails. With one reference discharge the order keeps the first and leaves out the later ones, and the test
     checks that DUT 1 and DUT 2 keep the same mean position and that no other count of reference discharges is
     accepted. The reading under a ramp belongs to the trim bench.
T5   The tool's noise density of one zero-VGS lvt DUT, from its simulated current at tt and 27 degC, equals the
     density of Poisson arrivals of its electrons within 10%, and so equals 2qI (7.424e-32 against
     7.471e-32 A^2/Hz at 231.7 fA).
==== ============================================================================================================

Review after the first sizing results
-------------------------------------

The first sizing results led to a further review of the reference's time-out, the off-branch row, the conversion time and the energy. Its findings are U1 to U5. The plan carries each fix, the figures of U4 are corrected there, and the locked row carries the record of U5. The conversion bench, the noise study and the budget now cover U1, U3 and U4. Each row names what is left and the open issue that will cover it.

==== ======================================== ======================================== ============================================================
No.  Finding                                  Fix                                      Test or run
==== ======================================== ======================================== ============================================================
U1   In a well held at VCL the reference      The time-out is M times DUT 2's whole    The conversion bench counts the time-out from the release of
     keeps only its own drain junction, whose cycle, both counted from the release of  PRE, M times DUT 2's cycle from the release of PRE to OUT2.
     current can turn negative near VM2, so   PRE. The follower's budget counts the    tests/test_conversion.py adds a 30 pA source that charges
     the reference may never reach VM1. A     reference's wait and the sign of J at    the reference leaf
     time-out that starts at the reference's  VM2.                                     (tests/cases/reference_charging_source.spice) and runs the
     OUT1 then bounds nothing.                                                         reference at ff, 100 degC and 1.8 V under a 5 ms time-out.
                                                                                       VCL never reaches VM1 and the cycle ends at the time-out
                                                                                       counted from PRE. Unit tests cover a timed-out reference
                                                                                       with and without OUT1, a stalled reference that runs on to
                                                                                       its time-out and the extra runs under a long time-out. On
                                                                                       the core with the well, in the first record of the well in
                                                                                       designs/attempts/, the reference's time-out at ff and 27
                                                                                       degC came to 22.7 s, 480 times DUT 2's cycle, which the
                                                                                       energy row cannot carry, so the well needs its own M. The
                                                                                       tsense_ctrl test of the time-out belongs to the control-
                                                                                       logic issue.
U2   The follower's budget for the off-branch Three sigma of the offset within about   tests/test_follower.py runs the second follower,
     row was wrong in its offset, its sink    6.5 mV, the whole well current in the    tsense_follower, with the kit's resistor-free pw2dn diode
     current and its settling model. The open sink, the open switches' channels in the and its ps2dn diode on 2,120 um2 of well. Thirty tt_mm
     switches' channels grow in the well, the well counted, settling with the kit's    samples give the offset's sigma, and three sigma plus the
     well draws far more than its deep n-well resistor-free well diode, and the input  offset at ff and 100 degC must stay within 6.5 mV. With the
     junction, and the combined library's     capacitance counted in C_eff and energy. well that far off VCL the leafquad path at ff, 100 degC and
     pw2dn does not simulate a large well.                                             VM2 must stay within 5%, and the same path with the well at
                                                                                       VSS reads 16.41% against 16.38% from the leakage bench. A
                                                                                       precharge and discharge at DUT 1's slope gives the lag and
                                                                                       about 1 fF on VCL, and a known 10 fF on the same ramp reads
                                                                                       10.00 fF. Expected failures: three sigma within 2 mV, and
                                                                                       the lag after the precharge within 2 mV.
                                                                                       tests/test_well_core.py reads 1.147% from the leakage bench
                                                                                       on the core with the well and converts DUT 1 and DUT 2
                                                                                       there, with d1 / d2 held to the passive core's within 5%.
                                                                                       *Sizing of the tsense256 path* gives the figures. The energy
                                                                                       with the reference in the well keeps the well out of the
                                                                                       chosen design, and the review of the isolated well below
                                                                                       adds F1 to F8.
U3   A count of reference cycles keyed on d0  The number of reference cycles is keyed  A reading takes one reference discharge when the first gives
     alone starves ss, because d0 is about    on the measured d0/d2.                   d0 at least T = 16 times d2 or times out, and K otherwise
     the same at every corner while J / I                                              (core.reference_discharges, used by the conversion bench and
     differs about a hundredfold between ss                                            the noise study). Tests hold the rule just short of and past
     and ff.                                                                           the ratio, on a time-out, and on missing or garbled counts,
                                                                                       which fail. In the noise propagation ss keeps 16 reference
                                                                                       discharges at every temperature (d0 / d2 of the counts at
                                                                                       most 5.79), and the conversion bench reads d0 / d2 = 2.348
                                                                                       at ss, 27 degC and 1.8 V, where the reading keeps 16.
U4   Four figures of the first sizing results Corrected in the plan, in "The sensor    The budget table in doc/sizing.rst comes from python -m
     did not add up. They were the floor of   core" and "Energy per conversion".       bowtreesizer.budget. tests/test_budget.py holds the current
     the reference's cycle, the reference's                                            of the 256 unselected DUTs at ff, 27 degC and 1.8 V to 256
     share of the ff reading, the time-out                                             single DUTs with their drains at the held leaf level within
     step in degC and J / I at ss and 0 degC.                                          5%, and checks that the energy parts add up to the reading.
U5   The conversion-time row's out_of_reach   The locked row names the three recorded  The locked row names the three patches in designs/attempts/,
     entry did not exist, because signoff     attempts, and the pending reason gives   and each patch begins with what it changed, its figure at
     takes it only on the locked row.         the bound and the best figure.           ss, 0 degC and 1.4 V and the commands that measured it.
                                                                                       scripts/conversion_bound.py integrates C dV / I over the
                                                                                       swing and gives 18.8 s per reading without averaging, and
                                                                                       tests/test_conversion.py holds it to a hand figure. The row
                                                                                       prints as failed at 861013 ms on the schematic and stands on
                                                                                       its pending rows. signoff takes the records only for a row
                                                                                       measured on the extracted core, so neither its normal run
                                                                                       nor a release run printed anything about them. That waits
                                                                                       for the core layout issue.
==== ======================================== ======================================== ============================================================

Review of the reference rule
----------------------------

Before the reference rule was built, one reviewer who had only the plan, the specification and the proposal reviewed it, working by hand and with two short ngspice runs of single devices on the combined models (gmin 1e-18 S, drawn diffusion areas). The proposal was one reference discharge when the first gives d0 at least T times d2 and K otherwise, with the time-out counted from PRE and T, K and M chosen by the noise study. The rule was built with the fixes below.

==== ======================================== ======== ======================================== ========================================================
No.  Finding and failing case                 Severity Fix                                      Test or run
==== ======================================== ======== ======================================== ========================================================
V1   The proposal's own tie-break, the least  high     T is the least candidate from 16 up      tests/test_noise.py holds the least ratio just inside
     three sigma, takes the largest ratio              under which no trimmed deviation grows   and past the growth limit and the energy limit with the
     that the energy row admits, T = 128. At           by more than 10% against K reference     margin, and in both orders of its candidates. signoff
     ff, 27 degC and 1.8 V d0 / d2 is about            discharges and the energy stays within   sim of the conversion bench reads d0 / d2 = 17.61 at tt
     188, and at the weak end of rank n's              20 nJ at every corner with d0 / d2       and 149.3 at ff (27 degC, 1.8 V). With DUT 2 at rank
     interval (d2 longer by 1.40) about 134,           halved. The noise study takes T = 16, so 237, near the weak end of rank n's interval, the bench
     so 5.7% more, about 1 K, tips ff into K           that tt and ff at 27 degC take one       reads 16.27 and 1.660 nJ at tt. Beyond that tt takes K
     reference discharges and 117.5 nJ.                reference discharge.                     reference discharges, about 15 nJ, within the limit. The
                                                                                                bench was not run at the ends of the whole Delta-Vth
                                                                                                interval.
V2   A single reference discharge at the      medium   The design file refuses a ratio under    tests/test_design.py refuses 8 and 24.
     start of the reading does not cancel a            16. Where the single branch is taken (d0 tests/test_noise.py checks the order with one reference
     linear drift. With T = 8, the ss trim             / d2 of 16 or more), the reviewer's      discharge. The reading under the ramp belongs to the
     reading at 0 degC and 1.8 V (d0 / d2 of           figure for the ramp error over 0 to 100  trim bench (the issue on the trim and supply benches).
     8.21 whole cycles) would take either              degC at 1.8 V is 0.03 degC at most. The
     branch at random, and in the single               order keeps DUT 1 and DUT 2 on the same
     branch a ramp of 1 degC per minute moves          mean position. Placing the one reference
     it by 1.2 to 2.8 degC.                            discharge in the middle of the reading,
                                                       with the branch taken from the previous
                                                       reading, was not adopted.
V3   The control logic must scale the single  medium   Scale the single d0 by K, compare d0     Not built yet. The logic and its tests belong to the
     d0 against sums of K counts, or r is off          shifted right by log2 T with d2, and     control-logic issue.
     by about 200 degC at 27 degC, and a               treat a time-out, a zero d0 and a
     shifter that forms T d2 at the count              saturated d0 as d0 at least T d2.
     width wraps and sends ss into the single
     branch.
V4   The time-out is M times DUT 2's whole    low      Store DUT 2's whole-cycle count once and Not built yet (the control-logic issue).
     cycle, up to 480 x 6.81 s at ss, 0 degC           count M repeats of it, or state the
     and 1.4 V, about 3.8e10 counts of the             wider counter and its area.
     slow end's clock, which a counter of the
     count width cannot hold.
V5   Counted from PRE, the time-out fires at  low      The chooser now checks the jump at the   tests/test_noise.py checks the jump against a hand
     ff near 23 degC for M = 240, where                firing temperature too. It gives 1.44,   figure. Both sides of the firing temperature belong to
     dropping 1/d0 moves the reading by about          0.68 and 0.32 degC for M = 120, 240 and  the trim bench.
     0.5 degC, on the chooser's limit, while           480, so M = 480, which fires at ff and
     the study looked only at its five                 12.2 degC.
     points.
==== ======================================== ======== ======================================== ========================================================

The reviewer also found that at ff the reference device, with its far diffusion on VDD, charges its leaf through its reverse-biased channel, by 0.58 fA at 27 degC and 79 fA at 100 degC with VCL at 0.3 V, a current that the DUT paths do not carry. At ff and 100 degC it is about 0.46% of the path leakage, about 0.5 degC of reading. The trim and leakage benches should report it on its own.

Review of the isolated well
---------------------------

Before the well was put into the core, one reviewer who had only the plan, the specification and the proposed change reviewed it. The change put every tree switch, keeper and the precharge nfet in an isolated p-well that the second follower holds at VCL, left the DUTs and the reference device in the substrate, and gave the follower bench's figures. The reviewer simulated the follower from the change's table in ngspice on the combined models (gmin 1e-18 S, drawn diffusion areas, one thread), with DC sweeps of the offset, 40-sample Monte Carlo runs at tt_mm and ff_mm and checks of the diode capacitances. The reviewer's transient of a precharge step did not converge, so the settling figures of F1 are computed from the simulated currents. The findings are F1 to F8. The well was not adopted, and the table gives where each stands.

==== ======================================== ======== ======================================== ========================================================
No.  Finding and failing case                 Severity Fix                                      Test or run
==== ======================================== ======== ======================================== ========================================================
F1   The well cannot follow the precharge.    high     Fixed in part. The core joins the well   tests/test_well_core.py converts DUT 1 and DUT 2 on the
     Computed from the follower's operating            to VCL while PRE is asserted, the        core with the well. A transient of the interleaved
     point: the pull-up gives 0.86 nA at tt            follower holds GATE at VSS and lifts the sequence that checks the well at every VM1 and VM2
     and 27 degC and about 0.09 nA at ss,              deep n-well meanwhile, and the core then crossing, as the reviewer proposes, is not built.
     against about 0.95 pF of rising well, so          converts at tt, ss and ff. After PRE the
     lifting the well from VM2 to the                  well still rises ahead of the loop and
     precharged level takes about 1 s at tt            drags VCL up by 0.15 to 0.34 V before
     while DUT 1 reaches VM1 in about 13 ms.           OUT1. Three earlier attempts without
                                                       these devices are recorded in
                                                       designs/attempts/.
F2   The off-branch row at three sigma has no high     Checked and found to hold on this bench. data/follower/ff_mm_100c_200_s4242.json and
     margin. Forty ff_mm samples at 100 degC           200 ff_mm samples at 100 degC give a     tt_mm_100c_200_s4242.json from python -m
     gave a sigma of 2.85 mV (seed 4242) and           sigma of 1.74 mV and at most 3.58% on    bowtreesizer.follower mismatch, and
     2.39 mV (seed 777), against 2.06 to 2.10          the path at the mean plus or minus three tests/test_follower_spread.py, which reads them and
     mV from 30 tt_mm samples, and the mean            sigma, and 200 tt_mm samples 1.67 mV and holds the row.
     plus three sigma reaches 4.9 to 5.35% on          3.47%. Two scratch decks of 40 ff_mm
     the path.                                         samples gave 1.96 mV (seed 4242) and
                                                       1.90 mV (seed 777), so the review's
                                                       figures were not reproduced.
F3   J / I2 at ss and 100 degC changes sign   high     Not fixed. The follower would need three The expected failure of tests/test_follower.py for 2 mV
     across three sigma of the offset, -2.3            sigma within about 2 mV.                 at three sigma.
     to +2.5, so J is negative in 5 to 15% of
     chips, the reference times out there,
     and DUT 2 stalls above VM2 in 0.3 to
     1.4%.
F4   The energy row cannot carry the          high     Not fixed. The well needs its own M and  The first record of the well in designs/attempts/ shows
     reference's wait. In the well the                 reference rule, chosen with the          a time-out of 22.7 s at ff.
     reference always times out, and at ff             follower's bias.
     and 27 degC each unit of M costs about
     0.195 nJ with the follower's 7.1 nA, so
     M can be at most about 84, where the
     time-out step is 1.5 to 2.2 degC.
F5   The follower's supply does not follow    medium   Checked here. REF is one 8.4/0.15 um     tests/test_follower.py prints the supply at each corner.
     from its table. REF as twenty fingers of          device in the schematic and the layout   A test of the mirror ratios against the design intent is
     0.42/0.15 um draws 11.9 pA and as one             and carries 54 pA at tt and 27 degC. The not built.
     8.4/0.15 um device 59 pA, and the                 kit bins the pfets by width, so the
     follower drew 1.07 nA at tt and 27 degC           mirrors do not copy by their width
     in the reviewer's run.                            ratios. In the run of the first sizes
                                                       the tail carried 0.57 times PB and the
                                                       58.8 um pull-up 4.0 times. The pull-up
                                                       is now seven devices of 8.4/1 um in the
                                                       schematic, as the layout draws them.
F6   The split leaf quad gives each DUT a     medium   Not fixed. tsense_wellquad keeps the DUT None yet.
     contacted drain in the substrate, which           drains of tsense_leafquad, which were
     leaks 0.56 to 1.1 times I2 at ss and 100          already contacted, so the DUT drain
     degC, outside the well's protection.              junction stays in J.
F7   The deep n-well driver loses its bias.   medium   Not fixed. The loop bench reads DNW 70   tests/test_follower_loop.py asserts DNW above WELL at
     At ss and 100 degC DNW sat 48 to 50 mV            mV below WELL at ss and 100 degC at VM1  every point and lists ss at 100 degC as an expected
     below WELL, forward-biasing the p-well            and VM2, and 457 to 674 mV above it at   failure.
     to deep n-well junction.                          the other five points.
F8   The loop's phase margin is about 21 to   medium   Not fixed. The AC loop gain, broken at   tests/test_follower_loop.py asserts 45 degrees at every
     37 degrees, computed in weak inversion            INW's gate, gives 27 to 36 degrees at    point and lists all six as expected failures. The
     with the keepers' well capacitance                the six points. A Miller capacitor of    variants come from scripts/follower_variants.py.
     counted.                                          120 fF gives 47 to 53 degrees and halves
                                                       the unity-gain frequency, and three
                                                       pull-up devices instead of seven give 8
                                                       to 18 degrees.
==== ======================================== ======== ======================================== ========================================================

The reviewer found that no second operating point of a free VCL exists near VDD in DC, because above the input pair's range the third input pulls the well below VCL. The offset without mismatch is small at every point that the reviewer ran, the resistor-free diode gives 0.66 pF for 2,120 um2 at 1 V, the lag under each DUT's own slope cancels in r to first order, and a time-out counted from PRE still bounds the reference's wait. The reviewer also saw ngspice accept an operating point with the well at 0 V at gmin 1e-18 S, which zero-volt sources in the drains of the pull-up and the sink removed. The follower bench starts each follower from node sets near its working point and reaches the well's lumped load through 0 V sources of its own.

Tests of the trim and supply benches
------------------------------------

``python -m bowtreesizer.trim`` and ``python -m bowtreesizer.supply`` are the trim, trim_wide and supply benches of the sign-off. *Sizing of the tsense256 path* gives their method and figures in "Error after the trim". These tests in tests/test_trim.py and the runs below cover R7, S4, T2, T3 and T4.

==== ============================================================================================================
No.  Test or run
==== ============================================================================================================
R7   The bench takes the interval of Delta-Vth at the sigma(Vth) that the fit gives for the netlist's DUT, and a
     test holds its ends to the committed rank record at the drawn DUT and shows that a longer DUT narrows them
     by the square root of the length. The dut_length fault lengthens the DUT to 0.18 um, the longest that the
     leaf quad's layout draws clean, so signoff's fault run builds netlist and layout from it. A listed miss in
     tests/test_layout.py keeps the leaf quad at 0.25 um, where Magic reports spacing errors. The fault cannot
     turn spec:trim_error from pass to fail while the row fails without it, so it stands on signoff/pending.
S4   core.ratio equals I2/I1 by hand for currents with a path leakage, rises from 0 to 100 degC, turns into its
     reciprocal when d1 and d2 are exchanged, and changes when d0 and d2 are exchanged. The trim arithmetic
     gives the residual of the ideal curve exp(-a/T) by hand at three values of a. On the simulated core at tt,
     ln r grows from 50 to 100 degC by 0.2607 against 0.2304 for the ideal curve with the same Delta-Vth and n,
     and d1 / d2 at 27 degC is 0.1632 against 0.1650 for the currents that VCL draws at the middle of the
     window with each DUT selected.
T2   Where the time-out changes state between two temperatures at either end of the interval, the bench adds the
     midpoint until the two nearest temperatures lie within 6.25 degC, and reports the error on both sides. A
     test finds the pair at each end from canned states. At ff the run of commit 6178357 found the reference
     timed out at 0 degC and finished at 25 degC at both ends, added 12.5 degC and got no count from the
     reference there, and the CI run of commit 98ff621 got none at 25 degC, so no run has read both sides yet.
T3   The bench computes one reading from each temperature under a ramp of 1 degC per minute in the interleaved
     order, with counts and cycles interpolated between the simulated temperatures. Tests show that a still die
     and flat counts give no error, and hold the interpolation to a hand figure.
T4   The trimmed deviation is sigma(T)^2 + (1 - x)^2 sigma(0)^2 + x^2 sigma(100)^2, from the trim readings' own
     noise, and a test holds it and the error to hand figures at 50 degC. The worst row is picked correctly in
     both orders of two rows and on a tie.
==== ============================================================================================================
