import math

import numpy as np
import pytest

from tests.helpers import write_table
from tsuru import noise
from tsuru.waves import MeasureError

BAND = 1e8


def test_white_noise_through_cds_weight():
    frequency = np.logspace(0, 9, 20001)
    density = np.full_like(frequency, 10e-9)
    power = noise.integrate(frequency, density, noise.CDS_DELAY)
    # the weight averages 2 over a wide band
    assert power == pytest.approx(2 * (10e-9) ** 2 * 1e9, rel=0.01)


def test_weighted_band_below_the_first_null():
    # over 0 to 1/(2T) the weight integrates to exactly 1/T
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


def test_unsorted_frequencies_fail():
    with pytest.raises(MeasureError):
        noise.integrate(np.array([1.0, 3.0, 2.0]), np.ones(3))


# ------------------------------------------------------------------------------
# Whole measurement on written runs
# ------------------------------------------------------------------------------

OPERATING_POINT = {
    "vboot_v": 1.65,
    "gate_drive_v": 1.65,
    "track_error_uv": -7e-5,
    "cs_ff": 1100.0,
    "column_gain": 0.95,
    "buffer_gain": 0.92,
}


def switch_density(ratio, capacitance=1.1e-12, temperature=105):
    """White density at Cs whose CDS-weighted share over BAND is ratio * 2 kT/C."""
    return math.sqrt(ratio * noise.ktc(capacitance, temperature) / BAND)


def write_runs(folder, track, switch, buffer, resistor, printed=None, log_extra=""):
    frequency = np.logspace(0, 8, 4001)
    full = np.ones_like(frequency)
    write_table(folder / "noise_track.txt", frequency, track * full, switch * full)
    write_table(folder / "noise_buffer.txt", frequency, buffer * full, resistor * full)
    printed = OPERATING_POINT if printed is None else printed
    lines = ["Circuit: * run at tt", "Doing analysis at TEMP = 105.000000"]
    lines += [f"{name} = {value}" for name, value in printed.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + log_extra)


def printed_figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(l.split(" = ") for l in lines if " = " in l), lines


@pytest.fixture
def hot(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "105")


def test_parts_are_referred_to_the_sense_node(tmp_path, capsys, hot):
    switch = switch_density(0.7)
    write_runs(tmp_path, 20e-9, switch, 10e-9, 4e-9)
    assert noise.main([str(tmp_path)]) == 0
    printed, lines = printed_figures(capsys)
    ktc = noise.ktc(1.1e-12, 105)
    track = 2 * (20e-9) ** 2 * BAND / 0.95 ** 2
    buffers = 2 * (10e-9) ** 2 * BAND / (0.95 * 0.92) ** 2
    expected = math.sqrt(track + buffers + 2 * ktc / 0.95 ** 2)
    assert float(printed["vin_est_uv"]) == pytest.approx(expected * 1e6, rel=0.005)
    text = "\n".join(lines)
    assert f"tracking path at Cs, CDS-weighted: {math.sqrt(track) * 1e6:.1f} uV" in text
    assert f"two buffers: {math.sqrt(buffers) * 1e6:.1f} uV" in text
    assert f"kT/C of two capacitors: {math.sqrt(2 * ktc) / 0.95 * 1e6:.1f} uV" in text
    assert "0.700 times 2 kT/Cs" in text
    assert f"{4e-9 * math.sqrt(BAND) * 1e6:.1f} uV" in [l for l in lines if "rppd" in l][0]


def test_capacitance_comes_from_the_run(tmp_path, capsys, hot):
    # the same densities with Cs read as 550 fF double kT/C
    write_runs(tmp_path, 20e-9, switch_density(0.7, 0.55e-12), 10e-9, 4e-9,
               dict(OPERATING_POINT, cs_ff=550.0))
    assert noise.main([str(tmp_path)]) == 0
    printed, lines = printed_figures(capsys)
    ktc = noise.ktc(0.55e-12, 105)
    assert f"kT/C of two capacitors: {math.sqrt(2 * ktc) / 0.95 * 1e6:.1f} uV" in "\n".join(lines)


def test_gains_are_not_swapped(tmp_path, capsys, hot):
    # the buffer part alone carries the buffer gain
    write_runs(tmp_path, 20e-9, switch_density(0.7), 10e-9, 4e-9,
               dict(OPERATING_POINT, column_gain=1.0, buffer_gain=0.9))
    assert noise.main([str(tmp_path)]) == 0
    _, lines = printed_figures(capsys)
    text = "\n".join(lines)
    assert f"tracking path at Cs, CDS-weighted: {math.sqrt(2 * BAND) * 20e-9 * 1e6:.1f} uV" in text
    assert f"two buffers: {math.sqrt(2 * BAND) * 10e-9 / 0.9 * 1e6:.1f} uV" in text


def test_temperature_is_required(tmp_path, monkeypatch):
    write_runs(tmp_path, 20e-9, switch_density(0.7), 10e-9, 4e-9)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main([str(tmp_path)]) == 1


def test_dead_tracking_path_fails(tmp_path, capsys, hot):
    write_runs(tmp_path, 0.0, 0.0, 10e-9, 4e-9)
    assert noise.main([str(tmp_path)]) == 1
    assert "vin_est_uv" not in capsys.readouterr().out


@pytest.mark.parametrize("ratio", [0.3, 0.45, 2.2, 4.0])
def test_wrong_switch_share_fails(tmp_path, capsys, hot, ratio):
    write_runs(tmp_path, 40e-9, switch_density(ratio), 10e-9, 4e-9)
    assert noise.main([str(tmp_path)]) == 1
    assert "vin_est_uv" not in capsys.readouterr().out


@pytest.mark.parametrize("ratio", [0.55, 1.8])
def test_switch_share_inside_the_factor_passes(tmp_path, hot, ratio):
    write_runs(tmp_path, 40e-9, switch_density(ratio), 10e-9, 4e-9)
    assert noise.main([str(tmp_path)]) == 0


def test_switch_share_above_the_whole_path_fails(tmp_path, hot):
    switch = switch_density(0.7)
    write_runs(tmp_path, 0.9 * switch, switch, 10e-9, 4e-9)
    assert noise.main([str(tmp_path)]) == 1


def test_silent_resistor_fails(tmp_path, hot):
    write_runs(tmp_path, 20e-9, switch_density(0.7), 10e-9, 0.0)
    assert noise.main([str(tmp_path)]) == 1


def test_silent_buffer_fails(tmp_path, hot):
    write_runs(tmp_path, 20e-9, switch_density(0.7), 0.0, 4e-9)
    assert noise.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("name", sorted(noise.PRINTED))
def test_missing_printed_value_fails(tmp_path, capsys, hot, name):
    printed = {key: value for key, value in OPERATING_POINT.items() if key != name}
    write_runs(tmp_path, 20e-9, switch_density(0.7), 10e-9, 4e-9, printed)
    assert noise.main([str(tmp_path)]) == 1
    assert "vin_est_uv" not in capsys.readouterr().out


@pytest.mark.parametrize("name, value", [
    ("cs_ff", "1.1e-12"),
    ("cs_ff", "nan"),
    ("gate_drive_v", "0.58"),
    ("track_error_uv", "-77624"),
    ("column_gain", "0.359"),
    ("buffer_gain", "1.5"),
    ("column_gain", "x"),
    ("column_gain", ""),
])
def test_bad_printed_value_fails(tmp_path, hot, name, value):
    write_runs(tmp_path, 20e-9, switch_density(0.7), 10e-9, 4e-9,
               dict(OPERATING_POINT, **{name: value}))
    assert noise.main([str(tmp_path)]) == 1


def test_value_printed_twice_fails(tmp_path, hot):
    write_runs(tmp_path, 20e-9, switch_density(0.7), 10e-9, 4e-9, log_extra="cs_ff = 1000\n")
    assert noise.main([str(tmp_path)]) == 1


def test_transient_operating_point_fails(tmp_path, hot):
    write_runs(tmp_path, 20e-9, switch_density(0.7), 10e-9, 4e-9,
               log_extra="Note: Transient op started\nNote: Transient op finished successfully\n")
    assert noise.main([str(tmp_path)]) == 1


def test_missing_or_garbled_run_fails(tmp_path, hot):
    switch = switch_density(0.7)
    write_runs(tmp_path, 20e-9, switch, 10e-9, 4e-9)
    (tmp_path / "noise_buffer.txt").unlink()
    assert noise.main([str(tmp_path)]) == 1

    write_runs(tmp_path, 20e-9, switch, 10e-9, 4e-9)
    (tmp_path / "run.log").unlink()
    assert noise.main([str(tmp_path)]) == 1

    write_runs(tmp_path, 20e-9, switch, 10e-9, 4e-9)
    path = tmp_path / "noise_track.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:30] + " x"
    path.write_text("\n".join(lines))
    assert noise.main([str(tmp_path)]) == 1

    # the switch's column missing, as when its name is not found
    write_runs(tmp_path, 20e-9, switch, 10e-9, 4e-9)
    frequency = np.logspace(0, 8, 11)
    write_table(tmp_path / "noise_track.txt", frequency, frequency * 0 + 20e-9)
    assert noise.main([str(tmp_path)]) == 1
