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
    found = mismatch.sample_figures(tmp_path, ("settle_us",), samples=30)["settle_us"]
    assert sorted(found) == sorted(values)
    mean, sigma, least, largest = mismatch.statistics(found)
    assert mean == pytest.approx(4.1)
    assert sigma == pytest.approx(0.1 * (30 / 29) ** 0.5)
    assert (least, largest) == (4.0, 4.2)


def test_mismatch_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0] * 29)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_figures(tmp_path, ("settle_us",), samples=30)


def test_mismatch_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, ["nan"] + [1.0] * 29)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_figures(tmp_path, ("settle_us",), samples=30)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_figures(tmp_path, ("dark_offset_mv",), samples=30)


def test_mismatch_reads_its_own_corner(tmp_path):
    write_samples(tmp_path, [1.0, 3.0])
    for index, value in enumerate([10.0, 30.0], start=1):
        run = tmp_path / f"ss_cold_sample_{index}"
        run.mkdir()
        (run / "post.log").write_text(f"settle_us = {value}\n")
    assert mismatch.sample_figures(tmp_path, ("settle_us",), "ss_cold", 2)["settle_us"] == [10.0, 30.0]
    assert mismatch.sample_figures(tmp_path, ("settle_us",), "tt", 2)["settle_us"] == [1.0, 3.0]


@pytest.mark.parametrize("mean, sigmas, expected", [(10.0, 3, 16.0), (-10.0, 3, -16.0), (200.0, -4, 192.0),
                                                    (-5.0, -4, -13.0)])
def test_mismatch_bound_moves_away_from_zero_for_a_pedestal(mean, sigmas, expected):
    assert mismatch.bound(mean, 2.0, sigmas) == pytest.approx(expected)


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


import characteristics  # noqa: E402


def write_values(path, records):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},uV,configured" for row, where, value in records]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("first, second", [(216.0, 291.0), (291.0, 216.0)])
def test_characteristics_picks_least_and_greatest(tmp_path, first, second):
    write_values(tmp_path / "values.csv", [("dark_noise", "tt", 243.0), ("dark_noise", "ss_cold", first),
                                           ("dark_noise", "ff_hot", second)])
    limits = {"spec": [{"name": "dark_noise", "max": 300, "unit": "uV"}]}
    (row,) = characteristics.rows(limits, characteristics.read_values(tmp_path / "values.csv"))
    assert (row["min"], row["typical"], row["max"]) == (216.0, 243.0, 291.0)
    assert row["status"] == "met"


def test_characteristics_missed_and_stretch(tmp_path):
    write_values(tmp_path / "values.csv", [("dark_noise", "tt", 243.0), ("dark_noise", "ff_hot", 301.0)])
    limits = {"spec": [{"name": "dark_noise", "max": 300}, {"name": "dark_noise_stretch", "max": 200, "stretch": True}]}
    values = characteristics.read_values(tmp_path / "values.csv")
    values["dark_noise_stretch"] = values["dark_noise"]
    first, second = characteristics.rows(limits, values)
    assert first["status"] == "missed"
    assert second["status"] == "missed (stretch)"


def test_characteristics_refuses_garbled_values(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value\ndark_noise,tt,abc\n")
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(tmp_path / "values.csv")
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(tmp_path / "missing.csv")


def test_characteristics_typical_of_a_statistic_is_its_mean(tmp_path):
    write_values(tmp_path / "values.csv", [("dark_pedestal", '"tt, 3sigma of 30 samples"', -1.0),
                                           ("dark_pedestal", '"tt, 3sigma of 30 samples"', 21.0)])
    limits = {"spec": [{"name": "dark_pedestal", "min": -25, "max": 25}]}
    (row,) = characteristics.rows(limits, characteristics.read_values(tmp_path / "values.csv"))
    assert (row["min"], row["typical"], row["max"]) == (-1.0, 10.0, 21.0)


import noise_shares  # noqa: E402


def write_noise_log(folder, corner, total, sources):
    path = folder / corner
    path.mkdir(parents=True)
    lines = ["dark noise: a .noise estimate through the transfer matrix", f"dark_uv_rms = {total}"]
    for name, (value, share) in sources.items():
        lines += [f"{name}_uv = {value}", f"share_{name}_pct = {share}"]
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_noise_shares_by_name(tmp_path):
    write_noise_log(tmp_path, "tt", 200.0, {"a1": (160.0, 64.0), "a3": (120.0, 36.0)})
    total, sources = noise_shares.read_log(tmp_path / "tt" / "command.log")
    assert total == 200.0
    assert sources == {"a1": (160.0, 64.0), "a3": (120.0, 36.0)}


def test_noise_shares_orders_by_typical_share(tmp_path):
    results = {"tt": (200.0, {"a3": (120.0, 36.0), "a1": (160.0, 64.0)}),
               "ff_hot": (250.0, {"a1": (150.0, 36.0), "a3": (200.0, 64.0)})}
    text = noise_shares.render(results, "test run")
    assert text.index("``a1``") < text.index("``a3``")
    assert "200.0 (64.0 %)" in text


def test_noise_shares_refuse_missing_and_garbled_logs(tmp_path):
    with pytest.raises(noise_shares.SharesError):
        noise_shares.read_log(tmp_path / "tt" / "command.log")
    write_noise_log(tmp_path, "tt", "nan-ish", {"a1": (1.0, 100.0)})
    with pytest.raises(noise_shares.SharesError):
        noise_shares.read_log(tmp_path / "tt" / "command.log")
