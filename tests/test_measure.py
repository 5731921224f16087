import math
import subprocess

import numpy as np
import pytest

from krivco import post
from krivco.measure import (MeasureError, amplitude, crossings, first_crossing, frequency, read_raw, settle_time)

STEP = 5e-12


def sine(frequency_hz, amplitude_v, stop, start=0.0):
    time = np.arange(start, stop, STEP)
    return time, amplitude_v * np.sin(2 * math.pi * frequency_hz * time + 0.3)


# FREQUENCY AND AMPLITUDE

def test_frequency_of_a_known_sine():
    time, value = sine(2.5e9, 0.6, 100e-9)
    assert frequency(time, value, 10e-9, 90e-9) == pytest.approx(2.5e9, rel=1e-5)


def test_amplitude_of_a_known_sine():
    time, value = sine(2.5e9, 0.6, 100e-9)
    assert amplitude(time, value, 10e-9, 90e-9) == pytest.approx(0.6, rel=2e-3)


def test_too_short_a_window_fails():
    time, value = sine(2.5e9, 0.6, 100e-9)
    with pytest.raises(MeasureError):
        frequency(time, value, 10e-9, 10.5e-9)


def test_rising_and_falling_edges_differ():
    time = np.arange(0, 10e-9, 1e-12)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.0, 0.0)
    assert first_crossing(time, pulse, 0.5) == pytest.approx(2e-9, abs=2e-12)
    assert first_crossing(time, pulse, 0.5, rising=False) == pytest.approx(6e-9, abs=2e-12)
    assert crossings(time, pulse, 0.5).size == 1


def test_settle_time_of_an_exponential_envelope():
    time = np.arange(0, 400e-9, STEP)
    start, tau = 40e-9, 20e-9
    envelope = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0) + 1e-3
    value = envelope * np.sin(2 * math.pi * 2.5e9 * time)
    expected = tau * math.log(10)
    assert settle_time(time, value, start, 350e-9, 400e-9) == pytest.approx(expected, abs=1e-9)


# FILES

def write_raw(path, names, columns, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_back_what_was_written(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(A)"], [np.arange(4) * 1e-9, np.array([0.0, 1.0, 2.0, 3.0])])
    waves = read_raw(path)
    assert waves["v(a)"][2] == 2.0
    assert waves["time"][3] == pytest.approx(3e-9)


def test_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "sine.sp"
    deck.write_text("* sine\nv1 a 0 sin(0 0.5 1g)\nr1 a 0 1k\n.control\nset num_threads=1\ntran 10p 10n 0 10p\n"
                    "linearize\nwrite sine.raw v(a)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    waves = read_raw(tmp_path / "sine.raw")
    assert frequency(waves["time"], waves["v(a)"], 1e-9, 9e-9) == pytest.approx(1e9, rel=1e-4)
    assert amplitude(waves["time"], waves["v(a)"], 1e-9, 9e-9) == pytest.approx(0.5, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(4) * 1e-9, np.arange(4.0)])
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_complex_flag_over_real_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(4) * 1e-9, np.arange(4.0)], flags="complex")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(MeasureError):
        read_raw(path)


# CALIBRATION FIGURES

def test_trip_bracket_in_either_order():
    vdd = 1.8
    trip = post.TRIP_SHARE * vdd
    records = [(0, 1.02 * trip, True, 0), (1, 0.98 * trip, False, 0)]
    error, resolution = post.trip_bracket(records, vdd)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert resolution == pytest.approx(2.0, rel=1e-6)
    assert post.trip_bracket(records[::-1], vdd) == (error, resolution)
    high = [(0, 1.10 * trip, True, 0), (1, 1.06 * trip, False, 0)]
    assert post.trip_bracket(high, vdd)[0] == pytest.approx(8.0, rel=1e-6)


def test_trip_bracket_needs_both_outcomes():
    with pytest.raises(MeasureError):
        post.trip_bracket([(0, 1.0, True, 0), (1, 0.9, True, 0)], 1.8)


def quiet_devices(waves, vdd):
    """Every device node that the stress figures read, at a level that stresses nothing."""
    flat = np.full_like(waves["time"], vdd / 2)
    quiet = {name: flat for name in ("v(vtune)", "v(xdut.xvaractor.gp)", "v(xdut.xvaractor.gn)", "v(xdut.xbuffer.gp)",
                                     "v(xdut.xbuffer.gn)", "v(xdut.xbuffer.common)", "v(outp)", "v(outn)",
                                     "v(xdut.xdetector.gatep)", "v(xdut.xdetector.gaten)", "v(xdut.xdetector.holdp)",
                                     "v(xdut.peak)", "v(xdut.ref)")}
    quiet["v(vdd_ip)"] = np.full_like(waves["time"], vdd)
    quiet["v(en)"] = waves.get("v(en)", waves.get("v(en_source)"))
    for bit in range(4):
        quiet[f"v(band{bit})"] = np.zeros_like(waves["time"])
        quiet[f"v(xdut.dp{bit})"] = flat
        quiet[f"v(xdut.dn{bit})"] = flat
    return {**quiet, **waves}


def stress_record():
    time = np.arange(0, 4) * 1e-9
    waves = {"time": time, "v(tankp)": np.array([1.8, 3.0, 1.8, 0.6]), "v(tankn)": np.array([1.8, 0.6, 1.8, 3.0]),
             "v(xdut.tail)": np.array([0.9, 0.7, 0.9, 0.7])}
    waves = quiet_devices(waves, 1.8)
    waves["v(xdut.dn2)"] = np.array([1.0, 0.5, 1.0, -0.8])
    waves["v(xdut.xvaractor.gn)"] = np.array([1.4, 1.4, 1.4, 2.6])
    return waves


def test_stress_picks_the_worst_node_in_either_order():
    figures = post.stress(stress_record(), {"all": (0, 4e-9)})
    assert figures["pair_vgd_all_v"] == pytest.approx(2.4)
    assert figures["pair_vds_all_v"] == pytest.approx(2.3)
    assert figures["bank_drain_min_all_v"] == pytest.approx(-0.8)
    assert figures["bank_vdg_all_v"] == pytest.approx(1.0)
    assert figures["varactor_vgc_all_v"] == pytest.approx(1.7)
    assert figures["stress_all_v"] == pytest.approx(2.4)
    waves = stress_record()
    swapped = dict(waves, **{"v(tankp)": waves["v(tankn)"], "v(tankn)": waves["v(tankp)"],
                             "v(xdut.xvaractor.gp)": waves["v(xdut.xvaractor.gn)"],
                             "v(xdut.xvaractor.gn)": waves["v(xdut.xvaractor.gp)"]})
    figures = post.stress(swapped, {"all": (0, 4e-9)})
    assert figures["pair_vgd_all_v"] == pytest.approx(2.4)
    assert figures["varactor_vgc_all_v"] == pytest.approx(1.7)


def test_stress_keeps_its_windows_apart():
    figures = post.stress(stress_record(), {"early": (0, 2.5e-9), "late": (1.5e-9, 4e-9)})
    assert figures["varactor_vgc_early_v"] == pytest.approx(0.5)
    assert figures["varactor_vgc_late_v"] == pytest.approx(1.7)
    assert figures["bank_drain_min_early_v"] == pytest.approx(0.5)
    assert figures["bank_drain_min_late_v"] == pytest.approx(-0.8)


def test_stress_needs_every_device():
    waves = stress_record()
    del waves["v(xdut.xbuffer.common)"]
    with pytest.raises(MeasureError):
        post.stress(waves, {"all": (0, 4e-9)})


def synthetic_calibration(step_time, vdd=1.8, push_hz_per_v=40e6):
    """A calibrated oscillator with a known code, amplitude, current and supply step."""
    time = np.arange(0, 1.3e-6, STEP)
    t_enable, t_done = 20e-9, 770e-9
    pin = np.where(time < step_time, vdd, vdd + 0.05)
    freq = 2.5e9 + np.where(time < step_time, 0.0, push_hz_per_v * 0.05)
    phase = 2 * math.pi * np.cumsum(freq) * STEP
    strobes = [250e-9, 350e-9, 450e-9, 550e-9, 650e-9, 750e-9]
    amplitudes = [1.30, 0.95, 1.10, 1.18, 1.14, 1.16]
    decisions = [1, 0, 0, 1, 1, 1]
    envelope = np.full_like(time, amplitudes[0])
    decision = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for when, amp, passed in zip(strobes, amplitudes, decisions):
        envelope[time >= when - 70e-9] = amp
        strobe[(time >= when) & (time < when + 25e-9)] = vdd
        decision[time >= when + 1e-9] = vdd * passed
    envelope[time >= t_done] = 1.16
    tank = envelope * np.sin(phase)
    code = 13
    waves = {
        "time": time,
        "v(en_source)": np.where(time >= t_enable, vdd, 0.0),
        "v(done)": np.where(time >= t_done, vdd, 0.0),
        "v(fail)": np.zeros_like(time),
        "v(cmp_clk)": strobe,
        "v(cmp)": decision,
        "v(tankp)": vdd + tank / 2,
        "v(tankn)": vdd - tank / 2,
        "v(outp)": 1.4 + 0.3 * np.sin(phase),
        "v(outn)": 1.4 - 0.3 * np.sin(phase),
        "v(vdd_ip)": pin,
        "v(supply)": pin,
        "i(vsupply)": np.full_like(time, -10e-3),
        "v(xdut.tail)": np.full_like(time, 0.8),
    }
    for bit in range(5):
        waves[f"v(code{bit})"] = np.full_like(time, vdd * ((code >> bit) & 1))
    for bit in range(4):
        waves[f"v(xdut.dp{bit})"] = np.full_like(time, 1.0)
        waves[f"v(xdut.dn{bit})"] = np.full_like(time, 1.0)
    return quiet_devices(waves, vdd)


def test_calibration_figures_of_a_known_record():
    step_time = 1.0e-6
    figures = post.calibration(synthetic_calibration(step_time), 1.8)
    assert figures["t_cal_ns"] == pytest.approx(750, abs=0.1)
    assert figures["landing_code"] == 13
    assert figures["amp_v"] == pytest.approx(1.16, rel=2e-3)
    assert figures["amp_err_pct"] == pytest.approx(100 * (1.16 / (0.65 * 1.8) - 1), abs=0.2)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["f_out_ghz"] == pytest.approx(2.5, rel=1e-5)
    assert figures["out_swing_v"] == pytest.approx(0.6, rel=2e-3)
    assert figures["pushing_mhz_per_v"] == pytest.approx(40, rel=0.05)
    trip = post.TRIP_SHARE * 1.8
    assert figures["trip_err_pct"] == pytest.approx(100 * ((1.10 + 1.14) / 2 / trip - 1), abs=0.3)


def test_trip_and_buffer_tail_of_a_known_record():
    waves = synthetic_calibration(1.0e-6)
    time = waves["time"]
    # peak - ref of 50 mV a volt of amplitude about a 1.13 V trip, off the 1.12 V mid point of the bracket
    envelope = np.full_like(time, 1.30)
    for when, amp in zip([250e-9, 350e-9, 450e-9, 550e-9, 650e-9, 750e-9], [1.30, 0.95, 1.10, 1.18, 1.14, 1.16]):
        envelope[time >= when - 70e-9] = amp
    waves["v(xdut.ref)"] = np.full_like(time, 0.9)
    waves["v(xdut.peak)"] = 0.9 + 0.05 * (envelope - 1.13)
    waves["v(xdut.xbuffer.common)"] = np.where(time < 700e-9, 0.05, 0.32 + 0.04 * np.sin(2 * math.pi * 5e9 * time))
    figures = post.calibration(waves, 1.8)
    assert figures["trip_vdd"] == pytest.approx(1.13 / 1.8, abs=1e-3)
    assert figures["buffer_tail_v"] == pytest.approx(0.32, abs=2e-3)
    assert figures["buffer_tail_min_v"] == pytest.approx(0.28, abs=2e-3)


def test_trip_crossing_reads_the_margins():
    records = [(0, 1.30, True, 0), (0, 0.95, False, 0), (0, 1.10, False, 0), (0, 1.18, True, 0), (0, 1.14, True, 0)]
    margins = [0.0085, -0.009, -0.0015, 0.0025, 0.0005]
    assert post.trip_crossing(records, margins, [2.0] * 5) == pytest.approx(0.565, abs=1e-4)
    with pytest.raises(MeasureError):
        post.trip_crossing(records, [abs(margin) for margin in margins], [2.0] * 5)
    with pytest.raises(MeasureError):
        post.trip_crossing(records, [-margin for margin in margins], [2.0] * 5)


def test_calibration_without_the_buffer_tail_fails():
    waves = synthetic_calibration(1.0e-6)
    del waves["v(xdut.xbuffer.common)"]
    with pytest.raises(MeasureError):
        post.calibration(waves, 1.8)


def test_pushing_is_a_magnitude():
    step_time = 1.0e-6
    figures = post.calibration(synthetic_calibration(step_time, push_hz_per_v=-40e6), 1.8)
    assert figures["pushing_mhz_per_v"] == pytest.approx(40, rel=0.05)


def test_calibration_without_done_fails():
    step_time = 1.0e-6
    waves = synthetic_calibration(step_time)
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        post.calibration(waves, 1.8)


# START-UP FIGURES

def start_up_record(growth_start, tau, final_v, vdd=1.62):
    time = np.arange(0, 400e-9, STEP)
    envelope = np.where(time > growth_start, final_v * (1 - np.exp(-(time - growth_start) / tau)), 0.0)
    tank = envelope * np.sin(2 * math.pi * 2.4e9 * time) + 1e-9 * np.sin(2 * math.pi * 2.4e9 * time)
    waves = {"time": time, "v(en)": np.where(time >= 10e-9, vdd, 0.0), "v(tankp)": vdd + tank / 2,
             "v(tankn)": vdd - tank / 2, "v(xdut.tail)": np.full_like(time, 0.5)}
    for bit in range(4):
        waves[f"v(xdut.dp{bit})"] = np.full_like(time, 1.0)
        waves[f"v(xdut.dn{bit})"] = np.full_like(time, 1.0)
    return quiet_devices(waves, vdd)


def test_start_up_time_is_counted_from_enable():
    figures = post.startup(start_up_record(40e-9, 10e-9, 2.2), 1.62)
    assert figures["t90_ns"] == pytest.approx(30 + 10 * math.log(10), abs=1.0)
    assert figures["amp_full_code_v"] == pytest.approx(2.2, rel=1e-2)


def test_overshoot_against_the_final_amplitude():
    waves = start_up_record(40e-9, 1e-9, 2.0)
    time = waves["time"]
    boost = np.where((time > 60e-9) & (time < 80e-9), 1.2, 1.0)
    for node in ("v(tankp)", "v(tankn)"):
        waves[node] = 1.62 + (waves[node] - 1.62) * boost
    figures = post.startup(waves, 1.62)
    assert figures["overshoot_pct"] == pytest.approx(20, abs=0.5)
    assert post.startup(start_up_record(40e-9, 1e-9, 2.0), 1.62)["overshoot_pct"] == pytest.approx(0, abs=0.5)


def test_no_oscillation_fails_the_start_up_row():
    figures = post.startup(start_up_record(40e-9, 10e-9, 0.0), 1.62)
    assert figures["t90_ns"] > 380


# TUNING FIGURES

def tuning_record(vdd=1.8):
    """Bands of known frequency: 30 MHz overlap everywhere but 10 MHz between bands 5 and 6."""
    low = {band: 2.9e9 - 40e6 * band - (20e6 if band >= 6 else 0.0) for band in range(16)}
    high = {band: low[band] + 70e6 for band in range(16)}
    step = 10e-12
    time = np.arange(0, 1.9e-6, step)
    band = np.full(time.size, 8)
    for start in (800e-9, 1400e-9):
        for number in range(16):
            band[(time >= start + number * 30e-9) & (time < start + (number + 1) * 30e-9)] = number
    band[time >= 1880e-9] = 15
    tune_high = time >= 1281e-9
    freq = np.array([high[b] if h else low[b] for b, h in zip(band, tune_high)])
    phase = 2 * math.pi * np.cumsum(freq) * step
    tank = 1.17 * np.sin(phase)
    waves = {"time": time, "v(en_source)": np.where(time >= 20e-9, vdd, 0.0), "v(done)": np.where(time >= 700e-9, vdd, 0.0),
             "v(tankp)": vdd + tank / 2, "v(tankn)": vdd - tank / 2, "v(vtune)": np.where(tune_high, vdd - 0.2, 0.2)}
    for bit in range(4):
        waves[f"v(band{bit})"] = vdd * ((band >> bit) & 1).astype(float)
    return waves


def test_tuning_figures_of_a_known_record():
    figures = post.tuning(tuning_record(), 1.8)
    assert figures["f_low_ghz"] == pytest.approx((2.9e9 - 600e6 - 20e6) * 1e-9, rel=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(2.97, rel=1e-5)
    assert figures["overlap_mhz"] == pytest.approx(10, abs=0.5)


def test_tuning_with_bands_swapped_finds_the_gap():
    waves = tuning_record()
    waves["v(band0)"], waves["v(band1)"] = waves["v(band1)"], waves["v(band0)"]
    assert post.tuning(waves, 1.8)["overlap_mhz"] < 0


def test_tuning_needs_every_band():
    waves = tuning_record()
    waves["v(band3)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        post.tuning(waves, 1.8)
