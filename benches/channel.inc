* whole channel around the top cell, with the trim search co-simulated in icarus

* supplies and references
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vreference vrefsrc 0 1.5
rreference vrefsrc vref 1k
cvref vref 0 5p
xbiasref vdd ibias bench_reference current=1u
xrefcal vdd iref_cal bench_reference current={irefcal}
.include $ROOT/benches/reference.inc

* photodiode, cathode at vdd
* the photocurrent follows cal_range while busy is high and the range pin
* afterwards, as a user must drive it
bpd vdd pdanode i = 1u + 49u * (v(busy) * v(calrange) + (v(vddd) - v(busy)) * v(rangesrc)) / (v(vddd) * v(vddd))
cpdj vdd pdanode 2p
rpdseries pdanode in 50

* adc input holding out at vout
radc out adcin 1k
cadc out 0 3p
vadc adcin 0 {vout}

* clock, reset, start and run-mode range
vclock clocksrc 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclock clocksrc clock 100
vreset resetsrc 0 pwl(0 0 2.6u 0 2.605u {vddd})
rreset resetsrc reset 100
vstart startsrc 0 pwl(0 0 4.6u 0 4.605u {vddd} 7.6u {vddd} 7.605u 0)
rstart startsrc start 100
vrange rangesrc 0 pwl(0 0 200u 0 200.005u {vddd} 272u {vddd} 272.005u 0)
rrange rangesrc range 100

* search logic
alogicin [clock reset start range cmp] [clock_d reset_d start_d range_d cmp_d] logicin
.model logicin adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

asearch [clock_d reset_d start_d range_d cmp_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d range_sel_d cal_d strobe_d equalize_d
+ busy_d cal_fault_d low4_d low3_d low2_d low1_d low0_d high4_d high3_d high2_d high1_d high0_d
+ calrange_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=300p

* gate outputs into the top cell through a driver's resistance
alogicout [trim4_d trim3_d trim2_d trim1_d trim0_d range_sel_d cal_d strobe_d equalize_d]
+ [trim4_g trim3_g trim2_g trim1_g trim0_g range_sel_g cal_g strobe_g equalize_g] logicout
.model logicout dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p
rtrim4 trim4_g trim4 2k
rtrim3 trim3_g trim3 2k
rtrim2 trim2_g trim2 2k
rtrim1 trim1_g trim1 2k
rtrim0 trim0_g trim0 2k
rrangesel range_sel_g range_sel 2k
rcal cal_g cal 2k
rstrobe strobe_g strobe 2k
requalize equalize_g equalize 2k
ccmp cmp 0 5f

* search status for the bench
astatus [busy_d cal_fault_d low4_d low3_d low2_d low1_d low0_d high4_d high3_d high2_d high1_d
+ high0_d calrange_d] [busy cal_fault low4 low3 low2 low1 low0 high4 high3 high2 high1 high0
+ calrange] logicout

xtop vdd 0 vddd in vref ibias out iref_cal trim4 trim3 trim2 trim1 trim0
+ range_sel cal strobe equalize cmp wacrssi
