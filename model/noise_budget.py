"""Phase noise of the locked loop by source, and its integrated jitter.

Spectra are one-sided. S_phi is in rad^2/Hz and L = S_phi / 2 in dBc/Hz. The
impulse sensitivity function is kept in rad/C, so Gamma = isf * q_max.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_gain  # noqa: E402

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (1e4, 25e6)
POINTS_PER_DECADE = 40
ISF_GRID = 256
FLICKER_FIT_HZ = (1e3, 2e7)


class NoiseError(ValueError):
    pass


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{what} is empty or not finite")
    return values


# integration

def frequency_grid(band=JITTER_BAND_HZ, per_decade=POINTS_PER_DECADE):
    low, high = band
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(frequency_hz, density):
    """Integral of a one-sided density over the grid, trapezoidal in log frequency."""
    frequency = _finite(frequency_hz, "frequency")
    density = _finite(density, "density")
    if frequency.shape != density.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must ascend, one density each")
    if np.any(frequency <= 0) or np.any(density < 0):
        raise NoiseError("frequencies must be positive and densities not negative")
    area = density * frequency
    return float(np.sum(0.5 * (area[1:] + area[:-1]) * np.diff(np.log(frequency))))


def jitter_s(frequency_hz, phase_density, carrier_hz):
    """rms jitter (s) of a carrier from its one-sided S_phi over the grid."""
    if not carrier_hz > 0:
        raise NoiseError("carrier frequency must be positive")
    return math.sqrt(integrate(frequency_hz, phase_density)) / (2 * math.pi * carrier_hz)


def dbc_per_hz(phase_density):
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# impulse sensitivity function

def kick_shifts(kicked_edges, free_edges, kick_times, end_s, settle_cycles=2):
    """Phase of each kick in the cycle (0 to 1, from the kicked run's last rising edge
    before it) and the lasting phase shift it gave (rad, positive when edges come early).

    The kicked run's edges are paired by index with the free run's. The shift of a kick is
    the mean offset between the two runs over the edges after it has settled and before
    the next kick (or end_s), less the same mean before it.
    """
    kicked = _finite(kicked_edges, "kicked edges")
    free = _finite(free_edges, "free edges")
    kicks = _finite(kick_times, "kick times")
    if np.any(np.diff(kicked) <= 0) or np.any(np.diff(free) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kicks must ascend")
    count = min(len(kicked), len(free))
    if count < 4 or abs(len(kicked) - len(free)) > 1:
        raise NoiseError(f"{len(kicked)} kicked and {len(free)} free edges do not pair")
    kicked, free = kicked[:count], free[:count]
    period = float(np.median(np.diff(free)))
    if np.any(np.abs(kicked - free) > 0.25 * period):
        raise NoiseError("a kicked edge moved by more than a quarter period")
    offset = kicked - free
    if not end_s > kicks[-1]:
        raise NoiseError("the last kick comes after the end of the window")
    bounds = np.concatenate([kicks, [end_s]])
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        start = kicks[index - 1] + settle_cycles * period if index else kicked[0]
        before = offset[(kicked >= start) & (kicked < kick)]
        after = offset[(kicked >= kick + settle_cycles * period) & (kicked < bounds[index + 1])]
        if len(before) == 0 or len(after) == 0:
            raise NoiseError(f"kick {index} at {kick * 1e9:.3f} ns has no settled edge before or after it")
        last = kicked[kicked <= kick]
        if len(last) == 0:
            raise NoiseError(f"kick {index} comes before the first edge")
        phases.append(((kick - last[-1]) / period) % 1.0)
        shifts.append(-2 * math.pi * (after.mean() - before.mean()) / period)
    return np.array(phases), np.array(shifts), period


def periodic_resample(phases, values, count=ISF_GRID):
    """Values at count even phases of one cycle, by linear interpolation around the cycle."""
    phases = _finite(phases, "phases") % 1.0
    values = _finite(values, "values")
    if phases.shape != values.shape or len(phases) < 3:
        raise NoiseError("three or more phases are needed, one value each")
    order = np.argsort(phases)
    if np.any(np.diff(phases[order]) <= 0):
        raise NoiseError("two samples share a phase")
    grid = np.arange(count) / count
    return np.interp(grid, phases[order], values[order], period=1.0)


def gamma_rms(isf):
    isf = _finite(isf, "isf")
    return float(np.sqrt(np.mean(isf ** 2)))


def gamma_dc(isf):
    """Mean of the ISF over a cycle (half its first Fourier coefficient c0)."""
    return float(np.mean(_finite(isf, "isf")))


def ring_phase_noise(frequency_hz, isf, white, flicker, stages):
    """S_phi of a ring from one stage's ISF (rad/C, even phases) and the noise of each of its devices.

    white[d] and flicker[d] hold device d's white density (A^2/Hz) and flicker coefficient
    (A^2, density flicker/f) at the same phases. White noise is weighted by the square of
    the ISF and flicker by the square of the mean of the ISF times its rms modulation, as
    in the Hajimiri form with Gamma_rms and Gamma_dc. Stages are alike and independent.
    """
    frequency = _finite(frequency_hz, "frequency")
    isf = _finite(isf, "isf")
    white = np.atleast_2d(_finite(white, "white noise"))
    flicker = np.atleast_2d(_finite(flicker, "flicker noise"))
    if white.shape != flicker.shape or white.shape[1] != len(isf):
        raise NoiseError("white and flicker noise need one value a device and phase of the ISF")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("noise densities must not be negative")
    white_term = np.sum(np.mean(isf ** 2 * white, axis=1))
    flicker_term = np.sum(np.mean(isf * np.sqrt(flicker), axis=1) ** 2)
    omega = 2 * math.pi * frequency
    return stages * (white_term + flicker_term / frequency) / omega ** 2


def fit_white_flicker(frequency_hz, density, band=FLICKER_FIT_HZ):
    """White density W and flicker coefficient K of density = W + K/f, each at least 0,
    by least squares in relative error over band."""
    frequency = _finite(frequency_hz, "frequency")
    density = _finite(density, "density")
    if frequency.shape != density.shape or np.any(density < 0):
        raise NoiseError("one non-negative density a frequency is needed")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise NoiseError("fewer than 3 frequencies inside the fit band")
    frequency, density = frequency[inside], density[inside]
    if np.all(density == 0):
        return 0.0, 0.0
    weight = 1 / np.maximum(density, density.max() * 1e-12)
    matrix = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) * weight[:, None]
    from scipy.optimize import nnls
    (white, flicker), _ = nnls(matrix, density * weight)
    return float(white), float(flicker)


def sensitivity_noise(frequency_hz, gain_hz_per_a, density):
    """S_phi of a current noise density (A^2/Hz) that moves the frequency by gain Hz/A."""
    frequency = _finite(frequency_hz, "frequency")
    return gain_hz_per_a ** 2 * _finite(density, "density") / frequency ** 2


def gated_noise(frequency_hz, white, flicker, share):
    """Density of a noise current passed for share of each cycle, below the cycle rate.

    White noise keeps share of its density, and flicker the square of share.
    """
    if not 0 <= share <= 1:
        raise NoiseError(f"on-time share {share} is not between 0 and 1")
    frequency = _finite(frequency_hz, "frequency")
    return share * white + share ** 2 * flicker / frequency


# loop transfers

def transfers(frequency_hz, kpd_a_per_rad, kvco_hz_per_v, ratio, r_ohm, c1_f, c2_f, reference_hz):
    """|H|^2 from each source to the output phase.

    vco: oscillator phase; reference and divider: phase at the detector input; pump:
    current at vctrl (rad/A); resistor: voltage in series with R (rad/V).
    """
    frequency = _finite(frequency_hz, "frequency")
    gain = loop_gain.open_loop(frequency, kpd_a_per_rad, kvco_hz_per_v, ratio, r_ohm, c1_f, c2_f, reference_hz)
    closed = gain / (1 + gain)
    s = 2j * math.pi * frequency
    to_output = 2 * math.pi * kvco_hz_per_v / s / (1 + gain)
    shunt = 1 / (s * c2_f)
    divider = shunt / (r_ohm + 1 / (s * c1_f) + shunt)
    return {
        "vco": np.abs(1 / (1 + gain)) ** 2,
        "reference": np.abs(ratio * closed) ** 2,
        "divider": np.abs(ratio * closed) ** 2,
        "pump": np.abs(ratio / kpd_a_per_rad * closed) ** 2,
        "resistor": np.abs(divider * to_output) ** 2,
    }


def resistor_density(r_ohm, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) * r_ohm


def budget(frequency_hz, sources, loop, carrier_hz):
    """Output S_phi and jitter (s) of each source and of their sum.

    sources maps a source to its density at its own input (see transfers); loop holds the
    arguments of transfers after the frequency.
    """
    frequency = _finite(frequency_hz, "frequency")
    gains = transfers(frequency, **loop)
    output = {}
    for name, density in sources.items():
        if name not in gains:
            raise NoiseError(f"no transfer for source {name}")
        output[name] = gains[name] * _finite(density, f"{name} density")
    output["total"] = sum(output.values())
    return output, {name: jitter_s(frequency, density, carrier_hz) for name, density in output.items()}
