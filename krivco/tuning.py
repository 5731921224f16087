import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from krivco.datasheet import ROOT, need_figures, read_bands, read_figures
from krivco.measure import MeasureError, frequency, level_at, read_raw

TYPICAL_VDD = 1.8
SETTLED_WINDOW = 50e-9  # end of the start-up run, read as the steady oscillation
REFERENCE_TEMP = 27.0


# RUNS
def run_stamp(target):
    """The make target, the date and the commit, or the commit that an uncommitted tree stands on."""
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"make {target}, {date}, commit unknown"
    tree = f"uncommitted tree on commit {commit}" if changed else f"commit {commit}"
    return f"make {target}, {date}, {tree}"


def only_run(folder, bench):
    """The one run folder of a bench in a signoff sim output folder."""
    found = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if len(found) != 1:
        raise MeasureError(f"{folder}: expected one {bench} run, found {len(found)}")
    return found[0]


def netlist_source(folder):
    """Which cells a signoff sim output folder simulated from their layouts, from the names of its netlists."""
    names = [path.name for path in sorted((Path(folder) / "netlists").glob("*.spice"))]
    if not names:
        raise MeasureError(f"{folder}: no netlists folder, so the run's source is unknown")
    drawn = [name.split(".")[0] for name in names if ".schematic." not in name]
    if not drawn:
        return "every block from its schematic"
    return f"extracted {', '.join(drawn)}, every other block from its schematic"


def one_source(folders):
    sources = sorted({netlist_source(folder) for folder in folders})
    if len(sources) != 1:
        raise MeasureError(f"the runs simulated different netlists: {' / '.join(sources)}")
    return sources[0]


def parse_pair(text):
    try:
        low, high = (float(word) for word in text.split(":"))
    except ValueError:
        raise MeasureError(f"{text!r} is not LOW:HIGH in volts") from None
    if not low < TYPICAL_VDD / 2 < high:
        raise MeasureError(f"{text}: the tune bench tells its two points apart at vdd/2, so LOW < 0.9 V < HIGH")
    return low, high


def landing_code(raw_path, vdd):
    """The tail code at the end of the run, after calibration."""
    waves = read_raw(raw_path)
    names = ["time"] + [f"v(code{bit})" for bit in range(5)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"{raw_path}: no {', '.join(missing)}")
    when = waves["time"][-1]
    return sum(int(level_at(waves["time"], waves[f"v(code{bit})"], when) > vdd / 2) << bit for bit in range(5))


# KVCO
def kvco_points(folder, pairs):
    """({band: [(vtune, f in GHz)] in rising vtune}, [landing code of each run]) from one tune run a pair."""
    points, codes = {band: [] for band in range(16)}, []
    for low, high in pairs:
        run = only_run(Path(folder) / f"vtune_{low:g}", "tune")
        for band, (f_low, f_high) in enumerate(read_bands(run / "post.log")):
            points[band] += [(low, f_low), (high, f_high)]
        codes.append(landing_code(run / "tune.raw", TYPICAL_VDD))
    for band in points:
        points[band].sort()
        voltages = [vtune for vtune, _ in points[band]]
        if len(set(voltages)) != len(voltages):
            raise MeasureError(f"two runs share a vtune point: {voltages}")
    return points, codes


def slopes(points):
    """KVCO in MHz/V between neighbouring vtune points."""
    return [(f_next - f) * 1e3 / (v_next - v) for (v, f), (v_next, f_next) in zip(points, points[1:])]


def kvco_tables(points):
    voltages = [vtune for vtune, _ in points[0]]
    frequency_lines = ["| Band | " + " | ".join(f"{vtune:g} V" for vtune in voltages) + " |",
                       "|---|" + "---|" * len(voltages)]
    segments = [f"{low:g} to {high:g} V" for low, high in zip(voltages, voltages[1:])]
    kvco_lines = ["| Band | " + " | ".join(segments) + " | least | greatest |", "|---|" + "---|" * (len(segments) + 2)]
    for band, row in points.items():
        gains = slopes(row)
        frequency_lines.append(f"| {band} | " + " | ".join(f"{f:.4f}" for _, f in row) + " |")
        kvco_lines.append(f"| {band} | " + " | ".join(f"{gain:.0f}" for gain in gains) +
                          f" | {min(gains):.0f} | {max(gains):.0f} |")
    return "\n".join(frequency_lines), "\n".join(kvco_lines)


def kvco_report(folder, pairs, stamp):
    points, codes = kvco_points(folder, pairs)
    source = one_source(Path(folder) / f"vtune_{low:g}" for low, _ in pairs)
    frequencies, gains = kvco_tables(points)
    held = f"code {codes[0]}" if len(set(codes)) == 1 else f"codes {', '.join(map(str, codes))} (one a run)"
    return (f"KVCO at typical (tt, 1.8 V, 27 C), {stamp}. Each run calibrates at band 8 and holds its landing code, "
            f"here {held}, while every band is read at two vtune points. Netlists: {source}."
            f"\n\nFrequency (GHz):\n\n{frequencies}\n\n"
            f"KVCO between neighbouring points (MHz/V):\n\n{gains}\n")


# DRIFT
def drift_points(folder, temperatures):
    """[(temperature, f in GHz, amplitude in V)] from one start-up run a temperature."""
    found = []
    for temperature in temperatures:
        run = only_run(Path(folder) / f"temp_{temperature:g}", "startup")
        waves = read_raw(run / "startup.raw")
        for name in ("time", "v(tankp)", "v(tankn)"):
            if name not in waves:
                raise MeasureError(f"{run / 'startup.raw'}: no {name}")
        time, tank = waves["time"], waves["v(tankp)"] - waves["v(tankn)"]
        start, stop = time[-1] - SETTLED_WINDOW, time[-1]
        peak = need_figures(read_figures(run / "post.log"), ["amp_full_code_v"], run / "post.log")[0]
        found.append((temperature, frequency(time, tank, start, stop) * 1e-9, peak))
    return found


def drift_report(folder, temperatures, band, code, stamp):
    points = drift_points(folder, temperatures)
    source = one_source(Path(folder) / f"temp_{temperature:g}" for temperature in temperatures)
    reference = [f for temperature, f, _ in points if temperature == REFERENCE_TEMP]
    if not reference:
        raise MeasureError(f"no run at {REFERENCE_TEMP:g} C to refer the drift to")
    lines = ["| Temperature (C) | f (GHz) | from 27 C (MHz) | differential peak (V) |", "|---|---|---|---|"]
    for temperature, f, peak in points:
        lines.append(f"| {temperature:g} | {f:.4f} | {(f - reference[0]) * 1e3:+.1f} | {peak:.3f} |")
    temperatures_c = np.array([temperature for temperature, _, _ in points])
    fitted = np.polyfit(temperatures_c, [f * 1e3 for _, f, _ in points], 1)[0]
    return (f"Frequency over temperature at band {band} and fixed code {code}, mid vtune, typical process and 1.8 V, "
            f"{stamp}. Start-up bench, read over the last 50 ns of 250 ns after enable, with the filter's bypass "
            f"closed as during a search. Netlists: {source}."
            f"\n\n" + "\n".join(lines) + f"\n\nLeast-squares slope: {fitted:+.3f} MHz/C, "
            f"{fitted / (reference[0] * 1e3) * 1e6:+.0f} ppm/C.\n")


def main(arguments):
    usage = ("usage: python3 -m krivco.tuning kvco FOLDER LOW:HIGH ... | "
             "python3 -m krivco.tuning drift FOLDER BAND CODE TEMPERATURE ...")
    if len(arguments) < 3 or arguments[0] not in ("kvco", "drift"):
        raise MeasureError(usage)
    folder = Path(arguments[1])
    if arguments[0] == "kvco":
        text = kvco_report(folder, [parse_pair(pair) for pair in arguments[2:]], run_stamp("kvco"))
        name = "kvco.txt"
    else:
        if len(arguments) < 5:
            raise MeasureError(usage)
        try:
            band, code = int(arguments[2]), int(arguments[3])
            temperatures = [float(word) for word in arguments[4:]]
        except ValueError:
            raise MeasureError(usage) from None
        text = drift_report(folder, temperatures, band, code, run_stamp("drift"))
        name = "drift.txt"
    (folder / name).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
