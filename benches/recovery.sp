* recovery: run-mode range change and return from darkness, printed for the datasheet

.include $ROOT/netlist/wacrssi.spice
.include $ROOT/benches/settle.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save i(vadc) v(in)

* run-mode range change at 2 uA, a long record since vdiv settles slowly through the replica
alterparam i0 = 2u
alterparam i1 = 2u
alterparam range0 = 0
alterparam range1 = 1
reset
tran 10n 60u 0 20n
let iout = -i(vadc)
wrdata settle_range.txt iout v(in)

* final values from operating points in the end state
alterparam range0 = 1
reset
op
let final = -i(vadc)
wrdata settle_range_final.txt final

* 200 us of darkness, then 100 uA in the high range
alterparam i0 = 100u
alterparam i1 = 100u
alterparam dark = 1
alterparam range0 = 1
alterparam range1 = 1
reset
tran 10n 215u 0 50n
let iout = -i(vadc)
wrdata settle_dark_100u.txt iout v(in)

* the dark current is zero at the start, which is the end state
op
let final = -i(vadc)
wrdata settle_dark_100u_final.txt final
.endc

.end
