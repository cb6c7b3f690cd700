import numpy as np
import pytest

from tsuru import samples
from tsuru.waves import MeasureError


def write_sample(folder, index, text):
    run = folder / f"tt_sample_{index}"
    run.mkdir()
    (run / "post.log").write_text(text)


def test_sample_figures_in_order(tmp_path):
    write_sample(tmp_path, 1, "* read 0\ngain = 0.9990\noffset_mv = -0.5\n")
    write_sample(tmp_path, 2, "offset_mv = 1.25\ngain = 1.0020\n")
    values = samples.sample_figures(tmp_path)
    assert values["gain"] == pytest.approx(np.array([0.9990, 1.0020]))
    assert values["offset_mv"] == pytest.approx(np.array([-0.5, 1.25]))


def test_sample_without_a_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "gain = 0.9990\noffset_mv = -0.5\n")
    write_sample(tmp_path, 2, "gain = 1.0020\noffset_mv = nonsense\n")
    with pytest.raises((MeasureError, ValueError)):
        samples.sample_figures(tmp_path)


def test_no_samples_fail(tmp_path):
    with pytest.raises(MeasureError):
        samples.sample_figures(tmp_path)
