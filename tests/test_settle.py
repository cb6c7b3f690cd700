import numpy as np
import pytest

from tests.helpers import phase_wave, write_table
from tsuru import settle
from tsuru.waves import MeasureError


def exponential_step(time, start, step, tau, base=1.35):
    return base + step * np.where(time < start, 0, 1 - np.exp(-(time - start) / tau))


def test_single_pole_settling_time():
    time = np.linspace(0, 5e-6, 50001)
    wave = exponential_step(time, 1e-6, -1.2, 50e-9)
    seconds, step = settle.settling_time(time, wave, 1e-6, 4.9e-6)
    assert step == pytest.approx(-1.2, abs=1e-6)
    assert seconds == pytest.approx(50e-9 * np.log(1000), rel=0.01)


def test_reset_phase_dip_is_the_step():
    time = np.linspace(0, 5e-6, 50001)
    # held 1.34 V, dips to 0.15 V at the phase start, recovers to 1.35 V
    wave = np.where(time < 1e-6, 1.34, 0.15 + 1.2 * (1 - np.exp(-(time - 1e-6) / 50e-9)))
    seconds, step = settle.settling_time(time, wave, 1e-6, 4.9e-6)
    assert step == pytest.approx(1.2, abs=1e-3)
    assert seconds == pytest.approx(50e-9 * np.log(1000), rel=0.01)


def test_slower_pole_doubles_time():
    time = np.linspace(0, 5e-6, 50001)
    fast = settle.settling_time(time, exponential_step(time, 1e-6, 1.2, 50e-9), 1e-6, 4.9e-6)[0]
    slow = settle.settling_time(time, exponential_step(time, 1e-6, 1.2, 100e-9), 1e-6, 4.9e-6)[0]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_slew_rate_of_a_ramp():
    time = np.linspace(0, 5e-6, 5001)
    gate = 2.6 - np.clip((time - 1e-6) * 4e6, 0, 1.2)
    assert settle.slew_rate(time, gate, 0.5e-6, 4e-6) == pytest.approx(4e6, rel=0.01)
    with pytest.raises(MeasureError):
        settle.slew_rate(time, np.full_like(time, 2.6), 0.5e-6, 4e-6)


def test_unsettled_and_small_steps_fail():
    time = np.linspace(0, 5e-6, 50001)
    with pytest.raises(MeasureError):
        settle.settling_time(time, 1.35 - 0.3 * time / 5e-6 * 1e0, 1e-6, 5e-6)
    with pytest.raises(MeasureError):
        settle.settling_time(time, exponential_step(time, 1e-6, 0.01, 50e-9), 1e-6, 4.9e-6)


def test_main_takes_the_phase_and_its_opening(tmp_path, capsys):
    time = np.arange(0, 12e-6, 1e-9)
    shs = phase_wave(time, [(1e-6, 5e-6), (6e-6, 10e-6)])
    shr = phase_wave(time, [(1.5e-6, 5.5e-6), (7e-6, 11e-6)])
    held_signal = exponential_step(time, 6e-6, -1.2, 40e-9)
    # the reset channel opens 1.2 V over the sense node and then tracks it from below
    held_reset = np.where(time < 7e-6, 1.2, -1.2 * np.exp(-(time - 7e-6) / 80e-9))
    gate = 2.6 - 0.5e6 * np.clip(time - 6e-6, 0, 2e-6)
    drift = 0.15 - 1e3 * time * 1e-3
    write_table(tmp_path / "settle.txt", time, shs, shr, held_signal + drift, held_reset + drift,
                gate, np.full_like(time, 3.0), drift)
    assert settle.main([str(tmp_path), "--row", "1"]) == 0
    printed = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    assert float(printed["signal_us"]) == pytest.approx(0.040 * np.log(1000), rel=0.02)
    assert float(printed["reset_us"]) == pytest.approx(0.080 * np.log(1000), rel=0.02)
    assert float(printed["gate_slope_v_per_us"]) == pytest.approx(0.5, rel=0.02)
    assert float(printed["stage2_headroom_mv"]) == pytest.approx(1000 * (3.0 - 2.1 - 0.2), abs=1)
    assert float(printed["reset_overshoot_mv"]) == pytest.approx(0.0, abs=0.01)
    assert settle.main([str(tmp_path), "--row", "2"]) == 1
    assert settle.main([str(tmp_path), "--row", "1", "--min-step", "1.3"]) == 1


def reset_phase(time, peak, feedthrough=0.036):
    """Sense node at 1.40 V until RST falls at 0.6 us; the held level rises
    from 0.15 V with a bump of `peak` over the sense node at 0.3 us."""
    sense = np.where(time < 0.6e-6, 1.40, 1.40 - feedthrough)
    rise = 0.15 + 1.25 * (1 - np.exp(-time / 30e-9))
    held = np.minimum(rise, 1.40) + peak * np.exp(-((time - 0.3e-6) / 0.05e-6) ** 2)
    held = np.where(time < 0.6e-6, held, 1.40 - feedthrough)
    return held, sense


def test_reset_overshoot_of_a_known_bump():
    time = np.linspace(0, 1e-6, 10001)
    held, sense = reset_phase(time, 0.05)
    assert settle.reset_overshoot(time, held, sense) == pytest.approx(0.05, abs=1e-4)
    held, sense = reset_phase(time, 0.10)
    assert settle.reset_overshoot(time, held, sense) == pytest.approx(0.10, abs=1e-4)


def test_reset_overshoot_ignores_the_release_feedthrough():
    time = np.linspace(0, 1e-6, 10001)
    # the held level lags the sense node's drop at RST falling
    held, sense = reset_phase(time, 0.0)
    held = np.where(time < 0.6e-6, held, 1.40 - 0.036 * np.clip((time - 0.6e-6) / 0.1e-6, 0, 1))
    assert settle.reset_overshoot(time, held, sense) == pytest.approx(0.0, abs=1e-4)


def test_least_step_is_enforced():
    time = np.linspace(0, 5e-6, 50001)
    wave = exponential_step(time, 1e-6, -1.2, 50e-9)
    assert settle.settling_time(time, wave, 1e-6, 4.9e-6, least_step=1.15)[1] == pytest.approx(-1.2)
    with pytest.raises(MeasureError):
        settle.settling_time(time, wave, 1e-6, 4.9e-6, least_step=1.25)


def test_reset_overshoot_skips_the_previous_held_level():
    time = np.linspace(0, 1e-6, 10001)
    held, sense = reset_phase(time, 0.05)
    # the phase opens with the previous reset level held over a dark signal level
    held = np.where(time < 20e-9, 1.35, held)
    sense = np.where(time < 10e-9, 0.15, sense)
    assert settle.reset_overshoot(time, held, sense) == pytest.approx(0.05, abs=1e-4)
    with pytest.raises(MeasureError):
        settle.reset_overshoot(time, sense + 0.01, sense)


def test_step_counts_from_just_before_the_phase():
    time = np.linspace(0, 5e-6, 50001)
    wave = exponential_step(time, 1e-6, -1.25, 50e-9)
    # the sense node jumps 70 mV at the selection edge, 5 ns before the phase is seen to start
    wave = wave - np.where((time >= 0.995e-6) & (time < 1.03e-6), 0.07, 0.0)
    seconds, step = settle.settling_time(time, wave, 1.0e-6, 4.9e-6, least_step=1.2)
    assert step == pytest.approx(-1.25, abs=1e-3)
    with pytest.raises(MeasureError):
        settle.settling_time(time, wave, 1.0e-6, 4.9e-6, least_step=1.2, lead=0)
