wacrssi datasheet
=================

wacrssi is a received-optical-power monitor channel in IHP SG13G2. It reads
the photocurrent of a receive InGaAs PIN photodiode in current mode, holds the
diode's anode at a reference voltage and sinks a scaled copy of the current
from the node of the chip's monitor ADC. A range pin selects a mirror ratio of
1 (50 nA to 2 uA in) or 1/50 (2 to 100 uA in), so the output always carries
40 nA to 2 uA. A 5-bit trim of the ratio in each range is found by an on-chip
successive-approximation search against a reference current, which brings the
gain error to 1.5 % or better.

The input stage is a regulated cascode whose amplifier is a differential pair
with a dynamic tail, a fixed floor of about 20 nA plus a tenth of the input
current, so the loop is fast at 100 uA and the input node still held at 50 nA.
Every analog device is sg13_hv on a 3.0 to 3.6 V supply. The search logic runs
on the 1.2 V core supply and reaches the analog switches through level
shifters.

Block diagram
-------------

::

     vdd ──┬──────────────────────────────────────────────────────────┐
          PD (0.5 to 2 pF)                                  bias ◄── ibias (1 uA)
           │ in                                                │ vcn1, vcn2, floor, clamp, cmp_bias
           ├──► rgc_input: Mc and OTA ◄── vref
           │      tail = floor + Iin/10
           ▼ g
       mirror: 1 or 50 input units ── output device ── trim_array ── steer ─┬──► out (ADC, 1.3 to 1.7 V)
                                                                            └──► comparator ◄── iref_cal (1 uA)
       trim_sar (vddd) ◄── cmp ◄──────────────────────────────────────────────────┘
       trim[4:0], range_sel, cal, strobe, equalize ──► 9 level shifters ──► core, comparator

The core (rgc_input, mirror and trim_array) is drawn as one common-centroid
layout. The bias cell, the comparator and the level shifters are schematics,
and trim_sar is SystemVerilog. The blocks and their ports are described in
``doc/blocks.rst``.

Pins
----

The IP's pins are those of the analog top cell ``wacrssi`` and of
``trim_sar``, less the signals that join the two.

============== ========= ====== ============================== ===================================================
Pin            Direction Domain Level                          Function
============== ========= ====== ============================== ===================================================
vdd            supply    vdd    3.0 to 3.6 V                   analog supply
vss            supply    both   0 V                            ground
vddd           supply    vddd   1.08 to 1.32 V                 logic supply, and the low side of the level shifters
in             input     vdd    held at vref                   photodiode anode, the cathode being at vdd
vref           input     vdd    1.5 V                          reference for the input node
ibias          input     vdd    1 uA sourced into the pin      bias reference current
out            output    vdd    1.3 to 1.7 V, set by the ADC   output current, sunk from the ADC node in run mode
iref_cal       input     vdd    1 uA sourced into the pin,     calibration reference current
                                about vdd - 0.6 V at the
                                comparator's trip point
clk            input     vddd   CMOS                           search clock, 1 MHz
rst_n          input     vddd   CMOS                           asynchronous reset, active low
cal_start      input     vddd   CMOS                           a rising edge starts a calibration
range          input     vddd   CMOS                           run-mode range, high selects the high range
busy           output    vddd   CMOS                           a calibration is under way
cal_fault      output    vddd   CMOS                           a search ended at code 0 or 31
cal_range      output    vddd   CMOS                           range under calibration, high for the high range
code_low[4:0]  output    vddd   CMOS                           low-range trim code
code_high[4:0] output    vddd   CMOS                           high-range trim code
============== ========= ====== ============================== ===================================================

The search and the analog cell are joined by ``trim[4:0]``, ``range_sel``,
``cal``, ``strobe`` and ``equalize`` (search to analog) and ``cmp`` (analog to
search), all at vddd levels.

The reference sources must stay saturated with their pin about 0.6 V below
vdd, as a cascoded PMOS mirror does. While the output is below IREF_CAL the
comparator's summing node rises until that source leaves saturation, which
keeps the node below vdd.

Operating conditions
--------------------

=================================== ======== ======== ======== ====
Parameter                           Min      Typ      Max      Unit
=================================== ======== ======== ======== ====
Supply, vdd                         3.0      3.3      3.6      V
Logic supply, vddd                  1.08     1.2      1.32     V
Temperature                         -40      27       85       C
Input current, low range            0.05              2        uA
Input current, high range           2                 100      uA
Output current                      0.04              2        uA
ADC node voltage                    1.3      1.5      1.7      V
Reference voltage, vref                      1.5               V
Bias reference current, IBIAS                1                 uA
Calibration reference, IREF_CAL              1                 uA
Photodiode capacitance              0.5               2        pF
Search clock                                 1                 MHz
Input current in calibration, low            1                 uA
Input current in calibration, high           50                uA
=================================== ======== ======== ======== ====

vref, IBIAS and IREF_CAL were simulated at their typical values alone. The
testbenches feed the photodiode as a current source with its junction
capacitance, some with 50 ohm in series, and load the output with 1 kohm and
2 or 3 pF to a source at the ADC node voltage.

Electrical characteristics
--------------------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit
e2e9110, named CI, which took 673 s on 8 cores and ended SIGNOFF PASS on
both configurations. That run simulated the three core leaves from their folded Magic extraction
and the bias cell, comparator and level shifters from their schematics with
estimated wire loads, which the Source column calls "extracted core". The
corners are tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, slow passives)
and ff_hot (ff, 3.6 V, 85 C, fast passives).

Min and Max are the least and greatest value over the three corners and
every listed condition and mismatch sample. Typ is taken at tt, as the mean
over the mismatch samples where a row has them and otherwise as the worst of
the conditions. A dash marks a row set at tt alone without mismatch samples,
and a row at tt with samples gives their least and greatest.
Limits are the specification's, and the stretch limits are its goals, which
gate nothing. Status is the sign-off's verdict on the row in that run.

.. include:: electrical.rst

The noise figure is an estimate from ``.noise``, since ngspice has no periodic
noise analysis, and is referred to the input by the channel's gain at 1 kHz.
Referred by the gain at each frequency the same runs give 88.5 nA at tt and
43.9 to 151 nA over the corners (``shaped_input_noise_na`` in the noise
bench's log, CI), because the loop's bandwidth at 100 nA lies below 1 MHz. The figure includes the noise of the
bench's IBIAS source, a PMOS mirror of kit devices. Split by device at tt on
the weak-inversion mirror (the noise bench's tt deck with ngspice's
per-device summary, run once outside CI), 39.1 % of the output noise power
comes from that mirror, 57.2 % from the bias cell and 4.2 % from the core
(3.1 % the mirror, 0.8 % the input stage, 0.3 % the trim array), so the
channel's own share is about 0.83 nA.

Recovery from 200 us of darkness to 50 nA misses its 20 us goal at every
corner, and so does the run-mode range change its 10 us goal, because after either event the divider's gate line settles through
the replica's current. The noise figure misses its 1 nA goal by about 7 %.
These are stretch rows and gate nothing.

The project rows hold the trim step, the comparator's output levels and the
summing node in calibration, which the specification's rows do not reach.
Two further rows of the same run check the search itself. With IREF_CAL at
0.93 and 1.07 uA the search ended on codes 2 to 3 and on code 30 at every
corner (trim_span bench, CI), and with IREF_CAL placed mid-step above codes 6,
21 and 24 the whole channel found those codes at tt (channel_code bench,
CI).

Gain error before and after trim
--------------------------------

The trim bench runs the search by operating points on each mismatch sample,
reading the comparator's second stage, so the comparator's offset is in the
result. It then measures the gain error at the code found and at code 16.
Mismatch uses fixed seeds. Where a trial's operating point does not converge,
that trial is decided again by a transient of the comparator as the search
makes it.

.. include:: trim_statistics.rst

The trim span covers at least -7 % to +7 % of gain error, since the searches
at IREF_CAL of 0.93 and 1.07 uA end inside it and never at an end stop. The
whole channel, simulated without mismatch and calibrated by the search, ended
at codes 16 and 17 (low and high range) at tt, 17 and 17 at ss_cold and 16
and 16 at ff_hot (channel bench, CI).

Gain error over each range
--------------------------

The mirror's units stay in weak inversion up to 2 uA a unit (an inversion
coefficient of 0.093 or less at ss_cold), so the current error that a
threshold mismatch gives is the same at every current of a range and the code
found at 1 uA or 50 uA holds across it. After the search on each mismatch
sample the trim bench sweeps each range at the code found, at 50 nA, 200 nA,
1 uA and 2 uA in the low range and at 2, 10, 50 and 100 uA in the high range.
Over the 20 samples at the three corners and vout 1.3 and 1.7 V (extracted
core, CI) the largest gain error anywhere in a range is 0.58 % in the low
range and 0.40 % in the high range (both at ss_cold), against 0.30 % and
0.28 % at the calibration currents alone, and the deviation from the line
through the four points is at most 0.18 % in either range. The 0.5 % stretch
goal is therefore met over the high range and missed over the low range,
where sample 14 reads 0.58 % at 50 nA at ss_cold (rows
gain_error_range_high_fine and gain_error_range_low_fine).

.. figure:: plot_trim_range.png

   Gain error after trim against photocurrent, both ranges, every mismatch
   sample at its own code, at tt and ss_cold, vout 1.3 V. trim bench,
   extracted core, CI run's trim folders.

A part is calibrated once, at 27 C on the test floor. The trim bench at tt
searches each sample at 27 C and measures the same codes at -40 and 85 C.
The largest error after that one calibration is 0.79 % at the calibration
currents and 0.89 % over both ranges (20 samples, vout 1.3 and 1.7 V,
extracted core, CI), so the 0.5 % stretch goal is missed after that one
calibration (row drift_calibration_fine, 7 of the 20 samples). Both figures
are within the 1.5 % goal of the stretch row drift_range.

The untrimmed errors of the samples spread from -2.9 % to +2.0 % in the low
range and from -2.2 % to +1.7 % in the high range (the table above), and the
span reaches past both ends: with IREF_CAL
at 0.93 and 1.07 uA the search ends within one code of codes 2 and 30 at every
corner (trim_span bench, CI), so the span covers about -7 % to +7 % of gain
error.

Supply order
------------

vdd and vddd may come up in either order. While vddd is absent every level
shifter holds its true output low, so the channel rests in run mode in the
low range at code 0 with the comparator off. With vdd up and vddd at 0 V the
supply current is 6.9 to 7.2 uA and the highest control line stays under
0.002 % of vdd. During a 10 us vdd ramp, from vdd at 1 V on, the control
lines stay under 0.03 % of vdd and the supply current under 9.9 uA. From 50 us after vddd rises the output is within 0.0005 % of
the run-mode operating point at the same code (sequence bench, five mismatch
samples at each corner, extracted core and schematic shifters, CI).

If vddd is lost while vdd stays up, even during a calibration, the bias cell's
165 nA pull-up on the shifters' shared off line returns them to the same state.
``cal_h`` is low within 2.99 us and the output is back within 1 % of the
run-mode output at code 0 within 4.00 us of the start of a 1 us fall of vddd
(logic_loss bench at tt, ss_cold and ff_hot, extracted core and schematic
shifters, CI).

The comparator's decision noise at 1 uA in calibration, over the bandwidth
of the 16-cycle wait, is 0.040 LSB rms at every corner (decision_noise bench,
an estimate from .noise, CI).

Calibration
-----------

Calibration starts on a rising edge of ``cal_start``, which must stay high for
at least two clock periods because the search samples it on the clock. The
search raises ``busy`` and ``cal``. ``cal`` powers the comparator, sends the
trim array's half-LSB element to vdd and steers the output to the comparator's
summing node. The search drives ``cal_range`` low, and while ``busy`` is high
the input current must follow ``cal_range``: 1 uA in the low range and 50 uA
in the high range.

After a 32-cycle wait the search tries bits 4 down to 0. Each trial sets its
bit, pulses ``equalize``, waits 16 cycles and pulses ``strobe``, and the bit is
cleared when the output is above IREF_CAL. The search ends on the largest code
whose output is not above IREF_CAL, and the half-LSB element, which joins the
output in run mode, turns that into the nearest code. The search then drives
``cal_range`` high, waits 32 cycles for the input current to reach 50 uA and
the mirror to settle, and repeats. When both codes are stored, ``cal`` and
``busy`` fall. A range whose search ends at code 0 or 31 raises
``cal_fault``, since a comparator that never changes state ends there too.

Each range takes 127 clock cycles by the RTL's state machine, and a whole
calibration about 260 cycles (0.26 ms at 1 MHz).

In run mode the mirror copies the input at the ratio that ``range`` selects,
and the trim array applies that range's code. Code 16 gives the nominal ratio
and a higher code a larger output.

Real-number model
-----------------

``rtl/wacrssi_model.sv`` models the channel for Icarus as a gain per range
and code, an output at zero input and one settling pole per range (its
equation and parameters are in ``doc/blocks.rst``). The model bench fits the
parameters at each corner from simulations of the whole channel and compares
the model's gain at 1 uA in the low range with the transistors'. The figures
below are the model's, fitted to the extracted core in the CI run.

=============================== ========= ========= =========
Parameter                       tt        ss_cold   ff_hot
=============================== ========= ========= =========
Gain at code 16, low range      0.99751   0.99619   0.99671
Gain at code 16, high range     0.019951  0.019925  0.019942
Bit 0 to 4 weights (LSB)        1.03 2.06 1.04 2.09 1.02 2.05
                                4.12 8.25 4.17 8.36 4.10 8.20
                                16.44     16.63     16.36
Half-LSB element (LSB)          0.514     0.521     0.530
Offset, low range (nA)          0.184     0.151     0.715
Offset, high range (nA)         0.010     0.007     0.347
Time constant, low range (us)   0.812     0.679     0.883
Time constant, high range (us)  0.134     0.107     0.185
Trim DNL (LSB)                  0.050     0.073     0.041
Model gain error (%)            0.003     0.010     0.086
=============================== ========= ========= =========

The LSB is 2/405 of the output at code 16. The bit weights read 2 to 4 %
above their nominal values in both ranges, because the divider fingers whose
drains sit at vdd carry a little more current than those at the steering
node. The time constants are chosen so that a single pole reaches 1 % of its
final value when the transistors do, for the two specified steps. The
low-range response overshoots by about 15 % of the step at tt, so the model
settles more smoothly than the circuit, but no later.

The offset is the output at zero input. At ff_hot it is 0.7 nA in the low
range, and the model, a straight line through it, reads +1.1 % at 50 nA
(``make cal``). The transistors at 50 nA at ff_hot read -0.02 to +0.37 %
over the mismatch samples at their own codes (trim bench, CI), so the output
at zero input does not carry over to 50 nA, and near the bottom of the low
range at ff_hot the model overstates the error by about 1 %.

``make cal`` applies the codes that the search finds on the transistors to
the model and sweeps both ranges. Its last record is in
``doc/calibration.rst``.

Search logic
------------

trim_sar goes through the kit's stock OpenROAD flow for ihp-sg13g2 with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. In the CI run
it synthesised to 222 cells, 38 of them flip-flops, and was placed in a
143.7 um by 143.7 um die at about 35 % cell utilisation. It routed with no
violation. The worst setup slack with a 5 % derate is 298.9 ns, on the path
from the range input to a trim output through the input and output budgets of
``flow/constraint.sdc``. The worst hold slack is 0.120 ns, at the fast
corner, between the first two stages of the cal_start synchroniser, where the
flow's 0.1 ns hold margin holds. The flow's
KLayout deck also lists 15 chip-level density and coverage items, which a
block without the chip's fill cannot meet, and those are not counted.

Area
----

The drawn core is 398.2 um by 596.6 um, 237,610 um2 as the kit's DRC
measures it in the core's sign-off (CI), over the plan's 0.15 mm2 because the
weak-inversion units have six times the gate area of the first ones. Its layout is described in ``doc/layout.rst``.
The bias cell, the comparator, the level shifters and trim_sar are not drawn,
so the area of the whole IP is not known yet.

Plots
-----

The plots are drawn by ``make plots``, which runs each bench at tt with
``signoff sim`` on the extracted core and the other blocks' schematics, as in
the electrical characteristics. The transfer, step, loop and trim step plots
come from that run and not from CI. The calibration trace is the one that
``make cal`` left, and the trimmed gain over each range is drawn from the CI
run's trim folders.

.. figure:: plot_transfer.png

   Output current and its deviation from the best-fit line, in percent of
   reading, against photocurrent in both ranges. input_dc bench at tt, ADC
   node at 1.5 V, code 16, extracted core, ``make plots`` run.

.. figure:: plot_steps.png

   Output current after a step from 100 nA to 1 uA (low range) and from 10 to
   100 uA (high range) with 2 pF of photodiode capacitance. The dotted lines
   bound 1 % of the final value, and the dashed line marks the settling time.
   settle bench at tt, code 16, extracted core, ``make plots`` run.

.. figure:: plot_loop.png

   Gain and phase of the input loop, broken at the gate of Mc by Tian's
   method, at 50 nA in the low range and 100 uA in the high range with 2 pF.
   The legend gives each phase margin. loop bench at tt, extracted core,
   ``make plots`` run.

.. figure:: plot_trim_step.png

   Trim step between adjacent codes against code in both ranges, from the
   model's fitted bit weights. model bench at tt, parameters fitted to the
   extracted core, ``make plots`` run.

.. figure:: plot_calibration.png

   Trial code against time over a whole calibration, low range then high
   range. channel bench at tt through ``make cal``, extracted core with
   trim_sar co-simulated in Icarus.
