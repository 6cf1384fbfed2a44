* input_dc: dc sweeps of both ranges at code 16

.include ../netlist/wacrssi.spice

.param vddd=1.2 vout=1.5 cpd=2p

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 1.5

* reference currents into the pins
xbiasref vdd ibias bench_reference current=1u
xrefcal vdd iref_cal bench_reference current=1u
.include reference.inc

* logic pins through a gate's output resistance
vhigh high 0 {vddd}
rt4 high trim4 2k
rt3 0 trim3 2k
rt2 0 trim2 2k
rt1 0 trim1 2k
rt0 0 trim0 2k
vrange range 0 0
rrange range range_sel 2k
rcal 0 cal 2k
rstrobe 0 strobe 2k
requalize 0 equalize 2k
ccmp cmp 0 10f

* photodiode, swept from ilow to ihigh on a log scale by v(sweep)
vsweep sweep 0 0
vlow ilow 0 50n
vhi ihigh 0 2u
vpd vdd anode 0
bpd anode in i = v(ilow) * pow(v(ihigh) / v(ilow), v(sweep))
cpd vdd in {cpd}

* adc input
radc out adc 1k
cadc out 0 3p
vadc adc 0 {vout}

xtop vdd 0 vddd in vref ibias out iref_cal trim4 trim3 trim2 trim1 trim0
+ range_sel cal strobe equalize cmp wacrssi

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

dc vsweep 0 1 0.04
let iin = i(vpd)
let iout = -i(vadc)
wrdata input_dc_low.txt iin iout v(in) v(xtop.dout) v(xtop.xcore.xmirror.ud0)

alter vlow dc = 2u
alter vhi dc = 100u
op
let level = v(vddd)
alter vrange dc = $&level
dc vsweep 0 1 0.04
let iin = i(vpd)
let iout = -i(vadc)
wrdata input_dc_high.txt iin iout v(in) v(xtop.dout) v(xtop.xcore.xmirror.ud0)
.endc

.end
