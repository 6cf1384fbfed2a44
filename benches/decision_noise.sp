decision noise at the comparator's summing node in calibration, 1 uA in the low range
.include ../netlist/wacrssi.spice
.include fixture.inc
.param iin=1u range=0 cal=1 code=16 irefcal=1u cpd=2p
.param ramp=0 tramp=10u adcnoise=0

* An estimate from .noise. With equalize low, sum has no dc path of its own, so a noiseless
* 10 Mohm to the comparator's replica holds it at the first stage's trip point, where equalize
* leaves it. The noise is referred to current at each frequency by the transresistance from
* isum, a current into sum as the output's, so the resistor drops out of the figure.
rhold xdut.sum xdut.xcmp.vrep 10meg noisy=0
isum 0 xdut.sum dc 0 ac 1

* the search decides after a 16 us wait, so the first stage integrates the current for that
* long; its noise bandwidth is 1/(2*16 us) unless the stage's own pole is lower. Noise below
* 1 kHz holds still over several whole calibrations and acts as drift, so it is left out.
* kit-notes: klu breaks .noise
.options sparse

.control
set num_threads=1

* lsb: the trim step at 1 uA from codes 16 and 17 in run mode
alterparam cal=0
reset
op
let code16 = -i(vadc)
alterparam code=17
reset
op
let code17 = -i(vadc)

* calibration, code 16
alterparam cal=1
alterparam code=16
reset
op
let sum_trip = v(xdut.sum) - v(xdut.xcmp.vrep)

* first stage's pole and the transresistance at the bottom of the band
ac dec 20 100 100meg
let stage = mag(v(xdut.xcmp.s1) / v(xdut.sum))
meas ac stage_dc find stage at=100
let stage_corner = stage_dc / sqrt(2)
meas ac stage_pole when stage=stage_corner fall=1
meas ac transresistance find mag(v(xdut.sum)) at=1k

setplot const
let window_bandwidth = 1 / (2 * 16u)
let pole_bandwidth = 1.5708 * ac1.stage_pole
compose bandwidths values window_bandwidth pole_bandwidth
let fstop = vecmin(bandwidths)
noise v(xdut.sum) isum dec 40 1k $&fstop 1

setplot const
let lsb = op2.code17 - op1.code16
let lsb_na = 1e9 * lsb
let sum_to_trip_mv = 1e3 * op3.sum_trip
let stage_pole_khz = 1e-3 * ac1.stage_pole
let bandwidth_khz = 1e-3 * fstop
let transresistance_gohm = 1e-9 * ac1.transresistance
let noise_na = 1e9 * noise2.inoise_total
let decision_noise_lsb = noise2.inoise_total / lsb
print lsb_na sum_to_trip_mv stage_pole_khz bandwidth_khz transresistance_gohm
print noise_na decision_noise_lsb
.endc
.end
