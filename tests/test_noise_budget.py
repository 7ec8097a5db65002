import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import noise_budget  # noqa: E402
import phase_noise  # noqa: E402
from edges import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# integration

def test_high_passed_random_walk_integrates_to_closed_form():
    # one-sided a/f^2 through f^2/(f^2 + fc^2) integrates over 0 to infinity to pi a / (2 fc)
    level, corner = 3e-4, 1.5e6
    frequency = noise_budget.frequency_grid((corner * 1e-4, corner * 1e4), 200)
    density = level / frequency ** 2 * frequency ** 2 / (frequency ** 2 + corner ** 2)
    area = noise_budget.integrate(frequency, density)
    exact = level / corner * (math.atan(1e4) - math.atan(1e-4))
    assert area == pytest.approx(exact, rel=1e-4)
    assert area == pytest.approx(math.pi * level / (2 * corner), rel=1e-3)
    assert not area == pytest.approx(math.pi * level / corner, rel=0.3)


def test_jitter_of_a_flat_density():
    frequency = noise_budget.frequency_grid((1e4, 25e6), 100)
    jitter = noise_budget.jitter_s(frequency, np.full(len(frequency), 2e-15), 50e6)
    assert jitter == pytest.approx(math.sqrt(2e-15 * (25e6 - 1e4)) / (2 * math.pi * 50e6), rel=1e-3)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e5], [1e-12]),
    ([1e5, 1e4], [1e-12, 1e-12]),
    ([1e4, 1e5], [1e-12, float("nan")]),
    ([1e4, 1e5], [1e-12, -1e-12]),
    ([], []),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.integrate(frequency, density)


# impulse sensitivity function

def test_sine_isf():
    phase = np.arange(256) / 256
    isf = np.sin(2 * math.pi * phase)
    assert noise_budget.gamma_rms(isf) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert noise_budget.gamma_dc(isf) == pytest.approx(0, abs=1e-12)
    assert noise_budget.gamma_dc(isf + 0.3) == pytest.approx(0.3, rel=1e-9)
    assert noise_budget.gamma_rms(isf + 0.3) == pytest.approx(math.sqrt(0.5 + 0.09), rel=1e-9)


def test_ring_phase_noise_from_known_isf():
    phase = np.arange(256) / 256
    scale, offset = 2e12, 0.25
    isf = scale * (np.sin(2 * math.pi * phase) + offset)
    white, flicker = 4e-23, 3e-17
    frequency = np.array([1e4, 1e6])
    only_white = noise_budget.ring_phase_noise(frequency, isf, [np.full(256, white)], [np.zeros(256)], 5)
    expected = 5 * scale ** 2 * (0.5 + offset ** 2) * white / (2 * math.pi * frequency) ** 2
    assert only_white == pytest.approx(expected, rel=1e-9)
    only_flicker = noise_budget.ring_phase_noise(frequency, isf, [np.zeros(256)], [np.full(256, flicker)], 5)
    expected = 5 * (scale * offset) ** 2 * flicker / frequency / (2 * math.pi * frequency) ** 2
    assert only_flicker == pytest.approx(expected, rel=1e-9)


def test_flicker_of_a_device_on_one_edge_is_not_cancelled():
    # a device that conducts only on the edge where the ISF is negative still adds flicker
    phase = np.arange(256) / 256
    isf = np.sin(2 * math.pi * phase)
    on_falling = np.where(isf < 0, 1e-17, 0.0)
    result = noise_budget.ring_phase_noise(np.array([1e5]), isf, [np.zeros(256)], [on_falling], 1)
    expected = (np.mean(isf * np.sqrt(on_falling))) ** 2 / 1e5 / (2 * math.pi * 1e5) ** 2
    assert result[0] == pytest.approx(expected, rel=1e-9)
    assert expected > 0


def test_mismatched_noise_rows_fail():
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.ring_phase_noise([1e6], np.ones(8), [np.ones(7)], [np.ones(7)], 5)


def test_kick_shifts_read_phase_and_sign():
    period = 2.5e-9
    free = np.arange(60) * period + 1e-9
    kicks = np.array([10.2, 20.7, 30.45]) * period + 1e-9
    steps = [-3e-12, 1e-12, 4e-12]
    kicked = free.copy()
    for kick, step in zip(kicks, steps):
        kicked[kicked > kick] += step
    phases, shifts, measured = noise_budget.kick_shifts(kicked, free, kicks, 45 * period)
    assert measured == pytest.approx(period, rel=1e-9)
    assert phases == pytest.approx([0.2, 0.7, 0.45], abs=2e-3)
    assert shifts == pytest.approx([2 * math.pi * -step / period for step in steps], rel=1e-3)
    assert shifts[0] > 0 and shifts[1] < 0


def test_kick_shifts_refuse_unpaired_or_unordered_edges():
    free = np.arange(40) * 2e-9
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.kick_shifts(free[:20], free, [10e-9], 30e-9)
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.kick_shifts(free, free, [20e-9, 10e-9], 30e-9)
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.kick_shifts(free, free, [10.5e-9], 10.6e-9)


def test_periodic_resample_wraps():
    values = noise_budget.periodic_resample([0.1, 0.5, 0.9], [1.0, 5.0, 9.0], 10)
    assert values[1] == pytest.approx(1.0)
    assert values[5] == pytest.approx(5.0)
    assert values[0] == pytest.approx(5.0)
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.periodic_resample([0.1, 0.1, 0.5], [1, 2, 3])


def test_white_and_flicker_fit():
    frequency = np.logspace(3, 9, 61)
    white, flicker = noise_budget.fit_white_flicker(frequency, 2e-23 + 5e-17 / frequency)
    assert white == pytest.approx(2e-23, rel=1e-3)
    assert flicker == pytest.approx(5e-17, rel=1e-3)
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.fit_white_flicker(frequency, np.full(len(frequency), float("nan")))


def test_gated_pump_noise():
    share = 0.1
    density = noise_budget.gated_noise(np.array([1e3, 1e9]), 4e-23, 1e-16, share)
    assert density == pytest.approx([0.1 * 4e-23 + 0.01 * 1e-16 / 1e3, 0.1 * 4e-23 + 0.01 * 1e-16 / 1e9], rel=1e-9)
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.gated_noise([1e3], 1, 1, 1.5)


# loop transfers

LOOP = {"kpd_a_per_rad": 30e-6 / (2 * math.pi), "kvco_hz_per_v": 120e6, "ratio": 7,
        "r_ohm": 20e3, "c1_f": 20e-12, "c2_f": 1e-12, "reference_hz": 50e6}


def test_transfers_at_the_ends():
    gains = noise_budget.transfers(np.array([10.0, 1e10]), **LOOP)
    assert gains["vco"][0] < 1e-6 and gains["vco"][1] == pytest.approx(1, rel=1e-2)
    assert gains["reference"][0] == pytest.approx(49, rel=1e-3)
    assert gains["pump"][0] == pytest.approx((7 / LOOP["kpd_a_per_rad"]) ** 2, rel=1e-3)
    assert gains["reference"][1] < 1e-3 and gains["pump"][1] < 1e-3 * gains["pump"][0]


def test_resistor_transfer_closed_form():
    frequency = np.array([3e5, 2e6])
    s = 2j * math.pi * frequency
    r, c1, c2 = LOOP["r_ohm"], LOOP["c1_f"], LOOP["c2_f"]
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    gain = LOOP["kpd_a_per_rad"] * impedance * 2 * math.pi * LOOP["kvco_hz_per_v"] / (s * 7) * np.exp(-s / 100e6)
    expected = np.abs(1 / (s * c2) / (r + 1 / (s * c1) + 1 / (s * c2)) * 2 * math.pi * 120e6 / s / (1 + gain)) ** 2
    assert noise_budget.transfers(frequency, **LOOP)["resistor"] == pytest.approx(expected, rel=1e-9)


def test_budget_sums_sources_and_refuses_unknown_ones():
    frequency = noise_budget.frequency_grid()
    flat = np.full(len(frequency), 1e-15)
    output, jitter = noise_budget.budget(frequency, {"reference": flat, "divider": flat}, LOOP, 350e6)
    assert jitter["total"] == pytest.approx(math.sqrt(2) * jitter["reference"], rel=1e-9)
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.budget(frequency, {"crystal": flat}, LOOP, 350e6)


# bench helpers

def test_pulse_widths_and_on_time(tmp_path):
    time = np.arange(0, 60e-9, 5e-12)
    up = np.where((time % 20e-9 > 5e-9) & (time % 20e-9 < 5.3e-9), 1.2, 0.0)
    dn = np.where((time % 20e-9 > 5e-9) & (time % 20e-9 < 5.5e-9), 1.2, 0.0)
    widths = phase_noise.pulse_widths(time, up, 1.2)
    assert widths == pytest.approx([0.3e-9] * 3, abs=10e-12)
    path = tmp_path / "waves.txt"
    rows = "\n".join(f"{t:.6e} {u:.3f} {d:.3f}" for t, u, d in zip(time, up, dn))
    path.write_text("time v(up) v(dn)\n" + rows + "\n")
    assert phase_noise.on_time(path, 1.2) == pytest.approx(0.4e-9, abs=10e-12)


def test_on_time_of_missing_or_garbled_waves_fails(tmp_path):
    with pytest.raises(MeasurementError):
        phase_noise.on_time(tmp_path / "absent.txt", 1.2)
    path = tmp_path / "garbled.txt"
    path.write_text("time v(up)\n0 x\n")
    with pytest.raises(MeasurementError):
        phase_noise.on_time(path, 1.2)


def test_kick_plan_spreads_kicks_over_one_cycle():
    kicks, (inject_n, inject_p), stop = phase_noise.kick_plan(10e-9, 2.5e-9)
    phases = ((kicks - 10e-9) / 2.5e-9) % 1
    assert np.sort(phases) == pytest.approx((np.arange(phase_noise.KICKS) + 0.5) / phase_noise.KICKS)
    assert kicks[-1] < inject_n < inject_p < stop
    assert 20 <= phase_noise.KICKS <= 50
