import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise  # noqa: E402
from readout.noise_estimate import (  # noqa: E402
    NoiseError,
    combine,
    integrate_cds,
    integrate_psd,
    sampled_ktc,
)

CASE = os.path.join(ROOT, "tests", "cases", "noise_spectrum.txt")
TINT = 100e-6


def log_grid(low, high, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


# known answers

def test_ktc_of_one_picofarad_at_300_kelvin():
    assert math.sqrt(sampled_ktc(1e-12, 300.0)) == pytest.approx(64.36e-6, rel=1e-3)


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
    with pytest.raises(NoiseError):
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
    with pytest.raises(NoiseError):
        integrate_psd(frequency, psd)
    with pytest.raises(NoiseError):
        integrate_cds(frequency, psd, TINT)


# parser

def test_parser_reads_saved_case():
    frequency, total, devices = noise.read_spectra(CASE, points=3)
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert total.tolist() == pytest.approx([3e-8, 3e-8, 1.5e-8])
    assert sorted(devices) == [
        "m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "m.xs1.xmn.msky130_fd_pr__nfet_01v8_lvt",
        "r.xa2.xrz.rbody",
    ]
    assert devices["r.xa2.xrz.rbody"].tolist() == pytest.approx([1e-8, 1e-8, 5e-9])


def test_case_splits_into_sources(monkeypatch):
    deck = {"instances": {"xa2": ("a2", "band"), "xs1": ("ktc_c1", "band")}}
    monkeypatch.setitem(noise.DECKS, "case", deck)
    variances = noise.deck_terms("case", *noise.read_spectra(CASE))
    assert variances["a2"] / variances["ktc_c1"] == pytest.approx(5 / 4)

    deck["instances"] = {"xa2": ("a2", "band")}
    with pytest.raises(NoiseError):
        noise.deck_terms("case", *noise.read_spectra(CASE))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_spectra(tmp_path / "spectrum_sampler.txt")


def test_wrong_point_count_fails():
    with pytest.raises(NoiseError):
        noise.read_spectra(CASE, points=161)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1],
    lambda lines: [lines[0]] + [line.replace("3.00000000e-08", "nan") for line in lines[1:]],
    lambda lines: [lines[0]] + [line.replace("3.00000000e-08", "3.0e-08x") for line in lines[1:]],
    lambda lines: [lines[0]] + [line.rsplit(None, 1)[0] for line in lines[1:]],
    lambda lines: [lines[0].replace("onoise_spectrum", "total")] + lines[1:],
    lambda lines: [" ".join(lines[0].split()[:3] + ["onoise_spectrum"])]
    + [" ".join(line.split()[:3] + [line.split()[-1]]) for line in lines[1:]],
])
def test_garbled_spectrum_fails(tmp_path, edit):
    with open(CASE) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "spectrum.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(NoiseError):
        noise.read_spectra(path)


def test_silent_resistor_fails(monkeypatch):
    deck = {"instances": {"xa2": ("a2", "band"), "xs1": ("ktc_c1", "band")}}
    monkeypatch.setitem(noise.DECKS, "case", deck)
    frequency, total, devices = noise.read_spectra(CASE)
    devices["r.xa2.xrz.rbody"] = np.zeros_like(frequency)
    # the resistor's share moves to the transistor, so the attribution still adds up
    transistor = "m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt"
    devices[transistor] = np.sqrt(devices[transistor] ** 2 + (total / 3) ** 2)
    with pytest.raises(NoiseError, match="thermal"):
        noise.deck_terms("case", frequency, total, devices)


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
    assert noise.integrating_tau(tmp_path / "loop.txt") == pytest.approx(1 / (2 * math.pi * 1e5), rel=0.01)
    write_loop(tmp_path / "loop.txt", 2e5)
    assert noise.integrating_tau(tmp_path / "loop.txt") == pytest.approx(1 / (2 * math.pi * 2e5), rel=0.01)


def test_integrating_tau_without_loop_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.integrating_tau(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text("frequency v(vref) v(vref)\n1 1 0\n2 1 0\n3 1 0\n")
    with pytest.raises(NoiseError):
        noise.integrating_tau(tmp_path / "loop.txt")
