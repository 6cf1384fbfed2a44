comparator output levels at the logic input, both decisions
.include ../netlist/wacrssi.spice
.include fixture.inc
.param iin=1u range=0 cal=1 code=31 irefcal=1u cpd=2p
.param ramp=0 tramp=10u adcnoise=1
.param tequalize=2u tstrobe=19u

.save v(cmp) v(vddd)
* a 5 ns step at most, so that a glitch at the strobe is the circuit's and not the solver's
* (1 ns gave the same peak at tt to four digits, 50 ns an 81 mV glitch of its own)
.tran 1n 24u 0 5n

* code 31 puts the output about 7 % above iref_cal and code 0 about 8 % below
.control
run
meas tran high_level avg v(cmp) from=21u to=24u
meas tran high_peak max v(cmp) from=0 to=24u
alterparam code = 0
reset
run
meas tran low_level avg v(cmp) from=21u to=24u
meas tran low_peak max v(cmp) from=0 to=24u
let cmp_high_pct = 100 * tran1.high_level / tran1.v(vddd)[0]
let cmp_peak_pct = 100 * max(tran1.high_peak, low_peak) / tran1.v(vddd)[0]
let cmp_low_mv = 1e3 * low_level
print cmp_high_pct cmp_peak_pct cmp_low_mv
.endc
.end
