import dataclasses
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from krivco import model
from krivco.measure import MeasureError, amplitude, read_raw
from krivco.model_bench import BOLTZMANN, BenchError, Run, density_at, fm_source, printed, spectrum

CORNERS = ["typical", "slow_cold", "fast_hot"]
FLOOR_CODE = 6
RUNS_AT_ONCE = 3
OFFSETS_HZ = [1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7]


def corner_folder(root, corner):
    folder = Path(root) / corner / "spec" / "model" / corner
    if not (folder / "model_params.json").is_file():
        raise BenchError(f"no model_params.json in {folder}: run the model bench at {corner} first")
    return folder


def corner_setting(header, name):
    patterns = {"vdd": r"(?im)^\.param\s+vdd\s*=\s*([\d.]+)", "temp": r"(?im)^\.temp\s+([-\d.]+)"}
    match = re.search(patterns[name], header.read_text())
    if not match:
        raise BenchError(f"{header} sets no {name}")
    return match.group(1)


def code_run(source, code):
    """Amplitude, tail current and tail noise near 2 f0 at one fixed code, in a run folder of its own."""
    folder = source / "codes" / f"code_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    header = source / "header.spice"
    run = Run(folder, header, source / "cells.spice", float(corner_setting(header, "vdd")),
              float(corner_setting(header, "temp")), os.environ.get("PDK_ROOT", ""))

    run.simulate("code", {"tail_code": code})
    waves = read_raw(folder / "model_code.raw")
    time, tank = waves["time"], waves["v(tankp)"] - waves["v(tankn)"]
    stop = time[-1]
    v0 = amplitude(time, tank, stop - 30e-9, stop)
    earlier = amplitude(time, tank, stop - 60e-9, stop - 30e-9)
    tail = float(np.mean(waves["v(xdut.tail)"][time > stop - 30e-9]))
    log = run.simulate("tail_noise", {"tail_code": code, "v_tail": tail})
    return {"code": code, "v0": v0, "settled": abs(earlier / v0 - 1) < 0.02,
            "i_tail": abs(printed(log, "i(vtail)")), "tail_noise": read_raw(folder / "tail_noise.raw")}


def at_code(base, result):
    """The calibrated code's model with one code's amplitude, tail current and tail noise."""
    k_t = BOLTZMANN * base.temperature_k
    s_tail = density_at(result["tail_noise"], 2 * model.f_0(base)) ** 2
    sources = tuple(fm_source("tail", source.sensitivity, source.unit, *spectrum(result["tail_noise"]))
                    if source.name == "tail" else source for source in base.fm_sources)
    return dataclasses.replace(base, amplitude_v=result["v0"], tail_current_a=result["i_tail"],
                               gm_bias_s=s_tail / (4 * k_t * base.gamma), fm_sources=sources)


def code_sweep(root, codes):
    source = corner_folder(root, "typical")
    base = model.load(source / "model_params.json")
    figures = json.loads((source / "model_figures.json").read_text())
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        results = list(pool.map(lambda code: code_run(source, code), codes))
    print(f"Tail code sweep at typical, band 8; calibration lands on code {figures['landing_code']:.0f}.")
    print("Every code keeps the calibrated code's sensitivities, df/dI_T among them; the tail's noise is its own.")
    print("code  I_T (mA)  V0 (V)  F      thermal  tail    L(1 MHz) (dBc/Hz)")
    table = []
    for result in results:
        osc = at_code(base, result)
        row = {"code": result["code"], "i_tail_ma": result["i_tail"] * 1e3, "v0_v": result["v0"],
               "noise_factor": model.noise_factor(osc), "pn_1mhz_dbc": model.phase_noise(osc, 1e6),
               "thermal_1mhz_dbc": model.term_dbc(osc, 1e6, "thermal"),
               "tail_1mhz_dbc": model.term_dbc(osc, 1e6, "tail"), "settled": result["settled"]}
        table.append(row)
        note = "" if row["settled"] else "  (amplitude still moving by more than 2%)"
        print(f"{row['code']:4d}  {row['i_tail_ma']:8.2f}  {row['v0_v']:6.3f}  {row['noise_factor']:5.2f}  "
              f"{row['thermal_1mhz_dbc']:7.2f}  {row['tail_1mhz_dbc']:7.2f}  {row['pn_1mhz_dbc']:8.2f}{note}")
    best = min(table, key=lambda row: row["pn_1mhz_dbc"])
    print(f"lowest estimate: code {best['code']}, {best['pn_1mhz_dbc']:.2f} dBc/Hz")
    # The datasheet draws its phase noise against tail code from this file
    sweep = {"landing_code": int(round(figures["landing_code"])), "codes": table}
    (Path(root) / "code_sweep.json").write_text(json.dumps(sweep, indent=1) + "\n")


def offset_sweep(root):
    print("Phase noise against offset (dBc/Hz), model estimate at each corner's calibrated code: total, and in")
    print("brackets the thermal term alone")
    print("offset (Hz)  " + "  ".join(f"{corner:>18}" for corner in CORNERS))
    found = {corner: model.load(corner_folder(root, corner) / "model_params.json") for corner in CORNERS}
    for offset in OFFSETS_HZ:
        cells = [f"{model.phase_noise(found[corner], offset):8.2f} ({model.term_dbc(found[corner], offset, 'thermal'):7.2f})"
                 for corner in CORNERS]
        print(f"{offset:11.0e}  " + "  ".join(f"{cell:>18}" for cell in cells))


def main(arguments):
    if len(arguments) not in (1, 2):
        raise BenchError("usage: python3 -m krivco.model_sweep RUN_FOLDER [STEP]")
    # The code runs need the simulator settings that signoff gave the model bench
    settings = (Path(arguments[0]) / "typical" / "spice").resolve()
    if not (settings / ".spiceinit").is_file():
        raise BenchError(f"no .spiceinit in {settings}: run the model bench with signoff sim --out first")
    os.environ["SPICE_USERINIT_DIR"] = str(settings)
    step = int(arguments[1]) if len(arguments) == 2 else 1
    print("Every figure below is a model estimate; ngspice has no periodic noise analysis.")
    offset_sweep(arguments[0])
    code_sweep(arguments[0], list(range(FLOOR_CODE, 32, step)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, model.ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
