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
