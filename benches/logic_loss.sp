vddd lost during calibration with vdd up, 1 uA in the low range at code 16
.include ../netlist/wacrssi.spice
.param iin=1u irefcal=1u cpd=2p
.param tdrop=5u tfall=1u tstop=45u
.csparam tdrop={tdrop}
.csparam tstop={tstop}

* supplies: vddd falls in 1 us, vdd stays
vsupply vdd 0 {vdd}
vlogic vddd 0 pwl(0 {vddd} {tdrop} {vddd} {tdrop+tfall} 0)
vreference vrefsrc 0 1.5
rreference vrefsrc vref 1k

* references and photodiode cathode on a supply of their own
vbenchsupply benchvdd 0 {vdd}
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

* logic pins: calibration at code 16, so cal and trim4 come from gates that lose vddd with it
vcal calsrc 0 pwl(0 {vddd} {tdrop} {vddd} {tdrop+tfall} 0)
rcal calsrc cal 1k
vtrim4 t4src 0 pwl(0 {vddd} {tdrop} {vddd} {tdrop+tfall} 0)
rtrim4 t4src trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rrange range_sel 0 1k
rstrobe strobe 0 1k
requalize equalize 0 1k
ccmpload cmp 0 5f

xdut vdd 0 vddd in vref ibias out iref_cal trim4 trim3 trim2 trim1 trim0 range_sel cal strobe equalize cmp wacrssi

.save i(vadc) v(vdd) v(vddd) v(xdut.cal_h) v(xdut.trim_h4) v(xdut.logic_off) i(vsupply)
.tran 20n {tstop}

.control
run
let output = -i(vadc)
let drop_us = 1e6 * tdrop
meas tran calibration_supply avg i(vsupply) from=1u to=$&tdrop
let calibration_supply_ua = -1e6 * calibration_supply
meas tran calibration_output avg output from=1u to=$&tdrop
let calibration_output_ua = 1e6 * calibration_output
let lost_from = tstop - 10u
meas tran lost_supply avg i(vsupply) from=$&lost_from to=$&tstop
let lost_supply_ua = -1e6 * lost_supply
print drop_us calibration_supply_ua calibration_output_ua lost_supply_ua
wrdata logic_loss.txt output v(xdut.cal_h) v(vdd)

* without vddd the shifters select run mode, the low range and code 0, so the output is held to that
* operating point with both supplies up on the same mismatch draw
alter vcal dc = 0
alter vtrim4 dc = 0
op
let reference = -i(vadc)
let output_reference_ua = 1e6 * reference
print output_reference_ua
.endc
.end
