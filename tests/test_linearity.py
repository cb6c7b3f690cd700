import numpy as np
import pytest

from tests.helpers import frame_phases, phase_wave, write_table
from tsuru import linearity
from tsuru.waves import MeasureError

START = 1e-6
RESET_LEVEL = 1.35
VSG = 1.2


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_line_fit_known_gain_and_offset():
    swing = np.linspace(0.05, 1.15, 12)
    gain, offset = linearity.line_fit(swing, 0.997 * swing - 1.5e-3)
    assert gain == pytest.approx(0.997, abs=1e-9)
    assert offset == pytest.approx(-1.5e-3, abs=1e-9)


def test_bow_gives_known_nonlinearity():
    swing = np.linspace(0, 1.2, 13)
    cds = swing + 0.012 * (1 - ((swing - 0.6) / 0.6) ** 2)
    inl = linearity.nonlinearity_pct(swing, cds)
    # the best line of a sampled parabola is its mean, the worst residual at the ends
    bow = 1 - ((swing - 0.6) / 0.6) ** 2
    assert inl == pytest.approx(100 * 0.012 * bow.mean() / 1.2, rel=1e-6)
    assert linearity.nonlinearity_pct(swing, 2 * cds) == pytest.approx(2 * inl, rel=1e-6)


def test_single_point_fails():
    with pytest.raises(MeasureError):
        linearity.line_fit([0.5, 0.5], [0.5, 0.5])


# ------------------------------------------------------------------------------
# Gain bench: rows selected in turn, each kicked at its selection
# ------------------------------------------------------------------------------

def gain_run(levels, gain=0.99, offset=2e-3, factor=0.05, kick=0.03):
    """Rows read at known levels through an ideal CDS of known gain.

    Row 0 is selected from the start. Every later row steps its sense node
    by `factor` of ctail's step plus `kick` when it is selected.
    """
    rows = len(levels)
    time = np.arange(0, START + rows * 2.5e-6 + 0.1e-6, 2e-9)
    shs, shr = frame_phases(time, START, rows)
    ctail = np.full_like(time, RESET_LEVEL + VSG)
    outr, senses, sampled = np.zeros_like(time), [], []
    for k, level in enumerate(levels):
        select = START + k * 2.5e-6
        reset = select + 1.1e-6
        if k == 0:
            at_sample = level
        else:
            at_sample = (level - factor * RESET_LEVEL + kick) / (1 - factor)
        sampled.append(at_sample)
        sense = np.where(time < select, level, at_sample)
        senses.append(np.where(time < reset, sense, RESET_LEVEL))
        ctail[(time >= select) & (time < reset)] = at_sample + VSG
        swing = RESET_LEVEL - at_sample
        window = (time >= reset + 1.0e-6) & (time < reset + 1.4e-6)
        outr[window] = gain * swing + offset
    return time, shs, shr, outr, ctail, senses, sampled


def write_gain(folder, levels, **kwargs):
    time, shs, shr, outr, ctail, senses, sampled = gain_run(levels, **kwargs)
    write_table(folder / "gain.txt", time, shs, shr, outr, np.zeros_like(time), ctail, *senses)
    return sampled


def gain_main(folder, *extra):
    return linearity.main(["gain", str(folder), "--start", str(START), "--rows", "3", *extra])


def test_gain_offset_and_selection_factor(tmp_path, capsys):
    sampled = write_gain(tmp_path, (0.75, 0.15, 1.35))
    assert gain_main(tmp_path, "--dark-row", "2") == 0
    figures = printed(capsys)
    assert figures["gain"] == pytest.approx(0.99, abs=1e-4)
    assert figures["selection_factor"] == pytest.approx(0.05, abs=1e-3)
    # the dark row's kick is part of its offset, referred to its level before selection
    kick = sampled[2] - 1.35
    assert figures["select_kick_mv"] == pytest.approx(-1e3 * kick, abs=0.05)
    expected = 0.99 * (1.35 - sampled[2]) + 2e-3 - 0.0
    assert figures["offset_mv"] == pytest.approx(1e3 * expected, abs=0.05)


def test_doubled_factor_and_reversed_kick(tmp_path, capsys):
    sampled = write_gain(tmp_path, (0.75, 0.15, 1.35), factor=0.10, kick=-0.02)
    assert gain_main(tmp_path, "--dark-row", "2") == 0
    figures = printed(capsys)
    assert figures["selection_factor"] == pytest.approx(0.10, abs=1e-3)
    assert figures["select_kick_mv"] == pytest.approx(1e3 * (1.35 - sampled[2]), abs=0.05)
    assert figures["select_kick_mv"] > 0


def test_offset_without_kick_is_the_cds_offset(tmp_path, capsys):
    write_gain(tmp_path, (0.75, 0.15, 1.35), factor=0.0, kick=0.0, offset=-1e-3)
    assert gain_main(tmp_path, "--dark-row", "2") == 0
    figures = printed(capsys)
    assert figures["offset_mv"] == pytest.approx(-1.0, abs=0.05)
    assert figures["selection_factor"] == pytest.approx(0.0, abs=1e-4)


def test_selection_factor_needs_distinct_ctail_steps(tmp_path, capsys):
    write_gain(tmp_path, (0.15, 1.35, 1.35))
    assert gain_main(tmp_path, "--dark-row", "2") == 1
    assert "ctail steps" in capsys.readouterr().err


def test_gain_needs_a_dark_row_that_follows_another(tmp_path):
    write_gain(tmp_path, (0.75, 0.15, 1.35))
    assert gain_main(tmp_path) == 1
    assert gain_main(tmp_path, "--dark-row", "0") == 1
    assert gain_main(tmp_path, "--dark-row", "3") == 1


def test_gain_span_and_garbage_fail(tmp_path):
    write_gain(tmp_path, (0.75, 0.15, 1.35))
    assert gain_main(tmp_path, "--dark-row", "2", "--min-span", "1.5") == 1
    (tmp_path / "gain.txt").write_text("0 1 2\n1 x 3\n")
    assert gain_main(tmp_path, "--dark-row", "2") == 1
    (tmp_path / "gain.txt").unlink()
    assert gain_main(tmp_path, "--dark-row", "2") == 1


# ------------------------------------------------------------------------------
# Ramp bench: pixel 0 read after each row of pixel 1
# ------------------------------------------------------------------------------

def write_ramp(folder, reads, bow=0.0, released=True):
    """Rows alternate pixel 1 (dark) and pixel 0, whose levels step down."""
    rows = 2 * reads
    time = np.arange(0, START + rows * 2.5e-6 + 0.5e-6, 2e-9)
    shs, shr = frame_phases(time, START, rows)
    sense0 = np.full_like(time, RESET_LEVEL)
    sense1 = np.full_like(time, RESET_LEVEL)
    outr = np.zeros_like(time)
    pixel1_rows = [(START + k * 2.5e-6, START + (k + 1) * 2.5e-6) for k in range(0, rows, 2)]
    select = phase_wave(time, pixel1_rows, high=3.3) if released else np.zeros_like(time)
    swings = np.linspace(0.0, 1.25, reads)
    for k in range(rows):
        row_start = START + k * 2.5e-6
        reset = row_start + 1.1e-6
        if k % 2:
            swing = swings[k // 2]
            sense0[(time >= row_start - 2.5e-6) & (time < reset)] = RESET_LEVEL - swing
            cds = swing + bow * (1 - ((swing - 0.625) / 0.625) ** 2)
        else:
            cds = 0.0
        window = (time >= reset + 1.0e-6) & (time < reset + 1.4e-6)
        outr[window] = cds
    write_table(folder / "ramp.txt", time, shs, shr, outr, np.zeros_like(time), select, sense0, sense1)
    return swings


def ramp_main(folder, reads, *extra):
    return linearity.main(["ramp", str(folder), "--start", str(START), "--rows", str(reads), *extra])


def test_ramp_reads_pixel_0_between_rows_of_pixel_1(tmp_path, capsys):
    write_ramp(tmp_path, 10, bow=0.012)
    assert ramp_main(tmp_path, 10, "--min-span", "1.2") == 0
    out = capsys.readouterr().out
    swings = np.linspace(0.0, 1.25, 10)
    bow = 0.012 * (1 - ((swings - 0.625) / 0.625) ** 2)
    expected = 100 * np.max(np.abs(bow - np.polyval(np.polyfit(swings, swings + bow, 1), swings)
                                   + swings)) / 1.2
    figures = {n: float(v) for n, v in (l.split(" = ") for l in out.splitlines() if " = " in l)}
    assert figures["inl_pct_fs"] == pytest.approx(expected, rel=1e-3)
    assert "read  1:" in out and "read 19:" in out


def test_ramp_fails_below_its_span_or_reads(tmp_path):
    write_ramp(tmp_path, 10)
    assert ramp_main(tmp_path, 10, "--min-span", "1.3") == 1
    write_ramp(tmp_path, 8)
    assert ramp_main(tmp_path, 8) == 1


def test_ramp_fails_when_the_pixel_stays_selected(tmp_path):
    write_ramp(tmp_path, 10, released=False)
    assert ramp_main(tmp_path, 10) == 1
