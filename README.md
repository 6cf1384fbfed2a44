# wacrssi

wacrssi is a received-optical-power monitor channel in IHP SG13G2. It reads
the photocurrent of a receive InGaAs PIN photodiode in current mode, holds the
diode's anode at a reference voltage, and sinks a scaled copy of the current
from the node of the chip's monitor ADC. Two ranges cover 50 nA to 100 uA of
photocurrent with 40 nA to 2 uA at the output. A 5-bit trim of the mirror
ratio, found by an on-chip successive-approximation search, brings the gain
error to 1.5 % or better in each range.

All analog devices are sg13_hv on a 3.0 to 3.6 V supply, over -40 to 85 C. The
search logic runs on the 1.2 V core supply. The core (input stage, output
mirror and trim array) is drawn in Magic as a common-centroid layout and every
bench simulates its extraction.

```
 vdd ─┬──────────────────────────────────────────────────────────────┐
     PD (0.5 to 2 pF)                                      bias ◄── ibias 1 uA
      │ in                                                   │ vcn1 vcn2 floor clamp cmp_bias
      ├──► rgc_input: Mc, OTA ◄── vref, tail = floor + Iin/10, clamp
      ▼ g
  mirror: 1 or 50 input units ── output device ── trim_array ── steer ─┬──► out (ADC, 1.3 to 1.7 V)
                                                                       └──► comparator ◄── iref_cal 1 uA
  trim_sar (vddd) ◄── cmp (vddd inverter) ─────────────────────────────────┘
  trim[4:0] range_sel cal strobe equalize ──► level_shifter x9 ──► core, comparator
```

## Quick start

On a chip machine with the IHP SG13G2 kit under `PDK_ROOT` (`/opt/pdk` when
unset), two commands run the main job and the tests:

```
make cal
make test
```

`make cal` builds the netlists, the logic and the drawn core, calibrates the
whole channel by its own search at tt, ss_cold and ff_hot, and rewrites
[doc/calibration.rst](doc/calibration.rst). It prints a line as each corner
starts and ends, and a run on 8 cores took 6.4 minutes. `make test` builds
the same and runs the project's own tests, the search's logic testbench and
the drawn core's latch-up distance check (`layout/latchup.py`).
The sign-off, `signoff run signoff/wacrssi.toml`, takes about 13 minutes on 8
cores and is run by `bash .ci/run` together with the tests.

## Operation

In run mode the mirror copies the input at the ratio that the `range` pin
selects (1 in the low range, 1/50 in the high range), and the trim array
applies that range's code. Code 16 gives the nominal ratio and a higher code a
larger output.

Calibration starts on a rising edge of `cal_start`, which must be held high
for at least two clock periods because the search samples it on the clock.
The search raises `busy` and `cal`, which powers the comparator and steers the
output to its summing node, and drives `cal_range` low. While `busy` is high
the input current must follow `cal_range`, starting at 1 uA. After a 32-cycle
wait the search tries bits 4 down to 0, each with an `equalize` pulse, a
16-cycle wait and a `strobe`, and clears a bit when the output is above
IREF_CAL. It then drives `cal_range` high, and the input current must reach
50 uA within the next 32 cycles. When both codes are stored, `cal` and `busy`
fall. A search that ends at code 0 or 31 raises `cal_fault`.

IBIAS and IREF_CAL are sourced into their pins. At the comparator's trip point
`iref_cal` sits about 0.6 V below vdd, so a cascoded PMOS mirror that supplies
IREF_CAL stays saturated there. While the output is below IREF_CAL the summing
node rises only until that mirror leaves saturation, which keeps it below vdd.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The blocks and their
ports, the real-number model among them, are listed in
[doc/blocks.rst](doc/blocks.rst), the drawn core is described in
[doc/layout.rst](doc/layout.rst), and the last calibration of the whole
channel by `make cal` is recorded in [doc/calibration.rst](doc/calibration.rst).

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit
e2e9110 (named "CI" in the tables), which took 673 s on 8 cores and 75.0
CPU-minutes (19.4 of them in the trim bench's 120 runs, and no bench run
over 5 minutes) and ended SIGNOFF PASS on both `signoff/wacrssi.toml` and
`signoff/core.toml`. In every bench of `signoff/wacrssi.toml` the three core
leaves (rgc_input, mirror and trim_array) are simulated from their folded
Magic extractions and the bias cell, comparator and level shifters from their
schematics with estimated wire loads, which the Source column calls
"extracted core". Each figure is the worst over the corners tt, ss_cold (ss,
3.0 V, -40 C) and ff_hot (ff, 3.6 V, 85 C) and over the listed conditions and
mismatch samples. The datasheet's tables give the least, typical and greatest
value of every row from the same run.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| main_tt: whole channel, calibrated by its own search, worst of 1 uA low and 50 uA high | 1.5 % | 0.259 % | tt | extracted core, CI, channel bench |
| main: the same at every corner | 1.5 % | 0.259 % | tt | extracted core, CI, channel bench |
| input_shift: input node movement, 50 nA to 100 uA, both ranges | 20 mV | 4.42 mV | ff_hot | extracted core, CI, input_dc bench |
| gain_error_trimmed_low: 1 uA, 20 mismatch samples, vout 1.3 and 1.7 V | 1.5 % | 0.30 % | ss_cold, sample 14 | extracted core, CI, trim bench |
| gain_error_trimmed_high: 50 uA, the same samples | 1.5 % | 0.28 % | ss_cold, sample 7 | extracted core, CI, trim bench |
| nonlinearity_low: deviation from the best-fit line, percent of reading | 1 % | 0.110 % | ss_cold, vout 1.3 V | extracted core, CI, input_dc bench |
| nonlinearity_high | 1 % | 0.118 % | ss_cold, vout 1.3 V | extracted core, CI, input_dc bench |
| settling_low: 100 nA to 1 uA from 2 pF, to 1 % | 10 us | 3.97 us | ff_hot | extracted core, CI, settle bench |
| settling_high: 10 to 100 uA from 2 pF, to 1 % | 1 us | 0.835 us | ff_hot | extracted core, CI, settle bench |
| zero_input_output: untrimmed, both ranges | 5 nA | 0.71 nA | ff_hot | extracted core, CI, zero bench |
| quiescent_current: zero input, comparator off, the 1 uA of IBIAS included | 100 uA | 5.18 uA | tt | extracted core, CI, iq bench |
| loop_phase_margin: 50 nA to 100 uA, both ranges, 0.5 and 2 pF | 45 deg | 61.8 deg | ff_hot, 2 pF | extracted core, CI, loop bench |
| startup: output within 1 % after a 10 us supply ramp | 50 us | 25.2 us | ss_cold | extracted core, CI, startup bench |
| model_gain: the model's gain against the transistors at 1 uA, low range | 1 % | 0.086 % | ff_hot | model fitted to the extracted core, CI, model bench |
| logic_bench: search testbench failures, deciding on the real-number model | 0 | 0 | Icarus | RTL and model, CI, logic bench |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus | RTL, CI, logic bench |
| flow_violations: routing, antenna and design-rule violations after the stock flow | 0 | 0 | slow and fast Liberty | trim_sar routed, CI, flow bench |
| flow_setup_slack: worst setup slack, 5 % derate | 0 ns | 298.9 ns | slow and fast Liberty | trim_sar routed, CI, flow bench |
| flow_hold_slack: worst hold slack, 5 % derate | 0 ns | 0.120 ns | fast Liberty | trim_sar routed, CI, flow bench |
| input_noise (stretch): 1 kHz to 1 MHz at 100 nA, 2 pF | 1 nA | 1.065 nA, missed | ss_cold | extracted core, CI, noise bench (estimate from .noise, the bench's reference mirrors included) |
| trimmed gain, 0.5 % (stretch), both ranges, searched at each corner, at 1 uA and 50 uA | 0.5 % | 0.30 % | ss_cold, sample 14 | extracted core, CI, trim bench |
| gain_error_range_low_fine (stretch): the same over the low range, 50 nA to 2 uA | 0.5 % | 0.58 %, missed | ss_cold, sample 14, 50 nA | extracted core, CI, trim bench |
| gain_error_range_high_fine (stretch): the same over the high range, 2 to 100 uA | 0.5 % | 0.40 % | ss_cold, sample 8 | extracted core, CI, trim bench |
| drift_calibration_fine (stretch): trimmed gain at 1 uA and 50 uA after the one calibration at 27 C, held at -40 and 85 C | 0.5 % | 0.79 %, missed | tt, sample 10 | extracted core, CI, trim bench |

The project's own rows hold the design to cases that the specification's rows
do not reach.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| main_mismatch: whole channel, calibrated by its own search, on four fixed-seed mismatch draws | 1.5 % | 0.274 % | tt, sample 3 | extracted core, CI, channel bench |
| gain_error_range_low: after trim at 50 nA, 200 nA, 1 uA and 2 uA, 20 samples, vout 1.3 and 1.7 V | 1.5 % | 0.58 % | ss_cold, sample 14 | extracted core, CI, trim bench |
| gain_error_range_high: after trim at 2, 10, 50 and 100 uA, the same samples | 1.5 % | 0.40 % | ss_cold, sample 8 | extracted core, CI, trim bench |
| deviation_range_low, deviation_range_high: from the line through those points, with mismatch | 1 % | 0.18 % | ss_cold, sample 2 | extracted core, CI, trim bench |
| drift_range (stretch): both ranges at -40 and 85 C with the codes found at 27 C | 1.5 % | 0.89 % | tt, sample 9 | extracted core, CI, trim bench |
| drain_match: output device's drain against unit 0's, both ranges' sweeps | 20 mV | 2.6 mV | ff_hot | extracted core, CI, input_dc bench |
| g_leakage: current out of G through the idle units, low range at 50 nA | 50 pA | 10.2 pA | ff_hot | extracted core, CI, mirror_op bench |
| unit_inversion, output_inversion: inversion coefficient at 2 uA a unit | 0.1 | 0.093 | ss_cold | extracted core, CI, mirror_op bench |
| sequence_supply: supply current with vdd up and vddd at 0 V, 5 samples | 100 uA | 7.15 uA | ff_hot, sample 5 | extracted core, CI, sequence bench |
| sequence_cal_low, sequence_lines_low: control lines while vddd is absent, percent of vdd | 5 % | 0.0016 % | ff_hot, sample 5 | extracted core, CI, sequence bench |
| sequence_output: output from 50 us after vddd rises against the run-mode operating point | 1 % | 0.0005 % | tt, sample 3 | extracted core, CI, sequence bench |
| sequence_ramp_lines: true control lines during the 10 us vdd ramp, from vdd at 1 V, percent of vdd at the moment | 5 % | 0.026 % | ff_hot, sample 1 | extracted core, CI, sequence bench |
| sequence_ramp_supply: supply current during the same ramp | 100 uA | 9.87 uA | ff_hot, sample 5 | extracted core, CI, sequence bench |
| logic_loss_cal_low: cal_h low after vddd falls during calibration, vdd up | 10 us | 2.99 us | ss_cold | extracted core, CI, logic_loss bench |
| logic_loss_output: output back within 1 % of the run-mode operating point at code 0 | 10 us | 4.00 us | ss_cold | extracted core, CI, logic_loss bench |
| decision_noise: noise at the summing node over the comparator's bandwidth, rms | 0.25 LSB | 0.040 LSB | tt | extracted core, CI, decision_noise bench (estimate from .noise) |
| sum_peak: comparator's summing node over the whole calibration, percent of vdd | 103 % | 100.3 % | ss_cold | extracted core, CI, channel bench |
| trim_span_bottom: codes from code 2 with IREF_CAL at 0.93 uA, both ranges | 1 | 1 | every corner | extracted core, CI, trim_span bench |
| trim_span_top: codes from code 30 with IREF_CAL at 1.07 uA, both ranges | 1 | 0 | every corner | extracted core, CI, trim_span bench |
| channel_code_order: codes from 6, 21 and 24 with IREF_CAL mid-step above each | 0 | 0 | tt | extracted core, CI, channel_code bench |
| trim_step_spread: trim step's distance from its mean, 50 nA to 2 uA | 10 % | 1.17 % | ss_cold | extracted core, CI, trim_step bench |
| trim_dnl: largest distance of a one-code trim step from the mean step, both ranges, no mismatch | 0.25 LSB | 0.073 LSB | ss_cold | model run at all 32 codes, fitted to the extracted core, CI, model bench |
| half_element_low, half_element_high: gain given up by the half-LSB element in calibration | 0.4 to 0.6 LSB | 0.514 to 0.530 LSB | ff_hot (highest) | model fitted to the extracted core, CI, model bench |
| model_points: model against the transistors at the fitted codes and in calibration | 0.1 % | 0.060 % | ff_hot | model and extracted core, CI, model bench |
| model_zero: model against the transistors at zero input | 0.001 nA | 3e-11 nA | ss_cold | model and extracted core, CI, model bench |
| model_settling: model's 1 % settling time against the transistors' | 2 % | 0.16 % | ss_cold | model and extracted core, CI, model bench |
| comparator_high_level: comparator output high, percent of vddd | at least 90 % | 100 % | every corner | extracted core, CI, cmp_level bench |
| comparator_peak: comparator output peak, percent of vddd | 110 % | 105.0 % | ss_cold | extracted core, CI, cmp_level bench |
| comparator_low_level | 100 mV | 0.00002 mV | ff_hot | extracted core, CI, cmp_level bench |
| recovery_dark_50n (stretch): output within 1 % after 200 us of darkness, then 50 nA | 20 us | 58.9 us, missed | ff_hot | extracted core, CI, recovery_low bench |
| recovery_dark_100u (stretch): the same, then 100 uA in the high range | 20 us | 3.2 us | ff_hot | extracted core, CI, recovery bench |
| range_change (stretch): run-mode change from the low to the high range at 2 uA | 10 us | 19.8 us, missed | ss_cold | extracted core, CI, recovery bench |

Four planted faults, each a patch that sign-off applies to a copy, are caught
in CI. A compensation capacitor drawn 2.7 um square instead of 27 um fails
loop_phase_margin (-3.1 deg at ss_cold with 2 pF). A bit-4 trim group drawn
with 31 fingers instead of 32 moves that bit's weight, as the model bench
prints it, from 16.44 to 15.96 LSB at tt and fails trim_dnl (0.54 LSB at tt,
0.53 to 0.56 LSB over the corners). An inverted decision in the search fails
logic_bench (70 failed checks), and a missing tail-copy strap in the core
fails its LVS. logic_reset reads 0 in CI. Run once outside CI on copies of
trim_sar with the reset of busy, cal_fault or code_low removed, the same
testbench counted 2, 2 and 20 unknown output bits.

The drawn core itself, in `signoff/core.toml`, passes the kit's DRC and LVS
against `netlist/core.spice`, its planted layout fault is caught by LVS, and
its own row core_input_shift reads at most 4.42 mV (ff_hot) on the
per-finger extraction, eleven points a range (CI). The core is 398.2 um by
596.6 um (237,610 um2), over the plan's 0.15 mm2, which signoff/pending
records. Every part of its N+ diffusion is within 16.0 um of a substrate tie
against the kit's 20 um (LU.b), as `layout/latchup.py` measures it on the
drawn core's GDS in `make test` (CI). Sign-off's DRC runs the kit's deck,
which judges each diffusion as a whole, so this script stands in for that
rule. `make test` also builds the core with the planted
`tests/faults/untied_tail.patch` and expects the check to fail (42.5 um).

In the CI run the channel, simulated without mismatch, calibrated itself to
codes 16 and 17 (low and high range) at tt, 17 and 17 at ss_cold and 16 and
16 at ff_hot. Across the trim bench's mismatch samples the untrimmed errors
spread from -2.9 % to +2.0 % in the low range and from -2.2 % to +1.7 % in
the high range, and every trial of the 120 runs was decided by its
operating point, none by a transient of the comparator. The span reaches past both ends of that spread
at every corner: with IREF_CAL at 0.93 and 1.07 uA the search ended on codes
2 to 3 and on code 30, inside the span and never at an end stop, so the span
covers at least -7 % to +7 % of gain error.

CI's 75.0 CPU-minutes are within its 120 CPU-minute aim, so a 2-core
machine needs about 40 minutes. The longest bench run is the whole channel
(3.5 minutes at ss_cold), and the whole channel's seven runs (three corners
and four mismatch draws at tt) take 17 of the 75.0 minutes.

## Testbenches

Every bench is a plain ngspice deck in `benches/` except trim, trim_span,
model, logic and flow, which are commands. The analog benches instantiate the top cell of
`netlist/wacrssi.spice`, whose core leaves are the folded extractions of the
drawn layout, in the surroundings of `benches/fixture.inc` or their own: the
photodiode as a current source with 2 pF (or `cpd`) of junction capacitance
(with 50 ohm in series in `fixture.inc` and the channel bench), the ADC as
1 kohm and 2 pF (3 pF in input_dc, settle, loop and channel) to a source at
`vout`, the 1.2 V logic pins through 1 or 2 kohm, and IBIAS and IREF_CAL from a wide-swing
cascoded PMOS mirror of kit devices (`benches/reference.inc`), so that the
reference pins saturate below vdd as a chip's own references do.

| Bench | What it does |
|---|---|
| channel | the whole channel with trim_sar co-simulated in Icarus through d_cosim: calibrates both ranges, then measures 1 uA in the low range and 50 uA in the high range |
| trim | the search by operating points on each mismatch sample, reading the comparator's second stage, then the trimmed and untrimmed gain of each range, a DC sweep of each range at the code found (50 nA, 200 nA, 1 uA and 2 uA; 2, 10, 50 and 100 uA), and at tt the same sweeps at -40 and 85 C with the codes found at 27 C |
| input_dc | DC sweeps of both ranges: input node movement, deviation from the best-fit line in percent of reading, and the largest distance between the output device's drain and unit 0's |
| mirror_op | operating points of the mirror: current out of G through the idle units at 50 nA in the low range, and the inversion coefficients of unit 0 and the output device at 2 uA from gm, gmb and Id |
| sequence | vdd ramped with vddd held at 0 V for 100 us, then vddd: supply current and control lines while vddd is absent, and the output from 50 us after vddd rises against a run-mode operating point at the same code |
| decision_noise | noise at the comparator's summing node in calibration at 1 uA, over the bandwidth of the 16-cycle wait, referred to current and given in trim steps (an estimate from .noise) |
| channel_code | the low range's calibration on the whole channel with IREF_CAL placed mid-step above codes 6, 21 and 24, which differ in every bit position |
| trim_span | the trim bench's search with IREF_CAL at 0.93 and 1.07 uA, near the two ends of the span |
| settle | 100 nA to 1 uA and 10 to 100 uA steps from 2 pF, each final value from an operating point in the end state |
| recovery | recovery from 200 us of darkness to 100 uA, and a run-mode range change (stretch rows only) |
| recovery_low | recovery from 200 us of darkness to 50 nA, the longest record, in a run of its own (a stretch row only) |
| loop | loop gain broken at the gate of Mc by Tian's method at 50 nA, 2 uA in both ranges and 100 uA |
| zero | output at zero input in both ranges, code 16 |
| iq | supply current at zero input from a 200 us transient, comparator off |
| startup | output after a 10 us supply ramp with 1 uA in the low range, from every node at zero |
| noise | output noise from 1 kHz to 1 MHz at 100 nA with 2 pF, referred to the input by the passband gain (an estimate from .noise) |
| cmp_level | the comparator's output at the logic input for both decisions |
| logic_loss | vddd dropped to 0 V in 1 us during calibration with vdd up: time until cal_h is low and until the output is back within 1 % of a run-mode operating point at the code that the shifters then select |
| trim_step | the trim array alone: the step per LSB around code 16 at 50 nA, 1 uA, 2 uA and 100 uA |
| model | fits the real-number model's parameters at the corner (sweep slope through the zero-input output, bit weights and half-LSB element by operating points, offset, a time constant from each specified step), then compares the model's gain at 1 uA in the low range, run in Icarus, with the transistors' |
| logic | the search's self-checking testbench and reset test in Icarus, deciding on the channel's real-number model: 10 cases with seeded untrimmed errors inside the span and 4 at the end stops |
| flow | trim_sar through the kit's stock OpenROAD flow (`flow/run.sh`), then OpenSTA at the slow and fast Liberty corners with a 5 % derate |
| core_dc | the drawn core alone (signoff/core.toml), per-finger extraction, with the bias cell: input node over both ranges, eleven points a range on a log scale, each point starting from its neighbour's solution |

The trim bench decides each trial by an operating point. ngspice sets the
circuit up again for every analysis, so each range's equalized point is
solved once from zero and every later point starts from it: clamps hold the
nodes that a trial does not move at that point's values and are released in
the second step of a dc sweep, where they carry no current, and the summing
node starts on the side that the comparator leans to. Where a point still
does not converge, that trial is decided again by a transient of the
comparator as the search makes it (equalized, released for the 16-cycle
wait, then read), and the bench prints how many trials were so decided. Each
run leaves the CPU time of its ngspice runs in `cpu_seconds`, and `.ci/run`
prints their sum.

The noise figure is referred to the input by the gain at 1 kHz, as is usual
for optical receivers. Referred by the gain at each frequency it reads 88.5 nA
at tt and 43.9 to 151 nA over the corners (CI), because the loop's bandwidth
at 100 nA is below 1 MHz. The noise bench prints that figure as
`shaped_input_noise_na`.

## Tools

The project needs the tools of the chip machine image: ngspice 45 with its
Icarus co-simulation library, Icarus Verilog, xschem, Magic, KLayout, Netgen,
OpenROAD and Yosys with read_slang, the stock OpenROAD flow under `FLOW_HOME`
(`/opt/orfs/flow` when unset), the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in [signoff/pending](signoff/pending), which also lists the stretch rows
that are missed. `make plots` alone needs matplotlib, which it installs into
`build/venv`.

## Commands

| Command | What it does |
|---|---|
| `make cal` | calibrates the whole channel by its own search (channel bench, d_cosim) at tt, ss_cold and ff_hot, fits the model there, sweeps both ranges on the model with the codes found, and rewrites [doc/calibration.rst](doc/calibration.rst), printing a line as each corner starts and ends (6.4 minutes with its three corners side by side on 8 cores, one of them busy with another simulation) |
| `make plots` | reruns the benches behind the datasheet's plots at tt and redraws `doc/plot_*.png`, with matplotlib installed from `doc/requirements.txt` into `build/venv` (needs `make cal` first for the calibration trace) |
| `make tables RUN=build/signoff/wacrssi NAME=CI` | rewrites the datasheet's electrical and trim tables from a sign-off run folder |
| `make test` | builds everything and runs the project's own tests (what CI runs) |
| `make layout` | draws the core and its leaves into `build/layout` |
| `make extract` | extracts the leaves and folds them into `build/folded` |
| `make picture` | redraws `doc/core_layout.png` from the core's GDS |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and process ranges (recorded in [doc/crossings.rst](doc/crossings.rst)) |
| `signoff run signoff/wacrssi.toml` | runs every bench at every corner and holds the figures to the specification |
| `signoff run signoff/core.toml` | DRC and LVS of the drawn core, and its own row on the extraction |
| `bash .ci/run` | the CI job: installs what is missing, builds, tests, signs off and prints the pending list |
