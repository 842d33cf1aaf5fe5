The rank pair of tsense256
==========================

tsense256 reads temperature from two of its 256 DUTs. DUT 1 has rank m, counted from the lowest threshold, and DUT 2 has rank n. ``bowtreesizer ranks`` chooses m and n, gives the spread of the Delta-Vth that they pick on a real die, and counts the conversions that a selection takes. It reads the Pelgrom fit and the junction densities from data/characterisation/ and writes data/ranks/tsense256.json.

Method
------

For a pair of thresholds x1 and x2 below and above the pair's centre, the ranks follow eqs. 7-8 of the reference paper, m = floor(N F(x1)) and n = floor(N F(x2)). F is the normal law of Vth with sigma(Vth) from the fit at the DUT geometry, and N = 256. A rank below 1, above N, or m >= n is refused. The scan runs over Delta-Vth = x2 - x1 and the centre's offset below the mean, both set in the ``[ranks]`` table of designs/tsense256.toml.

The residual of each pair is evaluated at the devices that the ranks actually pick, whose mean shifts are the means of the m-th and n-th order statistics of 256 normal samples. At the tail these differ from x1 and x2. A rank of 255, for example, sits near 2.4 sigma whatever x2 beyond it was asked for.

One ngspice deck per corner holds 57 DUTs at the DUT geometry with drawn diffusions, each shifted by delvto on top of the corner's own value in 2.5 mV steps over plus and minus 3.2 sigma. It reads the channel current ``[id]`` and the drain junction ``-[ibd]`` at VDS = 0.45 V, the middle of the planned window, from 0 to 100 degC in 5 degC steps. The path leakage is the sum over the 26 other diffusion terminals of the selected path (1.705 um2, 19.88 um of drawn perimeter, with the leaf quads of the chosen tree) of J_A times the area plus J_P times the perimeter outside the gate edge, from the characterised densities, interpolated in log current against 1/T. The junction parameters are the same at every corner, so the tt_mm densities serve at tt, ss and ff.

Each discharge current is the DUT channel plus its drain junction plus the path leakage. The reference path carries the same junctions, so with compensation the ratio r = d1 (d0 - d2) / (d2 (d0 - d1)) reduces to the ratio of the two channel currents. Without compensation it is (I2 + J) / (I1 + J). A line through r at 0 and 100 degC maps r to temperature, and the residual is the largest error of that line between 0 and 100 degC. The tool chooses the pair with the least compensated residual at its worst corner, ties going to the smaller Delta-Vth.

The one-sided 95% bounds of Delta-Vth come from the exact joint law of the two order statistics. Given U(m) = u for the uniform order statistics, (U(n) - u) / (1 - u) follows Beta(n - m, N - n + 1), so one integral over the law of U(m) remains, which the tool evaluates on 4000 Gauss-Legendre nodes. A seeded brute-force draw of 200,000 populations of 256 checks the mean of F at both ranks against k / (N + 1) and three quantiles of Delta-Vth against the analytic law, each in units of its own standard error.

Results
-------

All figures come from ``bowtreesizer ranks designs/tsense256.toml --characterisation data/characterisation --out data/ranks/tsense256.json``, which took 15 s on 3 workers after the change to the leafquad tree.

============================================ ===================================
Quantity                                     Value
============================================ ===================================
sigma(Vth) of nfet_01v8_lvt 0.42/0.15 um     21.51 mV
scan                                         Delta-Vth 30 to 140 mV, offset -40 to -5 mV, 64 valid pairs, 120 refused
chosen design point                          Delta-Vth 75 mV, offset -10 mV
ranks m and n                                3 and 230
z of x1 and x2                               -2.209 and +1.279
mean shift of the picked devices             -49.99 mV and +27.10 mV
Delta-Vth, median                            76.8 mV
Delta-Vth, one-sided 95% lower bound         68.7 mV
Delta-Vth, one-sided 95% upper bound         86.4 mV
conversions of a selection                   964 in 4 passes (3,358 in 23 passes from the minimum only)
============================================ ===================================

================ ========================== ===========================
Corner, 1.8 V    Residual, compensated      Residual, uncompensated
================ ========================== ===========================
tt               0.28 degC                  25.7 degC
ss               0.17 degC                  15.8 degC
ff               0.32 degC                  14.4 degC
================ ========================== ===========================

.. image:: ranks/residual.png

The left plot shows that the compensated residual is least for a picked Delta-Vth near 77 to 81 mV at every corner, and it grows on both sides. The right plot gives the residual without the reference path for the same pairs. It stays above 5 degC everywhere, so the compensation is what makes the trim work, and its noise and the matching of the two paths set the real error. The points of the right plot scatter because each point keeps the offset that is best with compensation.

.. image:: ranks/delta_vth.png

The brute-force draw agreed with the analytic law within 1.4 standard errors in all five checks.

========================== ============ ============ ================
Check                      Drawn        Analytic     Standard errors
========================== ============ ============ ================
mean F at rank 3           0.011682     0.011673     0.57
mean F at rank 230         0.894930     0.894942     0.27
Delta-Vth, 5% point        68.685 mV    68.714 mV    1.36
Delta-Vth, median          76.830 mV    76.822 mV    0.50
Delta-Vth, 95% point       86.370 mV    86.375 mV    0.17
========================== ============ ============ ================

The selection count assumes that each pass converts every DUT that is not yet fixed and fixes ten. Rank 3 takes one pass from the minimum and rank 230 three passes from the maximum.

Running it
----------

You run ``bowtreesizer ranks`` after ``bowtreesizer characterise``. Without a characterisation, or with a garbled fit.json, it stops with a message and writes nothing. ``.venv/bin/python scripts/plot_ranks.py`` draws the two figures of this page from data/ranks/tsense256.json, and each figure names the run that made it.

tests/test_order.py checks eqs. 7-8 just inside and just past each end, the mean of F at an order statistic against k / (N + 1), the brute-force draw of 100,000 populations, the selection count and the trim residual against hand calculations, and the choice of the least residual with the candidates in both orders. tests/test_ranks.py checks the reading of the characterisation, a missing, cut or garbled fit.json, and one shifted-DUT deck against the characterised current and its threshold slope.
