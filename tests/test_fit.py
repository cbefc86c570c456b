import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amita.fit import Doublet, Fit, doublets, fit_response, main, worst
from amita.response import ResponseError, read_response

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def fit_case(name, poles, zeros):
    return fit_response(*read_response(CASES / name), poles, zeros)


# three-path example of the multipath paper

@pytest.mark.parametrize("poles, zeros", [(1, 0), (3, 2)])
def test_three_path_reduces_to_one_pole(poles, zeros):
    fit = fit_case("three_path.txt", poles, zeros)
    dominant, pairs, other_poles, other_zeros = doublets(fit)

    assert fit.gain == pytest.approx(8210, rel=1e-3)
    assert 2 * math.pi * dominant == pytest.approx(1000, rel=1e-3)
    assert len(other_poles) == 0 and len(other_zeros) == 0
    for doublet in pairs:
        assert abs(doublet.residue) < 1e-6
    assert fit.error_pct < 0.01


# side of a mis-set pole

@pytest.mark.parametrize("name, pole_hz, side", [("side_above.txt", 6.5e6, "above"), ("side_below.txt", 3.5e6, "below")])
def test_side_of_mis_set_pole(name, pole_hz, side):
    fit = fit_case(name, 3, 1)
    dominant, pairs, other_poles, _ = doublets(fit)

    assert fit.gain == pytest.approx(-2000, rel=1e-3)
    assert dominant == pytest.approx(2e5, rel=1e-3)
    assert len(pairs) == 1
    assert pairs[0].pole_hz == pytest.approx(pole_hz, rel=1e-3)
    assert pairs[0].zero_hz == pytest.approx(5e6, rel=1e-3)
    assert pairs[0].side == side
    assert other_poles == pytest.approx([6e8], rel=1e-3)


def test_residue_sign_follows_side():
    above = doublets(fit_case("side_above.txt", 3, 1))[1][0]
    below = doublets(fit_case("side_below.txt", 3, 1))[1][0]

    # share of a pole between the dominant pole p0 and a far pole: (1 - p/z) / (1 - p/p0) / (1 - p/pf)
    for doublet in (above, below):
        p, z = doublet.pole_hz, doublet.zero_hz
        expected = (1 - p / z) / (1 - p / 2e5) / (1 - p / 6e8)
        assert doublet.residue == pytest.approx(expected, rel=1e-3)
    assert above.residue > 0 > below.residue


def test_dominant_pole_carries_the_step():
    fit = fit_case("low_doublet.txt", 3, 1)
    dominant, pairs, _, _ = doublets(fit)

    assert dominant == pytest.approx(2.5e5, rel=1e-3)
    assert pairs[0].pole_hz == pytest.approx(9e4, rel=1e-3)
    assert pairs[0].side == "below"


# worst residue

@pytest.mark.parametrize("name, pole_hz", [("worst_low.txt", 6.5e6), ("worst_high.txt", 25e6)])
def test_worst_residue_in_either_order(name, pole_hz):
    _, pairs, _, _ = doublets(fit_case(name, 4, 2))

    assert len(pairs) == 2
    assert pairs[worst(pairs)].pole_hz == pytest.approx(pole_hz, rel=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_largest_magnitude(reverse):
    small = Doublet(5e6, 5.2e6, "below", 0.002)
    large = Doublet(50e6, 25e6, "above", -0.004)
    pairs = [large, small] if reverse else [small, large]

    assert pairs[worst(pairs)] is large


def test_worst_of_none():
    assert worst([]) is None


# broken input

@pytest.mark.parametrize("name, message", [
    ("garbled_truncated.txt", ":102: expected frequency, real and imaginary"),
    ("garbled_text.txt", ":102: expected frequency, real and imaginary"),
    ("garbled_number.txt", ":102: not a number"),
    ("garbled_nan.txt", ":102: NaN"),
    ("short.txt", "3 points"),
    ("empty.txt", "0 points"),
    ("missing.txt", "cannot read"),
])
def test_broken_input_fails(name, message, capsys):
    with pytest.raises(ResponseError, match=message):
        read_response(CASES / name)

    assert main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "amita.fit", str(CASES / "side_above.txt"), "--poles", "3", "--zeros", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())

    assert result.returncode == 0
    assert float(values["gain_db"]) == pytest.approx(20 * math.log10(2000), abs=1e-3)
    assert float(values["pole_hz"]) == pytest.approx(2e5, rel=1e-3)
    assert float(values["doublet1_p_hz"]) == pytest.approx(6.5e6, rel=1e-3)
    assert float(values["doublet1_z_hz"]) == pytest.approx(5e6, rel=1e-3)
    assert values["doublet1_side"] == "above"
    assert values["worst"] == "doublet1"


def test_command_line_missing_file():
    result = subprocess.run([sys.executable, "-m", "amita.fit", str(CASES / "missing.txt")],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert result.stdout == ""


# dominant pole among the fitted band's poles

def test_dominant_pole_ignores_poles_above_the_band():
    # Two nearly equal poles far above the band, as a fit of the fast corner left them,
    # share the step with huge and opposite residues.
    poles = np.array([2.7225325e5, 5.7276633e6, 7.2209185e7, 2.6534753722e9, 2.6534775867e9])
    zeros = np.array([5.9936997e6, 9.9892555e7, 1.4618327e9, 9.7415063e9])

    assert doublets(Fit(-3623.88, poles, zeros, 0.28, 3e8))[0] == pytest.approx(2.7225325e5)
    assert doublets(Fit(-3623.88, poles, zeros, 0.28))[0] > 3e8
