import cmath
import math
from pathlib import Path

import numpy as np
import pytest

import spectrum
import spur_post

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 20e-9
OMEGA = 2 * math.pi / PERIOD


def uneven_time(cycles, start=0.0, seed=3):
    """Time points 2 to 20 ps apart, as a transient with a step limit writes them."""
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(cycles * PERIOD / 5e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= start + cycles * PERIOD]


def gated_time(cycles, fine=8e-12, coarse=100e-12, before=60e-12, after=1.6e-9):
    """Time points at the fine step from before each period's start to after it, and coarse elsewhere."""
    edges = PERIOD * np.arange(cycles + 1)
    spans = [np.arange(edge - before, edge + after, fine) for edge in edges]
    spans += [np.arange(edge + after, edge + PERIOD - before, coarse) for edge in edges[:-1]]
    time = np.unique(np.concatenate(spans))
    return time[(time >= 0) & (time <= cycles * PERIOD)]


def kick(time, height=1e-3, tau=8e-9):
    """A periodic dip that recovers exponentially, the shape the pump leaves on vctrl."""
    return -height * np.exp(-(time % PERIOD) / tau)


def kick_harmonic(order, height=1e-3, tau=8e-9):
    """Complex amplitude of kick() at a harmonic, in closed form."""
    rate = 1 / tau + 1j * order * OMEGA
    return -height * 2 / PERIOD * (1 - cmath.exp(-rate * PERIOD)) / rate


# harmonics

def test_sines_and_drift():
    time = uneven_time(5)
    value = 0.6 + 2e-4 * np.cos(OMEGA * time + 0.7) + 5e-5 * np.cos(2 * OMEGA * time - 1.1) + 3e3 * time
    amplitudes, drift = spectrum.harmonics(time, value, PERIOD, 1e-9, 4)
    assert abs(amplitudes[1]) == pytest.approx(2e-4, rel=1e-3)
    assert cmath.phase(amplitudes[1]) == pytest.approx(0.7 + OMEGA * 1e-9, abs=1e-3)
    assert abs(amplitudes[2]) == pytest.approx(5e-5, rel=1e-3)
    assert drift == pytest.approx(3e3, rel=1e-3)


def test_drift_of_either_sign_leaves_a_shaped_ripple():
    time = uneven_time(6)
    for ramp in (-4e3, 0.0, 4e3):
        amplitudes, drift = spectrum.harmonics(time, 0.9 + kick(time) + ramp * time, PERIOD, 2 * PERIOD, 3)
        assert drift == pytest.approx(ramp, abs=5.0)
        for order in (1, 2):
            assert amplitudes[order] == pytest.approx(kick_harmonic(order), rel=2e-3)


def test_ripple_on_a_gated_step():
    time = gated_time(6)
    assert np.diff(time).max() > 90e-12
    for ramp in (-4e3, 4e3):
        amplitudes, drift = spectrum.harmonics(time, 0.6 + kick(time) + ramp * time, PERIOD, 2 * PERIOD, 3)
        assert drift == pytest.approx(ramp, abs=5.0)
        for order in (1, 2):
            assert amplitudes[order] == pytest.approx(kick_harmonic(order), rel=2e-3)


def test_second_harmonic_is_not_the_first():
    time = uneven_time(4)
    amplitudes, _ = spectrum.harmonics(time, 1e-4 * np.cos(2 * OMEGA * time), PERIOD, 0.0, 3)
    assert abs(amplitudes[1]) < 1e-7
    assert abs(amplitudes[2]) == pytest.approx(1e-4, rel=1e-3)


def test_window_past_the_record_raises():
    time = uneven_time(3)
    with pytest.raises(ValueError, match="short of the window"):
        spectrum.harmonics(time, np.zeros_like(time), PERIOD, 2e-9, 3)


def test_one_cycle_raises():
    time = uneven_time(3)
    with pytest.raises(ValueError, match="two cycles"):
        spectrum.harmonics(time, np.zeros_like(time), PERIOD, 0.0, 1)


def test_coarse_record_raises():
    time = np.linspace(0, 3 * PERIOD, 40)
    with pytest.raises(ValueError, match="a cycle needed"):
        spectrum.harmonics(time, np.zeros_like(time), PERIOD, 0.0, 2)


# net charge

def test_charge_per_cycle():
    time = uneven_time(4)
    for slope in (-50.0, 50.0):
        vc1 = 0.6 + slope * time
        vctrl = vc1 + kick(time)
        charge = spectrum.charge_per_cycle(time, vctrl, vc1, PERIOD, 1e-9, 3, 20e-12, 1e-12)
        assert charge == pytest.approx(21e-12 * slope * PERIOD, rel=1e-6)


def test_charge_while_the_filter_shares():
    # c2 hands charge to c1 and no net charge arrives
    time = uneven_time(3)
    vctrl = 0.6 + 20 * 1e-3 * np.exp(-time / 15e-9)
    vc1 = 0.6 - 1e-3 * np.exp(-time / 15e-9)
    assert abs(spectrum.charge_per_cycle(time, vctrl, vc1, PERIOD, 0.0, 2, 20e-12, 1e-12)) < 1e-22


# locked offset

def test_locked_interpolates_in_either_order():
    # 0.8 fC a cycle short at 10 ps, 55 uA of slope, so the lock is at 24.545 ps
    slope = 55e-6

    def run(offset):
        return offset, -0.8e-15 + slope * (offset - 10e-12), {1: 1e-4 + 2e6 * offset, 2: 5e-5j}

    for first, second in ((run(10e-12), run(30e-12)), (run(30e-12), run(10e-12))):
        offset, amplitudes, found = spectrum.locked(first, second)
        assert offset == pytest.approx(10e-12 + 0.8e-15 / slope, rel=1e-9)
        assert amplitudes[1] == pytest.approx(1e-4 + 2e6 * offset, rel=1e-9)
        assert amplitudes[2] == pytest.approx(5e-5j)
        assert found == pytest.approx(slope, rel=1e-9)


def test_locked_with_the_wrong_sign_raises():
    with pytest.raises(ValueError, match="falls"):
        spectrum.locked((0.0, 1e-15, {1: 1e-4}), (10e-12, 0.5e-15, {1: 1e-4}))


def test_locked_at_one_offset_raises():
    with pytest.raises(ValueError, match="one offset"):
        spectrum.locked((5e-12, 1e-15, {1: 1e-4}), (5e-12, 2e-15, {1: 1e-4}))


def test_locked_far_outside_raises():
    with pytest.raises(ValueError, match="too far out"):
        spectrum.locked((0.0, -10e-15, {1: 1e-4}), (1e-12, -9.9e-15, {1: 1e-4}))


# spur

def test_spur_known_values():
    assert spectrum.spur_dbc(100e6, 1e-3, 50e6) == pytest.approx(-60.0, abs=1e-9)
    assert spectrum.spur_dbc(100e6, 2e-3, 50e6) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)
    assert spectrum.spur_dbc(100e6, 1e-3, 50e6, order=2) == pytest.approx(-60.0 - 20 * math.log10(2), abs=1e-9)
    assert spectrum.spur_dbc(300e6, 237e-6, 50e6) == pytest.approx(-62.96, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(100e6, 0.0), (0.0, 1e-3), (-100e6, 1e-3)])
def test_spur_without_gain_or_ripple_raises(kvco, amplitude):
    with pytest.raises(ValueError):
        spectrum.spur_dbc(kvco, amplitude, 50e6)


# gain

def test_gain_table_known():
    rows, delta = spectrum.read_gain_table(CASES / "spur_gain_known.txt")
    assert delta == pytest.approx(0.025)
    gain_by_key = spectrum.gains(rows)
    assert len(gain_by_key) == 24
    assert gain_by_key[0, 0] == pytest.approx(100e6, rel=1e-6)
    assert gain_by_key[7, 2] == pytest.approx(180e6, rel=1e-6)
    assert spectrum.steepest(gain_by_key) == (pytest.approx(310e6, rel=1e-6), (3, 1))


def test_steepest_in_either_order():
    for gain_by_key in ({(0, 0): 2e8, (1, 2): 3e8}, {(1, 2): 3e8, (0, 0): 2e8}):
        assert spectrum.steepest(gain_by_key) == (3e8, (1, 2))


def test_gain_that_falls_raises():
    with pytest.raises(ValueError, match="does not tune upwards"):
        spectrum.steepest({(0, 0): 2e8, (5, 1): -1e6})


def test_garbled_gain_table_raises():
    with pytest.raises(ValueError, match="spur_gain_garbled"):
        spectrum.read_gain_table(CASES / "spur_gain_garbled.txt")


def test_gain_run_without_crossings_raises(tmp_path):
    lines = (CASES / "spur_gain_known.txt").read_text().splitlines()
    lines[3] = "0 0 0.3250 0 0 2"
    path = tmp_path / "gain_table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no whole periods"):
        spectrum.read_gain_table(path)


def test_missing_gain_run_raises():
    rows, _ = spectrum.read_gain_table(CASES / "spur_gain_missing_run.txt")
    with pytest.raises(ValueError, match="two needed"):
        spectrum.gains(rows)


# wrdata files

def test_garbled_wrdata_raises():
    with pytest.raises(ValueError, match="not a number"):
        spectrum.read_table(CASES / "spur_wrdata_garbled.txt")


def test_short_row_raises():
    with pytest.raises(ValueError, match="fields"):
        spectrum.read_table(CASES / "spur_wrdata_short_row.txt")


def test_missing_column_raises():
    with pytest.raises(ValueError, match="no column"):
        spectrum.column({"time": np.zeros(2)}, "v(vctrl)")


# post script on a synthetic run folder

def write_run(path, offset, lock, slope=55e-6):
    """vctrl and c1 of a run whose net charge is slope * (offset - lock) a cycle."""
    time = uneven_time(4)
    ramp = slope * (offset - lock) / (21e-12 * PERIOD)
    vc1 = 0.6 + ramp * time
    vctrl = vc1 + kick(time, height=1e-3 * (1 + 1e10 * (offset - lock)))
    rows = [" time v(vctrl) v(xlf.vc1)"] + [f" {a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(time, vctrl, vc1)]
    path.write_text("\n".join(rows) + "\n")


def post_folder(folder, lock=12e-12):
    lines = ["start 2.1e-08", "cycles 2", "point vctrl offset file"]
    for point, level in enumerate((0.3, 0.6, 0.9)):
        for name, offset in (("a", 0.0), ("b", 20e-12)):
            write_run(folder / f"spur_p{point}_{name}.txt", offset, lock)
            lines.append(f"{point} {level} {offset} spur_p{point}_{name}.txt")
    (folder / "spur_runs.txt").write_text("\n".join(lines) + "\n")
    (folder / "gain_table.txt").write_text((CASES / "spur_gain_known.txt").read_text())
    (folder / "gain_table_high.txt").write_text(faster((CASES / "spur_gain_known.txt").read_text(), 2))


def faster(table, factor):
    """A gain table whose edge times are divided by factor, so every frequency and gain is factor times higher."""
    lines = table.splitlines()
    rows = []
    for line in lines[2:]:
        band, point, vctrl, first, last, periods = line.split()
        rows.append(f"{band} {point} {vctrl} {float(first) / factor:.9e} {float(last) / factor:.9e} {periods}")
    return "\n".join(lines[:2] + rows) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_post_on_known_runs(tmp_path, capsys):
    post_folder(tmp_path)
    spur_post.main(["spur_post.py", str(tmp_path)])
    found = figures(capsys.readouterr().out)
    ripple = abs(kick_harmonic(1))
    assert found["kvco_mhz_per_v"] == [pytest.approx(310, rel=1e-6)]
    assert found["ripple_uv"] == [pytest.approx(ripple * 1e6, rel=3e-3)] * 3
    assert found["spur_dbc"] == [pytest.approx(20 * math.log10(310e6 * ripple / 100e6), abs=0.03)] * 3
    assert found["locked_offset_ps"] == [pytest.approx(12, abs=0.01)] * 3
    assert found["spur2_dbc"][0] < found["spur_dbc"][0]
    # twice the gain in the high range, halved again by the halver
    assert found["half_kvco_mhz_per_v"] == [pytest.approx(620, rel=1e-6)]
    assert found["half_spur_dbc"] == [pytest.approx(value, abs=2e-3) for value in found["spur_dbc"]]


def test_post_half_spur_follows_the_high_range(tmp_path, capsys):
    post_folder(tmp_path)
    (tmp_path / "gain_table_high.txt").write_text(faster((CASES / "spur_gain_known.txt").read_text(), 4))
    spur_post.main(["spur_post.py", str(tmp_path)])
    found = figures(capsys.readouterr().out)
    assert found["half_kvco_mhz_per_v"] == [pytest.approx(1240, rel=1e-6)]
    assert found["half_spur_dbc"][0] == pytest.approx(found["spur_dbc"][0] + 20 * math.log10(2), abs=2e-3)


def test_post_without_high_range_table_fails(tmp_path):
    post_folder(tmp_path)
    (tmp_path / "gain_table_high.txt").unlink()
    with pytest.raises(SystemExit, match="gain_table_high"):
        spur_post.main(["spur_post.py", str(tmp_path)])


def test_post_without_gain_table_fails(tmp_path):
    post_folder(tmp_path)
    (tmp_path / "gain_table.txt").unlink()
    with pytest.raises(SystemExit, match="gain_table"):
        spur_post.main(["spur_post.py", str(tmp_path)])


def test_post_with_a_missing_run_fails(tmp_path):
    post_folder(tmp_path)
    lines = (tmp_path / "spur_runs.txt").read_text().splitlines()
    (tmp_path / "spur_runs.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SystemExit, match="two runs"):
        spur_post.main(["spur_post.py", str(tmp_path)])
