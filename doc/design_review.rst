Design review table
===================

Each row is a finding of the design review of the plan, with the case that fails, its severity, the fix, and the test or run that covers it here.

==== ============================================ ======== ============================================ ==================================================
#    Failing case                                 Severity Fix                                          Test or run
==== ============================================ ======== ============================================ ==================================================
R1   off pfets on the path stall VCL above VM2    high     keepers and precharge are nfets              tests/test_structure.py checks that no pfet has a terminal on a path node. The stall bench is not built yet
R2   path junction leakage does not cancel        high     leakage reference path, shared diffusions    the reference branch is in the core netlist and its select is tested. The rank study and trim bench are not built yet
R3   off-branch leakage budget wrong by ten times high     terminal currents, a shifted rank-n DUT      not built yet (leakage bench)
R4   default gmin and missing areas swamp fA      medium   gmin 1e-18 S, ad, as, pd, ps on every device signoff sets gmin 1e-18 S. tests/test_structure.py checks ad, as, pd and ps on every device. The current-split test is not built yet
R5   energy at tt only, starving not realisable   medium   zero-VGS loads in the detectors              first-cut detectors in the design file. The conversion bench is not built yet
R6   one clock and 24-bit counter do not cover    medium   sized counter with flags                     not built yet (control logic)
R7   dut_length fault could not break the trim    medium   trim bench reads the DUT geometry            not built yet (trim bench and fault)
R8   selection takes far longer than planned      low      rank m from the minimum, rank n from the max not built yet (sorter)
==== ============================================ ======== ============================================ ==================================================
