import os
import re
import subprocess
from pathlib import Path

import numpy as np

from budget import BudgetError
from budget.equations import switch_density
from budget.sources import Bias, Cell, OpAmp, Resistor, Switch
from readout.measure import MeasurementError, phase_margin, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK_FOLDER = ROOT / "benches" / "noise"

# Every .noise and .ac run is dec 20 from 1 Hz to 100 MHz. The flicker noise of the
# once-sampled buffers grows as ln(fmax/fmin), so drift slower than about a second is
# left to the dark-frame offset.
POINTS = 161

TINT = 100e-6
VREF = 1.15
VL = 0.55
OP_TOLERANCE = 0.05
ATTRIBUTION_TOLERANCE = 0.01
TRANSFER_TOLERANCE = 1e-3

# where Cint and Cdet divide as capacitors, clear of Sr's leakage and A1's band
BETA_FREQUENCY = 1e3
CAPACITANCE_FREQUENCY = 1e4

DECKS = ("a1_integrate", "sample", "a3_bus", "tgate", "bias", "series_resistor")

# held nodes and their dark levels
LEVELS = {
    "a1_integrate": {"v(det)": VREF, "v(vin)": VREF, "v(vh)": VREF},
    "sample": {"v(a2o)": VREF, "v(a4o)": VREF},
    "a3_bus": {"v(out)": VL},
    "bias": {"v(a1o)": VREF, "v(a2o)": VREF, "v(a4o)": VREF, "v(out)": VL},
    "series_resistor": {"v(s1a)": VREF},
}


BIAS_NODES = ("vbn", "vbs", "vb_bus")


def opamp_runs(prefix, name, nodes, pins=("vbn", "vbs")):
    """File names and probes of one op-amp's runs: input, inverting input and output
    nodes, and for each bias pin the two ends of its series source. The zout run drives
    1 A of ac into the output with every input at ac 0."""
    return {
        "instance": f"x{name}",
        "noise": f"{prefix}_noise.txt",
        "ac": f"{prefix}_ac.txt",
        "zout": f"{prefix}_zout.txt",
        "nodes": nodes,
        "bias": {pin: (f"{prefix}_{pin}.txt", (f"v({pin}_{name})", f"v({pin})")) for pin in pins},
    }


# A3's tail gate is the bias block's own vb_bus branch
OPAMPS = {
    "a1": opamp_runs("a1_integrate", "a1", ("v(vref)", "v(det)", "v(vin)")),
    "a2": opamp_runs("sample_a2", "a2", ("v(a2in)", "v(a2o)", "v(a2o)")),
    "a4": opamp_runs("sample_a4", "a4", ("v(a4in)", "v(a4o)", "v(a4o)")),
    "a3": opamp_runs("a3_bus", "a3", ("v(a3in)", "v(out)", "v(out)"), ("vb_bus", "vbs")),
}

# subcircuit instances that each noise file must show as transistors
INSTANCES = {
    "a1_integrate_noise.txt": ("xa1", "xsr", "xs4", "xbias"),
    "sample_a2_noise.txt": ("xa2", "xa4", "xbias"),
    "sample_a4_noise.txt": ("xa2", "xa4", "xbias"),
    "a3_bus_noise.txt": ("xa3", "xbias"),
    "bias_vbn_noise.txt": ("xa1", "xa2", "xa3", "xa4", "xbias"),
    "bias_vbs_noise.txt": ("xa1", "xa2", "xa3", "xa4", "xbias"),
    "bias_vb_bus_noise.txt": ("xa1", "xa2", "xa3", "xa4", "xbias"),
}

# current in the a side source of each switch in the tgate deck, on and off
SWITCHES = {name: (f"i(v{name}_on)", f"i(v{name}_off)") for name in ("sr", "s1", "s2", "s3", "s4", "row")}

# the series resistor's segments, its probe node, and where it is read
RESISTOR_SEGMENTS = ("xr1a", "xr1b", "xr1c", "xr1d")
RESISTOR_NODE = "v(s1a)"
RESISTOR_FREQUENCY = 1e3
RESISTOR_TOLERANCE = 0.02

CAPACITORS = {
    "cint": ("@c.xcint0.c1[capacitance]", "@c.xcint1.c1[capacitance]"),
    "c2": ("@c.xc2a.c1[capacitance]", "@c.xc2b.c1[capacitance]", "@c.xc2c.c1[capacitance]"),
    "c1": ("@c.xc1a.c1[capacitance]", "@c.xc1b.c1[capacitance]", "@c.xc1c.c1[capacitance]"),
}

# the pixel that every deck copies, and each deck wrapper with the pixel leaf it stands for
PIXEL = ROOT / "cells" / "pixel.spice"
WRAPPERS = {"a3_pixel": "opamp_bus"}

OUTPUT_LINE = re.compile(r"^\s*(?:wrdata\s+(\S+)|print\b.*>\s*(\S+))", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^(\.include|\.lib)\s+(\S+)(.*)$", re.IGNORECASE)


def signoff_environment():
    """Header, netlist, run folder and temperature in C that signoff hands a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
               if not os.environ.get(key)]
    if missing:
        raise BudgetError("environment lacks " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BudgetError(f"missing {path}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BudgetError("SIGNOFF_TEMP is not a number") from None
    return header, netlist, folder, celsius


# deck preparation

def outputs(text):
    """Files that a deck writes with wrdata or print."""
    files = []
    for line in text.splitlines():
        match = OUTPUT_LINE.match(line)
        if match:
            files.append(match.group(1) or match.group(2))
    return files


def prepare_deck(source, folder, header, netlist):
    """Copy one committed deck into folder with the corner's header and netlist."""
    source = Path(source)
    if not source.is_file():
        raise BudgetError(f"missing deck {source}")
    lines = source.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BudgetError(f"{source} has no title line")

    body = []
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            path = (source.parent / match.group(2)).resolve()
            line = f"{match.group(1)} {path}{match.group(3)}"
        body.append(line)

    text = "\n".join([lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"] + body)
    target = Path(folder) / source.name
    target.write_text(text + "\n")
    return target


def instance_leaves(lines):
    """Subcircuit of every x instance in netlist lines, by instance name, up to .control."""
    leaves = {}
    for line in lines:
        words = line.lower().split()
        if words[:1] == [".control"]:
            break
        if not words or not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise BudgetError(f"instance {words[0]} names no nodes and subcircuit")
        leaves[words[0]] = positional[-1]
    return leaves


def check_leaves(deck, pixel=PIXEL):
    """Every instance that a deck shares by name with the pixel must use the pixel's leaf."""
    deck, pixel = Path(deck), Path(pixel)
    for path in (deck, pixel):
        if not path.is_file():
            raise BudgetError(f"missing {path}")
    expected = instance_leaves(pixel.read_text().splitlines())
    if not expected:
        raise BudgetError(f"{pixel} holds no instances")

    # the title line is never an instance
    found = instance_leaves(deck.read_text().splitlines()[1:])
    for instance in sorted(set(found) & set(expected)):
        leaf = WRAPPERS.get(found[instance], found[instance])
        if leaf != expected[instance]:
            raise BudgetError(f"{deck.name}: {instance} is {found[instance]}, "
                              f"where the pixel places {expected[instance]}")
    return found


def run_deck(path):
    """Run one prepared deck in its folder and return the files it wrote."""
    path = Path(path)
    folder = path.parent
    files = [folder / name for name in outputs(path.read_text())]
    if not files:
        raise BudgetError(f"{path.name} writes no output")

    # stale outputs would pass for a result after a failed run
    for stale in files:
        stale.unlink(missing_ok=True)

    log = folder / f"{path.stem}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    check_log(log.read_text(errors="replace"), path.name)
    if result.returncode != 0:
        raise BudgetError(f"ngspice exited {result.returncode} on {path.name}, see {log}")
    for file in files:
        if not file.is_file():
            raise BudgetError(f"{path.name} wrote no {file.name}")
    return files


def check_log(text, name):
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "could not find" in line.lower():
            raise BudgetError(f"ngspice reported '{line.strip()}' on {name}")


# readers

def read_values(path):
    """Values that ngspice printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"missing {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BudgetError(f"garbled value in {path}: {line.strip()}") from None
            if not np.isfinite(value):
                raise BudgetError(f"{path} holds {line.strip()}")
            values[match.group(1)] = value
    if not values:
        raise BudgetError(f"{path} holds no values")
    return values


def read_columns(path, points=None):
    """Every column of a noise file written by wrdata, by name."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"missing {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise BudgetError(f"{path} holds no spectrum")
    names = lines[0].split()
    if names[:1] != ["frequency"] or "onoise_spectrum" not in names:
        raise BudgetError(f"{path} has no frequency or onoise_spectrum column")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BudgetError(f"{path} holds text where numbers should be") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BudgetError(f"{path} rows do not match its {len(names)} columns")
    if points is not None and data.shape[0] != points:
        raise BudgetError(f"{path} holds {data.shape[0]} points, not {points}")
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path} holds nan or inf")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{path} frequency is not positive and rising")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_totals(names):
    # each device's total density, without its per-mechanism parts (.id, .1overf, _thermal)
    devices = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = []
    for name in devices:
        if not any(name.startswith(other + ".") or name.startswith(other + "_")
                   for other in devices if other != name):
            totals.append(name)
    return totals


def read_spectra(path, points=None):
    """Frequency, output density (V/sqrt(Hz)) and the density of each device, from wrdata."""
    columns = read_columns(path, points)
    devices = {name[len("onoise") + 1:]: columns[name] for name in device_totals(columns)}
    if not devices:
        raise BudgetError(f"{path} holds no device noise; the run needs pts_per_summary")
    return columns["frequency"], columns["onoise_spectrum"], devices


def instance_of(device):
    # m.xa1.x0.msky130_fd_pr__pfet_01v8_lvt belongs to xa1
    parts = device.split(".")
    if len(parts) < 3:
        raise BudgetError(f"unexpected noise vector {device}")
    return parts[1]


def read_ac(path, names, points=None):
    """Frequency and complex vectors from an ac wrdata file."""
    try:
        frequency, vectors = read_wrdata(path)
    except MeasurementError as error:
        raise BudgetError(str(error)) from None
    if points is not None and len(frequency) != points:
        raise BudgetError(f"{path} holds {len(frequency)} points, not {points}")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BudgetError(f"{path} lacks {', '.join(missing)}")
    result = {}
    for name in names:
        vector = np.asarray(vectors[name])
        if not np.iscomplexobj(vector):
            raise BudgetError(f"{path}: {name} is not complex")
        result[name] = vector
    return frequency.real, result


# checks

def check_levels(name, values, levels):
    for probe, level in levels.items():
        if probe not in values:
            raise BudgetError(f"{name}: operating point has no {probe}")
        if abs(values[probe] - level) > OP_TOLERANCE:
            raise BudgetError(f"{name}: {probe} sits at {values[probe]:.3f} V, not near {level} V")


def check_devices(name, columns, instances):
    """Attribution, transistor and resistor checks of one noise file."""
    frequency = columns["frequency"]
    total = columns["onoise_spectrum"]
    totals = device_totals(columns)
    devices = {column[len("onoise") + 1:]: columns[column] for column in totals}

    attributed = sum(density**2 for density in devices.values())
    mismatch = np.max(np.abs(attributed - total**2) / np.maximum(total**2, 1e-300))
    if mismatch > ATTRIBUTION_TOLERANCE:
        raise BudgetError(f"{name}: device densities miss {100 * mismatch:.1f} % of the output")

    # a behavioural stand-in has no transistor noise
    for instance in instances:
        if not any(device.startswith(f"m.{instance}.") for device in devices):
            raise BudgetError(f"{name}: {instance} shows no transistor noise")

    # poly resistors lose their thermal noise under some models
    for column in totals:
        if not column.startswith("onoise_r."):
            continue
        thermal = columns.get(column + "_thermal", columns[column])
        if not np.trapezoid(thermal**2, frequency) > 0:
            raise BudgetError(f"{name}: resistor {column[len('onoise') + 1:]} shows no thermal noise")
    return devices


def instance_density(devices, instance):
    """Summed output density of one instance's devices, in V^2/Hz."""
    own = [density**2 for device, density in devices.items() if instance_of(device) == instance]
    if not own:
        raise BudgetError(f"no noise from {instance}")
    return np.sum(own, axis=0)


def input_referred(output_density, closed_loop):
    """Output density in V^2/Hz of one op-amp's own devices, divided by its closed-loop |H|^2."""
    gain = np.abs(closed_loop) ** 2
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise BudgetError("closed-loop transfer has a zero")
    return output_density / gain


def same_grid(first, second, name):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-6):
        raise BudgetError(f"{name}: noise and ac runs differ in frequency")


def sum_capacitors(values, label):
    total = 0.0
    for probe in CAPACITORS[label]:
        if not values.get(probe, 0) > 0:
            raise BudgetError(f"no capacitance for {probe}")
        total += values[probe]
    return total


def capacitance_at(frequency, current, at):
    """Capacitance from the imaginary part of a current driven by 1 V of ac."""
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    value = abs(current[index].imag) / (2 * np.pi * frequency[index])
    if not value > 0:
        raise BudgetError(f"no capacitance at {frequency[index]:g} Hz")
    return value


def integrating_tau(path):
    """Time constant of A1's integrating loop, 1 / (2 pi f_unity) of T = v(det) / (v(vref) - v(det))."""
    try:
        frequency, vectors = read_wrdata(path)
        det = vectors["v(det)"]
        _, unity = phase_margin(frequency.real, det / (vectors["v(vref)"] - det))
    except (MeasurementError, KeyError) as error:
        raise BudgetError(f"integrating loop of A1 unread: {error}") from None
    return 1 / (2 * np.pi * unity)


def feedback_factor(frequency, det, vin):
    """beta = v(det) / v(vin) where Cint and Cdet divide as capacitors."""
    index = int(np.argmin(np.abs(np.log(frequency / BETA_FREQUENCY))))
    ratio = det[index] / vin[index]
    if not 0 < ratio.real < 1 or abs(ratio.imag) > 0.01 * ratio.real:
        raise BudgetError(f"feedback factor {ratio:.4g} at {frequency[index]:g} Hz is not a capacitive division")
    return float(ratio.real)


# sources

def read_opamp(folder, name):
    spec = OPAMPS[name]
    inp, inn, out = spec["nodes"]
    columns = read_columns(folder / spec["noise"], POINTS)
    devices = check_devices(spec["noise"], columns, INSTANCES[spec["noise"]])
    frequency = columns["frequency"]

    ac_frequency, vectors = read_ac(folder / spec["ac"], [inp, inn, out], POINTS)
    same_grid(frequency, ac_frequency, spec["ac"])
    closed_loop = vectors[out] / vectors[inp]

    # the noise run's own input-referred total must agree with the ac run
    if "inoise_spectrum" not in columns:
        raise BudgetError(f"{spec['noise']} has no inoise_spectrum column")
    expected = columns["inoise_spectrum"] * np.abs(closed_loop)
    error = np.max(np.abs(expected - columns["onoise_spectrum"]) / columns["onoise_spectrum"])
    if error > TRANSFER_TOLERANCE:
        raise BudgetError(f"{name}: ac and noise runs disagree by {100 * error:.2g} %")

    density = input_referred(instance_density(devices, spec["instance"]), closed_loop)
    open_loop = vectors[out] / (vectors[inp] - vectors[inn])

    zout_frequency, zout_vectors = read_ac(folder / spec["zout"], [out], POINTS)
    same_grid(frequency, zout_frequency, spec["zout"])
    output_impedance = zout_vectors[out]
    # a current source wired the wrong way round gives a negative resistance
    if not output_impedance[0].real > 0:
        raise BudgetError(f"{name}: output impedance {output_impedance[0]:.4g} Ohm at {frequency[0]:g} Hz "
                          f"has no positive real part")

    bias_gain = {}
    for node, (file, (pin, net)) in spec["bias"].items():
        bias_frequency, bias_vectors = read_ac(folder / file, [out, pin, net], POINTS)
        same_grid(frequency, bias_frequency, file)
        bias_gain[node] = bias_vectors[out] / (bias_vectors[pin] - bias_vectors[net])
    return OpAmp(frequency=frequency, density=density, open_loop=open_loop, bias_gain=bias_gain,
                 output_impedance=output_impedance)


def read_switches(folder):
    names = [probe for pair in SWITCHES.values() for probe in pair]
    frequency, vectors = read_ac(folder / "tgate_ac.txt", names + ["i(vs2_hold)"], POINTS)

    # real part at the lowest frequency, where the junction and gate capacitances carry nothing
    switches = {}
    for name, (on, off) in SWITCHES.items():
        conductance = [vectors[on][0].real, vectors[off][0].real]
        if not all(value > 0 for value in conductance):
            raise BudgetError(f"{name}: conductance {conductance[0]:.3g} S on, {conductance[1]:.3g} S off")
        switches[name] = Switch(on_resistance=1 / conductance[0], off_resistance=1 / conductance[1])
        if not switches[name].off_resistance > 100 * switches[name].on_resistance:
            raise BudgetError(f"{name} does not open")
    return switches, capacitance_at(frequency, vectors["i(vs2_hold)"], CAPACITANCE_FREQUENCY)


def read_resistor(folder, temperature):
    """Series resistor before S1 from its own .noise and .ac runs, 1 A of ac into one end.

    The density must be the thermal noise 4 k T R of the resistance that the ac run
    shows, flat up to RESISTOR_FREQUENCY, or the poly model has lost its noise.
    """
    name = "series_resistor_noise.txt"
    columns = read_columns(folder / name, POINTS)
    devices = check_devices(name, columns, ())
    for segment in RESISTOR_SEGMENTS:
        if not any(device.startswith(f"r.{segment}.") for device in devices):
            raise BudgetError(f"{name}: {segment} shows no resistor noise")
    frequency = columns["frequency"]

    ac_frequency, vectors = read_ac(folder / "series_resistor_ac.txt", [RESISTOR_NODE], POINTS)
    same_grid(frequency, ac_frequency, "series_resistor_ac.txt")
    index = int(np.argmin(np.abs(np.log(frequency / RESISTOR_FREQUENCY))))
    resistance = float(vectors[RESISTOR_NODE][index].real)
    if not resistance > 0:
        raise BudgetError(f"series resistor reads {resistance:.4g} Ohm at {frequency[index]:g} Hz")

    density = columns["onoise_spectrum"][: index + 1] ** 2
    thermal = switch_density(resistance, temperature)
    ratio = density / thermal
    if np.max(np.abs(ratio - 1)) > RESISTOR_TOLERANCE:
        raise BudgetError(f"series resistor of {resistance / 1e3:.1f} kOhm shows {np.min(ratio):.3g} to "
                          f"{np.max(ratio):.3g} times 4 k T R up to {frequency[index]:g} Hz")
    return Resistor(resistance=resistance, density=float(density[-1]))


def read_bias(folder):
    density = {}
    frequency = None
    for node in BIAS_NODES:
        file = f"bias_{node}_noise.txt"
        columns = read_columns(folder / file, POINTS)
        devices = check_devices(file, columns, INSTANCES[file])
        if frequency is not None:
            same_grid(frequency, columns["frequency"], file)
        frequency = columns["frequency"]

        # only the bias block's own devices; the op-amps' gates are its load
        density[node] = instance_density(devices, "xbias")
    return Bias(frequency=frequency, density=density)


def measure_corner(header, netlist, folder, temperature_c):
    """Run every budget deck at one corner and return (opamps, switches, resistors, bias, cell)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prepared = [prepare_deck(DECK_FOLDER / f"{name}.sp", folder, header, netlist) for name in DECKS]
    for name in DECKS:
        check_leaves(DECK_FOLDER / f"{name}.sp")
    for deck in prepared:
        run_deck(deck)

    values = {}
    for name, levels in LEVELS.items():
        found = read_values(folder / f"{name}_op.txt")
        check_levels(name, found, levels)
        values.update(found)

    opamps = {name: read_opamp(folder, name) for name in OPAMPS}
    switches, s2_open = read_switches(folder)
    resistors = {"r1": read_resistor(folder, temperature_c + 273.15)}
    bias = read_bias(folder)

    # cp2 is A3's input as a follower plus the open S2 on v2; the drawn v2 wiring is not in the leaves
    frequency, vectors = read_ac(folder / "a3_bus_ac.txt", ["i(va3)"], POINTS)
    cp2 = capacitance_at(frequency, vectors["i(va3)"], CAPACITANCE_FREQUENCY) + s2_open

    frequency, vectors = read_ac(folder / "a1_integrate_ac.txt", ["v(det)", "v(vin)"], POINTS)
    cint = sum_capacitors(values, "cint")
    beta = feedback_factor(frequency, vectors["v(det)"], vectors["v(vin)"])
    cell = Cell(
        cint=cint,
        c1=sum_capacitors(values, "c1"),
        c2=sum_capacitors(values, "c2"),
        cdet=cint * (1 / beta - 1),
        cp2=cp2,
        tint=TINT,
        temperature=temperature_c + 273.15,
        tau_integrator=integrating_tau(folder / "a1_integrate_loop.txt"),
    )
    return opamps, switches, resistors, bias, cell
