import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from budget import BudgetError
from budget.decks import (
    DECK_FOLDER,
    POINTS,
    VL,
    VREF,
    check_devices,
    check_leaves,
    check_levels,
    instance_of,
    integrating_tau,
    prepare_deck,
    read_columns,
    read_values,
    run_deck,
)
from budget.equations import sampled_variance

# cycles of the cds weighting resolved point by point before it is replaced by its mean of 2
CDS_RESOLVED_CYCLES = 50
CDS_GRID_POINTS = 4000


def check_spectrum(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or psd.shape != frequency.shape:
        raise BudgetError("spectrum and frequency differ in shape")
    if frequency.size < 2:
        raise BudgetError("spectrum has fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise BudgetError("spectrum holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BudgetError("frequency is not positive and rising")
    if np.any(psd < 0):
        raise BudgetError("negative noise density")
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
        raise BudgetError("integration time must be positive")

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


def combine(terms):
    """Root-sum-square of independent rms terms, with each term's share of the power.

    Returns the total and a list of (name, percent) from the largest share down.
    """
    if not terms:
        raise BudgetError("no noise terms")
    power = {}
    for name, rms in terms.items():
        rms = float(rms)
        if not math.isfinite(rms) or rms < 0:
            raise BudgetError(f"term {name} is not a finite rms value")
        power[name] = rms * rms
    total_power = sum(power.values())
    if total_power <= 0:
        raise BudgetError("every noise term is zero")
    shares = [(name, 100.0 * value / total_power) for name, value in power.items()]
    shares.sort(key=lambda item: (-item[1], item[0]))
    return math.sqrt(total_power), shares


# phi_r falls at 13 us and phi_4 at 21 us
RESET_GAP = 8e-6

# Each deck's output spectrum is split by instance into sources. A source weighted
# "cds" is sampled at both ends of Tint, and one weighted "band" is taken over the
# whole band once.
#
# A1's spectrum on vh stands in for both of its samples, although the second one
# reaches C1 through A2, R1 and S1, whose band is far narrower, so this estimate
# of A1 runs about a quarter above the budget's. The switch terms are the
# switches' own share in the sampling loop, which is less than kT/C where the
# buffer's output resistance is comparable with the switch's. The hold run counts
# A3, S3 and the row switch over the whole band, so the column reader is taken to be
# wider than A3.
DECKS = {
    "direct_integrator": {
        "noise": "direct_integrator_noise.txt",
        "levels": {"v(vin)": VREF, "v(vh)": VREF},
        "instances": {"xa1": ("a1", "cds"), "xsr": ("sr", "cds"), "xs4": ("ktc_c2", "band"), "xbias": ("bias", "cds")},
    },
    "direct_sampler": {
        "noise": "direct_sampler_noise.txt",
        "levels": {"v(v1)": VREF, "v(v2)": VREF},
        "instances": {
            "xa2": ("a2", "band"),
            "xa4": ("a4", "band"),
            "xs1": ("ktc_c1", "band"),
            "xs2": ("ktc_c1", "band"),
            "xr1a": ("r1", "band"),
            "xr1b": ("r1", "band"),
            "xr1c": ("r1", "band"),
            "xr1d": ("r1", "band"),
            "xbias": ("bias", "band"),
        },
    },
    "direct_hold": {
        "noise": "direct_hold_noise.txt",
        "levels": {"v(v2)": VL, "v(col)": VL},
        "instances": {"xa3": ("a3", "band"), "xs3": ("s3", "band"), "xrow": ("row", "band"),
                      "xbias": ("bias", "band")},
    },
}

CINT = ("@c.xcint0.c1[capacitance]", "@c.xcint1.c1[capacitance]")


@dataclass(frozen=True)
class DirectSpectra:
    frequency: np.ndarray
    spectra: dict          # (source, weighting) -> V^2/Hz at the deck's output
    sr_unsettled: float    # V^2
    tau_integrator: float  # s


# sources made of poly resistors, which show resistor noise and no transistor noise
RESISTOR_SOURCES = ("r1",)


def deck_spectra(name, columns, instances):
    """Each source's share of one deck's output density, by (source, weighting)."""
    transistors = [instance for instance, (source, _) in instances.items() if source not in RESISTOR_SOURCES]
    devices = check_devices(name, columns, transistors)
    for instance, (source, _) in instances.items():
        if source in RESISTOR_SOURCES and not any(device.startswith(f"r.{instance}.") for device in devices):
            raise BudgetError(f"{name}: {instance} shows no resistor noise")
    spectra = {}
    for device, density in devices.items():
        instance = instance_of(device)
        if instance not in instances:
            raise BudgetError(f"{name}: noise of {device} belongs to no source")
        key = instances[instance]
        spectra[key] = spectra.get(key, 0.0) + density**2
    return spectra


def direct_estimate(header, netlist, folder, temperature_c):
    """Run the three direct decks once and return their spectra."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spectra = {}
    frequency = None
    cint = 0.0
    for name in DECKS:
        check_leaves(DECK_FOLDER / f"{name}.sp")
    for name, deck in DECKS.items():
        run_deck(prepare_deck(DECK_FOLDER / f"{name}.sp", folder, header, netlist))
        values = read_values(folder / f"{name}_op.txt")
        check_levels(name, values, deck["levels"])
        if name == "direct_integrator":
            cint = sum(values.get(probe, 0.0) for probe in CINT)
        columns = read_columns(folder / deck["noise"], POINTS)
        if frequency is not None and not np.allclose(frequency, columns["frequency"], rtol=1e-6):
            raise BudgetError(f"{name}: frequency grid differs from the other decks")
        frequency = columns["frequency"]
        for key, psd in deck_spectra(name, columns, deck["instances"]).items():
            spectra[key] = spectra.get(key, 0.0) + psd
    if not cint > 0:
        raise BudgetError("direct_integrator: no capacitance for cint")

    tau = integrating_tau(folder / "direct_integrator_loop.txt")
    reset = sampled_variance(cint, temperature_c + 273.15)
    return DirectSpectra(frequency=frequency, spectra=spectra, sr_unsettled=reset * np.exp(-2 * RESET_GAP / tau),
                         tau_integrator=tau)


def direct_terms(direct, tint):
    """Each source's rms value at one Tint, in V."""
    variances = {"sr_unsettled": direct.sr_unsettled}
    for (source, weighting), psd in direct.spectra.items():
        if weighting == "cds":
            variance = integrate_cds(direct.frequency, psd, tint, tail=True)
        else:
            variance = integrate_psd(direct.frequency, psd, tail=True)
        variances[source] = variances.get(source, 0.0) + variance
    return {source: float(np.sqrt(variance)) for source, variance in variances.items()}


def direct_total(direct, tint):
    """Total rms, terms and shares of the direct estimate at one Tint."""
    terms = direct_terms(direct, tint)
    total, shares = combine(terms)
    return total, terms, shares
