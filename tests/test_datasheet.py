import pytest

from krivco.datasheet import (common_mode_range, input_noise_table, kvco_mhz_per_v, main, model_table, read_bands,
                              read_code_sweep, read_figures, read_trials, read_values, replace_all, replace_block,
                              row_table, stress_table)
from krivco.measure import MeasureError


def refuses(path, text, reader, match):
    """The reader stops on this file text with a message that matches."""
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        reader(path)


BANDS = "\n".join(f"band {band}: {2.7 - 0.03 * band:.4f} to {2.8 - 0.03 * band:.4f} GHz" for band in range(16))


def test_bands_in_order(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f_low_ghz = 2.2\n" + BANDS + "\n")
    bands = read_bands(log)
    assert bands[0] == (2.7, 2.8)
    assert bands[15] == pytest.approx((2.25, 2.35))


def test_band_missing_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(BANDS.replace("band 7:", "band seven:"))
    with pytest.raises(MeasureError, match="band 7"):
        read_bands(log)


def test_kvco_over_the_tuning_range():
    # 100 MHz over 0.2 V to 1.6 V
    assert kvco_mhz_per_v(2.7, 2.8, 1.8) == pytest.approx(71.43, abs=0.01)
    assert kvco_mhz_per_v(2.8, 2.7, 1.8) < 0


def test_values_need_numbers(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\namplitude,typical,-3.5,%,schematic\n"
                     "amplitude,fast_hot,1.3,%,schematic\n")
    assert read_values(table) == {"amplitude": {"typical": -3.5, "fast_hot": 1.3}}
    refuses(table, "row,where,value,unit,netlist\namplitude,typical,,%,schematic\n", read_values, "no number")
    refuses(table, "row,value\namplitude,1\n", read_values, "columns")


@pytest.mark.parametrize("slow, fast", [(-4.3, 11.3), (11.3, -4.3)])
def test_row_table_spread_miss_and_missing_row(slow, fast):
    limits = {"amplitude": ("at least -10, at most 10", "cal", "%", -10, 10),
              "phase_noise": ("at most -112", "model", "dBc/Hz", None, -112)}
    table = row_table({"amplitude": {"typical": -3.5, "slow_cold": slow, "fast_hot": fast}}, limits)
    assert "| amplitude | at least -10, at most 10 | % | -4.3 | -3.5 | 11.3 | no, 1 of 3 runs | extracted core |" in table
    assert "| phase_noise | at most -112 | dBc/Hz | not measured | | | no | model" in table
    table = row_table({"phase_noise": {"typical": -121.8, "slow_cold": -122.3}}, limits)
    assert "| phase_noise | at most -112 | dBc/Hz | -122.3 | -121.8 | -121.8 | yes |" in table
    table = row_table({"phase_noise": {"typical": -111.0}}, limits)
    assert "| -111 | -111 | -111 | no, 1 of 1 runs |" in table


def test_trials_and_garbled_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("trial 0: strobe 125.4 ns, amplitude 2.2877 V, peak - ref +300.84 mV, pass, supply 17.882 mA\n"
                   "trial 1: strobe 225.4 ns, amplitude 0.8547 V, peak - ref -56.13 mV, fail, supply 17.942 mA\n")
    assert read_trials(log) == [(125.4, 2.2877, True), (225.4, 0.8547, False)]
    log.write_text("trial zero\n")
    with pytest.raises(MeasureError):
        read_trials(log)
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "absent.log")


@pytest.mark.parametrize("pair, bank", [(2.39, 2.10), (2.10, 2.39)])
def test_stress_names_the_worst_device(tmp_path, pair, bank):
    for folder in ("typical", "typical_edge_1", "typical_edge_2", "slow_cold", "slow_cold_edge_1", "slow_cold_edge_2",
                   "fast_hot", "fast_hot_edge_1", "fast_hot_edge_2"):
        path = tmp_path / "spec" / "cal" / folder
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"pair_vds_trial0_v = {pair}\nbank_vdg_trial0_v = {bank}\n"
                                       f"bank_drain_min_trial0_v = -0.1\nstress_trial0_v = {max(pair, bank)}\n")
    table = stress_table(tmp_path)
    worst = "pair vds" if pair > bank else "bank vdg"
    assert f"| band 8 | 2.39 V ({worst}) |" in table


def test_code_sweep_sorted_and_garbled(tmp_path):
    sweep = tmp_path / "code_sweep.json"
    sweep.write_text('{"landing_code": 13, "codes": [{"code": 8, "pn_1mhz_dbc": -119.2, "settled": true},'
                     ' {"code": 6, "pn_1mhz_dbc": -117.4, "settled": false}]}')
    assert read_code_sweep(sweep) == (13, [(6, -117.4, False), (8, -119.2, True)])
    refuses(sweep, '{"landing_code": 13, "codes": [{"code": 8, "settled": true}]}', read_code_sweep, "pn_1mhz_dbc")
    refuses(sweep, '{"landing_code": 13, "codes": []}', read_code_sweep, "no codes")
    refuses(sweep, "landing code 13", read_code_sweep, "not JSON")


@pytest.mark.parametrize("low, high", [(1.31, 1.66), (1.66, 1.31)])
def test_common_mode_range_over_every_cal_run(tmp_path, low, high):
    for corner in ("typical", "slow_cold", "fast_hot"):
        for suffix in ("", "_edge_1", "_edge_2"):
            path = tmp_path / "spec" / "cal" / f"{corner}{suffix}"
            path.mkdir(parents=True)
            value = {"slow_cold_edge_2": low, "fast_hot": high}.get(f"{corner}{suffix}", 1.45)
            (path / "post.log").write_text(f"out_common_v = {value}\n")
    assert common_mode_range(tmp_path) == (1.31, 1.66)
    (tmp_path / "spec" / "cal" / "typical_edge_1" / "post.log").write_text("out_swing_v = 0.66\n")
    with pytest.raises(MeasureError, match="out_common_v"):
        common_mode_range(tmp_path)


def test_model_table_signs_and_missing_figure():
    figures = {"landing_code": 13, "f0_ghz": 2.439, "q": 8.33, "r_ohm": 130.4, "v0_v": 1.197, "i_tail_ma": 6.67,
               "noise_factor": 20.3, "df_di_tail_mhz_per_ma": -8.9, "pn_thermal_1mhz_dbc": -121.83,
               "pn_100khz_dbc": -95.1, "pn_1mhz_dbc": -117.62, "pn_10mhz_dbc": -139.4, "f_err_signed_pct": 0.181}
    table = model_table({corner: (None, figures) for corner in ("typical", "slow_cold", "fast_hot")})
    assert "| typical | 13 | 2.439 | 8.33 | 130.4 | 1.197 | 6.67 | 20.3 | -8.9 | -121.8 | -95.1 | -117.6 | -139.4 | 0.181 |" \
        in table
    del figures["q"]
    with pytest.raises(MeasureError, match="no q"):
        model_table({corner: (None, figures) for corner in ("typical", "slow_cold", "fast_hot")})


@pytest.mark.parametrize("slow, fast", [(12.1, 19.4), (19.4, 12.1)])
def test_input_noise_table_states_the_least(slow, fast):
    def figures(vtune):
        return {"vdd_allowed_nv_rthz": 139.0, "vtune_allowed_nv_rthz": vtune, "vvar_allowed_nv_rthz": 20.3,
                "iref_allowed_pa_rthz": 390.0}
    models = {"typical": (None, figures(16.5)), "slow_cold": (None, figures(slow)), "fast_hot": (None, figures(fast))}
    table = input_noise_table(models)
    assert f"| vtune | nV/rtHz | 16.5 | {slow:.3g} | {fast:.3g} | 12.1 |" in table
    assert "| iref | pA/rtHz | 390 | 390 | 390 | 390 |" in table
    del models["fast_hot"][1]["vvar_allowed_nv_rthz"]
    with pytest.raises(MeasureError, match="vvar_allowed_nv_rthz"):
        input_noise_table(models)


def test_inline_block():
    text = "| common | <!-- common begin --> old <!-- common end --> |"
    assert replace_block(text, "common", "1.31 to 1.66 V", inline=True) == \
        "| common | <!-- common begin --> 1.31 to 1.66 V <!-- common end --> |"
    with pytest.raises(MeasureError):
        replace_block("no markers", "common", "x", inline=True)


# ALL OR NOTHING
NAMES = ("datasheet.md", "datasheet_tuning.png", "datasheet_pn_code.png")


def committed(tmp_path):
    doc = tmp_path / "doc"
    doc.mkdir()
    for name in NAMES:
        (doc / name).write_text(f"good {name}")
    return doc


def contents(doc):
    return {path.name: path.read_text() for path in doc.iterdir()}


def test_every_output_replaced_together(tmp_path):
    doc = committed(tmp_path)

    def build(folder):
        for name in NAMES:
            (folder / name).write_text(f"new {name}")

    replace_all(doc, NAMES, build)
    assert contents(doc) == {name: f"new {name}" for name in NAMES}
    assert list((tmp_path / "build").iterdir()) == []


def test_failed_build_leaves_the_committed_files(tmp_path):
    doc = committed(tmp_path)
    before = contents(doc)

    def build(folder):
        (folder / "datasheet.md").write_text("half of a new sheet")
        raise MeasureError("the phase-noise curve failed")

    with pytest.raises(MeasureError, match="phase-noise"):
        replace_all(doc, NAMES, build)
    assert contents(doc) == before
    assert list((tmp_path / "build").iterdir()) == []


def test_build_that_skips_an_output_changes_nothing(tmp_path):
    doc = committed(tmp_path)
    before = contents(doc)

    def build(folder):
        for name in NAMES[:-1]:
            (folder / name).write_text(f"new {name}")

    with pytest.raises(MeasureError, match="datasheet_pn_code.png"):
        replace_all(doc, NAMES, build)
    assert contents(doc) == before


def test_missing_inputs_name_their_make_target(tmp_path):
    doc = committed(tmp_path)
    before = contents(doc)
    run, sweep = tmp_path / "signoff" / "krivco", tmp_path / "model_sweep"
    with pytest.raises(MeasureError, match=f"^{run} missing: run make check$"):
        main([str(run), "run", str(sweep), "sweep"], doc=doc)
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit\namplitude,typical,2.8,%\n")
    with pytest.raises(MeasureError, match=f"^{sweep} missing: run make model-sweep$"):
        main([str(run), "run", str(sweep), "sweep"], doc=doc)
    sweep.mkdir()
    with pytest.raises(MeasureError, match="code_sweep.json missing: run make model-sweep"):
        main([str(run), "run", str(sweep), "sweep"], doc=doc)
    assert contents(doc) == before
