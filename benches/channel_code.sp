* channel_code: the low range's calibration on the whole channel, for the code that a reference current gives

.include $ROOT/netlist/wacrssi.spice
.include $ROOT/benches/channel.inc

* reference currents mid-step between each case's code and the next, from the
* run-mode outputs of the extracted core at tt less the half element's share
.param case=6
.param irefcal={case == 6 ? 0.945918u : case == 21 ? 1.022180u : case == 24 ? 1.037480u : 0}

* a 10 Gohm shunt on every node, since the drawn core once stopped on a too small step
* at a trial's edge without it; it draws at most 0.33 nA, under 1e-3 of an lsb step
.options rshunt=1e10

* reads the case back for the post script
vcase case_level 0 {case}

.control
set num_threads=1
save v(vdd) v(xtop.sum) v(vddd) v(busy) v(calrange) v(case_level) v(low4) v(low3) v(low2) v(low1) v(low0)
* a 50 ns step at most, since the drawn core once stopped on a too small step near 104 us
tran 200n 150u 0 50n

* the low range's search ends near 133 us, and the high range's wait then runs
meas tran range_switch when v(calrange)=0.6 rise=1
meas tran sum_peak max v(xtop.sum)
let sum_peak_pct = 100 * sum_peak / v(vdd)[0]
let level = v(vddd)[0] / 2
let last = length(time) - 1
let code_low = 16 * (v(low4)[last] gt level) + 8 * (v(low3)[last] gt level)
+ + 4 * (v(low2)[last] gt level) + 2 * (v(low1)[last] gt level) + (v(low0)[last] gt level)
let case = v(case_level)[0]
print range_switch sum_peak_pct code_low case
.endc

.end
