quiescent supply current at zero input, comparator off
.include ../netlist/wacrssi.spice
.include fixture.inc
.param iin=0 range=0 cal=0 code=16 irefcal=0 cpd=2p
.param ramp=0 tramp=10u adcnoise=1

.save i(vsupply) i(vlogic) i(vibias)
.tran 0.2u 200u

.control
run
meas tran analog avg i(vsupply) from=150u to=200u
meas tran logic avg i(vlogic) from=150u to=200u
meas tran reference avg i(vibias) from=150u to=200u
* the bias current that the channel is fed counts as its own
let supply_ua = 1e6 * (reference - analog - logic)
print supply_ua
.endc
.end
