"""Figures of the pixel's supply and wake decks, from the data that each deck writes.

Run after the deck in its run folder: python3 benches/post_pixel.py BENCH [FOLDER]
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from post import READ_DELAY, main, phase_edges, probe  # noqa: E402
from readout.measure import (  # noqa: E402
    MeasurementError,
    excursion,
    level_change,
    read_wrdata,
    rejection_db,
    settling_time,
    value_at,
    vector,
)

SOURCES = ("vss", "vdd", "vref", "detcom")

# sources that step together in each disturbance's frame; detcom rides on vref
DISTURBANCES = {"vss": ("vss",), "vdd": ("vdd",), "vref": ("vref", "detcom"), "detcom": ("detcom",)}
STEP_MIN = 5e-3
LEVEL_TOLERANCE = 1e-3
FOLLOW_TOLERANCE = 0.05


def integration_frames(time, vectors):
    """Start and end of each read frame's integration, and the time at which it is read."""
    starts = phase_edges(time, vectors, "phi_4", False)
    ends = phase_edges(time, vectors, "phi_2", False)
    frames = []
    for transfer in phase_edges(time, vectors, "phi_3", True):
        read = transfer + READ_DELAY
        if read > time[-1]:
            continue
        end = [edge for edge in ends if edge < transfer]
        if not end:
            raise MeasurementError(f"no fall of phi_2 before the transfer at {transfer:g} s")
        start = [edge for edge in starts if edge < end[-1]]
        if not start:
            raise MeasurementError(f"no fall of phi_4 before the end of integration at {end[-1]:g} s")
        if frames and not frames[-1]["read"] < start[-1]:
            raise MeasurementError(f"the integration ending at {end[-1]:g} s has no start of its own")
        frames.append({"start": start[-1], "end": end[-1], "read": read})
    return frames


def supply(folder):
    time, vectors = read_wrdata(os.path.join(folder, "supply.dat"))
    out = vector(vectors, "v(out)")
    levels = {source: vector(vectors, f"v({source})") for source in SOURCES}
    frames = integration_frames(time, vectors)
    reads = [value_at(time, out, frame["read"]) for frame in frames]
    steps = [{source: level_change(time, levels[source], frame["start"], frame["end"]) for source in SOURCES}
             for frame in frames]

    figures = {}
    changes = {}
    for name, moved in DISTURBANCES.items():
        matches = [index for index, step in enumerate(steps)
                   if {source for source in SOURCES if abs(step[source]) > STEP_MIN} == set(moved)]
        if len(matches) != 1:
            raise MeasurementError(f"expected one frame with only {', '.join(moved)} stepped, found {len(matches)}")
        index = matches[0]
        if index + 1 >= len(frames):
            raise MeasurementError(f"no reference frame read after the {name} step")
        stepped, reference = frames[index], frames[index + 1]

        # the reference frame integrates and is read at the levels that the step left
        for source in SOURCES:
            held = value_at(time, levels[source], stepped["end"])
            for at in (stepped["read"], reference["start"], reference["end"], reference["read"]):
                if abs(value_at(time, levels[source], at) - held) > LEVEL_TOLERANCE:
                    raise MeasurementError(f"{source} moves between the {name} step and the read of its reference")

        step = steps[index][moved[0]]
        for source in moved[1:]:
            if abs(steps[index][source] - step) > FOLLOW_TOLERANCE * abs(step):
                raise MeasurementError(f"{source} steps by {steps[index][source]:g} V against {name}'s {step:g} V")
        change = reads[index] - reads[index + 1]
        changes[name] = change
        if name == "detcom":
            figures["detcom_transfer"] = change / step
        else:
            figures[f"{name}_rejection_db"] = rejection_db(step, change)

    for name, change in changes.items():
        figures[f"{name}_output_change_mv"] = 1e3 * change
    return figures


WAKE_WINDOW = 8e-6
SETTLED_AT = 15e-6
WAKE_BAND = 1e-3
BEFORE = 50e-9
COLUMN_STEP_MIN = 0.3
BIAS_LINES = ("vb", "vbs", "vb_bus")


def wake(folder):
    time, vectors = read_wrdata(os.path.join(folder, "wake.dat"))
    col = vector(vectors, "v(col)")
    v2 = probe(vectors, "v(xpixel.v2)")
    lines = {line: vector(vectors, f"v({line})") for line in BIAS_LINES}

    selects = phase_edges(time, vectors, "sel", True)
    if len(selects) != 1:
        raise MeasurementError(f"expected sel to rise once, found {len(selects)}")
    select = selects[0]
    sleeps = [edge for edge in phase_edges(time, vectors, "phi_2", False) if edge < select]
    if not sleeps:
        raise MeasurementError("phi_2 does not fall before sel rises")
    sleep = sleeps[-1]
    transfers = [edge for edge in phase_edges(time, vectors, "phi_3", True) if sleep < edge < select]
    if not transfers:
        raise MeasurementError("phi_3 does not rise between the fall of phi_2 and sel")
    settled = select + SETTLED_AT
    if settled > time[-1]:
        raise MeasurementError(f"the run ends {1e6 * (time[-1] - select):.3g} us after sel rises, "
                               f"before the {1e6 * SETTLED_AT:g} us at which col is taken as settled")

    # col must start well away from its final value, or the wake time says nothing
    before = select - BEFORE
    final = value_at(time, col, settled)
    step = final - value_at(time, col, before)
    if abs(step) < COLUMN_STEP_MIN:
        raise MeasurementError(f"col steps by only {step:.3g} V when sel rises")
    window = time <= settled
    figures = {
        "wake_us": 1e6 * settling_time(time[window], col[window], select, final, WAKE_BAND),
        "col_step_v": step,
        "col_final_v": final,
    }

    for line, values in lines.items():
        dip, rise = excursion(time, values, before, select + WAKE_WINDOW)
        figures[f"{line}_dip_mv"] = 1e3 * dip
        figures[f"{line}_rise_mv"] = 1e3 * rise
    for line, values in lines.items():
        dip, _ = excursion(time, values, sleep - BEFORE, transfers[0] - BEFORE)
        figures[f"{line}_sleep_dip_mv"] = 1e3 * dip
    figures["v2_wake_mv"] = 1e3 * level_change(time, v2, before, settled)

    # against the always-selected pixel, from the end of phi_2 to the settled wake
    reference = probe(vectors, "v(xreference.xpixel.v2)")
    end = sleep - BEFORE
    figures["v2_sleep_error_mv"] = 1e3 * (level_change(time, v2, end, settled)
                                          - level_change(time, reference, end, settled))
    figures["col_error_mv"] = 1e3 * (final - value_at(time, vector(vectors, "v(out_reference)"), settled))
    return figures


BENCHES = {"supply": supply, "wake": wake}


if __name__ == "__main__":
    sys.exit(main(sys.argv, BENCHES, "post_pixel.py"))
