* core_dc: input node of the drawn core from 50 nA to 100 uA in both ranges, code 16

.include $ROOT/netlist/core.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/benches/reference.inc

* Every node has 100 Tohm to ground, so that each range's first operating point converges from
* zero at ss_cold. At tt, which converges without it, it moves input_shift_mv by 2 nV.
.options rshunt=1e14

.param vout=1.5

vdd vdd 0 {vdd}
vref vref 0 1.5
xbiasref vdd ibias bench_reference current=1u
xbias vdd 0 ibias vcn1 vcn2 floor clamp cmp_bias vdd bias
rcmpbias vdd cmp_bias 1meg

* level-shifter outputs through their drive resistance: low range, code 16, run mode
vrangeh rangeh 0 0
vrangeb rangeb 0 {vdd}
rrangeh rangeh range_h 1k
rrangeb rangeb range_b 1k
rcalh 0 cal_h 1k
rcalb vdd cal_b 1k
rth4 vdd trim_h4 1k
rtb4 0 trim_b4 1k
rth3 0 trim_h3 1k
rtb3 vdd trim_b3 1k
rth2 0 trim_h2 1k
rtb2 vdd trim_b2 1k
rth1 0 trim_h1 1k
rtb1 vdd trim_b1 1k
rth0 0 trim_h0 1k
rtb0 vdd trim_b0 1k

* photodiode, swept from ilow to ihigh on a log scale by v(sweep)
vsweep sweep 0 0
vlow ilow 0 50n
vhi ihigh 0 2u
vpd vdd anode 0
bpd anode in i = v(ilow) * pow(v(ihigh) / v(ilow), v(sweep))

* adc input; the comparator's summing node idles at vdd
rsum vdd sum 1k
radc out adc 1k
vadc adc 0 {vout}

xcore vdd 0 in vref out sum vcn1 vcn2 floor clamp range_h range_b cal_h cal_b
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 g tcopy dout steer core

.control
* one sweep a range, each starting where an operating point from zero converges fast (50 nA low,
* 2 uA high); the per-finger extraction needs dynamic gmin stepping from zero at 100 uA, minutes at ss_cold
dc vsweep 0 1 0.1
let level = v(in)
let top = maximum(level)
let bottom = minimum(level)
set low_top = $&top
set low_bottom = $&bottom
let first = level[0]
let last = level[10]
set low_ends = "$&first $&last"
alter vlow dc = 2u
alter vhi dc = 100u
let supply = v(vdd)
alter vrangeh dc = $&supply
alter vrangeb dc = 0
dc vsweep 0 1 0.1
let level = v(in)
compose levels values $low_top $low_bottom
let top = maximum(level)
let bottom = minimum(level)
let top = max(top, maximum(levels))
let bottom = min(bottom, minimum(levels))
let input_shift_mv = 1000 * (top - bottom)
let first = level[0]
let last = level[10]
echo "levels low $low_ends high $&first $&last"
print input_shift_mv
.endc

.end
