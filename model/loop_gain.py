"""Small-signal bandwidth and phase margin of the loop from block parameters."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params as model_params  # noqa: E402

SLOPE_SPAN_S = 10e-12
SEARCH_SPAN_S = 100e-12
LOCAL_REACH_V = 0.01


class LoopError(ValueError):
    pass


def locked_offset(offset_s, charge_c, near_s=0.0, span_s=SEARCH_SPAN_S):
    """Zero of the transfer nearest near_s, by linear interpolation between samples."""
    offset = np.asarray(offset_s, dtype=float)
    charge = np.asarray(charge_c, dtype=float)
    zeros = []
    for index in range(len(offset) - 1):
        q0, q1 = charge[index], charge[index + 1]
        if q0 == 0.0:
            zeros.append(offset[index])
        elif q0 * q1 < 0.0:
            zeros.append(offset[index] - q0 * (offset[index + 1] - offset[index]) / (q1 - q0))
    if charge[-1] == 0.0:
        zeros.append(offset[-1])
    zeros = [zero for zero in zeros if abs(zero - near_s) <= span_s]
    if not zeros:
        raise LoopError(f"the transfer has no zero within {span_s * 1e12:.0f} ps of {near_s * 1e12:.0f} ps")
    return min(zeros, key=lambda zero: abs(zero - near_s))


def slope_at(offset_s, charge_c, centre_s, span_s=SLOPE_SPAN_S):
    """Least-squares slope of charge against offset within centre_s +- span_s (a current)."""
    offset = np.asarray(offset_s, dtype=float)
    charge = np.asarray(charge_c, dtype=float)
    distance = np.abs(offset - centre_s)
    inside = distance <= span_s * (1 + 1e-9)
    if np.count_nonzero(inside) < 3:
        # A zero just outside the fine table takes its three nearest samples, which must
        # still lie within twice the span.
        nearest = np.argsort(distance, kind="stable")[:3]
        if len(nearest) < 3 or distance[nearest].max() > 2 * span_s * (1 + 1e-9):
            raise LoopError(f"fewer than 3 samples within {2 * span_s * 1e12:.0f} ps of the locked offset")
        inside = np.zeros(len(offset), dtype=bool)
        inside[nearest] = True
    slope, _ = np.polyfit(offset[inside], charge[inside], 1)
    return float(slope)


def detector_gain(params, code):
    """Locked offset (s) and the measured slope there (A), at the entry's vctrl."""
    entry = model_params.detector_entry(params, code)
    offset = locked_offset(entry["offset_s"], entry["charge_c"])
    slope = slope_at(entry["offset_s"], entry["charge_c"], offset)
    if slope <= 0:
        raise LoopError(f"detector slope at the locked offset of code {code} is not positive")
    return offset, slope


def lock_point(params, band, target_hz):
    """vctrl where the band reaches target_hz, and Kvco (Hz/V) there.

    Kvco is the slope at the lock voltage of a quadratic through the band's local points
    when they lie around it, else the slope of the table's segment.
    """
    vctrl = params["vco"]["vctrl_v"]
    frequency = params["vco"]["frequency_hz"][band]
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise LoopError(f"band {band} does not reach {target_hz / 1e6:.1f} MHz")
    for index in range(1, len(vctrl)):
        if target_hz <= frequency[index]:
            kvco = (frequency[index] - frequency[index - 1]) / (vctrl[index] - vctrl[index - 1])
            point = vctrl[index - 1] + (target_hz - frequency[index - 1]) / kvco
            # on a knot the two segments are averaged
            if target_hz == frequency[index] and index + 1 < len(vctrl):
                kvco = 0.5 * (kvco + (frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index]))
            break
    local = local_slope(params, band, point)
    return point, kvco if local is None else local


def local_slope(params, band, point):
    """Slope (Hz/V) at point of a quadratic through the band's local points, or None
    when the band has none within LOCAL_REACH_V of point."""
    around = [entry for entry in params["vco"].get("local", {}).get(band, [])
              if entry[0][0] - LOCAL_REACH_V <= point <= entry[0][-1] + LOCAL_REACH_V]
    if not around:
        return None
    volts, hertz = np.asarray(around[0][0], dtype=float), np.asarray(around[0][1], dtype=float)
    curve = np.polyfit(volts - point, hertz, min(2, len(volts) - 1))
    slope = float(curve[-2])
    if slope <= 0:
        raise LoopError(f"band {band}: local Kvco at {point:.3f} V is not positive")
    return slope


def open_loop(frequency_hz, kpd_a_per_rad, kvco_hz_per_v, ratio, r_ohm, c1_f, c2_f, reference_hz):
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    total = c1_f + c2_f
    impedance = (1 + s * r_ohm * c1_f) / (s * total * (1 + s * r_ohm * c1_f * c2_f / total))
    delay = np.exp(-s / (2 * reference_hz))
    return kpd_a_per_rad * impedance * 2 * math.pi * kvco_hz_per_v / (s * ratio) * delay


def bandwidth_margin(kpd_a_per_rad, kvco_hz_per_v, ratio, r_ohm, c1_f, c2_f, reference_hz):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop."""
    if kpd_a_per_rad <= 0 or kvco_hz_per_v <= 0:
        raise LoopError("detector and oscillator gains must be positive")

    def log_gain(log_f):
        value = open_loop(10.0 ** log_f, kpd_a_per_rad, kvco_hz_per_v, ratio, r_ohm, c1_f, c2_f, reference_hz)
        return math.log(abs(complex(value)))

    low, high = 2.0, 10.0
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise LoopError("no unity-gain crossing between 100 Hz and 10 GHz")
    crossing = 10.0 ** brentq(log_gain, low, high, xtol=1e-12)

    # phase by terms, so that it needs no unwrapping
    omega = 2 * math.pi * crossing
    total = c1_f + c2_f
    phase = (-math.pi + math.atan(omega * r_ohm * c1_f) - math.atan(omega * r_ohm * c1_f * c2_f / total)
             - omega / (2 * reference_hz))
    return crossing, math.degrees(math.pi + phase)


def analyse(params, ratio, band, code):
    """Bandwidth and margin at one N, band and pump code of a corner."""
    target = ratio * params["reference_hz"]
    vctrl, kvco = lock_point(params, band, target)
    offset, slope = detector_gain(params, code)
    entry = model_params.detector_entry(params, code)

    # the transfer was measured at one vctrl, so its slope follows the pump current to the lock point
    slope *= model_params.mean_current(params, code, vctrl) / model_params.mean_current(params, code, entry["vctrl_v"])
    loop_filter = params["filter"]
    crossing, margin = bandwidth_margin(slope / (2 * math.pi), kvco, ratio, loop_filter["r_ohm"],
                                        loop_filter["c1_f"], loop_filter["c2_f"], params["reference_hz"])
    return {
        "ratio": ratio, "band": band, "icp": code, "vctrl_v": vctrl, "kvco_hz_per_v": kvco,
        "kvco_local": local_slope(params, band, vctrl) is not None,
        "locked_offset_s": offset, "slope_a": slope, "measured": entry["measured"],
        "bw_hz": crossing, "pm_deg": margin,
    }


def covering_bands(params, ratio):
    """Bands that reach N times the reference inside the control window."""
    target = ratio * params["reference_hz"]
    low, high = 0.30, params["vdd_v"] - 0.30
    vctrl = params["vco"]["vctrl_v"]
    bands = []
    for band, frequency in enumerate(params["vco"]["frequency_hz"]):
        if model_params.interpolate(low, vctrl, frequency) <= target <= model_params.interpolate(high, vctrl, frequency):
            bands.append(band)
    return bands


def recommend_codes(corners, ratios=range(7, 12), aim_hz=2.0e6, slow_floor_hz=1.5e6):
    """Pump code per N and band over a list of corner parameters: bandwidth 1.2 to 3 MHz
    and margin 50 deg or more at every corner, 1.5 MHz or more at the slow corner,
    then nearest to aim_hz in the worst corner. None where no code meets it."""
    table = {}
    for ratio in ratios:
        for band in range(model_params.BANDS):
            results = {}
            for code in range(model_params.CODES):
                rows = []
                for params in corners:
                    if band not in covering_bands(params, ratio):
                        continue
                    rows.append((params["corner"], analyse(params, ratio, band, code)))
                if rows:
                    results[code] = rows
            if not results:
                continue
            best = None
            for code, rows in results.items():
                if not all(1.2e6 <= row["bw_hz"] <= 3.0e6 and row["pm_deg"] >= 50 for _, row in rows):
                    continue
                if any(corner == "slow" and row["bw_hz"] < slow_floor_hz for corner, row in rows):
                    continue
                spread = max(abs(math.log(row["bw_hz"] / aim_hz)) for _, row in rows)
                if best is None or spread < best[0]:
                    best = (spread, code)
            table[(ratio, band)] = None if best is None else best[1]
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop bandwidth and phase margin from block parameters")
    parser.add_argument("params", nargs="+", help="parameter files, one a corner")
    parser.add_argument("--ratio", type=int)
    parser.add_argument("--band", type=int)
    parser.add_argument("--icp", type=int)
    args = parser.parse_args(argv)
    corners = [model_params.load(path) for path in args.params]
    if args.ratio is not None:
        for params in corners:
            row = analyse(params, args.ratio, args.band, args.icp)
            print(f"{params['corner']} n{args.ratio} band {args.band} icp {args.icp}: "
                  f"bw {row['bw_hz'] / 1e6:.3f} MHz, pm {row['pm_deg']:.1f} deg, "
                  f"kvco {row['kvco_hz_per_v'] / 1e6:.1f} MHz/V, slope {row['slope_a'] * 1e6:.2f} uA")
        return 0
    table = recommend_codes(corners)
    for ratio in range(7, 12):
        row = [table.get((ratio, band)) for band in range(model_params.BANDS)]
        print(f"n{ratio}: " + " ".join("-" if code is None else str(code) for code in row))

    # as the logic's table holds it, band 7 first, with code 2 where no corner reaches the target
    for ratio in reversed(range(7, 12)):
        digits = "".join(str(2 if table.get((ratio, band)) is None else table[(ratio, band)])
                         for band in reversed(range(model_params.BANDS)))
        print(f"24'o{digits},  // N = {ratio}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
