Crossings
=========

Each block's shortest bench was run once outside CI at the corners where the
specification's ranges cross, with ``make crossings`` (the configuration
``benches/crossings.toml`` adds the three crossing corners to the sign-off
corners). The core leaves were simulated from their folded extractions, the
other blocks from their schematics. No mismatch was drawn.

====================== ======= ====== ====== =============== ================
Corner                 Devices Supply Temp.  Passives        Purpose
====================== ======= ====== ====== =============== ================
ss_cold                ss      3.0 V  -40 C  wcs             slow and cold
ff_low_hot             ff      3.0 V  85 C   bcs             fast, hot, low supply
ss_bcs                 ss      3.3 V  27 C   bcs             slow devices, fast passives
ff_wcs                 ff      3.3 V  27 C   wcs             fast devices, slow passives
====================== ======= ====== ====== =============== ================

Results
-------

Worst value of each figure over the listed conditions (vout 1.3 and 1.7 V
where the row asks for them, 0.5 and 2 pF for the loop), from ``make
crossings`` on the drawn core with 8 um divider fingers and the straps'
extracted loads.

=================================== ======== ========= ========== ========= =========
Figure                              Limit    ss_cold   ff_low_hot ss_bcs    ff_wcs
=================================== ======== ========= ========== ========= =========
input_shift (input_dc)              20 mV    4.08 mV   4.56 mV    4.72 mV   4.08 mV
nonlinearity_low (input_dc)         1 %      0.054 %   0.079 %    0.041 %   0.047 %
nonlinearity_high (input_dc)        1 %      0.053 %   0.083 %    0.050 %   0.047 %
zero_input_output (zero)            5 nA     0.16 nA   0.023 nA   0.19 nA   0.19 nA
loop_phase_margin (loop)            45 deg   66.9 deg  63.5 deg   63.5 deg  67.0 deg
startup (startup)                   50 us    13.5 us   12.2 us    11.8 us   10.8 us
trim_step_spread (trim_step)        10 %     1.42 %    0.61 %     0.89 %    0.88 %
comparator_high_level (cmp_level)   90 %     100 %     100 %      100 %     100 %
comparator_peak (cmp_level)         110 %    100.2 %   100.4 %    106.0 %   105.6 %
comparator_low_level (cmp_level)    100 mV   0.000 mV  0.000 mV   0.000 mV  0.000 mV
=================================== ======== ========= ========== ========= =========

Every block works and every figure meets its row at the four crossings.

An earlier run, with 4 um divider fingers, gave 7.06 nA for the zero bench at
ss_cold, over the 5 nA row. Its operating point had not converged and ngspice
had fallen back to a transient op, which leaves the floating input node
unsettled. The bench references' gate lines had no defined level at zero
current. They now carry 10 Gohm shunts, and the zero, input_dc and core_dc
benches refuse a log that shows a transient op.
