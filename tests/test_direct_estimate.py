import math
from pathlib import Path

import numpy as np
import pytest

from budget import BudgetError, decks
from budget.direct import DirectSpectra, combine, deck_spectra, direct_total, integrate_cds, integrate_psd
from budget.equations import sampled_variance

CASE = Path(__file__).resolve().parent / "cases" / "noise_spectrum.txt"
TINT = 100e-6


def log_grid(low, high, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


# known answers

def test_ktc_of_one_picofarad_at_300_kelvin():
    assert math.sqrt(sampled_variance(1e-12, 300.0)) == pytest.approx(64.36e-6, rel=1e-3)


def test_single_pole_integrates_to_noise_bandwidth():
    # the band stops at 100 corners, where the tail still holds 0.6 % of the power
    density, corner = 1e-14, 1e5
    frequency = log_grid(1.0, 1e7)
    psd = density / (1 + (frequency / corner) ** 2)
    expected = math.pi / 2 * density * corner
    assert integrate_psd(frequency, psd, tail=True) == pytest.approx(expected, rel=2e-3)
    assert integrate_psd(frequency, psd) < expected


def test_flicker_integrates_to_logarithm():
    frequency = log_grid(1.0, 1e8)
    assert integrate_psd(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * math.log(1e8), rel=1e-9)


def test_cds_doubles_white_noise():
    frequency = log_grid(1.0, 1e8)
    psd = np.full(frequency.size, 1e-14)
    assert integrate_cds(frequency, psd, TINT) / integrate_psd(frequency, psd) == pytest.approx(2.0, rel=2e-3)


def test_cds_weight_over_a_quarter_period():
    # the integral of 4 sin^2(pi f T) from 0 to 1/(4 T) is (1/2 - 1/pi) / T
    frequency = log_grid(1e-4, 0.25 / TINT, 200)
    psd = np.ones(frequency.size)
    assert integrate_cds(frequency, psd, TINT) == pytest.approx((0.5 - 1 / math.pi) / TINT, rel=1e-3)


def test_cds_rejects_slow_noise():
    # far below 1/T the weighting is (2 pi f T)^2
    frequency = log_grid(1.0, 10.0)
    psd = np.full(frequency.size, 1e-10)
    expected = 1e-10 * (2 * math.pi * TINT) ** 2 * (10.0**3 - 1.0) / 3
    assert integrate_cds(frequency, psd, TINT) == pytest.approx(expected, rel=1e-3)


# shares

@pytest.mark.parametrize("terms", [{"a2": 3e-6, "a3": 4e-6}, {"a3": 4e-6, "a2": 3e-6}])
def test_shares_in_either_order(terms):
    total, shares = combine(terms)
    assert total == pytest.approx(5e-6)
    assert [name for name, _ in shares] == ["a3", "a2"]
    assert dict(shares) == pytest.approx({"a3": 64.0, "a2": 36.0})
    assert sum(share for _, share in shares) == pytest.approx(100.0)


@pytest.mark.parametrize("terms", [{}, {"a1": float("nan")}, {"a1": 0.0}, {"a1": -1e-6}])
def test_combine_rejects_bad_terms(terms):
    with pytest.raises(BudgetError):
        combine(terms)


# bad spectra

@pytest.mark.parametrize("frequency, psd", [
    ([], []),
    ([1e3], [1e-14]),
    ([1e3, 1e4], [1e-14, float("nan")]),
    ([1e3, 1e4], [1e-14, -1e-14]),
    ([1e4, 1e3], [1e-14, 1e-14]),
    ([1e3, 1e4, 1e5], [1e-14, 1e-14]),
])
def test_bad_spectrum_fails(frequency, psd):
    with pytest.raises(BudgetError):
        integrate_psd(frequency, psd)
    with pytest.raises(BudgetError):
        integrate_cds(frequency, psd, TINT)


# direct estimate

def test_case_splits_into_sources():
    instances = {"xa2": ("a2", "band"), "xs1": ("ktc_c1", "band")}
    spectra = deck_spectra("case", decks.read_columns(CASE), instances)
    frequency = decks.read_columns(CASE)["frequency"]
    a2 = integrate_psd(frequency, spectra[("a2", "band")])
    switch = integrate_psd(frequency, spectra[("ktc_c1", "band")])
    assert a2 / switch == pytest.approx(5 / 4)

    with pytest.raises(BudgetError):
        deck_spectra("case", decks.read_columns(CASE), {"xa2": ("a2", "band")})


def test_direct_total_at_two_integration_times():
    # white noise: the cds weighting averages to 2 whatever the integration time
    frequency = np.logspace(0, 8, 161)
    white = np.full(frequency.size, 1e-16)
    direct = DirectSpectra(frequency=frequency, spectra={("a1", "cds"): white, ("a2", "band"): white},
                           sr_unsettled=4e-12, tau_integrator=1.2e-6)
    for tint in (200e-9, 100e-6):
        total, terms, shares = direct_total(direct, tint)
        assert terms["a1"] ** 2 / terms["a2"] ** 2 == pytest.approx(2.0, rel=0.01)
        assert terms["sr_unsettled"] == pytest.approx(2e-6, rel=1e-12, abs=0)
        assert total**2 == pytest.approx(sum(value**2 for value in terms.values()), rel=1e-12, abs=0)
        assert shares[0][0] == "a1"


def write_loop(path, unity):
    # a follower loop T = unity / (j f), written as v(vref) = 1 and v(det) = T / (1 + T)
    frequency = np.logspace(0, 9, 181)
    loop = unity / (1j * frequency)
    det = loop / (1 + loop)
    with open(path, "w") as handle:
        handle.write("frequency v(vref) v(vref) v(det) v(det)\n")
        for f, value in zip(frequency, det):
            handle.write(f"{f:.10e} 1 0 {value.real:.10e} {value.imag:.10e}\n")


def test_integrating_tau_of_one_pole(tmp_path):
    write_loop(tmp_path / "loop.txt", 1e5)
    assert decks.integrating_tau(tmp_path / "loop.txt") == pytest.approx(1 / (2 * math.pi * 1e5), rel=0.01)
    write_loop(tmp_path / "loop.txt", 2e5)
    assert decks.integrating_tau(tmp_path / "loop.txt") == pytest.approx(1 / (2 * math.pi * 2e5), rel=0.01)


def test_integrating_tau_without_loop_fails(tmp_path):
    with pytest.raises(BudgetError):
        decks.integrating_tau(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text("frequency v(vref) v(vref)\n1 1 0\n2 1 0\n3 1 0\n")
    with pytest.raises(BudgetError):
        decks.integrating_tau(tmp_path / "loop.txt")


def test_series_resistor_is_its_own_source():
    columns = decks.read_columns(CASE)
    resistor = np.full(columns["frequency"].size, 2e-8)
    columns["onoise_r.xr1a.rbody"] = resistor
    columns["onoise_spectrum"] = np.sqrt(columns["onoise_spectrum"] ** 2 + resistor**2)
    instances = {"xa2": ("a2", "band"), "xs1": ("ktc_c1", "band"), "xr1a": ("r1", "band")}
    spectra = deck_spectra("case", columns, instances)
    assert spectra[("r1", "band")] == pytest.approx(resistor**2, rel=1e-12)
    assert spectra[("a2", "band")][0] == pytest.approx(3e-8**2 + 4e-8**2, rel=1e-9)


def test_series_resistor_without_noise_fails():
    instances = {"xa2": ("a2", "band"), "xs1": ("ktc_c1", "band"), "xr1a": ("r1", "band")}
    with pytest.raises(BudgetError, match="xr1a"):
        deck_spectra("case", decks.read_columns(CASE), instances)
