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

* The search decides after a 16 us wait, over which sum integrates the current, so the noise
* bandwidth at the strobe is 1/(2*16 us). The first stage cannot give a pole of its own here,
* since 10 mV off its trip point puts s1 at a rail. Noise below 1 kHz holds still over several
* whole calibrations and acts as drift, so it is left out.

* klu breaks .noise, so the sparse solver is chosen
.options sparse

* The kit gives a fully-on switch negative thermal noise, which would pull the total down.
* Every device's contribution at tt is positive (noise2 with one summary point); the mirror's
* unit 0 and output device and the bench reference's two output devices carry most of it.

.control
set num_threads=1

* results are carried between analyses in variables, since plot names are numbered across types

* lsb: the trim step at 1 uA from codes 16 and 17 in run mode
alterparam cal=0
reset
op
let code16 = -i(vadc)
set code16 = "$&code16"
alterparam code=17
reset
op
let code17 = -i(vadc)
set code17 = "$&code17"

* calibration, code 16
alterparam cal=1
alterparam code=16
reset
op
let sum_trip = v(xdut.sum) - v(xdut.xcmp.vrep)
set sum_trip = "$&sum_trip"

* transresistance from a current into sum at the bottom of the band; the photocurrent's own ac
* source is silenced, since its mirrored copy would cancel isum at sum
alter ipd ac = 0
ac dec 20 100 100meg
let zsum = mag(v(xdut.sum))
meas ac transresistance find zsum at=1k
set transresistance = "$&transresistance"
let fstop = 1 / (2 * 16u)
set fstop = "$&fstop"

noise v(xdut.sum) isum dec 40 1k $fstop 1
setplot
let lsb = ($code17) - ($code16)
let lsb_na = 1e9 * lsb
let sum_to_trip_mv = 1e3 * ($sum_trip)
let bandwidth_khz = 1e-3 * ($fstop)
let transresistance_kohm = 1e-3 * ($transresistance)
let noise_na = 1e9 * inoise_total
let decision_noise_lsb = inoise_total / lsb
print lsb_na sum_to_trip_mv bandwidth_khz transresistance_kohm
print noise_na decision_noise_lsb
.endc
.end
