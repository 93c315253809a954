import dataclasses
import math

from budget import BudgetError
from budget.matrix import evaluate
from budget.sources import is_number

SWEEP_CINT = 1e-12
CAPACITOR_LIMIT = 4e-12


def _values(values, what):
    values = list(values)
    if not values:
        raise BudgetError(f"no {what} to sweep")
    for value in values:
        if not is_number(value) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{what} {value!r} is not a positive number")
    return values


def c1_sweep(cell, opamps, switches, resistors, bias, values):
    """Budget at C1 = C2 = each value, with Cint fixed at 1 pF and the three within 4 pF."""
    largest = (CAPACITOR_LIMIT - SWEEP_CINT) / 2
    values = _values(values, "c1")
    for value in values:
        if value > largest * (1 + 1e-9):
            raise BudgetError(f"c1 of {value * 1e12:.4g} pF is above {largest * 1e12:.4g} pF, "
                              f"which puts the capacitors over {CAPACITOR_LIMIT * 1e12:g} pF")
    return [(value, evaluate(dataclasses.replace(cell, cint=SWEEP_CINT, c1=value, c2=value),
                             opamps, switches, resistors, bias))
            for value in values]


def tint_sweep(cell, opamps, switches, resistors, bias, values):
    """Budget at each integration time, the rest of the cell unchanged."""
    return [(value, evaluate(dataclasses.replace(cell, tint=value), opamps, switches, resistors, bias))
            for value in _values(values, "tint")]
