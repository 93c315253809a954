import math
from dataclasses import dataclass, field

from budget import BudgetError
from budget.equations import (
    charge_share,
    correlated_double_sample,
    delay,
    follower,
    integrator_gain,
    off_switch,
    sampled_variance,
    switch_density,
    switch_pole,
)
from budget.integrate import covers_band, density_on_grid, frequency_grid, transfer_on_grid, variance
from budget.sources import OPAMP_NAMES, Cell, check_names

SOURCE_NAMES = ("a1", "a2", "a3", "a4", "sr", "sr_reset", "s1", "s2", "s3", "s4", "r1", "row", "bias")


@dataclass
class Node:
    """Transfers from each source's density to one stage's output node.

    sampled holds values frozen at the instant S2 opens, continuous the noise that
    still moves at the node, and frozen the rms of sources known only by their variance.
    A bias source is keyed by node, as bias:vbn.
    """

    sampled: dict = field(default_factory=dict)
    continuous: dict = field(default_factory=dict)
    frozen: dict = field(default_factory=dict)


@dataclass
class Result:
    total: float
    terms: dict
    shares: list
    stage_outputs: dict


def _add(*parts):
    total = {}
    for part in parts:
        for key, value in part.items():
            total[key] = total[key] + value if key in total else value
    return total


def _scaled(part, gain):
    return {key: value * gain for key, value in part.items()}


def _source(key):
    return key.split(":")[0]


class _Circuit:
    """The cell and its sources on the budget's frequency grid."""

    def __init__(self, cell, opamps, switches, resistors, bias):
        self.cell = cell
        self.switches = switches
        self.resistors = resistors
        self.grid = frequency_grid(cell.tint, cell.read_delay)
        self.f = self.grid.frequency

        for name in OPAMP_NAMES:
            covers_band(opamps[name].frequency, name)
        self.open_loop = {name: transfer_on_grid(opamps[name].frequency, opamps[name].open_loop, self.grid)
                          for name in OPAMP_NAMES}
        self.output_impedance = {
            name: transfer_on_grid(opamps[name].frequency, opamps[name].output_impedance, self.grid)
            for name in OPAMP_NAMES}
        # a held value meets the follower at its lowest measured frequency
        self.held_gain = {name: abs(complex(follower(opamps[name].open_loop[0]))) for name in OPAMP_NAMES}

        temperature = cell.temperature
        self.density = {name: density_on_grid(opamps[name].frequency, opamps[name].density, self.grid)
                        for name in OPAMP_NAMES}
        self.density["sr"] = switch_density(switches["sr"].off_resistance, temperature)
        for name in ("s1", "s2", "s3", "s4", "row"):
            self.density[name] = switch_density(switches[name].on_resistance, temperature)
        for name, resistor in resistors.items():
            self.density[name] = resistor.density

        self.bias_nodes = []
        self.bias_gain = {name: {} for name in OPAMP_NAMES}
        if bias is not None:
            covers_band(bias.frequency, "bias")
            self.bias_nodes = sorted(bias.density)
            read = set()
            for name in OPAMP_NAMES:
                unknown = sorted(set(opamps[name].bias_gain) - set(bias.density))
                if unknown:
                    raise BudgetError(f"{name} has a bias gain from unknown node {', '.join(unknown)}")
                for node, gain in opamps[name].bias_gain.items():
                    self.bias_gain[name][node] = transfer_on_grid(opamps[name].frequency, gain, self.grid)
                    read.add(node)
            unread = sorted(set(bias.density) - read)
            if unread:
                raise BudgetError(f"no op-amp has a bias gain from {', '.join(unread)}")
            for node in self.bias_nodes:
                self.density[f"bias:{node}"] = density_on_grid(bias.frequency, bias.density[node], self.grid)

    def bias_into(self, name):
        """Bias transfers into one op-amp's output, zero for a node it does not read."""
        return {f"bias:{node}": self.bias_gain[name].get(node, 0.0) for node in self.bias_nodes}

    def variances(self, node):
        by_source = {}
        for part in (node.sampled, node.continuous):
            for key, transfer in part.items():
                value = variance(self.grid, self.density[key], transfer)
                by_source[_source(key)] = by_source.get(_source(key), 0.0) + value
        for key, amplitude in node.frozen.items():
            by_source[_source(key)] = by_source.get(_source(key), 0.0) + abs(amplitude) ** 2
        return by_source


# stages, O(n+1) = H(n+1) (E(n+1) + T(n){O(n)})

def integrator(circuit):
    """A1 integrating on Cint with Sr open, to vin."""
    cell, f = circuit.cell, circuit.f
    entering = {
        "a1": integrator_gain(circuit.open_loop["a1"], cell.cint, cell.cdet),
        "sr": off_switch(f, circuit.switches["sr"].off_resistance, cell.cint),
    }
    return Node(continuous=_add(entering, circuit.bias_into("a1")))


def samples(circuit, vin):
    """vin sampled onto C2 as S4 opens and onto C1 as S2 opens, tint later, across C1.

    Each op-amp's open-circuit output reaches its capacitor through its own output
    impedance in series with the switches, so A2 and A4 share one loop around C1,
    which R1 before S1 closes too.
    """
    cell, f, switches = circuit.cell, circuit.f, circuit.switches
    impedance = circuit.output_impedance
    sample_a = switch_pole(f, impedance["a1"] + switches["s4"].on_resistance, cell.c2) * circuit.held_gain["a4"]
    loop = (impedance["a2"] + circuit.resistors["r1"].resistance + switches["s1"].on_resistance
            + switches["s2"].on_resistance + impedance["a4"])
    pole = switch_pole(f, loop, cell.c1)
    sample_b = follower(circuit.open_loop["a2"]) * pole

    # v2 - v1 is the A4 side less the A2 side, read as S2 opens
    carried = _scaled(vin.continuous, -correlated_double_sample(sample_b, sample_a, f, cell.tint))

    bias_a2, bias_a4 = circuit.bias_into("a2"), circuit.bias_into("a4")
    entering = {
        "a2": -follower(circuit.open_loop["a2"]) * pole,
        "a4": follower(circuit.open_loop["a4"]) * pole,
        "s1": -pole,
        "r1": -pole,
        "s2": pole,
        "s4": sample_a * delay(f, cell.tint),
    }
    entering.update({key: (bias_a4[key] - bias_a2[key]) * pole for key in bias_a4})

    # what A1 has not settled of Sr's kT/Cint when S4 opens
    reset = sampled_variance(cell.cint, cell.temperature) * math.exp(-2 * cell.reset_gap / cell.tau_integrator)
    return Node(sampled=_add(entering, carried), frozen={"sr_reset": math.sqrt(reset)})


def charge_transfer(circuit, across_c1):
    """S3 pulls v1 to VL, so the held C1 value moves v2 by C1 / (C1 + Cp2)."""
    cell = circuit.cell
    share = charge_share(cell.c1, cell.cp2)
    series = cell.c1 * cell.cp2 / (cell.c1 + cell.cp2)
    s3 = share * switch_pole(circuit.f, circuit.switches["s3"].on_resistance, series)
    return Node(
        sampled=_scaled(across_c1.sampled, share),
        continuous={"s3": s3},
        frozen=_scaled(across_c1.frozen, share),
    )


def output_buffer(circuit, v2):
    """A3 drives v2 onto the bus through its output impedance and the row switch, read
    read_delay after S2 opened by a reader wider than A3. A held value arrives settled."""
    f = circuit.f
    held = circuit.held_gain["a3"]
    row = circuit.switches["row"].on_resistance
    bus = switch_pole(f, circuit.output_impedance["a3"] + row, circuit.cell.cbus)
    band = follower(circuit.open_loop["a3"]) * bus

    carried = _add(
        _scaled(v2.sampled, held * delay(f, circuit.cell.read_delay)),
        _scaled(v2.continuous, band),
    )
    entering = _add({"a3": band, "row": bus}, _scaled(circuit.bias_into("a3"), bus))
    return Node(continuous=_add(entering, carried), frozen=_scaled(v2.frozen, held))


def evaluate(cell, opamps, switches, resistors, bias=None):
    """Noise of the readout cell at the column bus by the transfer matrix of Wang, Shi
    and Xu, "modularized noise analysis method" for a ROIC readout cell, section 4,
    taken in amplitude so that correlated paths add with their signs.

    Where section 4.2 neglects the buffers' output resistance, each op-amp here is its
    unloaded output in series with its closed-loop output impedance (Thevenin), which
    at a few MHz is far above the switches' on-resistance.

    terms and total are in V rms, shares in percent of the total variance from the
    largest down, and stage_outputs the rms of each source at each stage's output.
    """
    if not isinstance(cell, Cell):
        raise BudgetError("cell is not a Cell")
    check_names(opamps, switches, resistors, bias)
    circuit = _Circuit(cell, opamps, switches, resistors, bias)

    stage_outputs = {}
    node = integrator(circuit)
    stage_outputs["integrator"] = circuit.variances(node)
    node = samples(circuit, node)
    stage_outputs["samples"] = circuit.variances(node)
    node = charge_transfer(circuit, node)
    stage_outputs["charge_transfer"] = circuit.variances(node)
    node = output_buffer(circuit, node)
    stage_outputs["output_buffer"] = circuit.variances(node)

    variances = stage_outputs["output_buffer"]
    total_variance = sum(variances.values())
    if not (math.isfinite(total_variance) and total_variance > 0):
        raise BudgetError("the budget's total variance is not a positive number")
    terms = {name: math.sqrt(variances[name]) for name in SOURCE_NAMES if name in variances}
    shares = sorted(((name, 100.0 * variances[name] / total_variance) for name in terms),
                    key=lambda item: (-item[1], item[0]))
    rms = {stage: {name: math.sqrt(value) for name, value in by_source.items()}
           for stage, by_source in stage_outputs.items()}
    return Result(math.sqrt(total_variance), terms, shares, rms)
