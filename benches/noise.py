#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.measure import MeasurementError, phase_margin, read_wrdata  # noqa: E402
from readout.noise_estimate import (  # noqa: E402
    NoiseError,
    combine,
    integrate_cds,
    integrate_psd,
    sampled_ktc,
)

CELL = ROOT / "cells" / "readout_bias.spice"

# The flicker noise of the once-sampled buffers grows as ln(fmax/fmin) and has no
# floor of its own. Drift faster than about a second is counted as noise, and slower
# drift is left to the dark-frame offset. A1 takes the cds weighting, which does not
# depend on this limit.
F_LOW = 1.0
F_HIGH = 100e6
POINTS_PER_DECADE = 20
POINTS = 8 * POINTS_PER_DECADE + 1

TINT = 100e-6
VREF = 1.15
VL = 0.55
IBIAS = 100e-9
OP_TOLERANCE = 0.05
ATTRIBUTION_TOLERANCE = 0.01

# mim sides in um for cint (two 14.9 um units) and 1.5 pF at nominal capacitance
CINT_SIDE = 21.1
CSAMPLE_SIDE = 27.2

# KLU breaks .noise, so the sparse solver is forced in case the header selects KLU
HEAD = Template("""\
* noise $name
.include $header
.include $netlist
.include $cell
.option sparse

vdd vdd 0 {vdd}
von phi_on 0 {vdd}
voff phi_off 0 0
$bias
$wires
""")

# The resistors named rhold set the dark operating point and are open and silent in
# .noise (ac=1e15 noisy=0). Without them the held nodes float, and leakage through
# the open switch moves vin by hundreds of mV.
BODIES = {
    "integrator": """\
vref vref 0 dc $vref ac 1
cdet det 0 0.5p
xa1 vref det vin vbn vbs vdd 0 opamp
xcint vin det sky130_fd_pr__cap_mim_m3_1 w=$cint_side l=$cint_side
xsr det vin phi_off vdd 0 tgate
rhold vin det 1meg ac=1e15 noisy=0
xs4 vin vh phi_on vdd 0 tgate
xc2 vh 0 sky130_fd_pr__cap_mim_m3_1 w=$csample_side l=$csample_side
""",
    "sampler": """\
vlevel level 0 dc $vref ac 1
xa2 level a2o a2o vbn vbs vdd 0 opamp
xs1 a2o v1 phi_on vdd 0 tgate
xa4 level a4o a4o vbn vbs vdd 0 opamp
xs2 a4o v2 phi_on vdd 0 tgate
xc1 v2 v1 sky130_fd_pr__cap_mim_m3_1 w=$csample_side l=$csample_side
""",
    "hold": """\
vl vl 0 dc $vl ac 1
xs3 vl v1 phi_on vdd 0 tgate
xc1 v2 v1 sky130_fd_pr__cap_mim_m3_1 w=$csample_side l=$csample_side
rhold v2 vl 1meg ac=1e15 noisy=0
xa3 v2 out out vbn vbs vdd 0 opamp_bus
cbus out 0 1p
""",
}

CONTROL = Template("""\
.control
set num_threads=1
op
print $probes > $op_file
noise $output $source dec $points_per_decade $f_low $f_high 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata $spectrum_file all
$extra.endc
.end
""")

# output, input source, operating-point checks, capacitors, and the source and
# weighting of each instance
#
# A1's spectrum on vh stands in for both of its samples. The second sample reaches C1
# through A2, whose band is a little narrower, so the a1 term is slightly high.
# A1 in reset is not run, because C2 samples after Sr opens and the cds removes what
# Sr and A1 froze on Cint. The switch terms are the switches' own share in the real
# sampling loop, which is less than kT/C where the buffer's output resistance is
# comparable with the switch's. The hold run counts A3 and S3 over the whole band,
# so the column reader is taken to be wider than A3 into the 1 pF bus.
DECKS = {
    "integrator": {
        "nodes": ("det", "vin", "vh"),
        "output": "v(vh)",
        "source": "vref",
        "levels": {"v(vin)": VREF, "v(vh)": VREF},
        "capacitors": {"c2": "@c.xc2.c1[capacitance]", "cint": "@c.xcint.c1[capacitance]"},
        "instances": {
            "xa1": ("a1", "cds"),
            "xsr": ("sr", "cds"),
            "xs4": ("ktc_c2", "band"),
            "xbias": ("bias", "cds"),
        },
        # a1's integrating loop gain, for the share of Sr's reset noise left when S4 opens
        "extra": "ac dec 20 1 1g\nwrdata loop_integrator.txt v(vref) v(det)\n",
    },
    "sampler": {
        "nodes": ("a2o", "a4o", "v1", "v2"),
        "output": "v(v2,v1)",
        "source": "vlevel",
        "levels": {"v(v1)": VREF, "v(v2)": VREF},
        "capacitors": {"c1": "@c.xc1.c1[capacitance]"},
        "instances": {
            "xa2": ("a2", "band"),
            "xa4": ("a4", "band"),
            "xs1": ("ktc_c1", "band"),
            "xs2": ("ktc_c1", "band"),
            "xbias": ("bias", "band"),
        },
    },
    "hold": {
        "nodes": ("v1", "v2", "out"),
        "output": "v(out)",
        "source": "vl",
        "levels": {"v(v2)": VL, "v(out)": VL},
        "capacitors": {},
        "instances": {
            "xa3": ("a3", "band"),
            "xs3": ("s3", "band"),
            "xbias": ("bias", "band"),
        },
    },
}

OPAMP_INSTANCES = ("xa1", "xa2", "xa3", "xa4")

DESCRIPTIONS = {
    "a1": "A1 integrating, noise gain on Cint, two samples, cds weighting",
    "a2": "A2 follower through S1 onto C1, one sample",
    "a4": "A4 follower through S2 onto C1, one sample",
    "a3": "A3 (opamp_bus) into the 1 pF bus, whole band, reader wider than A3",
    "ktc_c1": "S1 and S2 thermal noise left on C1 as S2 opens",
    "ktc_c2": "S4 thermal noise left on C2 as S4 opens",
    "s3": "S3 on, through C1 into v2 and A3, whole band",
    "sr": "Sr open during integration, cds weighting",
    "bias": "readout_bias, summed over the three runs",
    "sr_unsettled": "kT/Cint frozen as Sr opens, times the share A1 has not settled when S4 opens",
}

# phi_r falls at 9 us and phi_4 at 17 us
RESET_GAP = 8e-6


def subcircuit(text, name):
    """Port names and body lines of one .subckt, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise NoiseError(f"subcircuit {name} has no .ends")
    raise NoiseError(f"no subcircuit {name} in the cell netlist")


def bias_lines(text):
    # the 100 nA goes into the ibias port, which is also the tail gate vbn
    ports, _ = subcircuit(text, "readout_bias")
    nodes = {"ibias": "vbn", "vbs": "vbs", "vdd": "vdd", "vss": "0"}
    if sorted(ports) != sorted(nodes):
        raise NoiseError(f"readout_bias ports {' '.join(ports)} are not the expected ones")
    instance = " ".join(nodes[port] for port in ports)
    return f"ibias vdd vbn {IBIAS:g}\nxbias {instance} readout_bias"


def wire_lines(text, nodes):
    """The cell's estimated wire loads on the nets that a deck shares with it.

    A wire load to a net that the deck lacks goes to ground, since every such net
    is driven or is a supply.
    """
    try:
        _, body = subcircuit(text, "readout_cell")
    except NoiseError:
        return []
    lines = []
    for line in body:
        words = line.lower().split()
        if len(words) != 4 or not words[0].startswith("c"):
            continue
        first, second = words[1], words[2]
        if first not in nodes and second in nodes:
            first, second = second, first
        if first not in nodes:
            continue
        second = second if second in nodes else "0"
        lines.append(f"cwire_{words[0]} {first} {second} {words[3]}")
    return lines


def write_deck(name, folder, header, netlist):
    deck = DECKS[name]
    cell_text = CELL.read_text(errors="replace")
    wires = wire_lines(cell_text, deck["nodes"])
    values = {
        "bias": bias_lines(cell_text),
        "wires": "\n".join(wires),
        "name": name,
        "header": header,
        "netlist": netlist,
        "cell": CELL,
        "vref": f"{VREF:g}",
        "vl": f"{VL:g}",
        "cint_side": f"{CINT_SIDE:g}",
        "csample_side": f"{CSAMPLE_SIDE:g}",
        "probes": " ".join(list(deck["levels"]) + list(deck["capacitors"].values())),
        "op_file": f"op_{name}.txt",
        "output": deck["output"],
        "source": deck["source"],
        "points_per_decade": POINTS_PER_DECADE,
        "f_low": f"{F_LOW:g}",
        "f_high": f"{F_HIGH:g}",
        "spectrum_file": f"spectrum_{name}.txt",
        "extra": DECKS[name].get("extra", ""),
    }
    text = HEAD.substitute(values) + "\n" + Template(BODIES[name]).substitute(values) + "\n"
    text += CONTROL.substitute(values)
    path = folder / f"noise_{name}.sp"
    path.write_text(text)
    return path, len(wires)


def run_deck(path):
    folder = path.parent
    name = path.stem.removeprefix("noise_")

    # stale outputs would pass for a result after a failed run
    for stale in (f"op_{name}.txt", f"spectrum_{name}.txt", f"loop_{name}.txt"):
        (folder / stale).unlink(missing_ok=True)

    log = folder / f"noise_{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, stdout=stream,
            stderr=subprocess.STDOUT, timeout=600,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited {result.returncode} on {path.name}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "could not find" in line:
            raise NoiseError(f"ngspice reported '{line.strip()}' on {path.name}")
    return folder / f"op_{name}.txt", folder / f"spectrum_{name}.txt"


def read_values(path):
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"garbled value in {path}: {line.strip()}") from None
    return values


def device_totals(names):
    # each device's total density, without its per-mechanism parts (.id, .1overf, _thermal)
    devices = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = []
    for name in devices:
        if not any(name.startswith(other + ".") or name.startswith(other + "_")
                   for other in devices if other != name):
            totals.append(name)
    return totals


def instance_of(device):
    # m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt belongs to xa1
    parts = device.split(".")
    if len(parts) < 3:
        raise NoiseError(f"unexpected noise vector {device}")
    return parts[1]


def read_spectra(path, points=None):
    """Frequency, output density (V/sqrt(Hz)) and the density of each device, from wrdata."""
    if not Path(path).is_file():
        raise NoiseError(f"missing {path}")
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no spectrum")
    names = lines[0].split()
    if names[:1] != ["frequency"] or "onoise_spectrum" not in names:
        raise NoiseError(f"{path} has no frequency or onoise_spectrum column")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path} holds text where numbers should be") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise NoiseError(f"{path} rows do not match its {len(names)} columns")
    if points is not None and data.shape[0] != points:
        raise NoiseError(f"{path} holds {data.shape[0]} points, not {points}")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds nan or inf")

    frequency = data[:, 0]
    total = data[:, names.index("onoise_spectrum")]
    devices = {name[len("onoise") + 1:]: data[:, names.index(name)] for name in device_totals(names)}
    if not devices:
        raise NoiseError(f"{path} holds no device noise; the run needs pts_per_summary")
    return frequency, total, devices


def deck_terms(name, frequency, total, devices):
    deck = DECKS[name]

    # every device's noise must be attributed
    attributed = sum(density**2 for density in devices.values())
    mismatch = np.max(np.abs(attributed - total**2) / np.maximum(total**2, 1e-300))
    if mismatch > ATTRIBUTION_TOLERANCE:
        raise NoiseError(f"{name}: device densities miss {100 * mismatch:.1f} % of the output")

    # a behavioural stand-in has no transistor noise, and its estimate means nothing
    for instance in deck["instances"]:
        if not any(device.startswith(f"m.{instance}.") for device in devices):
            raise NoiseError(f"{name}: {instance} shows no transistor noise")

    spectra = {}
    for device, density in devices.items():
        instance = instance_of(device)
        if instance not in deck["instances"]:
            raise NoiseError(f"{name}: noise of {device} belongs to no source")
        spectra.setdefault(deck["instances"][instance], np.zeros_like(frequency))
        spectra[deck["instances"][instance]] += density**2

    # poly resistors inside an op-amp must show thermal noise
    for device, density in devices.items():
        if device.startswith("r.") and instance_of(device) in OPAMP_INSTANCES:
            if integrate_psd(frequency, density**2) <= 0:
                raise NoiseError(f"{name}: resistor {device} shows no thermal noise")

    variances = {}
    for (source, weighting), psd in spectra.items():
        if weighting == "cds":
            variance = integrate_cds(frequency, psd, TINT, tail=True)
        else:
            variance = integrate_psd(frequency, psd, tail=True)
        variances[source] = variances.get(source, 0.0) + variance
    return variances


def check_levels(name, values):
    for probe, level in DECKS[name]["levels"].items():
        if probe not in values:
            raise NoiseError(f"{name}: operating point has no {probe}")
        if abs(values[probe] - level) > OP_TOLERANCE:
            raise NoiseError(f"{name}: {probe} sits at {values[probe]:.3f} V, not near {level} V")


def environment():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
               if not os.environ.get(key)]
    if missing:
        raise NoiseError("environment lacks " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist, CELL):
        if not path.is_file():
            raise NoiseError(f"missing {path}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except ValueError:
        raise NoiseError("SIGNOFF_TEMP is not a number") from None
    return header, netlist, folder, kelvin


def integrating_tau(path):
    """Time constant of A1's integrating loop, 1 / (2 pi f_unity) of T = v(det) / (v(vref) - v(det))."""
    try:
        frequency, vectors = read_wrdata(path)
        det = vectors["v(det)"]
        _, unity = phase_margin(frequency.real, det / (vectors["v(vref)"] - det))
    except (MeasurementError, KeyError) as error:
        raise NoiseError(f"integrating loop of A1 unread: {error}") from None
    return 1 / (2 * np.pi * unity)


def main():
    header, netlist, folder, kelvin = environment()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    variances = {}
    capacitors = {}
    wires = {}
    for name in DECKS:
        deck, wires[name] = write_deck(name, folder, header, netlist)
        op_file, spectrum_file = run_deck(deck)
        values = read_values(op_file)
        check_levels(name, values)
        for label, probe in DECKS[name]["capacitors"].items():
            if not values.get(probe, 0) > 0:
                raise NoiseError(f"{name}: no capacitance for {label}")
            capacitors[label] = values[probe]
        frequency, total, devices = read_spectra(spectrum_file, POINTS)
        for source, variance in deck_terms(name, frequency, total, devices).items():
            variances[source] = variances.get(source, 0.0) + variance

    tau = integrating_tau(folder / "loop_integrator.txt")
    reset = np.sqrt(sampled_ktc(capacitors["cint"], kelvin))
    variances["sr_unsettled"] = (reset * np.exp(-RESET_GAP / tau)) ** 2

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)

    terms = {source: np.sqrt(variance) for source, variance in variances.items()}
    total, shares = combine(terms)

    print("dark noise: first direct estimate from leaf .noise runs, not yet the transfer-matrix budget")
    print(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, Tint {TINT * 1e6:g} us, "
          f".noise from {F_LOW:g} Hz to {F_HIGH / 1e6:g} MHz with a single-pole tail above")
    print("every term below comes from .noise, and the kT/C lines are analytic cross-checks only")
    print("wire loads taken from the cell netlist: "
          + ", ".join(f"{count} in {name}" for name, count in wires.items()))
    for source, share in shares:
        print(f"  {source:12s} {terms[source] * 1e6:8.1f} uV {share:6.1f} %  {DESCRIPTIONS[source]}")
    print(f"noise_fmin_hz = {F_LOW:g}")
    print(f"dark_uv_rms = {total * 1e6:.2f}")
    for source, share in shares:
        print(f"{source}_uv = {terms[source] * 1e6:.2f}")
        print(f"share_{source}_pct = {share:.2f}")
    for label in ("c1", "c2"):
        analytic = np.sqrt(sampled_ktc(capacitors[label], kelvin))
        print(f"ktc_{label}_analytic_uv = {analytic * 1e6:.2f}")
    print(f"tau_a1_integrate_us = {tau * 1e6:.4g}")
    print(f"ngspice cpu time {cpu:.2f} s")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, OSError, subprocess.SubprocessError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
