#!/usr/bin/env python3
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from budget import BudgetError  # noqa: E402
from budget.decks import prepare_deck, run_deck  # noqa: E402
from readout.measure import MeasurementError, read_wrdata, value_at, vector  # noqa: E402
from readout.model_fit import (  # noqa: E402
    current_steps,
    edges,
    first_after,
    fitted_slope,
    follower,
    last_before,
    node_capacitance,
    printed_figure,
    printed_values,
    share,
    transfer_cint,
    window_lead,
    worst_error,
)

DECKS = ROOT / "benches" / "model"
NOISE_BENCH = ROOT / "benches" / "noise.py"
SOURCES = [ROOT / "model" / "readout_cell.sv", ROOT / "model" / "readout_cell_tb.sv"]

FULL_SCALE = 0.5
READ_DELAY = 5e-6
SPAN = (0.55, 1.15)
PHASES = ("phi_r", "phi_1", "phi_2", "phi_3", "phi_4")
POINTS = 3

# the window lead is read over the ramp's last microseconds, once A2 has settled from S1 closing
LEAD_WINDOW = (3e-6, 0.3e-6)
CINT_WINDOW = 10e-6

# The held dark level is read from 10 us after the transfer, once A3 has settled, until
# the next frame's reset.
HOLD_START = 10e-6
HOLD_END = 0.5e-6


class BenchError(RuntimeError):
    pass


def environment():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist, NOISE_BENCH, *SOURCES):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def run(command, folder, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=env)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{' '.join(str(word) for word in command)} exited {result.returncode}, see {log}")
    return text


def simulate(name, folder, header, netlist, outputs):
    run_deck(prepare_deck(DECKS / f"{name}.sp", folder, header, netlist))
    return [read_wrdata(folder / output) for output in outputs]


def buffers(folder, header, netlist, vref, vl):
    """Each buffer's line in place, and the capacitance on v2 with v1 held."""
    (_, sweep), (frequency, plate) = simulate("buffers", folder, header, netlist, ["buffers.dat", "plate.dat"])
    a2 = follower(vector(sweep, "v(xcell.xpixel.vin)"), vector(sweep, "v(xcell.xpixel.a2o)"), SPAN, vref)
    a4 = follower(vector(sweep, "v(xcell.xpixel.vh)"), vector(sweep, "v(xcell.xpixel.a4o)"), SPAN, vref)
    a3 = follower(vector(sweep, "v(xcell.xpixel.v2)"), vector(sweep, "v(out)"), SPAN, vl)
    total = node_capacitance(frequency.real, vector(plate, "v(xcell.xpixel.v2)"))
    return a2, a4, a3, total


def fit(folder, header, netlist):
    """Every model parameter but the noise, from the parameter run and the buffers."""
    [(time, data)] = simulate("params", folder, header, netlist, ["params.dat"])
    supply = float(np.mean(vector(data, "v(vdd)")))
    vref = float(np.mean(vector(data, "v(vref)")))
    vl = float(np.mean(vector(data, "v(vl)")))
    out = vector(data, "v(out)")
    vin = vector(data, "v(xcell.xpixel.vin)")

    # dark frame after a dark frame, its charge share and its hold
    transfers = edges(time, vector(data, "v(phi_3)"), supply, True)
    if len(transfers) != 3:
        raise MeasurementError(f"expected 3 transfers in the parameter run, found {len(transfers)}")
    dark_edge, bright_edge = transfers[1], transfers[2]
    dark = value_at(time, out, dark_edge + READ_DELAY) - vl
    ratio = share(time, vector(data, "v(xcell.xpixel.v1)"), vector(data, "v(xcell.xpixel.v2)"), dark_edge)
    resets = edges(time, vector(data, "v(phi_r)"), supply, True)
    hold_end = first_after(resets, dark_edge, "rise of phi_r") - HOLD_END
    droop = fitted_slope(time, out, dark_edge + HOLD_START, hold_end)

    # bright frame at the full-scale slope
    bright = value_at(time, out, bright_edge + READ_DELAY) - vl
    window_end = last_before(edges(time, vector(data, "v(phi_2)"), supply, False), bright_edge, "fall of phi_2")
    sample_end = last_before(edges(time, vector(data, "v(phi_4)"), supply, False), window_end, "fall of phi_4")
    reset_end = last_before(edges(time, vector(data, "v(phi_r)"), supply, False), sample_end, "fall of phi_r")
    amps = value_at(time, vector(data, "@idet[current]"), window_end)
    if not 0 < amps <= 1e-6:
        raise MeasurementError(f"the bright frame carries {amps:g} A")

    a2, a4, a3, plate = buffers(folder, header, netlist, vref, vl)
    lead = window_lead(time, vin, vector(data, "v(xcell.xpixel.vh)"), vector(data, "v(xcell.xpixel.v1)"),
                       vector(data, "v(xcell.xpixel.v2)"), a2, a4,
                       window_end - LEAD_WINDOW[0], window_end - LEAD_WINDOW[1])
    cint = transfer_cint(amps, dark, bright, window_end - sample_end, sample_end - reset_end, lead,
                         a2, a4, a3, ratio)

    # Cint from vin alone, which leaves out C2's coupling to the ramp, for comparison
    slope_cint = amps / -fitted_slope(time, vin, window_end - CINT_WINDOW, window_end - LEAD_WINDOW[1])

    values = {
        "CINT": cint, "C1": ratio * plate, "CP2": (1 - ratio) * plate, "LEAD": lead,
        "GAIN_A2": a2.gain, "OFFSET_A2": a2.offset, "GAIN_A4": a4.gain, "OFFSET_A4": a4.offset,
        "GAIN_A3": a3.gain, "OFFSET_A3": a3.offset, "DARK_OFFSET": dark, "DROOP": droop,
    }
    return values, slope_cint


def noise_sigma(folder):
    """dark_uv_rms of the noise bench, run at the same corner in a folder of its own."""
    inner = folder / "noise"
    inner.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(inner))
    text = run([sys.executable, str(NOISE_BENCH)], ROOT, folder / "noise.log", env=env)
    return printed_figure(text, "dark_uv_rms") * 1e-6


def transfer(folder, header, netlist):
    """The compared run, with every phase edge, current step and read instant for the model."""
    [(time, data)] = simulate("transfer", folder, header, netlist, ["transfer.dat"])
    supply = float(np.mean(vector(data, "v(vdd)")))
    out = vector(data, "v(out)")
    current = vector(data, "@idet[current]")

    events = [(time[0], "det", float(current[0]))]
    for phase in PHASES:
        level = vector(data, f"v({phase})")
        events.append((time[0], phase, int(level[0] > 0.5 * supply)))
        for state in (1, 0):
            events += [(instant, phase, state) for instant in edges(time, level, supply, bool(state))]
    events += [(instant, "det", value) for instant, value in current_steps(time, current)]

    transfers = edges(time, vector(data, "v(phi_3)"), supply, True)
    reads = [edge + READ_DELAY for edge in transfers if edge + READ_DELAY <= time[-1]]
    if len(reads) != POINTS:
        raise MeasurementError(f"expected {POINTS} frames read out, found {len(reads)}")
    events += [(instant, "read", 1) for instant in reads]

    # each point is named by the current of the window that it reads
    closes = edges(time, vector(data, "v(phi_2)"), supply, False)
    points = [(value_at(time, current, last_before(closes, instant, "fall of phi_2")), value_at(time, out, instant))
              for instant in reads]
    levels = {"vref": float(np.mean(vector(data, "v(vref)"))), "vl": float(np.mean(vector(data, "v(vl)")))}
    return sorted(events, key=lambda event: event[0]), points, levels, supply


def stimulus(events, levels, path):
    """One line for each event: time in ns, det, vref, vl, the phases and the read flag."""
    state = {"det": 0.0, **{phase: 0 for phase in PHASES}}
    lines = []
    for instant, name, value in events:
        read = 0
        if name == "read":
            read = 1
        else:
            state[name] = value
        phases = " ".join(str(state[phase]) for phase in PHASES)
        lines.append(f"{instant * 1e9:.3f} {state['det']:.6e} {levels['vref']:.9f} {levels['vl']:.9f} "
                     f"{phases} {read}")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, values, supply, seed):
    overrides = [f"-Preadout_cell_player.{name}={value:.10g}" for name, value in values.items()]
    overrides += [f"-Preadout_cell_player.SEED={seed}", f"-Preadout_cell_player.VDD={supply:.6g}"]
    run(["iverilog", "-g2012", "-o", "model.vvp", "-s", "readout_cell_player", *overrides,
         *[str(source) for source in SOURCES]], folder, folder / "iverilog.log")
    text = run(["vvp", "-n", "model.vvp", "+events=events.txt"], folder, folder / "model.log")
    return printed_values(text, "out")


def label(amps):
    return f"{amps * 1e9:g}".replace(".", "p") + "na"


def main():
    header, netlist, folder = environment()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    values, slope_cint = fit(folder, header, netlist)
    values["NOISE"] = noise_sigma(folder)

    events, points, levels, supply = transfer(folder, header, netlist)
    stimulus(events, levels, folder / "events.txt")
    model = run_model(folder, values, supply, int(os.environ.get("SIGNOFF_SEED") or 1))
    if len(model) != len(points):
        raise MeasurementError(f"the model read {len(model)} frames, the transistors {len(points)}")
    worst, error = worst_error(model, [out for _, out in points])

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)

    print(f"model against the extracted cell at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
          f"{len(points)} frames at Tint 100 us")
    print(f"transfer_error_pct = {100 * error / FULL_SCALE:.4f}")
    print(f"worst_point_na = {points[worst][0] * 1e9:g}")
    print(f"model_cint_pf = {values['CINT'] * 1e12:.5f}")
    print(f"vin_slope_cint_pf = {slope_cint * 1e12:.5f}")
    print(f"model_c1_pf = {values['C1'] * 1e12:.5f}")
    print(f"model_cp2_ff = {values['CP2'] * 1e15:.3f}")
    print(f"model_share_pct = {100 * values['CP2'] / (values['C1'] + values['CP2']):.4f}")
    print(f"model_lead_us = {values['LEAD'] * 1e6:.4f}")
    for buffer in ("a2", "a4", "a3"):
        print(f"model_gain_{buffer} = {values['GAIN_' + buffer.upper()]:.6f}")
        print(f"model_offset_{buffer}_mv = {values['OFFSET_' + buffer.upper()] * 1e3:.4f}")
    print(f"model_dark_offset_mv = {values['DARK_OFFSET'] * 1e3:.4f}")
    print(f"model_droop_mv_per_ms = {values['DROOP']:.5f}")
    print(f"model_noise_uv = {values['NOISE'] * 1e6:.2f}")
    for (amps, out), value in zip(points, model):
        print(f"net_transistors_{label(amps)}_mv = {(out - levels['vl']) * 1e3:.4f}")
        print(f"net_model_{label(amps)}_mv = {(value - levels['vl']) * 1e3:.4f}")
        print(f"error_{label(amps)}_pct = {100 * (value - out) / FULL_SCALE:.4f}")
    print(f"cpu time of ngspice, icarus and the noise bench {cpu:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BudgetError, MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
