import argparse
import dataclasses
import re
import sys
import tomllib

import numpy as np

from budget import BudgetError
from budget.integrate import F_HIGH, F_LOW
from budget.equations import switch_density
from budget.matrix import evaluate
from budget.sources import (
    OPAMP_NAMES,
    RESISTOR_NAMES,
    SWITCH_NAMES,
    Cell,
    OpAmp,
    Resistor,
    Switch,
    is_number,
    load_sources,
)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)

OPAMP_FIELDS = ("thermal", "flicker", "gbw", "gain_db")
SWITCH_FIELDS = ("on_resistance", "off_resistance")
TABLE_KEYS = ("opamp", "switch", "resistor", "cdet", "cp2")
TABLE_POINTS_PER_DECADE = 100
CELSIUS = 273.15


def spice_number(value, what="value"):
    """A number, or a string with a SPICE suffix (1.5p, 2.2k, 1meg)."""
    if is_number(value):
        return float(value)
    match = NUMBER.fullmatch(value.strip()) if isinstance(value, str) else None
    if not match:
        raise BudgetError(f"{what} {value!r} is not a number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SUFFIXES.get(suffix, 1.0)


def _per_name(section, names, fields, what):
    # one set of fields for every name, or one table for each name
    if not isinstance(section, dict):
        raise BudgetError(f"[{what}] is not a table")
    if set(section) == set(fields):
        entries = {name: section for name in names}
    elif set(section) == set(names):
        entries = section
    else:
        raise BudgetError(f"[{what}] holds neither {', '.join(fields)} nor one table for each of "
                          f"{', '.join(names)}")
    values = {}
    for name in names:
        entry = entries[name]
        if not isinstance(entry, dict) or set(entry) != set(fields):
            raise BudgetError(f"[{what}.{name}] must hold exactly {', '.join(fields)}")
        values[name] = [spice_number(entry[item], f"{what} {name} {item}") for item in fields]
    return values


def read_table(path):
    """Op-amps, switches, resistances, cdet and cp2 from a parameter table."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path} is not valid toml: {error}") from None
    if set(table) != set(TABLE_KEYS):
        raise BudgetError(f"{path} must hold exactly {', '.join(TABLE_KEYS)}")

    decades = round(np.log10(F_HIGH / F_LOW))
    frequency = np.logspace(np.log10(F_LOW), np.log10(F_HIGH), TABLE_POINTS_PER_DECADE * decades + 1)
    opamps = {name: OpAmp.from_table(frequency, *values)
              for name, values in _per_name(table["opamp"], OPAMP_NAMES, OPAMP_FIELDS, "opamp").items()}
    switches = {name: Switch(*values)
                for name, values in _per_name(table["switch"], SWITCH_NAMES, SWITCH_FIELDS, "switch").items()}
    resistances = table["resistor"]
    if not isinstance(resistances, dict) or set(resistances) != set(RESISTOR_NAMES):
        raise BudgetError(f"[resistor] must hold exactly {', '.join(RESISTOR_NAMES)}")
    resistances = {name: spice_number(resistances[name], f"resistor {name}") for name in RESISTOR_NAMES}
    return opamps, switches, resistances, spice_number(table["cdet"], "cdet"), spice_number(table["cp2"], "cp2")


def _arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m budget",
        description="Transfer-matrix noise budget of the readout cell at the column bus.")
    given = parser.add_mutually_exclusive_group(required=True)
    given.add_argument("--table", help="op-amp and switch parameters (toml)")
    given.add_argument("--sources", help="sources written by save_sources (json)")
    parser.add_argument("--cint", help="integration capacitor, F")
    parser.add_argument("--c1", help="transfer capacitor, F")
    parser.add_argument("--c2", help="reset sampling capacitor, F (default c1)")
    parser.add_argument("--tint", help="integration time, s")
    parser.add_argument("--temp", help="temperature, C (default 27 with a table)")
    return parser.parse_args(argv)


def _setup(arguments):
    changes = {}
    for name in ("cint", "c1", "c2", "tint"):
        value = getattr(arguments, name)
        if value is not None:
            changes[name] = spice_number(value, name)
    if "c1" in changes and "c2" not in changes:
        changes["c2"] = changes["c1"]
    if arguments.temp is not None:
        changes["temperature"] = spice_number(arguments.temp, "temp") + CELSIUS

    if arguments.sources is not None:
        opamps, switches, resistors, bias, cell = load_sources(arguments.sources)
        return dataclasses.replace(cell, **changes), opamps, switches, resistors, bias

    missing = [f"--{name}" for name in ("cint", "c1", "tint") if name not in changes]
    if missing:
        raise BudgetError(f"a table needs {', '.join(missing)}")
    opamps, switches, resistances, cdet, cp2 = read_table(arguments.table)
    changes.setdefault("temperature", 27 + CELSIUS)

    # a table gives resistances, whose noise is taken as thermal at the cell's temperature
    resistors = {name: Resistor(value, switch_density(value, changes["temperature"]))
                 for name, value in resistances.items()}
    return Cell(cdet=cdet, cp2=cp2, **changes), opamps, switches, resistors, None


def main(argv=None):
    arguments = _arguments(argv)
    try:
        cell, opamps, switches, resistors, bias = _setup(arguments)
        result = evaluate(cell, opamps, switches, resistors, bias)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print(f"Cint {cell.cint * 1e12:g} pF, C1 {cell.c1 * 1e12:g} pF, C2 {cell.c2 * 1e12:g} pF, "
          f"Cdet {cell.cdet * 1e12:g} pF, Cp2 {cell.cp2 * 1e15:g} fF, Tint {cell.tint * 1e6:g} us, "
          f"{cell.temperature - CELSIUS:g} C")
    print(f"total {result.total * 1e6:.2f} uV rms")
    print(f"{'source':10s} {'uV rms':>8s} {'share %':>8s}")
    for name, share in result.shares:
        print(f"{name:10s} {result.terms[name] * 1e6:8.2f} {share:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
