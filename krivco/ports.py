import os
import re
import subprocess
import sys
from pathlib import Path

from krivco.datasheet import ROOT
from krivco.measure import MeasureError
from krivco.tuning import run_stamp

# The kit's process sections with typical resistors and capacitors; no figure here passes through a resistor's value
# except the buffer's load and the divider's string, which the table names as typical
CORNERS = {"typical": ("tt", 1.8, 27), "slow_cold": ("ss", 1.62, -20), "fast_hot": ("ff", 1.98, 100)}
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
TIME_LIMIT_S = 600

# Name, unit and words of each printed figure, in the order of the table
FIGURES = [
    ("iref_v", "V", "iref pin at 100 uA"),
    ("iref_tail_gain", "A/A", "tail current over iref current at 1 MHz, done high"),
    ("vtune_c_low_ff", "fF", "vtune capacitance at 1 MHz, vtune 0.2 V"),
    ("vtune_c_mid_ff", "fF", "vtune capacitance at 1 MHz, vtune vdd/2"),
    ("vtune_c_high_ff", "fF", "vtune capacitance at 1 MHz, vtune vdd - 0.2 V"),
    ("vtune_leak_pa", "pA", "largest vtune DC current over 0.2 V to vdd - 0.2 V"),
    ("vvar_c_ff", "fF", "vvar capacitance at 1 MHz, vvar 1.4 V"),
    ("vvar_leak_pa", "pA", "vvar DC current at 1.4 V"),
    ("buffer_zout_low_ohm", "ohm", "buffer output impedance a side at 10 MHz"),
    ("buffer_zout_ohm", "ohm", "buffer output impedance a side at 2.5 GHz"),
    ("dac_tail_ma", "mA", "tail current that the DAC sinks at code 13, tail at 0.8 V"),
    ("dac_supply_ma", "mA", "tail DAC from vdd at code 13 (dump and bit drivers)"),
    ("buffer_ma", "mA", "buffer"),
    ("detector_ma", "mA", "peak detector and replica"),
    ("divider_ma", "mA", "reference divider"),
]


def deck(process, vdd, temperature):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    analog = ROOT / "analog"
    low, mid, high = 0.2, vdd / 2, vdd - 0.2
    return f"""krivco input ports, output impedance and block currents
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temperature}
.param vdd={vdd}
.include {analog}/krivco_varactor.spice
.include {analog}/krivco_tail_dac.spice
.include {analog}/krivco_buffer.spice
.include {analog}/krivco_peak_detector.spice
.include {analog}/krivco_divider.spice

* TANK AT REST ON ITS CENTRE TAP
vtankp tankp 0 {vdd}
vtankn tankn 0 {vdd}

* INPUTS, WITH THE WIRE LOADS OF KRIVCO_ANALOG
vtune vtune 0 dc {mid} ac 0
vvar vvar 0 dc 1.4 ac 0
ibias 0 iref dc 100u ac 0
cwire_vtune vtune 0 20f
cwire_vvar vvar 0 20f
cwire_iref iref 0 30f
xvaractor tankp tankn vtune vvar 0 krivco_varactor

* BLOCKS ON SUPPLIES OF THEIR OWN
* The tail is held at 0.8 V, near where the pair holds it after calibration
vdd_dac vdd_dac 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
vdd_detector vdd_detector 0 {vdd}
vdd_divider vdd_divider 0 {vdd}
vlogic high 0 {vdd}
vtail tail 0 0.8
xdac vdd_dac 0 iref high high high 0 high high 0 tail krivco_tail_dac
xdivider vdd_divider 0 high v04 v50 v60 v80 vtrip krivco_divider
xdetector vdd_detector 0 high iref v50 vtrip tankp tankn peak ref krivco_peak_detector
xbuffer vdd_buffer 0 high iref v80 tankp tankn outp outn krivco_buffer
iprobe 0 outp dc 0 ac 0
cwire_outp outp 0 15f
cwire_outn outn 0 15f

.control
set num_threads=1
op
let iref_v = v(iref)
let dac_tail_ma = -1e3 * i(vtail)
let dac_supply_ma = -1e3 * i(vdd_dac)
let buffer_ma = -1e3 * i(vdd_buffer)
let detector_ma = -1e3 * i(vdd_detector)
let divider_ma = -1e3 * i(vdd_divider)
print iref_v dac_tail_ma dac_supply_ma buffer_ma detector_ma divider_ma

* VTUNE
* Each figure is printed in the plot of the analysis that made it, since a later analysis hides that plot
alter vtune ac = 1
alter vtune dc = {low}
op
let vtune_leak_low_pa = 1e12 * abs(i(vtune))
print vtune_leak_low_pa
ac lin 1 1meg 1meg
let vtune_c_low_ff = 1e15 * imag(-i(vtune)) / (2 * pi * 1e6)
print vtune_c_low_ff
alter vtune dc = {mid}
op
let vtune_leak_mid_pa = 1e12 * abs(i(vtune))
print vtune_leak_mid_pa
ac lin 1 1meg 1meg
let vtune_c_mid_ff = 1e15 * imag(-i(vtune)) / (2 * pi * 1e6)
print vtune_c_mid_ff
alter vtune dc = {high}
op
let vtune_leak_high_pa = 1e12 * abs(i(vtune))
print vtune_leak_high_pa
ac lin 1 1meg 1meg
let vtune_c_high_ff = 1e15 * imag(-i(vtune)) / (2 * pi * 1e6)
print vtune_c_high_ff

* VVAR
alter vtune ac = 0
alter vtune dc = {mid}
alter vvar ac = 1
op
let vvar_leak_pa = 1e12 * abs(i(vvar))
print vvar_leak_pa
ac lin 1 1meg 1meg
let vvar_c_ff = 1e15 * imag(-i(vvar)) / (2 * pi * 1e6)
print vvar_c_ff

* BUFFER OUTPUT
alter vvar ac = 0
alter iprobe ac = 1
ac lin 1 10meg 10meg
let buffer_zout_low_ohm = abs(v(outp))
print buffer_zout_low_ohm
ac lin 1 2.5g 2.5g
let buffer_zout_ohm = abs(v(outp))
print buffer_zout_ohm

* IREF TO TAIL
* The tail's share of noise carried on iref, through the diode, the gate line's filter and the mirror
alter iprobe ac = 0
alter ibias ac = 1
ac lin 1 1meg 1meg
let iref_tail_gain = abs(i(vtail))
print iref_tail_gain
.endc
.end
"""


def figures(text):
    found = {match[1]: float(match[2]) for match in map(FIGURE_LINE.match, map(str.strip, text.splitlines())) if match}
    leaks = [f"vtune_leak_{point}_pa" for point in ("low", "mid", "high")]
    missing = [name for name, _, _ in FIGURES if name not in found and name != "vtune_leak_pa"]
    missing += [name for name in leaks if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    found["vtune_leak_pa"] = max(found[name] for name in leaks)
    return found


def simulate(folder, corner):
    process, vdd, temperature = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=6\n"
                                       "set ngbehavior=hsa\n")
    (folder / "ports.sp").write_text(deck(process, vdd, temperature))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "ports.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=TIME_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"ngspice at {corner}: {error}") from None
    (folder / "ports.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*singular matrix", line)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice at {corner} failed: {errors[0] if errors else done.returncode}; "
                           f"see {folder / 'ports.log'}")
    if "Transient op finished" in done.stdout:
        raise MeasureError(f"the operating point at {corner} converged only as a transient; see {folder / 'ports.log'}")
    return figures(done.stdout)


def table(by_corner):
    lines = ["| Figure | Unit | " + " | ".join(by_corner) + " |", "|---|---|" + "---|" * len(by_corner)]
    for name, unit, words in FIGURES:
        lines.append(f"| {words} | {unit} | " + " | ".join(f"{values[name]:.4g}" for values in by_corner.values()) + " |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m krivco.ports FOLDER")
    folder = Path(arguments[0])
    by_corner = {corner: simulate(folder / corner, corner) for corner in CORNERS}
    text = (f"Input ports, buffer output and block currents, {run_stamp('ports')}. Schematics of the varactor, tail "
            f"DAC, buffer, detector and divider at each corner's process, supply and temperature, with typical "
            f"resistors and capacitors, at rest: the tank held at vdd, no oscillation, en and done high, code 13.\n\n"
            f"{table(by_corner)}\n")
    (folder / "ports.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
