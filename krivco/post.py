"""Figures of the krivco benches, from the waveforms that each deck writes into its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from krivco.measure import (MeasureError, amplitude, crossings, cycle_amplitudes, first_crossing, frequency, level_at,
                            mean, read_raw, settle_time, window)

TARGET_SHARE = 0.65  # calibrated differential peak, of the supply
ENABLE_WINDOW = 30e-9  # enable surge, counted from the analog en
TRIAL_TIME = 100e-9
TRIP_SHARE = 0.612  # comparator trip on the detector bench at typical, of the supply
OSCILLATING_V = 0.1  # least differential amplitude that counts as oscillation


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set") from None


def need(waves, *names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"the waveforms lack {', '.join(missing)}")
    return [waves[name] for name in names]


def device_voltages(waves):
    """Voltage across each thin-oxide device on the tank or its coupled nodes, sample by sample."""
    tankp, tankn, tail, tune, vdd = need(waves, "v(tankp)", "v(tankn)", "v(xdut.tail)", "v(vtune)", "v(vdd_ip)")
    varactor_p, varactor_n = need(waves, "v(xdut.xvaractor.gp)", "v(xdut.xvaractor.gn)")
    buffer_p, buffer_n, common, outp, outn = need(waves, "v(xdut.xbuffer.gp)", "v(xdut.xbuffer.gn)",
                                                  "v(xdut.xbuffer.common)", "v(outp)", "v(outn)")
    detector_p, detector_n, hold = need(waves, "v(xdut.xdetector.gatep)", "v(xdut.xdetector.gaten)",
                                        "v(xdut.xdetector.holdp)")
    bank_gate, bank_low = [], []
    for bit in range(4):
        drain_p, drain_n, band = need(waves, f"v(xdut.dp{bit})", f"v(xdut.dn{bit})", f"v(band{bit})")
        bank_gate.append(np.maximum(np.abs(drain_p - band), np.abs(drain_n - band)))
        bank_low.append(np.minimum(drain_p, drain_n))
    across = {
        "pair_vgd": np.abs(tankp - tankn),
        "pair_vds": np.maximum(tankp, tankn) - tail,
        "varactor_vgc": np.maximum(np.abs(varactor_p - tune), np.abs(varactor_n - tune)),
        "bank_vdg": np.max(bank_gate, axis=0),
        "buffer_vgd": np.maximum(np.abs(buffer_p - outn), np.abs(buffer_n - outp)),
        "buffer_vgs": np.maximum(np.abs(buffer_p - common), np.abs(buffer_n - common)),
        "detector_vgd": np.maximum(np.abs(vdd - detector_p), np.abs(vdd - detector_n)),
        "detector_vgs": np.maximum(np.abs(detector_p - hold), np.abs(detector_n - hold)),
    }
    return across, np.min(bank_low, axis=0)


def stress(waves, windows):
    """Peak of each device voltage, and the lowest bank drain, in each named (start, stop) window."""
    time = need(waves, "time")[0]
    across, bank_low = device_voltages(waves)
    figures = {}
    for label, (start, stop) in windows.items():
        inside = window(time, start, stop)
        peaks = {device: float(value[inside].max()) for device, value in across.items()}
        for device, peak in peaks.items():
            figures[f"{device}_{label}_v"] = peak
        figures[f"bank_drain_min_{label}_v"] = float(bank_low[inside].min())
        figures[f"stress_{label}_v"] = max(peaks.values())
    return figures


def startup(waves, vdd):
    time, enable, tankp, tankn = need(waves, "time", "v(en)", "v(tankp)", "v(tankn)")
    differential = tankp - tankn
    t_enable = first_crossing(time, enable, vdd / 2)
    stop = time[-1]
    try:
        final = amplitude(time, differential, stop - 50e-9, stop)
    except MeasureError:
        final = 0.0
    if final < OSCILLATING_V:
        # No oscillation: t90 lies beyond the run, so the run's length is printed as its least value.
        print(f"no oscillation: {final:.3g} V at the end of the run")
        t90 = stop - t_enable
    else:
        t90 = settle_time(time, differential, t_enable, stop - 50e-9, stop)
    centres, amplitudes = cycle_amplitudes(time, differential)
    largest = amplitudes[centres >= t_enable].max(initial=0.0)
    figures = {"t90_ns": t90 * 1e9, "amp_full_code_v": final,
               "overshoot_pct": 100 * (largest / final - 1) if final >= OSCILLATING_V else 0.0}
    figures.update(stress(waves, {"enable": (t_enable, t_enable + ENABLE_WINDOW),
                                  "trial0": (t_enable + ENABLE_WINDOW, stop)}))
    return figures


def code_at(waves, when, vdd):
    bits = [level_at(waves["time"], waves[f"v(code{bit})"], when) > vdd / 2 for bit in range(5)]
    return sum(bit << index for index, bit in enumerate(bits))


def trials(waves, vdd, t_done):
    """(strobe time, differential amplitude before it, decision, supply current) for each trial up to done."""
    time, strobe, decision, tankp, tankn, current = need(waves, "time", "v(cmp_clk)", "v(cmp)", "v(tankp)", "v(tankn)",
                                                           "i(vsupply)")
    rises = crossings(time, strobe, vdd / 2)
    falls = crossings(time, strobe, vdd / 2, rising=False)
    found = []
    for rise in rises[rises < t_done]:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasureError(f"the strobe at {rise * 1e9:.1f} ns never falls")
        passed = level_at(time, decision, later[0] - 1e-9) > vdd / 2
        found.append((rise, amplitude(time, tankp - tankn, rise - 15e-9, rise), passed,
                      -mean(time, current, rise - 15e-9, rise)))
    if not found:
        raise MeasureError("no strobe before done")
    return found


def trip_bracket(records, vdd):
    """Trip error in % of the designed trip: the mid point between the largest failing and the smallest passing amplitude."""
    passing = [amp for _, amp, passed, _ in records if passed]
    failing = [amp for _, amp, passed, _ in records if not passed]
    if not passing or not failing:
        raise MeasureError("the trials do not bracket the trip: every one passed or every one failed")
    low, high = max(failing), min(passing)
    trip = TRIP_SHARE * vdd
    return 100 * ((low + high) / 2 / trip - 1), 100 * abs(high - low) / 2 / trip


def trip_crossing(records, margins, supplies):
    """Amplitude over the supply where peak - ref crosses zero, between the closest trials on either side of it."""
    below = [(amp / vdd, margin) for (_, amp, _, _), margin, vdd in zip(records, margins, supplies) if margin < 0]
    above = [(amp / vdd, margin) for (_, amp, _, _), margin, vdd in zip(records, margins, supplies) if margin >= 0]
    if not below or not above:
        raise MeasureError("peak - ref keeps one sign over every trial")
    (low, low_margin), (high, high_margin) = max(below), min(above)
    if high <= low:
        raise MeasureError("peak - ref is not monotonic in the trial amplitude")
    return low - low_margin * (high - low) / (high_margin - low_margin)


def step_time(time, source):
    """When the supply source leaves its first level by more than 25 mV."""
    moved = np.nonzero(np.abs(source - source[0]) > 0.025)[0]
    if moved.size == 0:
        raise MeasureError("the supply never steps")
    return time[moved[0]]


def calibration(waves, vdd):
    time, enable, done, fail, source = need(waves, "time", "v(en_source)", "v(done)", "v(fail)", "v(supply)")
    t_step = step_time(time, source)
    tankp, tankn, outp, outn, pin, current = need(waves, "v(tankp)", "v(tankn)", "v(outp)", "v(outn)", "v(vdd_ip)",
                                                  "i(vsupply)")
    t_enable = first_crossing(time, enable, vdd / 2)
    t_done = first_crossing(time, done, vdd / 2, after=t_enable)
    before = (t_done + 60e-9, t_step - 5e-9)
    after = (t_step + 150e-9, time[-1])
    if before[1] - before[0] < 30e-9:
        raise MeasureError(f"done at {t_done * 1e9:.1f} ns leaves no window before the supply step")
    tank, output = tankp - tankn, outp - outn
    pin_before, pin_after = mean(time, pin, *before), mean(time, pin, *after)
    amp = amplitude(time, tank, *before)
    f_before, f_after = frequency(time, output, *before), frequency(time, output, *after)
    records = trials(waves, vdd, t_done)
    figures = {
        "t_cal_ns": (t_done - t_enable) * 1e9,
        "landing_code": code_at(waves, t_done + 10e-9, vdd),
        "fail_flag": float(level_at(time, fail, t_done + 10e-9) > vdd / 2),
        "amp_v": amp,
        "amp_err_pct": 100 * (amp / (TARGET_SHARE * pin_before) - 1),
        "power_mw": -mean(time, current, *before) * vdd * 1e3,
        "f_out_ghz": f_before * 1e-9,
        "out_swing_v": amplitude(time, output, *before),
        "out_common_v": mean(time, (outp + outn) / 2, *before),
        "pushing_mhz_per_v": abs(f_after - f_before) / abs(pin_after - pin_before) * 1e-6,
    }
    peak, ref = need(waves, "v(xdut.peak)", "v(xdut.ref)")
    margins = [level_at(time, peak - ref, when) for when, *_ in records]
    try:
        figures["trip_err_pct"], figures["trip_resolution_pct"] = trip_bracket(records, pin_before)
    except MeasureError as error:
        print(f"trip error not measured: {error}")
    # The trip beside the detector bench's, read between trials from peak - ref, not from the decisions
    supplies = [mean(time, pin, when - 15e-9, when) for when, *_ in records]
    try:
        figures["trip_vdd"] = trip_crossing(records, margins, supplies)
    except MeasureError as error:
        print(f"trip not measured: {error}")
    buffer_tail = need(waves, "v(xdut.xbuffer.common)")[0]
    figures["buffer_tail_v"] = mean(time, buffer_tail, *before)
    figures["buffer_tail_min_v"] = float(buffer_tail[window(time, *before)].min())
    for index, ((when, amp_trial, passed, supply_current), margin) in enumerate(zip(records, margins)):
        print(f"trial {index}: strobe {when * 1e9:.1f} ns, amplitude {amp_trial:.4f} V, peak - ref {margin * 1e3:+.2f} mV, "
              f"{'pass' if passed else 'fail'}, supply {supply_current * 1e3:.3f} mA")
    t_run = first_crossing(time, need(waves, "v(en)")[0], vdd / 2, after=t_enable)
    figures.update(stress(waves, {"enable": (t_run, t_run + ENABLE_WINDOW),
                                  "trial0": (t_run + ENABLE_WINDOW, t_run + TRIAL_TIME - 5e-9),
                                  "done": before}))
    return figures


def segments(time, code):
    """(start, stop, value) of each run of equal values."""
    changes = np.nonzero(np.diff(code) != 0)[0]
    starts = np.concatenate(([0], changes + 1))
    stops = np.concatenate((changes, [code.size - 1]))
    return [(time[start], time[stop], int(code[start])) for start, stop in zip(starts, stops)]


def tuning(waves, vdd):
    time, enable, done, tankp, tankn, tune = need(waves, "time", "v(en_source)", "v(done)", "v(tankp)", "v(tankn)", "v(vtune)")
    bands = need(waves, "v(band0)", "v(band1)", "v(band2)", "v(band3)")
    tank = tankp - tankn
    band = sum((level > vdd / 2).astype(int) << bit for bit, level in enumerate(bands))
    state = band + 16 * (tune > vdd / 2)
    t_enable = first_crossing(time, enable, vdd / 2)
    finished = crossings(time, done, vdd / 2)
    finished = finished[finished > t_enable]
    if finished.size != 1:
        raise MeasureError(f"expected one calibration, found {finished.size} rises of done")
    found = {}
    for start, stop, value in segments(time, state):
        if start > finished[0] and stop - start >= 25e-9:
            found[value] = frequency(time, tank, stop - 15e-9, stop)
    missing = [f"band {value % 16} at vtune {'high' if value >= 16 else 'low'}" for value in range(32) if value not in found]
    if missing:
        raise MeasureError(f"no settled window for {', '.join(missing)}")
    for number in range(16):
        print(f"band {number}: {found[number] * 1e-9:.4f} to {found[number + 16] * 1e-9:.4f} GHz")
    figures = {
        "f_low_ghz": found[15] * 1e-9,
        "f_high_ghz": found[16] * 1e-9,
        "overlap_mhz": min(found[number + 16 + 1] - found[number] for number in range(15)) * 1e-6,
    }
    return figures


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("startup", "cal", "tune"):
        raise MeasureError("usage: python3 -m krivco.post startup|cal|tune")
    vdd = supply()
    waves = read_raw(folder() / f"{arguments[0]}.raw")
    if arguments[0] == "startup":
        report(startup(waves, vdd))
    elif arguments[0] == "cal":
        report(calibration(waves, vdd))
    else:
        report(tuning(waves, vdd))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
