import argparse
import json
import math
import sys
from dataclasses import dataclass, field, fields

BOLTZMANN = 1.380649e-23
REPORTED_OFFSETS_HZ = (1e5, 1e6, 1e7)


class ModelError(Exception):
    pass


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


@dataclass(frozen=True)
class FmSource:
    """A low-frequency noise that moves the carrier's frequency."""
    name: str
    sensitivity: float  # K, Hz per unit of the source
    unit: str  # of the source: A or V
    offsets_hz: tuple
    density: tuple  # unit / sqrt(Hz) at each offset

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise ModelError(f"a source needs a name, not {self.name!r}")
        if not finite(self.sensitivity):
            raise ModelError(f"source {self.name}: the sensitivity must be a finite number, not {self.sensitivity!r}")
        if not isinstance(self.unit, str) or not self.unit:
            raise ModelError(f"source {self.name}: the unit must be a name such as A or V, not {self.unit!r}")
        for label, values in (("offsets_hz", self.offsets_hz), ("density", self.density)):
            if not isinstance(values, (list, tuple)) or not all(finite(value) and value > 0 for value in values):
                raise ModelError(f"source {self.name}: {label} must be a list of positive numbers")
        if len(self.offsets_hz) != len(self.density) or len(self.offsets_hz) < 2:
            raise ModelError(f"source {self.name}: offsets_hz and density need the same length, 2 or more")
        if any(later <= earlier for earlier, later in zip(self.offsets_hz, self.offsets_hz[1:])):
            raise ModelError(f"source {self.name}: offsets_hz must rise")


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
    susceptance_s: float  # per side, the tank's large-signal susceptance at f0 and V0
    harmonics: dict = field(default_factory=dict)  # I_n / I_1 of the pair's current, by order n
    fm_sources: tuple = ()  # FmSource, each independent of the others

    def __post_init__(self):
        for item in fields(self):
            if item.name in ("harmonics", "fm_sources"):
                continue
            value = getattr(self, item.name)
            if not finite(value):
                raise ModelError(f"{item.name} must be a finite number, not {value!r}")
            if value <= 0 and item.name != "susceptance_s":
                raise ModelError(f"{item.name} must be positive, not {value!r}")
        if not isinstance(self.harmonics, dict):
            raise ModelError("harmonics must map each order n to I_n / I_1")
        for order, share in self.harmonics.items():
            if not isinstance(order, int) or order < 2:
                raise ModelError(f"harmonic order {order!r} must be an integer of 2 or more")
            if not finite(share) or share < 0:
                raise ModelError(f"harmonic {order} must be a finite number I_n / I_1 of 0 or more, not {share!r}")
        if not isinstance(self.fm_sources, tuple) or not all(isinstance(item, FmSource) for item in self.fm_sources):
            raise ModelError("fm_sources must be a tuple of FmSource")
        names = [source.name for source in self.fm_sources]
        if "thermal" in names or len(set(names)) != len(names):
            raise ModelError(f"the sources need names of their own other than thermal, not {names}")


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


def check_offset(offset_hz):
    if not finite(offset_hz) or offset_hz <= 0:
        raise ModelError(f"the offset must be positive, not {offset_hz!r}")


# LEESON

def thermal(osc, offset_hz):
    """4 F k T R / V0^2 (w0 / 2 Q w_m)^2, as a power ratio."""
    check_offset(offset_hz)
    k, T, R, V0 = BOLTZMANN, osc.temperature_k, osc.resistance_ohm, osc.amplitude_v
    F, Q = noise_factor(osc), quality(osc)
    return 4 * F * k * T * R / V0**2 * (f_0(osc) / (2 * Q * offset_hz)) ** 2


# INDIRECT FM
# Noise below the carrier that moves the frequency, the indirect FM of the section "Fundamental Sources of FM in
# Oscillators". A source of density S and sensitivity K makes a narrowband FM of K^2 S / f_m^2 in phase, half of it
# in each sideband.

def density(source, offset_hz):
    """The source's density at the offset, interpolated on log axes."""
    check_offset(offset_hz)
    offsets, values = source.offsets_hz, source.density
    if not offsets[0] * (1 - 1e-9) <= offset_hz <= offsets[-1] * (1 + 1e-9):
        raise ModelError(f"source {source.name}: {offset_hz:.4g} Hz lies outside its noise data, "
                         f"{offsets[0]:.4g} to {offsets[-1]:.4g} Hz")
    upper = next((index for index, offset in enumerate(offsets) if offset >= offset_hz), len(offsets) - 1)
    lower = max(upper - 1, 0)
    if upper == lower:
        return values[lower]
    share = math.log(offset_hz / offsets[lower]) / math.log(offsets[upper] / offsets[lower])
    return math.exp(math.log(values[lower]) + share * math.log(values[upper] / values[lower]))


def indirect_fm(source, offset_hz):
    """K^2 S(f_m) / (2 f_m^2), as a power ratio."""
    K, S = source.sensitivity, density(source, offset_hz) ** 2
    return K**2 * S / (2 * offset_hz**2)


# TOTAL

def terms(osc, offset_hz):
    """Each term of L(f_m) as a power ratio, thermal first."""
    found = {"thermal": thermal(osc, offset_hz)}
    for source in osc.fm_sources:
        found[source.name] = indirect_fm(source, offset_hz)
    return found


def shares(osc, offset_hz):
    found = terms(osc, offset_hz)
    total = sum(found.values())
    return {name: value / total for name, value in found.items()}


def phase_noise(osc, offset_hz):
    """L(f_m) in dBc/Hz, the thermal term and every indirect FM term."""
    return 10 * math.log10(sum(terms(osc, offset_hz).values()))


def term_dbc(osc, offset_hz, name):
    return 10 * math.log10(terms(osc, offset_hz)[name])


def allowed_density(sensitivity, offset_hz, target_dbc):
    """The density that a source of sensitivity K may carry for its term alone to reach the target."""
    check_offset(offset_hz)
    if not finite(sensitivity) or sensitivity == 0:
        raise ModelError(f"the sensitivity must be a finite number other than 0, not {sensitivity!r}")
    return math.sqrt(2 * offset_hz**2 * 10 ** (target_dbc / 10)) / abs(sensitivity)


# FREQUENCY
# The paper's section "Fundamental Sources of FM in Oscillators": Groszkowski's shift from the harmonics, and the
# reactive term of the active devices, dw / w0 = -kappa / (2 Q^2 w0 L). With the tank's large-signal susceptance B
# per side at f0, kappa = B R^2, and the term is -B w0 L / 2.

def groszkowski_shift(osc):
    """dw / w0 = 1 / (2 Q^2) sum n^2 (1 - n^2) / ((1 - n^2)^2 + n^2 / Q^2) m_n^2, always negative."""
    Q = quality(osc)
    total = sum(n**2 * (1 - n**2) / ((1 - n**2) ** 2 + n**2 / Q**2) * m_n**2 for n, m_n in osc.harmonics.items())
    return total / (2 * Q**2)


def reactive_shift(osc):
    """dw / w0 = -kappa / (2 Q^2 w0 L), kappa = B R^2."""
    B, R, L, w0, Q = osc.susceptance_s, osc.resistance_ohm, osc.inductance_h, omega_0(osc), quality(osc)
    kappa = B * R**2
    return -kappa / (2 * Q**2 * w0 * L)


def frequency(osc):
    return f_0(osc) * (1 + groszkowski_shift(osc) + reactive_shift(osc))


# PARAMETER FILES

SOURCE_KEYS = ("sensitivity", "unit", "offsets_hz", "density")


def source_from_parameters(name, values):
    if not isinstance(values, dict):
        raise ModelError(f"source {name} must be an object of {', '.join(SOURCE_KEYS)}")
    missing = [key for key in SOURCE_KEYS if key not in values]
    unknown = sorted(set(values) - set(SOURCE_KEYS))
    if missing or unknown:
        raise ModelError(f"source {name}: missing {missing}, unknown {unknown}")
    lists = {key: tuple(values[key]) if isinstance(values[key], list) else values[key]
             for key in ("offsets_hz", "density")}
    return FmSource(name, values["sensitivity"], values["unit"], lists["offsets_hz"], lists["density"])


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
    sources = values["fm_sources"]
    if not isinstance(sources, dict):
        raise ModelError("fm_sources must be an object of source name and source")
    values["fm_sources"] = tuple(source_from_parameters(name, source) for name, source in sources.items())
    return Oscillator(**values)


def to_parameters(osc):
    values = {item.name: getattr(osc, item.name) for item in fields(Oscillator)}
    values["fm_sources"] = {source.name: {"sensitivity": source.sensitivity, "unit": source.unit,
                                          "offsets_hz": list(source.offsets_hz), "density": list(source.density)}
                            for source in osc.fm_sources}
    return values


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
    found = {
        "f0_ghz": f_0(osc) * 1e-9,
        "q": quality(osc),
        "noise_factor": noise_factor(osc),
        "f_resonator": f_resonator(osc),
        "f_pair": f_pair(osc),
        "f_tail": f_tail(osc),
        "groszkowski_ppm": groszkowski_shift(osc) * 1e6,
        "reactive_ppm": reactive_shift(osc) * 1e6,
        "f_model_ghz": frequency(osc) * 1e-9,
        "pn_100khz_dbc": phase_noise(osc, 1e5),
        "pn_1mhz_dbc": phase_noise(osc, 1e6),
        "pn_10mhz_dbc": phase_noise(osc, 1e7),
    }
    for name, share in shares(osc, 1e6).items():
        found[f"share_1mhz_{name}_pct"] = share * 100
    return found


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
    print("Estimate of thermal phase noise and indirect FM; ngspice has no periodic noise analysis.")
    for name, value in summary(osc).items():
        print(f"{name} = {value:.6g}")
    names = list(terms(osc, start))
    print("offset_hz  total_dbc_hz  " + "  ".join(f"{name:>10}" for name in names))
    for offset in offsets(start, stop):
        found = terms(osc, offset)
        print(f"{offset:9.4g}  {phase_noise(osc, offset):12.2f}  "
              + "  ".join(f"{10 * math.log10(found[name]):10.2f}" for name in names))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
