#!/usr/bin/env python3
"""Measure the plate-to-plate overlap that Magic adds to a lone MIM unit, and rerun the frame without it.

usage: tools/mim_extraction.py [RUN_FOLDER [--doc OUTPUT.rst]]
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "mim_extraction"
SCHEMATICS = (ROOT / "cells" / "readout_bias.spice", ROOT / "cells" / "pixel.spice")
TOPS = ("pixel", "readout_bias")
UNIT = "sky130_fd_pr__cap_mim_m3_1"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
MODELS = PDK / "libs.tech" / "combined" / "continuous"

sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)

DRAW = """\
set unit [magic::gencell_makecell sky130::{unit} w {width} l {width}]
load lone
box values 0 0 0 0
getcell $unit child 0 0
select top cell
flatten flat
load flat
gds write flat.gds
quit -noprompt
"""

# the commands of signoff's own extraction script, so that the lone unit is
# extracted with exactly the overlap rules that the signed-off cell was
EXTRACT = """\
crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "flat"] eq 0}} {{ error {{the cell was not read}} }}
load "flat"
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""

MODEL_DECK = """\
mim unit capacitance of the model at tt
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {models}/parameters_fet_tt.spice
.include {models}/parameters_res_nom.spice
.include {models}/parameters_cap_nom.spice
.include {models}/models_global.spice
.include {models}/models_capacitors.spice
vplate top 0 0
{units}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


class MimError(RuntimeError):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise MimError(f"not a number: {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def pair(first, second):
    return tuple(sorted((first.lower(), second.lower())))


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, as (line number, text)."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


# schematic units

def read_subcircuits(texts):
    """Ports and instance lines of every .subckt in the texts, by lower-case name."""
    subcircuits = {}
    current = None
    for text in texts:
        for _, line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = subcircuits[words[1]] = {"ports": [w for w in words[2:] if "=" not in w],
                                                   "instances": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current["instances"].append(words)
    return subcircuits


def count_units(subcircuits, name, nets=None, prefix=""):
    """Sizes of the MIM units on each plate net pair of a subcircuit, its own subcircuits included.

    Nets inside an instance get the instance name in front (xbias/n becomes xbias_n), as in
    the flat extraction.
    """
    block = subcircuits[name]
    nets = nets or {port: port for port in block["ports"]}
    units = {}
    for words in block["instances"]:
        connections = [w for w in words[1:] if "=" not in w]
        model = connections.pop()
        here = [nets.get(net, prefix + net) for net in connections]
        if model == UNIT.lower():
            if len(here) != 2:
                raise MimError(f"{words[0]} has {len(here)} plates")
            sizes = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if sizes.get("w") != sizes.get("l"):
                raise MimError(f"{words[0]} is not square (w={sizes.get('w')}, l={sizes.get('l')})")
            if here[0] != here[1]:
                units.setdefault(pair(*here), []).append(float(sizes["w"]))
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(here):
                raise MimError(f"{words[0]} connects {len(here)} nets to {model}'s {len(ports)} ports")
            inner = count_units(subcircuits, model, dict(zip(ports, here)), f"{prefix}{words[0]}_")
            for key, sizes in inner.items():
                units.setdefault(key, []).extend(sizes)
    return units


# extracted netlist

def read_capacitors(text):
    """Every capacitor of an extracted netlist as (line number, name, net, net, farads)."""
    capacitors = []
    for number, line in logical_lines(text):
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) != 4:
            raise MimError(f"line {number}: a capacitor needs two nets and a value: {line}")
        try:
            value = spice_value(words[3])
        except MimError as error:
            raise MimError(f"line {number}: {error}") from None
        capacitors.append((number, words[0], words[1], words[2], value))
    return capacitors


def correct(text, removals):
    """The netlist with each plate pair's capacitor lowered by its removal in farads.

    Returns the new text and one row (nets, extracted, removed, left) per pair.
    """
    found = {}
    for number, name, first, second, value in read_capacitors(text):
        key = pair(first, second)
        if key in removals:
            if key in found:
                raise MimError(f"two capacitors between {key[0]} and {key[1]}")
            found[key] = (number, name, first, second, value)

    lines = text.splitlines()
    rows = []
    for key, removed in sorted(removals.items()):
        if key not in found:
            raise MimError(f"no capacitor between {key[0]} and {key[1]}")
        number, name, first, second, value = found[key]
        if number < len(lines) and lines[number].startswith("+"):
            raise MimError(f"{name} runs on over a continuation line")
        left = value - removed
        if left < 0:
            raise MimError(f"{name} between {key[0]} and {key[1]} holds {value * 1e15:.2f} fF, "
                           f"less than the {removed * 1e15:.2f} fF to remove")
        lines[number - 1] = f"{name} {first} {second} {left:.6g}"
        rows.append((key, value, removed, left))
    return "\n".join(lines) + "\n", rows


# lone unit in magic

def run(command, folder, log):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MimError(f"{command[0]} exited {result.returncode}, see {folder / log}")


def magic(folder, script, log):
    (folder / f"{log}.tcl").write_text(script)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{log}.tcl"], folder, f"{log}.log")


def lone_overlap(width):
    """Overlap in farads that Magic extracts between the plates of a lone unit of the given width."""
    folder = BUILD / f"unit_{width:g}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    magic(folder, DRAW.format(unit=UNIT, width=width), "draw")
    magic(folder, EXTRACT.format(gds=folder / "flat.gds"), "extract")
    if "SCRIPT FINISHED" not in (folder / "extract.log").read_text():
        raise MimError(f"magic did not finish the extraction, see {folder / 'extract.log'}")

    try:
        return plate_overlap((folder / "flat.spice").read_text())
    except MimError as error:
        raise MimError(f"{folder / 'flat.spice'}: {error}") from None


def plate_overlap(text):
    """Capacitance between the two plates of the one MIM unit in an extracted netlist."""
    plates = [line.split()[1:3] for _, line in logical_lines(text)
              if line[0] in "xX" and UNIT in line.split()]
    if len(plates) != 1:
        raise MimError(f"{len(plates)} MIM units, not one")
    plates = pair(*plates[0])
    overlap = [value for _, _, first, second, value in read_capacitors(text) if pair(first, second) == plates]
    if not overlap:
        raise MimError("no capacitor between the plates")
    return sum(overlap)


def model_capacitance(widths):
    """Capacitance in farads of the kit's model at tt for each width, from an ngspice operating point."""
    folder = BUILD / "model"
    folder.mkdir(parents=True, exist_ok=True)
    units = "\n".join(f"xunit{index} top 0 {UNIT} w={width:g} l={width:g}" for index, width in enumerate(widths))
    prints = "\n".join(f"print @c.xunit{index}.c1[capacitance]" for index in range(len(widths)))
    (folder / "model.sp").write_text(MODEL_DECK.format(models=MODELS, units=units, prints=prints))
    run(["ngspice", "-b", "model.sp"], folder, "model.log")
    log = (folder / "model.log").read_text()
    found = re.findall(r"^@c\.xunit(\d+)\.c1\[capacitance\] = (\S+)$", log, re.MULTILINE)
    values = {int(index): float(value) for index, value in found}
    if sorted(values) != list(range(len(widths))):
        raise MimError(f"ngspice printed {len(values)} of {len(widths)} capacitances, see {folder / 'model.log'}")
    return [values[index] for index in range(len(widths))]


# frame rerun

def replace_subcircuit(text, name, replacement):
    """text with the subcircuit name swapped for the one that replacement holds."""
    pattern = re.compile(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = pattern.findall(text)
    new = pattern.findall(replacement)
    if len(found) != 1 or len(new) != 1:
        raise MimError(f"expected one subcircuit {name} in each netlist, found {len(found)} and {len(new)}")
    return pattern.sub(lambda _: new[0], text)


def frame_rerun(run_folder, netlist):
    """net_fullscale_v of the run folder's own frame deck at tt, with the given cells netlist."""
    deck = (Path(run_folder) / "spec" / "frame" / "tt" / "run.sp").read_text()
    if deck.count(".include cells.spice\n") != 1:
        raise MimError(f"{run_folder}: the frame deck does not include cells.spice exactly once")
    if "set num_threads=1" not in deck:
        raise MimError(f"{run_folder}: the frame deck does not set num_threads=1")
    folder = BUILD / "frame_tt"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck.replace(".include cells.spice\n", f".include {netlist}\n"))
    run(["ngspice", "-b", "run.sp"], folder, "run.log")
    return post.frame(str(folder))["net_fullscale_v"]


def write_doc(output, command, units, rows, signed_off, corrected):
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [
        "MIM overlap in the extraction",
        "=============================",
        "",
        f"Generated by tools/mim_extraction.py at commit {commit}, with the command",
        f"``{command}`` (make mim-check).",
        "",
        "Cint, C1, C2 and the bias decoupling are arrays of 0.5 pF cap_mim_m3_1 units. The extraction",
        "that signoff simulates counts the metal4 to metal3 overlap between the plates of every unit",
        "as a parasitic capacitor, on top of the model's capacitance, because Magic keeps the MIM",
        "layer in a plane of its own. A lone unit of each size was drawn by the kit's generator and",
        "extracted with the Magic commands that signoff uses, and its overlap is given below against the",
        "model at tt.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Unit (um)",
        "     - Model (fF)",
        "     - Overlap (fF)",
        "     - Overlap (%)",
    ]
    for width, model, overlap in units:
        lines += [f"   * - {width:g} x {width:g}", f"     - {model * 1e15:.2f}", f"     - {overlap * 1e15:.2f}",
                  f"     - {100 * overlap / model:.2f}"]
    lines += [
        "",
        "The overlap of each unit was removed from the parasitic capacitor between its plates in the",
        "signed-off extractions of the pixel and its bias, with the units counted from the schematic. The",
        "cap_mim_m3_2 Miller capacitors of the op-amps are left as extracted.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        "     - Plates",
        "     - Units",
        "     - Extracted (fF)",
        "     - Removed (fF)",
        "     - Left (fF)",
    ]
    for cell, key, count, value, removed, left in rows:
        lines += [f"   * - {cell}", f"     - {key[0]}, {key[1]}", f"     - {count}", f"     - {value * 1e15:.2f}",
                  f"     - {removed * 1e15:.2f}", f"     - {left * 1e15:.2f}"]
    lines += [
        "",
        "The frame deck of the same sign-off run was then run again at tt on the corrected netlist",
        "with plain ngspice.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Extraction",
        "     - net_fullscale_v (V)",
        "   * - As signed off",
        f"     - {signed_off:.4f}",
        "   * - Overlap removed",
        f"     - {corrected:.4f}",
    ]
    Path(output).write_text("\n".join(lines) + "\n")


def main(argv):
    arguments = argv[1:]
    output = None
    if "--doc" in arguments:
        index = arguments.index("--doc")
        output = arguments[index + 1] if index + 1 < len(arguments) else None
        del arguments[index:index + 2]
        if output is None:
            print(__doc__, file=sys.stderr)
            return 2
    if len(arguments) > 1 or (output and not arguments):
        print(__doc__, file=sys.stderr)
        return 2

    try:
        subcircuits = read_subcircuits(path.read_text() for path in SCHEMATICS)
        units = {top: count_units(subcircuits, top) for top in TOPS}
        widths = sorted({width for cell in units.values() for sizes in cell.values() for width in sizes}, reverse=True)
        models = model_capacitance(widths)
        overlaps = {}
        table = []
        for width, model in zip(widths, models):
            overlaps[width] = lone_overlap(width)
            table.append((width, model, overlaps[width]))
            print(f"mim {width:g} um: model_ff={model * 1e15:.2f}, overlap_ff={overlaps[width] * 1e15:.2f}, "
                  f"overlap_pct={100 * overlaps[width] / model:.2f}")
        if not arguments:
            return 0

        run_folder = Path(arguments[0])
        cells = (run_folder / "spec" / "frame" / "tt" / "cells.spice").read_text()
        rows = []
        for top in TOPS:
            removals = {key: sum(overlaps[width] for width in sizes) for key, sizes in units[top].items()}
            text, found = correct((run_folder / "netlists" / f"{top}.spice").read_text(), removals)
            rows += [(top, key, len(units[top][key]), value, removed, left) for key, value, removed, left in found]
            cells = replace_subcircuit(cells, top, text)
        for cell, key, count, value, removed, left in rows:
            print(f"plates {cell} {key[0]} {key[1]}: units={count}, extracted_ff={value * 1e15:.2f}, "
                  f"removed_ff={removed * 1e15:.2f}, left_ff={left * 1e15:.2f}")
        netlist = BUILD / "cells.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(cells)

        signed_off = post.frame(str(run_folder / "spec" / "frame" / "tt"))["net_fullscale_v"]
        corrected = frame_rerun(run_folder, netlist)
        print(f"frame tt: net_fullscale_v={corrected:.5g} without the overlap, {signed_off:.5g} as signed off")
        if output:
            command = " ".join(["python3", "tools/mim_extraction.py", *argv[1:]])
            write_doc(output, command, table, rows, signed_off, corrected)
            print(f"written to {output}")
    except (MimError, post.MeasurementError, OSError) as error:
        print(f"mim_extraction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
