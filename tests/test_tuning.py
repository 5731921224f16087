import numpy as np
import pytest

from krivco.measure import MeasureError
from krivco.ports import FIGURES, figures, table
from krivco.tuning import drift_report, kvco_points, kvco_report, parse_pair, slopes

PAIRS = [(0.2, 1.6), (0.48, 1.32), (0.76, 1.04)]


def write_raw(path, waves):
    names = list(waves)
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(waves[names[0]])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([waves[name] for name in names]).astype("<f8").tobytes()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def netlists(folder, drawn):
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    for cell in ("krivco_pair", "krivco_buffer"):
        kind = "extracted" if cell == drawn else "schematic"
        (folder / "netlists" / f"{cell}.{kind}.spice").write_text("* netlist\n")


def band_ghz(band, vtune, gain_ghz_per_v):
    return 2.7 - 0.03 * band + gain_ghz_per_v * vtune


def tune_run(folder, low, high, gain_ghz_per_v=0.06, code=13):
    run = folder / f"vtune_{low:g}" / "spec" / "tune" / f"typical_tune_high_{high}_tune_low_{low}"
    run.mkdir(parents=True)
    netlists(folder / f"vtune_{low:g}", "krivco_pair")
    lines = [f"band {band}: {band_ghz(band, low, gain_ghz_per_v):.4f} to {band_ghz(band, high, gain_ghz_per_v):.4f} GHz"
             for band in range(16)]
    (run / "post.log").write_text("\n".join(lines) + "\nf_low_ghz = 2.2\n")
    time = np.linspace(0, 1.8e-6, 50)
    write_raw(run / "tune.raw", {"time": time, **{f"v(code{bit})": np.full(50, 1.8 * ((code >> bit) & 1))
                                                  for bit in range(5)}})


@pytest.mark.parametrize("gain", [0.06, -0.03])
def test_kvco_from_three_runs(tmp_path, gain):
    for low, high in PAIRS:
        tune_run(tmp_path, low, high, gain)
    points, codes = kvco_points(tmp_path, PAIRS)
    assert codes == [13, 13, 13]
    assert [vtune for vtune, _ in points[8]] == [0.2, 0.48, 0.76, 1.04, 1.32, 1.6]
    assert slopes(points[15]) == pytest.approx([gain * 1e3] * 5, abs=0.5)
    report = kvco_report(tmp_path, PAIRS, "make kvco, test")
    assert f"| 0 | {gain * 1e3:.0f} | {gain * 1e3:.0f} |" in report
    assert "code 13," in report
    assert "Netlists: extracted krivco_pair, every other block from its schematic." in report


def test_kvco_names_codes_that_differ(tmp_path):
    for (low, high), code in zip(PAIRS, (13, 12, 13)):
        tune_run(tmp_path, low, high, code=code)
    assert "codes 13, 12, 13 (one a run)" in kvco_report(tmp_path, PAIRS, "make kvco, test")


def test_kvco_missing_or_doubled_run_fails(tmp_path):
    tune_run(tmp_path, *PAIRS[0])
    with pytest.raises(MeasureError, match="found 0"):
        kvco_points(tmp_path, PAIRS)
    (tmp_path / "vtune_0.2" / "spec" / "tune" / "typical_again").mkdir()
    with pytest.raises(MeasureError, match="found 2"):
        kvco_points(tmp_path, PAIRS[:1])


def test_pair_must_straddle_mid_supply():
    assert parse_pair("0.48:1.32") == (0.48, 1.32)
    for text in ("1.0:1.6", "0.2", "low:high"):
        with pytest.raises(MeasureError):
            parse_pair(text)


def startup_run(folder, temperature, f_hz):
    run = folder / f"temp_{temperature:g}" / "spec" / "startup" / f"typical_band_8.0_temp_{temperature}"
    netlists(folder / f"temp_{temperature:g}", None)
    time = np.arange(0, 250e-9, 2e-12)
    phase = 2 * np.pi * f_hz * time
    write_raw(run / "startup.raw", {"time": time, "v(tankp)": 1.8 + 0.6 * np.sin(phase),
                                    "v(tankn)": 1.8 - 0.6 * np.sin(phase)})
    (run / "post.log").write_text("t90_ns = 12.1\namp_full_code_v = 1.2\n")


def test_drift_against_27_c(tmp_path):
    for temperature, f_ghz in ((-40, 2.4700), (27, 2.4570), (100, 2.4400)):
        startup_run(tmp_path, temperature, f_ghz * 1e9)
    report = drift_report(tmp_path, [-40, 27, 100], 8, 13, "make drift, test")
    assert "| -40 | 2.4700 | +13.0 | 1.200 |" in report
    assert "| 100 | 2.4400 | -17.0 | 1.200 |" in report
    assert "Netlists: every block from its schematic." in report
    # Least squares through the three points, about 30 MHz over 140 C
    assert "slope: -0.215 MHz/C, -87 ppm/C" in report


def test_drift_needs_each_run_and_27_c(tmp_path):
    startup_run(tmp_path, -40, 2.47e9)
    with pytest.raises(MeasureError, match="no run at 27 C"):
        drift_report(tmp_path, [-40], 8, 13, "make drift, test")
    with pytest.raises(MeasureError, match="found 0"):
        drift_report(tmp_path, [-40, 27], 8, 13, "make drift, test")
    (tmp_path / "temp_-40" / "spec" / "startup").joinpath(next(
        (tmp_path / "temp_-40" / "spec" / "startup").iterdir()).name, "post.log").write_text("t90_ns = 12.1\n")
    startup_run(tmp_path, 27, 2.457e9)
    with pytest.raises(MeasureError, match="amp_full_code_v"):
        drift_report(tmp_path, [-40, 27], 8, 13, "make drift, test")


def test_port_figures_need_every_name():
    printed = "\n".join(f"{name} = {index + 0.5:.3e}" for index, (name, _, _) in enumerate(FIGURES)
                        if name != "vtune_leak_pa")
    printed += "\nvtune_leak_low_pa = 3.0\nvtune_leak_mid_pa = 7.5\nvtune_leak_high_pa = 2.0"
    found = figures("Circuit: krivco\n" + printed + "\nvtune_c_low_ff = 1.0,2.0\n")
    assert found["iref_v"] == 0.5
    assert found["divider_ma"] == len(FIGURES) - 0.5
    assert found["vtune_leak_pa"] == 7.5
    lines = table({"typical": found, "slow_cold": found})
    assert "| iref pin at 100 uA | V | 0.5 | 0.5 |" in lines
    with pytest.raises(MeasureError, match="buffer_ma"):
        figures(printed.replace("buffer_ma =", "buffer_ma:"))
    with pytest.raises(MeasureError, match="vtune_leak_mid_pa"):
        figures(printed.replace("vtune_leak_mid_pa", "leak"))


def test_runs_on_different_netlists_fail(tmp_path):
    for low, high in PAIRS:
        tune_run(tmp_path, low, high)
    netlists(tmp_path / "vtune_0.48", None)
    (tmp_path / "vtune_0.48" / "netlists" / "krivco_pair.extracted.spice").unlink()
    with pytest.raises(MeasureError, match="different netlists"):
        kvco_report(tmp_path, PAIRS, "make kvco, test")
    for path in (tmp_path / "vtune_0.2" / "netlists").iterdir():
        path.unlink()
    with pytest.raises(MeasureError, match="source is unknown"):
        kvco_report(tmp_path, PAIRS, "make kvco, test")
