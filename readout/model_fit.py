"""Parameters of the real-number model from block simulations of the cell, and its error."""
import math
import re
from dataclasses import dataclass

import numpy as np

from readout.measure import MeasurementError, crossings, value_at

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Follower:
    """A buffer as a line: offset is its output less its input at level."""

    gain: float
    offset: float
    level: float

    def __call__(self, inputs):
        return self.level + self.offset + self.gain * (np.asarray(inputs) - self.level)


def follower(inputs, outputs, span, level, margin=0.005):
    """Least-squares line of a follower over span, with its offset taken at level."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape:
        raise MeasurementError(f"{inputs.size} inputs against {outputs.size} outputs")
    if inputs.size == 0 or inputs.min() > span[0] + margin or inputs.max() < span[1] - margin:
        low = inputs.min() if inputs.size else float("nan")
        high = inputs.max() if inputs.size else float("nan")
        raise MeasurementError(f"input spans {low:.3f} to {high:.3f} V, not {span[0]} to {span[1]} V")
    inside = (inputs >= span[0] - margin) & (inputs <= span[1] + margin)
    if inside.sum() < 3:
        raise MeasurementError(f"{inside.sum()} points inside the span, a line needs three")
    gain, intercept = np.polyfit(inputs[inside], outputs[inside], 1)
    offset = intercept + (gain - 1.0) * level
    return Follower(float(gain), float(offset), float(level))


def node_capacitance(frequency, voltage, spread=0.01):
    """Capacitance of a node driven by 1 A of ac current, from the imaginary part of its admittance.

    The real part, from any resistance on the node, drops out.
    """
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage)
    if frequency.size == 0 or frequency.shape != voltage.shape or np.any(voltage == 0):
        raise MeasurementError("no ac response to read a capacitance from")
    values = (1.0 / voltage).imag / (2 * math.pi * frequency)
    if np.any(values <= 0):
        raise MeasurementError("the node's admittance is not capacitive")
    if values.max() - values.min() > spread * values.mean():
        raise MeasurementError(f"capacitance moves from {values.min():.4g} to {values.max():.4g} F "
                               "over the sweep")
    return float(values.mean())


def fitted_slope(time, values, start, stop):
    """Least-squares slope of values between start and stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError(f"{inside.sum()} points between {start:g} and {stop:g} s")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def edges(time, phase, supply, rising):
    """Switching instants of a phase, at half the supply."""
    return crossings(time, phase, 0.5 * supply, rising)


def first_after(instants, after, name):
    later = [instant for instant in instants if instant > after]
    if not later:
        raise MeasurementError(f"no {name} after {after:g} s")
    return float(later[0])


def last_before(instants, before, name):
    earlier = [instant for instant in instants if instant < before]
    if not earlier:
        raise MeasurementError(f"no {name} before {before:g} s")
    return float(earlier[-1])


def share(time, near, far, edge, before=0.2e-6, after=4e-6):
    """Fraction of a step on one plate of C1 that reaches the floating plate, C1 / (C1 + Cp2)."""
    near_step = value_at(time, near, edge + after) - value_at(time, near, edge - before)
    far_step = value_at(time, far, edge + after) - value_at(time, far, edge - before)
    if abs(near_step) < 0.1:
        raise MeasurementError(f"v1 moved only {near_step:g} V at the transfer")
    return far_step / near_step


def window_lead(time, vin, vh, v1, v2, a2, a4, start, stop):
    """How long the charge on C1 lags vin on a falling ramp, in seconds.

    With vh held, v2 - v1 is what a lagging A2 would leave: a4(vh) - a2(vin(t - lead)).
    """
    slope = -fitted_slope(time, vin, start, stop)
    if slope <= 0:
        raise MeasurementError(f"vin does not fall between {start:g} and {stop:g} s")
    inside = (time >= start) & (time <= stop)
    shortfall = a4(vh[inside]) - a2(vin[inside]) - (v2[inside] - v1[inside])
    return float(np.mean(shortfall) / (a2.gain * slope))


def transfer_cint(current, dark, bright, window, sampled, lead, a2, a4, a3, ratio):
    """Cint that gives the model the cell's own transfer of one bright frame.

    dark and bright are outputs above vl. C2 samples after sampled seconds of
    integration, and the window runs from there to the fall of phi_2.
    """
    step = bright - dark
    if step <= 0:
        raise MeasurementError(f"the bright frame reads {1e3 * step:.3f} mV above the dark one")
    gain = a3.gain * (ratio * a2.gain * (window - lead) - (a4.gain - ratio * a2.gain) * sampled)
    return current * gain / step


def worst_error(model, transistors):
    """Index and size of the largest |model - transistors|."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.size == 0 or model.shape != transistors.shape:
        raise MeasurementError(f"{model.size} model points against {transistors.size} transistor points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasurementError("a point is not a number")
    errors = np.abs(model - transistors)
    index = int(np.argmax(errors))
    return index, float(errors[index])


def printed_values(text, name):
    """Every number printed as 'name = number', in order."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"garbled {name}: {line.strip()}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
            values.append(value)
    return values


def printed_figure(text, name):
    """The one number printed as 'name = number'."""
    values = printed_values(text, name)
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} lines give {name}, expected one")
    return values[0]


def current_steps(time, current):
    """Changes of a stepped source as (instant, new value), each at the middle of its ramp."""
    changed = np.nonzero(np.diff(current) != 0)[0]
    return [(0.5 * (time[index] + time[index + 1]), float(current[index + 1])) for index in changed]
