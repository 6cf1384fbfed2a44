* trim_step: trim array step per lsb around code 16 against input current

.include ../build/xschem/trim_array.spice

.param vddd=1.2 vout=1.5

vdd vdd 0 {vdd}

* cascode gates from the bias cell, its other outputs idle at zero drain voltage
xbiasref vdd ibias bench_reference current=1u
.include reference.inc
xbias vdd 0 ibias vcn1 vcn2 vdd 0 0 vdd bias

* level shifter outputs through their drive resistance
vth4 sh4 0 {vdd}
rth4 sh4 th4 1k
vtb4 sb4 0 0
rtb4 sb4 tb4 1k
vth3 sh3 0 0
rth3 sh3 th3 1k
vtb3 sb3 0 {vdd}
rtb3 sb3 tb3 1k
vth2 sh2 0 0
rth2 sh2 th2 1k
vtb2 sb2 0 {vdd}
rtb2 sb2 tb2 1k
vth1 sh1 0 0
rth1 sh1 th1 1k
vtb1 sb1 0 {vdd}
rtb1 sb1 tb1 1k
vth0 sh0 0 0
rth0 sh0 th0 1k
vtb0 sb0 0 {vdd}
rtb0 sb0 tb0 1k
rcal 0 calh 1k
vcalb scalb 0 {vdd}
rcalb scalb calb 1k

* output device current, 1.075 times the unit's input current, from an ideal source so that the array alone is measured
idout dout 0 53.75n
cdout dout 0 80f

* run-mode steering cascode into the adc node
xsteer out vcn2 steer 0 sg13_hv_nmos w=10u l=1u ng=2
vout out 0 {vout}

xtrim vdd 0 dout steer vcn1 th4 th3 th2 th1 th0 tb4 tb3 tb2 tb1 tb0 calh calb trim_array

.control
option numdgt=8
op
let vsup = v(vdd)
set vsup = "$&vsup"

* 50n input
alter idout dc = 53.75n
alter vth4 dc = 0
alter vtb4 dc = $vsup
alter vth3 dc = $vsup
alter vtb3 dc = 0
alter vth2 dc = $vsup
alter vtb2 dc = 0
alter vth1 dc = $vsup
alter vtb1 dc = 0
alter vth0 dc = $vsup
alter vtb0 dc = 0
op
let out15 = -i(vout)
set out15 = "$&out15"
alter vth4 dc = $vsup
alter vtb4 dc = 0
alter vth3 dc = 0
alter vtb3 dc = $vsup
alter vth2 dc = 0
alter vtb2 dc = $vsup
alter vth1 dc = 0
alter vtb1 dc = $vsup
alter vth0 dc = $vsup
alter vtb0 dc = 0
op
let out17 = -i(vout)
set out17 = "$&out17"
alter vth4 dc = $vsup
alter vtb4 dc = 0
alter vth3 dc = 0
alter vtb3 dc = $vsup
alter vth2 dc = 0
alter vtb2 dc = $vsup
alter vth1 dc = 0
alter vtb1 dc = $vsup
alter vth0 dc = 0
alter vtb0 dc = $vsup
op
let out16 = -i(vout)
set out16 = "$&out16"
echo out15_50n = $out15
echo out16_50n = $out16
echo out17_50n = $out17

* 1u input
alter idout dc = 1.075u
alter vth4 dc = 0
alter vtb4 dc = $vsup
alter vth3 dc = $vsup
alter vtb3 dc = 0
alter vth2 dc = $vsup
alter vtb2 dc = 0
alter vth1 dc = $vsup
alter vtb1 dc = 0
alter vth0 dc = $vsup
alter vtb0 dc = 0
op
let out15 = -i(vout)
set out15 = "$&out15"
alter vth4 dc = $vsup
alter vtb4 dc = 0
alter vth3 dc = 0
alter vtb3 dc = $vsup
alter vth2 dc = 0
alter vtb2 dc = $vsup
alter vth1 dc = 0
alter vtb1 dc = $vsup
alter vth0 dc = $vsup
alter vtb0 dc = 0
op
let out17 = -i(vout)
set out17 = "$&out17"
alter vth4 dc = $vsup
alter vtb4 dc = 0
alter vth3 dc = 0
alter vtb3 dc = $vsup
alter vth2 dc = 0
alter vtb2 dc = $vsup
alter vth1 dc = 0
alter vtb1 dc = $vsup
alter vth0 dc = 0
alter vtb0 dc = $vsup
op
let out16 = -i(vout)
set out16 = "$&out16"
echo out15_1u = $out15
echo out16_1u = $out16
echo out17_1u = $out17

* 2u input
alter idout dc = 2.15u
alter vth4 dc = 0
alter vtb4 dc = $vsup
alter vth3 dc = $vsup
alter vtb3 dc = 0
alter vth2 dc = $vsup
alter vtb2 dc = 0
alter vth1 dc = $vsup
alter vtb1 dc = 0
alter vth0 dc = $vsup
alter vtb0 dc = 0
op
let out15 = -i(vout)
set out15 = "$&out15"
alter vth4 dc = $vsup
alter vtb4 dc = 0
alter vth3 dc = 0
alter vtb3 dc = $vsup
alter vth2 dc = 0
alter vtb2 dc = $vsup
alter vth1 dc = 0
alter vtb1 dc = $vsup
alter vth0 dc = $vsup
alter vtb0 dc = 0
op
let out17 = -i(vout)
set out17 = "$&out17"
alter vth4 dc = $vsup
alter vtb4 dc = 0
alter vth3 dc = 0
alter vtb3 dc = $vsup
alter vth2 dc = 0
alter vtb2 dc = $vsup
alter vth1 dc = 0
alter vtb1 dc = $vsup
alter vth0 dc = 0
alter vtb0 dc = $vsup
op
let out16 = -i(vout)
set out16 = "$&out16"
echo out15_2u = $out15
echo out16_2u = $out16
echo out17_2u = $out17

* 100u input
alter idout dc = 2.15u
alter vth4 dc = 0
alter vtb4 dc = $vsup
alter vth3 dc = $vsup
alter vtb3 dc = 0
alter vth2 dc = $vsup
alter vtb2 dc = 0
alter vth1 dc = $vsup
alter vtb1 dc = 0
alter vth0 dc = $vsup
alter vtb0 dc = 0
op
let out15 = -i(vout)
set out15 = "$&out15"
alter vth4 dc = $vsup
alter vtb4 dc = 0
alter vth3 dc = 0
alter vtb3 dc = $vsup
alter vth2 dc = 0
alter vtb2 dc = $vsup
alter vth1 dc = 0
alter vtb1 dc = $vsup
alter vth0 dc = $vsup
alter vtb0 dc = 0
op
let out17 = -i(vout)
set out17 = "$&out17"
alter vth4 dc = $vsup
alter vtb4 dc = 0
alter vth3 dc = 0
alter vtb3 dc = $vsup
alter vth2 dc = 0
alter vtb2 dc = $vsup
alter vth1 dc = 0
alter vtb1 dc = $vsup
alter vth0 dc = 0
alter vtb0 dc = $vsup
op
let out16 = -i(vout)
set out16 = "$&out16"
echo out15_100u = $out15
echo out16_100u = $out16
echo out17_100u = $out17

.endc

.end
