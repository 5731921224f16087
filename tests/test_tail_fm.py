import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from krivco import model_bench, tail_fm
from krivco.measure import MeasureError, cycle_frequencies, fm_deviation, read_raw, signed_deviation, sine_fit

ROOT = Path(__file__).resolve().parents[1]
STEP = 5e-12
CARRIER_HZ = 2.45e9
MODULATION_HZ = 20e6


def fm_wave(deviation_hz, phase_deg, start, stop, origin=0.0, drift_hz_per_s=0.0, carrier_hz=CARRIER_HZ,
            modulation_hz=MODULATION_HZ):
    """Differential carrier whose frequency is carrier + drift t + deviation sin(2 pi fm (t - origin) + phase)."""
    time = np.arange(start, stop, STEP)
    omega = 2 * math.pi * modulation_hz
    angle = omega * (time - origin) + math.radians(phase_deg)
    cycles = carrier_hz * time + drift_hz_per_s * time ** 2 / 2 - deviation_hz / omega * (np.cos(angle) - 1)
    return time, 0.6 * np.sin(2 * math.pi * cycles)


# SINE FIT

def test_sine_fit_of_a_known_sine_on_a_drift():
    time = np.linspace(0, 1e-6, 400)
    angle = 2 * math.pi * 2e6 * (time - 0.1e-6)
    value = 3.0 * np.sin(angle) - 1.5 * np.cos(angle) + 7.0 + 2e6 * time
    in_phase, quadrature, mean, drift, residual = sine_fit(time, value, 2e6, origin=0.1e-6)
    assert (in_phase, quadrature) == (pytest.approx(3.0, rel=1e-9), pytest.approx(-1.5, rel=1e-9))
    assert drift == pytest.approx(2e6, rel=1e-9)
    assert mean == pytest.approx(8.0, rel=1e-9)
    assert residual < 1e-9


def test_sine_fit_needs_enough_samples():
    with pytest.raises(MeasureError, match="too few"):
        sine_fit(np.linspace(0, 1e-6, 5), np.zeros(5), 2e6)


# FREQUENCY DEVIATION

@pytest.mark.parametrize("deviation_hz, phase_deg", [(-1.8e6, -25.0), (1.8e6, 10.0), (-0.9e6, 0.0)])
def test_known_deviation_and_phase_read_back(deviation_hz, phase_deg):
    origin = 20e-9
    time, value = fm_wave(deviation_hz, phase_deg, 0, 135e-9, origin=origin, drift_hz_per_s=1e13)
    found = fm_deviation(time, value, MODULATION_HZ, 30e-9, 130e-9, origin=origin)
    deviation, phase = signed_deviation(found["in_phase"], found["quadrature"])
    assert deviation == pytest.approx(deviation_hz, rel=5e-3)
    assert phase == pytest.approx(phase_deg, abs=0.5)
    assert found["mean"] == pytest.approx(CARRIER_HZ + 1e13 * 80e-9, rel=1e-5)


def test_deviation_of_an_unmodulated_carrier_is_nil():
    time, value = fm_wave(0.0, 0.0, 0, 135e-9)
    found = fm_deviation(time, value, MODULATION_HZ, 30e-9, 130e-9)
    assert abs(found["in_phase"]) < 2e3 and abs(found["quadrature"]) < 2e3


def test_sign_follows_the_in_phase_part():
    assert signed_deviation(-3.0, 4.0) == (pytest.approx(-5.0), pytest.approx(-math.degrees(math.atan(4 / 3))))
    assert signed_deviation(3.0, 4.0) == (pytest.approx(5.0), pytest.approx(math.degrees(math.atan(4 / 3))))


def test_fewer_than_two_modulation_periods_fail():
    time, value = fm_wave(1e6, 0.0, 0, 135e-9)
    with pytest.raises(MeasureError, match="fewer than two"):
        fm_deviation(time, value, MODULATION_HZ, 30e-9, 105e-9)


def test_too_few_carrier_cycles_fail():
    time, value = fm_wave(1e6, 0.0, 0, 135e-9, carrier_hz=200e6)
    with pytest.raises(MeasureError, match="too few"):
        fm_deviation(time, value, MODULATION_HZ, 30e-9, 130e-9)


def test_no_crossings_fail():
    time = np.arange(0, 135e-9, STEP)
    with pytest.raises(MeasureError, match="no whole cycle"):
        fm_deviation(time, np.full(time.size, 0.3), MODULATION_HZ, 30e-9, 130e-9)


def test_carrier_that_stops_fails():
    time, value = fm_wave(1e6, 0.0, 0, 135e-9)
    value[(time > 70e-9) & (time < 85e-9)] = 0.1
    with pytest.raises(MeasureError, match="stops crossing zero"):
        fm_deviation(time, value, MODULATION_HZ, 30e-9, 130e-9)


def test_window_outside_the_run_fails():
    time, value = fm_wave(1e6, 0.0, 0, 135e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        fm_deviation(time, value, MODULATION_HZ, 30e-9, 150e-9)


@pytest.mark.parametrize("change", ["nan", "short", "backwards"])
def test_garbled_waveform_fails(change):
    time, value = fm_wave(1e6, 0.0, 0, 135e-9)
    if change == "nan":
        value[100] = np.nan
    elif change == "short":
        value = value[:-1]
    else:
        time = time[::-1].copy()
    with pytest.raises(MeasureError):
        cycle_frequencies(time, value, 30e-9, 130e-9)


# CALIBRATED RUN

SETTING = {"fm_hz": MODULATION_HZ, "fm_peak": 0.2e-3, "fm_start": 150e-9, "fm_fit_start": 160e-9, "fm_stop": 260e-9}


def calibrated_fm(code, deviation_hz=-1.8e6, phase_deg=-20.0, done_at=120e-9, stop=265e-9):
    time, value = fm_wave(deviation_hz, phase_deg, 0, stop, origin=SETTING["fm_start"])
    vdd = 1.8
    step = lambda at: np.where(time > at, vdd, 0.0)
    waves = {"time": time, "v(en_source)": step(20e-9), "v(done)": step(done_at), "v(fail)": np.zeros(time.size),
             "v(tankp)": 1.8 + value / 2, "v(tankn)": 1.8 - value / 2}
    for bit in range(5):
        waves[f"v(code{bit})"] = np.full(time.size, vdd * ((code >> bit) & 1))
    return waves


def write_raw(path, waves):
    names = list(waves)
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(waves['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([waves[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


@pytest.mark.parametrize("code", [13, 18])
def test_calibrated_run_read_back_from_its_file(tmp_path, code):
    write_raw(tmp_path / "tail_fm.raw", calibrated_fm(code))
    figures = tail_fm.measure(read_raw(tmp_path / "tail_fm.raw"), 1.8, SETTING)
    assert figures["landing_code"] == code
    assert figures["df_di_mod_mhz_per_ma"] == pytest.approx(-9.0, rel=5e-3)
    assert figures["df_di_mod_phase_deg"] == pytest.approx(-20.0, abs=0.5)
    assert figures["df_di_in_phase_mhz_per_ma"] == pytest.approx(-9.0 * math.cos(math.radians(20)), rel=5e-3)
    assert figures["f_mod_mhz"] == pytest.approx(20.0)
    assert figures["f_carrier_ghz"] == pytest.approx(2.45, rel=1e-5)
    assert not figures["cal_failed"]


def test_missing_waveform_fails():
    waves = calibrated_fm(13)
    del waves["v(tankn)"]
    with pytest.raises(MeasureError, match=re.escape("v(tankn)")):
        tail_fm.measure(waves, 1.8, SETTING)


def test_done_after_the_modulation_starts_fails():
    with pytest.raises(MeasureError, match="after the modulation starts"):
        tail_fm.measure(calibrated_fm(13, done_at=155e-9), 1.8, SETTING)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "tail_fm.raw"
    write_raw(path, calibrated_fm(13))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="announced"):
        read_raw(path)


def test_settings_from_the_log():
    log = "fm_hz = 2.0e+06\nfm_peak = 2.0e-04\nfm_start = 7.0e-07\nfm_fit_start = 8.0e-07\nfm_stop = 1.8e-06\n"
    assert tail_fm.settings(log)["fm_fit_start"] == pytest.approx(0.8e-6)
    with pytest.raises(MeasureError, match="fm_peak"):
        tail_fm.settings(log.replace("2.0e-04", "nan"))
    with pytest.raises(MeasureError, match="fit window"):
        tail_fm.settings(log.replace("8.0e-07", "6.0e-07"))


# DECK AND COMMAND

def test_modulated_level_above_replaces_the_plain_one(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.skip("PDK_ROOT is not set")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    run = model_bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27, pdk_root)
    text = run.deck("tail_fm", extra=tail_fm.modulated_analog()).read_text()
    assert len(re.findall(r"(?im)^\.subckt\s+krivco_analog\s", text)) == 1
    body = re.search(r"(?ims)^\.subckt\s+krivco_analog\s.*?^\.ends", text).group(0)
    assert tail_fm.SOURCE in body


def test_failed_simulation_stops_the_command(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "tail_fm.sp").write_text("broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(model_bench, "DECKS", decks)
    monkeypatch.setattr(model_bench, "LIBRARY", [])
    for name, value in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27"), ("PDK_ROOT", tmp_path / "nokit")]:
        monkeypatch.setenv(name, str(value))
    with pytest.raises(model_bench.BenchError, match="tail_fm run failed"):
        tail_fm.main()


def test_command_outside_signoff_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "krivco.tail_fm"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1
    assert re.search(r"error: SIGNOFF_\w+ is not set", done.stderr)
