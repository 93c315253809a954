import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from budget import BudgetError

F_LOW = 1.0
F_HIGH = 100e6
LOG_POINTS_PER_DECADE = 50
POINTS_PER_PERIOD = 20
WINDOW_POINTS = 100
MAX_POINTS = 1_500_000

# top windows for the tail fit, each some whole periods of the slowest oscillation
TAIL_WINDOW = 0.1 * F_HIGH
TAIL_WINDOW_LARGEST = 0.4 * F_HIGH
TAIL_PERIODS = 4

# a measured spectrum may stop this close inside the band
EDGE_TOLERANCE = 1e-6


@dataclass(frozen=True, eq=False)
class Grid:
    frequency: np.ndarray
    weight: np.ndarray
    window: float
    window_weight: np.ndarray


def _trapezoid_weights(x):
    weight = np.zeros_like(x)
    step = np.diff(x)
    weight[:-1] += step / 2
    weight[1:] += step / 2
    return weight


def frequency_grid(*intervals):
    """Integration grid from F_LOW to F_HIGH with its quadrature weights.

    intervals are the delays that the transfers hold (tint, read_delay).
    """
    intervals = [float(interval) for interval in intervals if interval > 0]
    longest = sum(intervals)

    window = TAIL_WINDOW
    if intervals:
        window = min(max(window, TAIL_PERIODS / min(intervals)), TAIL_WINDOW_LARGEST)

    # 50 points a decade up to the first period of tint plus read_delay, then linear at 20 points
    # a period up to 100 MHz (212000 points at Tint 100 us), so every cds and delay ripple is resolved
    target = window / WINDOW_POINTS
    join = F_HIGH - 2 * window
    if longest > 0:
        target = min(target, 1.0 / (POINTS_PER_PERIOD * longest))
        join = min(join, 1.0 / longest)
    join = max(join, F_LOW)
    per_window = math.ceil(window / target)
    step = window / per_window
    steps = math.floor((F_HIGH - join) / step * (1 + 1e-12))

    decades = math.log10((F_HIGH - steps * step) / F_LOW)
    log_points = max(2, math.ceil(LOG_POINTS_PER_DECADE * decades) + 1) if decades > 1e-9 else 0
    if steps + 1 + log_points > MAX_POINTS:
        raise BudgetError(f"delays of {longest * 1e6:.3g} us need more than {MAX_POINTS} grid points")

    linear = F_HIGH - step * np.arange(steps, -1, -1, dtype=float)
    weight = _trapezoid_weights(linear)
    if log_points:
        logarithmic = np.geomspace(F_LOW, linear[0], log_points)
        log_weight = logarithmic * _trapezoid_weights(np.log(logarithmic))
        weight[0] += log_weight[-1]
        linear = np.concatenate([logarithmic[:-1], linear])
        weight = np.concatenate([log_weight[:-1], weight])

    window_weight = np.full(per_window + 1, step)
    window_weight[[0, -1]] = step / 2
    return Grid(linear, weight, window, window_weight)


def covers_band(frequency, what):
    if frequency[0] > F_LOW * (1 + EDGE_TOLERANCE) or frequency[-1] < F_HIGH * (1 - EDGE_TOLERANCE):
        raise BudgetError(f"{what} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"not the budget's {F_LOW:g} Hz to {F_HIGH:g} Hz")


def density_on_grid(frequency, density, grid):
    """A density interpolated log-log onto the grid, V^2/Hz."""
    points = np.log(grid.frequency)
    if np.all(density > 0):
        return np.exp(np.interp(points, np.log(frequency), np.log(density)))
    return np.interp(points, np.log(frequency), density)


def transfer_on_grid(frequency, transfer, grid):
    """A complex transfer interpolated in real and imaginary part against log f."""
    points = np.log(grid.frequency)
    scale = np.log(frequency)
    return np.interp(points, scale, transfer.real) + 1j * np.interp(points, scale, transfer.imag)


def _span(low, high, pole):
    # atan(high / pole) - atan(low / pole) without cancellation
    return math.atan(pole * (high - low) / (pole * pole + low * high))


def tail(grid, integrand):
    """Integral above F_HIGH from a single pole fitted to the two top windows.

    The window means smooth out the cds and delay ripple. An integrand that falls
    as fast as 1/f^2 or faster takes the 1/f^2 tail, and one that does not fall at
    all takes density x f at the top, which keeps it finite.
    """
    window = grid.window
    count = grid.window_weight.size
    upper = float(integrand[-count:] @ grid.window_weight) / window
    lower = float(integrand[-2 * count + 1:-count + 1] @ grid.window_weight) / window
    if upper <= 0:
        return 0.0

    bottom, middle, top = F_HIGH - 2 * window, F_HIGH - window, F_HIGH
    ratio = lower / upper
    steepest = (1 / bottom - 1 / middle) / (1 / middle - 1 / top)
    if ratio >= steepest:
        return upper * middle

    def mismatch(log_pole):
        pole = math.exp(log_pole)
        return _span(bottom, middle, pole) / _span(middle, top, pole) - ratio

    low, high = math.log(1e-6 * top), math.log(1e6 * top)
    if ratio <= 1 or mismatch(high) >= 0:
        return upper * top
    pole = math.exp(brentq(mismatch, low, high, xtol=1e-12))
    return upper * window / _span(middle, top, pole) * math.atan(pole / top)


def integral(grid, integrand):
    """Integral of a density over the whole band and its tail, V^2."""
    integrand = np.asarray(integrand, dtype=float)
    return float(grid.weight @ integrand) + tail(grid, integrand)


def variance(grid, density, transfer):
    """Variance of a source of the given density through a complex transfer, V^2."""
    transfer = np.asarray(transfer)
    integrand = np.broadcast_to(density * (transfer.real ** 2 + transfer.imag ** 2), grid.frequency.shape)
    return integral(grid, integrand)
