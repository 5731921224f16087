import sys

import numpy as np

from krivco import model_bench
from krivco.measure import MeasureError, fm_deviation, level_at, read_raw, signed_deviation
from krivco.model_bench import ROOT, BenchError, code_at, first_rising, printed

SETTINGS = ("fm_hz", "fm_peak", "fm_start", "fm_fit_start", "fm_stop")
SOURCE = "ifm tail vss sin(0 {fm_peak} {fm_hz} {fm_start})"
WAVES = ("time", "v(tankp)", "v(tankn)", "v(en_source)", "v(done)", "v(fail)",
         *(f"v(code{bit})" for bit in range(5)))
HZ_PER_A_IN_MHZ_PER_MA = 1e-9


def settings(log):
    found = {name: printed(log, name) for name in SETTINGS}
    if not found["fm_peak"] > 0:
        raise MeasureError(f"the modulation's peak is {found['fm_peak']:.4g} A")
    if not found["fm_start"] <= found["fm_fit_start"] < found["fm_stop"]:
        raise MeasureError(f"the fit window {found['fm_fit_start']:.4g} to {found['fm_stop']:.4g} s must be open "
                           f"and start after the modulation does, at {found['fm_start']:.4g} s")
    return found


def measure(waves, vdd, setting):
    """Landing code and the carrier's frequency deviation per ampere of tail current from a calibrated run."""
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise MeasureError(f"the run lacks {', '.join(missing)}")
    time = waves["time"]
    t_enable = first_rising(time, waves["v(en_source)"], vdd / 2, 0.0, "enable")
    t_done = first_rising(time, waves["v(done)"], vdd / 2, t_enable, "done")
    if t_done >= setting["fm_start"]:
        raise MeasureError(f"done rises at {t_done * 1e9:.1f} ns, after the modulation starts at "
                           f"{setting['fm_start'] * 1e9:.1f} ns")
    found = fm_deviation(time, waves["v(tankp)"] - waves["v(tankn)"], setting["fm_hz"], setting["fm_fit_start"],
                         setting["fm_stop"], origin=setting["fm_start"])
    in_phase, quadrature = (found[part] / setting["fm_peak"] for part in ("in_phase", "quadrature"))
    deviation, phase = signed_deviation(in_phase, quadrature)
    return {
        "df_di_mod_mhz_per_ma": deviation * HZ_PER_A_IN_MHZ_PER_MA,
        "df_di_mod_phase_deg": phase,
        "df_di_in_phase_mhz_per_ma": in_phase * HZ_PER_A_IN_MHZ_PER_MA,
        "df_di_quadrature_mhz_per_ma": quadrature * HZ_PER_A_IN_MHZ_PER_MA,
        "f_mod_mhz": setting["fm_hz"] * 1e-6,
        "i_mod_peak_ma": setting["fm_peak"] * 1e3,
        "landing_code": code_at(waves, t_done + 10e-9, vdd),
        "cal_failed": int(level_at(time, waves["v(fail)"], t_done + 10e-9) > vdd / 2),
        "t_done_ns": t_done * 1e9,
        "f_carrier_ghz": found["mean"] * 1e-9,
        "fm_residual_khz": found["residual"] * 1e-3,
        "fm_cycles": found["cycles"],
    }


def modulated_analog():
    """krivco_analog with the modulating source on its tail node, as extra text for the deck.

    Run.deck looks for the subcircuits of extra in the leaves and extra joined with no line break, so the text
    starts on a line of its own. Otherwise the deck's plain krivco_analog stays, ngspice ignores the second
    definition, and the tail is never modulated."""
    try:
        source = (ROOT / "analog" / "krivco_analog.spice").read_text()
    except OSError as error:
        raise BenchError(f"cannot read the level above: {error}") from None
    return "\n" + model_bench.with_tail_element(source, SOURCE)


def main():
    run = model_bench.Run.from_environment()
    log = run.simulate("tail_fm", extra=modulated_analog())
    if "redefinition of .subckt" in log:
        raise BenchError("the deck defines a subcircuit twice, so the modulated krivco_analog may be ignored")
    figures = measure(read_raw(run.folder / "tail_fm.raw"), run.vdd, settings(log))
    if figures["cal_failed"]:
        print(f"calibration set fail and kept code {figures['landing_code']}")
    print("Frequency deviation fitted to the period of each carrier cycle while a sine modulates the tail current "
          "after calibration.")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
