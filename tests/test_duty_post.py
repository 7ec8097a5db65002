import shutil
from pathlib import Path

import numpy as np
import pytest

import duty_post

CASES = Path(__file__).parent / "cases"


def trapezoid(time, frequency, duty, swing, edge=50e-12, early_duty=None, early=2):
    """A clock that first rises a quarter period after t = 0, its first periods up to early at early_duty if given."""
    period = 1 / frequency
    corners, levels = [], []
    for k in range(-1, int(time[-1] * frequency) + 2):
        high = early_duty if early_duty is not None and k < early else duty
        rise, fall = (k + 0.25) * period, (k + 0.25 + high / 100) * period
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0, swing, swing, 0]
    return np.interp(time, corners, levels)


def write_run(folder, duty=lambda band, point: 50.0, half_duty=lambda band, point: 50.0, vdd=1.2, stop=24e-9,
              early_duty=None, half_ratio=2, divider_ratio=1):
    """Band b at point p (0 or 2) runs at 295 + 50 b + 20 p MHz at the output in both modes, so bands 1 to 5
    reach 350 to 550 MHz and band 6 starts above. The ring runs at half_ratio times the output in the half mode, the divider clock at
    divider_ratio times it, and the half mode draws twice the direct mode's current."""
    time = np.arange(0, stop, 10e-12)
    for mode, ratio, shape, skip in (("duty", 1, duty, 2), ("half", half_ratio, half_duty, 0)):
        for band in range(8):
            for point in (0, 2):
                frequency = (295 + 50 * band + 20 * point) * 1e6
                output = trapezoid(time, frequency, shape(band, point), vdd, early_duty=early_duty, early=skip)
                current = -1e-4 if mode == "duty" else -2e-4
                columns = [time, output, trapezoid(time, ratio * frequency, 50.5, vdd),
                           np.full_like(time, 0.3 + 0.3 * point), np.full_like(time, current),
                           np.full_like(time, vdd), trapezoid(time, divider_ratio * frequency, 50, vdd)]
                lines = [" time v(clk_out) v(vco_buf) v(vctrl) i(vbuffer) v(buffer_vdd) v(div_clk)"]
                lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
                (folder / f"{mode}_band{band}_point{point}.txt").write_text("\n".join(lines) + "\n")


def figures(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(name + " =")]


def test_judges_only_bands_in_range(tmp_path, capsys):
    write_run(tmp_path, lambda band, point: {(0, 0): 40.0, (3, 2): 44.0, (6, 2): 58.0}.get((band, point), 50.0))
    duty_post.main(["duty_post", str(tmp_path)])
    out = capsys.readouterr().out
    errors = figures(out, "duty_error_pct")
    assert len(errors) == 10
    assert max(errors) == pytest.approx(6.0, abs=0.05)
    assert sorted(errors)[-2] == pytest.approx(0.0, abs=0.05)
    assert figures(out, "tap_duty_error_pct") == pytest.approx([0.5] * 10, abs=0.05)


def test_departure_below_and_above_fifty_alike(tmp_path, capsys):
    write_run(tmp_path, lambda band, point: 53.0 if band == 2 else 47.5)
    duty_post.main(["duty_post", str(tmp_path)])
    errors = figures(capsys.readouterr().out, "duty_error_pct")
    assert max(errors) == pytest.approx(3.0, abs=0.05)
    assert min(errors) == pytest.approx(2.5, abs=0.05)


def test_first_two_ring_periods_are_skipped(tmp_path, capsys):
    write_run(tmp_path, stop=3.6 / 295e6, early_duty=40.0)
    duty_post.main(["duty_post", str(tmp_path)])
    out = capsys.readouterr().out
    assert figures(out, "duty_error_pct") == pytest.approx([0.0] * 10, abs=0.05)
    assert figures(out, "half_duty_error_pct") == pytest.approx([0.0] * 10, abs=0.05)


def test_run_without_a_period_after_the_skipped_fails(tmp_path):
    write_run(tmp_path, stop=2.9 / 295e6)
    with pytest.raises(SystemExit, match="duty_band0_point0.*2 to skip and 1 to measure"):
        duty_post.main(["duty_post", str(tmp_path)])


def test_power_at_the_point_nearest_550_mhz(tmp_path, capsys):
    write_run(tmp_path)
    duty_post.main(["duty_post", str(tmp_path)])
    out = capsys.readouterr().out
    assert figures(out, "buffer_power_mw") == pytest.approx([0.12], rel=1e-3)
    assert figures(out, "buffer_power_at_mhz") == pytest.approx([545.0], rel=1e-3)
    assert figures(out, "half_buffer_power_mw") == pytest.approx([0.24], rel=1e-3)
    assert figures(out, "half_buffer_power_at_mhz") == pytest.approx([545.0], rel=1e-3)


def test_missing_point_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "duty_band4_point2.txt").unlink()
    with pytest.raises(SystemExit, match="duty_band4_point2"):
        duty_post.main(["duty_post", str(tmp_path)])


def test_garbled_point_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "duty_garbled.txt", tmp_path / "duty_band0_point0.txt")
    with pytest.raises(SystemExit, match="not a number"):
        duty_post.main(["duty_post", str(tmp_path)])


def test_no_band_in_range_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setattr(duty_post, "LOW", 5e9)
    with pytest.raises(SystemExit, match="no band"):
        duty_post.main(["duty_post", str(tmp_path)])


def test_half_mode_judged_alone(tmp_path, capsys):
    write_run(tmp_path, half_duty=lambda band, point: {(0, 0): 45.0, (2, 0): 50.8, (4, 2): 49.4}.get((band, point), 50.0))
    duty_post.main(["duty_post", str(tmp_path)])
    out = capsys.readouterr().out
    errors = figures(out, "half_duty_error_pct")
    assert len(errors) == 10
    assert sorted(errors)[-2:] == pytest.approx([0.6, 0.8], abs=0.02)
    assert figures(out, "duty_error_pct") == pytest.approx([0.0] * 10, abs=0.05)


def test_half_mode_worst_in_either_order(tmp_path, capsys):
    for low, high in ((49.3, 50.5), (50.5, 49.3)):
        write_run(tmp_path, half_duty=lambda band, point: low if band == 1 else high)
        duty_post.main(["duty_post", str(tmp_path)])
        errors = figures(capsys.readouterr().out, "half_duty_error_pct")
        assert max(errors) == pytest.approx(0.7, abs=0.02)
        assert min(errors) == pytest.approx(0.5, abs=0.02)


def test_half_mode_output_at_the_ring_frequency_fails(tmp_path):
    write_run(tmp_path, half_ratio=1)
    with pytest.raises(SystemExit, match="half_band0_point0.*not divided by 2"):
        duty_post.main(["duty_post", str(tmp_path)])


def test_divider_clock_off_the_output_frequency_fails(tmp_path):
    write_run(tmp_path, divider_ratio=2)
    with pytest.raises(SystemExit, match="duty_band0_point0.*divider clock"):
        duty_post.main(["duty_post", str(tmp_path)])


def test_missing_half_point_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "half_band6_point0.txt").unlink()
    with pytest.raises(SystemExit, match="half_band6_point0"):
        duty_post.main(["duty_post", str(tmp_path)])


def test_bands_above_the_window_may_stop_the_run(tmp_path, capsys):
    write_run(tmp_path)
    for mode in ("duty", "half"):
        for name in (f"{mode}_band6_point2.txt", f"{mode}_band7_point0.txt", f"{mode}_band7_point2.txt"):
            (tmp_path / name).unlink()
    duty_post.main(["duty_post", str(tmp_path)])
    out = capsys.readouterr().out
    assert len(figures(out, "duty_error_pct")) == 10
    assert len(figures(out, "half_duty_error_pct")) == 10
