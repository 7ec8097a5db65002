from pathlib import Path

import pytest

import bands
import vco_post

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "vco_table_known.txt"
HALF = CASES / "vco_half_table_known.txt"

# the band edges written into vco_table_known.txt
LOW = [300, 340, 380, 420, 460, 500, 545, 575]
HIGH = [360, 400, 440, 500, 520, 560, 595, 635]


def known():
    return bands.curves(*bands.read_table(KNOWN))


def half():
    return bands.curves(*bands.read_table(HALF))


def post_figures(tmp_path, monkeypatch, capsys, tables):
    for name, text in tables.items():
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = vco_post.main()
    lines = capsys.readouterr().out.splitlines()
    return status, dict(line.split(" = ") for line in lines)


def edited(tmp_path, change):
    lines = KNOWN.read_text().splitlines()
    path = tmp_path / "vco_table.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replace_row(lines, start, row):
    return [row if line.startswith(start) else line for line in lines]


def synthetic(low, high):
    def point(band, vctrl, f):
        return bands.Point(band, vctrl, f, 1.0)

    return bands.Curves(
        1.2,
        {band: point(band, 0.3, f) for band, f in enumerate(low)},
        {band: point(band, 0.6, (f + g) / 2) for band, (f, g) in enumerate(zip(low, high))},
        {band: point(band, 0.9, f) for band, f in enumerate(high)},
        None,
    )


# known answers

def test_band_edges():
    result = known()
    for band in bands.BANDS:
        assert result.low[band].f_mhz == pytest.approx(LOW[band], rel=1e-6)
        assert result.high[band].f_mhz == pytest.approx(HIGH[band], rel=1e-6)
    assert result.band7_at_vdd.f_mhz == pytest.approx(700, rel=1e-6)


def test_kvco():
    result = known()
    assert result.kvco_mhz_per_v(3) == pytest.approx(80 / 0.6, rel=1e-6)
    assert result.kvco_mhz_per_v(6) == pytest.approx(50 / 0.6, rel=1e-6)


def test_overlap_uses_narrower_span():
    # bands 5 and 6 overlap by 15 MHz, band 6 spans 50 MHz and band 5 spans 60 MHz
    assert bands.overlap_pct(known()) == pytest.approx(30.0, rel=1e-6)


def test_power_at_nearest_point():
    point = bands.nearest(known(), 550)
    assert (point.band, point.vctrl) == (6, 0.3)
    assert point.f_mhz == pytest.approx(545, rel=1e-6)
    assert point.power_mw == pytest.approx(1.2 * 1.545, rel=1e-6)


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    tables = {"vco_table.txt": KNOWN.read_text(), "vco_half_table.txt": HALF.read_text()}
    status, figures = post_figures(tmp_path, monkeypatch, capsys, tables)
    assert status == 0
    assert float(figures["f_low_mhz"]) == pytest.approx(300, abs=0.01)
    assert float(figures["f_high_mhz"]) == pytest.approx(635, abs=0.01)
    assert float(figures["overlap_pct"]) == pytest.approx(30, abs=0.01)
    assert float(figures["vco_power_mw"]) == pytest.approx(1.854, abs=0.001)
    assert float(figures["band7_vdd_mhz"]) == pytest.approx(700, abs=0.01)


def test_post_prints_half_figures(tmp_path, monkeypatch, capsys):
    tables = {"vco_table.txt": KNOWN.read_text(), "vco_half_table.txt": HALF.read_text()}
    status, figures = post_figures(tmp_path, monkeypatch, capsys, tables)
    assert status == 0
    assert float(figures["half_f_low_mhz"]) == pytest.approx(600, abs=0.01)
    assert float(figures["half_f_high_mhz"]) == pytest.approx(1270, abs=0.01)
    assert float(figures["half_overlap_pct"]) == pytest.approx(100 * 16 / 96, abs=0.01)
    assert float(figures["half_band4_high_mhz"]) == pytest.approx(1016, abs=0.01)
    assert float(figures["half_band7_vdd_mhz"]) == pytest.approx(1400, abs=0.01)
    assert float(figures["half_vco_power_mw"]) == pytest.approx(1.2 * 3.09, abs=0.001)
    assert float(figures["half_vco_power_f_mhz"]) == pytest.approx(1090, abs=0.01)
    assert float(figures["half_kvco_departure_pct"]) == pytest.approx(-20, abs=0.01)
    assert int(figures["half_kvco_departure_band"]) == 4


# high range: band 4 spans 96 MHz about 980 MHz, every other band is the low range doubled

def test_half_band_edges():
    result = half()
    assert result.low[4].f_mhz == pytest.approx(920, rel=1e-6)
    assert result.high[4].f_mhz == pytest.approx(1016, rel=1e-6)
    for band in (0, 3, 7):
        assert result.low[band].f_mhz == pytest.approx(2 * LOW[band], rel=1e-6)
        assert result.high[band].f_mhz == pytest.approx(2 * HIGH[band], rel=1e-6)


def test_relative_kvco():
    # band 3 of the known table spans 80 MHz over 0.6 V about 460 MHz
    assert known().relative_kvco(3) == pytest.approx(80 / 0.6 / 460, rel=1e-6)


def test_kvco_departure_of_narrow_band():
    assert bands.kvco_departure_pct(known(), half()) == pytest.approx((-20, 4), rel=1e-6)
    assert bands.kvco_departure_pct(half(), known()) == pytest.approx((25, 4), rel=1e-6)


def test_kvco_departure_largest_either_sign():
    low = [300, 340, 380, 420, 460, 500, 540, 580]
    high = [360, 400, 440, 480, 520, 560, 600, 640]
    reference = synthetic(low, high)
    wider = list(high)
    wider[1] = 340 + 60 * 1.12
    wider[6] = 540 + 60 * 0.95
    departure, band = bands.kvco_departure_pct(reference, synthetic(low, wider))
    assert band == 1
    assert departure > 0
    narrower = list(high)
    narrower[1] = 340 + 60 * 1.05
    narrower[6] = 540 + 60 * 0.88
    departure, band = bands.kvco_departure_pct(reference, synthetic(low, narrower))
    assert band == 6
    assert departure < 0


def test_starved_ratio():
    # band 7 at 0.9 V: 635 MHz at 1.635 mA, band 0: 360 MHz at 1.36 mA
    assert bands.starved_ratio(known()) == pytest.approx((635 / 1.635) / (360 / 1.36), rel=1e-6)
    assert bands.starved_ratio(half()) == pytest.approx((1270 / 3.27) / (720 / 2.72), rel=1e-6)


def test_starved_ratio_falls_when_band7_compresses():
    result = known()
    ratio = bands.starved_ratio(result)
    result.high[7].f_mhz /= 2
    assert bands.starved_ratio(result) == pytest.approx(ratio / 2, rel=1e-6)
    result.high[0].f_mhz /= 4
    assert bands.starved_ratio(result) == pytest.approx(2 * ratio, rel=1e-6)


# worst and nearest picked in either order

def test_least_overlap_first_pair():
    low = [300, 350, 380, 420, 460, 500, 540, 580]
    high = [360, 410, 440, 480, 520, 560, 600, 640]
    assert bands.overlap_pct(synthetic(low, high)) == pytest.approx(100 * 10 / 60)


def test_least_overlap_last_pair():
    low = [300, 340, 380, 420, 460, 500, 540, 590]
    high = [360, 400, 440, 480, 520, 560, 600, 650]
    assert bands.overlap_pct(synthetic(low, high)) == pytest.approx(100 * 10 / 60)


def test_nearest_from_below_and_above():
    low = [300, 340, 380, 420, 460, 500, 540, 580]
    high = [360, 400, 440, 480, 520, 549, 600, 640]
    assert bands.nearest(synthetic(low, high), 550).f_mhz == 549
    high[5] = 530
    low[6] = 552
    assert bands.nearest(synthetic(low, high), 550).f_mhz == 552


# malformed input must raise

def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        bands.read_table(tmp_path / "vco_table.txt")


def test_missing_row():
    with pytest.raises(ValueError, match="no mid point for band 3"):
        bands.curves(*bands.read_table(CASES / "vco_table_missing_row.txt"))


def test_failed_measure():
    with pytest.raises(ValueError, match="6 fields"):
        bands.read_table(CASES / "vco_table_failed_measure.txt")


def test_run_without_crossings(tmp_path):
    # a run that found no 9th rise at the full stop time writes zeros
    row = "2 0.6 0 0 0 0 4.065041e-11"
    path = edited(tmp_path, lambda lines: replace_row(lines, "2 0.6 ", row))
    with pytest.raises(ValueError, match="out of order"):
        bands.curves(*bands.read_table(path))


def test_no_vdd_line():
    with pytest.raises(ValueError, match="vdd"):
        bands.read_table(CASES / "vco_table_no_vdd.txt")


def test_garbled_number(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("-1.460000e-03", "-1.46oe-03") for line in lines])
    with pytest.raises(ValueError, match="not a number"):
        bands.read_table(path)


def test_not_finite(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("-1.460000e-03", "nan") for line in lines])
    with pytest.raises(ValueError, match="not finite"):
        bands.read_table(path)


def test_repeated_row(tmp_path):
    path = edited(tmp_path, lambda lines: lines + [lines[5]])
    with pytest.raises(ValueError, match="repeated"):
        bands.curves(*bands.read_table(path))


def test_unsettled(tmp_path):
    # first half 1 % longer than the second
    row = "2 0.6 1.000000e-08 1.735365854e-08 2.463414634e-08 -1.410000e-03 4.065041e-11"
    path = edited(tmp_path, lambda lines: replace_row(lines, "2 0.6 ", row))
    with pytest.raises(ValueError, match="not settled"):
        bands.curves(*bands.read_table(path))


def test_coarse_step(tmp_path):
    row = "2 0.6 1.000000e-08 1.731707317e-08 2.463414634e-08 -1.410000e-03 6.0e-11"
    path = edited(tmp_path, lambda lines: replace_row(lines, "2 0.6 ", row))
    with pytest.raises(ValueError, match="steps a cycle"):
        bands.curves(*bands.read_table(path))


def test_crossings_swapped(tmp_path):
    row = "2 0.6 1.000000e-08 2.463414634e-08 1.731707317e-08 -1.410000e-03 4.065041e-11"
    path = edited(tmp_path, lambda lines: replace_row(lines, "2 0.6 ", row))
    with pytest.raises(ValueError, match="out of order"):
        bands.curves(*bands.read_table(path))


def test_supply_current_sign(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("-1.410000e-03", "1.410000e-03") for line in lines])
    with pytest.raises(ValueError, match="wrong sign"):
        bands.curves(*bands.read_table(path))


def test_band_falling_with_vctrl(tmp_path):
    # band 4 with its low and high frequencies swapped
    def swap(lines):
        low = next(line for line in lines if line.startswith("4 0.3 "))
        high = next(line for line in lines if line.startswith("4 0.9 "))
        lines = replace_row(lines, "4 0.3 ", "4 0.3 " + high[len("4 0.9 "):])
        return replace_row(lines, "4 0.9 ", "4 0.9 " + low[len("4 0.3 "):])

    with pytest.raises(ValueError, match="does not rise"):
        bands.curves(*bands.read_table(edited(tmp_path, swap)))


def test_post_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main() == 1


def test_post_fails_without_half_table(tmp_path, monkeypatch, capsys):
    status, figures = post_figures(tmp_path, monkeypatch, capsys, {"vco_table.txt": KNOWN.read_text()})
    assert status == 1
    assert float(figures["f_low_mhz"]) == pytest.approx(300, abs=0.01)
    assert not any(name.startswith("half_") for name in figures)


def test_post_fails_without_low_table(tmp_path, monkeypatch, capsys):
    status, figures = post_figures(tmp_path, monkeypatch, capsys, {"vco_half_table.txt": HALF.read_text()})
    assert status == 1
    assert float(figures["half_f_low_mhz"]) == pytest.approx(600, abs=0.01)
    assert "half_kvco_departure_pct" not in figures


def test_post_fails_on_garbled_half_table(tmp_path, monkeypatch, capsys):
    garbled = HALF.read_text().replace("-2.600000e-03", "-2.6ooe-03")
    tables = {"vco_table.txt": KNOWN.read_text(), "vco_half_table.txt": garbled}
    status, figures = post_figures(tmp_path, monkeypatch, capsys, tables)
    assert status == 1
    assert "half_f_low_mhz" not in figures


def test_post_fails_without_band7_at_vdd(tmp_path, monkeypatch):
    lines = [line for line in KNOWN.read_text().splitlines() if not line.startswith("7 1.2 ")]
    (tmp_path / "vco_table.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "vco_half_table.txt").write_text(HALF.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main() == 1


def test_post_fails_without_half_band7_at_vdd(tmp_path, monkeypatch):
    lines = [line for line in HALF.read_text().splitlines() if not line.startswith("7 1.2 ")]
    (tmp_path / "vco_table.txt").write_text(KNOWN.read_text())
    (tmp_path / "vco_half_table.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main() == 1
