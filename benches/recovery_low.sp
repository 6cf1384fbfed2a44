* recovery_low: return from darkness to 50 nA in the low range, printed for the datasheet

.include $ROOT/netlist/wacrssi.spice
.include $ROOT/benches/settle.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save i(vadc) v(in)

* 200 us of darkness, then 50 nA in the low range
alterparam i0 = 50n
alterparam i1 = 50n
alterparam dark = 1
alterparam range0 = 0
alterparam range1 = 0
reset
tran 10n 305u 0 100n
let iout = -i(vadc)
wrdata settle_dark_50n.txt iout v(in)

* final value from an operating point; the dark current is zero at the start, which is the end state
op
let final = -i(vadc)
wrdata settle_dark_50n_final.txt final
.endc

.end
