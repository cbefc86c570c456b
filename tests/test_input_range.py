import os

import pytest

from amita.input_range import RangeError, input_range, main, read_settling, table

CASES = os.path.join(os.path.dirname(__file__), "cases", "input_range")


def case(name):
    return os.path.join(CASES, name)


def test_known_sweep():
    settling = read_settling(case("sweep.csv"))
    assert settling["slow"] == {0.0: 20.6, 5.0: 22.1, 10.0: 29.5, 15.0: 31.2, 20.0: 50.3}
    ranges = input_range(settling)
    # rows come in any order; the range ends below the first current that misses
    assert ranges["slow"] == (10.0, 15.0)
    assert ranges["tt"] == (20.0, None)


def test_a_later_pass_does_not_extend_the_range():
    ranges = input_range({"slow": {0.0: 20.0, 5.0: 35.0, 10.0: 25.0}})
    assert ranges["slow"] == (0.0, 5.0)


def test_miss_at_dark_has_no_range():
    ranges = input_range(read_settling(case("dark_miss.csv")))
    assert ranges["fast"] == (None, 0.0)


def test_sweep_without_dark_fails():
    with pytest.raises(RangeError, match="does not start at dark"):
        input_range(read_settling(case("no_dark.csv")))


@pytest.mark.parametrize("name, message", [
    ("garbled_value.csv", "not a number"),
    ("garbled_where.csv", "no corner and idc"),
    ("nan.csv", "settling is nan"),
    ("no_rows.csv", "no settling rows"),
    ("missing.csv", "cannot read"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(RangeError, match=message):
        read_settling(case(name))


def test_table_and_main(tmp_path, capsys):
    out = tmp_path / "range.md"
    assert main([case("sweep.csv"), "tt,slow", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[2] == "| tt | 20 | none swept | 13.4, 14.0, 14.9 |"
    assert lines[3] == "| slow | 10 | 15 | 20.6, 22.1, 29.5, 31.2, 50.3 |"
    assert main([case("sweep.csv"), "tt,fast", str(out)]) == 1
    assert "fast: not in the sweep" in capsys.readouterr().err


def test_table_names_a_corner_without_range():
    settling = {"fast": {0.0: 31.0, 5.0: 20.0}}
    assert "| fast | none | 0 |" in table(settling, input_range(settling), ["fast"])
