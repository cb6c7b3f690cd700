# -----------------------------------------------------------------------------
# test_halves.py: input half capacitances on a hand-written netlist
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tsuru import halves
from tsuru.waves import MeasureError

CASE = Path(__file__).parent / "cases" / "halves_pixels.spice"


@pytest.fixture(scope="module")
def extraction():
    return halves.Extraction(CASE)


def femto(figures):
    return {key: value / halves.FEMTO for key, value in figures.items()
            if isinstance(value, float)}


def test_pixel_half(extraction):
    nets, figures = halves.half(extraction, "sense0")
    assert nets == {"gate": "sense0", "source": "p0_shared", "drain": "cdrain",
                    "well": "vwell", "tail": "ctail", "sel": "sel0", "rst": "rst0",
                    "vrst": "vrst"}
    expected = {"gate_total": 3.42, "gnd": 1.5, "source": 0.5, "well": 0.4, "vrst": 0.4,
                "rst": 0.2, "sel": 0.1, "tail": 0.05, "drain": 0.08,
                "neighbour_sense": 0.11, "neighbour_lines": 0.06, "other": 0.02,
                "source_total": 2.1, "drain_total": 2.78, "drain_per_input": 1.39,
                "tail_total": 8.05, "tail_per_pixel": 8.05 / 3}
    assert femto(figures) == pytest.approx(expected)
    assert figures["drain_inputs"] == 2
    assert figures["tail_pixels"] == 3


def test_source_found_whichever_end_is_written_first(extraction):
    nets, figures = halves.half(extraction, "sense1")
    assert (nets["source"], nets["drain"], nets["sel"]) == ("p1_shared", "cdrain", "sel1")
    assert figures["gate_total"] / halves.FEMTO == pytest.approx(1.77)


def test_feedback_copy_rows_on_gnd(extraction):
    nets, figures = halves.half(extraction, "fb")
    assert (nets["drain"], nets["rst"], nets["sel"]) == ("mirror", "gnd", "gnd")
    assert figures["drain_inputs"] == 1
    assert femto(figures)["gate_total"] == pytest.approx(2.34)
    assert femto(figures)["other"] == pytest.approx(0.0)


def test_missing_gate_net_fails(extraction, capsys):
    with pytest.raises(MeasureError):
        halves.half(extraction, "sense9")
    assert halves.main(["--netlist", str(CASE), "sense0", "sense9"]) == 1
    assert "sense9" in capsys.readouterr().err


def test_foot_device_is_no_pixel(extraction):
    with pytest.raises(MeasureError):
        halves.half(extraction, "vbpc")


def test_table_names_the_file(capsys):
    assert halves.main(["--netlist", str(CASE), "sense0", "fb"]) == 0
    out = capsys.readouterr().out
    assert f"# read {CASE}" in out
    assert "on gnd" in out
