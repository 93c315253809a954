"""Figures of the transient and ac decks, from the data that each deck writes.

Run after the deck in its run folder: python3 benches/post.py BENCH [FOLDER]
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from readout.measure import (  # noqa: E402
    MeasurementError,
    best_fit_deviation,
    crossings,
    gain_db_at,
    gain_margin,
    mean_over,
    phase_margin,
    read_operating_point,
    read_wrdata,
    settling_time,
    value_at,
    vector,
)

FULL_SCALE = 0.5
READ_DELAY = 6e-6
SETTLE_BAND = 1e-3


def probe(vectors, name):
    """An inner node by its schematic path, or by the name that a flat extraction gives it.

    Extraction flattens the drawn cell, so v(xcell.xpixel.v2) can come back as
    v(xcell.xpixel_v2) or v(xcell_xpixel_v2), depending on which level was drawn.
    """
    if name in vectors:
        return vectors[name]
    match = re.fullmatch(r"(\w+)\(([^()]+)\)", name)
    if not match:
        return vector(vectors, name)
    kind, path = match.groups()
    parts = path.split(".")
    found = [candidate for candidate in
             (f"{kind}({'.'.join(parts[:-joined] + ['_'.join(parts[-joined:])])})" for joined in range(2, len(parts) + 1))
             if candidate in vectors]
    if len(found) > 1:
        raise MeasurementError(f"{name} is ambiguous: {', '.join(found)}")
    return vector(vectors, found[0] if found else name)


def phase_edges(time, vectors, name, rising):
    level = 0.5 * float(vector(vectors, "v(vdd)").mean())
    return crossings(time, vector(vectors, f"v({name})"), level, rising)


def readouts(time, vectors):
    """Column bus value of each frame, READ_DELAY after S3 closes."""
    out = vector(vectors, "v(out)")
    return [value_at(time, out, edge + READ_DELAY) for edge in phase_edges(time, vectors, "phi_3", True)
            if edge + READ_DELAY <= time[-1]]


def read_frames(folder, bench, count):
    """The bench's waveforms and its column bus readouts, which must number count."""
    time, vectors = read_wrdata(os.path.join(folder, f"{bench}.dat"))
    reads = readouts(time, vectors)
    if len(reads) != count:
        raise MeasurementError(f"expected {count} frames read out, found {len(reads)}")
    return time, vectors, reads


def frame(folder):
    time, vectors, reads = read_frames(folder, "frame", 8)
    dark_first, dark, bright, dark_after, _, dark_after_double, _, dark_after_tenfold = reads
    vl = float(vector(vectors, "v(vl)").mean())

    # one whole frame after start-up, between falls of phi_4
    starts = phase_edges(time, vectors, "phi_4", False)
    if len(starts) < 3:
        raise MeasurementError("fewer than two whole frames in the run")
    power = -vector(vectors, "v(vdd)") * vector(vectors, "i(vdd)")
    power_w = mean_over(time, power, starts[1], starts[2])
    if power_w <= 0:
        raise MeasurementError(f"supply power {power_w:g} W is not positive")

    return {
        "net_fullscale_v": bright - dark,
        "v2_peak_v": normal_v2_peak(time, vectors),
        "dark_offset_mv": 1e3 * (dark - vl),
        "dark_after_bright_mv": 1e3 * (dark_after - dark),
        "dark_after_overload_mv": 1e3 * largest_change(dark, [dark_after_double, dark_after_tenfold]),
        "power_uw": 1e6 * power_w,
    }


def normal_v2_peak(time, vectors):
    """Peak of v2 before the first overloaded frame is sampled, at the fifth fall of phi_3.

    An overloaded frame reads v2 above its range by design, so only the frames within
    full scale count.
    """
    falls = phase_edges(time, vectors, "phi_3", False)
    if len(falls) < 5:
        raise MeasurementError(f"phi_3 falls {len(falls)} times, the overloaded frame is never sampled")
    return float(probe(vectors, "v(xcell.xpixel.v2)")[time < falls[4]].max())


def largest_change(reference, values):
    """The signed change from reference of whichever value lies farthest from it."""
    if not values:
        raise MeasurementError("no values to compare")
    return max((value - reference for value in values), key=abs)


def transfer(folder):
    _, _, reads = read_frames(folder, "transfer", 11)

    # the detector steps evenly from 0 to 5 nA, so the frame index is the input
    deviation, slope = best_fit_deviation(range(len(reads)), reads)
    return {
        "inl_pct": 100.0 * deviation / FULL_SCALE,
        "gain_v_per_na": 2 * slope,
        "net_fullscale_v": reads[-1] - reads[0],
    }


def pedestal(folder):
    figures = {}
    for bench, figure in (("pedestal", "dark_mv"), ("pedestal_100us", "pedestal_100us_mv")):
        _, vectors, reads = read_frames(folder, bench, 1)
        vl = float(vector(vectors, "v(vl)").mean())
        figures[figure] = 1e3 * (reads[0] - vl)
    return figures


def settle(folder):
    time, vectors = read_wrdata(os.path.join(folder, "settle.dat"))
    out = vector(vectors, "v(out)")
    closes = phase_edges(time, vectors, "phi_3", True)
    opens = phase_edges(time, vectors, "phi_3", False)
    if len(closes) != 2:
        raise MeasurementError(f"expected 2 transfers, found {len(closes)}")

    # final value just before the next sample phase, or at the end of the run
    times = []
    for close in closes:
        later = [edge for edge in opens if edge > close]
        end = later[0] - 0.1e-6 if later else time[-1]
        final = value_at(time, out, end)
        window = time <= end
        times.append(settling_time(time[window], out[window], close, final, SETTLE_BAND))

    # charge sharing on v2 at the dark transfer, across the S3 edge
    v1 = probe(vectors, "v(xcell.xpixel.v1)")
    v2 = probe(vectors, "v(xcell.xpixel.v2)")
    before, after = closes[0] - 0.2e-6, closes[0] + 4e-6
    step1 = value_at(time, v1, after) - value_at(time, v1, before)
    step2 = value_at(time, v2, after) - value_at(time, v2, before)
    if abs(step1) < 0.1:
        raise MeasurementError(f"v1 moved only {step1:g} V at the transfer")

    return {
        "settle_us": 1e6 * max(times),
        "settle_dark_us": 1e6 * times[0],
        "settle_bright_us": 1e6 * times[1],
        "cp2_share": 1.0 - step2 / step1,
    }


STARTUP_FRAMES = 5
STARTUP_BAND = 1e-3


def startup(folder):
    """Frames after power-up until the dark output stays within 1 mV of the last frame's."""
    _, vectors, reads = read_frames(folder, "startup", STARTUP_FRAMES)
    vl = float(vector(vectors, "v(vl)").mean())
    final = reads[-1]
    outside = [index for index, value in enumerate(reads[:-1]) if abs(value - final) > STARTUP_BAND]
    first_valid = outside[-1] + 2 if outside else 1
    if first_valid >= STARTUP_FRAMES:
        raise MeasurementError("the dark output has not settled by the last frame")
    return {
        "startup_first_valid_frame": first_valid,
        "startup_first_frame_error_mv": 1e3 * (reads[0] - final),
        "startup_dark_offset_mv": 1e3 * (final - vl),
        "startup_v2_peak_v": float(probe(vectors, "v(xcell.xpixel.v2)").max()),
    }


TINT_CURRENT = 5e-9
CINT = 1.0e-12


def tint(folder):
    """Net output of a 5 nA frame against I Tint / Cint, with Tint from the phase edges."""
    time, vectors, reads = read_frames(folder, "tint", 2)
    starts = phase_edges(time, vectors, "phi_4", False)
    ends = phase_edges(time, vectors, "phi_2", False)
    if len(starts) < 2 or len(ends) < 2 or not starts[1] < ends[1]:
        raise MeasurementError("no whole integration window in the second frame")
    window = ends[1] - starts[1]
    net = reads[1] - reads[0]
    ratio = net / (TINT_CURRENT * window / CINT)
    return {
        "tint_us": 1e6 * window,
        "net_mv": 1e3 * net,
        "window_ratio": ratio,
        "window_loss_us": 1e6 * window * (1 - ratio),
    }


SPAN = (0.55, 1.15)
BUFFERS = {"a2": ("v(xcell.xpixel.vin)", "v(xcell.xpixel.a2o)"), "a4": ("v(xcell.xpixel.vh)", "v(xcell.xpixel.a4o)"),
           "a3": ("v(xcell.xpixel.v2)", "v(out)")}


def span(folder):
    level, vectors = read_wrdata(os.path.join(folder, "span.dat"))
    figures = {}
    for buffer, (source, follower) in BUFFERS.items():
        inputs, outputs = probe(vectors, source), probe(vectors, follower)
        inside = (inputs >= SPAN[0] - 0.005) & (inputs <= SPAN[1] + 0.005)
        if inputs.min() > SPAN[0] + 0.005 or inputs.max() < SPAN[1] - 0.005:
            raise MeasurementError(f"{buffer} input spans only {inputs.min():.3f} to {inputs.max():.3f} V")
        deviation, slope = best_fit_deviation(inputs[inside], outputs[inside])
        figures[f"follow_error_{buffer}_mv"] = 1e3 * deviation
        figures[f"slope_{buffer}"] = slope
    figures["follow_error_mv"] = max(figures[f"follow_error_{buffer}_mv"] for buffer in BUFFERS)
    figures.update(sink_margins(read_operating_point(os.path.join(folder, "sink.dat"))))
    return figures


SINK_AMPLIFIERS = ("a1", "a2", "a3", "a4")


def sink_margins(point):
    """Sink current less tail current of each replica op-amp, in nA.

    The output source takes the sink alone (its second stage is off), and the ground
    source takes sink and tail, so the margin is twice the first less the second.
    """
    figures = {}
    for amplifier in SINK_AMPLIFIERS:
        names = (f"i(vforce_{amplifier})", f"i(vground_{amplifier})")
        missing = [name for name in names if name not in point]
        if missing:
            raise MeasurementError(f"no {', '.join(missing)} in the operating point")
        sink, total = -point[names[0]], point[names[1]]
        if sink <= 0 or total <= sink:
            raise MeasurementError(f"{amplifier}: sink {sink:g} A and ground {total:g} A are not a sink and a tail")
        figures[f"sink_margin_{amplifier}_na"] = 1e9 * (2 * sink - total)
    figures["sink_margin_min_na"] = min(figures[f"sink_margin_{amplifier}_na"] for amplifier in SINK_AMPLIFIERS)
    return figures


# A1 and A4 are opamp_cascode, with a standard-threshold pair under lvt cascodes
LVT_PAIR = {"xm1": "nfet_01v8_lvt", "xm2": "nfet_01v8_lvt", "xm3": "pfet_01v8_lvt", "xm4": "pfet_01v8_lvt",
            "xm5": "nfet_01v8"}
CASCODED_PAIR = {**LVT_PAIR, "xm1": "nfet_01v8", "xm2": "nfet_01v8", "xm14": "nfet_01v8_lvt",
                 "xm15": "nfet_01v8_lvt"}
MODELS = {"a1": CASCODED_PAIR, "a2": LVT_PAIR, "a3": LVT_PAIR, "a4": CASCODED_PAIR}
HEADROOM_DEVICES = {"pair": ("xm1", "xm2"), "cascode": ("xm14", "xm15"), "mirror": ("xm3", "xm4"),
                    "tail": ("xm5",)}


def device_vector(vectors, amplifier, device, quantity):
    model = MODELS[amplifier][device]
    return vector(vectors, f"@m.xcell.xpixel.x{amplifier}.{device}.msky130_fd_pr__{model}[{quantity}]")


def headroom(folder):
    """Vds less Vdsat of each op-amp's pair, mirror and tail at both ends of the span.

    The inputs of A1 and A4 stay at vref, so only their vref end counts toward the worst margin.
    """
    figures = {}
    worst = []
    for amplifier in ("a1", "a2", "a3", "a4"):
        level, vectors = read_wrdata(os.path.join(folder, f"headroom_x{amplifier}.dat"))
        for end in SPAN:
            tag = f"{round(100 * end):03d}"
            for group, devices in HEADROOM_DEVICES.items():
                if any(device not in MODELS[amplifier] for device in devices):
                    continue
                margin = min(value_at(level, np.abs(device_vector(vectors, amplifier, device, "vds"))
                                      - np.abs(device_vector(vectors, amplifier, device, "vdsat")), end)
                             for device in devices)
                figures[f"margin_{amplifier}_{group}_{tag}_mv"] = 1e3 * margin
                if amplifier in ("a2", "a3") or end == SPAN[1]:
                    worst.append(1e3 * margin)
        gm = device_vector(vectors, amplifier, "xm1", "gm")
        current = device_vector(vectors, amplifier, "xm1", "id")
        figures[f"gm_id_{amplifier}"] = value_at(level, gm / np.abs(current), SPAN[1])
    figures["margin_min_mv"] = min(worst)
    return figures


HOLD_TIME = 1e-3


def hold(folder):
    time, vectors = read_wrdata(os.path.join(folder, "hold.dat"))
    out = vector(vectors, "v(out)")
    closes = phase_edges(time, vectors, "phi_3", True)
    if len(closes) != 2:
        raise MeasurementError(f"expected 2 held values, found {len(closes)}")
    droops = [value_at(time, out, close + READ_DELAY + HOLD_TIME) - value_at(time, out, close + READ_DELAY)
              for close in closes]
    return {
        "droop_mv": 1e3 * max(abs(droop) for droop in droops),
        "droop_dark_mv": 1e3 * droops[0],
        "droop_bright_mv": 1e3 * droops[1],
    }


STABILITY_STATES = {
    "pm_integrator_deg": ["a1_reset", "a1_integrate_c2", "a1_integrate"],
    "pm_signal_buffer_deg": ["a2_c1", "a2_opposed"],
    "pm_output_buffer_deg": ["a3_low", "a3_high", "a3_track"],
    "pm_reset_buffer_deg": ["a4_c1", "a4_opposed"],
}
LOOP_NODES = {
    "a1": ("v(vref)", "v(det)"),
    "a2": ("v(xcell.xpixel.vin)", "v(xcell.xpixel.a2o)"),
    "a3": ("v(xcell.xpixel.v2)", "v(xcell.xpixel.a3o)"),
    "a4": ("v(xcell.xpixel.vh)", "v(xcell.xpixel.a4o)"),
}


def loop_gain(vectors, amplifier):
    positive, negative = LOOP_NODES[amplifier]
    inn = probe(vectors, negative)
    return inn / (probe(vectors, positive) - inn)


def stability(folder):
    figures = {}
    for figure, states in STABILITY_STATES.items():
        margins = []
        for state in states:
            frequency, vectors = read_wrdata(os.path.join(folder, f"stability_{state}.dat"))
            loop = loop_gain(vectors, state[:2])
            margin, unity = phase_margin(frequency.real, loop)
            figures[f"pm_{state}_deg"] = margin
            figures[f"ugf_{state}_khz"] = unity / 1e3
            figures[f"t_decade_{state}_db"] = gain_db_at(frequency.real, loop, unity / 10)
            figures[f"gain_margin_{state}_db"] = gain_margin(frequency.real, loop)
            margins.append(margin)
        figures[figure] = min(margins)

    # a1 settles from the reset with this time constant, S4 still closed, before S4 opens
    figures["tau_a1_integrate_us"] = 1e6 / (2 * math.pi * 1e3 * figures["ugf_a1_integrate_c2_khz"])
    figures["t_decade_min_db"] = min(value for name, value in figures.items() if name.startswith("t_decade_"))
    figures["gain_margin_min_db"] = min(value for name, value in figures.items()
                                        if name.startswith("gain_margin_"))
    return figures


BENCHES = {"frame": frame, "transfer": transfer, "pedestal": pedestal, "settle": settle, "hold": hold, "tint": tint, "span": span,
           "headroom": headroom, "stability": stability, "startup": startup}


def main(argv, benches=BENCHES, script="post.py"):
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: {script} {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = benches[argv[1]](folder)
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
