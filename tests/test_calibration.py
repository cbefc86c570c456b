import os

import pytest

from amita.calibration import (CalibrationError, code_of, duration, initial_conditions, neighbours, read_raw,
                               rtl_parameters, tail_excess, trial_middles)

CASES = os.path.join(os.path.dirname(__file__), "cases", "calibration")


def raw(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_rtl_parameters_and_duration():
    text = ("module amita_cal #(\n  parameter int HALF = 24,\n  parameter int unsigned SETTLE = 1,\n"
            "  parameter int WARM = 3,\n  parameter N = 8960\n)")
    params = rtl_parameters(text, ["HALF", "SETTLE", "WARM", "N"])
    assert params == {"HALF": 24, "SETTLE": 1, "WARM": 3, "N": 8960}
    # three warm-up periods, three bits of one settling and two counted periods, one to spare,
    # 960 ns a period
    assert duration(params, 2) == pytest.approx(13 * 960e-9)
    # each trial's middle, 1.5 periods into its three, after the warm-up
    assert trial_middles(params, 2, 100e-9) == pytest.approx([100e-9 + (3 + 1.5 + 3 * k) * 960e-9 for k in range(3)])
    with pytest.raises(CalibrationError, match="declares no HALF"):
        rtl_parameters("parameter int SETTLE = 1", ["HALF", "SETTLE"])


def test_read_raw_keeps_node_voltages():
    nodes = read_raw(raw("operating.txt"))
    assert nodes == {"in": 0.41, "xdut.rst": 1e-9, "xdut.xamp.n3": 0.525}


@pytest.mark.parametrize("name, message", [
    ("short_values.txt", "unreadable variable line"),
    ("garbled_value.txt", "not a number"),
    ("no_values.txt", "no variables or values"),
])
def test_read_raw_bad_input_fails(name, message):
    with pytest.raises(CalibrationError, match=message):
        read_raw(raw(name))


def test_initial_conditions_raise_the_reset():
    lines = initial_conditions({"in": 0.41, "xdut.rst": 1e-9}, "xdut.rst", 1.08).splitlines()
    assert lines == [".ic v(in)=0.41", ".ic v(xdut.rst)=1.08"]
    with pytest.raises(CalibrationError, match="no node xdut.rst"):
        initial_conditions({"in": 0.41}, "xdut.rst", 1.2)


def test_code_of_reads_the_lines_msb_first():
    assert code_of([1.2, 0.0, 1.19], 1.2) == 5
    assert code_of([0.01, 1.2, 1.2], 1.2) == 3
    with pytest.raises(CalibrationError, match="between the rails"):
        code_of([0.6, 0.0, 0.0], 1.2)


def test_neighbours_stay_in_range():
    assert neighbours(0) == [1]
    assert neighbours(7) == [6]
    assert neighbours(4) == [3, 5]


def test_tail_excess_takes_the_worse_edge_and_the_better_neighbour():
    tails = {3: (0.010, -0.030), 4: (0.020, 0.005), 5: (-0.012, 0.011)}
    # code 4's worse tail is 0.020, its neighbours' worse tails 0.030 and 0.012
    assert tail_excess(tails, 4) == pytest.approx(0.008)
    swapped = {3: (-0.012, 0.011), 4: (0.005, 0.020), 5: (0.010, -0.030)}
    assert tail_excess(swapped, 4) == pytest.approx(0.008)
    assert tail_excess({6: (0.05, 0.02), 7: (0.01, 0.002)}, 7) == pytest.approx(-0.04)
    with pytest.raises(CalibrationError, match="no tails for code 5"):
        tail_excess({3: (0.0, 0.0), 4: (0.0, 0.0)}, 4)
