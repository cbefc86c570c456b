import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amita import ngspice
from amita.model import (ModelError, amplifier, fit_admittance, fit_amplifier, fit_blocks, fit_input,
                         fit_noise, model_card, paths)
from amita.response import ResponseError, read_response

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
FREQ = 100 * 10 ** (np.arange(141) / 20)
RAD = 1 / (2 * math.pi)

# an amplifier with both doublets visibly off, as at a slow corner
STAGES = {"a1": 9.0, "a2": 8.5, "a3": 15.0, "p11": 47e6, "p22": 3.3e6, "p33": 180e3, "pfd": 600e6, "zrhp": 8e9}


# consolidated form

def test_three_path_example_is_one_pole():
    # the multipath paper's gains 10, 200 and 8000 as stage gains 10, 20 and 40, poles in rad/s
    stages = {"a1": 10, "a2": 20, "a3": 40, "p11": 821000 * RAD, "p22": 41000 * RAD, "p33": 1000 * RAD,
              "pfd": 1e30, "zrhp": 1e30}
    expected = -8210 / (1 + 2j * math.pi * FREQ / 1000)
    assert np.max(np.abs(amplifier(FREQ, stages) / expected - 1)) < 1e-6


def test_paths_add_up_to_the_amplifier():
    direct, feed, slow = paths(FREQ, STAGES)
    assert np.allclose(direct + feed + slow, amplifier(FREQ, STAGES), rtol=1e-12)


def test_fit_recovers_stages():
    stages, error = fit_amplifier(FREQ, amplifier(FREQ, STAGES))
    assert error < 0.01
    for name, value in STAGES.items():
        assert stages[name] == pytest.approx(value, rel=0.01), name


def test_fit_follows_a_pole_on_either_side():
    # P22 above and then below its zero, P33 (1 + A3) = 2.88 MHz
    for p22 in (3.3e6, 2.5e6):
        stages, _ = fit_amplifier(FREQ, amplifier(FREQ, dict(STAGES, p22=p22)))
        assert stages["p22"] == pytest.approx(p22, rel=0.01)
        assert stages["p33"] == pytest.approx(180e3, rel=0.01)


def test_non_inverting_response_fails():
    with pytest.raises(ModelError, match="not inverting"):
        fit_amplifier(FREQ, -amplifier(FREQ, STAGES))


# input, feedback network and noise

def test_input_capacitance_and_its_share_to_out():
    h = amplifier(FREQ, STAGES)
    admittance = 2j * math.pi * FREQ * (0.3e-12 + 0.05e-12 * (1 - h))
    cin, cm = fit_input(FREQ, admittance, h)
    assert cin == pytest.approx(0.3e-12, rel=1e-3)
    assert cm == pytest.approx(0.05e-12, rel=1e-3)


def test_admittance_of_r_and_c():
    conductance, capacitance = fit_admittance(FREQ, 1 / 10e3 + 2j * math.pi * FREQ * 0.19e-12)
    assert 1 / conductance == pytest.approx(10e3, rel=1e-6)
    assert capacitance == pytest.approx(0.19e-12, rel=1e-6)


@pytest.mark.parametrize("values", [(1e-17, 4e-17, 3e-16, 1e-12), (3e-16, 4e-17, 1e-17, 0.0)])
def test_noise_of_each_path(values):
    direct, feed, slow = paths(FREQ, STAGES)
    power = (np.abs(direct) ** 2 * values[0] + np.abs(feed) ** 2 * values[1]
             + np.abs(slow) ** 2 * (values[2] + values[3] / FREQ))
    noise, error = fit_noise(FREQ, np.sqrt(power), STAGES)
    assert error < 0.01
    for name, value in zip(("s1", "s2", "s3", "k3"), values):
        assert noise[name] == pytest.approx(value, rel=1e-3, abs=1e-22), name


# what ngspice writes

def test_missing_output_fails(tmp_path):
    with pytest.raises(ResponseError, match="cannot read"):
        fit_blocks(str(tmp_path), "vq = 0.4\nvref = 0.4\ncload_ref = 1e-12\n")


def test_garbled_output_fails(tmp_path):
    shutil.copy(CASES / "garbled_text.txt", tmp_path / "amplifier.txt")
    with pytest.raises(ResponseError, match="expected frequency, real and imaginary"):
        fit_blocks(str(tmp_path), "vq = 0.4\nvref = 0.4\ncload_ref = 1e-12\n")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="vref"):
        fit_blocks(str(tmp_path), "vq = 0.4\ncload_ref = 1e-12\n")


def test_failed_run_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* a deck that cannot run\nR1 a 0 nokit_resistor\n.end\n", str(tmp_path), "broken")


# the Verilog-A model against its equations

def test_verilog_a_model_matches_its_equations(tmp_path):
    subprocess.run(["openvaf", str(ROOT / "model" / "amita.va"), "-o", str(tmp_path / "amita.osdi")],
                   check=True, capture_output=True)
    params = dict(STAGES, vq=0.4, cin=0.0, cm=0.0, rf=1e12, cf=0.0, cfin=0.0, vref=0.4, rref=1e3, cref=0.0)
    deck = f"""* model against its equations
.control
pre_osdi {tmp_path / 'amita.osdi'}
.endc
{model_card(params)}
NDUT in out ref 0 amita_fit
VIN in 0 dc 0.4 ac 1
.control
ac dec 20 100 1e9
wrdata gain.txt v(out)
.endc
.end
"""
    ngspice.run(deck, str(tmp_path), "model")
    freq, h = read_response(tmp_path / "gain.txt")
    assert np.max(np.abs(h / amplifier(freq, STAGES) - 1)) < 1e-4
