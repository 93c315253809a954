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
    check_levels,
    instance_of,
    integrating_tau,
    prepare_deck,
    read_columns,
    read_values,
    run_deck,
)
from readout.noise_estimate import NoiseError, combine, integrate_cds, integrate_psd, sampled_ktc

# phi_r falls at 9 us and phi_4 at 17 us
RESET_GAP = 8e-6

# Each deck's output spectrum is split by instance into sources. A source weighted
# "cds" is sampled at both ends of Tint, and one weighted "band" is taken over the
# whole band once.
#
# A1's spectrum on vh stands in for both of its samples, although the second one
# reaches C1 through A2, whose band is a little narrower. The switch terms are the
# switches' own share in the sampling loop, which is less than kT/C where the
# buffer's output resistance is comparable with the switch's. The hold run counts
# A3 and S3 over the whole band, so the column reader is taken to be wider than A3.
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
            "xbias": ("bias", "band"),
        },
    },
    "direct_hold": {
        "noise": "direct_hold_noise.txt",
        "levels": {"v(v2)": VL, "v(out)": VL},
        "instances": {"xa3": ("a3", "band"), "xs3": ("s3", "band"), "xbias": ("bias", "band")},
    },
}

CINT = ("@c.xcint0.c1[capacitance]", "@c.xcint1.c1[capacitance]")


@dataclass(frozen=True)
class DirectSpectra:
    frequency: np.ndarray
    spectra: dict          # (source, weighting) -> V^2/Hz at the deck's output
    sr_unsettled: float    # V^2
    tau_integrator: float  # s


def deck_spectra(name, columns, instances):
    """Each source's share of one deck's output density, by (source, weighting)."""
    devices = check_devices(name, columns, instances)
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
    try:
        reset = sampled_ktc(cint, temperature_c + 273.15)
    except NoiseError as error:
        raise BudgetError(str(error)) from None
    return DirectSpectra(frequency=frequency, spectra=spectra, sr_unsettled=reset * np.exp(-2 * RESET_GAP / tau),
                         tau_integrator=tau)


def direct_terms(direct, tint):
    """Each source's rms value at one Tint, in V."""
    variances = {"sr_unsettled": direct.sr_unsettled}
    try:
        for (source, weighting), psd in direct.spectra.items():
            if weighting == "cds":
                variance = integrate_cds(direct.frequency, psd, tint, tail=True)
            else:
                variance = integrate_psd(direct.frequency, psd, tail=True)
            variances[source] = variances.get(source, 0.0) + variance
    except NoiseError as error:
        raise BudgetError(str(error)) from None
    return {source: float(np.sqrt(variance)) for source, variance in variances.items()}


def direct_total(direct, tint):
    """Total rms, terms and shares of the direct estimate at one Tint."""
    terms = direct_terms(direct, tint)
    try:
        total, shares = combine(terms)
    except NoiseError as error:
        raise BudgetError(str(error)) from None
    return total, terms, shares
