Design failures
===============

Each entry gives what failed in simulation, its cause and the fix.

Idle cascodes loaded G
----------------------

In the low range the 49 idle input units kept their cascodes at vcn1. Their
inverted channels, about 16 pF, sat on G whenever G was below vcn1 less a
threshold, and recovery from darkness to 50 nA took more than 100 us. The
idle cascodes' gates now follow the range switch (vcn1 in the high range, vss
in the low range), and the unit cascodes were cut from a W/L of 108 to 20.

Divider fingers at vdd carried more than their share
----------------------------------------------------

A divider finger whose drain sits at vdd carries more current than one at the
steering node, through drain-induced barrier lowering. In weak inversion at
tt the ratio was 3.1 at L = 0.5 um, 1.16 at 2 um and 1.06 at 4 um, so the trim
step moved with the code's split between the two drains. The fingers are now
1 um by 4 um, and the step stays within 1.5 % of its mean from 50 nA to
100 uA (trim_step bench, three corners).

A zero-current operating point is not darkness
----------------------------------------------

At an operating point with no photocurrent, IN discharges through Mc to about
0 V and G follows, which is the limit of infinite darkness and not a state
that the photodiode's own leakage allows. The settle bench therefore holds
the photocurrent at zero for 200 us before light returns, and the recovery
figures are taken from that state.

Comparator drew current while off
---------------------------------

A first comparator drew about 150 uA with cal low, most of it through the
devices of its second stage and latch, whose nodes were left undefined. Every
inner node is now pulled to a defined level while cal_h is low, and the output
is forced low. The quiescent
current of the whole channel fell from 155 uA to 5.1 uA (iq bench, tt).

Shunt on the calibration reference
----------------------------------

The benches' 100 Mohm shunt across the iref_cal source added 2 to 3 nA to the
1 uA reference, because the comparator holds the pin 0.2 to 0.3 V below vdd.
That is 0.25 % of the trim result. The shunts on ibias and iref_cal are now
10 Gohm.

Trim search operating points fell back to transient
---------------------------------------------------

Some operating points of the trim search converged only as a transient
operating point, whose end differed from the true solution by about 0.03 %,
while the comparator's summing node sat at a rail. With a 1 Tohm shunt on
every node, 3 to 8 of the 120 runs of a full sign-off still had a point that
did not converge. The search then altered the trim pins between points,
entered each range with equalize held high and stepped the input current up
to 50 uA, meant to solve each point from the last one (which ngspice does
not do, see below), and the shunt is 10 Gohm, which draws at most
0.25 nA and moves the result by about 2e-4 of itself. The bench still refuses
a run in which any point fell back to a transient. In a later sign-off run 5
of the 120 runs, at tt and ff_hot, still had such a point in the middle of a
search. Such a trial is now decided by a transient of the comparator as the
search makes it (equalized, released for the 16-cycle wait, then read), and
the run is repeated with that trial so decided. With every trial of one tt
sample forced through a transient the codes and the trial values were those
of the operating points, and the run took 89 s against 74 s.

Unit cascodes in triode
-----------------------

The first bias set vcn1 at 1.43 V and vcn2 at 1.84 V at tt. With the input
unit cascodes' drains on G, which sits at 0.6 to 1.1 V, vcn1 that high put
them in triode, so the input units ran at a drain voltage of about G while the
output device sat under the divider. The line bent by 0.37 to 0.40 % at tt
and ff_hot (input_dc). The bottom devices of the two bias stacks were widened
so that vcn1 sits near 1.1 V and vcn2 near 1.55 V, and the bend fell to
0.06 % at ss_cold and ff_hot.

Calibration takes 300 us of simulated time
------------------------------------------

The plan allowed about 170 us for the whole-channel calibration. The waits
that the search needs take 254 us at 1 MHz alone (two ranges of 32 cycles and
five bits of 19 cycles), so the channel bench runs 300 us. At ss_cold it takes
about 6.6 minutes with a 200 ns print step, inside the 10 minutes a corner that
CI allows.

Summing node above vdd
----------------------

With IREF_CAL from an ideal current source the summing node sat at 3.5 V with
vdd at 3.3 V whenever the output was below the reference, since the source
drove the node until the drain junctions of the reference cascode conducted.
The benches now feed ``iref_cal`` and ``ibias`` from a wide-swing cascoded
mirror of kit PMOS devices. At the trip point ``iref_cal`` sat only 0.2 V
below vdd, where that mirror's output lost 0.15 % of its current, so the
comparator's reference cascode gate diode was made 1 um by 16 um and
``iref_cal`` now sits about 0.6 V below vdd. The node then stayed below vdd
except at the rising ``cal`` edge, where the 0.5 um by 4 um switch that holds
it at vdd while idle released its channel charge onto it and lifted it to
3.6 V for about 80 ns. That switch and the one on ``iref_cal`` are now
0.45 um long, and the edge lifts the node by about 70 mV for a few
nanoseconds on the schematic at tt (102.2 % of vdd) and by about 10 mV with
the extracted core (row sum_peak, 100.3 % at worst in CI). A half-size dummy switch and up to
150 fF on the node removed no more than half of that, so neither was kept.

Divider steps larger than the finger ratio
------------------------------------------

The divider's fingers that go to vdd have 3 V across them, those on the
steering node about 1.5 V, so a vdd-side finger carries a little more current
than a steering one. The step is then about 8 % larger than the finger ratio
gives (0.53 % against 0.49 % at code 16), and codes near the ends sit one
code inward of the finger-ratio prediction (3 and 29 for IREF_CAL at 0.93 and
1.07 uA, against 2 and 30). The trim-span rows allow one code. The channel's
bit-order cases place IREF_CAL mid-step between the run-mode outputs of the
schematic at tt less the half element's share, not by the finger ratio, which
put the first case one code high.

In the first CI run with the drawn core the low range at ss_cold landed on
code 4 for IREF_CAL at 0.93 uA, two codes from the prediction, since at
-40 C the step was about 10 % larger than the finger ratio. The divider
fingers were lengthened from 4 um to 8 um, which weakens the pull of the drain
voltage on a finger's current, and the same case then landed on codes 3 and 2
(trim_span at ss_cold on the schematic).

A zero-input figure from a transient op
---------------------------------------

The zero bench at ss_cold read 7.06 nA, over the 5 nA row, although the
circuit leaks about 0.16 nA there. With IREF_CAL set to zero, the gate lines of
the bench's reference mirror had no defined level, the operating point failed,
and ngspice fell back to a transient op. That leaves the input node, which
only a 10 Gohm shunt and leakage define, far from its operating point. The
mirror's gate lines now carry 10 Gohm shunts, and the zero, input_dc and
core_dc benches fail a run whose log shows a transient op.

Mismatch in the bench references
--------------------------------

The first full trim run with the bench's reference mirrors gave trimmed errors
up to 3.9 %, because the kit drew mismatch for the mirror's own devices too,
and its 40 um by 2 um devices in weak inversion put about 2 % of sigma on the
reference current. The gain error is measured against the bench's current,
so the mirror's devices are now simulated without mismatch (mm_ok=0), and the
worst trimmed error fell to 0.33 %.

A transient trial that stopped on its step
------------------------------------------

One trim run of 120 stopped in the transient that decided a trial, on a step
too small just after ``equalize`` fell. Such a trial is now run again with
the step held to 20 ns, and only a second failure ends the run.

A small compensation capacitor could not be drawn
-------------------------------------------------

With Cc drawn 2.7 um square, as the planted compensation fault makes it, the
layout script stopped with no riser track left for the capacitor's plates,
because both risers were placed under plates that were too small to hold
them. The fault then crashed the build instead of failing the loop row. A
capacitor under 8 um wide is now centred on the riser grid and reached at its
middle and at the left edge of its bottom plate, and the fault is caught by
loop_phase_margin on the extracted leaf.

Bit-order cases after the longer divider
----------------------------------------

The channel_code references had been placed from the schematic with 4 um
divider fingers. With 8 um fingers on the extracted core the step is 5.11 nA,
and the case for code 6 sat 1.2 nA below the code-6 output, so it ended on
code 5. Its transient, and later the one for code 21, also stopped on a too
small step a few microseconds into a trial. The references were placed again
from the extracted core's outputs at tt, and the deck now carries a 10 Gohm
shunt on every node and a 50 ns step limit. All three cases then ended on
their codes.

Slips met while drawing the core
--------------------------------

DRC and LVS of the leaves and the core found these, each mended in
``layout/core.tcl`` before the core was signed off:

- Via1 endcap (V1.c1) on 372 divider gate contacts, because the first gate
  track's via half covered the contact metal. The gate straps are 0.36 um wide.
- Thick-oxide width (TGO.f) on a lone tap strip, and wide-metal spacing (M1.e)
  between merged vss dummies and the facing row. The strip was drawn taller
  and the rails moved.
- ``ota`` shorted to vss in the input pair, where straps at a third of the
  finger pitch overlapped on a 2 um finger. Straps are 0.38 um on a 0.6 um
  pitch, and the script stops on a finger too narrow for them.
- ``g`` shorted to vss and ``tcopy`` to vdd in the core, where the outer
  tracks met the leaves' port stubs. The outer tracks moved out to 3.5 um.
- The tail copies came out 2.03 um wide, since the generator centres each
  finger on the grid. The script takes one 5 nm step off the lower edge, and
  the extraction reads 2.025 um.

A least-squares slope missed the model's gain on mismatch samples
-----------------------------------------------------------------

The model bench first took the gain as the plain least-squares slope of each
range's DC sweep. On eight mismatch samples at tt (a trial, not a row) the
model then missed the transistors at 1 uA by up to 0.9965 %, because the
line's intercept was -7 nA where the channel's own output at zero input is a
fraction of a nanoampere. The line is now fitted through the zero-input
output, with its residuals in percent of reading, and the worst of those
samples reads 0.30 %.

Mismatch moves the trim step
----------------------------

On the same eight samples the largest distance of a one-code step from the
mean step (trim_dnl) read 0.09 to 0.29 LSB, where the drawn finger counts
alone give under 0.08 LSB at every corner. The row trim_dnl therefore runs
without mismatch, where a group one finger short (0.54 LSB) stands well
clear of the design. The trimmed gain error over mismatch is held by the trim
bench, which includes these steps.

Operating points away from code 16
-----------------------------------

Operating points of the whole channel at other codes, in calibration, and at
the start of a sweep each failed to converge once in the model bench's
trials. A 1 Tohm shunt on every node, set after the zero-input points, brings
them in and moves the outputs by about 2e-5 of their value. The summing node
is held at vout in calibration by a source that a resistor switches out in
run mode.

The search's testbench at a 10 ns model step
--------------------------------------------

The search's testbench runs one instance of the model for each of its 14
cases. With the model stepped every 10 ns it took 56 s. The time constants
are 0.66 us and 77 ns and every decision waits 16 us, so the testbench steps
the model every 100 ns, which is exact for a held input, and takes 6 s.

The calibration sweep printed a nonlinearity of zero
----------------------------------------------------

The first record of ``make cal`` listed the model sweep's deviation from the
best-fit line, which is zero by construction, since the model is a straight
line through its offset. The column was dropped, and the record names the
input_dc bench, on the transistors, for that row.

Traps of the tools
------------------

- Icarus 13 keeps the first result of ``$isunknown`` on a concatenation. The
  model tests its controls with a reduction XOR.
- When routing is clean, the stock flow's route DRC and antenna reports are
  empty files, which cannot be told from a cut-off report. ``flow/reports.py``
  checks them against the router's last count in its log.
- The flow's KLayout deck also holds the chip-level density and coverage
  rules (15 items on this block), which a block without the chip's fill
  cannot meet. ``flow/reports.py`` leaves those rules out by name and counts
  every other one.

The redrawn schematics lost their size notes and broke a fault patch
--------------------------------------------------------------------

The first redraw of rgc_input, the comparator, the bias cell and the level
shifter copied each size note with its old coordinates still inside the text,
so the notes stood where the old drawing had them. The netlists were equal,
and the slip showed only in CI, where the compensation fault's patch no longer
matched its context in rgc_input and the fault run stopped. The notes were
placed again beside their devices, and the patch was made against the new
drawing and caught loop_phase_margin again (-3.4 deg at tt).

The trim held only at the calibration currents
----------------------------------------------

Once the trim bench swept each range at the code that the search found, the
first mirror (units of W/L about 4) missed the new rows at every corner. On
the 20 mismatch samples at vout 1.3 V (extracted core, one ``signoff sim`` of
the trim bench at the three corners) the error stayed within 0.45 % at 1 uA
and 50 uA but reached 3.93 % at 50 nA in the low range and 3.01 % at 2 uA in
the high range (ss_cold), with 12 of 60 runs over 1.5 % in the low range. The
deviation from the line reached 1.45 %. A part calibrated at 27 C read up to
4.48 % off at -40 C (tt), while at the calibration currents it moved by at
most 0.65 %.

The units ran in weak inversion at the bottom of each range and near an
inversion coefficient of 2 at the top, so the current error of a threshold
mismatch, (gm/Id) dVt, changed across the range and a trim at one current
left the difference. At ss_cold the error at 50 nA followed the sample's
untrimmed error (0.84 times it, correlation 0.99). The mirror was redesigned
with units that stay in weak inversion up to 2 uA a unit.

Level shifters without the logic supply
---------------------------------------

With vdd up and vddd at 0 V both pull-downs of every level shifter were off,
so each latch and its output inverters rested at mid-level. The channel drew
653 uA at tt and about 1.25 mA at ff_hot, and at ff_hot cal_h sat at 2.2 to
2.7 V with the comparator powered and the range and trim bits random by
sample. A net on vdd (``logic_off``) is now pulled low by a long NMOS whose
gate is vddd. Without vddd a small MIM capacitor to vdd lifts it as vdd ramps
and the leakage of an off PMOS holds it there, and it turns on an NMOS that
holds the latch with y low and yb high. The supply current with vddd absent
fell to 5.4 uA (sequence bench, five samples, three corners, schematic
shifters). The shifter holds its last state if vddd falls while vdd stays up,
until leakage lifts ``logic_off`` (about 4 ms at ff_hot), because a faster
detector would draw static current.

Trim search points set up again from zero
-----------------------------------------

Every ``op``, and the first point of every dc sweep, makes ngspice set the
circuit up again and start from zero. The trim bench's range entries and
current ramp therefore gave the next point nothing, and all 29 analyses of a
run fell back to dynamic gmin stepping (65 s a run, 129 CPU-minutes in CI).
A nodeset from another point of the same run needed more iterations than a
start from zero wherever a trim pin, the comparator's decision or the range
differed. The bench now solves each range's equalized point once and starts
every later point from it. Clamps hold the nodes that a trial does not move
and are released in the second step of a dc sweep, and the summing node
starts on the side that the comparator leans to. Codes and figures equalled
those of the earlier bench in all 120 runs (old comparator), at 8.5 to 29
CPU-s a run.

Comparator latch parked at its trip point
-----------------------------------------

The comparator's second stage falls only to its tail node (1.3 to 1.5 V),
which sat at the trip point of the master latch's first inverter, and the
master is transparent while a trial settles. On a low decision the latch
stayed in its linear region, and its inner node flipped back and forth
within nanoseconds as the tail drifted. The whole channel stopped on
'timestep too small' in one of four mismatch draws at tt (205.8 us, high
range), cmp_level stopped the same way at fs, 3.0 V and 85 C, and 8 of the
trim bench's 120 runs in CI had an operating point that did not converge. A
PMOS common-source stage with a 1 uA load now gives the latch a full swing,
and the slave takes the latch's other node, so the decision keeps its sense.

Comparator latch input undefined during a supply ramp
-----------------------------------------------------

The first cut of the latch drive left ``latch_in`` held only by the new PMOS
stage, whose gate (``stage2``) is not yet defined while the supplies ramp.
In the startup bench at tt the latch regenerated at 3.3 us, with vdd at
1.09 V and both strobe lines mid-rail, and the run stopped on 'timestep too
small'. A 1 by 1 um PMOS gated by ``cal_h`` now holds ``latch_in`` at vdd while
the comparator is off, as the other switches of the comparator hold their
nodes. The same change made the noise bench's and mirror_op's operating
points from zero fall back to a transient op that ended with the loop off
and G below ground (34 nA of input noise at tt). Both benches now start G
from a nodeset in the on state, and the noise and decision-noise benches
refuse a transient op.

Logic supply lost during calibration
------------------------------------

With vdd up, a loss of vddd during calibration left ``cal_h`` high until the
leakage of the held-off PMOS lifted ``logic_off`` against its 37 fF. That
took up to a millisecond at ff_hot and longer at ss_cold, so the comparator
stayed powered and OUT received nothing. The leaking PMOS was removed from
the shifter. The bias cell now sources about 165 nA into one ``logic_off``
line that the row of nine shifters shares (3/20 of its 1 uA PMOS reference,
cascoded), and each shifter's vddd-gated NMOS still sinks about forty times
that at ss_cold. The logic_loss bench drops vddd during calibration and
holds ``cal_h`` and the output to 10 us.

The first cut also removed each shifter's 37 fF to vdd and sourced 55 nA.
The line then rose only once the bias cell had started, so during a vdd ramp
with vddd absent the latches resolved at random. On a 10 us ramp at ss_cold
equalize_h reached 1.05 V with vdd at 1.30 V and the supply current peaked
at 122 uA, and one sequence run at tt stopped on 'timestep too small' at
3.5 us, which a 100 ns step cap in that bench had hidden. The capacitors are
back, the step cap is gone, and the pull-up is three times larger so that
it still lifts the row's 0.35 pF within a few microseconds. Two rows now
hold the true lines and the supply current from vdd at 1 V on the ramp.

The weak-inversion mirror's first cuts
--------------------------------------

- With dout at G the divider had only 48 mV across it at OUT = 1.3 V at
  ss_cold, and the top of each range bent (0.92 % from the line). vcn2 was
  raised by about 0.2 V through the length of its diode in the bias cell.
- The first replica stack charged the divider's gate line (about 5 pF with
  the trim array's wiring on the extracted core) with under 1 uA, so
  settling_high read 1.31 us at ff_hot. The stack was made three times wider
  (0.84 us in CI).
- After the mirror changed, the channel_code references sat one code off at
  every case. They were placed again from run-mode operating points of the
  extracted core at tt.
- The mirror_op bench's first point at 50 nA did not converge at tt, and the
  model bench's first step did not converge under the short trim group
  fault. mirror_op now steps down from 2 uA, and the model's decks carry a
  1 Tohm shunt on every node.
- The core bench on the per-finger extraction of the new core ran past the
  30 minutes allowed at ss_cold. Each of its four operating points started
  from zero, and the one at 100 uA in the high range spent minutes in
  dynamic gmin stepping. The bench now sweeps each range on a log scale from
  a point that converges at once from zero (50 nA low, 2 uA high), so every
  other point starts from its neighbour's solution. It takes about a minute a
  corner and judges eleven points a range instead of two.
- The sequence bench's output row read exactly 0 in all 15 runs, because it
  held the record's last 70 us to their own mean, and once settled the
  record repeats its solution to the last digit. The output is now held to a
  run-mode operating point at the same code, solved after the transient on
  the same mismatch draw (0.0002 to 0.0004 % at tt).

Slips in the redrawn mirror
---------------------------

- The cascodes' gate stripes rose through the first replica block's straps
  and shorted vdd and range_h to vdiv. Blocks now sit above the routing
  channel, and no switch terminal may sit on a rising stripe.
- Leaf ports were joined by name, so the trim array's vcn1 port met the
  mirror's vcn1 and not vdiv. The core now pairs ports through the nets that
  core.spice gives them.
- DRC found single-via source straps under the minimum metal2 area, a wide
  PMOS farther than 20 um from a well tie, and block lines farther than
  20 um from a substrate tap. The straps are taller, a well tie runs along
  the top of the PMOS row, and blocks have a tap every few lines.
- The tail row's 29.7 um fingers had no substrate tie below them, and the
  nearest above was the rail over the first dummy row, so their lower part
  lay up to 42.5 um from a tie against LU.b's 20 um. The kit's deck passes a
  diffusion once any part of it is within reach, so the core's DRC passed.
  A tie now runs along each side of the row, and ``layout/latchup.py`` judges
  every part of the N+ diffusion in ``make test``. The first dummy row was
  first spaced 0.58 um past the upper tie's centre, which put the tie's pSD
  within 0.40 um of 51 dummy gates (pSD.j1). It now keeps 0.67 um, as the
  rails do.
- With the tail ties drawn, Magic extracts the core's fingers in another
  order and some with source and drain exchanged. The core bench's
  operating point at 2 uA in the high range then no longer converged from
  zero at ss_cold and ran for 25 minutes in CI before it was stopped. The
  bench now puts 100 Tohm from every node to ground, and the point converges
  by dynamic gmin stepping.
