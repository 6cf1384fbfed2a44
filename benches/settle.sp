* settle: photocurrent steps from a 2 pF photodiode, output current to 1 %

.include $ROOT/netlist/wacrssi.spice
.include $ROOT/benches/settle.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save i(vadc) v(in)

* low range, 100 nA to 1 uA
tran 10n 40u 0 20n
let iout = -i(vadc)
wrdata settle_low.txt iout v(in)

* final values from operating points at the step's end, so a slow tail cannot pass inside the band
alterparam i0 = 1u
reset
op
let final = -i(vadc)
wrdata settle_low_final.txt final

* high range, 10 uA to 100 uA
alterparam i0 = 10u
alterparam i1 = 100u
alterparam range0 = 1
alterparam range1 = 1
reset
tran 2n 10u 0 5n
let iout = -i(vadc)
wrdata settle_high.txt iout v(in)

alterparam i0 = 100u
reset
op
let final = -i(vadc)
wrdata settle_high_final.txt final
.endc

.end
