import math

import numpy as np
import pytest

from readout.measure import (
    MeasurementError,
    best_fit_deviation,
    crossings,
    gain_db_at,
    gain_margin,
    mean_over,
    phase_margin,
    read_operating_point,
    read_wrdata,
    settling_time,
    value_at,
)


def write_table(path, header, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def test_reads_real_and_complex_vectors(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    path = write_table(tmp_path / "ac.dat", ["frequency", "v(a)", "v(a)", "v(b)"],
                       [frequency, [1, 2, 3], [-1, 0, 1], [5, 6, 7]])
    scale, vectors = read_wrdata(path)
    assert scale.tolist() == [1.0, 10.0, 100.0]
    assert vectors["v(a)"][0] == 1 - 1j
    assert vectors["v(b)"].tolist() == [5, 6, 7]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("body", [
    "time v(out)\n0 1\n1 2\n2 abc\n",
    "time v(out)\n0 1\n1 2 3\n2 4\n",
    "time v(out)\n0 1\n1 nan\n2 4\n",
    "time v(out)\n0 1\n",
])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "bad.dat"
    path.write_text(body)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_value_outside_run_fails():
    time = np.linspace(0, 1, 11)
    assert value_at(time, 2 * time, 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        value_at(time, time, 1.5)


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 1.9, 1901)
    square = np.where((time % 1) < 0.3, 1.0, 0.0)
    rising = crossings(time, square, 0.5, rising=True)
    falling = crossings(time, square, 0.5, rising=False)
    assert rising == pytest.approx([1.0], abs=1e-3)
    assert falling == pytest.approx([0.3, 1.3], abs=1e-3)


def test_mean_of_ramp():
    time = np.linspace(0, 10, 101)
    assert mean_over(time, 3 * time, 2, 6) == pytest.approx(12.0)
    with pytest.raises(MeasurementError):
        mean_over(time, time, 5, 11)


def test_best_fit_deviation_of_bowed_line():
    x = np.arange(11.0)
    bow = 0.01 * (x - 5) ** 2
    deviation, slope = best_fit_deviation(x, 0.05 * x + bow)
    # a parabola's least-squares residual peaks at its ends
    residual = bow - np.polyval(np.polyfit(x, bow, 1), x)
    assert deviation == pytest.approx(np.max(np.abs(residual)))
    assert deviation == pytest.approx(0.15)
    assert slope == pytest.approx(0.05)
    assert best_fit_deviation(x, -0.05 * x)[1] == pytest.approx(-0.05)
    with pytest.raises(MeasurementError):
        best_fit_deviation([0, 1], [0, 1])


def test_settling_of_exponential():
    time = np.linspace(0, 20e-6, 20001)
    tau = 1e-6
    step = 0.6
    values = np.where(time < 2e-6, 1.15, 0.55 + step * np.exp(-(time - 2e-6) / tau))
    expected = tau * math.log(step / 1e-3)
    assert settling_time(time, values, 2e-6, 0.55, 1e-3) == pytest.approx(expected, rel=1e-3)
    # a rising step, and a band twice as wide
    assert settling_time(time, 2 - values, 2e-6, 1.45, 2e-3) == pytest.approx(tau * math.log(step / 2e-3), rel=1e-3)


def test_settling_counts_undershoot():
    time = np.linspace(0, 20e-6, 20001)
    ring = 0.55 - 0.01 * np.exp(-time / 2e-6) * np.cos(2 * np.pi * time / 2e-6)
    result = settling_time(time, ring, 0.0, 0.55, 1e-3)
    late = time[np.abs(ring - 0.55) > 1e-3][-1]
    assert result == pytest.approx(late, abs=2e-8)


def test_unsettled_waveform_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, time, 0.0, 0.0, 1e-3)


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 9, 1801)
    # unity gain at 1 MHz with the second pole at 2 MHz
    second = 2e6
    first = 1e6 * math.sqrt(1 + 0.25) / 1e4
    loop = two_pole_loop(frequency, 1e4, first, second)
    margin, unity = phase_margin(frequency, loop)
    expected_unity = second * math.sqrt((math.sqrt(1 + 4 * (1e4 * first / second) ** 2) - 1) / 2)
    assert unity == pytest.approx(expected_unity, rel=1e-2)
    expected = 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 60 < margin < 70

    # a later second pole gives more margin
    assert phase_margin(frequency, two_pole_loop(frequency, 1e4, first, 4 * second))[0] > margin + 10


def test_phase_margin_needs_gain_above_one():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency / 10))
    with pytest.raises(MeasurementError):
        phase_margin(frequency, 1e3 * np.ones_like(frequency))


def test_gain_one_decade_below_unity():
    frequency = np.logspace(0, 9, 1801)
    loop = 1e5 / (1 + 1j * frequency / 10)
    _, unity = phase_margin(frequency, loop)
    assert gain_db_at(frequency, loop, unity / 10) == pytest.approx(20.0, abs=0.05)
    assert gain_db_at(frequency, loop, 10) == pytest.approx(100 - 3.01, abs=0.05)
    with pytest.raises(MeasurementError):
        gain_db_at(frequency, loop, 2e9)


def test_gain_margin_of_three_equal_poles():
    # three poles at p reach -180 degrees at p sqrt(3), where |T| = A / 8
    frequency = np.logspace(0, 9, 3601)
    pole = 1e5
    for gain, expected in ((4.0, 20 * math.log10(2)), (2.0, 20 * math.log10(4))):
        loop = gain / (1 + 1j * frequency / pole) ** 3
        assert gain_margin(frequency, loop) == pytest.approx(expected, abs=0.05)


def test_gain_margin_without_phase_crossing_is_bound():
    frequency = np.logspace(0, 6, 601)
    loop = 1e3 / (1 + 1j * frequency / 10)
    # the gain is lowest at the end of the sweep, 1e3 / 1e5
    assert gain_margin(frequency, loop) == pytest.approx(40.0, abs=0.05)


def test_gain_margin_stops_where_feedthrough_takes_over():
    # a single pole whose estimate turns up again above 1 MHz, as input feedthrough does
    frequency = np.logspace(0, 9, 901)
    loop = 1e3 / (1 + 1j * frequency / 10) + 1e-9 * frequency
    minimum = np.min(np.abs(loop[frequency > 1e4]))
    assert gain_margin(frequency, loop) == pytest.approx(-20 * math.log10(minimum), abs=0.05)
    assert gain_margin(frequency, loop) > 30


def test_operating_point_by_name(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text(" ibias i(vforce_a1) i(vground_a1)\n 5e-01 -5.0e-07 8.0e-07\n")
    point = read_operating_point(path)
    assert point["i(vforce_a1)"] == pytest.approx(-5e-7)
    assert point["i(vground_a1)"] == pytest.approx(8e-7)


@pytest.mark.parametrize("text", ["a b\n1 2\n3 4\n", "a b\n1\n", "a b\n1 nan\n", "a b\n1 x\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_operating_point(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_operating_point(tmp_path / "none.dat")
