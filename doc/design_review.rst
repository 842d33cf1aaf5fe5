Design review table
===================

Each row is a finding of the design review of the plan, with the case that fails, its severity, the fix, and the test or run that covers it here.

==== ============================================ ======== ============================================ ==================================================
#    Failing case                                 Severity Fix                                          Test or run
==== ============================================ ======== ============================================ ==================================================
R1   off pfets on the path stall VCL above VM2    high     keepers and precharge are nfets              tests/test_structure.py checks that no pfet has a terminal on a path node. tests/test_r1_stall.py checks the stall level and the knee at the three corners and four crossings with the DUT at the weak end of rank n, worst stall 88.9 mV at ff 100 degC 1.95 V on the chosen leafquad tree
R2   path junction leakage does not cancel        high     leakage reference path, shared diffusions    the reference branch is in the core netlist and its select is tested. The rank study and trim bench are not built yet
R3   off-branch leakage budget wrong by ten times high     terminal currents, a shifted rank-n DUT      the leakage bench of the sign-off reads 16.4% at ff and 100 degC on the leafquad tree (22.1% with single leaves), so the row stays pending. tests/test_leakage.py checks its sign handling, the 5% edge and bad inputs
R4   default gmin and missing areas swamp fA      medium   gmin 1e-18 S, ad, as, pd, ps on every device signoff sets gmin 1e-18 S. tests/test_structure.py checks ad, as, pd and ps on every device. tests/test_r4_current.py checks the current split and shows the 10 fA floor
R5   energy at tt only, starving not realisable   medium   zero-VGS loads in the detectors              latching detectors with zero-VGS loads. The conversion bench of the sign-off gives the energy at tt, ss and ff, and tests/test_conversion.py checks one cycle at tt against C V^2 and the integrated supply current
R6   one clock and 24-bit counter do not cover    medium   sized counter with flags                     not built yet (control logic)
R7   dut_length fault could not break the trim    medium   trim bench reads the DUT geometry            not built yet (trim bench and fault)
R8   selection takes far longer than planned      low      rank m from the minimum, rank n from the max not built yet (sorter)
==== ============================================ ======== ============================================ ==================================================

Cases from the second review
----------------------------

A second reading of the plan raised five cases. Each held for the plan as it was then written. The table gives the rule that the project now follows and where it stands here.

==== ============================================ ================================================== ==================================================
#    Case                                         Rule                                               Status
==== ============================================ ================================================== ==================================================
1    subtracting the path leakage amplifies the   the tool propagates shot noise and quantization    not built yet. The noise propagation and the trim
     shot noise of d0 and d2 to tens of degC at   of d0, d1 and d2 through r and chooses C_L, path   bench with noise are open, and trim_error stays on
     ss and 100 degC (S1)                         leakage and averaging together                     signoff/pending. The path part is studied in
                                                                                                     sizing.rst by tests/test_wellbound.py,
                                                                                                     tests/test_follower.py and
                                                                                                     scripts/compare_leafquad_path.py, and no
                                                                                                     structure is chosen yet
2    OUT1 and OUT2 drive an unspecified load      OUT1 carries 10 fF and OUT2 12 fF with a minimum   the conversion bench, the leakage bench and the
     with picoampere-starved stages               inverter of the project's own, in every bench,     detector benches load both outputs so, and the
                                                  and the receiving gates count in the energy        conversion bench counts the receiving gates
3    the reference path is complete for only one  the reference is closed only by SEL1_4 with        the core closes it only at that code.
     lower select code (S3)                       SEL2_0, SEL3_0 and SEL4_0, and the controller and  tests/test_structure.py checks all 64 lower codes
                                                  every bench drive that code with SEL1_4            under SEL1_4, and tests/test_inventory.py that the
                                                                                                     reference path has the diffusions of a DUT path.
                                                                                                     The controller is not built yet
4    the compensated ratio was the reciprocal of  r = d1 (d0 - d2) / (d2 (d0 - d1)) = I2/I1, the     not built yet (control logic and trim bench)
     the ratio that the trim is designed for      rising ratio, everywhere
5    whether d0 is measured depended on a corner  the reference is converted in every reading, with  not built yet (control logic and benches)
     and temperature the chip does not know       a time-out of M times d2 (M at least 120), and
                                                  1/d0 is zero only on time-out
==== ============================================ ================================================== ==================================================

Findings on the detectors
-------------------------

==== ============================================ ================================================== ==================================================
#    Finding                                      Fix                                                Test or run
==== ============================================ ================================================== ==================================================
S2   no load on OUT1 and OUT2, so every row could a minimum inverter and 10 fF on OUT1, 12 fF on     the conversion bench of signoff/tsense256.toml at
     pass with a core that cannot drive its       OUT2, in every bench, and an output edge driven    tt, ss and ff, and the edge bench of
     counter                                      by unstarved devices                               ``python -m bowtreesizer.detector``
T1   a starved output stage costs hundreds of     the latch, whose OUT edge unstarved devices drive  the edge bench of ``python -m bowtreesizer.detector``
     nanojoules per edge                          once it regenerates                                at tt, ss and ff, tests/test_detector.py, and the
                                                                                                     conversion bench's energy
==== ============================================ ================================================== ==================================================
