import math

import pytest

from amita import calnoise


def test_period_noise_at_the_plan_figures():
    # 0.30 mV of output noise at 125 C: kT/C of 0.1 pF is 0.234 mV, so about 0.632 mV a period
    sigma = calnoise.period_noise(0.30e-3, 125)
    assert sigma == pytest.approx(math.sqrt(2 * 0.30e-3 ** 2 + 4 * 1.380649e-23 * 398.15 / 0.1e-12))
    assert sigma == pytest.approx(0.632e-3, rel=2e-3)
    assert calnoise.period_noise(0.30e-3, -40) < sigma


def test_periods_grow_as_the_square():
    assert calnoise.periods(0.63e-3) == 8931
    assert calnoise.periods(2 * 0.63e-3) == 35721
    with pytest.raises(ValueError):
        calnoise.period_noise(-1e-3, 27)


def test_main_reads_the_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("y1_uv = 300\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert calnoise.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "period_uv = 632.4"
    (tmp_path / "run.log").write_text("y1_uv = garbled\n")
    assert calnoise.main() == 1
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert calnoise.main() == 1
