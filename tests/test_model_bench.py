import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from budget.decks import prepare_deck
from readout.measure import MeasurementError
from readout.model_fit import (
    Follower,
    current_steps,
    edges,
    first_after,
    fitted_slope,
    follower,
    last_before,
    node_capacitance,
    printed_figure,
    printed_values,
    share,
    transfer_cint,
    window_lead,
    worst_error,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# benches/model.py shares its name with the model folder, so it is loaded by path
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SPAN = (0.55, 1.15)


def test_follower_line_and_offset():
    inputs = np.linspace(0.5, 1.2, 15)
    line = follower(inputs, 0.999 * inputs + 0.002, SPAN, 1.15)
    assert line.gain == pytest.approx(0.999, abs=1e-12)
    assert line.offset == pytest.approx(0.002 - 0.001 * 1.15, abs=1e-12)
    assert line(1.15) == pytest.approx(1.15 + line.offset, abs=1e-12)

    # input and output swapped give the reciprocal gain
    swapped = follower(0.999 * inputs + 0.002, inputs, SPAN, 1.15)
    assert abs(swapped.gain - 0.999) > 1e-3


def test_follower_needs_the_whole_span():
    inputs = np.linspace(0.7, 1.2, 11)
    with pytest.raises(MeasurementError):
        follower(inputs, inputs, SPAN, 1.15)
    with pytest.raises(MeasurementError):
        follower(np.linspace(0.5, 1.2, 15), np.ones(14), SPAN, 1.15)


def test_capacitance_from_admittance():
    frequency = np.array([1e3, 2e3, 3e3])
    voltage = 1 / (1e-10 + 2j * math.pi * frequency * 1.6e-12)
    assert node_capacitance(frequency, voltage) == pytest.approx(1.6e-12, rel=1e-9)

    with pytest.raises(MeasurementError):
        node_capacitance(frequency, 1 / (1e-10 - 2j * math.pi * frequency * 1.6e-12))
    with pytest.raises(MeasurementError):
        node_capacitance(frequency, 1 / (2j * math.pi * frequency * np.array([1.0, 1.6, 1.6]) * 1e-12))
    with pytest.raises(MeasurementError):
        node_capacitance(frequency[:0], voltage[:0])


def step_pair(edge, near_step, far_step):
    time = np.linspace(0, 10e-6, 1001)
    near = 1.15 + near_step * (time >= edge)
    far = 1.15 + far_step * (time >= edge)
    return time, near, far


def test_share_of_the_transfer_step():
    time, near, far = step_pair(3e-6, -0.6, -0.6 * 0.9865)
    assert share(time, near, far, 3e-6) == pytest.approx(0.9865, abs=1e-9)
    assert share(time, far, near, 3e-6) == pytest.approx(1 / 0.9865, abs=1e-9)

    # an edge read a microsecond early sees no step on v1
    with pytest.raises(MeasurementError):
        share(time, near, far, 2e-6, after=0.5e-6)


def ramp_frame(lead, slope=5e-3 / 1e-6):
    time = np.arange(0, 30e-6, 20e-9)
    vin = 1.15 - slope * time
    a2 = Follower(0.99996, 0.47e-3, 1.15)
    a4 = Follower(0.99990, -0.35e-3, 1.15)
    vh = np.full_like(time, 1.1)
    v1 = a2(1.15 - slope * (time - lead))
    v2 = a4(vh)
    return time, vin, vh, v1, v2, a2, a4


def test_window_lead_of_a_lagging_buffer():
    time, vin, vh, v1, v2, a2, a4 = ramp_frame(0.78e-6)
    assert window_lead(time, vin, vh, v1, v2, a2, a4, 20e-6, 29e-6) == pytest.approx(0.78e-6, rel=1e-6)

    # a buffer ahead of vin reads as a negative lead
    time, vin, vh, v1, v2, a2, a4 = ramp_frame(-0.78e-6)
    assert window_lead(time, vin, vh, v1, v2, a2, a4, 20e-6, 29e-6) == pytest.approx(-0.78e-6, rel=1e-6)


def test_window_lead_needs_a_falling_ramp():
    time, vin, vh, v1, v2, a2, a4 = ramp_frame(0.78e-6, slope=-5e3)
    with pytest.raises(MeasurementError):
        window_lead(time, vin, vh, v1, v2, a2, a4, 20e-6, 29e-6)


def test_cint_from_a_bright_frame():
    a2 = Follower(0.99996, 0.0, 1.15)
    a4 = Follower(0.99990, 0.0, 1.15)
    a3 = Follower(1.00028, 0.0, 0.55)
    ratio, lead, cint, amps = 0.9865, 0.78e-6, 0.98e-12, 5e-9
    step = amps / cint * a3.gain * (ratio * a2.gain * (20e-6 - lead) - (a4.gain - ratio * a2.gain) * 8e-6)
    found = transfer_cint(amps, 0.0124, 0.0124 + step, 20e-6, 8e-6, lead, a2, a4, a3, ratio)
    assert found == pytest.approx(cint, rel=1e-9)

    with pytest.raises(MeasurementError):
        transfer_cint(amps, 0.0124 + step, 0.0124, 20e-6, 8e-6, lead, a2, a4, a3, ratio)


@pytest.mark.parametrize("model, transistors, index, error", [
    ([0.560, 0.811, 1.061], [0.561, 0.812, 1.0615], 0, 0.001),
    ([0.561, 0.812, 1.0615], [0.560, 0.811, 1.061], 0, 0.001),
    ([0.560, 0.811, 1.061], [0.5605, 0.8115, 1.063], 2, 0.002),
    ([0.5605, 0.8115, 1.063], [0.560, 0.811, 1.061], 2, 0.002),
    ([0.560, 0.814, 1.061], [0.560, 0.811, 1.061], 1, 0.003),
])
def test_worst_error_in_both_orders(model, transistors, index, error):
    found_index, found_error = worst_error(model, transistors)
    assert found_index == index
    assert found_error == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("model, transistors", [
    ([], []),
    ([0.56, 0.81], [0.56, 0.81, 1.06]),
    ([0.56, float("nan"), 1.06], [0.56, 0.81, 1.06]),
])
def test_worst_error_of_missing_points_fails(model, transistors):
    with pytest.raises(MeasurementError):
        worst_error(model, transistors)


def test_noise_figure_from_the_noise_bench():
    assert printed_figure((CASES / "model_noise_log.txt").read_text(), "dark_uv_rms") == 242.90


@pytest.mark.parametrize("text", [
    (CASES / "model_noise_garbled.txt").read_text(),
    "noise_fmin_hz = 1\na1_uv = 158.06\n",
    "dark_uv_rms = 242.90\ndark_uv_rms = 250.00\n",
    "dark_uv_rms = inf\n",
])
def test_missing_or_garbled_noise_figure_fails(text):
    with pytest.raises(MeasurementError):
        printed_figure(text, "dark_uv_rms")


def test_model_outputs_in_order():
    values = printed_values((CASES / "model_player_log.txt").read_text(), "out")
    assert values == [0.5618918646, 0.8118509370, 1.061354911]


def test_slope_and_edges():
    time = np.linspace(0, 10e-6, 1001)
    assert fitted_slope(time, 1.15 - 5e3 * time, 1e-6, 9e-6) == pytest.approx(-5e3, rel=1e-9)
    with pytest.raises(MeasurementError):
        fitted_slope(time, time, 20e-6, 30e-6)

    phase = 1.8 * ((time > 2e-6) & (time < 7e-6))
    rises, falls = edges(time, phase, 1.8, True), edges(time, phase, 1.8, False)
    assert rises == pytest.approx([2.005e-6], abs=1e-12)
    assert falls == pytest.approx([6.995e-6], abs=1e-12)
    assert first_after(falls, 3e-6, "fall") == pytest.approx(6.995e-6)
    assert last_before(rises, 6e-6, "rise") == pytest.approx(2.005e-6)
    with pytest.raises(MeasurementError):
        first_after(falls, 8e-6, "fall")
    with pytest.raises(MeasurementError):
        last_before(rises, 1e-6, "rise")


def test_current_steps_at_the_middle_of_each_ramp():
    time = np.array([0, 100e-6, 120e-6, 120.01e-6, 200e-6, 240e-6, 240.01e-6])
    current = np.array([0, 0, 0, 2.5e-9, 2.5e-9, 2.5e-9, 5e-9])
    steps = current_steps(time, current)
    assert [instant for instant, _ in steps] == pytest.approx([120.005e-6, 240.005e-6], abs=1e-15)
    assert [value for _, value in steps] == [2.5e-9, 5e-9]


def test_deck_gets_models_netlist_and_absolute_includes(tmp_path):
    path = prepare_deck(bench.DECKS / "transfer.sp", tmp_path, Path("/corner/header.spice"), Path("/corner/cells.spice"))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("model transfer")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    includes = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert includes == [str(ROOT / "cells" / "readout_cell.spice"), str(ROOT / "benches" / "fixture.spice"),
                        str(ROOT / "benches" / "phases.spice")]


def frame_events(start, amps):
    """Phase edges of one frame at Tint 100 us, as benches/phases.spice places them."""
    times = {"phi_r": [(13, 0), (124, 1)], "phi_4": [(21, 0), (124, 1)], "phi_3": [(105, 0), (122, 1)],
             "phi_2": [(105.5, 1), (121, 0)], "phi_1": [(106, 1), (121.5, 0)]}
    events = [(start, "det", amps)]
    for phase, changes in times.items():
        events += [(start + at * 1e-6, phase, state) for at, state in changes]
    events.append((start + 127e-6, "read", 1))
    return events


def test_player_reads_known_frames(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path")
    initial = [(0.0, phase, state) for phase, state in
               (("phi_r", 1), ("phi_1", 0), ("phi_2", 0), ("phi_3", 1), ("phi_4", 1))]
    events = sorted(initial + frame_events(0.0, 0.0) + frame_events(124e-6, 5e-9), key=lambda event: event[0])
    levels = {"vref": 1.15, "vl": 0.55}
    bench.stimulus(events, levels, tmp_path / "events.txt")

    values = {"CINT": 0.98e-12, "C1": 1.57e-12, "CP2": 21.5e-15, "LEAD": 2.28e-6,
              "GAIN_A2": 0.99996, "OFFSET_A2": 0.47e-3, "GAIN_A4": 0.99990, "OFFSET_A4": -0.35e-3,
              "GAIN_A3": 1.00028, "OFFSET_A3": 0.9e-3, "DARK_OFFSET": 12.4e-3, "DROOP": 0.0, "NOISE": 0.0}
    outputs = bench.run_model(tmp_path, values, 1.8, 1)

    ratio = values["C1"] / (values["C1"] + values["CP2"])
    signal = 5e-9 / values["CINT"] * values["GAIN_A3"] * (
        ratio * values["GAIN_A2"] * (100e-6 - values["LEAD"])
        - (values["GAIN_A4"] - ratio * values["GAIN_A2"]) * 8e-6)
    assert outputs == pytest.approx([0.55 + 12.4e-3, 0.55 + 12.4e-3 + signal], abs=1e-6)


def test_stimulus_carries_every_state(tmp_path):
    events = [(0.0, "det", 0.0), (0.0, "phi_r", 1), (1e-6, "det", 2.5e-9), (2e-6, "read", 1), (3e-6, "phi_r", 0)]
    bench.stimulus(events, {"vref": 1.15, "vl": 0.55}, tmp_path / "events.txt")
    rows = [line.split() for line in (tmp_path / "events.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == ["0.000", "0.000", "1000.000", "2000.000", "3000.000"]
    assert [float(row[1]) for row in rows] == [0.0, 0.0, 2.5e-9, 2.5e-9, 2.5e-9]
    assert [row[4] for row in rows] == ["0", "1", "1", "1", "0"]
    assert [row[9] for row in rows] == ["0", "0", "0", "1", "0"]


def test_label_of_a_point():
    assert bench.label(2.5e-9) == "2p5na"
    assert bench.label(5e-9) == "5na"
    assert bench.label(0.0) == "0na"
