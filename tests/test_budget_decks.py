import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from budget import BudgetError, decks, direct
from budget.equations import switch_density

CASES = Path(__file__).resolve().parent / "cases"
FOLLOWER = CASES / "follower"
SPECTRUM = CASES / "noise_spectrum.txt"


@pytest.fixture
def follower(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "POINTS", 3)
    folder = tmp_path / "follower"
    shutil.copytree(FOLLOWER, folder)
    return folder


def edit_file(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


# input-referred density of a follower

def test_follower_density_divides_by_closed_loop_power(follower):
    opamp = decks.read_opamp(follower, "a2")
    closed_loop = np.array([0.8, 0.6 - 0.3j, 0.3 - 0.4j])
    own_output = 3e-8**2 + 4e-8**2
    assert opamp.frequency.tolist() == [1e3, 1e4, 1e5]
    assert opamp.density == pytest.approx(own_output / np.abs(closed_loop) ** 2, rel=1e-9, abs=0)
    assert opamp.density[0] == pytest.approx(2.5e-15 / 0.64, rel=1e-9, abs=0)


def test_follower_open_loop_and_bias_gains(follower):
    opamp = decks.read_opamp(follower, "a2")
    closed_loop = np.array([0.8, 0.6 - 0.3j, 0.3 - 0.4j])
    assert opamp.open_loop == pytest.approx(closed_loop / (1 - closed_loop), rel=1e-9)
    assert opamp.bias_gain["vbn"] == pytest.approx([0.03 + 0.01j] * 3, rel=1e-9)
    assert opamp.bias_gain["vbs"] == pytest.approx([-0.04, -0.02 + 0.02j, 0.1j], rel=1e-9)


def test_follower_output_impedance(follower):
    opamp = decks.read_opamp(follower, "a2")
    assert opamp.output_impedance == pytest.approx([2.5e3 + 600j, 2.7e3 + 5.8e3j, 25e3 + 48e3j], rel=1e-9)


def test_output_impedance_with_negative_resistance_fails(follower):
    # the test current drawn out of the output instead of driven in
    edit_file(follower / "sample_a2_zout.txt", lambda lines: [line.replace(" 2.5", "-2.5") for line in lines])
    with pytest.raises(BudgetError, match="output impedance"):
        decks.read_opamp(follower, "a2")


def test_noise_run_against_other_source_fails(follower):
    # an inoise_spectrum that belongs to another input does not match the ac run
    edit_file(follower / "sample_a2_noise.txt",
              lambda lines: [lines[0]] + [line.replace("6.7314560089e-08", "3.3657280045e-08") for line in lines[1:]])
    with pytest.raises(BudgetError, match="disagree"):
        decks.read_opamp(follower, "a2")


# missing and garbled outputs

@pytest.mark.parametrize("name", ["sample_a2_noise.txt", "sample_a2_ac.txt", "sample_a2_zout.txt", "sample_a2_vbs.txt"])
def test_missing_output_fails(follower, name):
    (follower / name).unlink()
    with pytest.raises(BudgetError):
        decks.read_opamp(follower, "a2")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1],
    lambda lines: [lines[0]] + [line.replace("3.0000000000e-08", "nan") for line in lines[1:]],
    lambda lines: [lines[0]] + [line.replace("3.0000000000e-08", "3.0e-08x", 1) for line in lines[1:]],
    lambda lines: [lines[0]] + [line.rsplit(None, 1)[0] for line in lines[1:]],
    lambda lines: [lines[0].replace("onoise_spectrum", "total")] + lines[1:],
    lambda lines: lines[:2] + lines[3:],
    lambda lines: [lines[0], lines[2], lines[1], lines[3]],
])
def test_garbled_density_file_fails(follower, edit):
    edit_file(follower / "sample_a2_noise.txt", edit)
    with pytest.raises(BudgetError):
        decks.read_opamp(follower, "a2")


def test_garbled_ac_file_fails(follower):
    edit_file(follower / "sample_a2_ac.txt", lambda lines: [lines[0]] + [line + " 1.0" for line in lines[1:]])
    with pytest.raises(BudgetError):
        decks.read_opamp(follower, "a2")


def test_saved_spectrum_reads_by_device():
    frequency, total, devices = decks.read_spectra(SPECTRUM, points=3)
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert total.tolist() == pytest.approx([3e-8, 3e-8, 1.5e-8], rel=1e-9, abs=0)
    assert sorted(devices) == [
        "m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "m.xs1.xmn.msky130_fd_pr__nfet_01v8_lvt",
        "r.xa2.xrz.rbody",
    ]
    with pytest.raises(BudgetError):
        decks.read_spectra(SPECTRUM, points=161)


def test_behavioural_stand_in_fails(follower):
    columns = decks.read_columns(follower / "sample_a2_noise.txt")
    decks.check_devices("case", columns, ("xa2", "xs1"))
    with pytest.raises(BudgetError, match="no transistor noise"):
        decks.check_devices("case", columns, ("xa2", "xa3"))


def test_silent_resistor_fails(follower):
    columns = decks.read_columns(follower / "sample_a2_noise.txt")
    columns["onoise_r.xa2.x3.x0.rbody_thermal"] = np.zeros(3)
    with pytest.raises(BudgetError, match="thermal"):
        decks.check_devices("case", columns, ("xa2",))


def test_unattributed_output_fails(follower):
    columns = decks.read_columns(follower / "sample_a2_noise.txt")
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.1
    with pytest.raises(BudgetError, match="miss"):
        decks.check_devices("case", columns, ("xa2",))


# operating points

def test_levels_near_dark_level_pass():
    decks.check_levels("sample", {"v(v1)": 1.18, "v(v2)": 1.12}, {"v(v1)": 1.15, "v(v2)": 1.15})


@pytest.mark.parametrize("values", [{"v(v1)": 1.21, "v(v2)": 1.15}, {"v(v1)": 1.15, "v(v2)": 1.09}, {"v(v1)": 1.15}])
def test_level_off_or_missing_fails(values):
    with pytest.raises(BudgetError):
        decks.check_levels("sample", values, {"v(v1)": 1.15, "v(v2)": 1.15})


def test_values_read_and_refused(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(vin) = 1.1504e+00\n@c.xcint0.c1[capacitance] = 4.53e-13\n")
    assert decks.read_values(path) == {"v(vin)": 1.1504, "@c.xcint0.c1[capacitance]": 4.53e-13}
    path.write_text("v(vin) = 1.15x\n")
    with pytest.raises(BudgetError):
        decks.read_values(path)
    path.write_text("v(vin) = nan\n")
    with pytest.raises(BudgetError):
        decks.read_values(path)
    with pytest.raises(BudgetError):
        decks.read_values(tmp_path / "none.txt")


def test_feedback_factor_gives_cdet():
    frequency = np.array([1e2, 1e3, 1e4])
    vin = np.array([1.5, 1.5, 1.49 - 0.01j])
    beta = decks.feedback_factor(frequency, vin * (1.0 / 1.5), vin)
    assert beta == pytest.approx(1 / 1.5)
    with pytest.raises(BudgetError):
        decks.feedback_factor(frequency, vin * (1.2 + 0.3j), vin)


def write_tgate(path, on_current, off_current):
    names = [probe for pair in decks.SWITCHES.values() for probe in pair] + ["i(vs2_hold)"]
    frequency = [1.0, 1e4, 1e8]
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for f in frequency:
            row = [f]
            for name in names:
                if name == "i(vs2_hold)":
                    row += [1e-12, 2 * np.pi * f * 10e-15]
                else:
                    row += [on_current if name.endswith("_on)") else off_current, 1e-15 * f]
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_switch_resistances(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "POINTS", 3)
    write_tgate(tmp_path / "tgate_ac.txt", 1e-4, 1e-12)
    switches, capacitance = decks.read_switches(tmp_path)
    assert sorted(switches) == ["row", "s1", "s2", "s3", "s4", "sr"]
    assert switches["s3"].on_resistance == pytest.approx(1e4)
    assert switches["sr"].off_resistance == pytest.approx(1e12)
    assert capacitance == pytest.approx(10e-15, rel=1e-9, abs=0)

    write_tgate(tmp_path / "tgate_ac.txt", 1e-4, -1e-12)
    with pytest.raises(BudgetError):
        decks.read_switches(tmp_path)


# deck preparation

def write_deck(folder, text):
    deck = folder / "benches" / "noise" / "case.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(text)
    return deck


def test_header_and_netlist_follow_the_title(tmp_path):
    deck = write_deck(tmp_path, "case deck\n.include ../../cells/readout_bias.spice\n.option sparse\n"
                                ".control\nwrdata case_noise.txt all\nprint v(x) > case_op.txt\n.endc\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    lines = decks.prepare_deck(deck, run, tmp_path / "header.spice", tmp_path / "cells.spice").read_text().splitlines()
    assert lines[0] == "case deck"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert lines[3] == f".include {tmp_path / 'cells' / 'readout_bias.spice'}"
    assert lines[4:] == [".option sparse", ".control", "wrdata case_noise.txt all", "print v(x) > case_op.txt",
                         ".endc", ".end"]
    assert decks.outputs("\n".join(lines)) == ["case_noise.txt", "case_op.txt"]


def test_missing_deck_or_title_fails(tmp_path):
    with pytest.raises(BudgetError, match="missing deck"):
        decks.prepare_deck(tmp_path / "none.sp", tmp_path, tmp_path / "h", tmp_path / "n")
    deck = write_deck(tmp_path, ".include ../../cells/readout_bias.spice\n.end\n")
    with pytest.raises(BudgetError, match="title"):
        decks.prepare_deck(deck, tmp_path, tmp_path / "h", tmp_path / "n")


def test_stale_output_is_not_read_after_failed_run(tmp_path, monkeypatch):
    deck = tmp_path / "case.sp"
    deck.write_text("case\n.control\nwrdata case_noise.txt all\n.endc\n.end\n")
    (tmp_path / "case_noise.txt").write_text("left from an earlier run\n")

    def silent_ngspice(command, cwd, stdout, stderr):
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(decks.subprocess, "run", silent_ngspice)
    with pytest.raises(BudgetError, match="wrote no case_noise.txt"):
        decks.run_deck(deck)
    assert not (tmp_path / "case_noise.txt").exists()


@pytest.mark.parametrize("line", ["Error: no such plot named noise1", "Could not find include file x.spice"])
def test_ngspice_error_line_fails(line):
    with pytest.raises(BudgetError):
        decks.check_log(f"Circuit: case\n{line}\n", "case.sp")


def test_committed_decks_write_what_is_read():
    written = set()
    for name in decks.DECKS:
        text = (decks.DECK_FOLDER / f"{name}.sp").read_text()
        assert "set num_threads=1" in text
        assert ".option sparse" in text
        assert not text.splitlines()[0].startswith(".")
        written.update(decks.outputs(text))
    read = {f"{name}_op.txt" for name in decks.LEVELS} | set(decks.INSTANCES)
    read |= {"tgate_ac.txt", "a1_integrate_loop.txt", "series_resistor_noise.txt", "series_resistor_ac.txt"}
    read |= {f"bias_{node}_noise.txt" for node in decks.BIAS_NODES}
    for spec in decks.OPAMPS.values():
        read |= {spec["noise"], spec["ac"], spec["zout"]} | {file for file, _ in spec["bias"].values()}
    assert read <= written


def test_committed_follower_outputs_are_unloaded():
    # S1, S2, C1 and the bus load the followers in the budget's equations
    for name, outputs in (("sample", {"a2o": "xa2", "a4o": "xa4"}), ("a3_bus", {"out": "xa3"})):
        text = (decks.DECK_FOLDER / f"{name}.sp").read_text().lower()
        netlist = [line.split() for line in text.split(".control")[0].splitlines()[1:]]
        for node, instance in outputs.items():
            users = sorted(words[0] for words in netlist
                           if words and not words[0].startswith("*") and node in words[1:])
            assert users == [f"iz_{instance[1:]}", instance]


def test_committed_direct_decks_write_what_is_read():
    for name, deck in direct.DECKS.items():
        text = (decks.DECK_FOLDER / f"{name}.sp").read_text()
        assert "set num_threads=1" in text
        assert ".option sparse" in text
        assert {deck["noise"], f"{name}_op.txt"} <= set(decks.outputs(text))
    assert "direct_integrator_loop.txt" in decks.outputs((decks.DECK_FOLDER / "direct_integrator.sp").read_text())


# series resistor

KELVIN = 300.15
RESISTANCE = 998.8e3
SEGMENTS = ("xr1a", "xr1b", "xr1c", "xr1d")


def write_resistor(folder, resistance=RESISTANCE, scale=1.0, segments=SEGMENTS, low_excess=0.0):
    """A resistor's noise and ac runs on 1 Hz, 1 kHz and 1 MHz, its density split evenly over segments."""
    frequency = np.array([1.0, 1e3, 1e6])
    density = scale * switch_density(resistance, KELVIN) * np.array([1 + low_excess, 1.0, 0.5])
    names = ["frequency", "frequency", "inoise_spectrum"]
    columns = [frequency, frequency, np.sqrt(density)]
    for segment in segments:
        share = np.sqrt(density / len(segments))
        names += [f"onoise_r.{segment}.rbody", f"onoise_r.{segment}.rbody_thermal"]
        columns += [share, share]
    names.append("onoise_spectrum")
    columns.append(np.sqrt(density))
    with open(folder / "series_resistor_noise.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    with open(folder / "series_resistor_ac.txt", "w") as handle:
        handle.write("frequency v(s1a) v(s1a)\n")
        for f in frequency:
            handle.write(f"{f:.10e} {resistance:.10e} {-resistance * 1e-7 * f:.10e}\n")


@pytest.fixture
def three_points(monkeypatch):
    monkeypatch.setattr(decks, "POINTS", 3)


def test_resistor_density_is_four_k_t_r(tmp_path, three_points):
    write_resistor(tmp_path)
    resistor = decks.read_resistor(tmp_path, KELVIN)
    assert resistor.resistance == pytest.approx(RESISTANCE, rel=1e-9)
    assert resistor.density == pytest.approx(4 * 1.380649e-23 * KELVIN * RESISTANCE, rel=1e-9)
    assert resistor.density == pytest.approx(1.6556e-14, rel=1e-3)


@pytest.mark.parametrize("scale", [0.985, 1.015])
def test_resistor_density_within_tolerance_passes(tmp_path, three_points, scale):
    write_resistor(tmp_path, scale=scale)
    assert decks.read_resistor(tmp_path, KELVIN).density == pytest.approx(
        scale * switch_density(RESISTANCE, KELVIN), rel=1e-9)


@pytest.mark.parametrize("scale", [0.5, 2.0, 0.97, 1.03])
def test_resistor_density_off_thermal_fails(tmp_path, three_points, scale):
    write_resistor(tmp_path, scale=scale)
    with pytest.raises(BudgetError, match="4 k T R"):
        decks.read_resistor(tmp_path, KELVIN)


def test_resistor_read_at_the_wrong_temperature_fails(tmp_path, three_points):
    # the density of 27 C against the 85 C of ff_hot
    write_resistor(tmp_path)
    with pytest.raises(BudgetError, match="4 k T R"):
        decks.read_resistor(tmp_path, 358.15)


def test_resistor_with_excess_noise_at_low_frequency_fails(tmp_path, three_points):
    write_resistor(tmp_path, low_excess=0.1)
    with pytest.raises(BudgetError, match="4 k T R"):
        decks.read_resistor(tmp_path, KELVIN)


def test_resistor_with_negative_resistance_fails(tmp_path, three_points):
    # the probe current drawn out of the node instead of driven in
    write_resistor(tmp_path)
    edit_file(tmp_path / "series_resistor_ac.txt", lambda lines: [line.replace(" 9.988", " -9.988") for line in lines])
    with pytest.raises(BudgetError, match="Ohm"):
        decks.read_resistor(tmp_path, KELVIN)


def test_silent_resistor_segment_fails(tmp_path, three_points):
    write_resistor(tmp_path, segments=SEGMENTS[:3])
    with pytest.raises(BudgetError, match="xr1d"):
        decks.read_resistor(tmp_path, KELVIN)


@pytest.mark.parametrize("name", ["series_resistor_noise.txt", "series_resistor_ac.txt"])
def test_missing_resistor_output_fails(tmp_path, three_points, name):
    write_resistor(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BudgetError):
        decks.read_resistor(tmp_path, KELVIN)


def test_missing_resistor_deck_fails(tmp_path, monkeypatch):
    # every other deck is there and runs; the corner must still fail
    folder = tmp_path / "noise"
    shutil.copytree(decks.DECK_FOLDER, folder)
    (folder / "series_resistor.sp").unlink()
    monkeypatch.setattr(decks, "DECK_FOLDER", folder)
    monkeypatch.setattr(decks, "run_deck", lambda path: [])
    with pytest.raises(BudgetError, match="missing deck .*series_resistor.sp"):
        decks.measure_corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 27.0)


# committed decks against the pixel

PIXEL = decks.ROOT / "cells" / "pixel.spice"


def netlist_lines(path):
    text = path.read_text().lower().split(".control")[0]
    return [line.split() for line in text.splitlines()[1:] if line.strip() and not line.startswith("*")]


def test_resistor_deck_copies_the_pixel_segments():
    pixel = [words for words in netlist_lines(PIXEL) if words[0].startswith("xr1")]
    deck = [words for words in netlist_lines(decks.DECK_FOLDER / "series_resistor.sp") if words[0].startswith("xr1")]
    assert len(pixel) == 4
    assert [words[0] for words in deck] == list(SEGMENTS)
    assert [words[4:] for words in deck] == [words[4:] for words in pixel]
    for deck_words, pixel_words in zip(deck, pixel):
        assert deck_words[3] == "0" and pixel_words[3] == "vss"


def test_a3_wrapper_switches_its_drains_as_the_pixel_does():
    def drain_switches(lines, instance):
        found = []
        for words in lines:
            if words[-1] == "tgate" and words[0].startswith(instance):
                found.append(words[3])
        return sorted(found)

    pixel = drain_switches(netlist_lines(PIXEL), "xa3")
    wrapper = drain_switches(netlist_lines(decks.DECK_FOLDER / "a3_pixel.spice"), "x")
    assert pixel == ["phi_2", "phi_2", "sel", "sel"]
    assert wrapper == pixel


@pytest.mark.parametrize("name", ["a1_integrate", "direct_integrator"])
def test_c2_and_detector_return_to_a_quiet_reference(name):
    # vref carries the ac input, so C2 and the detector shunt sit on a still source at its level
    lines = netlist_lines(decks.DECK_FOLDER / f"{name}.sp")
    plates = {words[2] for words in lines if words[0].startswith("xc2")}
    shunt = {words[2] for words in lines if words[0] == "cdet"}
    assert plates == shunt == {"quiet"}
    [source] = [words for words in lines if words[0].startswith("v") and words[1] == "quiet"]
    assert source[2:] == ["0", "1.15"]


# op-amp leaves against the pixel

ALL_DECKS = list(decks.DECKS) + list(direct.DECKS)

# the op-amp instances of every deck and the subcircuit each must name
OPAMP_LEAVES = {
    "a1_integrate": {"xa1": "opamp_cascode"},
    "sample": {"xa2": "opamp", "xa4": "opamp_cascode"},
    "a3_bus": {"xa3": "a3_pixel"},
    "bias": {"xa1": "opamp_cascode", "xa2": "opamp", "xa3": "a3_pixel", "xa4": "opamp_cascode"},
    "direct_integrator": {"xa1": "opamp_cascode"},
    "direct_sampler": {"xa2": "opamp", "xa4": "opamp_cascode"},
    "direct_hold": {"xa3": "a3_pixel"},
    "tgate": {},
    "series_resistor": {},
}


def swap_leaf(path, instance, leaf):
    """A deck with one instance moved onto another op-amp leaf, its vcasc node added or dropped."""
    def edit(lines):
        edited = []
        for line in lines:
            words = line.split()
            if words and words[0].lower() == instance:
                nodes = words[1:-1]
                if leaf == "opamp_cascode":
                    nodes.append(nodes[0])
                elif words[-1] == "opamp_cascode":
                    nodes = nodes[:-1]
                line = " ".join([words[0]] + nodes + [leaf])
            edited.append(line)
        return edited
    edit_file(path, edit)


def test_pixel_places_the_cascoded_leaf_as_a1_and_a4():
    leaves = decks.instance_leaves(PIXEL.read_text().splitlines())
    assert {name: leaves[name] for name in ("xa1", "xa2", "xa3", "xa4")} == {
        "xa1": "opamp_cascode", "xa2": "opamp", "xa3": "opamp_bus", "xa4": "opamp_cascode"}


def test_a3_wrapper_holds_opamp_bus():
    lines = (decks.DECK_FOLDER / "a3_pixel.spice").read_text().splitlines()
    assert ".subckt a3_pixel" in lines[1]
    assert decks.instance_leaves(lines)["xa3"] == decks.WRAPPERS["a3_pixel"] == "opamp_bus"


@pytest.mark.parametrize("name", ALL_DECKS)
def test_committed_deck_uses_the_pixel_leaves(name):
    assert sorted(ALL_DECKS) == sorted(OPAMP_LEAVES)
    found = decks.check_leaves(decks.DECK_FOLDER / f"{name}.sp")
    assert {instance: leaf for instance, leaf in found.items() if instance.startswith("xa")} == OPAMP_LEAVES[name]


@pytest.mark.parametrize("name, instance, leaf", [
    (name, instance, "opamp" if leaf == "opamp_cascode" else "opamp_cascode")
    for name, instances in OPAMP_LEAVES.items() for instance, leaf in instances.items() if leaf != "a3_pixel"
])
def test_deck_on_the_wrong_leaf_fails(tmp_path, name, instance, leaf):
    deck = tmp_path / f"{name}.sp"
    shutil.copy(decks.DECK_FOLDER / f"{name}.sp", deck)
    swap_leaf(deck, instance, leaf)
    with pytest.raises(BudgetError, match=f"{instance} is {leaf}, where the pixel places"):
        decks.check_leaves(deck)


@pytest.mark.parametrize("instance", ["xa1", "xa4"])
def test_pixel_back_on_the_plain_leaf_fails_the_committed_decks(tmp_path, instance):
    # the same comparison the other way round, a pixel edit that the decks do not follow
    pixel = tmp_path / "pixel.spice"
    shutil.copy(PIXEL, pixel)
    swap_leaf(pixel, instance, "opamp")
    for name, instances in OPAMP_LEAVES.items():
        deck = decks.DECK_FOLDER / f"{name}.sp"
        if instance in instances:
            with pytest.raises(BudgetError, match=f"{instance} is opamp_cascode, where the pixel places opamp"):
                decks.check_leaves(deck, pixel)
        else:
            decks.check_leaves(deck, pixel)


def test_leaf_check_without_pixel_or_deck_fails(tmp_path):
    deck = decks.DECK_FOLDER / "a1_integrate.sp"
    with pytest.raises(BudgetError, match="missing"):
        decks.check_leaves(deck, tmp_path / "pixel.spice")
    with pytest.raises(BudgetError, match="missing"):
        decks.check_leaves(tmp_path / "none.sp")
    (tmp_path / "pixel.spice").write_text("* pixel\n.subckt pixel vdd vss\n.ends pixel\n")
    with pytest.raises(BudgetError, match="no instances"):
        decks.check_leaves(deck, tmp_path / "pixel.spice")
    (tmp_path / "pixel.spice").write_text("* pixel\nxa1 opamp_cascode\n")
    with pytest.raises(BudgetError, match="xa1"):
        decks.check_leaves(deck, tmp_path / "pixel.spice")


@pytest.mark.parametrize("module, name", [(decks, "a1_integrate"), (decks, "sample"), (decks, "bias"),
                                          (direct, "direct_integrator"), (direct, "direct_sampler")])
def test_corner_with_a_deck_on_the_wrong_leaf_fails(tmp_path, monkeypatch, module, name):
    # every deck is there and would run; the swapped one must stop the corner before ngspice
    folder = tmp_path / "noise"
    shutil.copytree(decks.DECK_FOLDER, folder)
    instance = next(instance for instance, leaf in OPAMP_LEAVES[name].items() if leaf == "opamp_cascode")
    swap_leaf(folder / f"{name}.sp", instance, "opamp")
    ran = []
    monkeypatch.setattr(module, "DECK_FOLDER", folder)
    monkeypatch.setattr(module, "run_deck", lambda path: ran.append(Path(path).stem))
    run = module.measure_corner if module is decks else module.direct_estimate
    with pytest.raises(BudgetError, match=f"{name}.sp: {instance} is opamp,"):
        run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 27.0)
    assert name not in ran


def sources(lines):
    """Voltage sources to ground by node, with their words after the nodes."""
    return {words[1]: words[3:] for words in lines if words[0].startswith("v") and words[2] == "0"}


@pytest.mark.parametrize("name", [name for name, instances in OPAMP_LEAVES.items()
                                  if "opamp_cascode" in instances.values()])
def test_cascode_gates_sit_on_a_quiet_reference(name):
    # vcasc is the last node; its source holds 1.15 V, has no ac and is never altered
    path = decks.DECK_FOLDER / f"{name}.sp"
    lines = netlist_lines(path)
    control = path.read_text().lower().split(".control")[1]
    held = sources(lines)
    gates = [words[-2] for words in lines if words[-1] == "opamp_cascode"]
    assert len(gates) == list(OPAMP_LEAVES[name].values()).count("opamp_cascode")
    for gate in gates:
        assert gate in held
        assert [word for word in held[gate] if word != "dc"] == ["1.15"]
        source = next(words[0] for words in lines if words[0].startswith("v") and words[1] == gate)
        assert f"alter {source} " not in control


def test_quiet_reference_check_sees_an_ac_input():
    lines = [line.split() for line in ("vref vref 0 dc 1.15 ac 1", "vquiet quiet 0 1.15")]
    held = sources(lines)
    assert [word for word in held["quiet"] if word != "dc"] == ["1.15"]
    assert [word for word in held["vref"] if word != "dc"] != ["1.15"]
