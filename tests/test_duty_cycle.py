from pathlib import Path

import numpy as np
import pytest

import duty_cycle

CASES = Path(__file__).parent / "cases"


def clock(frequency, duty, start_high=False, periods=8, edge=50e-12, step=5e-12, swing=1.2):
    """A trapezoid clock whose high time, measured at half swing, is duty percent of the period."""
    period = 1 / frequency
    shift = period / 2 if start_high else 0.0
    corners, levels = [], []
    for k in range(-1, periods + 2):
        rise, fall = k * period - shift, (k + duty / 100) * period - shift
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0, swing, swing, 0]
    time = np.arange(0, periods * period, step)
    return time, np.interp(time, corners, levels)


def test_known_duty_and_frequency():
    time, value = clock(400e6, 30)
    frequency, duty = duty_cycle.duty_cycle(time, value, 0.6)
    assert frequency == pytest.approx(400e6, rel=1e-3)
    assert duty == pytest.approx(30, abs=0.05)


def test_high_time_is_not_taken_for_low_time():
    time, value = clock(550e6, 70)
    assert duty_cycle.duty_cycle(time, value, 0.6)[1] == pytest.approx(70, abs=0.05)
    assert duty_cycle.duty_cycle(time, 1.2 - value, 0.6)[1] == pytest.approx(30, abs=0.05)


def test_start_in_the_high_phase():
    time, value = clock(350e6, 45, start_high=True)
    assert duty_cycle.duty_cycle(time, value, 0.6)[1] == pytest.approx(45, abs=0.05)


def test_start_skips_the_settling():
    time, value = clock(500e6, 50)
    value = np.where(time < 4e-9, 0.0, value)
    frequency, duty = duty_cycle.duty_cycle(time, value, 0.6, start=4e-9)
    assert frequency == pytest.approx(500e6, rel=1e-3)
    assert duty == pytest.approx(50, abs=0.05)


def test_skip_drops_the_first_periods():
    time, value = clock(400e6, 50)
    _, early = clock(400e6, 40)
    value = np.where(time < 2 / 400e6, early, value)
    assert duty_cycle.duty_cycle(time, value, 0.6, periods=1)[1] < 49
    frequency, duty = duty_cycle.duty_cycle(time, value, 0.6, periods=1, skip=2)
    assert frequency == pytest.approx(400e6, rel=1e-3)
    assert duty == pytest.approx(50, abs=0.05)


def test_too_few_periods_after_the_skip_raise():
    time, value = clock(400e6, 50, periods=3)
    assert duty_cycle.duty_cycle(time, value, 0.6, periods=1, skip=1)[1] == pytest.approx(50, abs=0.05)
    with pytest.raises(ValueError, match="2 to skip and 1 to measure"):
        duty_cycle.duty_cycle(time, value, 0.6, periods=1, skip=2)


def test_too_few_periods_raise():
    time, value = clock(400e6, 50, periods=3)
    with pytest.raises(ValueError, match="whole periods"):
        duty_cycle.duty_cycle(time, value, 0.6, periods=3)


def test_a_flat_signal_raises():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        duty_cycle.duty_cycle(time, np.full_like(time, 1.2), 0.6)


def test_power_has_the_sign_of_delivered_power():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -2e-3, 0.0)
    supply = np.full_like(time, 1.2)
    assert duty_cycle.mean_power(time, current, supply, 0, 10e-9) == pytest.approx(1.2e-3, rel=5e-3)
    assert duty_cycle.mean_power(time, current, supply, 5e-9, 10e-9) == pytest.approx(0, abs=1e-6)
    assert duty_cycle.mean_power(time, -current, supply, 0, 10e-9) < 0


def test_power_window_outside_the_run_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        duty_cycle.mean_power(time, time, time, 5e-9, 12e-9)


def test_reaches_the_range_in_either_order():
    assert duty_cycle.reaches((300e6, 360e6), 350e6, 550e6)
    assert duty_cycle.reaches((560e6, 540e6), 350e6, 550e6)
    assert not duty_cycle.reaches((280e6, 340e6), 350e6, 550e6)
    assert not duty_cycle.reaches((620e6, 555e6), 350e6, 550e6)


def test_nearest_in_both_orders():
    assert duty_cycle.nearest({"a": 500e6, "b": 560e6}, 550e6) == "b"
    assert duty_cycle.nearest({"b": 560e6, "a": 500e6}, 550e6) == "b"
    assert duty_cycle.nearest({"a": 545e6, "b": 560e6}, 550e6) == "a"
    with pytest.raises(ValueError):
        duty_cycle.nearest({}, 550e6)


def test_read_table_by_name(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a) i(vb)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n")
    table = duty_cycle.read_table(path)
    assert table["v(a)"] == pytest.approx([0.1, 0.2])
    assert table["i(vb)"] == pytest.approx([-1e-3, -2e-3])
    with pytest.raises(ValueError, match="no column"):
        duty_cycle.column(table, "v(clk_out)", path)


@pytest.mark.parametrize("name", ["duty_garbled.txt", "duty_short_row.txt"])
def test_garbled_tables_raise(name):
    with pytest.raises(ValueError):
        duty_cycle.read_table(CASES / name)


def test_missing_and_empty_tables_raise(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        duty_cycle.read_table(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        duty_cycle.read_table(tmp_path / "empty.txt")
