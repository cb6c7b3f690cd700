import numpy as np
import pytest

from tests.helpers import frame_phases, write_table
from tsuru import linearity
from tsuru.waves import MeasureError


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


def test_gain_main_from_rows(tmp_path, capsys):
    start = 1e-6
    time = np.arange(0, start + 3 * 2.5e-6 + 0.1e-6, 2e-9)
    shs, shr = frame_phases(time, start, 3)
    senses, outr = [], np.zeros_like(time)
    for k, swing in enumerate((0.15, 0.6, 1.05)):
        t_signal = start + k * 2.5e-6 + 1.0e-6
        senses.append(np.where(time < t_signal + 0.05e-6, 1.35 - swing, 1.35))
        window = (time >= t_signal + 1.1e-6) & (time < t_signal + 1.5e-6)
        outr[window] = 0.98 * swing + 0.004
    write_table(tmp_path / "gain.txt", time, shs, shr, outr, np.zeros_like(time), *senses)
    assert linearity.main(["gain", str(tmp_path), "--start", str(start), "--rows", "3"]) == 0
    printed = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    assert float(printed["gain"]) == pytest.approx(0.98, abs=1e-4)
    assert float(printed["offset_mv"]) == pytest.approx(4.0, abs=0.05)
    assert linearity.main(["gain", str(tmp_path), "--start", str(start), "--rows", "3",
                           "--min-span", "1.0"]) == 1
    assert linearity.main(["ramp", str(tmp_path), "--start", str(start), "--rows", "3"]) == 1
