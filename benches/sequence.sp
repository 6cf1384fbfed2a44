supply order: vdd up with vddd at 0 V for 100 us, then vddd, 1 uA in the low range
.include ../netlist/wacrssi.spice
.param iin=1u irefcal=1u cpd=2p
.param tlogic=100u tramp=10u

* supplies
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vlogic vddd 0 pwl(0 0 {tlogic} 0 {tlogic+tramp} {vddd})
vreference vrefsrc 0 1.5
rreference vrefsrc vref 1k

* references, photodiode cathode and logic pins on supplies of their own, so that
* vsupply carries the channel's current alone
vbenchsupply benchvdd 0 pwl(0 0 {tramp} {vdd})
xbiasref benchvdd ibiasfeed bench_reference current=1u
vibias ibiasfeed ibias 0
xrefcal benchvdd iref_cal bench_reference current={irefcal}
.include reference.inc

* photodiode
ipd benchvdd pdanode {iin}
cpdj benchvdd pdanode {cpd}
rpdshunt benchvdd pdanode 10g
rpdseries pdanode in 50

* adc input
radc out adcin 1k
cadc out 0 2p
vadc adcin 0 {vout}

* logic pins: run mode, low range, code 16, so trim4 alone follows vddd
vtrim4 t4src 0 pwl(0 0 {tlogic} 0 {tlogic+tramp} {vddd})
rtrim4 t4src trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rrange range_sel 0 1k
rcal cal 0 1k
rstrobe strobe 0 1k
requalize equalize 0 1k
ccmpload cmp 0 5f

xdut vdd 0 vddd in vref ibias out iref_cal trim4 trim3 trim2 trim1 trim0 range_sel cal strobe equalize cmp wacrssi

.save i(vsupply) i(vibias) i(vadc) v(vdd) v(vddd)
+ v(xdut.cal_h) v(xdut.range_h) v(xdut.strobe_h) v(xdut.equalize_h)
+ v(xdut.trim_h4) v(xdut.trim_h3) v(xdut.trim_h2) v(xdut.trim_h1) v(xdut.trim_h0)
* every node starts at zero, as in a power-up
.tran 20n 220u uic

* the supply current is taken once the bias and the input loop have settled on vdd, and the output
* is held to an operating point with every supply up and the same code, solved on the same mismatch draw
.control
run
let output = -i(vadc)
let supply = i(vibias) - i(vsupply)
meas tran supply_off avg supply from=50u to=100u
meas tran supply_off_peak max supply from=50u to=100u
meas tran cal_peak max v(xdut.cal_h) from=10u to=100u
meas tran range_peak max v(xdut.range_h) from=10u to=100u
meas tran strobe_peak max v(xdut.strobe_h) from=10u to=100u
meas tran equalize_peak max v(xdut.equalize_h) from=10u to=100u
meas tran trim4_peak max v(xdut.trim_h4) from=10u to=100u
meas tran trim3_peak max v(xdut.trim_h3) from=10u to=100u
meas tran trim2_peak max v(xdut.trim_h2) from=10u to=100u
meas tran trim1_peak max v(xdut.trim_h1) from=10u to=100u
meas tran trim0_peak max v(xdut.trim_h0) from=10u to=100u
compose line_peaks values range_peak strobe_peak equalize_peak trim4_peak trim3_peak trim2_peak trim1_peak trim0_peak

* the same lines and the supply current during the ramp itself, each line against vdd at that moment,
* from vdd at 1 V, below which no device of the channel conducts
meas tran vdd_up when v(vdd)=1 rise=1
let ramp_cal = v(xdut.cal_h) / v(vdd)
let ramp_range = v(xdut.range_h) / v(vdd)
let ramp_strobe = v(xdut.strobe_h) / v(vdd)
let ramp_equalize = v(xdut.equalize_h) / v(vdd)
let ramp_trim4 = v(xdut.trim_h4) / v(vdd)
let ramp_trim3 = v(xdut.trim_h3) / v(vdd)
let ramp_trim2 = v(xdut.trim_h2) / v(vdd)
let ramp_trim1 = v(xdut.trim_h1) / v(vdd)
let ramp_trim0 = v(xdut.trim_h0) / v(vdd)
meas tran ramp_cal_peak max ramp_cal from=$&vdd_up to=100u
meas tran ramp_range_peak max ramp_range from=$&vdd_up to=100u
meas tran ramp_strobe_peak max ramp_strobe from=$&vdd_up to=100u
meas tran ramp_equalize_peak max ramp_equalize from=$&vdd_up to=100u
meas tran ramp_trim4_peak max ramp_trim4 from=$&vdd_up to=100u
meas tran ramp_trim3_peak max ramp_trim3 from=$&vdd_up to=100u
meas tran ramp_trim2_peak max ramp_trim2 from=$&vdd_up to=100u
meas tran ramp_trim1_peak max ramp_trim1 from=$&vdd_up to=100u
meas tran ramp_trim0_peak max ramp_trim0 from=$&vdd_up to=100u
compose ramp_peaks values ramp_cal_peak ramp_range_peak ramp_strobe_peak ramp_equalize_peak ramp_trim4_peak ramp_trim3_peak ramp_trim2_peak ramp_trim1_peak ramp_trim0_peak
meas tran ramp_supply_peak max supply from=$&vdd_up to=100u
let ramp_line_peak_pct = 100 * vecmax(ramp_peaks)
let ramp_supply_peak_ua = 1e6 * ramp_supply_peak
meas tran before avg output from=90u to=100u
meas tran settled avg output from=200u to=220u
meas tran late_high max output from=150u to=220u
meas tran late_low min output from=150u to=220u
let supply_end = v(vdd)[length(v(vdd)) - 1]
let logic_end = v(vddd)[length(v(vddd)) - 1]
let true_line_peak_pct = 100 * vecmax(line_peaks) / supply_end
let cal_h_peak_pct = 100 * cal_peak / supply_end
let supply_off_ua = 1e6 * supply_off
let supply_off_peak_ua = 1e6 * supply_off_peak
let output_before_ua = 1e6 * before
let output_settled_ua = 1e6 * settled
set supply_end = $&supply_end
set logic_end = $&logic_end
set late_high = $&late_high
set late_low = $&late_low
print supply_off_ua supply_off_peak_ua cal_h_peak_pct true_line_peak_pct ramp_line_peak_pct ramp_supply_peak_ua output_before_ua output_settled_ua

* run mode at code 16 with both supplies up; alter sets each source's dc value, which the operating
* point takes in place of the ramp's start, and leaves the mismatch draw as it is
alter vsupply dc = $supply_end
alter vbenchsupply dc = $supply_end
alter vlogic dc = $logic_end
alter vtrim4 dc = $logic_end
op
let reference = -i(vadc)
let late_above = $late_high - reference
let late_below = reference - $late_low
compose late_errors values late_above late_below
let late_error_pct = 100 * vecmax(late_errors) / reference
let output_reference_ua = 1e6 * reference
print output_reference_ua late_error_pct
.endc
.end
