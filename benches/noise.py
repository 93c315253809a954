#!/usr/bin/env python3
import math
import os
import resource
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from budget import BudgetError  # noqa: E402
from budget.decks import measure_corner, signoff_environment  # noqa: E402
from budget.direct import direct_estimate, direct_total  # noqa: E402
from budget.equations import sampled_variance, switch_density  # noqa: E402
from budget.matrix import evaluate  # noqa: E402
from budget.sources import save_sources  # noqa: E402

TINT = 100e-6

DESCRIPTIONS = {
    "a1": "A1 (opamp_cascode) integrating, each of its two samples through its own transfer",
    "a2": "A2 (opamp) following vin through R1 and S1 onto C1",
    "a4": "A4 (opamp_cascode) holding the reset level through S2 onto C1",
    "a3": "A3 (opamp_bus) through the row switch on the 1 pF bus, reader wider than A3",
    "sr": "Sr open during integration",
    "sr_reset": "kT/Cint that A1 has not settled when S4 opens",
    "s1": "S1 on while C1 samples",
    "s2": "S2 on while C1 samples",
    "s3": "S3 on, through C1 onto v2",
    "s4": "S4 on while C2 samples",
    "r1": "R1, the 1 MOhm before S1, while C1 samples",
    "row": "row switch on, A3's output onto the bus",
    "bias": "readout_bias on vbn, vbs and vb_bus, into each op-amp with its sign",
}

# budget sources against the direct estimate's, summed in power where a row holds several
COMPARED = (
    ("a1", ("a1",), ("a1",)),
    ("a2", ("a2",), ("a2",)),
    ("a4", ("a4",), ("a4",)),
    ("a3", ("a3",), ("a3",)),
    ("s4", ("s4",), ("ktc_c2",)),
    ("s1_s2", ("s1", "s2"), ("ktc_c1",)),
    ("s3", ("s3",), ("s3",)),
    ("r1", ("r1",), ("r1",)),
    ("row", ("row",), ("row",)),
    ("bias", ("bias",), ("bias",)),
    ("sr", ("sr", "sr_reset"), ("sr", "sr_unsettled")),
)


def power_sum(terms, names):
    return math.sqrt(sum(terms.get(name, 0.0) ** 2 for name in names))


def print_comparison(result, direct_rms, direct):
    """Budget and direct estimate side by side, in uV rms."""
    print("against the direct estimate of the cell-configuration decks (benches/noise/direct_*.sp)")
    print(f"  {'source':9s} {'budget':>8s} {'direct':>8s} {'ratio':>6s}")
    rows = [("total", result.total, direct_rms)]
    rows += [(label, power_sum(result.terms, ours), power_sum(direct, theirs)) for label, ours, theirs in COMPARED]
    for label, budget, estimate in rows:
        ratio = f"{budget / estimate:6.2f}" if estimate > 0 else f"{'':6s}"
        print(f"  {label:9s} {budget * 1e6:8.2f} {estimate * 1e6:8.2f} {ratio}")
    print(f"direct_uv_rms = {direct_rms * 1e6:.2f}")
    for label, _, theirs in COMPARED:
        print(f"direct_{label}_uv = {power_sum(direct, theirs) * 1e6:.2f}")


def main():
    header, netlist, folder, celsius = signoff_environment()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    opamps, switches, resistors, bias, cell = measure_corner(header, netlist, folder, celsius)
    cell = replace(cell, tint=TINT)
    save_sources(folder / "sources.json", opamps, switches, resistors, bias, cell)
    result = evaluate(cell, opamps, switches, resistors, bias)
    direct_rms, direct, _ = direct_total(direct_estimate(header, netlist, folder, celsius), TINT)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)

    print("dark noise: a .noise estimate through the transfer matrix, since ngspice has no periodic noise analysis")
    print(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, Tint {TINT * 1e6:g} us, "
          f"leaf .noise from 1 Hz to 100 MHz with a single-pole tail above")
    print(f"Cint {cell.cint * 1e12:.3f} pF, Cdet {cell.cdet * 1e12:.3f} pF, C1 {cell.c1 * 1e12:.3f} pF, "
          f"C2 {cell.c2 * 1e12:.3f} pF, Cp2 {cell.cp2 * 1e15:.1f} fF, bus {cell.cbus * 1e12:g} pF")
    for name, share in result.shares:
        print(f"  {name:9s} {result.terms[name] * 1e6:8.2f} uV {share:6.2f} %  {DESCRIPTIONS[name]}")
    print(f"dark_uv_rms = {result.total * 1e6:.2f}")
    for name, share in result.shares:
        print(f"{name}_uv = {result.terms[name] * 1e6:.2f}")
        print(f"share_{name}_pct = {share:.2f}")
    for label, capacitance in (("c1", cell.c1), ("c2", cell.c2)):
        print(f"ktc_{label}_analytic_uv = {math.sqrt(sampled_variance(capacitance, cell.temperature)) * 1e6:.2f}")
    print(f"tau_a1_integrate_us = {cell.tau_integrator * 1e6:.4g}")
    r1 = resistors["r1"]
    print(f"r1_kohm = {r1.resistance * 1e-3:.2f}")
    print(f"r1_thermal_ratio = {r1.density / switch_density(r1.resistance, cell.temperature):.4f}")
    print(f"row_kohm = {switches['row'].on_resistance * 1e-3:.3f}")
    print_comparison(result, direct_rms, direct)
    print(f"ngspice cpu time {cpu:.2f} s")


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, OSError, subprocess.SubprocessError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
