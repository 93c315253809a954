import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "mim_extraction")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import mim_extraction  # noqa: E402
from mim_extraction import MimError, pair  # noqa: E402

FF = 1e-15


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def capacitor(text, name):
    values = [value for _, found, _, _, value in mim_extraction.read_capacitors(text) if found == name]
    assert len(values) == 1
    return values[0]


@pytest.mark.parametrize("text, value", [
    ("5.9229e-14", 5.9229e-14), ("22.3101f", 22.3101e-15), ("1.5P", 1.5e-12), ("2meg", 2e6), ("-3", -3.0)])
def test_spice_values(text, value):
    assert mim_extraction.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["72.5x", "f", "1e", "nan"])
def test_garbled_value_fails(text):
    with pytest.raises(MimError):
        mim_extraction.spice_value(text)


def test_two_units_removed_leave_a_third():
    text, rows = mim_extraction.correct(case("extracted.spice"), {pair("det", "vin"): 2 * 20 * FF})
    assert capacitor(text, "Cw0") == pytest.approx(20 * FF)
    assert "Cw0 vin det 2e-14" in text.splitlines()
    assert rows == [(("det", "vin"), pytest.approx(60 * FF), pytest.approx(40 * FF), pytest.approx(20 * FF))]
    assert capacitor(text, "Cw1") == pytest.approx(72.5 * FF)
    assert capacitor(text, "Cw2") == pytest.approx(0.12 * FF)


@pytest.mark.parametrize("removals", [
    {pair("vin", "det"): 40.6 * FF, pair("v2", "v1"): 66.9 * FF},
    {pair("det", "vin"): 40.6 * FF, pair("v1", "v2"): 66.9 * FF}])
def test_each_pair_loses_its_own_overlap_in_either_order(removals):
    text, rows = mim_extraction.correct(case("extracted.spice"), removals)
    assert capacitor(text, "Cw0") == pytest.approx(19.4 * FF)
    assert capacitor(text, "Cw1") == pytest.approx(5.6 * FF)
    assert [row[0] for row in rows] == [("det", "vin"), ("v1", "v2")]


def test_missing_pair_fails():
    with pytest.raises(MimError, match="no capacitor between det and v2"):
        mim_extraction.correct(case("extracted.spice"), {pair("v2", "det"): 1 * FF})


def test_result_below_zero_fails():
    with pytest.raises(MimError, match="less than"):
        mim_extraction.correct(case("extracted.spice"), {pair("det", "vin"): 60.1 * FF})


def test_duplicate_pair_fails():
    text = case("extracted.spice").replace(".ends cell", "Cw3 det vin 1e-15\n.ends cell")
    with pytest.raises(MimError, match="two capacitors"):
        mim_extraction.correct(text, {pair("det", "vin"): 1 * FF})


def test_garbled_netlist_fails():
    with pytest.raises(MimError, match="line 4"):
        mim_extraction.correct(case("garbled.spice"), {pair("det", "vin"): 1 * FF})


def test_continued_capacitor_fails():
    text = case("extracted.spice").replace("Cw0 vin det 6e-14", "Cw0 vin det\n+ 6e-14")
    with pytest.raises(MimError, match="continuation"):
        mim_extraction.correct(text, {pair("det", "vin"): 1 * FF})


def test_capacitor_without_value_fails():
    with pytest.raises(MimError, match="two nets and a value"):
        mim_extraction.read_capacitors("Cw0 det vin\n")


def test_units_counted_through_the_hierarchy():
    subcircuits = mim_extraction.read_subcircuits([case("schematic.spice")])
    units = mim_extraction.count_units(subcircuits, "cell")
    assert units == {("det", "vin"): [14.9, 14.9], ("v1", "v2"): [15.65], ("vbs", "vss"): [15.65],
                     ("vss", "xbias_inner"): [15.65]}


def test_lone_unit_overlap():
    assert mim_extraction.plate_overlap(case("lone_unit.spice")) == pytest.approx(22.3101 * FF)


def test_lone_unit_without_plate_capacitor_fails():
    text = case("lone_unit.spice").replace("C0 m3_n1751_n1605# c1_n1711_n1565# 22.3101f\n", "")
    with pytest.raises(MimError, match="no capacitor"):
        mim_extraction.plate_overlap(text)


def test_replace_subcircuit_swaps_only_its_own_block():
    cells = ".subckt bias a b\nC0 a b 1f\n.ends bias\n\n.subckt pixel a b\nC1 a b 2f\n.ends pixel\n"
    corrected = "* extracted\n.subckt pixel a b\nC1 a b 0.5f\n.ends pixel\n"
    text = mim_extraction.replace_subcircuit(cells, "pixel", corrected)
    assert "C1 a b 0.5f" in text and "C1 a b 2f" not in text
    assert "C0 a b 1f" in text


def test_replace_subcircuit_without_the_block_fails():
    with pytest.raises(MimError):
        mim_extraction.replace_subcircuit(".subckt bias a b\n.ends bias\n", "pixel", ".subckt pixel a\n.ends pixel\n")
