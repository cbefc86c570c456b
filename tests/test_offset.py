import math
from pathlib import Path

import pytest

from amita.offset import OffsetError, main, read_offsets, summary

CASES = Path(__file__).resolve().parent / "cases" / "offset"


def test_known_answer(tmp_path):
    figures = summary(read_offsets(CASES / "known", 4))

    assert figures["count"] == 4
    assert figures["mean"] == pytest.approx(1.0, abs=1e-9)
    assert figures["sigma"] == pytest.approx(math.sqrt(26 / 3), rel=1e-9)
    assert figures["lowest"] == (pytest.approx(-3.0), 2)
    assert figures["highest"] == (pytest.approx(4.0), 4)

    output = tmp_path / "offset.md"
    assert main([str(CASES / "known"), "4", str(output)]) == 0
    assert "| 4 | 1.000 | 2.944 | -3.000 (sample 2) | 4.000 (sample 4) |" in output.read_text()


@pytest.mark.parametrize("case, lowest, highest", [("rising", 1, 3), ("falling", 3, 1)])
def test_extremes_in_either_order(case, lowest, highest):
    figures = summary(read_offsets(CASES / case, 3))

    assert figures["lowest"] == (pytest.approx(-2.5), lowest)
    assert figures["highest"] == (pytest.approx(6.0), highest)
    assert figures["mean"] == pytest.approx(4 / 3)


@pytest.mark.parametrize("case", ["no_figure", "twice", "garbled", "nan", "error_line", "gap", "stray", "no_log"])
def test_broken_runs_fail(case):
    with pytest.raises(OffsetError):
        read_offsets(CASES / case, 3)


def test_wrong_count_fails():
    with pytest.raises(OffsetError):
        read_offsets(CASES / "known", 3)
    with pytest.raises(OffsetError):
        read_offsets(CASES / "known", 5)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(OffsetError):
        read_offsets(tmp_path / "none", 3)
    assert main([str(tmp_path / "none"), "3", str(tmp_path / "offset.md")]) == 1
    assert not (tmp_path / "offset.md").exists()


def test_one_sample_has_no_sigma():
    with pytest.raises(OffsetError):
        summary({1: 0.5})
