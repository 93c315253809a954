import math

import numpy as np

BOLTZMANN = 1.380649e-23

# cycles of the cds weighting resolved point by point before it is replaced by its mean of 2
CDS_RESOLVED_CYCLES = 50
CDS_GRID_POINTS = 4000


class NoiseError(ValueError):
    pass


def check_spectrum(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or psd.shape != frequency.shape:
        raise NoiseError("spectrum and frequency differ in shape")
    if frequency.size < 2:
        raise NoiseError("spectrum has fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise NoiseError("spectrum holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency is not positive and rising")
    if np.any(psd < 0):
        raise NoiseError("negative noise density")
    return frequency, psd


def _segment_integrals(frequency, psd):
    # power law between neighbouring points, so a 1/f or 1/f^2 slope on a log grid is exact
    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = psd[:-1], psd[1:]
    trapezoid = 0.5 * (s1 + s2) * (f2 - f1)
    positive = (s1 > 0) & (s2 > 0)
    ratio = f2 / f1
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(s2 / s1) / np.log(ratio)
        exponent = slope + 1.0
        power = s1 * f1 * (ratio**exponent - 1.0) / exponent
        logarithmic = s1 * f1 * np.log(ratio)
    power = np.where(np.abs(exponent) < 1e-9, logarithmic, power)
    return np.where(positive, power, trapezoid)


def integrate_psd(frequency, psd, tail=False):
    """Integral of a one-sided density in V^2/Hz over its band, in V^2.

    With tail, the density is taken to fall as 1/f^2 beyond the last point,
    which adds psd[-1] * frequency[-1].
    """
    frequency, psd = check_spectrum(frequency, psd)
    total = float(np.sum(_segment_integrals(frequency, psd)))
    if tail:
        total += float(psd[-1] * frequency[-1])
    return total


def _interpolate(frequency, psd, points):
    if np.all(psd > 0):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(psd)))
    return np.interp(points, frequency, psd)


def cds_weight(frequency, tint):
    return 4.0 * np.sin(np.pi * np.asarray(frequency, dtype=float) * tint) ** 2


def integrate_cds(frequency, psd, tint, tail=False):
    """Variance of the difference of two samples of one noise taken tint apart."""
    frequency, psd = check_spectrum(frequency, psd)
    if not tint > 0:
        raise NoiseError("integration time must be positive")

    split = CDS_RESOLVED_CYCLES / tint
    total = 0.0

    # resolved part
    if frequency[0] < split:
        top = min(split, frequency[-1])
        grid = np.unique(np.concatenate([
            np.geomspace(frequency[0], top, CDS_GRID_POINTS),
            np.linspace(frequency[0], top, CDS_GRID_POINTS),
        ]))
        weighted = _interpolate(frequency, psd, grid) * cds_weight(grid, tint)
        total += float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(grid)))

    # fast part, where the weighting averages to 2
    if frequency[0] >= split:
        total += 2.0 * float(np.sum(_segment_integrals(frequency, psd)))
    elif frequency[-1] > split:
        upper = frequency > split
        band = np.concatenate([[split], frequency[upper]])
        level = np.concatenate([_interpolate(frequency, psd, band[:1]), psd[upper]])
        total += 2.0 * float(np.sum(_segment_integrals(band, level)))
    if tail:
        total += 2.0 * float(psd[-1] * frequency[-1])
    return total


def sampled_ktc(capacitance, temperature_k):
    """Variance of the voltage that a switch leaves on a capacitor when it opens, in V^2."""
    if not (capacitance > 0 and temperature_k > 0):
        raise NoiseError("kT/C needs a positive capacitance and temperature")
    return BOLTZMANN * temperature_k / capacitance


def combine(terms):
    """Root-sum-square of independent rms terms, with each term's share of the power.

    Returns the total and a list of (name, percent) from the largest share down.
    """
    if not terms:
        raise NoiseError("no noise terms")
    power = {}
    for name, rms in terms.items():
        rms = float(rms)
        if not math.isfinite(rms) or rms < 0:
            raise NoiseError(f"term {name} is not a finite rms value")
        power[name] = rms * rms
    total_power = sum(power.values())
    if total_power <= 0:
        raise NoiseError("every noise term is zero")
    shares = [(name, 100.0 * value / total_power) for name, value in power.items()]
    shares.sort(key=lambda item: (-item[1], item[0]))
    return math.sqrt(total_power), shares
