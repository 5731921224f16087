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
LIBRARY = ["krivco_inductor", "krivco_pair", "krivco_tail_dac", "krivco_bank", "krivco_core", "krivco_varactor",
           "krivco_divider", "krivco_peak_detector", "krivco_comparator", "krivco_buffer"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BOLTZMANN = 1.380649e-23
HARMONICS = 7
SETTLE_AFTER_DONE = 40e-9
OFFSET_HZ = 1e6
NOISE_START_HZ, NOISE_STOP_HZ = 1e4, 1e8
TARGET_DBC = -118  # a single input's term, for the noise it may carry

# STEPS AFTER DONE
# (input, time, size) in the order of the transient. The varactor gates' bias settles with 33 to 42 ns, so each
# frequency window opens 140 ns after its step and closes at the next one.
STEPS = (("tail", 760e-9, 0.2e-3), ("vvar", 940e-9, 20e-3), ("vtune", 1120e-9, 20e-3), ("vdd", 1300e-9, 50e-3))
STOP = 1480e-9
SETTLE_AFTER_STEP = 140e-9
EARLY_WINDOW = (5e-9, 25e-9)  # after a step, for the part that the gates' coupling carries
DRIVE_SETTLE = 60e-9  # the driven tank's gate bias, before the admittance window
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
        body = inline(DECKS / f"{name}.sp", self.provided | subckt_names(self.leaves + "\n" + extra))
        title, _, rest = body.partition("\n")
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
        text = "\n".join([*lines, rest, self.leaves, extra])
        text += "\n" + kit_cells(text, self.pdk_root) + "\n.end\n"
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def read(self, raw_name):
        return read_raw(self.folder / raw_name)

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


BLOCK_NAMES = {"coil": "inductor", "xpair": "pair", "xcore": "core", "xbank": "bank", "xvaractor": "varactor",
               "xdetector": "detector", "xbuffer": "buffer"}


def group(name):
    if name in BLOCK_NAMES:
        return BLOCK_NAMES[name]
    if name.startswith("xfixed"):
        return "fixed_mim"
    if name.startswith("cwire"):
        return "wiring"
    return name


def pair_block(blocks):
    """The block that holds the pair: the assembled core where the level above places one."""
    return "xcore" if "xcore" in blocks else "xpair"


def tank(fundamental, harmonic_waves, blocks, pair="xpair", quiet=None):
    """f0, the differential conductance and its split by block, C and L, and the admittance for harmonics.

    The pair's conductance is the negative one that sustains the oscillation, so only its susceptance joins
    the tank. Where the pair shares a block with the bank, quiet holds the same runs with no tail current
    (fundamental and harmonic waves), and that block's conductance is read there."""
    frequency_hz = fundamental["frequency"]
    parts = block_admittances(fundamental, blocks)
    loss = {}
    if quiet is not None:
        loss = {"fundamental": block_admittances(quiet[0], [pair])[pair].real,
                "harmonics": block_admittances(quiet[1], [pair])[pair].real}
        for waves, key in ((quiet[0], "fundamental"), (quiet[1], "harmonics")):
            reference = fundamental if key == "fundamental" else harmonic_waves
            if waves["frequency"].shape != reference["frequency"].shape or \
                    not np.allclose(waves["frequency"], reference["frequency"]):
                raise MeasureError(f"the quiet tank run's {key} points differ from the tank run's")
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
    conductance = {group(name): 0.0 for name in parts if name != pair or loss}
    for name, value in parts.items():
        if name != pair:
            conductance[group(name)] += float(np.interp(f0, frequency_hz, value.real))
        elif loss:
            conductance[group(name)] += float(np.interp(f0, frequency_hz, loss["fundamental"]))
    total = sum(conductance.values())
    if not total > 0 or not slope > 0:
        raise MeasureError(f"the tank is not a lossy resonator: G = {total:.4g} S, dB/dw = {slope:.4g}")
    c_diff = slope / 2
    l_diff = 1 / ((2 * np.pi * f0) ** 2 * c_diff)

    def passive(waves, key):
        values = block_admittances(waves, blocks)
        pair_loss = loss.get(key, 0.0)
        return sum(value if name != pair else pair_loss + 1j * value.imag for name, value in values.items())

    scale = np.concatenate((fundamental["frequency"], harmonic_waves["frequency"]))
    admittance = np.concatenate((passive(fundamental, "fundamental"), passive(harmonic_waves, "harmonics")))
    at_f0 = {name: float(np.interp(f0, frequency_hz, value.imag)) for name, value in parts.items()}
    return {"f0": f0, "g_diff": total, "conductance": conductance, "c_diff": c_diff, "l_diff": l_diff,
            "scale": scale, "admittance": admittance, "susceptance": at_f0}


def admittance_at(result, frequency_hz):
    scale = result["scale"]
    if not scale[0] <= frequency_hz <= scale[-1]:
        raise MeasureError(f"{frequency_hz * 1e-9:.3f} GHz lies outside the tank run")
    return np.interp(frequency_hz, scale, result["admittance"].real) + 1j * np.interp(frequency_hz, scale,
                                                                                      result["admittance"].imag)


# LARGE-SIGNAL TANK
# The tank driven by a sine at the oscillation's amplitude and the small-signal f0, each block on its own sense
# source, as Rael and Abidi's reactive term needs: the commutated tail makes the pair's capacitance differ from
# its small-signal value.

def phasor(time, value, frequency_hz, start):
    """Complex amplitude at frequency_hz over the whole periods from start to the end of the run."""
    periods = np.floor((time[-1] - start) * frequency_hz)
    if periods < 10:
        raise MeasureError(f"the driven run holds {periods:.0f} periods after {start * 1e9:.0f} ns, fewer than 10")
    stop = time[-1]
    begin = stop - periods / frequency_hz
    inside = (time > begin) & (time < stop)
    grid = np.concatenate(([begin], time[inside], [stop]))
    samples = np.concatenate(([np.interp(begin, time, value)], value[inside], [value[-1]]))
    return 2 * np.trapezoid(samples * np.exp(-2j * np.pi * frequency_hz * grid), grid) / (stop - begin)


def driven_admittances(waves, blocks, frequency_hz, start=DRIVE_SETTLE):
    """Fundamental differential admittance of each block, i_d / v_d, in the driven run."""
    for name in ("time", "v(tankp)", "v(tankn)"):
        if name not in waves:
            raise MeasureError(f"the driven run lacks {name}")
    time = waves["time"]
    voltage = phasor(time, waves["v(tankp)"] - waves["v(tankn)"], frequency_hz, start)
    if not abs(voltage) > 0:
        raise MeasureError("the driven run has no voltage across the tank")
    currents = block_admittances(waves, blocks)
    return {name: phasor(time, value, frequency_hz, start) / voltage for name, value in currents.items()}, \
        abs(voltage)


# TRANSIENT

def calibrated(waves, vdd, stop=None):
    """The calibrated state over the window from 40 ns after done to stop (the end of the run if None)."""
    time, enable, done, fail, tankp, tankn, tail = [waves[name] for name in (
        "time", "v(en_source)", "v(done)", "v(fail)", "v(tankp)", "v(tankn)", "v(xdut.tail)")]
    t_enable = first_rising(time, enable, vdd / 2, 0.0, "enable")
    t_done = first_rising(time, done, vdd / 2, t_enable, "done")
    start, stop = t_done + SETTLE_AFTER_DONE, time[-1] if stop is None else stop
    if stop - start < 30e-9:
        raise MeasureError(f"done at {t_done * 1e9:.1f} ns leaves less than 30 ns of settled oscillation")
    tank_voltage = tankp - tankn
    return {
        "t_done": t_done,
        "t_cal": t_done - t_enable,
        "code": code_at(waves, t_done + 10e-9, vdd),
        "failed": level_at(time, fail, t_done + 10e-9) > vdd / 2,
        "v0": amplitude(time, tank_voltage, start, stop),
        "f": frequency(time, tank_voltage, start, stop),
        "harmonics": harmonics(time, tank_voltage, start, stop, HARMONICS),
        "v_tail": mean(time, tail, start, stop),
    }


def step_sensitivities(waves, t_done, steps=STEPS, stop=STOP):
    """Frequency in the window before the first step and after each, each input's df / dx between them, and
    df / dx over the early window, before the varactor gates relax."""
    time = waves["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the transient stops at {time[-1] * 1e9:.0f} ns, before the last window ends at "
                           f"{stop * 1e9:.0f} ns")
    tank_voltage = waves["v(tankp)"] - waves["v(tankn)"]
    times = [when for _, when, _ in steps]
    if times != sorted(times) or t_done + SETTLE_AFTER_DONE + 30e-9 > times[0]:
        raise MeasureError(f"the steps must follow done at {t_done * 1e9:.0f} ns in order, with 30 ns between")
    opens = [t_done + SETTLE_AFTER_DONE] + [when + SETTLE_AFTER_STEP for when in times]
    closes = times + [stop]
    found = [frequency(time, tank_voltage, start, end) for start, end in zip(opens, closes)]
    slopes = {name: (found[index + 1] - found[index]) / size for index, (name, _, size) in enumerate(steps)}
    early = {name: (frequency(time, tank_voltage, when + EARLY_WINDOW[0], when + EARLY_WINDOW[1]) - found[index])
             / size for index, (name, when, size) in enumerate(steps)}
    return found, slopes, early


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


def spectrum(waves, name="onoise_spectrum", start=NOISE_START_HZ, stop=NOISE_STOP_HZ):
    """(offsets, densities) at the noise run's own points, from the last at or below start to the first at or
    above stop."""
    if name not in waves:
        raise MeasureError(f"the noise run lacks {name}")
    scale = waves["frequency"]
    if scale[0] > start * (1 + 1e-9) or scale[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the noise run covers {scale[0]:.4g} to {scale[-1]:.4g} Hz, not {start:.4g} to "
                           f"{stop:.4g} Hz")
    first = np.nonzero(scale <= start * (1 + 1e-9))[0][-1]
    last = np.nonzero(scale >= stop * (1 - 1e-9))[0][0]
    inside = slice(first, last + 1)
    values = np.abs(waves[name][inside])
    if np.any(values <= 0):
        raise MeasureError(f"{name} holds a zero, so the devices make no noise")
    return scale[inside], values


def transfer_at(waves, frequency_hz):
    """|output / input| of a noise run, from its output and input-referred densities."""
    return density_at(waves, frequency_hz) / density_at(waves, frequency_hz, "inoise_spectrum")


def without(waves, name):
    """(offsets, densities) of a noise run with one device's part taken out."""
    offsets, total = spectrum(waves)
    _, part = spectrum(waves, name)
    rest = total**2 - part**2
    if np.any(rest <= 0):
        raise MeasureError(f"{name} makes all of the noise run's noise")
    return offsets, np.sqrt(rest)


def fm_source(name, sensitivity, unit, offsets, densities):
    return model.FmSource(name, float(sensitivity), unit, tuple(float(value) for value in offsets),
                          tuple(float(value) for value in densities))


def resistor_share(waves, frequency_hz):
    """Share of the output noise power that the poly resistors' bodies and heads make."""
    names = [name for name in waves if name.startswith("onoise_r.") and not name.endswith(("_thermal", "_1overf"))]
    if not names:
        raise MeasureError("the noise run lists no resistor among its sources")
    power = sum(density_at(waves, frequency_hz, name) ** 2 for name in names)
    return power / density_at(waves, frequency_hz) ** 2


# MODEL BENCH

STEP_PARAMETERS = {"vvar": ("t_var", "var_step"), "vtune": ("t_tune", "tune_step"), "vdd": ("t_step", "supply_step")}


def transient(run, source):
    """The calibrated transient with a step on each input after done."""
    steps = {name: (when, size) for name, when, size in STEPS}
    when, size = steps["tail"]
    # The current leaves the tail node beside the DAC, so it adds to the pair's current as the DAC's noise does
    element = f"itail_step tail vss pwl(0 0 {when:.9g} 0 {when + 1e-9:.9g} {size:.9g})"
    parameters = {}
    for name, (time_name, size_name) in STEP_PARAMETERS.items():
        parameters[time_name], parameters[size_name] = steps[name]
    run.simulate("tran", parameters, with_tail_element(source, element))
    return run.read("model_tran.raw")


def poly_ratio(run, k_t):
    """The poly resistors' .noise against 4 k T R, the one farthest from 1."""
    log = run.simulate("poly")
    ratios = []
    for node in ("gate", "strip"):
        resistance = printed(log, f"v({node})") / 1e-6
        ratios.append(density_at(run.read(f"poly_{node}_noise.raw"), OFFSET_HZ) ** 2 / (4 * k_t * resistance))
    worst = max(ratios, key=lambda ratio: abs(np.log(ratio)))
    if not 0.5 < worst < 2:
        raise MeasureError(f"a poly resistor makes {worst:.3g} of its thermal noise in .noise")
    return worst


def measure(run):
    """Simulate the calibrated transient with its steps, the noise runs, the tank and the driven tank; return the
    model and its figures."""
    source = (ROOT / "analog" / "krivco_analog.spice").read_text()
    waves = transient(run, source)
    state = calibrated(waves, run.vdd, STEPS[0][1])
    if state["failed"]:
        print(f"calibration set fail and kept code {state['code']}")
    windows, slopes, early = step_sensitivities(waves, state["t_done"])
    k_tail, k_vvar, k_vtune, k_vdd = (slopes[name] for name in ("tail", "vvar", "vtune", "vdd"))
    k_t = BOLTZMANN * run.temperature

    # TAIL
    log = run.simulate("tail_noise", {"tail_code": state["code"], "v_tail": state["v_tail"]})
    tail_noise = run.read("tail_noise.raw")
    i_tail = abs(printed(log, "i(vtail)"))
    g_out = printed(log, "g_out")
    if not g_out > 0:
        raise MeasureError(f"the tail DAC shows no output conductance: {g_out:.4g} S")
    s_tail = density_at(tail_noise, 2 * state["f"]) ** 2
    poly_share = resistor_share(tail_noise, OFFSET_HZ)
    iref_gain = transfer_at(tail_noise, OFFSET_HZ)

    # PAIR
    log = run.simulate("pair_noise", {"i_tail": i_tail})
    gm_pair = printed(log, "gm_pair")
    if not gm_pair > 0:
        raise MeasureError(f"the pair shows no negative conductance: gm = {gm_pair:.4g} S")
    s_pair = density_at(run.read("pair_noise.raw"), state["f"]) ** 2
    gamma = s_pair / (8 * k_t * gm_pair)
    # The pair's common-mode noise moves the tail node, and the DAC's output conductance turns that into tail
    # current. The estimate leaves out the differential part, which reaches the frequency only through the
    # pair's asymmetry, and the flicker that modulates the commutation of the tail capacitance.
    offsets, v_tail_noise = spectrum(run.read("pair_tail_noise.raw"))
    pair = fm_source("pair", k_tail, "A", offsets, g_out * v_tail_noise)

    ratio = poly_ratio(run, k_t)

    # SMALL-SIGNAL TANK
    sensed, blocks = sensed_analog(source)
    holder = pair_block(blocks)
    run.simulate("tank", {"tail_code": state["code"]}, sensed)
    quiet = None
    if holder != "xpair":
        quiet = (run.read("tank_quiet_fundamental.raw"), run.read("tank_quiet_harmonics.raw"))
    result = tank(run.read("tank_fundamental.raw"), run.read("tank_harmonics.raw"), blocks, holder, quiet)

    # LARGE-SIGNAL TANK
    run.simulate("drive", {"tail_code": state["code"], "v_drive": state["v0"], "f_drive": result["f0"]}, sensed)
    driven, v_driven = driven_admittances(run.read("tank_drive.raw"), blocks, result["f0"])
    b_diff = sum(value.imag for value in driven.values())

    # VARACTOR GATES AND INPUTS
    run.simulate("gate_noise")
    gates = [run.read(f"gate_{side}_noise.raw") for side in ("p", "n")]
    offsets, common_p = spectrum(gates[0], "onoise_rvar")
    other, common_n = spectrum(gates[1], "onoise_rvar")
    if other.shape != offsets.shape or not np.allclose(other, offsets):
        raise MeasureError("the two gates' noise runs have different offsets")
    vvar_noise = run.read("vvar_noise.raw")
    gate_gain = np.mean([transfer_at(waves, OFFSET_HZ) for waves in gates]) / transfer_at(vvar_noise, OFFSET_HZ)

    # Each gate carries half the vvar sensitivity, and its own bias resistor is independent of the other's.
    # The vvar source's resistor reaches both gates alike, so its term takes the whole sensitivity.
    gate_p = fm_source("gate_p", k_vvar / 2, "V", *without(gates[0], "onoise_rvar"))
    sources = (
        fm_source("tail", k_tail, "A", *spectrum(tail_noise)),
        pair,
        gate_p,
        fm_source("gate_n", k_vvar / 2, "V", *without(gates[1], "onoise_rvar")),
        fm_source("vvar", k_vvar, "V", offsets, np.sqrt((common_p**2 + common_n**2) / 2)),
        fm_source("vtune", k_vtune, "V", *spectrum(run.read("vtune_noise.raw"))),
        fm_source("vdd", k_vdd, "V", *spectrum(run.read("vdd_noise.raw"))),
    )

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
        susceptance_s=2 * b_diff,
        harmonics={n: currents[n - 1] / currents[0] for n in range(2, HARMONICS + 1)},
        fm_sources=sources,
    )

    # A step on the supply or vtune reaches the varactor gates through their coupling capacitors first, and the
    # gates relax only through a pole near 4 MHz, so the sensitivity at 1 MHz lies between the early and the
    # settled readings. The noise each input may carry takes the larger of the two.
    worst = {name: max(slopes[name], early[name], key=abs) for name in slopes}

    f_model = model.frequency(osc)
    omega = 2 * np.pi * result["f0"]
    figures = {
        "pn_1mhz_dbc": model.phase_noise(osc, OFFSET_HZ),
        "pn_100khz_dbc": model.phase_noise(osc, 1e5),
        "pn_10mhz_dbc": model.phase_noise(osc, 1e7),
        "pn_thermal_1mhz_dbc": model.term_dbc(osc, OFFSET_HZ, "thermal"),
    }
    for name, share in model.shares(osc, OFFSET_HZ).items():
        figures[f"share_1mhz_{name}_pct"] = share * 100
    figures |= {
        "f_err_pct": abs(f_model / state["f"] - 1) * 100,
        "f_err_signed_pct": (f_model / state["f"] - 1) * 100,
        "f_model_ghz": f_model * 1e-9,
        "f_tran_ghz": state["f"] * 1e-9,
        "f0_ghz": model.f_0(osc) * 1e-9,
        "groszkowski_ppm": model.groszkowski_shift(osc) * 1e6,
        "reactive_ppm": model.reactive_shift(osc) * 1e6,
        "b_large_signal_us": b_diff * 1e6,
        f"c_{group(holder)}_small_ff": result["susceptance"][holder] / omega * 1e15,
        f"c_{group(holder)}_large_ff": driven[holder].imag / omega * 1e15,
        "v_driven_v": v_driven,
        "df_di_tail_mhz_per_ma": k_tail * 1e-9,
        "df_dv_vvar_mhz_per_v": k_vvar * 1e-6,
        "df_dv_vtune_mhz_per_v": k_vtune * 1e-6,
        "df_dv_vdd_mhz_per_v": k_vdd * 1e-6,
        "vdd_allowed_nv_rthz": model.allowed_density(worst["vdd"], OFFSET_HZ, TARGET_DBC) * 1e9,
        "vtune_allowed_nv_rthz": model.allowed_density(worst["vtune"], OFFSET_HZ, TARGET_DBC) * 1e9,
        "vvar_allowed_nv_rthz": model.allowed_density(worst["vvar"] * gate_gain, OFFSET_HZ, TARGET_DBC) * 1e9,
        "iref_allowed_pa_rthz": model.allowed_density(worst["tail"] * iref_gain, OFFSET_HZ, TARGET_DBC) * 1e12,
        "iref_gain_1mhz": iref_gain,
        "tail_noise_1mhz_na_rthz": density_at(tail_noise, OFFSET_HZ) * 1e9,
        "pair_noise_1mhz_na_rthz": model.density(pair, OFFSET_HZ) * 1e9,
        "g_out_us": g_out * 1e6,
        "gate_noise_1mhz_nv_rthz": model.density(gate_p, OFFSET_HZ) * 1e9,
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
        "poly_noise_ratio": ratio,
        "dac_poly_share_1mhz_pct": poly_share * 100,
    }
    figures["f_before_steps_ghz"] = windows[0] * 1e-9
    for (name, _, _), value in zip(STEPS, windows[1:]):
        figures[f"f_after_{name}_ghz"] = value * 1e-9
    figures["df_di_tail_early_mhz_per_ma"] = early["tail"] * 1e-9
    for name in ("vvar", "vtune", "vdd"):
        figures[f"df_dv_{name}_early_mhz_per_v"] = early[name] * 1e-6
    for n in range(2, HARMONICS + 1):
        figures[f"m{n}_pct"] = osc.harmonics[n] * 100
    for name, value in result["conductance"].items():
        figures[f"loss_{name}_pct"] = value / result["g_diff"] * 100
    shifts = {}
    for name, value in driven.items():
        shifts[group(name)] = shifts.get(group(name), 0.0) + value.imag - result["susceptance"][name]
    for name, value in shifts.items():
        figures[f"b_shift_{name}_us"] = value * 1e6
    largest = max(result["conductance"], key=result["conductance"].get)
    return osc, figures, largest


def main():
    run = Run.from_environment()
    osc, figures, largest = measure(run)
    (run.folder / "model_params.json").write_text(json.dumps(model.to_parameters(osc), indent=1) + "\n")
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
