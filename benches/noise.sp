input-referred noise, 100 nA in the low range with 2 pF, 1 kHz to 1 MHz
.include ../netlist/wacrssi.spice
.include fixture.inc
.param iin=100n range=0 cal=0 code=16 irefcal=0 cpd=2p
* the adc resistor is made noiseless so that only the channel is referred to the input
.param ramp=0 tramp=10u adcnoise=0

* a start for the noise analysis's own operating point on the input loop's gate line; from zero
* it can fall back to a transient op that ends with the loop off and G below ground
.nodeset v(xdut.g)=0.39

* The output noise is referred to the input by the passband gain (taken at 1 kHz),
* as is usual for optical receivers. Dividing by the gain at each frequency instead
* blows up above the loop's bandwidth, so that figure is printed under another name.
.control
noise v(out) ipd dec 20 1k 1meg
setplot noise1
let passband_gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let input_noise_na = 1e9 * onoise_total / noise1.passband_gain
let shaped_input_noise_na = 1e9 * inoise_total
print input_noise_na shaped_input_noise_na
.endc
.end
