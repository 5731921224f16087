import csv
import json
import os
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from krivco import model
from krivco.measure import MeasureError, cycle_amplitudes, read_raw

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
OUTPUTS = ("datasheet.md", "datasheet_tuning.png", "datasheet_calibration.png", "datasheet_phase_noise.png",
           "datasheet_pn_code.png")
CORNERS = ("typical", "slow_cold", "fast_hot")
SUPPLY = {"typical": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
TUNE_MARGIN_V = 0.2  # vtune runs from 0.2 V to vdd - 0.2 V
TARGET_SHARE = 0.65
# Cal runs of each corner, by the run folder's suffix
CAL_CASES = {"band 8": "", "band 0, vtune high": "_edge_1", "band 15, vtune low": "_edge_2"}
PICTURE_LIMIT = 150_000  # bytes
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
BAND_LINE = re.compile(rf"^band (\d+): ({NUMBER}) to ({NUMBER}) GHz$")
FIGURE_LINE = re.compile(rf"^([a-z0-9_]+) = ({NUMBER})$")
TRIAL_LINE = re.compile(rf"^trial (\d+): strobe ({NUMBER}) ns, amplitude ({NUMBER}) V, peak - ref ({NUMBER}) mV, (pass|fail), ")

# Rows judged on each bench, and what their figures come from
SOURCE = {
    "tune": "extracted core",
    "startup": "extracted core",
    "cal": "extracted core",
    "detector": "schematic",
    "model": "model, extracted-core parameters",
    "logic": "RTL in Icarus",
    "flow": "routed FSM in OpenROAD",
}


# READING THE RUN
def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def matches(path, pattern):
    return [found for found in (pattern.match(line.strip()) for line in read_lines(path)) if found]


def read_values(path):
    """{row: {where: value}} from signoff's values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = {}
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise MeasureError(f"{path}: no row, where, value and unit columns")
    for record in reader:
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: row {record['row']} at {record['where']} has no number") from None
        rows.setdefault(record["row"], {})[record["where"]] = value
    if not rows:
        raise MeasureError(f"{path}: no values")
    return rows


def read_bands(path):
    """[(f at vtune low, f at vtune high)] in GHz for bands 0 to 15 from a tune post log."""
    found = {int(match[1]): (float(match[2]), float(match[3])) for match in matches(path, BAND_LINE)}
    missing = [band for band in range(16) if band not in found]
    if missing:
        raise MeasureError(f"{path}: no line for band {', '.join(map(str, missing))}")
    return [found[band] for band in range(16)]


def kvco_mhz_per_v(low_ghz, high_ghz, vdd):
    """Average gain over the tuning range, vtune from 0.2 V to vdd - 0.2 V."""
    return (high_ghz - low_ghz) * 1e3 / (vdd - 2 * TUNE_MARGIN_V)


def read_figures(path):
    """{name: value} from the 'name = value' lines of a post log."""
    figures = {match[1]: float(match[2]) for match in matches(path, FIGURE_LINE)}
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def need_figures(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_trials(path):
    """[(strobe ns, amplitude V, passed)] from a cal post log."""
    trials = [(float(match[2]), float(match[3]), match[5] == "pass") for match in matches(path, TRIAL_LINE)]
    if not trials:
        raise MeasureError(f"{path}: no trial lines")
    return trials


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None


def read_oscillator(folder):
    """The model's oscillator and its printed figures from one corner's model run folder."""
    try:
        osc = model.load(Path(folder) / "model_params.json")
    except model.ModelError as error:
        raise MeasureError(str(error)) from None
    return osc, read_json(Path(folder) / "model_figures.json")


def read_code_sweep(path):
    """(landing code, [(code, estimate at 1 MHz in dBc/Hz, settled)]) from the model sweep's code_sweep.json."""
    sweep = read_json(path)
    try:
        codes = [(int(row["code"]), float(row["pn_1mhz_dbc"]), bool(row["settled"])) for row in sweep["codes"]]
        landing = int(sweep["landing_code"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: no code, pn_1mhz_dbc or settled in every row, or no landing_code ({error})") from None
    if not codes:
        raise MeasureError(f"{path}: no codes")
    return landing, sorted(codes)


# TABLES
def misses(values, low, high):
    """The values outside [low, high]; a missing bound is no bound."""
    return [value for value in values if (low is not None and value < low) or (high is not None and value > high)]


def row_table(rows, limits):
    lines = ["| Row | Limit | Unit | Least | typical | Greatest | Met | Source |", "|---|---|---|---|---|---|---|---|"]
    for name, (limit, bench, unit, low, high) in limits.items():
        values = rows.get(name)
        if not values:
            lines.append(f"| {name} | {limit} | {unit} | not measured | | | no | {SOURCE.get(bench, bench)} |")
            continue
        numbers = list(values.values())
        typical = [value for where, value in values.items() if where.split()[0] == "typical"]
        shown = f"{typical[0]:.4g}" if len(typical) == 1 else f"{min(typical):.4g} to {max(typical):.4g}" if typical else ""
        missed = misses(numbers, low, high)
        met = "yes" if not missed else f"no, {len(missed)} of {len(numbers)} runs"
        lines.append(f"| {name} | {limit} | {unit} | {min(numbers):.4g} | {shown} | "
                     f"{max(numbers):.4g} | {met} | {SOURCE.get(bench, bench)} |")
    return "\n".join(lines)


def band_table(bands_by_corner):
    header = "| Band | " + " | ".join(f"{corner} low | {corner} high | {corner} KVCO" for corner in CORNERS) + " |"
    lines = [header, "|---|" + "---|---|---|" * len(CORNERS)]
    for band in range(16):
        cells = []
        for corner in CORNERS:
            low, high = bands_by_corner[corner][band]
            cells += [f"{low:.4f}", f"{high:.4f}", f"{kvco_mhz_per_v(low, high, SUPPLY[corner]):.0f}"]
        lines.append(f"| {band} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def calibration_table(run):
    names = ["landing_code", "t_cal_ns", "amp_err_pct", "out_swing_v", "out_common_v", "power_mw"]
    lines = ["| Corner | Landing code | Enable to done (ns) | Amplitude error (%) | Output swing (V) | "
             "Output common mode (V) | Power (mW) |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        path = run / "spec" / "cal" / corner / "post.log"
        code, t_cal, error, swing, common, power = need_figures(read_figures(path), names, path)
        lines.append(f"| {corner} | {code:.0f} | {t_cal:.0f} | {error:+.1f} | {swing:.3f} | {common:.3f} | {power:.1f} |")
    return "\n".join(lines)


def stress_table(run):
    """Largest thin-oxide voltage in steady trial 0 at band 8 and at both ends of the range, with its device."""
    lines = ["| Case | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for case, suffix in CAL_CASES.items():
        cells = []
        for corner in CORNERS:
            path = run / "spec" / "cal" / f"{corner}{suffix}" / "post.log"
            figures = read_figures(path)
            devices = {name[:-len("_trial0_v")]: value for name, value in figures.items()
                       if name.endswith("_trial0_v") and not name.startswith(("stress", "bank_drain_min"))}
            if not devices:
                raise MeasureError(f"{path}: no trial-0 device voltages")
            worst = max(devices, key=devices.get)
            cells.append(f"{devices[worst]:.2f} V ({worst.replace('_', ' ')})")
        lines.append(f"| {case} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_table(models):
    names = ["f0_ghz", "q", "r_ohm", "v0_v", "i_tail_ma", "noise_factor", "df_di_tail_mhz_per_ma",
             "pn_thermal_1mhz_dbc", "pn_100khz_dbc", "pn_1mhz_dbc", "pn_10mhz_dbc", "f_err_signed_pct"]
    titles = ["f0 (GHz)", "Q", "R (ohm)", "V0 (V)", "I_T (mA)", "F", "df/dI_T (MHz/mA)", "thermal L(1 MHz)",
              "L(100 kHz)", "L(1 MHz)", "L(10 MHz)", "model - transient (%)"]
    lines = ["| Corner | Code | " + " | ".join(titles) + " |", "|---|---|" + "---|" * len(titles)]
    for corner in CORNERS:
        _, figures = models[corner]
        values = need_figures(figures, ["landing_code"] + names, f"model figures at {corner}")
        lines.append(f"| {corner} | {values[0]:.0f} | " + " | ".join(f"{value:.4g}" for value in values[1:]) + " |")
    return "\n".join(lines)


# Noise that each input may carry at 1 MHz for its own term to reach -118 dBc/Hz
INPUTS = [("vdd", "vdd_allowed_nv_rthz", "nV/rtHz"), ("vtune", "vtune_allowed_nv_rthz", "nV/rtHz"),
          ("vvar", "vvar_allowed_nv_rthz", "nV/rtHz"), ("iref", "iref_allowed_pa_rthz", "pA/rtHz")]


def input_noise_table(models):
    """The noise each input may carry at 1 MHz at each corner, and the least of them."""
    lines = ["| Input | Unit | " + " | ".join(CORNERS) + " | Least |", "|---|---|" + "---|" * (len(CORNERS) + 1)]
    for port, name, unit in INPUTS:
        values = [need_figures(models[corner][1], [name], f"model figures at {corner}")[0] for corner in CORNERS]
        lines.append(f"| {port} | {unit} | " + " | ".join(f"{value:.3g}" for value in values) +
                     f" | {min(values):.3g} |")
    return "\n".join(lines)


def common_mode_range(run):
    """Least and greatest buffer output common mode over the calibrated runs at the three corners and band edges."""
    values = []
    for corner in CORNERS:
        for suffix in CAL_CASES.values():
            path = run / "spec" / "cal" / f"{corner}{suffix}" / "post.log"
            values += need_figures(read_figures(path), ["out_common_v"], path)
    return min(values), max(values)


def read_limits(config_paths):
    """{row: (limit text, bench, unit, least, greatest)} in the order of the configuration files."""
    limits = {}
    for path in config_paths:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            parts = []
            if "min" in spec:
                parts.append(f"at least {spec['min']:g}")
            if "max" in spec:
                parts.append(f"at most {spec['max']:g}")
            limits[spec["name"]] = (", ".join(parts), spec["figure"].split(".")[0], spec.get("unit", ""),
                                    spec.get("min"), spec.get("max"))
    return limits


def replace_block(text, name, body, inline=False):
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise MeasureError(f"doc/datasheet.md needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    gap = " " if inline else "\n"
    return f"{head}{begin}{gap}{body}{gap}{end}{tail}"


# CURVES
def save(figure, path):
    import matplotlib.pyplot as plt

    for dpi in (110, 90, 70):
        figure.savefig(path, dpi=dpi)
        if path.stat().st_size <= PICTURE_LIMIT:
            break
    else:
        raise MeasureError(f"{path} is larger than {PICTURE_LIMIT} bytes")
    plt.close(figure)


def plot_tuning(bands_by_corner, label, folder):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(11, 4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        vdd = SUPPLY[corner]
        ends = [TUNE_MARGIN_V, vdd - TUNE_MARGIN_V]
        for band, (low, high) in enumerate(bands_by_corner[corner]):
            axis.plot(ends, [low, high], color=plt.cm.viridis(band / 15), marker="o", markersize=2)
        axis.axhspan(2.4, 2.6, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("vtune (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"Bands 0 (top) to 15, ends of vtune joined by lines; {label}", fontsize=9)
    figure.tight_layout()
    save(figure, folder / "datasheet_tuning.png")


def plot_calibration(raw_path, trials, vdd, label, folder):
    import matplotlib.pyplot as plt

    waves = read_raw(raw_path)
    for name in ("time", "v(tankp)", "v(tankn)", "v(code0)", "v(done)"):
        if name not in waves:
            raise MeasureError(f"{raw_path}: no {name}")
    time = waves["time"]
    centres, amplitudes = cycle_amplitudes(time, waves["v(tankp)"] - waves["v(tankn)"])
    code = sum((waves[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(centres * 1e9, amplitudes, linewidth=0.8, label="differential peak")
    top.axhline(TARGET_SHARE * vdd, color="0.4", linestyle="--", label="0.65 vdd")
    for strobe, amplitude, passed in trials:
        top.plot(strobe, amplitude, "o" if passed else "x", color="tab:green" if passed else "tab:red")
    top.set_ylabel("amplitude (V)")
    top.legend(loc="upper right", fontsize=8)
    bottom.step(time * 1e9, code, where="post")
    bottom.set_ylabel("tail code")
    bottom.set_xlabel("time (ns)")
    figure.suptitle(f"Calibration at typical, band 8; strobes pass (o) or fail (x); {label}", fontsize=9)
    figure.tight_layout()
    save(figure, folder / "datasheet_calibration.png")


def plot_phase_noise(models, label, folder):
    import matplotlib.pyplot as plt

    offsets = model.offsets(1e4, 1e7)
    figure, axis = plt.subplots(figsize=(7, 4))
    for index, corner in enumerate(CORNERS):
        osc, figures = models[corner]
        color = f"C{index}"
        axis.semilogx(offsets, [model.phase_noise(osc, offset) for offset in offsets], color=color,
                      label=f"{corner}, code {figures['landing_code']:.0f}")
        axis.semilogx(offsets, [model.term_dbc(osc, offset, "thermal") for offset in offsets], color=color,
                      linestyle=":", linewidth=0.8)
    axis.plot([1e6], [-112], "v", color="tab:red", label="specification, -112 at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.suptitle(f"Model estimate, thermal and indirect FM (dotted: thermal alone); {label}",
                    fontsize=8)
    figure.tight_layout()
    save(figure, folder / "datasheet_phase_noise.png")


def plot_code_sweep(landing, codes, label, folder):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.plot([code for code, _, _ in codes], [pn for _, pn, _ in codes], "o-", markersize=3)
    unsettled = [(code, pn) for code, pn, settled in codes if not settled]
    if unsettled:
        axis.plot(*zip(*unsettled), "x", color="tab:red", label="amplitude still moving")
        axis.legend(fontsize=8)
    axis.axvline(landing, color="0.4", linestyle="--")
    axis.annotate(f"calibrated code {landing}", (landing, axis.get_ylim()[1]), fontsize=8,
                  xytext=(4, -12), textcoords="offset points")
    axis.set_xlabel("tail code (fixed, band 8, mid vtune)")
    axis.set_ylabel("L(1 MHz) (dBc/Hz)")
    axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Phase-noise estimate against tail code at typical; {label}", fontsize=8)
    figure.tight_layout()
    save(figure, folder / "datasheet_pn_code.png")


# PUBLISHING
def need_input(path, target):
    if not Path(path).exists():
        raise MeasureError(f"{path} missing: run {target}")


def replace_all(doc, names, build):
    """Let build write every named file into a fresh folder, then move them all into doc; a failure changes none."""
    doc = Path(doc)
    parent = doc.parent / "build"
    parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="datasheet-", dir=parent))
    try:
        build(staging)
        missing = [name for name in names if not (staging / name).is_file()]
        if missing:
            raise MeasureError(f"the datasheet's build wrote no {', '.join(missing)}")
        previous = staging / "previous"
        previous.mkdir()
        for name in names:
            if (doc / name).exists():
                shutil.copy2(doc / name, previous / name)
        moved = []
        try:
            for name in names:
                os.replace(staging / name, doc / name)
                moved.append(name)
        except OSError as error:
            for name in moved:
                if (previous / name).exists():
                    os.replace(previous / name, doc / name)
                else:
                    (doc / name).unlink()
            raise MeasureError(f"cannot move the new datasheet into {doc}: {error}") from None
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def main(arguments, doc=DOC):
    if len(arguments) != 4:
        raise MeasureError('usage: python3 -m krivco.datasheet RUN_FOLDER "RUN LABEL" SWEEP_FOLDER "SWEEP LABEL"')
    run, label = Path(arguments[0]), arguments[1]
    sweep_folder, sweep_label = Path(arguments[2]), arguments[3]

    # INPUTS
    need_input(run, "make check")
    need_input(run / "spec" / "values.csv", "make check")
    need_input(sweep_folder, "make model-sweep")
    need_input(sweep_folder / "code_sweep.json", "make model-sweep")
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib missing: run bash tools/setup, or pip install matplotlib") from None
    matplotlib.use("Agg")
    rows = read_values(run / "spec" / "values.csv")
    limits = read_limits([ROOT / "signoff" / "krivco.limits.toml", ROOT / "signoff" / "krivco.toml"])
    bands = {corner: read_bands(run / "spec" / "tune" / corner / "post.log") for corner in CORNERS}
    trials = read_trials(run / "spec" / "cal" / "typical" / "post.log")
    models = {corner: read_oscillator(run / "spec" / "model" / corner) for corner in CORNERS}
    landing, codes = read_code_sweep(sweep_folder / "code_sweep.json")
    common = common_mode_range(run)
    template = Path(doc) / "datasheet.md"
    try:
        text = template.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {template}: {error}") from None

    # TABLES AND CURVES
    stamp = f"Generated by krivco/datasheet.py from {label}."
    text = replace_block(text, "rows", f"{stamp}\n\n{row_table(rows, limits)}")
    text = replace_block(text, "bands", f"{stamp} Frequencies in GHz, KVCO in MHz/V.\n\n{band_table(bands)}")
    text = replace_block(text, "calibration", f"{stamp}\n\n{calibration_table(run)}\n\n"
                         "Largest voltage across a thin-oxide device in steady trial 0 (code 31):\n\n"
                         f"{stress_table(run)}")
    text = replace_block(text, "model", f"{stamp} Phase noise in dBc/Hz.\n\n{model_table(models)}\n\n"
                         "Noise that each input may carry at 1 MHz for its own term to reach -118 dBc/Hz:\n\n"
                         f"{input_noise_table(models)}")
    text = replace_block(text, "common", f"{common[0]:.2f} to {common[1]:.2f} V over the corners and band edges "
                         f"({label})", inline=True)

    def build(folder):
        plot_tuning(bands, label, folder)
        plot_calibration(run / "spec" / "cal" / "typical" / "cal.raw", trials, SUPPLY["typical"], label, folder)
        plot_phase_noise(models, label, folder)
        plot_code_sweep(landing, codes, sweep_label, folder)
        (folder / "datasheet.md").write_text(text)

    replace_all(doc, OUTPUTS, build)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
