* photodiode steps into the top cell, with the adc and logic pins around it

.param vddd=1.2 vout=1.5 cpd=2p
.param i0=100n i1=1u range0=0 range1=0 tstep=5u dark=0 tdark=200u

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 1.5

* reference currents into the pins
xbiasref vdd ibias bench_reference current=1u
xrefcal vdd iref_cal bench_reference current=1u
.include $ROOT/benches/reference.inc

* logic pins through a gate's output resistance
vhigh high 0 {vddd}
rt4 high trim4 2k
rt3 0 trim3 2k
rt2 0 trim2 2k
rt1 0 trim1 2k
rt0 0 trim0 2k
vrange range 0 pwl(0 {range0*vddd} {tstep} {range0*vddd} {tstep+5n} {range1*vddd})
rrange range range_sel 2k
rcal 0 cal 2k
rstrobe 0 strobe 2k
requalize 0 equalize 2k
ccmp cmp 0 10f

* photodiode, dark from tstep for tdark when dark=1
ipd vdd in pwl(0 {i0} {tstep} {i0} {tstep+10n} {i1})
idark in vdd pwl(0 0 {tstep} 0 {tstep+10n} {dark*i1} {tstep+tdark} {dark*i1} {tstep+tdark+10n} 0)
cpd vdd in {cpd}

* adc input
radc out adc 1k
cadc out 0 3p
vadc adc 0 {vout}

xtop vdd 0 vddd in vref ibias out iref_cal trim4 trim3 trim2 trim1 trim0
+ range_sel cal strobe equalize cmp wacrssi
