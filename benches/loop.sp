* loop: input loop gain by tian's method, broken at mc's gate

.include $ROOT/netlist/wacrssi.spice
.include $ROOT/build/netlist/core_loop.spice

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

* photodiode
vpd vdd anode 0
ipd anode in 50n
cpd vdd in {cpd}

* adc input
radc out adc 1k
cadc out 0 3p
vadc adc 0 {vout}

xtop vdd 0 vddd in vref ibias out iref_cal trim4 trim3 trim2 trim1 trim0
+ range_sel cal strobe equalize cmp wacrssi_loop

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let level = v(vddd)
set level = "$&level"

* low 50n
alter ipd dc = 50n
alter @v.xtop.xcore.vloop[acmag] = 1
alter @i.xtop.xcore.iloop[acmag] = 0
ac dec 20 10 1g
let tv = -v(xtop.xcore.ota) / v(xtop.xcore.mcg)
set voltage_run = $curplot
alter @v.xtop.xcore.vloop[acmag] = 0
alter @i.xtop.xcore.iloop[acmag] = 1
ac dec 20 10 1g
let ip = i(v.xtop.xcore.vloop)
let ti = -ip / (1 + ip)
let tv = {$voltage_run}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_low_50n.txt loop_gain
alter @i.xtop.xcore.iloop[acmag] = 0

* low 2u
alter ipd dc = 2u
alter @v.xtop.xcore.vloop[acmag] = 1
alter @i.xtop.xcore.iloop[acmag] = 0
ac dec 20 10 1g
let tv = -v(xtop.xcore.ota) / v(xtop.xcore.mcg)
set voltage_run = $curplot
alter @v.xtop.xcore.vloop[acmag] = 0
alter @i.xtop.xcore.iloop[acmag] = 1
ac dec 20 10 1g
let ip = i(v.xtop.xcore.vloop)
let ti = -ip / (1 + ip)
let tv = {$voltage_run}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_low_2u.txt loop_gain
alter @i.xtop.xcore.iloop[acmag] = 0

* high 2u
alter vrange dc = $level
alter @v.xtop.xcore.vloop[acmag] = 1
alter @i.xtop.xcore.iloop[acmag] = 0
ac dec 20 10 1g
let tv = -v(xtop.xcore.ota) / v(xtop.xcore.mcg)
set voltage_run = $curplot
alter @v.xtop.xcore.vloop[acmag] = 0
alter @i.xtop.xcore.iloop[acmag] = 1
ac dec 20 10 1g
let ip = i(v.xtop.xcore.vloop)
let ti = -ip / (1 + ip)
let tv = {$voltage_run}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_high_2u.txt loop_gain
alter @i.xtop.xcore.iloop[acmag] = 0

* high 100u
alter ipd dc = 100u
alter @v.xtop.xcore.vloop[acmag] = 1
alter @i.xtop.xcore.iloop[acmag] = 0
ac dec 20 10 1g
let tv = -v(xtop.xcore.ota) / v(xtop.xcore.mcg)
set voltage_run = $curplot
alter @v.xtop.xcore.vloop[acmag] = 0
alter @i.xtop.xcore.iloop[acmag] = 1
ac dec 20 10 1g
let ip = i(v.xtop.xcore.vloop)
let ti = -ip / (1 + ip)
let tv = {$voltage_run}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_high_100u.txt loop_gain
alter @i.xtop.xcore.iloop[acmag] = 0

.endc

.end
