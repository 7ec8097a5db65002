import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["band", "vctrl", "t_first", "t_middle", "t_last", "i_vco", "step"]
BANDS = range(8)
WINDOW_MARGIN = 0.30
PERIODS = 6
MIN_STEPS_PER_CYCLE = 50
SETTLE_TOLERANCE = 0.005
VCTRL_TOLERANCE = 1e-3


@dataclass
class Point:
    band: int
    vctrl: float
    f_mhz: float
    power_mw: float


@dataclass
class Curves:
    vdd: float
    low: dict
    mid: dict
    high: dict
    band7_at_vdd: Point | None

    def span(self, band):
        return self.high[band].f_mhz - self.low[band].f_mhz

    def kvco_mhz_per_v(self, band):
        return self.span(band) / (self.high[band].vctrl - self.low[band].vctrl)

    def relative_kvco(self, band):
        """Kvco over the band's frequency at vdd/2, in 1/V."""
        return self.kvco_mhz_per_v(band) / self.mid[band].f_mhz

    def points(self):
        for band in BANDS:
            yield self.low[band]
            yield self.mid[band]
            yield self.high[band]


def _number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"line {line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"line {line_number}: '{text}' is not finite")
    return value


def read_table(path):
    """Return vdd and the rows of a table, raising ValueError on anything malformed."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")

    head = lines[0].split()
    if len(head) != 2 or head[0] != "vdd":
        raise ValueError(f"{path}: first line must be 'vdd VALUE'")
    vdd = _number(head[1], 1)
    if lines[1].split() != COLUMNS:
        raise ValueError(f"{path}: second line must name the columns {' '.join(COLUMNS)}")

    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"line {line_number}: {len(fields)} fields, expected {len(COLUMNS)}")
        values = [_number(field, line_number) for field in fields]
        row = dict(zip(COLUMNS, values))
        if row["band"] != int(row["band"]) or int(row["band"]) not in BANDS:
            raise ValueError(f"line {line_number}: band {fields[0]} is not 0 to 7")
        row["band"] = int(row["band"])
        rows.append(row)
    return vdd, rows


def _point(row, vdd, line):
    t_first, t_middle, t_last = row["t_first"], row["t_middle"], row["t_last"]
    if not 0 < t_first < t_middle < t_last:
        raise ValueError(f"{line}: crossing times out of order")
    period = (t_last - t_first) / PERIODS
    first_half = (t_middle - t_first) / (PERIODS / 2)
    second_half = (t_last - t_middle) / (PERIODS / 2)
    if abs(first_half - second_half) > SETTLE_TOLERANCE * period:
        raise ValueError(f"{line}: not settled, half periods {first_half:.4g} and {second_half:.4g} s")
    if row["step"] <= 0 or period / row["step"] < MIN_STEPS_PER_CYCLE:
        raise ValueError(f"{line}: {period / row['step']:.1f} steps a cycle, below {MIN_STEPS_PER_CYCLE}")
    # the supply source reports the current flowing into its positive node
    power_mw = -row["i_vco"] * vdd * 1e3
    if power_mw <= 0:
        raise ValueError(f"{line}: supply current has the wrong sign")
    return Point(row["band"], row["vctrl"], 1e-6 / period, power_mw)


def curves(vdd, rows):
    """Sort the rows into the three window points of every band."""
    targets = {"low": WINDOW_MARGIN, "mid": vdd / 2, "high": vdd - WINDOW_MARGIN}
    found = {name: {} for name in targets}
    band7_at_vdd = None
    for row in rows:
        line = f"band {row['band']} at {row['vctrl']} V"
        names = [name for name, target in targets.items() if abs(row["vctrl"] - target) < VCTRL_TOLERANCE]
        if not names and row["band"] == 7 and abs(row["vctrl"] - vdd) < VCTRL_TOLERANCE:
            if band7_at_vdd is not None:
                raise ValueError(f"{line}: repeated")
            band7_at_vdd = _point(row, vdd, line)
            continue
        if len(names) != 1:
            raise ValueError(f"{line}: vctrl is not a window point")
        if row["band"] in found[names[0]]:
            raise ValueError(f"{line}: repeated")
        found[names[0]][row["band"]] = _point(row, vdd, line)

    for name, points in found.items():
        missing = [band for band in BANDS if band not in points]
        if missing:
            raise ValueError(f"no {name} point for band {missing[0]}")
    result = Curves(vdd, found["low"], found["mid"], found["high"], band7_at_vdd)
    for band in BANDS:
        if result.span(band) <= 0:
            raise ValueError(f"band {band} does not rise with vctrl")
    return result


def overlap_pct(result):
    """Least overlap of adjacent bands, as a share of the narrower band's span."""
    shares = []
    for band in BANDS[:-1]:
        common = result.high[band].f_mhz - result.low[band + 1].f_mhz
        shares.append(100 * common / min(result.span(band), result.span(band + 1)))
    return min(shares)


def nearest(result, target_mhz):
    """The window point whose frequency is nearest the target."""
    return min(result.points(), key=lambda point: abs(point.f_mhz - target_mhz))


def kvco_departure_pct(reference, other):
    """Largest departure of other's Kvco/f from reference's over the bands, and its band."""
    departures = [(100 * (other.relative_kvco(band) / reference.relative_kvco(band) - 1), band) for band in BANDS]
    return max(departures, key=lambda item: abs(item[0]))


def starved_ratio(result):
    """Band 7's frequency per supply power over band 0's, both at vdd - 0.30 V.

    A ring whose stages are starved runs at a frequency in proportion to its
    current, so the ratio stays near 1; a ring limited by its inverters falls
    below it.
    """
    top, bottom = result.high[7], result.high[0]
    return (top.f_mhz / top.power_mw) / (bottom.f_mhz / bottom.power_mw)
