kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "range_low"
figure = "vco.f_low_mhz"
max = 350
unit = "MHz"

[[spec]]
name = "range_high"
figure = "vco.f_high_mhz"
min = 550
unit = "MHz"

[[spec]]
name = "static_phase_error"
figure = "spe.spe_ps"
min = -200
max = 200
unit = "ps"

[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 1.2
unit = "MHz"

[[spec]]
name = "bandwidth_high"
figure = "model.bw_max_mhz"
max = 3
unit = "MHz"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 15
unit = "us"
