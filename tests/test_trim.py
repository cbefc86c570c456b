import pytest

from amita.trim import TrimError, best_code, parse_run, report, worse


def tails(rise, fall):
    return {"tail30_rise_pct": rise, "tail100_rise_pct": rise / 2, "tail30_fall_pct": fall, "tail100_fall_pct": fall / 2}


def sweep(corner, sample, values):
    return {(corner, sample, code): tails(*value) for code, value in enumerate(values)}


def test_parse_run_names():
    assert parse_run("slow_cold_trim_3.0") == ("slow_cold", None, 3)
    assert parse_run("tt_trim_7") == ("tt", None, 7)
    assert parse_run("tt_trim_0.0_sample_10") == ("tt", 10, 0)
    with pytest.raises(TrimError, match="not a run of the trim sweep"):
        parse_run("nokit_trim_3.0")
    with pytest.raises(TrimError, match="not a run"):
        parse_run("tt_alc_1_idc_50u")


def test_worse_is_the_larger_magnitude():
    assert worse(tails(0.01, -0.03)) == 0.03
    assert worse(tails(-0.03, 0.01)) == 0.03


def test_best_code_in_either_order():
    values = [(0.08, 0.05), (0.06, 0.03), (0.02, 0.01), (0.005, -0.004), (-0.02, -0.03),
              (-0.04, -0.05), (-0.06, -0.07), (-0.08, -0.09)]
    assert best_code(sweep("tt", None, values), "tt") == (3, 0.005)
    assert best_code(sweep("tt", None, values[::-1]), "tt") == (4, 0.005)


def test_best_code_needs_every_code():
    runs = sweep("slow", None, [(0.1, 0.1)] * 7)
    with pytest.raises(TrimError, match="codes"):
        best_code(runs, "slow")


def test_report_lists_corners_and_samples():
    corners = sweep("tt", None, [(0.08 - 0.01 * code, 0.05 - 0.008 * code) for code in range(8)])
    samples = {}
    samples.update(sweep("tt", 1, [(0.03 - 0.01 * code, 0.02 - 0.01 * code) for code in range(8)]))
    samples.update(sweep("tt", 2, [(0.07 - 0.01 * code, 0.025 - 0.01 * code) for code in range(8)]))
    lines = report(corners, samples).splitlines()
    assert "| tt | 7 | 0.0100 | 0.0400 |" in lines
    assert "| 1 | 2 | 0.0100 | 0.0200 |" in lines
    assert "| 2 | 5 | 0.0250 | 0.0300 |" in lines
    with pytest.raises(TrimError, match="no mismatch sample"):
        report(corners, corners)
