import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from amita.ngspice import SimulationError
from amita.response import ResponseError
from amita.sizing import KNOBS, Openloop, Response, Search, SizingError, main, scaled_schematic

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
ROOT = CASES.parent.parent.parent

# the responses are built as the case generator builds its own
sys.path.insert(0, str(CASES.parent))
from make_cases import rational  # noqa: E402
INNER, OUTER = KNOBS


# stand-in amplifier

class StandIn:
    """The openloop bench's poles and zeros at tt, with P22 and P11 moved by the two factors.

    P22 = 4 MHz m2l / sqrt(m1l) on a 4.5 MHz zero, and P11 = 70 MHz sqrt(m2l) / m1l on a 60 MHz
    zero, so both sit on their zeros at m2l = 1.2967 and m1l = 1.3285 and nowhere else.
    """

    def __init__(self, p22=None, p11=None):
        self.p22 = p22 or (lambda m2l, m1l: 4e6 * m2l / math.sqrt(m1l))
        self.p11 = p11 or (lambda m2l, m1l: 70e6 * math.sqrt(m2l) / m1l)
        self.freq = 0.1 * 10 ** (np.arange(201) / 20)

    def __call__(self, factors):
        m2l, m1l = factors["m2l"], factors["m1l"]
        poles = [84e3, 240e3, self.p22(m2l, m1l), self.p11(m2l, m1l), 1.2e9]
        zeros = [91e3, 4.5e6, 60e6, 1.1e9, -11e9]
        return Response(self.freq, rational(self.freq, -2300, poles, zeros), {"m3l_ua": 15.0, "m2l_ua": 106 * m2l, "m1l_ua": 617 * m1l})


def search(stand_in=None, **options):
    return Search(stand_in or StandIn(), report=lambda step: None, **options)


# known answer

def test_nested_search_finds_both_factors():
    finder = search(threshold=0.01, steps=10)
    final = finder.run()

    assert final.factors["m2l"] == pytest.approx(1.2967, rel=0.03)
    assert final.factors["m1l"] == pytest.approx(1.3285, rel=0.03)
    assert final.doublets["p22"].pole_hz == pytest.approx(4.5e6, rel=0.011)
    assert final.doublets["p11"].pole_hz == pytest.approx(60e6, rel=0.011)
    assert final.doublets["p22"].zero_hz == pytest.approx(4.5e6, rel=1e-3)
    assert final.doublets["p11"].zero_hz == pytest.approx(60e6, rel=1e-3)


def test_drawn_step_reports_side_and_residue():
    finder = search()
    finder.run()
    drawn = finder.history[0]

    # P22 at 4 MHz under its 4.5 MHz zero, P11 at 70 MHz over its 60 MHz one
    assert drawn.doublets["p22"].pole_hz == pytest.approx(4e6, rel=1e-3)
    assert drawn.doublets["p22"].side == "below" and drawn.doublets["p22"].residue < 0
    assert drawn.doublets["p11"].pole_hz == pytest.approx(70e6, rel=1e-3)
    assert drawn.doublets["p11"].side == "above" and drawn.doublets["p11"].residue > 0
    assert drawn.currents["m1l_ua"] == pytest.approx(617)


def test_default_threshold_is_five_percent():
    final = search().run()
    for key in ("p22", "p11"):
        pair = final.doublets[key]
        assert abs(math.log(pair.pole_hz / pair.zero_hz)) <= math.log(1.05)


# nesting

def test_inner_knob_converges_at_every_outer_trial():
    finder = search()
    finder.run()
    history = finder.history
    tolerance = math.log(1.05)

    # the inner knob moves first
    assert history[1].factors["m1l"] == history[0].factors["m1l"]
    assert history[1].factors["m2l"] != history[0].factors["m2l"]

    # the last step of every outer trial has P22 on its zero
    trials = 0
    for step, following in zip(history, history[1:] + [None]):
        if following is None or following.factors["m1l"] != step.factors["m1l"]:
            assert abs(math.log(step.ratio(INNER))) <= tolerance
            trials += 1
    assert trials >= 2


# failures

def test_knob_without_authority_fails():
    stuck = StandIn(p22=lambda m2l, m1l: 4e6)
    with pytest.raises(SizingError, match=r"stage 2 \(XM2L\): P22 barely moves against its zero"):
        search(stuck).run()


def test_zero_beyond_the_bound_fails():
    far = StandIn(p22=lambda m2l, m1l: 1e6 * m2l)
    with pytest.raises(SizingError, match=r"stage 2 \(XM2L\): P22 stays below its zero up to the factor bound 3.000"):
        search(far).run()


def test_too_few_steps_fail():
    with pytest.raises(SizingError, match=r"stage 2 \(XM2L\): P22 pole still 11.1% above its zero after 2 steps"):
        search(steps=2).run()


# ngspice runs

def test_scaled_schematic_keeps_fingers():
    text = (ROOT / "spice" / "amita_amp.spice").read_text()
    scaled = scaled_schematic(text, {"XM2L": 1.2, "XM1L": 0.5})
    lines = {line.split()[0]: line for line in scaled.splitlines() if line.startswith("X")}

    assert "w=10.5u l=0.5u ng=5" in lines["XM2L"]
    assert "w=80u l=1.6u ng=40" in lines["XM1L"]
    assert "w=8.75u l=0.5u ng=5" in lines["XMFD"]
    with pytest.raises(SizingError, match="no XM9"):
        scaled_schematic(text, {"XM9": 2.0})


@pytest.fixture
def openloop(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(CASES / "bin") + os.pathsep + os.environ["PATH"])
    return Openloop(tmp_path, CASES / "header.spice", CASES / "cells.spice")


@pytest.mark.parametrize("mode, error, message", [
    ("fail", SimulationError, "exited with status 1"),
    ("error", SimulationError, "unknown subckt"),
    ("silent", ResponseError, "cannot read the response"),
    ("short", ResponseError, "2 points"),
    ("garbled", ResponseError, "NaN or infinity"),
])
def test_failed_run_raises(openloop, monkeypatch, mode, error, message):
    monkeypatch.setenv("AMITA_NGSPICE_STUB", mode)
    with pytest.raises(error, match=message):
        openloop({"m2l": 1.1, "m1l": 0.9})

    deck = (openloop.folder / "step01" / "openloop.sp").read_text()
    assert "let m1l_ua = @n.xamp.xm1l.nsg13_lv_pmos[ids] * 1e6" in deck
    assert deck.index("\nop\n") < deck.index("\nac dec")
    assert "w=9.625u" in (openloop.folder / "step01" / "amita_amp.spice").read_text()


def test_stale_response_is_not_read(openloop, monkeypatch):
    monkeypatch.setenv("AMITA_NGSPICE_STUB", "silent")
    (openloop.folder / "step01").mkdir(parents=True)
    (openloop.folder / "step01" / "openloop.txt").write_text("")
    with pytest.raises(ResponseError, match="cannot read"):
        openloop({"m2l": 1.0, "m1l": 1.0})


def test_command_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
