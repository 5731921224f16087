from bench_run import bench_figures


def test_search_lands_on_the_first_passing_code():
    figures = bench_figures("fsm", "typical", ["t_done_ns", "code_final", "fail_v", "code_frozen", "code_idle", "run_idle"])
    assert figures["code_final"] == 13
    assert 0 < figures["t_done_ns"] < 675
    assert figures["fail_v"] < 0.18
    assert figures["code_frozen"] == 1
    assert figures["code_idle"] == 31
    assert figures["run_idle"] < 0.18
