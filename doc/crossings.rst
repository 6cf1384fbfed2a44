Crossings
=========

Each block's shortest bench was run once outside CI at the corners where the
specification's ranges cross, with ``make crossings`` (the configuration
``benches/crossings.toml`` adds four crossing corners to the sign-off
corners). The core leaves were simulated from their folded extractions, the
other blocks from their schematics. No mismatch was drawn.

====================== ======= ====== ====== =============== ================
Corner                 Devices Supply Temp.  Passives        Purpose
====================== ======= ====== ====== =============== ================
ss_cold                ss      3.0 V  -40 C  wcs             slow and cold
ff_low_hot             ff      3.0 V  85 C   bcs             fast, hot, low supply
fs_low_hot             fs      3.0 V  85 C   bcs             fast NMOS, slow PMOS, hot, low supply
ss_bcs                 ss      3.3 V  27 C   bcs             slow devices, fast passives
ff_wcs                 ff      3.3 V  27 C   wcs             fast devices, slow passives
====================== ======= ====== ====== =============== ================

Results
-------

Worst value of each figure over the listed conditions (vout 1.3 and 1.7 V
where the row asks for them, 0.5 and 2 pF for the loop), from ``make
crossings`` on the weak-inversion mirror with the comparator's full-swing
latch drive and the shifters' shared off line (commit 9f8ecd2).

=================================== ======== ========= ========== ========== ========= =========
Figure                              Limit    ss_cold   ff_low_hot fs_low_hot ss_bcs    ff_wcs
=================================== ======== ========= ========== ========== ========= =========
input_shift (input_dc)              20 mV    4.10 mV   4.41 mV    4.88 mV    4.71 mV   4.09 mV
nonlinearity_low (input_dc)         1 %      0.110 %   0.030 %    0.030 %    0.057 %   0.053 %
nonlinearity_high (input_dc)        1 %      0.118 %   0.032 %    0.032 %    0.061 %   0.057 %
drain_match (input_dc)              20 mV    0.89 mV   2.19 mV    2.04 mV    0.92 mV   1.32 mV
zero_input_output (zero)            5 nA     0.16 nA   0.65 nA    0.41 nA    0.19 nA   0.19 nA
loop_phase_margin (loop)            45 deg   67.7 deg  62.0 deg   62.7 deg   63.8 deg  67.3 deg
startup (startup)                   50 us    24.4 us   14.1 us    15.1 us    20.2 us   15.5 us
trim_step_spread (trim_step)        10 %     1.17 %    0.46 %     0.50 %     0.72 %    0.71 %
comparator_high_level (cmp_level)   90 %     100 %     100 %      100 %      100 %     100 %
comparator_peak (cmp_level)         110 %    100.3 %   100.5 %    106.0 %    100.4 %   100.4 %
comparator_low_level (cmp_level)    100 mV   0.000 mV  0.000 mV   0.000 mV   0.000 mV  0.000 mV
=================================== ======== ========= ========== ========== ========= =========

Every block works and every figure meets its row at the five crossings. At
fs_low_hot cmp_level had stopped on 'timestep too small' at 2.1 us before the
comparator's latch was driven through a full-swing stage (see
``doc/failures.rst``). Its 106.0 % peak there is a glitch of cmp to 1.14 V at
the strobe on a low decision, which the 1.4 ns skew between the strobe
shifter's two outputs lets through (``signoff/pending``, strobe_skew).

An earlier run, with 4 um divider fingers, gave 7.06 nA for the zero bench at
ss_cold, over the 5 nA row. Its operating point had not converged and ngspice
had fallen back to a transient op, which leaves the floating input node
unsettled. The bench references' gate lines had no defined level at zero
current. They now carry 10 Gohm shunts, and the zero, input_dc and core_dc
benches refuse a log that shows a transient op.
