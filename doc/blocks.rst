Blocks and ports
================

The analog cells are sg13_hv throughout and run from vdd (3.0 to 3.6 V). The
search logic runs from vddd (1.08 to 1.32 V). Every 3.3 V control signal comes
from a level shifter as a true and a complement line, named with the suffixes
``_h`` and ``_b`` (``cal_h``, ``cal_b``). Trim bits are ``trim_h0`` to
``trim_h4`` and ``trim_b0`` to ``trim_b4``, bit 4 being the most significant.

Leaf cells are xschem schematics in ``xschem/``. They are netlisted into
``build/xschem/CELL.spice`` by ``make netlists``. The levels above are SPICE
netlists in ``netlist/``.

bias
----

Bias generator fed by the 1 uA reference current at ``ibias``.

========== ========= =========================================================
Port       Direction Function
========== ========= =========================================================
vdd        supply    analog supply
vss        supply    ground
ibias      input     1 uA sourced into the pin by the bench
vcn1       output    gate of the replica feed's cascode, and the level the idle
                     units' drains are pulled to in the low range
vcn2       output    gate voltage of the two steering cascodes, near 1.73 V
floor      output    about 20 nA sourced into the OTA tail
clamp      output    a few nA sunk from the clamp replica in rgc_input
cmp_bias   output    about 1 uA sunk from the comparator's bias diode
logic_off  output    about 165 nA sourced into the level shifters' shared
                     ``logic_off`` line (3/20 of the PMOS reference, cascoded)
========== ========= =========================================================

rgc_input
---------

Regulated cascode on the photodiode anode. The OTA output ``ota`` and the
gate of Mc ``mcg`` are separate ports so that the loop bench can break the
loop between them. The core joins them.

========= ========= =======================================================
Port      Direction Function
========= ========= =======================================================
vdd       supply    analog supply
vss       supply    ground
in        inout     photodiode anode, held at vref
vref      input     reference for the input node
g         output    drain of Mc, the mirror's input diode line
ota       output    OTA output
mcg       input     gate of Mc, with the compensation capacitor
tcopy     input     Iin/10 sunk by the mirror's tail-copy devices
floor     input     tail floor current from bias
clamp     input     replica current from bias
========= ========= =======================================================

mirror
------

The mirror's units and output device are 27 and 29 fingers of 11 um by 2 um
(W/L 148, 594 um2 a unit), so they stay in weak inversion up to 2 uA a unit
and the current error of a threshold mismatch, (gm/Id) dVt, is the same at
every current of a range. A trim found at 1 uA or 50 uA then holds across the
range. Every unit reaches G through a series device (Mc0 always on, Mc1 to
Mc49 on range_h), so every unit's drain sits at G less about a millivolt. The
49 switched units share one drain net, ``ud``, which Mpu pulls up to vcn1 in
the low range so that the idle series devices face G with a negative
gate-source voltage.

The output device's drain must follow unit 0's, because short weak-inversion
devices move about 2 % for 0.4 V of drain. The trim divider's gate line
``vdiv`` comes from a replica stack: a feed of 9 unit fingers on G, with its
cascode at vcn1, sinks from a 1:4 PMOS mirror whose output runs into a
diode-connected replica of the divider (540 fingers of 1 um by 8 um) over a
diode-connected replica unit (36 unit fingers). Both replicas run at the
current density of the devices that they copy, so ``vdiv`` sits one divider
finger's gate-source voltage above G and dout sits at G.

Operating points at 2 uA a unit, low range, vout 1.3 V, from the mirror_op
bench on the extracted core (its leakage figure at 50 nA):

=============================== ======= ======= =======
Quantity                        tt      ss_cold ff_hot
=============================== ======= ======= =======
inversion coefficient, unit 0   0.062   0.093   0.049
inversion coefficient, output   0.062   0.093   0.049
G (V)                           0.496   0.616   0.373
dout (V)                        0.495   0.615   0.374
vdiv (V)                        1.163   1.427   0.893
divider drain-source (V)        0.379   0.185   0.574
steering cascode over Vdsat (V) 0.303   0.399   0.210
current out of G at 50 nA (pA)  0.05    0.007   10.1
=============================== ======= ======= =======

The inversion coefficient is found from gm, gmb and Id through the EKV
relation, with the slope factor n = 1 + gmb/gm. The untrimmed error on the 20
fixed-seed mismatch samples has a sigma of 1.33 % (low range) and 1.14 %
(high range) at ss_cold (trim bench on the schematic).

========= ========= =======================================================
Port      Direction Function
========= ========= =======================================================
vdd       supply    analog supply
vss       supply    ground
g         input     input diode line from Mc
range_h   input     high range (1/50) when high
range_b   input     complement of range_h
vcn1      input     replica feed's cascode gate, idle drains' level
vcn2      input     steering cascode gate voltage
cal_h     input     calibration mode when high
cal_b     input     complement of cal_h
tcopy     output    Iin/10 sunk from rgc_input in both ranges
dout      output    drain of the output device, to the trim divider
steer     input     steering node, fed by the trim divider
out       output    output current sunk from the ADC node in run mode
sum       output    output current sunk from the comparator in calibration
vdiv      output    gate line of the trim divider, from the replica stack
========= ========= =======================================================

trim_array
----------

============= ========= ===================================================
Port          Direction Function
============= ========= ===================================================
vdd           supply    analog supply
vss           supply    ground
dout          inout     drain of the mirror's output device
steer         output    the trimmed share of the output current
vcn1          input     divider gate line, driven by the mirror's vdiv
trim_h[4:0]   input     active trim code, true lines
trim_b[4:0]   input     active trim code, complement lines
cal_h, cal_b  input     the half-LSB element goes to vdd while cal_h is high
============= ========= ===================================================

The ports are listed in the order trim_h4 .. trim_h0, then trim_b4 .. trim_b0.

comparator
----------

============= ========= ===================================================
Port          Direction Function
============= ========= ===================================================
vdd           supply    analog supply
vss           supply    ground
vddd          supply    logic supply, for the output inverter
iref          input     IREF_CAL, 1 uA sourced into the pin
sum           inout     summing node, fed by the mirror's calibration cascode
cmp_bias      input     bias current from bias
cal_h, cal_b  input     powers the comparator when cal_h is high
equalize_h/_b input     resets the high-impedance node while high
strobe_h/_b   input     latches the decision on its rising edge
cmp           output    decision at vddd levels, high when the output current
                        is above IREF_CAL
============= ========= ===================================================

The second-stage output is the inner net ``stage2``, high when the output
current is above IREF_CAL. At the trip point ``iref`` sits about 0.6 V below
vdd, so the source of IREF_CAL must stay saturated there. While the output is
below IREF_CAL the summing node rises until that source leaves saturation,
which keeps it under vdd.

The latch is driven through a PMOS common-source stage on ``stage2`` (net
``latch_in``) with a 1 uA load, because the second stage's low level is its
tail node, near the trip point of the latch's first inverter. Driven from
``stage2`` directly, a low decision left the transparent master in its linear
region, where it flipped back and forth as the tail drifted.

level_shifter
-------------

=========== ========= ============================================================
Port        Direction Function
=========== ========= ============================================================
vdd         supply    analog supply
vddd        supply    logic supply
vss         supply    ground
a           input     vddd-level input
y           output    vdd-level copy of a
yb          output    vdd-level complement of a
logic_off   inout     line shared by the row, pulled up by the bias cell
=========== ========= ============================================================

Every shifter of the row pulls the shared ``logic_off`` line low through a
long NMOS whose gate is vddd, against the 165 nA that the bias cell sources
into it (one shifter sinks 6.4 uA at ss_cold with vddd at 1.08 V). Without
vddd the bias current lifts the line to vdd, and it turns on an NMOS in each
shifter that holds the latch with y low and yb high. Each shifter also
couples the line to vdd through 37 fF, so the line follows a vdd ramp before
the bias cell has started. With vddd absent every shifter therefore selects
run mode, the low range, code 0 and the comparator off, from vdd at 1 V on.
If vddd falls while vdd stays up, ``cal_h`` falls within a few microseconds
at every corner (logic_loss bench).

core and wacrssi
----------------

``netlist/core.spice`` joins rgc_input, mirror and trim_array and ties ``ota``
to ``mcg``. It is the schematic of the drawn core and holds nothing else. Its
ports are::

    vdd vss in vref out sum vcn1 vcn2 floor clamp range_h range_b cal_h cal_b
    trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
    g tcopy dout steer

The last four are the straps between the leaves. They are ports so that the
top cell can carry the capacitance of those straps, which Magic's extraction
of the drawn core gives.

``build/netlist/core_loop.spice`` is written from ``core.spice`` and
``wacrssi.spice`` by ``netlist/core_loop.py`` for the loop bench alone. Its
``core_loop`` keeps ``ota`` and ``mcg`` apart, joined by the bench's
injection sources ``vloop`` and ``iloop``, and ``wacrssi_loop`` holds it.

``netlist/wacrssi.spice`` is the analog top cell. It holds the core, bias,
comparator and nine level shifters with the wire loads between them, and
meets the search logic at vddd levels::

    vdd vss vddd in vref ibias out iref_cal
    trim4 trim3 trim2 trim1 trim0 range_sel cal strobe equalize cmp

trim_sar
--------

``rtl/trim_sar.sv`` runs from vddd on the 1 MHz clock.

============== ========= ==================================================
Port           Direction Function
============== ========= ==================================================
clk            input     search clock, 1 MHz
rst_n          input     asynchronous reset, active low
cal_start      input     starts a calibration on its rising edge
range          input     run-mode range, 1 selects the high range
cmp            input     comparator decision
trim[4:0]      output    trial code in calibration, the range's code in run mode
range_sel      output    range that the core uses
cal            output    calibration mode
strobe         output    latches the comparator
equalize       output    resets the comparator
busy           output    a calibration is under way
cal_fault      output    a search ended at code 0 or 31
code_low[4:0]  output    low-range code
code_high[4:0] output    high-range code
cal_range      output    range under calibration, so that the input current
                         can follow it (1 uA low, 50 uA high)
============== ========= ==================================================

The search is taken through the kit's stock OpenROAD flow by ``flow/run.sh``
(the ``flow`` bench) with the constraints in ``flow/constraint.sdc``: a 1 MHz
clock, inputs and outputs budgeted against it, and a 5 % derate on the slack
that is judged at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners.

wacrssi_model
-------------

``rtl/wacrssi_model.sv`` is the channel's real-number model for Icarus. Its
output settles on

    iout = G_r * (1 + sum over b of (trim[b] - nominal[b]) * W_r,b - cal * H_r) * iin + I0_r

with one first-order pole of time constant tau_r, where r is the range that
``range`` selects and nominal is code 16. An unknown control makes the output
NaN.

============== ========= ==================================================
Port           Direction Function
============== ========= ==================================================
iin            real in   photocurrent, A
range          input     1 selects the high range
trim[4:0]      input     trim code
cal            input     calibration: the half-LSB element goes to vdd
iout           real out  output current, A
============== ========= ==================================================

================= ==================================================
Parameter         Meaning
================= ==================================================
GAIN_r            run-mode gain at code 16
WEIGHT_r_b        relative gain of trim bit b
HALF_r            relative gain of the half-LSB element
OFFSET_r          output at zero input, A
TAU_r             settling time constant, s
TIME_STEP         integration step, s
================= ==================================================

The defaults are the divider's nominal fractions. The model bench
(``benches/model.py``) fits every parameter at the corner that it runs from
simulations of the whole channel: the gain from a DC sweep of each range that
leaves out the point it is compared at, the bit weights and the half-LSB
element from outputs at codes that set one bit, the offset at zero input, and
tau from a step in each range. It then runs the model at every fitted point,
at zero input, through both steps and at all 32 codes of each range. It
prints the model's gain error at 1 uA, its worst disagreement with the
transistors at the points, at zero input and in 1 % settling time, and
trim_dnl from the model's own outputs.
