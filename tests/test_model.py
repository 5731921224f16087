import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from krivco import model, model_bench, model_sweep
from krivco.measure import MeasureError, harmonics, read_raw
from krivco.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def plan_oscillator(**changes):
    values = dict(inductance_h=1e-9, capacitance_f=4e-12, resistance_ohm=130.0, amplitude_v=1.17,
                  tail_current_a=8.5e-3, gamma=1.0, gm_bias_s=0.068, temperature_k=300.0, susceptance_s=0.0,
                  harmonics={3: 1 / 3, 5: 1 / 5})
    values.update(changes)
    return model.Oscillator(**values)


# A flat 0.2 nA/rtHz at -9 MHz/mA, and a 1/f source of 10 nV/rtHz at 1 MHz and 100 MHz/V
TAIL = model.FmSource("tail", -9e9, "A", (1e4, 1e8), (2e-10, 2e-10))
VVAR = model.FmSource("vvar", 1e8, "V", (1e4, 1e6, 1e8), (1e-7, 1e-8, 1e-9))


# TANK AND NOISE, BY HAND
# w0 = 1 / sqrt(1 nH x 4 pF) = 15.811e9 rad/s, f0 = 2.5165 GHz, Q = 130 / (w0 x 1 nH) = 8.2219
# F = 2 + 8 x 130 x 8.5 mA / (pi x 1.17) + 8/9 x 68 mS x 130 = 2 + 2.4050 + 7.8578 = 12.263
# L(1 MHz) = 4 F k T R / V0^2 x (f0 / (2 Q 1 MHz))^2 = 1.9294e-17 x 153.03^2 = 4.5185e-13, -123.45 dBc/Hz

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
    bare = plan_oscillator(harmonics={})
    assert model.frequency(bare) == model.f_0(bare)
    assert model.frequency(plan_oscillator(harmonics={3: 0.0})) == model.f_0(bare)
    # m3 = 0.1 alone: 1/(2 Q^2) x 9 x (-8) / (64 + 9 / Q^2) x 0.01 = -8.3037e-5
    assert model.frequency(plan_oscillator(harmonics={3: 0.1})) / model.f_0(bare) - 1 == pytest.approx(
        -8.3037e-5, rel=1e-3)


# REACTIVE TERM, BY HAND
# B = -1 mS a side: -kappa / (2 Q^2 w0 L) = -B w0 L / 2 = 1e-3 x 15.811e9 x 1 nH / 2 = +7.9057e-3

def test_reactive_shift_by_hand():
    osc = plan_oscillator(susceptance_s=-1e-3, harmonics={})
    assert model.reactive_shift(osc) == pytest.approx(7.9057e-3, rel=1e-4)
    assert model.frequency(osc) == pytest.approx(2.5165e9 * (1 + 7.9057e-3), rel=1e-4)


def test_reactive_shift_sits_beside_groszkowski():
    osc = plan_oscillator(susceptance_s=1e-3)
    assert model.reactive_shift(osc) == pytest.approx(-7.9057e-3, rel=1e-4)
    assert model.frequency(osc) / model.f_0(osc) - 1 == pytest.approx(-1.2327e-3 - 7.9057e-3, rel=1e-3)


def test_capacitive_susceptance_is_a_larger_capacitance():
    # A susceptance w0 dC a side lowers the frequency as C + dC would, to first order
    extra = 0.02e-12
    osc = plan_oscillator(harmonics={}, susceptance_s=15.811e9 * extra)
    assert model.frequency(osc) == pytest.approx(model.f_0(plan_oscillator(capacitance_f=4e-12 + extra)), rel=2e-5)


# INDIRECT FM, BY HAND
# Tail: (9e9 x 2e-10)^2 / (2 x 1e12) = 1.62e-12 at 1 MHz. vvar: (1e8 x 1e-8)^2 / 2e12 = 5e-13 at 1 MHz.
# With the thermal 4.5185e-13 the total is 2.5719e-12, -115.90 dBc/Hz; at 100 kHz 4.5185e-11 + 1.62e-10 + 5e-10,
# -91.50 dBc/Hz.

def test_indirect_fm_by_hand():
    assert model.indirect_fm(TAIL, 1e6) == pytest.approx(1.62e-12, rel=1e-9)
    assert model.indirect_fm(VVAR, 1e6) == pytest.approx(5e-13, rel=1e-9)
    assert model.indirect_fm(VVAR, 1e5) == pytest.approx(5e-10, rel=1e-9)


def test_density_between_points_on_log_axes():
    assert model.density(VVAR, 10 ** 6.5) == pytest.approx(10 ** -8.25, rel=1e-9)
    assert model.density(VVAR, 1e4) == pytest.approx(1e-7, rel=1e-12)
    assert model.density(VVAR, 1e8) == pytest.approx(1e-9, rel=1e-12)


@pytest.mark.parametrize("offset", [5e3, 2e8])
def test_density_outside_the_noise_data_fails(offset):
    with pytest.raises(ModelError, match="outside its noise data"):
        model.density(VVAR, offset)


def test_total_phase_noise_by_hand():
    osc = plan_oscillator(fm_sources=(TAIL, VVAR))
    assert model.phase_noise(osc, 1e6) == pytest.approx(-115.898, abs=0.005)
    assert model.phase_noise(osc, 1e5) == pytest.approx(-91.505, abs=0.005)
    shares = model.shares(osc, 1e6)
    assert shares == pytest.approx({"thermal": 0.17569, "tail": 0.62990, "vvar": 0.19441}, abs=1e-4)
    assert model.term_dbc(osc, 1e6, "thermal") == pytest.approx(-123.45, abs=0.01)


def test_a_sign_of_the_sensitivity_makes_no_difference():
    flipped = model.FmSource("tail", 9e9, "A", TAIL.offsets_hz, TAIL.density)
    assert model.indirect_fm(flipped, 1e6) == model.indirect_fm(TAIL, 1e6)


def test_flicker_source_falls_30_db_a_decade():
    osc = plan_oscillator(fm_sources=(VVAR,))
    assert model.term_dbc(osc, 1e5, "vvar") - model.term_dbc(osc, 1e6, "vvar") == pytest.approx(30.0, abs=1e-6)
    assert model.term_dbc(osc, 1e5, "thermal") - model.term_dbc(osc, 1e6, "thermal") == pytest.approx(20.0, abs=1e-6)


def test_allowed_density_by_hand():
    # sqrt(2 x (1 MHz)^2 x 10^-11.8) / 1e8 = 17.804 nV/rtHz; a source of that density makes exactly -118 alone
    assert model.allowed_density(-1e8, 1e6, -118) == pytest.approx(17.804e-9, rel=1e-4)
    source = model.FmSource("vtune", 1e8, "V", (1e4, 1e8), (17.804e-9, 17.804e-9))
    assert 10 * math.log10(model.indirect_fm(source, 1e6)) == pytest.approx(-118.0, abs=1e-3)
    with pytest.raises(ModelError, match="sensitivity"):
        model.allowed_density(0.0, 1e6, -118)


@pytest.mark.parametrize("changes, match", [
    (dict(sensitivity="9 MHz/mA"), "sensitivity"), (dict(unit=""), "unit"),
    (dict(density=(2e-10, -1e-10)), "density"), (dict(offsets_hz=(1e8, 1e4)), "rise"),
    (dict(density=(2e-10,)), "same length"), (dict(offsets_hz=(1e4, float("nan"))), "offsets_hz")])
def test_garbled_source_fails(changes, match):
    values = dict(name="tail", sensitivity=-9e9, unit="A", offsets_hz=(1e4, 1e8), density=(2e-10, 2e-10))
    values.update(changes)
    with pytest.raises(ModelError, match=match):
        model.FmSource(**values)


def test_sources_need_names_of_their_own():
    with pytest.raises(ModelError, match="names of their own"):
        plan_oscillator(fm_sources=(TAIL, TAIL))
    with pytest.raises(ModelError, match="names of their own"):
        plan_oscillator(fm_sources=(model.FmSource("thermal", 1.0, "V", (1e4, 1e8), (1e-9, 1e-9)),))


# PARAMETER FILES

def test_parameter_file_runs_on_its_own(tmp_path):
    done = subprocess.run([sys.executable, "-m", "krivco.model", str(CASES / "model_params.json")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "pn_1mhz_dbc = -115.898" in done.stdout
    assert "pn_100khz_dbc = -91.5047" in done.stdout
    assert "share_1mhz_tail_pct = 62.9896" in done.stdout
    assert "reactive_ppm = 7905.69" in done.stdout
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


@pytest.mark.parametrize("name", ["susceptance_s", "fm_sources"])
def test_missing_new_parameter_fails(name):
    parameters = json.loads((CASES / "model_params.json").read_text())
    del parameters[name]
    with pytest.raises(ModelError, match=f"missing parameter: {name}"):
        model.from_parameters(parameters)


@pytest.mark.parametrize("sources, match", [
    ([1, 2], "object of source name"), ({"tail": [1e4, 2e-10]}, "source tail must be an object"),
    ({"tail": {"sensitivity": -9e9, "unit": "A", "offsets_hz": [1e4, 1e8]}}, "missing \\['density'\\]"),
    ({"tail": {"sensitivity": -9e9, "unit": "A", "offsets_hz": [1e4, 1e8], "density": [2e-10, 2e-10],
               "slope": 1}}, "unknown \\['slope'\\]"),
    ({"tail": {"sensitivity": -9e9, "unit": "A", "offsets_hz": "1e4 to 1e8", "density": [2e-10, 2e-10]}},
     "offsets_hz")])
def test_garbled_sources_fail(sources, match):
    parameters = json.loads((CASES / "model_params.json").read_text())
    parameters["fm_sources"] = sources
    with pytest.raises(ModelError, match=match):
        model.from_parameters(parameters)


def test_parameters_written_read_back_alike(tmp_path):
    osc = model.load(CASES / "model_params.json")
    path = tmp_path / "params.json"
    path.write_text(json.dumps(model.to_parameters(osc)))
    again = model.load(path)
    assert again == osc
    assert model.phase_noise(again, 3e5) == model.phase_noise(osc, 3e5)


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


def core_case(quiet_g, scale_shift=1.0):
    on = {"coil": (3.3e-3, 0.0, 2e-9), "xcore": (-4.5e-3, 2.0e-12, None)}
    off = {"coil": (3.3e-3, 0.0, 2e-9), "xcore": (quiet_g, 1.9e-12, None)}
    fundamental, harmonics = np.linspace(1.5e9, 3.5e9, 401), np.linspace(3.5e9, 21.5e9, 181)
    quiet = (tank_waves(fundamental * scale_shift, off), tank_waves(harmonics, off))
    return model_bench.tank(tank_waves(fundamental, on), tank_waves(harmonics, on), list(on), "xcore", quiet)


def test_core_loss_comes_from_the_quiet_run():
    # susceptance of the core as it runs, 2 pF with the coil at 2.5165 GHz; loss of the bank alone, 0.5 mS
    result = core_case(0.5e-3)
    assert result["f0"] == pytest.approx(2.5165e9, rel=1e-3)
    assert result["g_diff"] == pytest.approx(3.8e-3, rel=1e-3)
    assert result["conductance"]["core"] == pytest.approx(0.5e-3, rel=1e-3)
    assert core_case(1.0e-3)["g_diff"] == pytest.approx(4.3e-3, rel=1e-3)
    assert model_bench.admittance_at(result, 2 * 2.5165e9).real == pytest.approx(3.8e-3, rel=1e-3)


def test_quiet_run_on_other_points_fails():
    with pytest.raises(MeasureError, match="quiet tank run"):
        core_case(0.5e-3, scale_shift=1.01)


def test_pair_block_is_the_core_where_placed():
    assert model_bench.pair_block(["coil", "xcore", "xvaractor"]) == "xcore"
    assert model_bench.pair_block(["coil", "xpair", "xbank"]) == "xpair"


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


def test_spectrum_spans_the_offsets_on_the_run_own_points():
    scale = noise_scale(1e3, 1e9)
    waves = {"frequency": scale, "onoise_spectrum": 1e-9 * np.sqrt(1e6 / scale)}
    offsets, values = model_bench.spectrum(waves)
    assert offsets[0] == pytest.approx(1e4) and offsets[-1] == pytest.approx(1e8)
    assert len(offsets) == 41
    assert values == pytest.approx(1e-9 * np.sqrt(1e6 / offsets))
    with pytest.raises(MeasureError, match="covers"):
        model_bench.spectrum({"frequency": scale[:-15], "onoise_spectrum": waves["onoise_spectrum"][:-15]})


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


# MODEL BENCH ON SYNTHETIC RUNS
# Every run that measure() asks for is made up with known answers: a 2 nH, 2 pF differential tank of 3.8 mS,
# gamma 1.6 at a pair gm of 25 mS, and a transient whose frequency steps by K x size at each of the bench's steps.

KNOWN = dict(f_osc=2.45e9, k_tail=-9e9, k_vvar=-110e6, k_vtune=115e6, k_vdd=20e6, k_vdd_gates=-50e6,
             i_tail=6.5e-3, g_out=2e-4,
             gamma=1.6, gm_pair=25e-3, tail_white=40e-12, tail_flicker=0.2e-9, iref_gain=0.5, pair_tail=5e-9,
             gate_p=18e-9, gate_n=17e-9, rvar=4e-9, gate_gain=0.97, vvar_gain=0.995, vtune=4e-9, vdd=0.13e-9,
             c_pair=0.5e-12, c_pair_driven=0.48e-12, temperature=300.0)
# The level above places the assembled core: the pair's -5 mS and 0.5 pF with the bank's 0.5 mS and 1.5 pF in
# one block, whose loss the quiet run (no tail current) shows as the bank's alone
BLOCKS = {"coil": (3.3e-3, 0.0, 2e-9), "xcore": (-4.5e-3, 2.0e-12, None)}
QUIET_CORE = (0.5e-3, 1.9e-12, None)
K_T = 1.380649e-23 * 300.0


def noise_scale(start, stop):
    """The points of an ngspice noise run of ten a decade."""
    count = math.floor(10 * math.log10(stop / start) + 1e-9)
    return start * 10 ** (np.arange(count + 1) / 10)


def without_key(waves, raw, key):
    del waves[raw][key]


def shifted(waves, raw, factor):
    waves[raw]["frequency"] = waves[raw]["frequency"] * factor


def synthetic_tran(known, parameters):
    time = np.arange(0, model_bench.STOP + 1e-12, 5e-12)
    vdd = 1.8
    rate = np.full(time.size, known["f_osc"])
    for name, when, size in model_bench.STEPS:
        rate += np.where(time > when, known[f"k_{name}"] * size, 0.0)
    # The supply step also reaches the varactor gates, a part that relaxes with 40 ns
    _, when, size = model_bench.STEPS[3]
    rate += np.where(time > when, known["k_vdd_gates"] * size * np.exp(-np.clip(time - when, 0, None) / 40e-9), 0.0)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    tank = 1.1 * np.sin(phase) + 0.02 * np.sin(3 * phase)
    step = lambda at: np.where(time > at, vdd, 0.0)
    waves = {"time": time, "v(en_source)": step(20e-9), "v(done)": step(650e-9), "v(fail)": 0 * time,
             "v(tankp)": 1.8 + tank / 2, "v(tankn)": 1.8 - tank / 2, "v(xdut.tail)": np.full(time.size, 0.6)}
    for bit in range(5):
        waves[f"v(code{bit})"] = np.full(time.size, vdd * ((13 >> bit) & 1))
    return "", {"model_tran.raw": waves}


def synthetic_tail(known, parameters):
    scale = noise_scale(1e4, 2e10)
    total = np.sqrt(known["tail_white"] ** 2 + known["tail_flicker"] ** 2 * 1e6 / scale)
    waves = {"frequency": scale, "onoise_spectrum": total, "inoise_spectrum": total / known["iref_gain"],
             "onoise_r.xdac.xrf0.rbody": 0.3 * total}
    return f"i(vtail) = {-known['i_tail']:.9e}\ng_out = {known['g_out']:.9e}\n", {"tail_noise.raw": waves}


def synthetic_pair(known, parameters):
    scale = noise_scale(1e5, 2e10)
    drain = np.full(scale.size, math.sqrt(8 * K_T * known["gamma"] * known["gm_pair"]))
    low = noise_scale(1e4, 1e8)
    return f"gm_pair = {known['gm_pair']:.9e}\n", {
        "pair_noise.raw": {"frequency": scale, "onoise_spectrum": drain},
        "pair_tail_noise.raw": {"frequency": low, "onoise_spectrum": known["pair_tail"] * np.sqrt(1e6 / low)}}


def synthetic_poly(known, parameters, ratios=(1.0, 1.0)):
    scale = noise_scale(1e6, 1e9)
    waves = {}
    for (node, resistance), ratio in zip((("gate", 19e3), ("strip", 90e3)), ratios):
        waves[f"poly_{node}_noise.raw"] = {"frequency": scale,
                                           "onoise_spectrum": np.full(scale.size, math.sqrt(4 * K_T * resistance * ratio))}
    return "v(gate) = 1.900000e-02\nv(strip) = 9.000000e-02\n", waves


def block_parts(known, driven=False, quiet=False):
    parts = {name: (0.0, 0.0, None) for name in ["xvaractor", "xfixedp", "xfixedn", "xdetector", "xbuffer",
                                                  "cwire_tankp", "cwire_tankn"]}
    parts.update(BLOCKS)
    if driven:
        parts["xcore"] = (-4.5e-3, known["c_pair_driven"] + 1.5e-12, None)
    if quiet:
        parts["xcore"] = QUIET_CORE
    return parts


def synthetic_tank(known, parameters):
    parts, quiet = block_parts(known), block_parts(known, quiet=True)
    fundamental, harmonics = np.linspace(1.5e9, 3.5e9, 401), np.linspace(3.5e9, 21.5e9, 181)
    return "", {"tank_fundamental.raw": tank_waves(fundamental, parts),
                "tank_harmonics.raw": tank_waves(harmonics, parts),
                "tank_quiet_fundamental.raw": tank_waves(fundamental, quiet),
                "tank_quiet_harmonics.raw": tank_waves(harmonics, quiet)}


def synthetic_drive(known, parameters):
    frequency_hz, amplitude_v = parameters["f_drive"], parameters["v_drive"]
    time = np.arange(0, 100e-9, 2e-12)
    omega = 2 * math.pi * frequency_hz
    waves = {"time": time, "v(tankp)": 1.8 + amplitude_v / 2 * np.sin(omega * time),
             "v(tankn)": 1.8 - amplitude_v / 2 * np.sin(omega * time)}
    for name, (conductance, capacitance, inductance) in block_parts(known, driven=True).items():
        susceptance = omega * capacitance - (1 / (omega * inductance) if inductance else 0.0)
        current = amplitude_v * (conductance * np.sin(omega * time) + susceptance * np.cos(omega * time))
        waves[f"i(vsense_{name}_p)"], waves[f"i(vsense_{name}_n)"] = current, -current
    return "", {"tank_drive.raw": waves}


def synthetic_gates(known, parameters):
    scale = noise_scale(1e4, 1e8)
    flat = lambda value: np.full(scale.size, value)
    waves = {}
    for side in ("p", "n"):
        total = np.sqrt(known[f"gate_{side}"] ** 2 + known["rvar"] ** 2)
        waves[f"gate_{side}_noise.raw"] = {"frequency": scale, "onoise_spectrum": flat(total),
                                          "inoise_spectrum": flat(total / known["gate_gain"]),
                                          "onoise_rvar": flat(known["rvar"])}
    vvar = 4.06e-9
    waves["vvar_noise.raw"] = {"frequency": scale, "onoise_spectrum": flat(vvar),
                               "inoise_spectrum": flat(vvar / known["vvar_gain"])}
    waves["vtune_noise.raw"] = {"frequency": scale, "onoise_spectrum": known["vtune"] / np.sqrt(1 + (scale / 16e6) ** 2),
                                "inoise_spectrum": flat(1.0)}
    waves["vdd_noise.raw"] = {"frequency": scale, "onoise_spectrum": flat(known["vdd"]), "inoise_spectrum": flat(1.0)}
    return "", waves


SYNTHETIC = {"tran": synthetic_tran, "tail_noise": synthetic_tail, "pair_noise": synthetic_pair,
             "poly": synthetic_poly, "tank": synthetic_tank, "drive": synthetic_drive, "gate_noise": synthetic_gates}


class FakeRun:
    """Stands in for model_bench.Run: each simulate() makes the named run's waves and log from known answers."""

    def __init__(self, folder, known=KNOWN, spoil=None, runs=None):
        self.folder, self.vdd, self.temperature = folder, 1.8, known["temperature"]
        self.known, self.spoil, self.runs = known, spoil, dict(SYNTHETIC, **(runs or {}))
        self.waves, self.calls = {}, []

    def simulate(self, name, parameters=None, extra=""):
        self.calls.append((name, dict(parameters or {}), extra))
        log, waves = self.runs[name](self.known, parameters or {})
        if self.spoil:
            log = self.spoil(name, log, waves)
        self.waves.update(waves)
        return log

    def read(self, raw_name):
        if raw_name not in self.waves:
            raise MeasureError(f"cannot read {raw_name}")
        return self.waves[raw_name]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    run = FakeRun(tmp_path_factory.mktemp("model"))
    osc, figures, largest = model_bench.measure(run)
    return run, osc, figures, largest


def test_measure_finds_the_tank(measured):
    _, osc, figures, largest = measured
    assert osc.inductance_h == pytest.approx(1e-9, rel=2e-3)
    assert osc.capacitance_f == pytest.approx(4e-12, rel=2e-3)
    assert osc.resistance_ohm == pytest.approx(1 / (2 * 3.8e-3), rel=1e-3)
    assert figures["f0_ghz"] == pytest.approx(2.5165, rel=1e-3)
    assert largest == "inductor"
    assert figures["loss_inductor_pct"] == pytest.approx(3.3 / 3.8 * 100, rel=1e-3)


def test_measure_finds_the_pair_and_tail(measured):
    _, osc, figures, _ = measured
    assert osc.gamma == pytest.approx(1.6, rel=1e-3)
    assert figures["gm_pair_ms"] == pytest.approx(25.0, rel=1e-6)
    assert osc.tail_current_a == pytest.approx(6.5e-3, rel=1e-6)
    # the tail's noise at 2 x 2.45 GHz is the white 40 pA/rtHz and a trace of flicker
    s_tail = 40e-12**2 + 0.2e-9**2 * 1e6 / 4.9e9
    assert osc.gm_bias_s == pytest.approx(s_tail / (4 * K_T * 1.6), rel=1e-3)
    assert figures["poly_noise_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["dac_poly_share_1mhz_pct"] == pytest.approx(9.0, rel=1e-6)


def test_measure_finds_the_calibrated_state(measured):
    run, osc, figures, _ = measured
    assert figures["landing_code"] == 13
    assert figures["t_cal_ns"] == pytest.approx(630.0, abs=0.01)
    assert figures["f_tran_ghz"] == pytest.approx(2.45, rel=1e-6)
    assert osc.amplitude_v == pytest.approx(1.08, rel=2e-3)
    assert osc.harmonics[3] > 0.01
    tran = next(call for call in run.calls if call[0] == "tran")
    assert "itail_step tail vss pwl(0 0 7.6e-07 0 7.61e-07 0.0002)" in tran[2]
    assert tran[1] == {"t_var": 940e-9, "var_step": 0.02, "t_tune": 1120e-9, "tune_step": 0.02, "t_step": 1300e-9,
                       "supply_step": 0.05}
    drive = next(call for call in run.calls if call[0] == "drive")
    assert drive[1]["v_drive"] == pytest.approx(1.08, rel=2e-3)
    assert drive[1]["f_drive"] == pytest.approx(2.5165e9, rel=1e-3)


def relaxed(start, stop, tau=40e-9):
    """Mean of exp(-t / tau) from start to stop."""
    return tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


def test_measure_finds_each_sensitivity_with_its_sign(measured):
    _, osc, figures, _ = measured
    k_vdd = 20e6 - 50e6 * relaxed(140e-9, 180e-9)
    k_vdd_early = 20e6 - 50e6 * relaxed(5e-9, 25e-9)
    sources = {source.name: source for source in osc.fm_sources}
    assert sources["tail"].sensitivity == pytest.approx(-9e9, rel=1e-3)
    assert sources["pair"].sensitivity == pytest.approx(-9e9, rel=1e-3)
    assert sources["vvar"].sensitivity == pytest.approx(-110e6, rel=1e-3)
    assert sources["gate_p"].sensitivity == pytest.approx(-55e6, rel=1e-3)
    assert sources["gate_n"].sensitivity == pytest.approx(-55e6, rel=1e-3)
    assert sources["vtune"].sensitivity == pytest.approx(115e6, rel=1e-3)
    assert sources["vdd"].sensitivity == pytest.approx(k_vdd, rel=1e-3)
    assert figures["df_di_tail_mhz_per_ma"] == pytest.approx(-9.0, rel=1e-3)
    assert figures["df_di_tail_early_mhz_per_ma"] == pytest.approx(-9.0, rel=1e-3)
    assert figures["df_dv_vdd_early_mhz_per_v"] == pytest.approx(k_vdd_early * 1e-6, rel=1e-2)
    assert figures["df_dv_vvar_early_mhz_per_v"] == pytest.approx(-110.0, rel=1e-3)
    assert figures["f_after_vdd_ghz"] - figures["f_after_vtune_ghz"] == pytest.approx(k_vdd * 0.05e-9, rel=1e-3)


def test_measure_finds_each_noise_density(measured):
    _, osc, figures, _ = measured
    sources = {source.name: source for source in osc.fm_sources}
    assert model.density(sources["tail"], 1e6) == pytest.approx(math.hypot(40e-12, 0.2e-9), rel=1e-6)
    assert model.density(sources["pair"], 1e6) == pytest.approx(2e-4 * 5e-9, rel=1e-6)
    assert model.density(sources["pair"], 1e4) == pytest.approx(2e-4 * 5e-8, rel=1e-6)
    assert model.density(sources["gate_p"], 1e6) == pytest.approx(18e-9, rel=1e-6)
    assert model.density(sources["gate_n"], 1e6) == pytest.approx(17e-9, rel=1e-6)
    assert model.density(sources["vvar"], 1e6) == pytest.approx(4e-9, rel=1e-6)
    assert model.density(sources["vtune"], 16e6) == pytest.approx(4e-9 / math.sqrt(2), rel=1e-3)
    assert model.density(sources["vdd"], 1e7) == pytest.approx(0.13e-9, rel=1e-6)
    assert sources["tail"].offsets_hz[0] == pytest.approx(1e4) and sources["tail"].offsets_hz[-1] == pytest.approx(1e8)


def test_measure_finds_the_reactive_term(measured):
    _, osc, figures, _ = measured
    omega = 2 * math.pi * figures["f0_ghz"] * 1e9
    b_diff = omega * (0.48e-12 - 0.5e-12)
    assert osc.susceptance_s == pytest.approx(2 * b_diff, rel=1e-2)
    assert figures["c_core_small_ff"] == pytest.approx(2000.0, rel=1e-3)
    assert figures["c_core_large_ff"] == pytest.approx(1980.0, rel=1e-3)
    assert figures["b_shift_core_us"] == pytest.approx(b_diff * 1e6, rel=1e-3)
    assert abs(figures["b_shift_inductor_us"]) < 1e-3 * abs(b_diff * 1e6)
    # -B w0 L / 2 a side: 0.02 pF against the tank's 2 pF differential, +0.5%
    assert figures["reactive_ppm"] == pytest.approx(5000, rel=1e-2)
    f_model = model.f_0(osc) * (1 + model.groszkowski_shift(osc) + 5e-3)
    assert figures["f_model_ghz"] == pytest.approx(f_model * 1e-9, rel=1e-4)
    assert figures["f_err_signed_pct"] == pytest.approx((f_model / 2.45e9 - 1) * 100, abs=0.01)


def test_measure_gives_the_total_and_the_allowed_noise(measured):
    _, osc, figures, _ = measured
    assert figures["pn_1mhz_dbc"] == pytest.approx(model.phase_noise(osc, 1e6), abs=1e-9)
    assert figures["pn_1mhz_dbc"] > figures["pn_thermal_1mhz_dbc"] + 1
    tail = (9e9 * math.hypot(40e-12, 0.2e-9)) ** 2 / 2e12
    assert figures["share_1mhz_tail_pct"] == pytest.approx(tail / 10 ** (figures["pn_1mhz_dbc"] / 10) * 100, rel=1e-3)
    assert sum(value for name, value in figures.items() if name.startswith("share_1mhz_")) == pytest.approx(100)
    # sqrt(2 x 1e12 x 10^-11.8) = 1.7804 Hz/rtHz at each input's own sensitivity
    k_vdd = 20e6 - 50e6 * relaxed(140e-9, 180e-9)
    assert figures["vdd_allowed_nv_rthz"] == pytest.approx(1.7804 / k_vdd * 1e9, rel=1e-3)
    assert figures["vtune_allowed_nv_rthz"] == pytest.approx(1.7804 / 115e6 * 1e9, rel=1e-3)
    assert figures["vvar_allowed_nv_rthz"] == pytest.approx(1.7804 / (110e6 * 0.97 / 0.995) * 1e9, rel=1e-3)
    assert figures["iref_allowed_pa_rthz"] == pytest.approx(1.7804 / (9e9 * 0.5) * 1e12, rel=1e-3)


def test_allowed_supply_noise_takes_the_larger_reading(tmp_path):
    # Gates that first push the other way make the early reading the larger one
    _, figures, _ = model_bench.measure(FakeRun(tmp_path, known=dict(KNOWN, k_vdd_gates=50e6)))
    k_vdd_early = 20e6 + 50e6 * relaxed(5e-9, 25e-9)
    assert figures["df_dv_vdd_early_mhz_per_v"] == pytest.approx(k_vdd_early * 1e-6, rel=1e-2)
    assert figures["vdd_allowed_nv_rthz"] == pytest.approx(1.7804 / k_vdd_early * 1e9, rel=1e-2)
    assert figures["vtune_allowed_nv_rthz"] == pytest.approx(1.7804 / 115e6 * 1e9, rel=1e-3)


@pytest.mark.parametrize("name, spoil, match", [
    ("tail_noise", lambda log, waves: log.replace("g_out", "gout"), "g_out"),
    ("tail_noise", lambda log, waves: log.replace("i(vtail) = -", "i(vtail) = nan "), "i\\(vtail\\)"),
    ("pair_noise", lambda log, waves: log.replace("gm_pair = ", "gm_pair = -"), "negative conductance"),
    ("gate_noise", lambda log, waves: without_key(waves, "gate_n_noise.raw", "onoise_rvar") or log, "onoise_rvar"),
    ("pair_noise", lambda log, waves: without_key(waves, "pair_tail_noise.raw", "onoise_spectrum") or log,
     "onoise_spectrum"),
    ("tail_noise", lambda log, waves: shifted(waves, "tail_noise.raw", 2) or log, "covers"),
    ("poly", lambda log, waves: log.replace("v(strip)", "v(top)"), "v\\(strip\\)"),
])
def test_measure_stops_on_a_missing_or_garbled_run(tmp_path, name, spoil, match):
    run = FakeRun(tmp_path, spoil=lambda which, log, waves: spoil(log, waves) if which == name else log)
    with pytest.raises(MeasureError, match=match):
        model_bench.measure(run)


def test_measure_stops_when_the_transient_ends_early(tmp_path):
    def short(known, parameters):
        log, waves = synthetic_tran(known, parameters)
        inside = waves["model_tran.raw"]["time"] < 1.4e-6
        waves["model_tran.raw"] = {key: value[inside] for key, value in waves["model_tran.raw"].items()}
        return log, waves
    with pytest.raises(MeasureError, match="before the last window"):
        model_bench.measure(FakeRun(tmp_path, runs={"tran": short}))


@pytest.mark.parametrize("ratios, worst", [((1.3, 0.9), 1.3), ((0.9, 1.3), 1.3), ((0.7, 1.3), 0.7), ((1.3, 0.7), 0.7)])
def test_poly_ratio_names_the_worst_in_either_order(tmp_path, ratios, worst):
    run = FakeRun(tmp_path, runs={"poly": lambda known, parameters: synthetic_poly(known, parameters, ratios)})
    assert model_bench.poly_ratio(run, K_T) == pytest.approx(worst, rel=1e-6)


def test_silent_poly_resistor_fails(tmp_path):
    run = FakeRun(tmp_path, runs={"poly": lambda known, parameters: synthetic_poly(known, parameters, (1.0, 0.3))})
    with pytest.raises(MeasureError, match="0.3 of its thermal noise"):
        model_bench.poly_ratio(run, K_T)


def test_steps_out_of_order_fail():
    _, found = synthetic_tran(KNOWN, {})
    waves = found["model_tran.raw"]
    swapped = (model_bench.STEPS[1], model_bench.STEPS[0]) + model_bench.STEPS[2:]
    with pytest.raises(MeasureError, match="in order"):
        model_bench.step_sensitivities(waves, 650e-9, swapped)
    with pytest.raises(MeasureError, match="in order"):
        model_bench.step_sensitivities(waves, 740e-9)


def test_driven_admittance_of_a_known_block():
    time = np.arange(0, 30e-9, 1e-12)
    omega = 2 * math.pi * 2.5e9
    voltage = 0.8 * np.sin(omega * time)
    current = 0.8 * (1e-3 * np.sin(omega * time) + omega * 0.3e-12 * np.cos(omega * time))
    waves = {"time": time, "v(tankp)": 1.8 + voltage / 2, "v(tankn)": 1.8 - voltage / 2,
             "i(vsense_xpair_p)": current, "i(vsense_xpair_n)": -current}
    found, amplitude_v = model_bench.driven_admittances(waves, ["xpair"], 2.5e9, start=5e-9)
    assert amplitude_v == pytest.approx(0.8, rel=1e-6)
    assert found["xpair"].real == pytest.approx(1e-3, rel=1e-4)
    assert found["xpair"].imag == pytest.approx(omega * 0.3e-12, rel=1e-4)
    with pytest.raises(MeasureError, match="fewer than 10"):
        model_bench.driven_admittances(waves, ["xpair"], 2.5e9, start=28e-9)
    del waves["v(tankn)"]
    with pytest.raises(MeasureError, match="v\\(tankn\\)"):
        model_bench.driven_admittances(waves, ["xpair"], 2.5e9, start=5e-9)


# CODE SWEEP

def test_code_sweep_takes_each_code_own_tail_noise_and_keeps_the_rest():
    base = model.load(CASES / "model_params.json")
    scale = noise_scale(1e4, 2e10)
    result = {"v0": 1.3, "i_tail": 9e-3,
              "tail_noise": {"frequency": scale, "onoise_spectrum": np.full(scale.size, 4e-10)}}
    osc = model_sweep.at_code(base, result)
    sources = {source.name: source for source in osc.fm_sources}
    assert model.density(sources["tail"], 1e6) == pytest.approx(4e-10)
    assert sources["tail"].sensitivity == -9e9
    assert sources["vvar"] == {source.name: source for source in base.fm_sources}["vvar"]
    assert (osc.amplitude_v, osc.tail_current_a) == (1.3, 9e-3)
    assert osc.gm_bias_s == pytest.approx(4e-10**2 / (4 * K_T * 1.0), rel=1e-9)
    assert model.term_dbc(osc, 1e6, "tail") - model.term_dbc(base, 1e6, "tail") == pytest.approx(6.0206, abs=1e-3)
