include = "signoff/topaz.limits.toml"
name = "topaz"

[library]
cells = ["pfd", "charge_pump", "loop_filter", "vco", "divider", "bias", "output_buffer"]
schematic = "circuits/{cell}.spice"

# rows

[[bench]]
name = "vco"
deck = "benches/vco.spice"
post = "python3 benches/vco_post.py"
cell = ["vco", "bias"]

[[bench]]
name = "duty"
deck = "benches/duty.spice"
post = "python3 benches/duty_post.py"
cell = ["vco", "bias", "output_buffer"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["pfd", "charge_pump", "loop_filter", "vco", "divider", "bias", "output_buffer"]
minutes = 20

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["pfd", "charge_pump", "loop_filter", "vco", "divider", "bias", "output_buffer"]
minutes = 60

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the RTL bench has no process corner"

# design-review decks, with the project's own rows below

[[bench]]
name = "pump_codes"
deck = "benches/pump_codes.spice"
cell = ["charge_pump", "bias"]

[[bench]]
name = "preset_settle"
deck = "benches/preset_settle.spice"
cell = ["charge_pump", "loop_filter", "bias"]

[[bench]]
name = "spe"
deck = "benches/spe.spice"
cell = ["pfd", "charge_pump", "loop_filter", "bias"]

[[bench]]
name = "pfd_range"
deck = "benches/pfd_range.spice"
cell = ["pfd", "charge_pump", "loop_filter", "bias"]

[[bench]]
name = "pfd_wrap"
deck = "benches/pfd_wrap.spice"
cell = ["pfd", "charge_pump", "loop_filter", "bias"]

[[bench]]
name = "pfd_gain"
command = "python3 benches/pfd_gain.py"
cell = ["pfd", "charge_pump", "loop_filter", "bias"]

[[bench]]
name = "divider_speed"
deck = "benches/divider_speed.spice"
cell = ["divider", "vco", "bias", "output_buffer"]
may_fail = ["div_edge", "div_fall"]

# highest divider clock, no row: make divider_search

[[bench]]
name = "divider_search"
deck = "benches/divider_search.spice"
cell = ["divider", "vco", "bias", "output_buffer"]
may_fail = ["div_edge", "div_fall"]

# closed-loop bring-up, each block on transistors or a stand-in, no row

[[bench]]
name = "bringup"
deck = "benches/bringup.spice"

[[bench]]
name = "bias_ref"
deck = "benches/bias_ref.spice"
cell = "bias"

# locked pump ripple and oscillator gain, for the reference spur

[[bench]]
name = "spur"
deck = "benches/spur.spice"
post = "python3 benches/spur_post.py"
cell = ["pfd", "charge_pump", "loop_filter", "vco", "bias"]

# rows of the design review, the project's own

[[spec]]
name = "small_step_agreement"
about = "largest difference of the model's phase-step response from the transistor loop's once the loop's phase error is under 100 ps, as a share of 100 ps"
figure = "loop.small_step_error_pct"
max = 20
unit = "%"

[[spec]]
name = "divider_speed_n7"
about = "N = 7 divides exactly at 1.2 times band 7's frequency with vctrl at vdd"
figure = "divider_speed.div_ok_n7"
min = 1
cell = "divider"

[[spec]]
name = "divider_speed_n11"
about = "N = 11 divides exactly at 1.2 times band 7's frequency with vctrl at vdd"
figure = "divider_speed.div_ok_n11"
min = 1
cell = "divider"

[[spec]]
name = "divider_high_time_n7"
about = "divider output high for at least two clock periods at the test frequency, N = 7"
figure = "divider_speed.high_cycles_n7"
min = 2
unit = "cycles"
cell = "divider"

[[spec]]
name = "divider_high_time_n11"
about = "divider output high for at least two clock periods at the test frequency, N = 11"
figure = "divider_speed.high_cycles_n11"
min = 2
unit = "cycles"
cell = "divider"

[[spec]]
name = "divider_hold_n7"
about = "dynamic nodes hold at 200 MHz, N = 7"
figure = "divider_speed.hold_ok_n7"
min = 1
cell = "divider"

[[spec]]
name = "divider_hold_n11"
about = "dynamic nodes hold at 200 MHz, N = 11"
figure = "divider_speed.hold_ok_n11"
min = 1
cell = "divider"

[[spec]]
name = "pump_code_steps"
about = "each pump code's current within half a code step of (4 + code)/4 times code 0's, at the window ends and middle"
figure = "pump_codes.icp_step_error_pct"
max = 4.5
unit = "%"
cell = "charge_pump"

[[spec]]
name = "preset_settle"
about = "vctrl within 20 mV of vdd/2 32 reference cycles after preset rises from vctrl = 1.1 V"
figure = "preset_settle.vctrl_error_mv"
min = -20
max = 20
unit = "mV"
cell = "charge_pump"
at = {temp = [-40, 25, 125]}

[[spec]]
name = "preset_switch"
about = "resistance of the preset switch from the dump node to vctrl"
figure = "preset_settle.preset_gate_ohm"
max = 2500
unit = "ohm"
cell = "charge_pump"
at = {temp = [-40, 25, 125]}

[[spec]]
name = "pump_dump"
about = "largest difference of the dump node from vctrl through one-sided pulses of 10 ns"
figure = "pump_dump.dump_error_mv"
max = 20
unit = "mV"
cell = "charge_pump"

[[spec]]
name = "phase_margin_slow"
about = "least phase margin over N = 7 to 11 at the slow corner"
figure = "model.pm_min_deg"
min = 50
unit = "deg"
corners = ["slow"]
reason = "the filter fault's row"

[[spec]]
name = "spe_pulses"
about = "static phase error runs with other than one up and one dn pulse in the measured cycle"
figure = "spe.pulse_errors"
max = 0
cell = "pfd"

[[spec]]
name = "spe_pulses_mismatch"
about = "static phase error runs with other than one up and one dn pulse in the measured cycle, mismatch run"
figure = "spe.pulse_errors"
max = 0
cell = "pfd"
samples = 10

[[spec]]
name = "pfd_wrong_sign"
about = "static phase offsets from -1.5 pi to 1.5 pi whose net charge has the wrong sign"
figure = "pfd_range.wrong_sign_cases"
max = 0
cell = "pfd"

[[spec]]
name = "pfd_wrong_sign_frequency"
about = "reference cycles at 7 percent frequency offset whose net charge has the wrong sign"
figure = "pfd_range.wrong_sign_cycles_freq"
max = 0
cell = "pfd"

[[spec]]
name = "pfd_skipped_cycles"
about = "static phase offsets from -1.5 pi to 1.5 pi whose cycle carries less than half the charge that the phase calls for"
figure = "pfd_range.skipped_cases"
max = 0
cell = "pfd"

[[spec]]
name = "pfd_double_pulses"
about = "static phase offsets from -1.5 pi to 1.5 pi at which the leading side gives two pulses in a reference cycle"
figure = "pfd_range.double_pulse_cases"
max = 0
cell = "pfd"

[[spec]]
name = "pfd_wrong_sign_wrap"
about = "static phase offsets within 1 ns of -2 pi and 2 pi whose net charge has the wrong sign"
figure = "pfd_wrap.wrong_sign_cases"
max = 0
cell = "pfd"

[[spec]]
name = "pfd_skipped_cycles_wrap"
about = "static phase offsets within 1 ns of -2 pi and 2 pi whose cycle carries less than half the charge that the phase calls for"
figure = "pfd_wrap.skipped_cases"
max = 0
cell = "pfd"

[[spec]]
name = "pfd_double_pulses_wrap"
about = "static phase offsets within 1 ns of -2 pi and 2 pi at which the leading side gives two pulses in a reference cycle"
figure = "pfd_wrap.double_pulse_cases"
max = 0
cell = "pfd"

[[spec]]
name = "pfd_gain_low"
about = "least slope of the net charge per cycle within +-50 ps of zero offset over its slope beyond 0.5 ns, pump code 2 at vdd/2"
figure = "pfd_gain.slope_ratio_min"
min = 0.8
cell = "pfd"

[[spec]]
name = "pfd_gain_high"
about = "greatest slope of the net charge per cycle within +-50 ps of zero offset over its slope beyond 0.5 ns, pump code 2 at vdd/2"
figure = "pfd_gain.slope_ratio_max"
max = 1.25
cell = "pfd"

[[spec]]
name = "pfd_gain_low_mismatch"
about = "least slope of the net charge per cycle within +-50 ps of zero offset over its slope beyond 0.5 ns, mismatch run"
figure = "pfd_gain.slope_ratio_min"
min = 0.8
cell = "pfd"
samples = 10

[[spec]]
name = "pfd_gain_high_mismatch"
about = "greatest slope of the net charge per cycle within +-50 ps of zero offset over its slope beyond 0.5 ns, mismatch run"
figure = "pfd_gain.slope_ratio_max"
max = 1.25
cell = "pfd"
samples = 10

[[spec]]
name = "bias_tracking"
about = "iref over 5 uA times vdd/1.2 V times the rppd's resistance at tt over its own: Icp R and the ring current follow vdd alone"
figure = "bias_ref.iref_ratio"
min = 0.95
max = 1.05
cell = "bias"
at = {temp = [-40, 25, 125]}

[[spec]]
name = "bias_startup_ramp"
about = "bias currents within 2 percent of final after vdd reaches 90 percent on a 1 us ramp, before the first count at 32 reference cycles"
figure = "bias_ref.startup_ns"
max = 640
unit = "ns"
cell = "bias"
at = {temp = [-40, 25, 125]}

[[spec]]
name = "bias_startup_step"
about = "bias currents within 2 percent of final after vdd steps on, before the first count at 32 reference cycles"
figure = "bias_ref.startup_step_ns"
max = 640
unit = "ns"
cell = "bias"
at = {temp = [-40, 25, 125]}

# planted faults

[[fault]]
name = "vco_band2_switch_inverted"
patch = "tests/faults/vco_band2_switch_inverted.patch"
fails = "spec:range_low"

[[fault]]
name = "pfd_guard_short"
patch = "tests/faults/pfd_guard_short.patch"
fails = "spec:pfd_skipped_cycles_wrap"

[[fault]]
name = "gray_count_bit_order"
patch = "tests/faults/gray_count_bit_order.patch"
fails = "spec:logic_bench"

[[fault]]
name = "filter_c2_cell_size"
patch = "tests/faults/filter_c2_cell_size.patch"
fails = "spec:phase_margin"
