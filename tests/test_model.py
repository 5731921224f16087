import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from krivco import model, model_bench
from krivco.measure import MeasureError, harmonics, read_raw
from krivco.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def plan_oscillator(**changes):
    values = dict(inductance_h=1e-9, capacitance_f=4e-12, resistance_ohm=130.0, amplitude_v=1.17,
                  tail_current_a=8.5e-3, gamma=1.0, gm_bias_s=0.068, temperature_k=300.0,
                  harmonics={3: 1 / 3, 5: 1 / 5})
    values.update(changes)
    return model.Oscillator(**values)


# TANK AND NOISE, BY HAND
# w0 = 1 / sqrt(1 nH x 4 pF) = 15.811e9 rad/s, f0 = 2.5165 GHz, Q = 130 / (w0 x 1 nH) = 8.2219
# F = 2 + 8 x 130 x 8.5 mA / (pi x 1.17) + 8/9 x 68 mS x 130 = 2 + 2.4050 + 7.8578 = 12.263
# L(1 MHz) = 4 F k T R / V0^2 x (f0 / (2 Q 1 MHz))^2 = 2.3474e-16 x 153.03^2 = 5.497e-12, -123.45 dBc/Hz

def test_tank_by_hand():
    osc = plan_oscillator()
    assert model.f_0(osc) == pytest.approx(2.5165e9, rel=1e-4)
    assert model.quality(osc) == pytest.approx(8.2219, rel=1e-4)


def test_noise_factor_by_hand():
    osc = plan_oscillator()
    assert model.f_pair(osc) == pytest.approx(2.4050, rel=1e-3)
    assert model.f_tail(osc) == pytest.approx(7.8578, rel=1e-3)
    assert model.noise_factor(osc) == pytest.approx(12.263, rel=1e-3)


def test_phase_noise_by_hand():
    assert model.phase_noise(plan_oscillator(), 1e6) == pytest.approx(-123.45, abs=0.05)


def test_phase_noise_falls_20_db_a_decade():
    osc = plan_oscillator()
    assert model.phase_noise(osc, 1e7) - model.phase_noise(osc, 1e6) == pytest.approx(-20.0, abs=1e-9)


def test_twice_the_amplitude_is_6_db_and_a_smaller_pair_term():
    louder = plan_oscillator(amplitude_v=2.34)
    expected = 10 * math.log10((2 + 2.4050 / 2 + 7.8578) / 12.263 / 4)
    assert model.phase_noise(louder, 1e6) - model.phase_noise(plan_oscillator(), 1e6) == pytest.approx(expected, abs=0.01)


def test_groszkowski_shift_of_a_square_wave_by_hand():
    # m3 = 1/3, m5 = 1/5: -1/(2 Q^2) (9/8 x 1/9 + 25/24 x 1/25) = -1/(12 Q^2) = -1.2327e-3
    osc = plan_oscillator()
    assert model.groszkowski_shift(osc) == pytest.approx(-1.2327e-3, rel=2e-3)
    assert model.frequency(osc) / model.f_0(osc) - 1 == pytest.approx(-1.2327e-3, rel=2e-3)


def test_no_harmonics_no_shift():
    assert model.groszkowski_shift(plan_oscillator(harmonics={})) == 0.0


# PARAMETER FILES

def test_parameter_file_runs_on_its_own(tmp_path):
    done = subprocess.run([sys.executable, "-m", "krivco.model", str(CASES / "model_params.json")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "pn_1mhz_dbc = -123.45" in done.stdout
    assert "estimate" in done.stdout.lower()
    assert len([line for line in done.stdout.splitlines() if line.strip().endswith(tuple("0123456789"))]) > 30


def test_missing_parameter_fails_clearly(tmp_path):
    parameters = json.loads((CASES / "model_params.json").read_text())
    del parameters["amplitude_v"]
    with pytest.raises(ModelError, match="missing parameter: amplitude_v"):
        model.from_parameters(parameters)


@pytest.mark.parametrize("name, value", [("resistance_ohm", "130 ohm"), ("gamma", -1.0), ("temperature_k", None),
                                         ("capacitance_f", float("nan")), ("tail_current_a", True)])
def test_garbled_parameter_fails_clearly(name, value):
    parameters = json.loads((CASES / "model_params.json").read_text())
    parameters[name] = value
    with pytest.raises(ModelError, match=name):
        model.from_parameters(parameters)


def test_garbled_harmonics_fail():
    parameters = json.loads((CASES / "model_params.json").read_text())
    parameters["harmonics"] = {"third": 0.3}
    with pytest.raises(ModelError, match="integers"):
        model.from_parameters(parameters)
    parameters["harmonics"] = {"1": 0.3}
    with pytest.raises(ModelError, match="order"):
        model.from_parameters(parameters)


def test_unknown_parameter_fails():
    parameters = json.loads((CASES / "model_params.json").read_text())
    parameters["inductance"] = 1e-9
    with pytest.raises(ModelError, match="unknown parameter: inductance"):
        model.from_parameters(parameters)


def test_file_that_is_not_json_fails_from_the_command_line(tmp_path):
    broken = tmp_path / "params.json"
    broken.write_text('{"inductance_h": 1e-9,')
    done = subprocess.run([sys.executable, "-m", "krivco.model", str(broken)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "not JSON" in done.stderr


def test_missing_file_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "krivco.model", str(tmp_path / "none.json")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


# HARMONICS FROM A WAVEFORM

def test_harmonics_of_a_known_wave():
    time = np.arange(0, 60e-9, 5e-12)
    omega = 2 * math.pi * 2.5e9
    value = 1.2 * np.sin(omega * time) + 0.04 * np.sin(3 * omega * time + 0.5) - 0.01 * np.cos(5 * omega * time)
    found = harmonics(time, value, 10e-9, 50e-9, 5)
    assert found == pytest.approx([1.2, 0.0, 0.04, 0.0, 0.01], abs=2e-4)


def test_harmonics_need_whole_cycles():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(MeasureError):
        harmonics(time, np.sin(2 * math.pi * 2.5e9 * time), 10e-9, 10.5e-9, 3)


# AC FILES

def write_complex_raw(path, names, columns):
    header = ["Title: test", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {len(names)}",
              f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    pairs = np.stack([np.column_stack([np.real(c) for c in columns]), np.column_stack([np.imag(c) for c in columns])],
                     axis=-1)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + pairs.astype("<f8").tobytes())


def test_complex_raw_reads_back(tmp_path):
    path = tmp_path / "ac.raw"
    scale = np.array([1e9, 2e9, 3e9])
    write_complex_raw(path, ["frequency", "i(vsense)"], [scale + 0j, np.array([1 + 2j, -3j, 4.0])])
    waves = read_raw(path)
    assert waves["frequency"] == pytest.approx(scale)
    assert waves["i(vsense)"] == pytest.approx(np.array([1 + 2j, -3j, 4.0]))


def test_truncated_complex_raw_fails(tmp_path):
    path = tmp_path / "ac.raw"
    write_complex_raw(path, ["frequency", "i(vsense)"], [np.array([1e9, 2e9]) + 0j, np.array([1j, 2j])])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes"):
        read_raw(path)


# TANK FROM BLOCK ADMITTANCES

def tank_waves(scale, parts):
    """AC waves of blocks given as (G, C, L) per differential pair of nodes, one volt across the tank."""
    waves = {"frequency": scale}
    omega = 2 * math.pi * scale
    for name, (conductance, capacitance, inductance) in parts.items():
        admittance = conductance + 1j * omega * capacitance
        if inductance:
            admittance = admittance + 1 / (1j * omega * inductance)
        waves[f"i(vsense_{name}_p)"] = admittance
        waves[f"i(vsense_{name}_n)"] = -admittance
    return waves


def tank_case(coil_g, bank_g):
    parts = {"coil": (coil_g, 0.0, 2e-9), "xbank": (bank_g, 1.5e-12, None), "xpair": (-5e-3, 0.5e-12, None)}
    fundamental = tank_waves(np.linspace(1.5e9, 3.5e9, 401), parts)
    harmonic = tank_waves(np.linspace(3.5e9, 21.5e9, 181), parts)
    return model_bench.tank(fundamental, harmonic, list(parts))


def test_tank_of_a_known_resonator():
    # 2 nH across 2 pF: 2.5165 GHz; 3.3 + 0.5 mS differential is 263 ohm, 131.6 ohm a side
    result = tank_case(3.3e-3, 0.5e-3)
    assert result["f0"] == pytest.approx(2.5165e9, rel=1e-3)
    assert result["g_diff"] == pytest.approx(3.8e-3, rel=1e-3)
    assert result["c_diff"] == pytest.approx(2e-12, rel=2e-3)
    assert result["l_diff"] == pytest.approx(2e-9, rel=2e-3)
    assert abs(model_bench.admittance_at(result, 3 * 2.5165e9)) == pytest.approx(
        abs(3.8e-3 + 1j * (3 * 15.811e9 * 2e-12 - 1 / (3 * 15.811e9 * 2e-9))), rel=2e-3)


def test_largest_loss_is_named_in_either_order():
    first = tank_case(3.3e-3, 0.5e-3)["conductance"]
    second = tank_case(0.5e-3, 3.3e-3)["conductance"]
    assert max(first, key=first.get) == "inductor"
    assert max(second, key=second.get) == "bank"
    assert "pair" not in first


def test_tank_without_resonance_fails():
    parts = {"coil": (1e-3, 0.0, 2e-9), "xbank": (1e-3, 0.1e-12, None)}
    waves = tank_waves(np.linspace(1.5e9, 3.5e9, 41), parts)
    with pytest.raises(MeasureError, match="crosses zero 0 times"):
        model_bench.tank(waves, waves, list(parts))


def test_tank_run_without_a_block_fails():
    parts = {"coil": (1e-3, 0.0, 2e-9), "xbank": (1e-3, 2e-12, None)}
    waves = tank_waves(np.linspace(1.5e9, 3.5e9, 41), parts)
    with pytest.raises(MeasureError, match="vsense_xvaractor"):
        model_bench.tank(waves, waves, ["coil", "xbank", "xvaractor"])


# SENSED LEVEL ABOVE

def test_every_block_on_the_tank_gets_its_own_sense_source():
    text, blocks = model_bench.sensed_analog((CASES / "analog_small.spice").read_text())
    assert blocks == ["coil", "xpair", "cwire_tankp"]
    assert "xpair tankp_xpair tankn_xpair tail vss krivco_pair" in text
    assert "xdac vdd vss iref tail krivco_tail_dac" in text
    assert "vsense_xpair_n tankn tankn_xpair 0" in text
    assert "xdut vdd_ip 0 iref outp tankp_xpair tankn_xpair tankp_cwire_tankp tankn_cwire_tankp krivco_analog_sensed" in text


def test_level_above_without_the_tank_fails():
    with pytest.raises(model_bench.BenchError, match="tankp and tankn"):
        model_bench.sensed_analog(".subckt krivco_analog vdd vss outp\nr1 vdd outp 1k\n.ends\n")
    with pytest.raises(model_bench.BenchError, match="krivco_analog"):
        model_bench.sensed_analog(".subckt other a b\n.ends\n")


def test_tail_element_joins_the_level_above():
    text = model_bench.with_tail_element((CASES / "analog_small.spice").read_text(), "istep tail vss 100u")
    body = text[text.index(".subckt krivco_analog"):text.index(".ends")]
    assert "istep tail vss 100u" in body
    assert "xdac vdd vss iref tail krivco_tail_dac" in body


def test_tail_element_needs_a_tail():
    with pytest.raises(model_bench.BenchError, match="no tail node"):
        model_bench.with_tail_element(".subckt krivco_analog vdd vss\nr1 vdd vss 1k\n.ends\n", "i1 tail vss 1u")
    with pytest.raises(model_bench.BenchError, match="krivco_analog"):
        model_bench.with_tail_element(".subckt other a b\n.ends\n", "i1 tail vss 1u")


# CALIBRATED TRANSIENT

def calibration_waves(code, fail=0.0, done_at=500e-9, stop=700e-9):
    time = np.arange(0, stop, 5e-12)
    vdd = 1.8
    omega = 2 * math.pi * 2.45e9
    step = lambda at: np.where(time > at, vdd, 0.0)
    waves = {"time": time, "v(en_source)": step(20e-9), "v(done)": step(done_at), "v(fail)": fail * step(done_at),
             "v(tankp)": 1.8 + 0.55 * np.sin(omega * time), "v(tankn)": 1.8 - 0.55 * np.sin(omega * time),
             "v(xdut.tail)": 0.6 + 0.05 * np.sin(2 * omega * time)}
    for bit in range(5):
        waves[f"v(code{bit})"] = np.full(time.size, vdd * ((code >> bit) & 1))
    return waves


@pytest.mark.parametrize("code", [12, 19])
def test_calibrated_state_of_a_known_run(code):
    state = model_bench.calibrated(calibration_waves(code), 1.8)
    assert state["code"] == code
    assert state["t_cal"] == pytest.approx(480e-9, abs=1e-11)
    assert state["v0"] == pytest.approx(1.1, rel=2e-3)
    assert state["f"] == pytest.approx(2.45e9, rel=1e-5)
    assert state["v_tail"] == pytest.approx(0.6, abs=1e-3)
    assert state["harmonics"][0] == pytest.approx(1.1, rel=1e-3)
    assert not state["failed"]


def test_calibration_that_never_finishes_fails():
    with pytest.raises(MeasureError, match="done never rises"):
        model_bench.calibrated(calibration_waves(12, done_at=1.0), 1.8)


def test_calibration_too_late_for_a_window_fails():
    with pytest.raises(MeasureError, match="30 ns"):
        model_bench.calibrated(calibration_waves(12, done_at=650e-9), 1.8)


# NOISE AND LOGS

def test_noise_density_between_points():
    waves = {"frequency": np.array([1e6, 1e8]), "onoise_spectrum": np.array([1e-9, 1e-10])}
    assert model_bench.density_at(waves, 1e7) == pytest.approx(10 ** -9.5, rel=1e-9)


def test_silent_noise_run_fails():
    waves = {"frequency": np.array([1e6, 1e8]), "onoise_spectrum": np.array([1e-9, 0.0])}
    with pytest.raises(MeasureError, match="no noise"):
        model_bench.density_at(waves, 1e7)


def test_resistor_share_and_its_absence():
    waves = {"frequency": np.array([1e6, 1e8]), "onoise_spectrum": np.array([2e-9, 2e-9]),
             "onoise_r.xdac.x404.x0.rbody": np.array([1e-9, 1e-9]),
             "onoise_r.xdac.x404.x0.rbody_thermal": np.array([1e-9, 1e-9])}
    assert model_bench.resistor_share(waves, 1e7) == pytest.approx(0.25)
    del waves["onoise_r.xdac.x404.x0.rbody"]
    with pytest.raises(MeasureError, match="no resistor"):
        model_bench.resistor_share(waves, 1e7)


def test_printed_value_and_garbled_line():
    assert model_bench.printed("i(vtail) = -6.1e-03\n", "i(vtail)") == pytest.approx(-6.1e-3)
    with pytest.raises(MeasureError, match="gm_pair"):
        model_bench.printed("gm_pair = nan\n", "gm_pair")


# SIMULATION FAILURE

def test_failed_simulation_stops_the_bench(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(model_bench, "DECKS", decks)
    monkeypatch.setattr(model_bench, "LIBRARY", [])
    for name, value in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27"), ("PDK_ROOT", tmp_path / "nokit")]:
        monkeypatch.setenv(name, str(value))
    with pytest.raises(model_bench.BenchError, match="broken run failed"):
        model_bench.Run.from_environment().simulate("broken")


def test_garbled_corner_setting_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8 V")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.Run.from_environment()


def test_kit_cells_from_a_missing_kit_fail(tmp_path):
    with pytest.raises(model_bench.BenchError, match="standard cells"):
        model_bench.kit_cells("x1 a b c d e f sky130_fd_sc_hd__buf_2\n", tmp_path / "nokit")
