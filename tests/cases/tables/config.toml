# corners and rows of a small run, in the form of signoff/wacrssi.toml

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "main"
figure = "channel.gain_error_max_pct"
max = 1.5
unit = "%"

[[spec]]
name = "gain_error_trimmed_low"
figure = "trim.gain_error_low_pct"
max = 1.5
unit = "%"
samples = 2

[[spec]]
name = "gain_error_trimmed_high"
figure = "trim.gain_error_high_pct"
max = 1.5
unit = "%"
samples = 2

[[spec]]
name = "input_shift"
figure = "input_dc.input_shift_mv"
max = 20
unit = "mV"

[[spec]]
name = "nonlinearity_low"
figure = "input_dc.nonlinearity_low_pct"
max = 1
unit = "%"

[[spec]]
name = "nonlinearity_high"
figure = "input_dc.nonlinearity_high_pct"
max = 1
unit = "%"

[[spec]]
name = "settling_low"
figure = "settle.settle_low_us"
max = 10
unit = "us"

[[spec]]
name = "settling_high"
figure = "settle.settle_high_us"
max = 1
unit = "us"

[[spec]]
name = "zero_input_output"
figure = "zero.output_na"
max = 5
unit = "nA"

[[spec]]
name = "quiescent_current"
figure = "iq.supply_ua"
max = 100
unit = "uA"
corners = ["tt"]

[[spec]]
name = "model_gain"
figure = "model.gain_error_pct"
max = 1
unit = "%"

[[spec]]
name = "loop_phase_margin"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "startup"
figure = "startup.startup_us"
max = 50
unit = "us"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "flow_hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "gain_error_trimmed_low_fine"
figure = "trim.gain_error_low_pct"
max = 0.5
unit = "%"
samples = 2
stretch = true

[[spec]]
name = "gain_error_trimmed_high_fine"
figure = "trim.gain_error_high_pct"
max = 0.5
unit = "%"
samples = 2
stretch = true

[[spec]]
name = "input_noise"
figure = "noise.input_noise_na"
max = 1
unit = "nA"
stretch = true

[[spec]]
name = "sum_peak"
figure = "channel.sum_peak_pct"
max = 103
unit = "%"

[[spec]]
name = "trim_step_spread"
figure = "trim_step.trim_step_spread_pct"
max = 10
unit = "%"

[[spec]]
name = "recovery_dark_50n"
figure = "recovery_low.recovery_dark_50n_us"
max = 20
unit = "us"
stretch = true

[[spec]]
name = "recovery_dark_100u"
figure = "recovery.recovery_dark_100u_us"
max = 20
unit = "us"
stretch = true

[[spec]]
name = "range_change"
figure = "recovery.settle_range_change_us"
max = 10
unit = "us"
stretch = true

[[spec]]
name = "comparator_high_level"
figure = "cmp_level.cmp_high_pct"
min = 90
unit = "%"

[[spec]]
name = "comparator_peak"
figure = "cmp_level.cmp_peak_pct"
max = 110
unit = "%"

[[spec]]
name = "comparator_low_level"
figure = "cmp_level.cmp_low_mv"
max = 100
unit = "mV"

[[spec]]
name = "gain_error_range_low"
figure = "trim.gain_error_range_low_pct"
max = 1.5
unit = "%"
samples = 2

[[spec]]
name = "gain_error_range_high"
figure = "trim.gain_error_range_high_pct"
max = 1.5
unit = "%"
samples = 2

[[spec]]
name = "deviation_range_low"
figure = "trim.deviation_low_pct"
max = 1
unit = "%"
samples = 2

[[spec]]
name = "deviation_range_high"
figure = "trim.deviation_high_pct"
max = 1
unit = "%"
samples = 2

[[spec]]
name = "drift_range"
figure = "trim.drift_range_pct"
max = 1.5
unit = "%"
samples = 2
stretch = true
corners = ["tt"]

[[spec]]
name = "drift_calibration_fine"
figure = "trim.drift_cal_pct"
max = 0.5
unit = "%"
samples = 2
stretch = true
corners = ["tt"]

[[spec]]
name = "gain_error_range_low_fine"
figure = "trim.gain_error_range_low_pct"
max = 0.5
unit = "%"
samples = 2
stretch = true

[[spec]]
name = "gain_error_range_high_fine"
figure = "trim.gain_error_range_high_pct"
max = 0.5
unit = "%"
samples = 2
stretch = true

[[spec]]
name = "drain_match"
figure = "input_dc.drain_match_mv"
max = 20
unit = "mV"

[[spec]]
name = "g_leakage"
figure = "mirror_op.g_leak_pa"
max = 50
unit = "pA"

[[spec]]
name = "unit_inversion"
figure = "mirror_op.unit_ic"
max = 0.1

[[spec]]
name = "output_inversion"
figure = "mirror_op.output_ic"
max = 0.1

[[spec]]
name = "sequence_supply"
figure = "sequence.supply_off_ua"
max = 100
unit = "uA"
samples = 2

[[spec]]
name = "sequence_cal_low"
figure = "sequence.cal_h_peak_pct"
max = 5
unit = "%"
samples = 2

[[spec]]
name = "sequence_lines_low"
figure = "sequence.true_line_peak_pct"
max = 5
unit = "%"
samples = 2

[[spec]]
name = "sequence_output"
figure = "sequence.late_error_pct"
max = 1
unit = "%"
samples = 2

[[spec]]
name = "decision_noise"
figure = "decision_noise.decision_noise_lsb"
max = 0.25
unit = "LSB"

[[spec]]
name = "main_mismatch"
figure = "channel.gain_error_max_pct"
max = 1.5
unit = "%"
corners = ["tt"]
samples = 2

[[spec]]
name = "logic_loss_cal_low"
figure = "logic_loss.cal_low_us"
max = 10
unit = "us"

[[spec]]
name = "logic_loss_output"
figure = "logic_loss.out_back_us"
max = 10
unit = "us"

[[spec]]
name = "sequence_ramp_lines"
figure = "sequence.ramp_line_peak_pct"
max = 5
unit = "%"
samples = 2

[[spec]]
name = "sequence_ramp_supply"
figure = "sequence.ramp_supply_peak_ua"
max = 100
unit = "uA"
samples = 2
