import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import post  # noqa: E402
import post_pixel  # noqa: E402
from test_post import pulse_train, write_wrdata  # noqa: E402
from readout.measure import MeasurementError, excursion, level_change, rejection_db  # noqa: E402

VDD = 1.8
FRAME = 124e-6


def steps_at(time, level, changes):
    """level plus each (time, change) from that time on, with 100 ns edges."""
    values = np.full_like(time, level)
    for at, change in changes:
        values += change * np.clip((time - at) / 100e-9, 0, 1)
    return values


# supply

def supply_case(folder, reads, frames=9, vss=None, vdd=None, vref=None, detcom=None, drop=None, end=None):
    """Dark frames read as reads, with the deck's steps unless a source's steps are given."""
    time = np.arange(0, (end or frames * FRAME + 5e-6) + 1e-12, 0.25e-6)
    phi_4 = pulse_train(time, [k * FRAME for k in range(frames + 1)], 21e-6)
    phi_2 = pulse_train(time, [k * FRAME + 105.5e-6 for k in range(frames)], 15.5e-6)
    phi_3 = VDD - pulse_train(time, [k * FRAME + 105e-6 for k in range(frames)], 17e-6)
    out = np.full_like(time, 0.556)
    for index, value in enumerate(reads):
        out[time >= index * FRAME + 122e-6 + 1e-6] = value
    vss = [(FRAME + 60e-6, 0.02), (3 * FRAME + 9e-6, -0.02)] if vss is None else vss
    vdd = [(3 * FRAME + 60e-6, 0.05), (5 * FRAME + 9e-6, -0.05)] if vdd is None else vdd
    vref = [(5 * FRAME + 60e-6, 0.02), (7 * FRAME + 9e-6, -0.02)] if vref is None else vref
    detcom = vref + [(7 * FRAME + 60e-6, 0.02)] if detcom is None else detcom
    vectors = {
        "v(out)": out, "v(vdd)": steps_at(time, VDD, vdd), "v(vss)": steps_at(time, 0.0, vss),
        "v(vref)": steps_at(time, 1.15, vref), "v(detcom)": steps_at(time, 1.15, detcom),
        "v(phi_2)": phi_2, "v(phi_3)": phi_3, "v(phi_4)": phi_4,
    }
    vectors.pop(drop, None)
    write_wrdata(os.path.join(folder, "supply.dat"), time, vectors)


# the frame before each stepped frame reads differently, so a wrong reference shows
SUPPLY_READS = [0.556, 0.5573, 0.5571, 0.5555, 0.556, 0.5577, 0.558, 0.5681, 0.5581]


def test_supply_figures(tmp_path):
    supply_case(tmp_path, SUPPLY_READS)
    figures = post_pixel.supply(tmp_path)
    assert figures["vss_rejection_db"] == pytest.approx(40.0)
    assert figures["vdd_rejection_db"] == pytest.approx(40.0)
    assert figures["vref_rejection_db"] == pytest.approx(20 * np.log10(0.02 / 0.0003), abs=1e-6)
    assert figures["detcom_transfer"] == pytest.approx(0.5)
    assert figures["vdd_output_change_mv"] == pytest.approx(-0.5)
    assert figures["vref_output_change_mv"] == pytest.approx(-0.3)


def test_supply_signs(tmp_path):
    reads = list(SUPPLY_READS)
    reads[7] = 0.5481
    supply_case(tmp_path, reads, vss=[(FRAME + 60e-6, -0.02), (3 * FRAME + 9e-6, 0.02)])
    figures = post_pixel.supply(tmp_path)
    assert figures["detcom_transfer"] == pytest.approx(-0.5)
    assert figures["vss_rejection_db"] == pytest.approx(40.0)


def test_supply_without_data_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post_pixel.supply(tmp_path)


def test_supply_with_garbled_data_fails(tmp_path):
    supply_case(tmp_path, SUPPLY_READS)
    path = tmp_path / "supply.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        post_pixel.supply(tmp_path)


def test_supply_without_detcom_fails(tmp_path):
    supply_case(tmp_path, SUPPLY_READS, drop="v(detcom)")
    with pytest.raises(MeasurementError, match="detcom"):
        post_pixel.supply(tmp_path)


def test_supply_without_vdd_step_fails(tmp_path):
    supply_case(tmp_path, SUPPLY_READS, vdd=[])
    with pytest.raises(MeasurementError, match="vdd"):
        post_pixel.supply(tmp_path)


def test_supply_with_step_undone_before_reference_fails(tmp_path):
    supply_case(tmp_path, SUPPLY_READS, vss=[(FRAME + 60e-6, 0.02), (2 * FRAME + 60e-6, -0.02)])
    with pytest.raises(MeasurementError):
        post_pixel.supply(tmp_path)


def test_supply_with_detcom_off_vref_fails(tmp_path):
    vref = [(5 * FRAME + 60e-6, 0.02), (7 * FRAME + 9e-6, -0.02)]
    supply_case(tmp_path, SUPPLY_READS, vref=vref, detcom=[(7 * FRAME + 60e-6, 0.02)])
    with pytest.raises(MeasurementError):
        post_pixel.supply(tmp_path)


def test_supply_without_last_reference_fails(tmp_path):
    supply_case(tmp_path, SUPPLY_READS, end=9 * FRAME - 10e-6)
    with pytest.raises(MeasurementError, match="reference"):
        post_pixel.supply(tmp_path)


def test_supply_with_unmoved_output_fails(tmp_path):
    reads = list(SUPPLY_READS)
    reads[1] = reads[2]
    supply_case(tmp_path, reads)
    with pytest.raises(MeasurementError):
        post_pixel.supply(tmp_path)


# wake

def wake_case(folder, col_start=1.15, select_at=128e-6, end=144e-6, phi_3_rises=True, drop=None):
    time = np.arange(0, end + 1e-12, 10e-9)
    phi_2 = pulse_train(time, [105.5e-6], 15.5e-6)
    phi_3 = VDD - pulse_train(time, [105e-6], 17e-6 if phi_3_rises else 1.0)
    sel = pulse_train(time, [select_at] if select_at else [], 1.0)
    awake = np.clip(time - select_at - 2.5e-9, 0, None) if select_at else np.zeros_like(time)

    # col falls with a 0.5 us time constant, within 1 mV after 0.5 us ln(594)
    col = np.where(awake > 0, 0.556 + (col_start - 0.556) * np.exp(-awake / 0.5e-6), col_start)
    v2 = np.where(awake > 0, 0.5555, 0.6545)
    vb = 0.526 - 0.003 * np.exp(-((time - 129e-6) / 0.2e-6) ** 2)
    vbs = (0.733 + 0.021 * (awake > 0) * np.exp(-awake / 4e-6) - 0.002 * np.exp(-((time - 131e-6) / 0.2e-6) ** 2)
           - 0.02 * np.exp(-((time - 121.4e-6) / 0.1e-6) ** 2))
    vb_bus = (0.53 - 0.005 * np.exp(-((time - 130e-6) / 0.2e-6) ** 2)
              - 0.025 * np.exp(-((time - 121.3e-6) / 0.1e-6) ** 2))
    vectors = {"v(col)": col, "v(sel)": sel, "v(vdd)": np.full_like(time, VDD), "v(phi_2)": phi_2,
               "v(phi_3)": phi_3, "v(vb)": vb, "v(vbs)": vbs, "v(vb_bus)": vb_bus, "v(xpixel.v2)": v2,
               "v(out_reference)": np.full_like(time, 0.5568),
               "v(xreference.xpixel.v2)": np.where(time > 122e-6, 0.5550, 0.6545)}
    vectors.pop(drop, None)
    write_wrdata(os.path.join(folder, "wake.dat"), time, vectors)


def test_wake_figures(tmp_path):
    wake_case(tmp_path)
    figures = post_pixel.wake(tmp_path)
    assert figures["wake_us"] == pytest.approx(0.5 * np.log(594), abs=0.02)
    assert figures["col_step_v"] == pytest.approx(-0.594, abs=1e-4)
    assert figures["vb_dip_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vbs_dip_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["vbs_rise_mv"] == pytest.approx(21.0, abs=0.1)
    assert figures["vb_bus_dip_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["vbs_sleep_dip_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["vb_bus_sleep_dip_mv"] == pytest.approx(25.0, abs=0.01)
    assert figures["v2_wake_mv"] == pytest.approx(-99.0)
    assert figures["v2_sleep_error_mv"] == pytest.approx(0.5)
    assert figures["col_error_mv"] == pytest.approx(-0.8, abs=0.01)


def test_wake_without_the_reference_pixel_fails(tmp_path):
    wake_case(tmp_path, drop="v(out_reference)")
    with pytest.raises(MeasurementError, match="out_reference"):
        post_pixel.wake(tmp_path)


def test_wake_from_below(tmp_path):
    wake_case(tmp_path, col_start=0.0)
    figures = post_pixel.wake(tmp_path)
    assert figures["col_step_v"] == pytest.approx(0.556, abs=1e-4)
    assert figures["wake_us"] == pytest.approx(0.5 * np.log(556), abs=0.02)


def test_wake_without_data_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post_pixel.wake(tmp_path)


def test_wake_without_vb_bus_fails(tmp_path):
    wake_case(tmp_path, drop="v(vb_bus)")
    with pytest.raises(MeasurementError, match="vb_bus"):
        post_pixel.wake(tmp_path)


def test_wake_without_select_fails(tmp_path):
    wake_case(tmp_path, select_at=None)
    with pytest.raises(MeasurementError, match="sel"):
        post_pixel.wake(tmp_path)


def test_wake_without_transfer_fails(tmp_path):
    wake_case(tmp_path, phi_3_rises=False)
    with pytest.raises(MeasurementError, match="phi_3"):
        post_pixel.wake(tmp_path)


def test_wake_with_short_run_fails(tmp_path):
    wake_case(tmp_path, end=140e-6)
    with pytest.raises(MeasurementError, match="run ends"):
        post_pixel.wake(tmp_path)


def test_wake_with_column_at_its_value_fails(tmp_path):
    wake_case(tmp_path, col_start=0.56)
    with pytest.raises(MeasurementError, match="col"):
        post_pixel.wake(tmp_path)


# helpers

def test_rejection_known_answer():
    assert rejection_db(0.02, 0.0002) == pytest.approx(40.0)
    assert rejection_db(-0.05, 0.0005) == pytest.approx(40.0)
    assert rejection_db(0.02, 0.01) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("step, change", [(0.0, 1e-3), (0.02, 0.0), (float("nan"), 1e-3)])
def test_rejection_without_bound_fails(step, change):
    with pytest.raises(MeasurementError):
        rejection_db(step, change)


def test_level_change_sign():
    time = np.linspace(0, 1, 11)
    values = 0.5 * time
    assert level_change(time, values, 0.2, 0.6) == pytest.approx(0.2)
    assert level_change(time, values, 0.6, 0.2) == pytest.approx(-0.2)


@pytest.mark.parametrize("first, second", [(0.004, 0.001), (0.001, 0.004)])
def test_excursion_takes_the_larger_dip_in_either_order(first, second):
    time = np.linspace(0, 10, 1001)
    values = 1.0 - first * np.exp(-((time - 3) / 0.3) ** 2) - second * np.exp(-((time - 7) / 0.3) ** 2)
    values += 0.002 * np.exp(-((time - 5) / 0.3) ** 2)
    dip, rise = excursion(time, values, 1.0, 9.0)
    assert dip == pytest.approx(max(first, second), rel=1e-3)
    assert rise == pytest.approx(0.002, rel=1e-3)


def test_excursion_outside_run_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasurementError):
        excursion(time, np.zeros_like(time), 5.0, 11.0)


@pytest.mark.parametrize("bench", ["supply", "wake"])
def test_failed_bench_prints_no_figure(tmp_path, capsys, bench):
    assert post.main(["post_pixel.py", bench, str(tmp_path)], post_pixel.BENCHES, "post_pixel.py") == 1
    assert capsys.readouterr().out == ""


def test_bench_prints_its_figures(tmp_path, capsys):
    wake_case(tmp_path)
    assert post.main(["post_pixel.py", "wake", str(tmp_path)], post_pixel.BENCHES, "post_pixel.py") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["v2_wake_mv"]) == pytest.approx(-99.0)
