* channel: whole channel with the trim search co-simulated in icarus

.include $ROOT/netlist/wacrssi.spice
.include $ROOT/benches/channel.inc
.param irefcal=1u

.control
set num_threads=1
save i(vadc) v(vdd) v(xtop.sum) v(vddd) v(busy) v(cal_fault) v(low4) v(low3) v(low2) v(low1) v(low0)
+ v(high4) v(high3) v(high2) v(high1) v(high0) v(calrange) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 200n 300u

* the search ends near 262 us in the high range, and the range pin falls at 272 us
meas tran busy_end find v(busy) at=266u
meas tran iout_high avg i(vadc) from=266u to=271u
meas tran iout_low avg i(vadc) from=295u to=300u
meas tran sum_peak max v(xtop.sum)
let sum_peak_pct = 100 * sum_peak / v(vdd)[0]

let level = v(vddd)[0] / 2
let vddd_level = v(vddd)[0]
let last = length(time) - 1
let code_low = 16 * (v(low4)[last] gt level) + 8 * (v(low3)[last] gt level)
+ + 4 * (v(low2)[last] gt level) + 2 * (v(low1)[last] gt level) + (v(low0)[last] gt level)
let code_high = 16 * (v(high4)[last] gt level) + 8 * (v(high3)[last] gt level)
+ + 4 * (v(high2)[last] gt level) + 2 * (v(high1)[last] gt level) + (v(high0)[last] gt level)
let fault = v(cal_fault)[last] gt level

* the search's trial code against time, for the datasheet's calibration trace
set wr_singlescale
set wr_vecnames
wrdata channel_trace.txt v(busy) v(calrange) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

print busy_end iout_low iout_high vddd_level sum_peak_pct
print code_low code_high
echo "cal_fault = $&fault"
.endc

.end
