include = "tests/cases/results_limits.toml"

[[spec]]
name = "spe_pulses"
figure = "spe.pulse_errors"
max = 0
