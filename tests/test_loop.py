import math

import numpy as np
import pytest

from tsuru import loop
from tsuru.waves import MeasureError


def analytic(gain, poles):
    f = np.logspace(1, 10, 400001)
    t = gain * np.ones_like(f, dtype=complex)
    for pole in poles:
        t = t / (1 + 1j * f / pole)
    phase = np.unwrap(np.angle(t))
    k = np.argmin(abs(abs(t) - 1))
    j = np.argmin(abs(phase + math.pi))
    return 180 + math.degrees(phase[k]), -20 * math.log10(abs(t[j]))


def pole(c):
    return 1 / (2 * math.pi * 1e3 * c)


def test_two_pole_margin(ngspice):
    folder = ngspice("loop_ideal.cir", replace={"CASE": "two"}, c3=0)
    pm, gm, crossover = loop.case_margins(folder, "two")
    expected, _ = analytic(1000, [pole(159.155e-9), pole(159.155e-12)])
    assert pm == pytest.approx(expected, abs=0.5)
    assert pm == pytest.approx(51.9, abs=0.5)
    assert crossover == pytest.approx(786e3, rel=0.02)


def test_three_pole_gain_margin(ngspice):
    folder = ngspice("loop_ideal.cir", replace={"CASE": "three"}, c3=53.05e-12)
    pm, gm, _ = loop.case_margins(folder, "three")
    expected_pm, expected_gm = analytic(1000, [pole(159.155e-9), pole(159.155e-12), pole(53.05e-12)])
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert gm == pytest.approx(expected_gm, abs=0.3)
    assert 5 < gm < 20


def test_positive_feedback_is_not_a_margin(ngspice, tmp_path):
    folder = ngspice("loop_ideal.cir", folder=tmp_path, replace={"CASE": "flip", "in fbin {gain}": "in fbin {-gain}"})
    with pytest.raises(MeasureError, match="lowest frequency"):
        loop.case_margins(folder, "flip")
    assert loop.main([str(folder)]) == 1


def test_negative_margins_of_an_unstable_loop():
    frequency = np.logspace(1, 9, 8001)
    gain = 1000 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e5) ** 2
    pm, gm, _ = loop.margins(frequency, gain)
    expected_pm, expected_gm = analytic(1000, [1e3, 1e5, 1e5])
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert gm == pytest.approx(expected_gm, abs=0.3)
    assert pm < 0 and gm < 0


def test_phase_window_at_the_lowest_frequency():
    frequency = np.logspace(1, 9, 801)
    gain = 1000 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e7)
    pm, _, _ = loop.margins(frequency, gain)
    assert 0 < pm < 180
    for turn in (100, -100, 180):
        with pytest.raises(MeasureError):
            loop.margins(frequency, gain * np.exp(1j * math.radians(turn)))
    pm_lead, _, _ = loop.margins(frequency, gain * np.exp(1j * math.radians(80)))
    assert pm_lead == pytest.approx(pm + 80, abs=0.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_case_taken_in_either_order(ngspice, tmp_path, capsys, order):
    ngspice("loop_ideal.cir", folder=tmp_path, replace={"CASE": order[0]}, c3=0)
    ngspice("loop_ideal.cir", folder=tmp_path, replace={"CASE": order[1]}, c3=53.05e-12)
    assert loop.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    _, gm3 = analytic(1000, [pole(159.155e-9), pole(159.155e-12), pole(53.05e-12)])
    three_pm = loop.case_margins(tmp_path, order[1])[0]
    assert float(printed["pm_deg"]) == pytest.approx(three_pm, abs=0.01)
    assert float(printed["gm_db"]) == pytest.approx(gm3, abs=0.3)


def test_missing_current_run_fails(ngspice, tmp_path):
    ngspice("loop_ideal.cir", folder=tmp_path, replace={"CASE": "x"})
    (tmp_path / "loop_x_i.txt").unlink()
    with pytest.raises(MeasureError):
        loop.case_margins(tmp_path, "x")
    assert loop.main([str(tmp_path)]) == 1


def test_garbled_run_fails(ngspice, tmp_path):
    ngspice("loop_ideal.cir", folder=tmp_path, replace={"CASE": "x"})
    path = tmp_path / "loop_x_v.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10][:20] + " nan?"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        loop.case_margins(tmp_path, "x")


def test_empty_folder_fails(tmp_path):
    assert loop.main([str(tmp_path)]) == 1
