import math

import numpy as np
import pytest

from tests.helpers import write_table
from tsuru import noise
from tsuru.waves import MeasureError


def test_white_noise_through_cds_weight():
    frequency = np.logspace(0, 9, 20001)
    density = np.full_like(frequency, 10e-9)
    power = noise.integrate(frequency, density, noise.CDS_DELAY)
    # the weight averages 2 over a wide band
    assert power == pytest.approx(2 * (10e-9) ** 2 * 1e9, rel=0.01)


def test_weighted_band_below_the_first_null():
    # over 0 to 1/(2T) the weight integrates to 1/T - (2/(2 pi T)) sin(pi)... = 1/T
    delay = noise.CDS_DELAY
    frequency = np.array([0.0, 0.5 / delay])
    power = noise.integrate(frequency, np.ones(2), delay)
    assert power == pytest.approx(1 / delay, rel=1e-9)


def test_cds_weight_nulls_and_peaks():
    delay = noise.CDS_DELAY
    assert noise.cds_weight(np.array([1 / delay]))[0] == pytest.approx(0, abs=1e-12)
    assert noise.cds_weight(np.array([0.5 / delay]))[0] == pytest.approx(4)


def test_ktc_at_105_c():
    assert math.sqrt(noise.ktc(1e-12, 105)) == pytest.approx(72.2e-6, rel=0.01)


def write_runs(folder, track, switch, buffer, resistor):
    frequency = np.logspace(0, 8, 4001)
    full = np.ones_like(frequency)
    write_table(folder / "noise_track.txt", frequency, track * full, switch * full)
    write_table(folder / "noise_buffer.txt", frequency, buffer * full, resistor * full)


def printed_figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(l.split(" = ") for l in lines if " = " in l), lines


def test_main_adds_parts(tmp_path, capsys, monkeypatch):
    write_runs(tmp_path, 0.0, 0.0, 10e-9, 4e-9)
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert noise.main([str(tmp_path)]) == 0
    printed, lines = printed_figures(capsys)
    expected = math.sqrt(2 * (10e-9) ** 2 * 1e8 + 2 * noise.ktc(1e-12, 105))
    assert float(printed["vin_est_uv"]) == pytest.approx(expected * 1e6, rel=0.01)
    resistor = [l for l in lines if "nulling resistor" in l][0]
    assert f"{4e-9 * math.sqrt(1e8) * 1e6:.1f} uV" in resistor
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert noise.main([str(tmp_path)]) == 1


def test_tracking_part_is_cds_weighted(tmp_path, capsys, monkeypatch):
    # white noise over a band far above 1/T: the weight averages 2
    write_runs(tmp_path, 20e-9, 5e-9, 0.0, 1e-9)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([str(tmp_path)]) == 0
    printed, lines = printed_figures(capsys)
    track = 2 * (20e-9) ** 2 * 1e8
    expected = math.sqrt(track + 2 * noise.ktc(1e-12, 27))
    assert float(printed["vin_est_uv"]) == pytest.approx(expected * 1e6, rel=0.01)
    switch = [l for l in lines if "switch channel" in l][0]
    value = float(switch.split(": ")[1].split()[0])
    assert value == pytest.approx(math.sqrt(2 * (5e-9) ** 2 * 1e8) * 1e6, rel=0.01)


def test_silent_resistor_fails(tmp_path, monkeypatch):
    write_runs(tmp_path, 10e-9, 1e-9, 10e-9, 0.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert noise.main([str(tmp_path)]) == 1


def test_missing_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    write_runs(tmp_path, 10e-9, 1e-9, 10e-9, 1e-9)
    (tmp_path / "noise_buffer.txt").unlink()
    assert noise.main([str(tmp_path)]) == 1
    write_runs(tmp_path, 10e-9, 1e-9, 10e-9, 1e-9)
    path = tmp_path / "noise_track.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:30] + " x"
    path.write_text("\n".join(lines))
    assert noise.main([str(tmp_path)]) == 1
    frequency = np.logspace(0, 8, 11)
    write_table(tmp_path / "noise_track.txt", frequency, frequency * 0)
    write_table(tmp_path / "noise_buffer.txt", frequency, frequency * 0, frequency * 0 + 1e-9)
    assert noise.main([str(tmp_path)]) == 1


def test_unsorted_frequencies_fail():
    with pytest.raises(MeasureError):
        noise.integrate(np.array([1.0, 3.0, 2.0]), np.ones(3))
