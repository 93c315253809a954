import dataclasses
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.constants import Boltzmann

from budget import BudgetError
from budget.__main__ import main, spice_number
from budget.equations import (
    correlated_double_sample,
    follower,
    integrator_gain,
    off_switch,
    open_loop_table,
    sampled_variance,
    switch_density,
    switch_pole,
    window,
)
from budget.integrate import frequency_grid, variance
from budget.matrix import SOURCE_NAMES, evaluate
from budget.sources import (
    OPAMP_NAMES,
    SWITCH_NAMES,
    Bias,
    Cell,
    OpAmp,
    Resistor,
    Switch,
    load_sources,
    save_sources,
)
from budget.sweep import c1_sweep, tint_sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tests", "cases", "published_table.toml")

# published table
THERMAL = 4e-17
FLICKER = 4e-12
GBW = 1.58e6
GAIN_DB = 75.0
RON = 2.2e3
ROFF = 1e9

# the reference has neither the series resistor before S1 nor the row switch
VANISHING = 1e-9
R1 = 1e6

KELVIN = 300.0
TINT = 100e-6
FREQUENCY = np.logspace(0, 8, 801)

# op-amps without noise or gain error, for the sampled known answers
IDEAL_GAIN_DB = 200.0
IDEAL_GBW = 1e12


def opamp(thermal=THERMAL, flicker=FLICKER, gbw=GBW, gain_db=GAIN_DB, bias_gain=None, output_impedance=None):
    table = OpAmp.from_table(FREQUENCY, thermal, flicker, gbw, gain_db)
    return OpAmp(table.frequency, table.density, table.open_loop, bias_gain or {}, output_impedance)


def published():
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    switches["row"] = Switch(VANISHING, ROFF)
    return {name: opamp() for name in OPAMP_NAMES}, switches


def series(resistance=VANISHING, kelvin=KELVIN):
    return {"r1": Resistor(resistance, switch_density(resistance, kelvin))}


def cell(**changes):
    values = dict(cint=1e-12, c1=1.5e-12, c2=1.5e-12, cdet=0.5e-12, cp2=10e-15, tint=TINT, temperature=KELVIN)
    values.update(changes)
    return Cell(**values)


def ideal():
    return {name: opamp(0.0, 0.0, IDEAL_GBW, IDEAL_GAIN_DB) for name in OPAMP_NAMES}


def resistive(resistance):
    return np.full(FREQUENCY.size, resistance, dtype=complex)


# equations

def test_equations_at_their_corners():
    corner = 1 / (2 * math.pi * ROFF * 1e-12)
    assert abs(off_switch(corner, ROFF, 1e-12)) == pytest.approx(1 / math.sqrt(2))
    assert abs(switch_pole(corner, ROFF, 1e-12)) == pytest.approx(1 / math.sqrt(2))
    assert window(0.0, TINT) == pytest.approx(TINT)
    assert window(1 / TINT, TINT) == pytest.approx(0.0, abs=1e-12 * TINT)
    assert integrator_gain(1e12, 1e-12, 0.5e-12) == pytest.approx(1.5)
    assert abs(open_loop_table(GBW, GAIN_DB, GBW)) == pytest.approx(1.0, rel=1e-6)
    assert follower(1e12) == pytest.approx(1.0)


def test_cds_doubles_in_antiphase_and_cancels_in_phase():
    assert correlated_double_sample(1.0, 1.0, 0.5 / TINT, TINT) == pytest.approx(2.0)
    assert abs(correlated_double_sample(1.0, 1.0, 1.0 / TINT, TINT)) == pytest.approx(0.0, abs=1e-12)


# integration known answers

@pytest.mark.parametrize("resistance", [1e3, 10e6])
def test_switch_onto_capacitor_gives_ktc(resistance):
    # with 1 kOhm on 1 pF the pole sits at 159 MHz, above the band, so the tail carries it
    capacitance = 1e-12
    grid = frequency_grid(TINT)
    result = variance(grid, switch_density(resistance, KELVIN), switch_pole(grid.frequency, resistance, capacitance))
    assert result == pytest.approx(Boltzmann * KELVIN / capacitance, rel=1e-3)


def test_sinc_window_on_white_current():
    # shot noise of 1 nA integrated on 1 pF for Tint
    current_density = 2 * 1.602176634e-19 * 1e-9
    capacitance = 1e-12
    grid = frequency_grid(TINT)
    result = variance(grid, current_density, window(grid.frequency, TINT) / capacitance)
    assert result == pytest.approx(current_density * TINT / (2 * capacitance**2), rel=2e-3)


def test_white_noise_through_follower():
    grid = frequency_grid()
    dc_gain = 10 ** (GAIN_DB / 20)
    transfer = follower(open_loop_table(grid.frequency, GAIN_DB, GBW))
    expected = THERMAL * math.pi / 2 * GBW * dc_gain / (1 + dc_gain)
    assert variance(grid, THERMAL, transfer) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("resistance, tint", [(1e6, 100e-6), (10e6, 10e-6), (10e6, 1e-6), (10e6, 100e-9)])
def test_cds_of_single_pole_white_noise(resistance, tint):
    # two samples of kT/C noise with correlation exp(-t/tau) differ by 2 kT/C (1 - exp(-Tint/tau))
    capacitance = 1e-12
    tint_over_tau = tint / (resistance * capacitance)
    grid = frequency_grid(tint)
    pole = switch_pole(grid.frequency, resistance, capacitance)
    result = variance(grid, switch_density(resistance, KELVIN),
                      correlated_double_sample(pole, pole, grid.frequency, tint))
    single = Boltzmann * KELVIN / capacitance
    assert result == pytest.approx(2 * single * (1 - math.exp(-tint_over_tau)), rel=1e-3)
    if tint_over_tau <= 0.01:
        assert result < 0.03 * single


# the cell's known answers

def test_sampled_reset_noise_gives_ktc():
    ideal_opamps = ideal()
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    result = evaluate(cell(reset_gap=0.0, cp2=0.0), ideal_opamps, switches, series())
    assert result.terms["sr_reset"] ** 2 == pytest.approx(sampled_variance(1e-12, KELVIN), rel=1e-6)
    ktc_one_picofarad = 64.36e-6
    assert result.terms["sr_reset"] == pytest.approx(ktc_one_picofarad, rel=1e-3)

    # the unsettled share, through C1 / (C1 + Cp2)
    gap, tau = 8e-6, 1.2e-6
    share = 1.5 / 1.51
    result = evaluate(cell(reset_gap=gap, tau_integrator=tau), ideal_opamps, switches, series())
    expected = sampled_variance(1e-12, KELVIN) * math.exp(-2 * gap / tau) * share**2
    assert result.terms["sr_reset"] ** 2 == pytest.approx(expected, rel=1e-6)


def test_sampling_switches_give_ktc():
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    # unequal switches share kT/C1 in proportion to their resistance
    s1_resistance, s2_resistance = 1e3, 10e3
    switches["s1"] = Switch(s1_resistance, ROFF)
    switches["s2"] = Switch(s2_resistance, ROFF)
    c1, c2 = 1.5e-12, 0.7e-12
    result = evaluate(cell(c1=c1, c2=c2, cp2=0.0), ideal(), switches, series())
    assert result.terms["s4"] ** 2 == pytest.approx(sampled_variance(c2, KELVIN), rel=1e-3)
    assert result.terms["s1"] ** 2 + result.terms["s2"] ** 2 == pytest.approx(sampled_variance(c1, KELVIN), rel=1e-3)
    ratio = s2_resistance / s1_resistance
    assert result.terms["s2"] ** 2 == pytest.approx(ratio * result.terms["s1"] ** 2, rel=1e-6)


def test_series_resistor_and_sampling_switches_give_ktc():
    # R1, S1 and S2 share one loop around C1, so their kT/C1 divides as their resistances
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    c1 = 1.5e-12
    result = evaluate(cell(c1=c1, cp2=0.0), ideal(), switches, series(R1))
    sampled = result.terms["r1"] ** 2 + result.terms["s1"] ** 2 + result.terms["s2"] ** 2
    assert sampled == pytest.approx(sampled_variance(c1, KELVIN), rel=1e-3)
    assert result.terms["r1"] ** 2 == pytest.approx(R1 / RON * result.terms["s1"] ** 2, rel=1e-6)
    assert result.terms["r1"] ** 2 == pytest.approx(sampled_variance(c1, KELVIN) * R1 / (R1 + 2 * RON), rel=1e-3)


def test_resistor_density_is_taken_as_given():
    # a resistor twice as noisy as 4 k T R leaves twice its share
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    thermal = evaluate(cell(cp2=0.0), ideal(), switches, series(R1)).terms["r1"] ** 2
    doubled = {"r1": Resistor(R1, 2 * switch_density(R1, KELVIN))}
    assert evaluate(cell(cp2=0.0), ideal(), switches, doubled).terms["r1"] ** 2 == pytest.approx(2 * thermal, rel=1e-9)


def test_a1_sampled_through_s4_and_through_r1():
    # white A1 at a noise gain of (Cint + Cdet) / Cint, once through S4 onto C2 and once
    # through A2, R1, S1 and S2 onto C1; the two samples lie many time constants apart
    c1, c2, gain = 1.5e-12, 0.7e-12, 1.5
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    switches["s4"] = Switch(R1, ROFF)
    opamps = ideal()
    opamps["a1"] = opamp(THERMAL, 0.0, IDEAL_GBW, IDEAL_GAIN_DB)
    result = evaluate(cell(c1=c1, c2=c2, cp2=0.0), opamps, switches, series(R1))
    expected = gain**2 * THERMAL * (1 / (4 * R1 * c2) + 1 / (4 * (R1 + 2 * RON) * c1))
    assert result.terms["a1"] ** 2 == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("output_resistance", [0.0, 3 * RON])
def test_row_switch_onto_the_bus_gives_ktc(output_resistance):
    # A3's output resistance and the row switch share kT/Cbus
    cbus = 1e-12
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    opamps = ideal()
    opamps["a3"] = opamp(0.0, 0.0, IDEAL_GBW, IDEAL_GAIN_DB, output_impedance=resistive(output_resistance))
    result = evaluate(cell(cbus=cbus), opamps, switches, series(R1))
    share = RON / (RON + output_resistance)
    assert result.terms["row"] ** 2 == pytest.approx(sampled_variance(cbus, KELVIN) * share, rel=1e-3)


def test_sr_open_during_integration():
    # Sr's off resistance on Cint, sampled Tint apart: 2 kT/Cint (1 - exp(-Tint / (Roff Cint))),
    # where A2's lag of 1 / (2 pi GBW) shortens Tint
    opamps, switches = published()
    share = 1.5 / 1.51
    lag = 1 / (2 * math.pi * GBW)
    for tint, result in tint_sweep(cell(), opamps, switches, series(), None, [10e-6, TINT]):
        window = tint - lag
        expected = 2 * sampled_variance(1e-12, KELVIN) * (1 - math.exp(-window / (ROFF * 1e-12))) * share**2
        assert result.terms["sr"] ** 2 == pytest.approx(expected, rel=1e-2)


def test_output_buffer_noise_over_its_band():
    opamps, switches = published()
    opamps["a3"] = opamp(flicker=0.0)
    result = evaluate(cell(), opamps, switches, series())
    assert result.terms["a3"] ** 2 == pytest.approx(THERMAL * math.pi / 2 * GBW, rel=1e-3)


# output impedance

def test_switch_behind_equal_output_resistance_leaves_half_ktc():
    c1, c2 = 1.5e-12, 0.7e-12
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    opamps = ideal()
    for name in ("a1", "a2", "a4"):
        opamps[name] = opamp(0.0, 0.0, IDEAL_GBW, IDEAL_GAIN_DB, output_impedance=resistive(RON))
    result = evaluate(cell(c1=c1, c2=c2, cp2=0.0), opamps, switches, series())
    assert result.terms["s4"] ** 2 == pytest.approx(sampled_variance(c2, KELVIN) / 2, rel=1e-3)
    assert result.terms["s1"] ** 2 + result.terms["s2"] ** 2 == pytest.approx(sampled_variance(c1, KELVIN) / 2,
                                                                            rel=1e-3)


def test_switch_behind_inductive_output_impedance_leaves_ktc():
    # a series RLC keeps kT/C whatever L is; a conjugated Z (R - j w L) would leave a tenth of it
    c2, resistance, resonance = 1.5e-12, 20e3, 1e6
    inductance = 1 / ((2 * math.pi * resonance) ** 2 * c2)
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    switches["s4"] = Switch(resistance, ROFF)
    opamps = ideal()
    opamps["a1"] = opamp(0.0, 0.0, IDEAL_GBW, IDEAL_GAIN_DB,
                         output_impedance=2j * math.pi * FREQUENCY * inductance)
    result = evaluate(cell(c2=c2, cp2=0.0), opamps, switches, series())
    assert result.terms["s4"] ** 2 == pytest.approx(sampled_variance(c2, KELVIN), rel=1e-3)


@pytest.mark.parametrize("resistance", [VANISHING, R1])
@pytest.mark.parametrize("gbw", [IDEAL_GBW, GBW])
@pytest.mark.parametrize("name", ["a2", "a3"])
def test_white_opamp_band_limited_by_its_output_impedance(name, gbw, resistance):
    # closed loop pole of the follower and the Rz C pole: density pi/2 p1 p2 / (p1 + p2)
    # A2 sees S1, S2 and R1 in series, A3 the row switch
    output_resistance, c1, cbus = 100e3, 1.5e-12, 1e-12
    load = output_resistance + 2 * RON + resistance if name == "a2" else output_resistance + RON
    capacitance = c1 if name == "a2" else cbus
    opamps = ideal()
    opamps[name] = opamp(THERMAL, 0.0, gbw, GAIN_DB, output_impedance=resistive(output_resistance))
    switches = {switch: Switch(RON, ROFF) for switch in SWITCH_NAMES}
    result = evaluate(cell(c1=c1, cp2=0.0, cbus=cbus), opamps, switches, series(resistance))

    dc_gain = 10 ** (GAIN_DB / 20) / (1 + 10 ** (GAIN_DB / 20))
    follower_pole = gbw / dc_gain
    load_pole = 1 / (2 * math.pi * load * capacitance)
    expected = THERMAL * dc_gain**2 * math.pi / 2 * follower_pole * load_pole / (follower_pole + load_pole)
    assert result.terms[name] ** 2 == pytest.approx(expected, rel=1e-3)
    if gbw == IDEAL_GBW:
        assert result.terms[name] ** 2 == pytest.approx(THERMAL / (4 * load * capacitance), rel=1e-3)


# one case as the budget gave it while every op-amp was an ideal source
IDEAL_SOURCE_TOTAL = 8.648070290242066e-05
IDEAL_SOURCE_TERMS = {
    "a1": 1.882042565184132e-05,
    "a2": 1.217329054162225e-05,
    "a3": 1.2503404499656793e-05,
    "a4": 1.217329054162225e-05,
    "sr": 2.7859815670781337e-05,
    "sr_reset": 8.134723795907115e-08,
    "s1": 3.690444972845254e-05,
    "s2": 3.690444972845254e-05,
    "s3": 9.447490362113392e-06,
    "s4": 5.2181493762066255e-05,
    "bias": 1.8967717100145208e-05,
}


def test_zero_output_impedance_gives_ideal_sources():
    opamps, switches = published()
    gains = {"a1": 0.02, "a2": 0.05 * np.exp(-1j * FREQUENCY / 1e6), "a3": -0.03 + 0.01j, "a4": 0.04}
    for name, gain in gains.items():
        opamps[name] = opamp(bias_gain={"vbn": np.broadcast_to(gain, FREQUENCY.shape).astype(complex)})
    bias = Bias(FREQUENCY, {"vbn": 1e-16 + 1e-13 / FREQUENCY})
    result = evaluate(cell(cbus=3e-12), opamps, switches, series(), bias)
    assert result.total == pytest.approx(IDEAL_SOURCE_TOTAL, rel=1e-12)
    # a vanishing R1 and row switch leave the cell of the reference
    assert {name: result.terms[name] for name in IDEAL_SOURCE_TERMS} == pytest.approx(IDEAL_SOURCE_TERMS, rel=1e-12)
    assert sorted(set(result.terms) - set(IDEAL_SOURCE_TERMS)) == ["r1", "row"]
    assert max(result.terms["r1"], result.terms["row"]) < 1e-3 * IDEAL_SOURCE_TOTAL

    zeros = {name: OpAmp(item.frequency, item.density, item.open_loop, item.bias_gain, np.zeros(FREQUENCY.size))
             for name, item in opamps.items()}
    assert evaluate(cell(cbus=3e-12), zeros, switches, series(), bias).terms == result.terms


# bias

def bias_case(gain_a2, gain_a4):
    bias_density = 1e-14
    bias = Bias(FREQUENCY, {"vbn": np.full(FREQUENCY.size, bias_density)})
    opamps, switches = published()
    for name, gain in (("a2", gain_a2), ("a4", gain_a4)):
        if gain is not None:
            opamps[name] = opamp(bias_gain={"vbn": np.full(FREQUENCY.size, gain, dtype=complex)})
    return evaluate(cell(), opamps, switches, series(), bias)


def test_bias_driving_a2_and_a4_alike_cancels():
    gain = 0.05
    one_sided = bias_case(None, gain).terms["bias"] ** 2
    assert one_sided > 0
    assert bias_case(gain, None).terms["bias"] ** 2 == pytest.approx(one_sided, rel=1e-9)
    assert bias_case(gain, gain).terms["bias"] ** 2 < 1e-6 * one_sided
    assert bias_case(-gain, gain).terms["bias"] ** 2 == pytest.approx(4 * one_sided, rel=1e-9)


def test_bias_node_must_be_known_and_read():
    opamps, switches = published()
    bias = Bias(FREQUENCY, {"vbn": np.full(FREQUENCY.size, 1e-14)})
    with pytest.raises(BudgetError, match="vbn"):
        evaluate(cell(), opamps, switches, series(), bias)
    opamps["a2"] = opamp(bias_gain={"vbs": np.ones(FREQUENCY.size, dtype=complex)})
    with pytest.raises(BudgetError, match="vbs"):
        evaluate(cell(), opamps, switches, series(), bias)


# names

def test_source_order_does_not_matter():
    opamps, switches = published()
    opamps["a2"] = opamp(thermal=2 * THERMAL)
    switches["s3"] = Switch(5e3, ROFF)
    forward = evaluate(cell(), opamps, switches, series())
    backward = evaluate(cell(), dict(reversed(list(opamps.items()))), dict(reversed(list(switches.items()))),
                        series())
    assert backward.total == forward.total
    assert backward.shares == forward.shares


def test_swapped_opamps_move_their_shares():
    # a white op-amp four times noisier than the other, swapped between a2 and a3
    quiet, noisy = opamp(flicker=0.0), opamp(thermal=4 * THERMAL, flicker=0.0)
    opamps, switches = published()
    first = evaluate(cell(), {**opamps, "a2": noisy, "a3": quiet}, switches, series())
    second = evaluate(cell(), {**opamps, "a2": quiet, "a3": noisy}, switches, series())
    assert first.terms["a2"] == pytest.approx(2 * second.terms["a2"], rel=1e-9)
    assert second.terms["a3"] == pytest.approx(2 * first.terms["a3"], rel=1e-9)
    for name in SOURCE_NAMES:
        if name in first.terms and name not in ("a2", "a3"):
            assert first.terms[name] == pytest.approx(second.terms[name], rel=1e-9)

    def order(result):
        return [name for name, _ in result.shares if name in ("a2", "a3")]

    assert order(first) == ["a2", "a3"]
    assert order(second) == ["a3", "a2"]


@pytest.mark.parametrize("edit", [
    lambda opamps, switches: opamps.pop("a3"),
    lambda opamps, switches: opamps.update(a5=opamp()),
    lambda opamps, switches: switches.pop("s4"),
    lambda opamps, switches: switches.update(s5=switches.pop("sr")),
    lambda opamps, switches: opamps.update(a1=Switch(RON, ROFF)),
])
def test_missing_or_unknown_name_is_refused(edit):
    opamps, switches = published()
    edit(opamps, switches)
    with pytest.raises(BudgetError):
        evaluate(cell(), opamps, switches, series())


@pytest.mark.parametrize("resistors", [
    {},
    None,
    {"r2": Resistor(R1, switch_density(R1, KELVIN))},
    {**series(R1), "r2": Resistor(R1, switch_density(R1, KELVIN))},
    {"r1": Switch(R1, ROFF)},
])
def test_missing_or_unknown_resistor_is_refused(resistors):
    opamps, switches = published()
    with pytest.raises(BudgetError):
        evaluate(cell(), opamps, switches, resistors)


def test_row_switch_is_required():
    opamps, switches = published()
    switches.pop("row")
    with pytest.raises(BudgetError, match="row"):
        evaluate(cell(), opamps, switches, series(R1))


@pytest.mark.parametrize("build", [
    lambda: Switch(ROFF, RON),
    lambda: Switch(-RON, ROFF),
    lambda: cell(c1=0.0),
    lambda: cell(tint=float("nan")),
    lambda: OpAmp(FREQUENCY[::-1], np.full(FREQUENCY.size, THERMAL), np.full(FREQUENCY.size, 1e3 + 0j)),
    lambda: OpAmp(FREQUENCY, np.full(FREQUENCY.size - 1, THERMAL), np.full(FREQUENCY.size, 1e3 + 0j)),
    lambda: OpAmp(FREQUENCY, np.full(FREQUENCY.size, -THERMAL), np.full(FREQUENCY.size, 1e3 + 0j)),
    lambda: opamp(output_impedance=resistive(RON)[1:]),
    lambda: opamp(output_impedance=np.full(FREQUENCY.size, complex("nan"))),
    lambda: cell(cbus=0.0),
    lambda: Resistor(-R1, 1e-14),
    lambda: Resistor(R1, 0.0),
    lambda: Resistor(R1, float("inf")),
    lambda: Resistor("1meg", 1e-14),
])
def test_bad_source_is_refused(build):
    with pytest.raises(BudgetError):
        build()


def test_spectrum_short_of_the_band_is_refused():
    opamps, switches = published()
    short = FREQUENCY[FREQUENCY <= 10e6]
    opamps["a2"] = OpAmp.from_table(short, THERMAL, FLICKER, GBW, GAIN_DB)
    with pytest.raises(BudgetError, match="a2"):
        evaluate(cell(), opamps, switches, series())


# json

def saved(tmp_path):
    opamps, switches = published()
    gain = 0.05 * np.exp(-1j * FREQUENCY / 1e6)
    impedance = 600.0 + 2j * math.pi * FREQUENCY * 5e-3
    opamps["a3"] = opamp(bias_gain={"vbn": gain}, output_impedance=impedance)
    switches["row"] = Switch(3.1e3, ROFF)
    bias = Bias(FREQUENCY, {"vbn": 1e-14 + 1e-12 / FREQUENCY})
    path = tmp_path / "sources.json"
    save_sources(path, opamps, switches, series(R1), bias, cell(cbus=1.2e-12))
    return path, (opamps, switches, series(R1), bias, cell(cbus=1.2e-12))


def test_sources_round_trip(tmp_path):
    path, original = saved(tmp_path)
    opamps, switches, resistors, bias, loaded_cell = load_sources(path)
    assert loaded_cell == original[4]
    assert loaded_cell.cbus == 1.2e-12
    assert switches == original[1]
    assert switches["row"].on_resistance == 3.1e3
    assert resistors == original[2]
    assert np.array_equal(opamps["a3"].bias_gain["vbn"], original[0]["a3"].bias_gain["vbn"])
    assert np.array_equal(opamps["a3"].output_impedance, original[0]["a3"].output_impedance)
    assert not np.any(opamps["a2"].output_impedance)
    assert (evaluate(loaded_cell, opamps, switches, resistors, bias).total
            == evaluate(*[original[i] for i in (4, 0, 1, 2, 3)]).total)


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: "",
    lambda text: text.replace('"tint"', '"tnt"'),
    lambda text: json.dumps({**json.loads(text), "cell": {**json.loads(text)["cell"], "c1": "1.5p"}}),
    lambda text: json.dumps({**json.loads(text), "cell": {**json.loads(text)["cell"], "c1": float("nan")}}),
    lambda text: json.dumps({key: value for key, value in json.loads(text).items() if key != "switches"}),
    lambda text: json.dumps({key: value for key, value in json.loads(text).items() if key != "resistors"}),
    lambda text: json.dumps({**json.loads(text), "resistors": {"r1": {"resistance": 1e6, "density": -1e-14}}}),
    lambda text: json.dumps({**json.loads(text), "resistors": {"r2": {"resistance": 1e6, "density": 1e-14}}}),
    lambda text: text.replace('"row"', '"s5"'),
    lambda text: text.replace('"a4"', '"a5"'),
    lambda text: json.dumps({**json.loads(text), "bias": {"frequency": [1.0, 2.0], "density": {"vbn": [1e-14]}}}),
])
def test_load_refuses_garbled_file(tmp_path, garble):
    path, _ = saved(tmp_path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(BudgetError):
        load_sources(path)


def test_load_refuses_output_impedance_of_wrong_length(tmp_path):
    path, _ = saved(tmp_path)
    document = json.loads(path.read_text())
    for part in ("real", "imag"):
        document["opamps"]["a3"]["output_impedance"][part].pop()
    path.write_text(json.dumps(document))
    with pytest.raises(BudgetError, match="output impedance"):
        load_sources(path)


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(BudgetError):
        load_sources(tmp_path / "absent.json")


# sweeps

def test_c1_sweep_limit():
    opamps, switches = published()
    largest = (4e-12 - 1e-12) / 2
    assert [value for value, _ in c1_sweep(cell(), opamps, switches, series(), None, [largest])] == [largest]
    for values in ([1.0e-12, 1.6e-12], [-1e-12], []):
        with pytest.raises(BudgetError):
            c1_sweep(cell(), opamps, switches, series(), None, values)


def test_c1_sweep_noise_falls_as_c1_rises():
    opamps, switches = published()
    # cint is held at 1 pF whatever the cell says
    swept = c1_sweep(cell(cint=0.5e-12), opamps, switches, series(), None, [0.5e-12, 1.0e-12, 1.5e-12])
    totals = [result.total for _, result in swept]
    assert totals[0] > totals[1] > totals[2]
    assert totals[2] == pytest.approx(evaluate(cell(), opamps, switches, series()).total, rel=1e-12)


def test_tint_sweep_refuses_bad_time():
    opamps, switches = published()
    for values in ([0.0], [-TINT], [TINT, "100u"]):
        with pytest.raises(BudgetError):
            tint_sweep(cell(), opamps, switches, series(), None, values)


# command line

@pytest.mark.parametrize("text, value", [
    ("1p", 1e-12), ("1.5P", 1.5e-12), ("2.2k", 2.2e3), ("1meg", 1e6), ("1m", 1e-3), ("100u", 100e-6),
    ("4e-17", 4e-17), ("10f", 10e-15), ("3n", 3e-9)])
def test_spice_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1x", "p", "", "1 p", "1e"])
def test_bad_number_is_refused(text):
    with pytest.raises(BudgetError):
        spice_number(text)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "budget", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_cli_prints_total_and_shares():
    run = run_cli("--table", TABLE, "--cint", "1p", "--c1", "1.5p", "--tint", "100u")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    total = [line for line in lines if line.startswith("total ")]
    assert len(total) == 1
    printed = {line.split()[0]: (float(line.split()[1]), float(line.split()[2]))
               for line in lines[lines.index(total[0]) + 2:]}
    assert sorted(printed) == sorted(set(SOURCE_NAMES) - {"bias"})
    assert sum(share for _, share in printed.values()) == pytest.approx(100.0, abs=0.05)

    # the table gives every switch, the row switch too, and R1
    opamps = {name: opamp() for name in OPAMP_NAMES}
    switches = {name: Switch(RON, ROFF) for name in SWITCH_NAMES}
    expected = evaluate(cell(temperature=300.15), opamps, switches, series(R1, 300.15))
    assert float(total[0].split()[1]) == pytest.approx(expected.total * 1e6, abs=0.01)
    assert printed["s4"][0] == pytest.approx(expected.terms["s4"] * 1e6, abs=0.01)
    assert printed["r1"][0] == pytest.approx(expected.terms["r1"] * 1e6, abs=0.01)


def test_cli_reads_saved_sources(tmp_path, capsys):
    path, original = saved(tmp_path)
    assert main(["--sources", str(path), "--tint", "10u"]) == 0
    expected = evaluate(dataclasses.replace(original[4], tint=10e-6), *original[:4])
    assert f"total {expected.total * 1e6:.2f} uV rms" in capsys.readouterr().out


def test_cli_fails_on_missing_table(tmp_path):
    run = run_cli("--table", str(tmp_path / "absent.toml"), "--cint", "1p", "--c1", "1.5p", "--tint", "100u")
    assert run.returncode != 0
    assert "absent.toml" in run.stderr


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("gbw = 1.58e6\n", ""),
    lambda text: text.replace("cp2 = 10e-15\n", ""),
    lambda text: text.replace("on_resistance = 2.2e3", "on_resistance = \"2.2x\""),
    lambda text: text.replace("[switch]", "[switch"),
    lambda text: text.replace('r1 = "1meg"', ""),
    lambda text: text.replace('r1 = "1meg"', 'r2 = "1meg"'),
    lambda text: text.replace('r1 = "1meg"', 'r1 = "-1meg"'),
])
def test_cli_fails_on_garbled_table(tmp_path, capsys, edit):
    path = tmp_path / "table.toml"
    with open(TABLE) as handle:
        path.write_text(edit(handle.read()))
    assert main(["--table", str(path), "--cint", "1p", "--c1", "1.5p", "--tint", "100u"]) != 0
    assert "budget:" in capsys.readouterr().err


def test_cli_needs_the_cell_with_a_table(capsys):
    assert main(["--table", TABLE, "--cint", "1p", "--c1", "1.5p"]) != 0
    assert "--tint" in capsys.readouterr().err
