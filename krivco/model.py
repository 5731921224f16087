import argparse
import json
import math
import sys
from dataclasses import dataclass, field, fields

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Oscillator:
    inductance_h: float  # per side
    capacitance_f: float  # per side
    resistance_ohm: float  # parallel loss per side
    amplitude_v: float  # differential peak V0
    tail_current_a: float  # I_T
    gamma: float  # the pair's channel noise factor
    gm_bias_s: float  # tail noise near 2 f0, as 4 k T gamma gm_bias
    temperature_k: float
    harmonics: dict = field(default_factory=dict)  # I_n / I_1 of the pair's current, by order n

    def __post_init__(self):
        for item in fields(self):
            if item.name == "harmonics":
                continue
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{item.name} must be a finite number, not {value!r}")
            if value <= 0:
                raise ModelError(f"{item.name} must be positive, not {value!r}")
        if not isinstance(self.harmonics, dict):
            raise ModelError("harmonics must map each order n to I_n / I_1")
        for order, share in self.harmonics.items():
            if not isinstance(order, int) or order < 2:
                raise ModelError(f"harmonic order {order!r} must be an integer of 2 or more")
            if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share < math.inf:
                raise ModelError(f"harmonic {order} must be a finite number I_n / I_1 of 0 or more, not {share!r}")


# TANK
# Every quantity is per side of the tank, as in the half circuit of Rael and Abidi, "Physical Processes of Phase
# Noise in Differential LC Oscillators", except V0, which is the differential peak amplitude.

def omega_0(osc):
    return 1 / math.sqrt(osc.inductance_h * osc.capacitance_f)


def f_0(osc):
    return omega_0(osc) / (2 * math.pi)


def quality(osc):
    return osc.resistance_ohm / (omega_0(osc) * osc.inductance_h)


# NOISE FACTOR
# Resonator, switching pair and tail near 2 f0, from the section "Proving Leeson's Hypothesis"

def f_resonator(osc):
    return 2.0


def f_pair(osc):
    R, I_T, V0, gamma = osc.resistance_ohm, osc.tail_current_a, osc.amplitude_v, osc.gamma
    return 8 * gamma * R * I_T / (math.pi * V0)


def f_tail(osc):
    R, gamma, gm_bias = osc.resistance_ohm, osc.gamma, osc.gm_bias_s
    return 8 / 9 * gamma * gm_bias * R


def noise_factor(osc):
    return f_resonator(osc) + f_pair(osc) + f_tail(osc)


# LEESON

def phase_noise(osc, offset_hz):
    """L(f_m) in dBc/Hz: 4 F k T R / V0^2 (w0 / 2 Q w_m)^2."""
    if not offset_hz > 0:
        raise ModelError(f"the offset must be positive, not {offset_hz!r}")
    k, T, R, V0 = BOLTZMANN, osc.temperature_k, osc.resistance_ohm, osc.amplitude_v
    F, Q = noise_factor(osc), quality(osc)
    ratio = 4 * F * k * T * R / V0**2 * (f_0(osc) / (2 * Q * offset_hz)) ** 2
    return 10 * math.log10(ratio)


# GROSZKOWSKI
# The paper's section "Fundamental Sources of FM in Oscillators"

def groszkowski_shift(osc):
    """dw / w0 = 1 / (2 Q^2) sum n^2 (1 - n^2) / ((1 - n^2)^2 + n^2 / Q^2) m_n^2, always negative."""
    Q = quality(osc)
    total = sum(n**2 * (1 - n**2) / ((1 - n**2) ** 2 + n**2 / Q**2) * m_n**2 for n, m_n in osc.harmonics.items())
    return total / (2 * Q**2)


def frequency(osc):
    return f_0(osc) * (1 + groszkowski_shift(osc))


# PARAMETER FILES

def from_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("the parameters must be a JSON object of name and value")
    names = [item.name for item in fields(Oscillator)]
    missing = [name for name in names if name != "harmonics" and name not in parameters]
    if missing:
        raise ModelError(f"missing parameter{'s' if len(missing) > 1 else ''}: {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(names))
    if unknown:
        raise ModelError(f"unknown parameter{'s' if len(unknown) > 1 else ''}: {', '.join(unknown)}")
    values = dict(parameters)
    raw = values.get("harmonics", {})
    if not isinstance(raw, dict):
        raise ModelError("harmonics must be an object of order and I_n / I_1")
    try:
        values["harmonics"] = {int(order): share for order, share in raw.items()}
    except ValueError:
        raise ModelError(f"harmonic orders must be integers, not {sorted(raw)}") from None
    return Oscillator(**values)


def load(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return from_parameters(parameters)


def offsets(start, stop, per_decade=10):
    decades = math.log10(stop / start)
    count = round(decades * per_decade)
    return [start * 10 ** (step / per_decade) for step in range(count + 1)]


def summary(osc):
    return {
        "f0_ghz": f_0(osc) * 1e-9,
        "q": quality(osc),
        "noise_factor": noise_factor(osc),
        "f_resonator": f_resonator(osc),
        "f_pair": f_pair(osc),
        "f_tail": f_tail(osc),
        "groszkowski_ppm": groszkowski_shift(osc) * 1e6,
        "f_model_ghz": frequency(osc) * 1e-9,
        "pn_1mhz_dbc": phase_noise(osc, 1e6),
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m krivco.model",
                                     description="Phase-noise estimate from a JSON file of oscillator parameters")
    parser.add_argument("parameters")
    parser.add_argument("--offsets", nargs=2, type=float, default=[1e4, 1e7], metavar=("START_HZ", "STOP_HZ"))
    options = parser.parse_args(arguments)
    start, stop = options.offsets
    if not 0 < start < stop:
        raise ModelError("the offsets must rise from a positive start")
    osc = load(options.parameters)
    print("Estimate of thermally induced phase noise; ngspice has no periodic noise analysis.")
    for name, value in summary(osc).items():
        print(f"{name} = {value:.6g}")
    print("offset_hz  phase_noise_dbc_hz")
    for offset in offsets(start, stop):
        print(f"{offset:9.4g}  {phase_noise(osc, offset):8.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
