Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they could
show. The table keeps each finding, its severity, the fix that went into the
design, and the test or run that covers it. Where that test is not built yet,
the item stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim that only adds current to an output unit equal to an input unit
       makes code 0 the nominal ratio, so the span is 0 to +15.5 %. A sample
       1.6 % high clears every bit and ends 1.6 % out. About a quarter of the
       samples would fail the trimmed rows.
     - serious
     - Code 16 is nominal. The output device is 29 fingers against 27 and the
       trim divides its current, which gives about -8 % to +7.5 %.
     - rows gain_error_trimmed_low and gain_error_trimmed_high (trim bench,
       20 samples, three corners, vout 1.3 and 1.7 V); rows trim_span_bottom
       and trim_span_top (IREF_CAL at 0.93 and 1.07 uA, three corners)
   * - 2
     - Trim units of 1/200 of the output device are narrow devices whose
       threshold is lower. They carry more than their share in weak
       inversion, so the step moves with the current and the line bends by
       several percent.
     - serious
     - The trim is a segmented cascode divider of equal fingers on the output
       device's drain, every finger at one current density.
     - rows nonlinearity_low and nonlinearity_high (input_dc bench);
       trim_array block bench ``benches/trim_step.sp``, which prints the step
       at 50 nA, 1 uA, 2 uA and 100 uA
   * - 3
     - The comparator's high-impedance node rails on the first trials. With a
       4-cycle wait in the high range a difference under about 1.4 LSB cannot
       bring it back before the strobe, and a search ends 2 LSB low.
     - serious
     - ``equalize`` resets the node at each trial. Every bit waits 16 cycles in
       both ranges and each range change waits 32 cycles.
     - rows main_tt and main (channel bench with the search co-simulated);
       logic testbench ``tests/logic`` with a comparator model that keeps its
       last decision (``benches/logic.sh``, rows logic_bench and logic_reset)
   * - 4
     - Clearing a bit when the output is above the reference ends on the code
       below the target, so rounding costs 0 to 1 LSB rather than half an LSB.
     - serious
     - A half-LSB divider element joins the output in run mode and goes to
       vdd during calibration, which turns the result into the nearest code.
     - trim rows and their stretch rows (trim bench)
   * - 5
     - In darkness the OTA rails the gate of Mc, so IN must rise far above
       VREF before Mc conducts again. At 100 nA the output stays at zero for
       about 30 us and then overshoots.
     - serious
     - The OTA output is clamped near the gate voltage that a replica of Mc
       needs at a few nA.
     - recovery bench, steps from darkness to 50 nA and to 100 uA (printed,
       held to no row)
   * - 6
     - The low range's 1:1 pair sets the mismatch. With 50 um2 units the ratio's
       sigma is about 2 % at ss_cold, which leaves little of the trim span for
       systematic error.
     - serious
     - Mirror units of 100 um2 or more.
     - trim bench, which prints each sample's untrimmed error and code;
       rows trim_span_bottom and trim_span_top
   * - 7
     - Tying the 49-unit gate line to G shares its charge with G, so the output
       drops towards zero for a short time after a range change and slams the
       comparator at the start of the high range.
     - minor
     - The 32-cycle wait and ``equalize`` after a range change.
     - rows main_tt and main; recovery bench, run-mode range change (printed)
   * - 8
     - The phase-margin rule closes only with the compensation capacitor
       written down. At 50 nA and 2 pF the OTA needs 1.05 pF or more.
     - minor
     - Cc of about 1.1 pF on the gate of Mc.
     - row loop_phase_margin at cpd of 0.5 and 2 pF (loop bench)
   * - 9
     - The whole-channel calibration transient takes 5 to 12 minutes a corner,
       not 5.
     - minor
     - CI allows 10 minutes a corner and runs the corners in parallel.
     - CI's own run time, printed by ``.ci/run``

Findings on the channel's interfaces
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The comparator is built from sg13_hv devices on vdd. Its decision would
       put up to 3.6 V on a thin-oxide input of the 1.2 V search logic. No row
       shows this, since the co-simulation bridge accepts any voltage above
       the threshold as a one.
     - serious
     - The comparator ends in an sg13_hv inverter supplied from vddd, whose
       input is held at a defined level while ``cal`` is low. The top cell
       contains it.
     - rows comparator_high_level, comparator_overshoot and
       comparator_low_level (cmp_level bench, every corner, vddd down to
       1.08 V at ss_cold); channel bench at every corner
   * - 11
     - A user who calibrates with 1 uA at IN and waits for ``busy`` to clear
       feeds the high range 1 uA instead of 50 uA, so its search ends at
       code 31 with ``cal_fault``. The channel bench hid this by probing an
       inner range select.
     - serious
     - The search brings out ``cal_range``. The channel bench drives its input
       current from that port alone, and the input current must settle within
       the 32-cycle wait after ``cal_range`` changes.
     - channel bench (rows main_tt and main); logic testbench

Findings on the changes made during design
------------------------------------------

The changes made while the blocks were designed (the comparator's vddd output
stage, the cal_range output, the split between the analog top cell and the
search logic, the doubled divider fingers, the idle cascode gates, the loop
break in the core, the new bias levels and the search timing) were reviewed
in the same way by a reviewer with no part in them. One short comparator run
was made, the rest was worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The loop bench breaks the loop with a 0 V and a 0 A source that sit
       inside ``netlist/core.spice``. A drawn core has one net there, so its
       layout cannot match the schematic and the loop bench would name devices
       that the extracted netlist lacks. The sources are also ideal elements
       in the IP.
     - serious
     - The core ties the OTA output straight to the gate of Mc. The loop
       bench uses ``core_loop``, written at build time from the core (row 25).
     - ``tests/test_core_loop.py``; row loop_phase_margin
   * - 13
     - ``cal_range`` is low both when idle and while the low range is under
       calibration. The channel bench drove the photocurrent from the larger
       of ``cal_range`` and the range pin, so a range pin held high from the
       start applied 50 uA to the low-range search, which ended at code 0 with
       ``cal_fault``.
     - minor
     - The input current follows ``cal_range`` while ``busy`` is high and the
       range pin otherwise, and the README states it so.
     - channel bench (rows main_tt and main)
   * - 14
     - Every divider finger runs at about 2.5 nA, deep in weak inversion. The
       mismatch of the 32-finger and 2-finger groups gives the step from code
       15 to 16 a sigma of about half an LSB, and one tt sample ended 0.53 %
       out, past the 0.5 % stretch limit.
     - minor
     - Not fixed yet. Thermometer-coding the top bits or larger fingers would
       remove the wide mid-scale step. The binding rows hold.
     - trim bench stretch rows gain_error_trimmed_low_fine and
       gain_error_trimmed_high_fine (printed, gate nothing)
   * - 15
     - The comparator output's peak was taken from a transient with a 50 ns
       step, which showed an 81 mV glitch at the strobe in the code-0 run. With
       a 1 ns step the peak is 1.3 mV, so the figure came from the solver.
     - minor
     - The cmp_level bench steps 5 ns at most, which gave the same peak as a
       1 ns step at tt to four digits, and the row holds the peak as a share
       of vddd.
     - row comparator_peak
   * - 16
     - Without mismatch every corner's search makes the same trials, so a
       swap of trim bits 3 to 0 between the logic and the top cell ends on the
       same code and no test sees it. The logic-side lines carried no wire
       load.
     - minor
     - Each logic-side line of the top cell carries 20 fF. Three channel
       cases place IREF_CAL mid-step above codes 6, 21 and 24, which differ
       in every bit position, so a swap of any two bits moves one of them.
     - row channel_code_order (channel_code bench at tt)
   * - 17
     - ``cal_start`` is sampled on the clock, so a pulse shorter than a clock
       period can fall between two edges and start nothing.
     - minor
     - The README states that ``cal_start`` must be held high for at least
       two clock periods.
     - logic testbench, which holds it for two periods

Findings on the first circuit and the drawn-core plan
-----------------------------------------------------

The first circuit was reviewed after it landed, by reading its netlists,
benches, logic and sign-off configuration and by running CI on a clean clone.
The plan for the drawn core was then reviewed by a reviewer with no part in
it, who ran short ngspice comparisons of per-finger and as-built netlists and
a Magic extraction of one multi-finger device. The table keeps the findings of
both in the numbering of this document (rows 18 to 26 answer rows 10 to 18 of
the architecture's own review).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - 5 of 120 trim-bench runs at tt and ff_hot stopped on an operating point
       that did not converge, so the trimmed-gain rows could not be judged
       although every converged run met them.
     - serious
     - A trial whose operating point fails is decided again by a transient
       of the comparator as the search runs it: equalized, released for the
       16-cycle wait, then read. The run is repeated with that trial so
       decided, and a run in which any other point fails is still refused.
     - rows gain_error_trimmed_low and gain_error_trimmed_high (trim bench,
       which prints how many trials a transient decided); tests of the
       search bookkeeping in ``tests/test_trim.py``
   * - 19
     - IREF_CAL came from an ideal current source, so on trials below the
       reference and during the range wait the summing node was driven about
       0.4 V above vdd through a drain junction.
     - serious
     - Every bench feeds ``iref_cal`` and ``ibias`` from a wide-swing
       cascoded mirror of kit PMOS devices (``benches/reference.inc``). The
       comparator's reference cascode was biased lower, so ``iref_cal`` sits
       about 0.6 V below vdd at the trip point and the mirror stays
       saturated, and its two idle switches were shortened to cut the charge
       that the ``cal`` edge puts on the summing node.
     - row sum_peak (channel bench, every corner); rows main_tt and main,
       whose codes stayed at 16 in both ranges at every corner
   * - 20
     - The settle bench at ss_cold was the longest single run of CI, mostly
       the printed-only recovery from 200 us of darkness.
     - minor
     - The printed-only transients (darkness and the run-mode range change)
       run in a bench of their own, ``recovery``, beside the rest.
     - CI's own run time, printed by ``.ci/run``
   * - 21
     - Every schematic joined its devices by labels alone, so rgc_input, the
       comparator and the bias cell could not be read as circuits.
     - minor
     - rgc_input, the comparator, the bias cell and the level shifter are
       drawn with wires, signal from left to right, vdd at the top and vss at
       the bottom. Bulk terminals and the comparator's switch gates keep
       labels. The mirror and the trim array keep their arrays.
     - the four netlists written by ``make netlists`` before and after the
       redraw, compared line by line apart from the path comment: equal
   * - 22
     - Magic writes every finger as a device of its own, about 2,200 for the
       core, which makes extracted runs 15 to 20 times slower, and with
       per-finger devices the trim bench's 10 Gohm shunt moves the output by
       0.33 % instead of 0.002 %.
     - serious
     - Each leaf's C-only extraction is folded back into one instance per
       schematic device (``layout/fold.py``) and given as the leaf's
       ``extracted``.
     - CI's own run time; the folded and per-finger operating points compared
       once at tt
   * - 23
     - DRC and LVS of each leaf alone would not check the core where the
       leaves meet: a well on IN too close to a well on vdd, or a missing or
       swapped strap between leaves, would pass every leaf check.
     - serious
     - ``signoff/core.toml`` lists the core cell alone, flattened, with
       ``netlist/core.spice`` as its schematic.
     - DRC and LVS of the core cell; the layout fault
   * - 24
     - A slip planted in a drawn leaf's schematic would not reach the benches,
       which simulate the layout.
     - serious
     - ``layout/core.tcl`` takes every size and finger count from the leaf
       netlists, so one slip lands in both views.
     - the loop fault (small compensation capacitor), caught on the loop
       bench
   * - 25
     - A hand-kept copy of the core for the loop bench would drift from
       ``core.spice``, and a copy that keeps the name ``core`` is silently
       dropped by ngspice.
     - minor
     - ``netlist/core_loop.py`` writes ``core_loop`` and ``wacrssi_loop`` at
       build time by rewriting the one rgc_input instance line, and the core
       joins ``ota`` to ``mcg`` with a plain net.
     - ``tests/test_core_loop.py``, which holds that the two differ only
       there; row loop_phase_margin
   * - 26
     - The tail copies are 2.025 um fingers among 0.75 um unit fingers, so
       built from array fingers they would be off in size, and drawn in the
       array they would put diffusion breaks beside unit 0 and the output
       device.
     - minor
     - The tail copies are drawn in a row of their own outside the matched
       array.
     - LVS of the core cell; row loop_phase_margin

Findings on the drawn core and its benches
------------------------------------------

The changes made while the core was drawn (the folded extractions in every
bench, the core's strap ports, the bench references, the comparator's bias
and switch sizes, the 8 um divider fingers, the transient trials and the new
rows) were reviewed by a reviewer with no part in them, from the CI run on a
clean clone and one operating point of the extracted core at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The channel's bit-order cases placed IREF_CAL from the schematic with
       4 um divider fingers. On the extracted core with 8 um fingers the step
       is 5.11 nA, and the case for code 6 sat 1.2 nA below the code-6 output,
       so it would end on code 5. Its transient also stopped on a too small
       step 6.8 us into the trial at code 6.
     - serious
     - The references were placed again, mid-step between the run-mode
       outputs of the extracted core at tt less the half element's share,
       each about 0.55 LSB above its code. The deck carries a 10 Gohm shunt
       on every node and a 50 ns step limit.
     - row channel_code_order at tt (cases 6, 21 and 24)
   * - 28
     - The quiescent-current figure counted the 2 uA that the bench's IBIAS
       mirror draws for its own input and cascode branches, 28 % of the
       7.03 uA it read.
     - minor
     - The bench references hang from a supply of their own, and the iq bench
       adds the bias current that the channel is fed to the channel's supply
       current (5.03 uA at tt).
     - row quiescent_current
   * - 29
     - The README, the crossings record and a comparator note gave figures of
       the schematic or of the 4 um divider after the core was drawn.
     - minor
     - The results tables were rebuilt from the last CI run, the crossings
       were run again on the drawn core, and the notes were corrected.
     - README results; ``doc/crossings.rst``
   * - 30
     - The input-noise stretch figure rose from 0.31 nA to 0.85 nA in the
       same change that replaced the noiseless ideal IBIAS source by the
       bench's PMOS mirror and brought in the extracted core. The
       contributions of the two were not separated.
     - minor
     - The per-device contributions were printed once, at tt, by a copy of
       the noise bench that asks ngspice for its per-device summary (not
       committed). Of the output noise power from 1 kHz to 1 MHz at 100 nA,
       the channel's bias cell gives 55.8 %, the bench's IBIAS mirror
       36.6 % and the core 7.7 %. The channel's own share is 0.68 nA of the
       0.85 nA input-referred figure, and the stretch row is met either way.
     - stretch row input_noise (printed, gates nothing)
   * - 31
     - The trim-span rows are met with no margin: the top end misses by one
       code at every corner and the bottom end by one code at ss_cold.
     - minor
     - None beyond the 8 um fingers. The rows allow one code, and the search
       never ended at an end stop.
     - rows trim_span_bottom and trim_span_top

Findings on the model, the flow and the calibration
---------------------------------------------------

The real-number model and its bench, the search's testbench around the model,
the flow script, ``make cal`` and the four redrawn schematics were reviewed
by a reviewer with no part in them, from the sources, the ``make cal`` run
and testbench mutants of its own. The reviewer ran no sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - ``make cal`` called a corner converged from the stored codes alone. A
       search that never started leaves code 16, the reset value, which is
       also the right code without mismatch, and was reported converged.
     - serious
     - The channel bench writes busy, cal_range and the trim pins, and a
       corner counts as converged only when the trim pins show five trials in
       the low range and then five in the high range, each following the
       successive approximation, and the stored codes are the last trials'.
     - ``tests/test_cal.py`` (a search that never ran, a skipped trial,
       codes the trials do not allow); ``doc/calibration.rst``
   * - 33
     - A search that raised cal_fault for one range alone passed the
       testbench, since its end-stop cases put both ranges at an end stop.
     - minor
     - Two cases with one range at an end stop and the other inside the span.
     - row logic_bench (both mutants now fail it)
   * - 34
     - A search that set its trial bit after equalize passed the testbench.
     - minor
     - The testbench holds the trim code from the rise of equalize to the fall
       of strobe.
     - row logic_bench (the mutant fails 18 to 20 checks)
   * - 35
     - The model bench ran the SystemVerilog model at one point, so a model
       with its two poles swapped passed it, and trim_dnl moved with a fitted
       weight rather than the model's output.
     - minor
     - The model runs through the bench's own cases and is compared with the
       transistors at each, and trim_dnl is taken from its outputs at all 32
       codes.
     - rows model_points, model_zero and model_settling, and trim_dnl on the
       model's outputs (swapped poles read 760 %, the half element left out
       0.25 %, a weight on the wrong bit 0.51 %, all run once on copies of
       the model)
   * - 36
     - No gating row saw a slip in the half-LSB element, which moves every
       trimmed result by half an LSB (0.25 %) and leaves trim_dnl unchanged.
     - minor
     - Rows half_element_low and half_element_high hold the fitted element to
       0.4 to 0.6 LSB (0.52 to 0.53 LSB in CI).
     - rows half_element_low and half_element_high
   * - 37
     - In the redrawn bias cell the ibias gate line crossed the stack nodes
       10 units from their labels, and its riser shared a line with the nbot
       riser.
     - minor
     - The gate line runs lower and the nbot riser on its own line. The
       netlists were compared again and are equal.
     - netlists compared before and after
   * - 38
     - The note beside the input pair gave 160 um2 a side where the devices
       are 40 um2 (W = 20 um in total, L = 2 um).
     - minor
     - The note reads 40 um2.
     - ``xschem/rgc_input.sch``
   * - 39
     - ``make cal`` started six simulations at once.
     - minor
     - It starts three by default (``--jobs``).
     - ``cal/calibrate.py``

Findings on the built specification and the revised plan
--------------------------------------------------------

The built specification was reviewed by a reviewer with no part in the
design, from the netlists, benches and reports and from input_dc runs on the
fixed-seed mismatch samples. The plan was then revised and reviewed again by
another reviewer, who sized weak-inversion units from the kit and ran
operating points of the built core with them. The table keeps both in the
numbering of this document (rows 40 to 52 answer rows 19 to 31 of the
architecture's own review).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The trimmed gain held only at the calibration currents. With units of
       W/L near 4 the mirror ran from weak inversion at 40 nA to an inversion
       coefficient near 2 at 2 uA, so after a trim at 1 uA and 50 uA the
       error at the bottom of each range exceeded 1.5 % on up to 6 of 20
       samples (3.78 % at ss_cold), and the deviation from the line with
       mismatch reached 1.39 %.
     - serious
     - Units and output device of 27 and 29 fingers of 11 um by 2 um (W/L
       148, 594 um2 a unit), an inversion coefficient of 0.093 or less at
       2 uA at every corner.
     - rows gain_error_range_low, gain_error_range_high, deviation_range_low
       and deviation_range_high (trim bench, 20 samples, three corners, vout
       1.3 and 1.7 V); rows unit_inversion and output_inversion (mirror_op
       bench)
   * - 41
     - A part calibrated once at 27 C read up to 4.45 % off over the low
       range at -40 C, since the error of finding 40 grows in the cold.
     - serious
     - The weak-inversion units of finding 40. The trim bench searches at
       27 C and measures the same codes at -40 and 85 C.
     - stretch row drift_range (trim bench at tt, 20 samples; printed, gates
       nothing)
   * - 42
     - With vdd up and vddd at 0 V the level shifters rested at mid-level:
       653 uA from vdd at tt, 1.25 mA at ff_hot, and cal_h at 2.2 to 2.7 V
       with the comparator powered.
     - serious
     - A net on vdd, pulled low through a long NMOS gated by vddd and lifted
       by a MIM capacitor and an off PMOS's leakage without it, holds every
       shifter with its true output low.
     - rows sequence_supply, sequence_cal_low, sequence_lines_low and
       sequence_output (sequence bench, five samples, three corners)
   * - 43
     - No bench set the channel's noise at the comparator's decision against
       the trim's LSB.
     - minor
     - None needed. The estimate from .noise is 0.04 LSB rms at 1 uA.
     - row decision_noise (decision_noise bench, three corners)
   * - 44
     - The 49 switched units were placed in row pairs in name order, with one
       unit alone in a half row at the top.
     - minor
     - Every full row holds two units symmetric about the array's centre,
       and the odd unit is split between a half row at each end of the
       array, point-symmetric through the centre to one finger.
     - core LVS (signoff/core.toml); the trimmed rows
   * - 45
     - The photodiode's cathode sits on an ideal vdd in every bench, so supply
       ripple into IN through the diode's capacitance is never seen.
     - minor
     - Not built yet. A supply-rejection bench and the cathode's filter are
       later work with the drawn channel.
     - ``signoff/pending`` (supply_rejection)
   * - 46
     - The layout script of the core is one file of 2,650 lines holding three
       leaves in three drawing dialects.
     - minor
     - Not done yet. One file a block is later work with the drawn channel.
     - ``signoff/pending`` (layout_files)
   * - 47
     - With short units G falls to 0.21 V at 40 nA a unit at ff_hot, so an
       input-side cascode at vcn1 leaves saturation and unit 0's drain
       follows G while dout is set by the divider; at L 2 um the drain
       difference moves the high range's gain 1.25 % across it at ff_hot.
     - serious
     - Every unit reaches G through a series device, so its drain sits at G.
       The divider's gate line vdiv comes from a replica stack (a feed on G,
       a 1:4 PMOS mirror, a replica unit and a replica of the divider at its
       own current density), so dout follows unit 0's drain.
     - row drain_match (input_dc bench, both ranges, three corners, vout 1.3
       and 1.7 V)
   * - 48
     - In the low range the idle units' cascodes face G at a gate-source
       voltage near zero and leak about 20 pA each at 85 C, 1 nA out of G.
     - serious
     - The idle units' drains are one net, pulled up to vcn1 in the low range,
       so the idle series switches face G with a negative gate-source
       voltage.
     - row g_leakage (mirror_op bench, low range at 50 nA, three corners)
   * - 49
     - The top cell's netlist, which the drawn channel's LVS will read as its
       schematic, holds 43 ideal wire loads.
     - serious
     - Not done yet. The loads move out of ``netlist/wacrssi.spice`` when the
       channel is drawn.
     - ``signoff/pending`` (channel_layout)
   * - 50
     - The whole-range budget counted only the residual and the rounding.
     - minor
     - The comparator's offset, settling at the strobe and decision noise
       apply at every current and are in the trimmed rows' figures.
     - rows gain_error_range_low and gain_error_range_high
   * - 51
     - The top-cell port table listed the search's pins where the analog
       cell's are meant.
     - minor
     - Not done yet. One port list a block comes with the drawn channel.
     - ``signoff/pending`` (channel_layout)
   * - 52
     - The headroom table quoted thresholds that are not the kit's.
     - minor
     - The mirror's headroom is given from operating points of the kit's
       models in ``doc/blocks.rst``.
     - mirror_op bench (divider, steering and margin figures)

Findings on the weak-inversion mirror and the supply-order changes
------------------------------------------------------------------

The redesigned mirror, the level shifter and the new benches were reviewed by
a reviewer with no part in them, from the netlists and benches and from
ngspice runs on the extracted core at three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - settling_high missed at ff_hot (1.31 us against 1 us): vdiv must rise
       about 0.22 V on a 10 to 100 uA step, charged only by the replica's
       current into the divider's gates and wiring (about 5 pF on the
       extracted core), so dout trailed unit 0's drain by 0.14 V 1 us after
       the step.
     - serious
     - The replica stack is three times wider (feed 9 unit fingers, mirror
       6 against 24 fingers, replica unit 36 fingers, replica divider 540
       fingers), so vdiv charges three times faster.
     - row settling_high at three corners
   * - 54
     - After a run-mode change from the low to the high range at ff_hot,
       vdiv discharges only through the replica diodes, and the output was
       0.95 % off at the end of the 20 us record, so the recovery bench gave
       no figure.
     - minor
     - The wider replica of finding 53 discharges it faster. The stretch row
       range_change still misses its 10 us budget.
     - stretch row range_change (recovery bench, printed)
   * - 55
     - The decision-noise bench printed a transresistance of 12 to 70 kohm
       at sum, because the photocurrent's own ac source drove the ac analysis
       too and its mirrored copy cancelled the test current.
     - minor
     - The photocurrent's ac source is silenced in that bench. The noise
       figure did not change.
     - row decision_noise
   * - 56
     - The trim bench searches with 10 Gohm shunts on every node, which move
       the 1 uA output by -0.08 %, and sweeps the ranges with 1 Tohm, so the
       calibration and the judged sweep differ by that much.
     - minor
     - None. The sweeps judge the channel without the bench's shunts, so the
       range figures include the calibration's shunt error of 0.08 % at
       1 uA and 0.03 % at 50 uA.
     - rows gain_error_range_low and gain_error_range_high

Findings on the weak-inversion mirror's cost and supply events
--------------------------------------------------------------

The landing of the weak-inversion mirror was reviewed by a reviewer with no
part in it, from the netlists, the settle records at three corners, a noise
breakdown at tt and the core's layout, and from runs of the whole channel
with four mismatch draws, two cross corners, a 2 ms supply ramp and a loss of
vddd during calibration. The rows below are the findings on CI's cost, runs
that stop and supply events. The findings on settling, noise and the core's
area are answered with the margins and the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - core.toml's core_dc bench took 29 minutes at ss_cold, because each of
       its four operating points on the 3,124-device per-finger extraction
       needed dynamic gmin stepping. It was CI's critical path.
     - serious
     - The bench sweeps each range on a log scale from a point that
       converges at once (50 nA low, 2 uA high), so every other point starts
       from its neighbour. It takes about 2 minutes a corner and judges
       eleven points a range. The first point of each sweep still starts
       from zero (``signoff/pending``, operating_points). Every node has
       100 Tohm to ground, so that the 2 uA point converges by dynamic gmin
       stepping at ss_cold on every extraction so far (1.2 minutes in CI of
       0b8e57e).
     - core.toml's core_dc rows; CI's time and CPU time printed at the end
       of ``.ci/run``
   * - 58
     - The whole channel with a mismatch draw stopped on 'timestep too
       small' (1 of 4 draws at tt, seed 11, at 205.8 us in the high range's
       search), and cmp_level stopped the same way at fs, 3.0 V, 85 C. The
       comparator's second stage falls only to its tail node, at the trip
       point of the transparent master latch, which then flipped back and
       forth as the tail drifted. The same event left operating points
       unsolved in 8 of the trim bench's 120 CI runs.
     - serious
     - A PMOS common-source stage with a 1 uA load drives the latch, so the
       latch takes a full swing. No solver option was changed.
     - row main_mismatch (whole channel, four fixed-seed draws at tt, 0.11
       to 0.27 % in CI); the seed-11 draws at tt and four draws at ss_cold
       and ff_hot, run by hand (0.07 to 0.27 %); cmp_level at fs_low_hot in
       ``make crossings``
   * - 59
     - sequence_output compared the output with its own value later in the
       record, so a wrong state that holds still passed. It read 0 in all 15
       runs.
     - minor
     - The output is compared with a run-mode operating point at the same
       code, solved after the transient on the same mismatch draw.
     - row sequence_output
   * - 60
     - With vdd up, vddd lost during calibration left ``cal_h`` high until
       leakage lifted ``logic_off``, within 1 ms at ff_hot and not within
       1 ms at ss_cold, so the comparator stayed powered and OUT received
       nothing.
     - minor
     - The bias cell sources about 165 nA into one ``logic_off`` line that
       the row of shifters shares, and the leaking PMOS is gone (row 62).
     - rows logic_loss_cal_low and logic_loss_output at tt, ss_cold and
       ff_hot
   * - 61
     - The trim bench alone took 129 CPU-minutes: 120 runs fixed by the rows,
       each with about 25 operating points, every one of them set up again
       and started from zero with dynamic gmin stepping.
     - serious
     - Each range's equalized point is solved once, and every later point
       starts from it through clamps released in the second step of a dc
       sweep. Codes and figures are those of the earlier bench in all 120
       runs. The bench and trim_span write their own CPU seconds. The
       recovery records cap their step at 50 and 100 ns instead of their
       10 ns print step.
     - the trim bench's CPU time printed by ``.ci/run`` (25.9 of CI's 92.6
       CPU-minutes)

Findings on the changes for CI's cost and supply events
-------------------------------------------------------

The comparator's latch drive, the shifters' shared off line with the bias
cell's pull-up, the trim bench's starts, the nodesets and step caps, and the
logic_loss bench were reviewed by a reviewer with no part in them, from the
netlists and from hand reruns of the CI run's decks at tt, ss_cold and
ff_hot, with and without the changes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 62
     - With each shifter's 37 fF to vdd removed, the shared ``logic_off``
       line rose only once the bias cell had started. During a 10 us vdd
       ramp with vddd absent it reached 1 V at 6.0 us (vdd 1.98 V) against
       3.2 us before, the latches resolved at random, and at ss_cold
       equalize_h reached 1.05 V with vdd at 1.30 V and the supply current
       peaked at 121 uA. The sequence deck stopped on 'timestep too small'
       at 3.5 us on tt sample 1 at its 20 ns step, which the 100 ns step cap
       then in the bench hid, and a 1 us ramp stopped at any step.
     - serious
     - The 37 fF per shifter is back, so the line follows the ramp. The
       pull-up is 165 nA so that it still lifts the row's 0.35 pF within a
       few microseconds when vddd is lost. The sequence bench runs at its
       20 ns step again.
     - rows sequence_ramp_lines and sequence_ramp_supply (from vdd at 1 V
       on the ramp, five samples at three corners; the first cut gives
       80.5 % and 122 uA at ss_cold sample 1); rows logic_loss_cal_low and
       logic_loss_output

Findings on the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 63
     - The 0.5 % trim goal read as met, yet codes held from 27 C reach
       0.79 % and the low range 0.58 %.
     - minor
     - Stretch rows over each range and after one calibration. Misses are
       pending.
     - rows gain_error_range_low_fine, gain_error_range_high_fine and
       drift_calibration_fine (trim bench), tests/test_tables.py

Findings on the drawn core's latch-up distance
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 64
     - The lower 22 um of the mirror's tail row, 119 um of 29.7 um fingers,
       lay up to 42.5 um from a substrate tie, against the kit's 20 um from
       any part of N+ diffusion (LU.b). The kit's deck judges a diffusion as
       a whole and passed it.
     - serious
     - A substrate tie runs below and above the tail row. Every part of the
       core's N+ diffusion is within 16.0 um of a tie.
     - ``layout/latchup.py`` on the drawn core in ``make test``,
       ``tests/test_latchup.py`` with the planted
       ``tests/faults/untied_tail.patch`` (42.5 um, caught), and DRC and LVS
       of the core cell
