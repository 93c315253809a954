import dataclasses
import json
import math
from dataclasses import dataclass, field

import numpy as np

from budget import BudgetError
from budget.equations import open_loop_table

OPAMP_NAMES = ("a1", "a2", "a3", "a4")
SWITCH_NAMES = ("sr", "s1", "s2", "s3", "s4", "row")
RESISTOR_NAMES = ("r1",)


def is_number(value):
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)


def _frequency(values, what):
    try:
        frequency = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{what}: frequency is not numeric") from None
    if frequency.ndim != 1 or frequency.size < 2:
        raise BudgetError(f"{what}: frequency needs at least two points in one row")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{what}: frequency is not positive and rising")
    return frequency


def _spectrum(values, frequency, what, kind=float):
    try:
        array = np.array(values, dtype=kind)
    except (TypeError, ValueError):
        raise BudgetError(f"{what} is not numeric") from None
    if array.shape != frequency.shape:
        raise BudgetError(f"{what} holds {array.size} points against {frequency.size} frequencies")
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"{what} holds nan or inf")
    return array


def _density(values, frequency, what):
    density = _spectrum(values, frequency, what)
    if np.any(density < 0):
        raise BudgetError(f"{what} is negative")
    return density


@dataclass(frozen=True, eq=False)
class OpAmp:
    """One op-amp unloaded, in its own feedback configuration.

    density is referred to its input, open_loop and bias_gain are taken with nothing
    on its output, and output_impedance is the closed-loop impedance seen into the
    output. The budget loads it by equation. None gives zeros, an ideal source.
    """

    frequency: np.ndarray
    density: np.ndarray
    open_loop: np.ndarray
    bias_gain: dict = field(default_factory=dict)
    output_impedance: np.ndarray = None

    def __post_init__(self):
        frequency = _frequency(self.frequency, "op-amp")
        density = _density(self.density, frequency, "op-amp density")
        open_loop = _spectrum(self.open_loop, frequency, "op-amp open loop", complex)
        if np.any(np.abs(1.0 + open_loop) == 0) or np.any(open_loop == 0):
            raise BudgetError("op-amp open loop reaches 0 or -1")
        if not isinstance(self.bias_gain, dict):
            raise BudgetError("op-amp bias gain is not a dict of bias nodes")
        bias_gain = {}
        for node, gain in self.bias_gain.items():
            if not isinstance(node, str) or not node:
                raise BudgetError(f"bias node {node!r} is not a name")
            bias_gain[node] = _spectrum(gain, frequency, f"bias gain from {node}", complex)
        if self.output_impedance is None:
            output_impedance = np.zeros(frequency.size, dtype=complex)
        else:
            output_impedance = _spectrum(self.output_impedance, frequency, "op-amp output impedance", complex)
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "density", density)
        object.__setattr__(self, "open_loop", open_loop)
        object.__setattr__(self, "bias_gain", bias_gain)
        object.__setattr__(self, "output_impedance", output_impedance)

    @classmethod
    def from_table(cls, frequency, thermal, flicker, gbw, gain_db):
        """Op-amp from its noise factors (K1e + K2e / f) and a one-pole open loop, with no output
        impedance, as the reference takes its buffers in section 4.2."""
        for name, value in (("thermal", thermal), ("flicker", flicker), ("gbw", gbw), ("gain_db", gain_db)):
            if not is_number(value) or not math.isfinite(value):
                raise BudgetError(f"op-amp {name} is not a finite number")
        if thermal < 0 or flicker < 0:
            raise BudgetError("op-amp noise factors must not be negative")
        if gbw <= 0 or gain_db <= 0:
            raise BudgetError("op-amp gbw and gain_db must be positive")
        frequency = _frequency(frequency, "op-amp")
        return cls(frequency, thermal + flicker / frequency, open_loop_table(frequency, gain_db, gbw), {})


def require_positive(record, kind, names):
    for name in names:
        value = getattr(record, name)
        if not is_number(value) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{kind} {name} must be a positive number")


@dataclass(frozen=True)
class Switch:
    on_resistance: float
    off_resistance: float

    def __post_init__(self):
        require_positive(self, "switch", ("on_resistance", "off_resistance"))
        if self.off_resistance <= self.on_resistance:
            raise BudgetError("switch off resistance is not above its on resistance")


@dataclass(frozen=True)
class Resistor:
    """A series resistor: its resistance and its own white noise density in V^2/Hz."""

    resistance: float
    density: float

    def __post_init__(self):
        require_positive(self, "resistor", ("resistance", "density"))


@dataclass(frozen=True, eq=False)
class Bias:
    frequency: np.ndarray
    density: dict

    def __post_init__(self):
        frequency = _frequency(self.frequency, "bias")
        if not isinstance(self.density, dict) or not self.density:
            raise BudgetError("bias holds no node densities")
        density = {}
        for node, values in self.density.items():
            if not isinstance(node, str) or not node:
                raise BudgetError(f"bias node {node!r} is not a name")
            density[node] = _density(values, frequency, f"bias density on {node}")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "density", density)


@dataclass(frozen=True)
class Cell:
    cint: float
    c1: float
    c2: float
    cdet: float
    cp2: float
    tint: float
    temperature: float
    reset_gap: float = 8e-6
    tau_integrator: float = 1.2e-6
    read_delay: float = 6e-6
    cbus: float = 1e-12

    def __post_init__(self):
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if not is_number(value) or not math.isfinite(value):
                raise BudgetError(f"cell {item.name} is not a finite number")
        for name in ("cint", "c1", "c2", "tint", "temperature", "tau_integrator", "cbus"):
            if getattr(self, name) <= 0:
                raise BudgetError(f"cell {name} must be positive")
        for name in ("cdet", "cp2", "reset_gap", "read_delay"):
            if getattr(self, name) < 0:
                raise BudgetError(f"cell {name} must not be negative")


def check_names(opamps, switches, resistors, bias=None):
    """Refuses a missing or unknown source name and a source of the wrong kind."""
    for kind, given, names, wanted in (
        ("op-amp", opamps, OPAMP_NAMES, OpAmp),
        ("switch", switches, SWITCH_NAMES, Switch),
        ("resistor", resistors, RESISTOR_NAMES, Resistor),
    ):
        if not isinstance(given, dict):
            raise BudgetError(f"{kind}s must be a dict by name")
        missing = sorted(set(names) - set(given))
        unknown = sorted(set(given) - set(names), key=str)
        if missing:
            raise BudgetError(f"missing {kind} {', '.join(missing)}")
        if unknown:
            raise BudgetError(f"unknown {kind} {', '.join(map(str, unknown))}")
        for name in names:
            if not isinstance(given[name], wanted):
                raise BudgetError(f"{name} is not a {wanted.__name__}")
    if bias is not None and not isinstance(bias, Bias):
        raise BudgetError("bias is neither a Bias nor None")


# json

def _complex_list(array):
    return {"real": array.real.tolist(), "imag": array.imag.tolist()}


def save_sources(path, opamps, switches, resistors, bias, cell):
    check_names(opamps, switches, resistors, bias)
    if not isinstance(cell, Cell):
        raise BudgetError("cell is not a Cell")
    document = {
        "opamps": {
            name: {
                "frequency": opamps[name].frequency.tolist(),
                "density": opamps[name].density.tolist(),
                "open_loop": _complex_list(opamps[name].open_loop),
                "bias_gain": {node: _complex_list(gain) for node, gain in opamps[name].bias_gain.items()},
                "output_impedance": _complex_list(opamps[name].output_impedance),
            }
            for name in OPAMP_NAMES
        },
        "switches": {name: dataclasses.asdict(switches[name]) for name in SWITCH_NAMES},
        "resistors": {name: dataclasses.asdict(resistors[name]) for name in RESISTOR_NAMES},
        "bias": None if bias is None else {
            "frequency": bias.frequency.tolist(),
            "density": {node: density.tolist() for node, density in bias.density.items()},
        },
        "cell": dataclasses.asdict(cell),
    }
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1, allow_nan=False)


def _object(value, keys, what):
    if not isinstance(value, dict):
        raise BudgetError(f"{what} is not an object")
    missing = sorted(set(keys) - set(value))
    unknown = sorted(set(value) - set(keys))
    if missing:
        raise BudgetError(f"{what} lacks {', '.join(map(str, missing))}")
    if unknown:
        raise BudgetError(f"{what} holds unknown {', '.join(map(str, unknown))}")
    return value


def _numbers(value, what):
    if not isinstance(value, list) or not all(is_number(item) for item in value):
        raise BudgetError(f"{what} is not a list of numbers")
    return np.array(value, dtype=float)


def _complex_numbers(value, what):
    _object(value, ("real", "imag"), what)
    real = _numbers(value["real"], f"{what} real part")
    imag = _numbers(value["imag"], f"{what} imaginary part")
    if real.shape != imag.shape:
        raise BudgetError(f"{what} has real and imaginary parts of different lengths")
    return real + 1j * imag


def load_sources(path):
    """Op-amps, switches, resistors, bias and cell from a file written by save_sources."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path} is not valid json: {error}") from None

    _object(document, ("opamps", "switches", "resistors", "bias", "cell"), str(path))
    _object(document["opamps"], OPAMP_NAMES, "opamps")
    _object(document["switches"], SWITCH_NAMES, "switches")
    _object(document["resistors"], RESISTOR_NAMES, "resistors")

    opamps = {}
    for name in OPAMP_NAMES:
        entry = _object(document["opamps"][name],
                        ("frequency", "density", "open_loop", "bias_gain", "output_impedance"), name)
        gains = entry["bias_gain"]
        if not isinstance(gains, dict):
            raise BudgetError(f"{name} bias gain is not an object")
        opamps[name] = OpAmp(
            _numbers(entry["frequency"], f"{name} frequency"),
            _numbers(entry["density"], f"{name} density"),
            _complex_numbers(entry["open_loop"], f"{name} open loop"),
            {node: _complex_numbers(gain, f"{name} bias gain {node}") for node, gain in gains.items()},
            _complex_numbers(entry["output_impedance"], f"{name} output impedance"),
        )

    switches = {}
    for name in SWITCH_NAMES:
        entry = _object(document["switches"][name], ("on_resistance", "off_resistance"), name)
        switches[name] = Switch(entry["on_resistance"], entry["off_resistance"])

    resistors = {}
    for name in RESISTOR_NAMES:
        entry = _object(document["resistors"][name], ("resistance", "density"), name)
        resistors[name] = Resistor(entry["resistance"], entry["density"])

    bias = None
    if document["bias"] is not None:
        entry = _object(document["bias"], ("frequency", "density"), "bias")
        if not isinstance(entry["density"], dict):
            raise BudgetError("bias density is not an object")
        bias = Bias(
            _numbers(entry["frequency"], "bias frequency"),
            {node: _numbers(values, f"bias density {node}") for node, values in entry["density"].items()},
        )

    cell = Cell(**_object(document["cell"], [item.name for item in dataclasses.fields(Cell)], "cell"))
    return opamps, switches, resistors, bias, cell
