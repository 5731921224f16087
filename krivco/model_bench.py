import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from krivco import model
from krivco.measure import MeasureError, amplitude, crossings, frequency, harmonics, level_at, mean, read_raw

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
LIBRARY = ["krivco_inductor", "krivco_pair", "krivco_tail_dac", "krivco_bank", "krivco_varactor", "krivco_divider",
           "krivco_peak_detector", "krivco_comparator", "krivco_buffer"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BOLTZMANN = 1.380649e-23
HARMONICS = 7
SETTLE_AFTER_DONE = 40e-9
OFFSET_HZ = 1e6
SIMULATOR_ERRORS = re.compile(r"(?im)^.*(error|aborted|singular matrix|timestep too small|no such vector|"
                              r"unknown subckt|could not find).*$")


class BenchError(Exception):
    pass


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise BenchError(f"{name} is not set") from None


# DECK COMPOSITION

def subckt_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def inline(path, provided, seen=None):
    """Deck text with every .include inlined and every subcircuit in provided dropped."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return ""
    seen.add(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    kept, dropping = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if dropping:
            if keyword == ".ends":
                dropping = None
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in provided:
            dropping = words[1]
            continue
        if keyword == ".include" and len(words) > 1:
            kept.append(inline(path.parent / words[1].strip("\"'"), provided, seen))
            continue
        if keyword == ".end":
            continue
        kept.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(kept)


def kit_cells(text, pdk_root):
    """The kit's standard cells that text instantiates, copied from the kit's SPICE."""
    wanted = {name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text)} - subckt_names(text)
    if not wanted:
        return ""
    library = Path(pdk_root) / KIT_CELLS
    try:
        source = library.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's standard cells: {error}") from None
    blocks = {match.group(1).lower(): match.group(0)
              for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", source)}
    missing = sorted(wanted - blocks.keys())
    if missing:
        raise BenchError(f"the kit's SPICE lacks {', '.join(missing)}")
    return "\n".join(blocks[name] for name in sorted(wanted))


class Run:
    def __init__(self, folder, header, netlist, vdd, temperature_c, pdk_root):
        self.folder, self.header, self.netlist = (Path(path).resolve() for path in (folder, header, netlist))
        self.vdd, self.temperature, self.pdk_root = vdd, temperature_c + 273.15, pdk_root
        try:
            self.provided = subckt_names(self.netlist.read_text())
        except OSError as error:
            raise BenchError(f"cannot read the netlist: {error}") from None
        leaves = [ROOT / "analog" / f"{cell}.spice" for cell in LIBRARY if cell not in self.provided]
        self.leaves = "\n".join(inline(leaf, self.provided) for leaf in leaves)

    @classmethod
    def from_environment(cls):
        try:
            vdd, temperature = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
        except ValueError:
            raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        return cls(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd,
                   temperature, environment("PDK_ROOT"))

    def deck(self, name, parameters=None, extra=""):
        """Compose benches/model/NAME.sp into the run folder with the corner's header and netlist."""
        body = inline(DECKS / f"{name}.sp", self.provided | subckt_names(self.leaves + extra))
        title, _, rest = body.partition("\n")
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
        text = "\n".join([*lines, rest, self.leaves, extra])
        text += "\n" + kit_cells(text, self.pdk_root) + "\n.end\n"
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def simulate(self, name, parameters=None, extra=""):
        deck = self.deck(name, parameters, extra)
        log = self.folder / f"{name}.log"
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=output,
                                  stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        found = SIMULATOR_ERRORS.search(text)
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit status {done.returncode}"
            raise BenchError(f"the {name} run failed ({reason}); see {log}")
        return text


# TANK WITH EACH BLOCK ON ITS OWN SENSE SOURCE

def sensed_analog(source):
    """krivco_analog with every instance on the tank moved to tank ports of its own, and the top-level lines
    that drive them through 0 V sense sources; returns (text, blocks)."""
    text = re.sub(r"\n\+", " ", source)
    match = re.search(r"(?ims)^\.subckt\s+krivco_analog\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError("no subcircuit krivco_analog in the level above")
    ports = match.group(1).split()
    if "tankp" not in ports or "tankn" not in ports:
        raise BenchError("krivco_analog has no tankp and tankn ports")
    body, blocks, added = [], [], []
    for line in match.group(2).splitlines():
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if not words or line.lstrip().startswith("*") or not {"tankp", "tankn"} & set(nodes):
            body.append(line)
            continue
        name = words[0].lower()
        renamed = [f"{word}_{name}" if word in ("tankp", "tankn") else word for word in words[1:]]
        body.append(" ".join([words[0], *renamed]))
        blocks.append(name)
        added += [f"tankp_{name}", f"tankn_{name}"]
    if not blocks:
        raise BenchError("no block of krivco_analog touches the tank")
    outer = [port for port in ports if port not in ("tankp", "tankn")]
    lines = [f".subckt krivco_analog_sensed {' '.join(outer + added)}", *body, ".ends krivco_analog_sensed"]
    supplies = {"vdd": "vdd_ip", "vss": "0"}
    lines.append(" ".join(["xdut", *[supplies.get(port, port) for port in outer], *added, "krivco_analog_sensed"]))
    lines.append("xcoil tankp_coil tankn_coil vdd_ip krivco_inductor")
    saves = []
    for name in ["coil", *blocks]:
        lines.append(f"vsense_{name}_p tankp tankp_{name} 0")
        lines.append(f"vsense_{name}_n tankn tankn_{name} 0")
        saves += [f"i(vsense_{name}_p)", f"i(vsense_{name}_n)"]
    lines.append(".save " + " ".join(saves))
    return "\n".join(lines), ["coil", *blocks]


def with_tail_element(source, element):
    """krivco_analog with one more element line inside it, for a bench's stimulus on the tail node."""
    text = re.sub(r"\n\+", " ", source)
    match = re.search(r"(?ims)^\.subckt\s+krivco_analog\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise BenchError("no subcircuit krivco_analog in the level above")
    nodes = {word for line in match.group(1).splitlines() if line.strip() and not line.lstrip().startswith("*")
             for word in line.split()[1:] if "=" not in word}
    if "tail" not in nodes:
        raise BenchError("krivco_analog has no tail node")
    return text[:match.end(1)] + element + "\n" + text[match.end(1):]


def block_admittances(waves, blocks):
    """Differential admittance of each block, i_d / v_d with one volt across the tank."""
    found = {}
    for name in blocks:
        keys = [f"i(vsense_{name}_p)", f"i(vsense_{name}_n)"]
        missing = [key for key in keys if key not in waves]
        if missing:
            raise MeasureError(f"the tank run lacks {', '.join(missing)}")
        found[name] = (waves[keys[0]] - waves[keys[1]]) / 2
    return found


BLOCK_NAMES = {"coil": "inductor", "xpair": "pair", "xbank": "bank", "xvaractor": "varactor",
               "xdetector": "detector", "xbuffer": "buffer"}


def group(name):
    if name in BLOCK_NAMES:
        return BLOCK_NAMES[name]
    if name.startswith("xfixed"):
        return "fixed_mim"
    if name.startswith("cwire"):
        return "wiring"
    return name


def tank(fundamental, harmonic_waves, blocks, pair="xpair"):
    """f0, the differential conductance and its split by block, C and L, and the admittance for harmonics.

    The pair's conductance is the negative one that sustains the oscillation, so only its susceptance joins
    the tank."""
    frequency_hz = fundamental["frequency"]
    parts = block_admittances(fundamental, blocks)
    susceptance = sum(value.imag for value in parts.values())
    turns = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if turns.size != 1:
        raise MeasureError(f"the tank's susceptance crosses zero {turns.size} times between "
                           f"{frequency_hz[0] * 1e-9:.2f} and {frequency_hz[-1] * 1e-9:.2f} GHz")
    index = turns[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    f0 = frequency_hz[index] + share * (frequency_hz[index + 1] - frequency_hz[index])
    omega = 2 * np.pi * frequency_hz
    slope = float(np.interp(f0, frequency_hz, np.gradient(susceptance, omega)))
    conductance = {group(name): 0.0 for name in parts if name != pair}
    for name, value in parts.items():
        if name != pair:
            conductance[group(name)] += float(np.interp(f0, frequency_hz, value.real))
    total = sum(conductance.values())
    if not total > 0 or not slope > 0:
        raise MeasureError(f"the tank is not a lossy resonator: G = {total:.4g} S, dB/dw = {slope:.4g}")
    c_diff = slope / 2
    l_diff = 1 / ((2 * np.pi * f0) ** 2 * c_diff)

    def passive(waves):
        values = block_admittances(waves, blocks)
        return sum(value if name != pair else 1j * value.imag for name, value in values.items())

    scale = np.concatenate((fundamental["frequency"], harmonic_waves["frequency"]))
    admittance = np.concatenate((passive(fundamental), passive(harmonic_waves)))
    return {"f0": f0, "g_diff": total, "conductance": conductance, "c_diff": c_diff, "l_diff": l_diff,
            "scale": scale, "admittance": admittance}


def admittance_at(result, frequency_hz):
    scale = result["scale"]
    if not scale[0] <= frequency_hz <= scale[-1]:
        raise MeasureError(f"{frequency_hz * 1e-9:.3f} GHz lies outside the tank run")
    return np.interp(frequency_hz, scale, result["admittance"].real) + 1j * np.interp(frequency_hz, scale,
                                                                                      result["admittance"].imag)


# TRANSIENT

def calibrated(waves, vdd):
    time, enable, done, fail, tankp, tankn, tail = [waves[name] for name in (
        "time", "v(en_source)", "v(done)", "v(fail)", "v(tankp)", "v(tankn)", "v(xdut.tail)")]
    t_enable = first_rising(time, enable, vdd / 2, 0.0, "enable")
    t_done = first_rising(time, done, vdd / 2, t_enable, "done")
    start, stop = t_done + SETTLE_AFTER_DONE, time[-1]
    if stop - start < 30e-9:
        raise MeasureError(f"done at {t_done * 1e9:.1f} ns leaves less than 30 ns of settled oscillation")
    tank_voltage = tankp - tankn
    return {
        "t_cal": t_done - t_enable,
        "code": code_at(waves, t_done + 10e-9, vdd),
        "failed": level_at(time, fail, t_done + 10e-9) > vdd / 2,
        "v0": amplitude(time, tank_voltage, start, stop),
        "f": frequency(time, tank_voltage, start, stop),
        "harmonics": harmonics(time, tank_voltage, start, stop, HARMONICS),
        "v_tail": mean(time, tail, start, stop),
    }


def first_rising(time, value, level, after, label):
    found = crossings(time, value, level)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"{label} never rises")
    return found[0]


def code_at(waves, when, vdd):
    bits = [level_at(waves["time"], waves[f"v(code{bit})"], when) > vdd / 2 for bit in range(5)]
    return sum(bit << index for index, bit in enumerate(bits))


# NOISE

def printed(log, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", log)
    if not match:
        raise MeasureError(f"the run printed no {name}")
    return float(match.group(1))


def density_at(waves, frequency_hz, name="onoise_spectrum"):
    """Noise density at a frequency, interpolated on log axes."""
    scale = waves["frequency"]
    if name not in waves:
        raise MeasureError(f"the noise run lacks {name}")
    if not scale[0] <= frequency_hz <= scale[-1]:
        raise MeasureError(f"{frequency_hz:.4g} Hz lies outside the noise run")
    values = np.abs(waves[name])
    if np.any(values <= 0):
        raise MeasureError(f"{name} holds a zero, so the devices make no noise")
    return float(np.exp(np.interp(np.log(frequency_hz), np.log(scale), np.log(values))))


def resistor_share(waves, frequency_hz):
    """Share of the output noise power that the poly resistors' bodies and heads make."""
    names = [name for name in waves if name.startswith("onoise_r.") and not name.endswith(("_thermal", "_1overf"))]
    if not names:
        raise MeasureError("the noise run lists no resistor among its sources")
    power = sum(density_at(waves, frequency_hz, name) ** 2 for name in names)
    return power / density_at(waves, frequency_hz) ** 2


# MODEL BENCH

def measure(run):
    """Simulate the calibrated transient, the tail DAC, the pair and the tank; return the model and its figures."""
    run.simulate("tran")
    state = calibrated(read_raw(run.folder / "model_tran.raw"), run.vdd)
    if state["failed"]:
        print(f"calibration set fail and kept code {state['code']}")
    k_t = BOLTZMANN * run.temperature

    log = run.simulate("tail_noise", {"tail_code": state["code"], "v_tail": state["v_tail"]})
    tail_noise = read_raw(run.folder / "tail_noise.raw")
    i_tail = abs(printed(log, "i(vtail)"))
    s_tail = density_at(tail_noise, 2 * state["f"]) ** 2
    poly_share = resistor_share(tail_noise, OFFSET_HZ)

    log = run.simulate("pair_noise", {"i_tail": i_tail})
    gm_pair = printed(log, "gm_pair")
    if not gm_pair > 0:
        raise MeasureError(f"the pair shows no negative conductance: gm = {gm_pair:.4g} S")
    s_pair = density_at(read_raw(run.folder / "pair_noise.raw"), state["f"]) ** 2
    gamma = s_pair / (8 * k_t * gm_pair)

    log = run.simulate("poly")
    r_poly = printed(log, "v(top)") / 1e-6
    poly_ratio = density_at(read_raw(run.folder / "poly_noise.raw"), OFFSET_HZ) ** 2 / (4 * k_t * r_poly)
    if not 0.5 < poly_ratio < 2:
        raise MeasureError(f"the poly resistor makes {poly_ratio:.3g} of its thermal noise in .noise")

    source = (ROOT / "analog" / "krivco_analog.spice").read_text()
    sensed, blocks = sensed_analog(source)
    run.simulate("tank", {"tail_code": state["code"]}, sensed)
    result = tank(read_raw(run.folder / "tank_fundamental.raw"), read_raw(run.folder / "tank_harmonics.raw"), blocks)

    voltages = state["harmonics"]
    currents = [voltages[n - 1] * abs(admittance_at(result, n * state["f"])) for n in range(1, HARMONICS + 1)]
    osc = model.Oscillator(
        inductance_h=result["l_diff"] / 2,
        capacitance_f=2 * result["c_diff"],
        resistance_ohm=1 / (2 * result["g_diff"]),
        amplitude_v=state["v0"],
        tail_current_a=i_tail,
        gamma=gamma,
        gm_bias_s=s_tail / (4 * k_t * gamma),
        temperature_k=run.temperature,
        harmonics={n: currents[n - 1] / currents[0] for n in range(2, HARMONICS + 1)},
    )

    f_model = model.frequency(osc)
    figures = {
        "pn_1mhz_dbc": model.phase_noise(osc, OFFSET_HZ),
        "f_err_pct": abs(f_model / state["f"] - 1) * 100,
        "f_err_signed_pct": (f_model / state["f"] - 1) * 100,
        "f_model_ghz": f_model * 1e-9,
        "f_tran_ghz": state["f"] * 1e-9,
        "f0_ghz": model.f_0(osc) * 1e-9,
        "groszkowski_ppm": model.groszkowski_shift(osc) * 1e6,
        "l_nh": osc.inductance_h * 1e9,
        "c_pf": osc.capacitance_f * 1e12,
        "r_ohm": osc.resistance_ohm,
        "q": model.quality(osc),
        "v0_v": osc.amplitude_v,
        "i_tail_ma": i_tail * 1e3,
        "landing_code": state["code"],
        "t_cal_ns": state["t_cal"] * 1e9,
        "gamma": gamma,
        "gm_pair_ms": gm_pair * 1e3,
        "gm_bias_ms": osc.gm_bias_s * 1e3,
        "tail_noise_pa_rthz": np.sqrt(s_tail) * 1e12,
        "noise_factor": model.noise_factor(osc),
        "f_pair": model.f_pair(osc),
        "f_tail": model.f_tail(osc),
        "poly_noise_ratio": poly_ratio,
        "dac_poly_share_1mhz_pct": poly_share * 100,
    }
    for n in range(2, HARMONICS + 1):
        figures[f"m{n}_pct"] = osc.harmonics[n] * 100
    for name, value in result["conductance"].items():
        figures[f"loss_{name}_pct"] = value / result["g_diff"] * 100
    largest = max(result["conductance"], key=result["conductance"].get)
    return osc, figures, largest


def main():
    run = Run.from_environment()
    osc, figures, largest = measure(run)
    parameters = {item: getattr(osc, item) for item in model.Oscillator.__dataclass_fields__}
    (run.folder / "model_params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    (run.folder / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print("Phase noise is a model estimate from .noise, AC and transient runs; ngspice has no periodic noise analysis.")
    print(f"largest tank loss: {largest}, {figures[f'loss_{largest}_pct']:.1f}% of the tank's conductance")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
