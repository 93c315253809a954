import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings  # noqa: E402
import mismatch  # noqa: E402


def test_crossing_figures_by_condition():
    text = ("stability ss_cap_high temp=-40: pm_a=72.5, ugf_a=-1.5e3\n"
            "stability ss_cap_high temp=85: pm_a=61, ugf_a=2e5\n"
            "settle ss_cap_high: settle_us=4.59\n")
    results, errors = crossings.parse("stability", text)
    assert errors == []
    assert results == {"temp=-40": {"pm_a": 72.5, "ugf_a": -1500.0}, "temp=85": {"pm_a": 61.0, "ugf_a": 2e5}}


def test_crossing_failure_is_kept():
    results, errors = crossings.parse("settle", "settle ff_low_vdd: ngspice: Error: timestep too small\n")
    assert results == {}
    assert errors and "timestep too small" in errors[0]


@pytest.mark.parametrize("value, low, high, expected", [
    (4.9, None, 5, "met"), (5.1, None, 5, "miss"), (0.39, 0.4, 0.6, "miss"), (0.61, 0.4, 0.6, "miss"),
    (0.5, 0.4, 0.6, "met"), (54.9, 55, None, "miss")])
def test_crossing_verdict(value, low, high, expected):
    assert crossings.verdict(value, low, high) == expected


def write_samples(folder, values, name="settle_us"):
    for index, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"other = 1\n{name} = {value}\n")


def test_mismatch_mean_and_sigma(tmp_path):
    values = [4.0, 4.2] * 15
    write_samples(tmp_path, values)
    found = mismatch.sample_figures(tmp_path, ("settle_us",))["settle_us"]
    assert sorted(found) == sorted(values)
    mean, sigma, least, largest = mismatch.statistics(found)
    assert mean == pytest.approx(4.1)
    assert sigma == pytest.approx(0.1 * (30 / 29) ** 0.5)
    assert (least, largest) == (4.0, 4.2)


def test_mismatch_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0] * 29)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_figures(tmp_path, ("settle_us",))


def test_mismatch_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, ["nan"] + [1.0] * 29)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_figures(tmp_path, ("settle_us",))
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_figures(tmp_path, ("dark_offset_mv",))


def test_crossing_figures_from_post_logs(tmp_path):
    for name, value in (("ss_cold_temp_-40", 61.5), ("ss_cold_temp_85", 58.25), ("ss_cold_extra", 1.0)):
        run = tmp_path / "spec" / "stability" / name
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"pm_output_buffer_deg = {value}\nugf_a3_low_khz = 700\n")
    (tmp_path / "spec" / "stability" / "ff_hot").mkdir()
    results = crossings.logged_figures(tmp_path, "stability", "ss_cold")
    assert results["temp=-40"]["pm_output_buffer_deg"] == 61.5
    assert results["temp=85"]["pm_output_buffer_deg"] == 58.25
    assert "ff_hot" not in " ".join(results)
