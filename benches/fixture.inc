* supplies, references and the adc input around the top cell
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
vlogic vddd 0 pwl(0 {vddd*(1-ramp)} {tramp} {vddd})
vreference vrefsrc 0 1.5
rreference vrefsrc vref 1k
* the references hang from a supply of their own, so that the supply current is the
* channel's, and vibias reads the bias current that the channel is fed
vbenchsupply benchvdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
xbiasref benchvdd ibiasfeed bench_reference current=1u
vibias ibiasfeed ibias 0
xrefcal benchvdd iref_cal bench_reference current={irefcal}
.include reference.inc

* photodiode: photocurrent, junction capacitance and series resistance, cathode at vdd
ipd vdd pdanode {iin} ac 1
cpdj vdd pdanode {cpd}
rpdshunt vdd pdanode 10g
rpdseries pdanode in 50

* adc input holding out at vout
radc out adcin 1k noisy={adcnoise}
cadc out 0 2p
vadc adcin 0 {vout}

* logic pins from gates at vddd levels, strobe and equalize idle unless a bench moves them
.param tstrobe=1 tequalize=1
vrange rangesrc 0 {vddd*range}
rrange rangesrc range_sel 1k
vcal calsrc 0 {vddd*cal}
rcal calsrc cal 1k
vstrobe strobesrc 0 pulse(0 {vddd} {tstrobe} 5n 5n 1u 1)
rstrobe strobesrc strobe 1k
vequalize equalizesrc 0 pulse(0 {vddd} {tequalize} 5n 5n 1u 1)
requalize equalizesrc equalize 1k
vtrim4 t4src 0 {vddd*(floor(code/16)-2*floor(code/32))}
vtrim3 t3src 0 {vddd*(floor(code/8)-2*floor(code/16))}
vtrim2 t2src 0 {vddd*(floor(code/4)-2*floor(code/8))}
vtrim1 t1src 0 {vddd*(floor(code/2)-2*floor(code/4))}
vtrim0 t0src 0 {vddd*(code-2*floor(code/2))}
rtrim4 t4src trim4 1k
rtrim3 t3src trim3 1k
rtrim2 t2src trim2 1k
rtrim1 t1src trim1 1k
rtrim0 t0src trim0 1k
ccmpload cmp 0 5f

xdut vdd 0 vddd in vref ibias out iref_cal trim4 trim3 trim2 trim1 trim0 range_sel cal strobe equalize cmp wacrssi
