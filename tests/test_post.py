import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post  # noqa: E402
from readout.measure import MeasurementError  # noqa: E402

VDD = 1.8


def write_wrdata(path, time, vectors):
    header = ["time"]
    columns = [time]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values)
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def pulse_train(time, highs, width):
    """1 while inside any [start, start + width), with 5 ns edges."""
    level = np.zeros_like(time)
    for start in highs:
        level = np.maximum(level, np.clip((time - start) / 5e-9, 0, 1) * np.clip((start + width - time) / 5e-9, 0, 1))
    return VDD * level


def frame_case(folder, reads, current=2e-6, v2_peak=1.2):
    period = 124e-6
    time = np.arange(0, 7 * period + 126e-6 + 1e-12, 50e-9)
    phi_3 = VDD - pulse_train(time, [101.5e-6 + k * period for k in range(8)], 16.5e-6)
    phi_4 = pulse_train(time, [k * period for k in range(9)], 21e-6)
    out = np.full_like(time, 1.15)
    for index, value in enumerate(reads):
        out[time >= 118e-6 + index * period + 1e-6] = value
    write_wrdata(os.path.join(folder, "frame.dat"), time, {
        "v(out)": out, "v(vl)": np.full_like(time, 0.55), "v(phi_3)": phi_3, "v(phi_4)": phi_4,
        "v(vdd)": np.full_like(time, VDD), "i(vdd)": np.full_like(time, -current),
        "v(xcell.xpixel.v2)": np.where(np.abs(time - 300e-6) < 1e-7, v2_peak,
                                       np.where(np.abs(time - 4 * period - 110e-6) < 1e-7, 1.7, 0.9)),
    })


def test_frame_figures(tmp_path):
    frame_case(tmp_path, [0.56, 0.552, 1.048, 0.557, 1.1, 0.5535, 1.1, 0.5523])
    figures = post.frame(tmp_path)
    assert figures["net_fullscale_v"] == pytest.approx(0.496)
    assert figures["dark_offset_mv"] == pytest.approx(2.0)
    assert figures["dark_after_bright_mv"] == pytest.approx(5.0)
    assert figures["dark_after_overload_mv"] == pytest.approx(1.5)
    assert figures["power_uw"] == pytest.approx(3.6)
    assert figures["v2_peak_v"] == pytest.approx(1.2)


def test_frame_sign_of_recovery(tmp_path):
    frame_case(tmp_path, [0.56, 0.557, 1.048, 0.552, 1.1, 0.557, 1.1, 0.557])
    assert post.frame(tmp_path)["dark_after_bright_mv"] == pytest.approx(-5.0)


@pytest.mark.parametrize("double, tenfold", [(0.5535, 0.5510), (0.5510, 0.5535)])
def test_frame_takes_larger_overload_change(tmp_path, double, tenfold):
    frame_case(tmp_path, [0.56, 0.552, 1.048, 0.552, 1.1, double, 1.1, tenfold])
    assert post.frame(tmp_path)["dark_after_overload_mv"] == pytest.approx(1.5)


@pytest.mark.parametrize("double, tenfold", [(0.5490, 0.5530), (0.5530, 0.5490)])
def test_frame_overload_change_keeps_its_sign(tmp_path, double, tenfold):
    frame_case(tmp_path, [0.56, 0.552, 1.048, 0.552, 1.1, double, 1.1, tenfold])
    assert post.frame(tmp_path)["dark_after_overload_mv"] == pytest.approx(-3.0)


def test_frame_with_reversed_supply_current_fails(tmp_path):
    frame_case(tmp_path, [0.56, 0.552, 1.048, 0.557, 1.1, 0.552, 1.1, 0.552], current=-2e-6)
    with pytest.raises(MeasurementError):
        post.frame(tmp_path)


def test_frame_with_missing_frame_fails(tmp_path):
    frame_case(tmp_path, [0.56, 0.552, 1.048, 0.557, 1.1, 0.552, 1.1, 0.552])
    path = tmp_path / "frame.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:17000]) + "\n")
    with pytest.raises(MeasurementError):
        post.frame(tmp_path)


def transfer_case(folder, reads):
    period = 120e-6
    time = np.arange(0, 1322e-6 + 1e-12, 50e-9)
    phi_3 = VDD - pulse_train(time, [97.5e-6 + k * period for k in range(11)], 16.5e-6)
    out = np.full_like(time, 1.15)
    for index, value in enumerate(reads):
        out[time >= 114e-6 + index * period + 1e-6] = value
    write_wrdata(os.path.join(folder, "transfer.dat"), time, {
        "v(out)": out, "v(vl)": np.full_like(time, 0.55), "v(phi_3)": phi_3, "v(vdd)": np.full_like(time, VDD),
    })


def test_transfer_inl_of_one_bent_point(tmp_path):
    reads = 0.55 + 0.05 * np.arange(11)
    reads[5] += 0.0022
    transfer_case(tmp_path, reads)
    figures = post.transfer(tmp_path)
    # the fitted line moves up by 0.2 mV, so the bent point stands 2.0 mV off it
    assert figures["inl_pct"] == pytest.approx(100 * 0.0020 / 0.5, rel=1e-3)
    assert figures["gain_v_per_na"] == pytest.approx(0.1)
    assert figures["net_fullscale_v"] == pytest.approx(0.5)


def ac_case(folder, state, margin_deg, unity_hz, nodes):
    frequency = np.logspace(0, 9, 181)
    # two poles placed for the wanted margin at the wanted unity-gain frequency
    second = unity_hz / np.tan(np.radians(90 - margin_deg))
    gain = 1e4 * np.hypot(1, unity_hz / second)
    loop = gain / ((1 + 1j * frequency * 1e4 / unity_hz) * (1 + 1j * frequency / second))
    positive = np.ones_like(frequency, dtype=complex)
    negative = loop / (1 + loop)
    write_wrdata(os.path.join(folder, f"stability_{state}.dat"), frequency,
                 {nodes[0]: positive, nodes[1]: negative})


@pytest.mark.parametrize("first, second", [(70.0, 50.0), (50.0, 70.0)])
def test_stability_takes_worst_state(tmp_path, first, second):
    margins = {"a1_reset": first, "a1_integrate_c2": 65.0, "a1_integrate": second,
               "a2_c1": 60.0, "a2_opposed": 58.0, "a3_low": 62.0, "a3_high": 64.0, "a3_track": 61.0,
               "a4_c1": 57.0, "a4_opposed": 59.0}
    for state, margin in margins.items():
        ac_case(tmp_path, state, margin, 3e5, post.LOOP_NODES[state[:2]])
    figures = post.stability(tmp_path)
    assert figures["pm_integrator_deg"] == pytest.approx(50.0, abs=0.2)
    assert figures["pm_signal_buffer_deg"] == pytest.approx(58.0, abs=0.2)
    assert figures["pm_output_buffer_deg"] == pytest.approx(61.0, abs=0.2)
    assert figures["pm_reset_buffer_deg"] == pytest.approx(57.0, abs=0.2)
    assert figures["ugf_a1_reset_khz"] == pytest.approx(300, rel=0.1)
    assert figures["tau_a1_integrate_us"] == pytest.approx(1e6 / (2 * np.pi * 3e5), rel=0.02)

    # two poles: 10 |1 + j u/p2| / |1 + j u/(10 p2)| one decade below unity gain
    ratio = np.tan(np.radians(90 - second))
    expected = 20 * np.log10(10 * np.hypot(1, ratio) / np.hypot(1, ratio / 10))
    assert figures["t_decade_a1_integrate_db"] == pytest.approx(expected, abs=0.1)
    # the widest margin has its second pole furthest out, so the least gain
    ratio = np.tan(np.radians(90 - 70.0))
    assert figures["t_decade_min_db"] == pytest.approx(
        20 * np.log10(10 * np.hypot(1, ratio) / np.hypot(1, ratio / 10)), abs=0.1)


def test_stability_with_missing_state_fails(tmp_path):
    ac_case(tmp_path, "a1_reset", 60.0, 3e5, post.LOOP_NODES["a1"])
    with pytest.raises(MeasurementError):
        post.stability(tmp_path)


def test_command_line_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "frame", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout


def settle_case(folder, tau_dark, tau_bright, v1_step=-0.6, v2_step=-0.597):
    period = 40e-6
    time = np.arange(0, 80e-6 + 1e-12, 20e-9)
    phi_3 = VDD - pulse_train(time, [7.5e-6 + k * period for k in range(2)], 16.5e-6)
    closes = [24e-6, 64e-6]
    out = np.full_like(time, 1.15)
    for close, final, tau in ((closes[0], 0.55, tau_dark), (closes[1], 1.0, tau_bright)):
        after = time >= close
        out[after] = final + (1.15 - final) * np.exp(-(time[after] - close) / tau)
    v1 = np.where(time < closes[0], 1.15, 1.15 + v1_step)
    v2 = np.where(time < closes[0], 1.15, 1.15 + v2_step)
    write_wrdata(os.path.join(folder, "settle.dat"), time, {
        "v(out)": out, "v(phi_3)": phi_3, "v(vdd)": np.full_like(time, VDD), "v(xcell.xpixel.v1)": v1, "v(xcell.xpixel.v2)": v2,
    })


@pytest.mark.parametrize("dark, bright", [(0.5e-6, 0.25e-6), (0.25e-6, 0.5e-6)])
def test_settle_takes_slower_transfer(tmp_path, dark, bright):
    settle_case(tmp_path, dark, bright)
    figures = post.settle(tmp_path)
    slow = 0.5e-6 * np.log((0.6 if dark > bright else 0.15) / 1e-3)
    assert figures["settle_us"] == pytest.approx(1e6 * slow, rel=0.02)
    assert figures["settle_dark_us"] == pytest.approx(1e6 * dark * np.log(0.6 / 1e-3), rel=0.02)
    assert figures["cp2_share"] == pytest.approx(0.005, abs=1e-6)


def test_settle_sign_of_charge_sharing(tmp_path):
    settle_case(tmp_path, 0.5e-6, 0.5e-6, v2_step=-0.603)
    assert post.settle(tmp_path)["cp2_share"] == pytest.approx(-0.005, abs=1e-6)


def hold_case(folder, dark_droop, bright_droop):
    time = np.arange(0, 2201e-6 + 1e-12, 50e-9)
    phi_3 = VDD - pulse_train(time, [97.5e-6, 1177.5e-6], 16.5e-6)
    out = np.full_like(time, 1.15)
    for close, level, droop in ((114e-6, 0.56, dark_droop), (1194e-6, 1.06, bright_droop)):
        after = time >= close + 1e-6
        out[after] = level + droop * (time[after] - close - 1e-6) / 1e-3
    write_wrdata(os.path.join(folder, "hold.dat"), time, {
        "v(out)": out, "v(phi_3)": phi_3, "v(vdd)": np.full_like(time, VDD),
    })


@pytest.mark.parametrize("dark, bright", [(-1e-3, 2e-3), (2e-3, -1e-3)])
def test_hold_takes_larger_droop(tmp_path, dark, bright):
    hold_case(tmp_path, dark, bright)
    figures = post.hold(tmp_path)
    assert figures["droop_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["droop_dark_mv"] == pytest.approx(1e3 * dark, rel=1e-3)
    assert figures["droop_bright_mv"] == pytest.approx(1e3 * bright, rel=1e-3)


def pedestal_case(folder, name, read, period):
    time = np.arange(0, period + 6e-6 + 1e-12, 20e-9)
    close = period - 8e-6
    phi_3 = VDD - pulse_train(time, [close - 16.5e-6], 16.5e-6)
    out = np.where(time < close + 1e-6, 1.15, read)
    write_wrdata(os.path.join(folder, f"{name}.dat"), time, {
        "v(out)": out, "v(vl)": np.full_like(time, 0.55), "v(phi_3)": phi_3, "v(vdd)": np.full_like(time, VDD),
    })


def test_pedestal_of_each_frame(tmp_path):
    pedestal_case(tmp_path, "pedestal", 0.5435, 40e-6)
    pedestal_case(tmp_path, "pedestal_100us", 0.5620, 124e-6)
    figures = post.pedestal(tmp_path)
    assert figures["dark_mv"] == pytest.approx(-6.5)
    assert figures["pedestal_100us_mv"] == pytest.approx(12.0)


def test_pedestal_without_the_long_frame_fails(tmp_path):
    pedestal_case(tmp_path, "pedestal", 0.5435, 40e-6)
    with pytest.raises(MeasurementError):
        post.pedestal(tmp_path)


def write_sink(folder, currents):
    names = []
    values = []
    for amplifier, (sink, tail) in currents.items():
        names += [f"i(vforce_{amplifier})", f"i(vground_{amplifier})"]
        values += [-sink, sink + tail]
    with open(os.path.join(folder, "sink.dat"), "w") as handle:
        handle.write(" ".join(["ibias"] + names) + "\n")
        handle.write(" ".join(f"{value:.6e}" for value in [0.5] + values) + "\n")


SINKS = {"a1": (500e-9, 300e-9), "a2": (500e-9, 300e-9), "a3": (1.2e-6, 800e-9), "a4": (500e-9, 300e-9)}


def span_case(folder, bows, low=0.55, sinks=SINKS):
    write_sink(folder, sinks)
    level = np.arange(0.55, 1.2001, 0.01)
    inputs = np.clip(level, low, None)
    vectors = {"v(vref)": level}
    for buffer, bow in bows.items():
        source, follower = post.BUFFERS[buffer]
        vectors[source] = inputs
        vectors[follower] = 0.999 * inputs + bow * (inputs - 0.85) ** 2
    write_wrdata(os.path.join(folder, "span.dat"), level, vectors)


@pytest.mark.parametrize("a2, a3", [(0.02, 0.04), (0.04, 0.02)])
def test_span_takes_worst_buffer(tmp_path, a2, a3):
    span_case(tmp_path, {"a2": a2, "a4": 0.01, "a3": a3})
    figures = post.span(tmp_path)
    x = np.arange(0.55, 1.1501, 0.01)
    residual = (x - 0.85) ** 2 - np.polyval(np.polyfit(x, (x - 0.85) ** 2, 1), x)
    worst = np.max(np.abs(residual))
    assert figures["follow_error_mv"] == pytest.approx(1e3 * 0.04 * worst, rel=0.02)
    assert figures["follow_error_a2_mv"] == pytest.approx(1e3 * a2 * worst, rel=0.02)


@pytest.mark.parametrize("a2, a4", [((500e-9, 450e-9), (500e-9, 420e-9)), ((500e-9, 420e-9), (500e-9, 450e-9))])
def test_sink_margin_takes_the_least(tmp_path, a2, a4):
    span_case(tmp_path, {"a2": 0.0, "a4": 0.0, "a3": 0.0}, sinks={**SINKS, "a2": a2, "a4": a4})
    figures = post.span(tmp_path)
    assert figures["sink_margin_a1_na"] == pytest.approx(200.0)
    assert figures["sink_margin_a3_na"] == pytest.approx(400.0)
    assert figures["sink_margin_min_na"] == pytest.approx(50.0)


def test_sink_margin_goes_negative_when_the_tail_wins(tmp_path):
    span_case(tmp_path, {"a2": 0.0, "a4": 0.0, "a3": 0.0}, sinks={**SINKS, "a4": (300e-9, 306e-9)})
    assert post.span(tmp_path)["sink_margin_a4_na"] == pytest.approx(-6.0)


def test_sink_margin_without_a_replica_fails(tmp_path):
    span_case(tmp_path, {"a2": 0.0, "a4": 0.0, "a3": 0.0}, sinks={name: SINKS[name] for name in ("a1", "a2", "a3")})
    with pytest.raises(MeasurementError):
        post.span(tmp_path)


def test_sink_margin_with_a_reversed_source_fails(tmp_path):
    span_case(tmp_path, {"a2": 0.0, "a4": 0.0, "a3": 0.0}, sinks={**SINKS, "a1": (-500e-9, 300e-9)})
    with pytest.raises(MeasurementError):
        post.span(tmp_path)


def test_span_short_of_the_low_end_fails(tmp_path):
    span_case(tmp_path, {"a2": 0.0, "a4": 0.0, "a3": 0.0}, low=0.6)
    with pytest.raises(MeasurementError):
        post.span(tmp_path)


def headroom_case(folder, tails):
    """tails: tail Vds at the 0.55 V end for a1..a4; every Vdsat is 50 mV."""
    level = np.arange(0.55, 1.2001, 0.01)
    for amplifier, tail in zip(("a1", "a2", "a3", "a4"), tails):
        vectors = {}
        models = post.MODELS[amplifier]
        for device, model in models.items():
            sign = -1 if model.startswith("pfet") else 1
            vds = np.full_like(level, 0.5) if device != "xm5" else tail + (level - 0.55)
            if device == "xm14":
                vds = np.full_like(level, 0.3)
            vectors[f"@m.xcell.xpixel.x{amplifier}.{device}.msky130_fd_pr__{model}[vds]"] = sign * vds
            vectors[f"@m.xcell.xpixel.x{amplifier}.{device}.msky130_fd_pr__{model}[vdsat]"] = sign * np.full_like(level, 0.05)
        vectors[f"@m.xcell.xpixel.x{amplifier}.xm1.msky130_fd_pr__{models['xm1']}[gm]"] = np.full_like(level, 3e-6)
        vectors[f"@m.xcell.xpixel.x{amplifier}.xm1.msky130_fd_pr__{models['xm1']}[id]"] = np.full_like(level, 1e-7)
        write_wrdata(os.path.join(folder, f"headroom_x{amplifier}.dat"), level, vectors)


@pytest.mark.parametrize("a2, a3", [(0.12, 0.09), (0.09, 0.12)])
def test_headroom_takes_worst_buffer(tmp_path, a2, a3):
    # a1's and a4's tails are lowest at 0.55 V, which their inputs never see, so they must not count
    headroom_case(tmp_path, [0.06, a2, a3, 0.07])
    figures = post.headroom(tmp_path)
    assert figures["margin_min_mv"] == pytest.approx(40.0)
    assert figures["margin_a1_tail_055_mv"] == pytest.approx(10.0)
    assert figures["margin_a3_tail_115_mv"] == pytest.approx(1e3 * (a3 + 0.6 - 0.05))
    assert figures["margin_a2_mirror_055_mv"] == pytest.approx(450.0)
    assert figures["gm_id_a2"] == pytest.approx(30.0)
    assert figures["margin_a4_cascode_115_mv"] == pytest.approx(250.0)
    assert "margin_a2_cascode_115_mv" not in figures


def test_tint_window_against_charge(tmp_path):
    period = 30e-6
    time = np.arange(0, 62e-6 + 1e-12, 20e-9)
    phi_4 = pulse_train(time, [k * period for k in range(3)], 13e-6)
    phi_2 = pulse_train(time, [k * period + 8e-6 for k in range(3)], 15e-6)
    phi_3 = VDD - pulse_train(time, [k * period + 7.5e-6 for k in range(3)], 16.5e-6)
    # a 10 us window at 5 nA on 1 pF would give 50 mV, and 40 mV is read
    out = np.where(time < 25e-6, 1.15, 0.555)
    out[time >= 55e-6] = 0.595
    write_wrdata(os.path.join(tmp_path, "tint.dat"), time, {
        "v(out)": out, "v(vl)": np.full_like(time, 0.55), "v(phi_2)": phi_2, "v(phi_3)": phi_3,
        "v(phi_4)": phi_4, "v(vdd)": np.full_like(time, VDD),
    })
    figures = post.tint(tmp_path)
    assert figures["tint_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["net_mv"] == pytest.approx(40.0)
    assert figures["window_ratio"] == pytest.approx(0.8, rel=0.002)
    assert figures["window_loss_us"] == pytest.approx(2.0, rel=0.01)


def startup_case(folder, reads):
    period = 120e-6
    time = np.arange(0, 602e-6 + 1e-12, 50e-9)
    phi_3 = VDD - pulse_train(time, [97.5e-6 + k * period for k in range(5)], 16.5e-6)
    out = np.zeros_like(time)
    for index, value in enumerate(reads):
        out[time >= 114e-6 + index * period + 1e-6] = value
    write_wrdata(os.path.join(folder, "startup.dat"), time, {
        "v(out)": out, "v(vl)": np.full_like(time, 0.55), "v(phi_3)": phi_3,
        "v(vdd)": np.full_like(time, VDD), "v(xcell.xpixel.v2)": np.full_like(time, 0.9),
    })


def test_startup_counts_frames_until_settled(tmp_path):
    startup_case(tmp_path, [1.57, 0.5645, 0.5622, 0.5621, 0.5620])
    figures = post.startup(tmp_path)
    assert figures["startup_first_valid_frame"] == 3
    assert figures["startup_first_frame_error_mv"] == pytest.approx(1008.0)
    assert figures["startup_dark_offset_mv"] == pytest.approx(12.0)


def test_startup_error_keeps_its_sign(tmp_path):
    startup_case(tmp_path, [0.50, 0.562, 0.562, 0.562, 0.562])
    figures = post.startup(tmp_path)
    assert figures["startup_first_valid_frame"] == 2
    assert figures["startup_first_frame_error_mv"] == pytest.approx(-62.0)


def test_startup_unsettled_at_the_end_fails(tmp_path):
    startup_case(tmp_path, [1.57, 0.70, 0.60, 0.58, 0.562])
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


@pytest.mark.parametrize("name", ["v(xcell.xpixel.v2)", "v(xcell.xpixel_v2)", "v(xcell_xpixel_v2)"])
def test_probe_finds_a_flattened_node(name):
    assert post.probe({name: 0.7, "v(out)": 0.5}, "v(xcell.xpixel.v2)") == 0.7


def test_probe_refuses_two_flattened_names():
    with pytest.raises(MeasurementError):
        post.probe({"v(xcell.xpixel_v2)": 0.7, "v(xcell_xpixel_v2)": 0.8}, "v(xcell.xpixel.v2)")


def test_probe_of_a_missing_node_fails():
    with pytest.raises(MeasurementError):
        post.probe({"v(xcell.xpixel.v1)": 0.7}, "v(xcell.xpixel.v2)")
