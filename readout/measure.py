import math

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors; a name that appears twice in a row
    is a complex vector (real and imaginary columns).
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no data file {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds {len(lines)} lines, too few for a waveform")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: a row does not match the header's {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: nan or inf in the data")

    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return table[:, 0], vectors


def read_operating_point(path):
    """Named values of a one-point wrdata file (an op written with wr_vecnames)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no data file {path}: {error}") from error
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasurementError(f"{path} is not one header and one row of equal length")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: nan or inf in the data")
    return dict(zip(lines[0], values))


def vector(vectors, name):
    if name not in vectors:
        raise MeasurementError(f"vector {name} missing (have {', '.join(sorted(vectors))})")
    return vectors[name]


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"time {at:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(at, time, values))


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def mean_over(time, values, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def best_fit_deviation(x, y):
    """Worst distance of y from its least-squares line, and the line's slope."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasurementError(f"a line needs three or more points, got {len(x)} and {len(y)}")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return float(np.max(np.abs(residual))), float(slope)


def settling_time(time, values, start, final, tolerance):
    """Time after start until values stay within tolerance of final."""
    after = time >= start
    outside = np.abs(values[after] - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(outside) - 1:
        raise MeasurementError("the waveform has not settled by the end of the window")
    times = time[after]
    band = final + math.copysign(tolerance, values[after][last] - final)
    first, second = values[after][last], values[after][last + 1]
    share = (band - first) / (second - first)
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def phase_margin(frequency, loop):
    """Phase margin in degrees and unity-gain frequency of a loop gain T(f).

    T must be above 1 at the first frequency and fall through 1 once.
    """
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz is not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError(f"loop gain never falls below 1 up to {frequency[-1]:g} Hz")
    index = below[0]
    low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = low / (low - high)
    log_frequency = np.log(frequency)
    unity = math.exp(log_frequency[index - 1] + share * (log_frequency[index] - log_frequency[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at_unity = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + phase_at_unity), unity


def gain_db_at(frequency, loop, at):
    """Loop gain in dB at one frequency, interpolated on log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    decibels = 20 * np.log10(np.abs(loop))
    return float(np.interp(math.log(at), np.log(frequency), decibels))


def gain_margin(frequency, loop):
    """Gain margin in dB where the phase of T first reaches -180 degrees above unity gain.

    The search stops where |T| is least above the unity-gain frequency, because a
    loop gain taken from node voltages rises again beyond that point, where the
    input feeds through to the output. Without a crossing up to there, the margin
    at that point is returned, which is a lower bound as long as the phase stays
    above -180 degrees.
    """
    _, unity = phase_margin(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    decibels = 20 * np.log10(np.abs(loop))
    first = int(np.nonzero(frequency >= unity)[0][0])
    last = first + int(np.argmin(decibels[first:]))

    # same phase frame as phase_margin, where the margin is 180 plus the phase
    for index in range(first + 1, last + 1):
        if phase[index] <= -180:
            share = (-180 - phase[index - 1]) / (phase[index] - phase[index - 1])
            return float(-(decibels[index - 1] + share * (decibels[index] - decibels[index - 1])))
    return float(-decibels[last])


def level_change(time, values, start, stop):
    """Change of values from start to stop."""
    return value_at(time, values, stop) - value_at(time, values, start)


def rejection_db(step, change):
    """Rejection in dB of a disturbance step that moves an output by change."""
    if not (math.isfinite(step) and math.isfinite(change)):
        raise MeasurementError(f"step {step:g} or change {change:g} is not a number")
    if step == 0:
        raise MeasurementError("the disturbance did not step")
    if change == 0:
        raise MeasurementError("the output did not move at all, so the rejection has no bound")
    return 20 * math.log10(abs(step / change))


def excursion(time, values, reference, stop):
    """Largest fall below and largest rise above the value at reference, up to stop.

    Both are zero or positive, in the units of values.
    """
    if not time[0] <= reference < stop <= time[-1]:
        raise MeasurementError(f"window {reference:g} to {stop:g} lies outside the run")
    inside = (time > reference) & (time < stop)
    start = value_at(time, values, reference)
    samples = np.concatenate(([start], values[inside], [value_at(time, values, stop)]))
    return float(start - samples.min()), float(samples.max() - start)
