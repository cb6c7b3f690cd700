import math

import numpy as np
import pytest

from tests.helpers import frame_phases, write_table
from tsuru import psrr
from tsuru.waves import MeasureError

START = 1e-6


def run(path, errors):
    time = np.arange(0, START + len(errors) * 2.5e-6 + 0.1e-6, 2e-9)
    shs, shr = frame_phases(time, START, len(errors))
    outr = np.full_like(time, 1.0)
    for k, error in enumerate(errors):
        t = START + k * 2.5e-6 + 2.1e-6
        window = (time >= t) & (time < t + 0.4e-6)
        outr[window] += error
    write_table(path, time, shs, shr, outr, np.full_like(time, 0.5))


@pytest.mark.parametrize("order", [(0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_worst_phase_in_either_order(tmp_path, capsys, order):
    run(tmp_path / "psrr_clean_a.txt", [0, 0, 0])
    run(tmp_path / "psrr_avdd_a_0.txt", [order[0], -0.1e-3, 0])
    run(tmp_path / "psrr_avdd_a_45.txt", [0, -order[1], 0.1e-3])
    run(tmp_path / "psrr_row_a_0.txt", [1e-3, 0, 0])
    assert psrr.main([str(tmp_path), "--start", str(START), "--rows", "3", "--amplitude", "0.05"]) == 0
    printed = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    assert float(printed["rejection_db"]) == pytest.approx(20 * math.log10(0.05 / 0.5e-3), abs=0.05)
    assert float(printed["row_rejection_db"]) == pytest.approx(20 * math.log10(50), abs=0.05)


def test_error_taken_against_its_own_group(tmp_path):
    run(tmp_path / "psrr_clean_a.txt", [0, 0])
    run(tmp_path / "psrr_clean_b.txt", [2e-3, 2e-3])
    run(tmp_path / "psrr_avdd_b_0.txt", [2.1e-3, 2e-3])
    worst = psrr.worst_errors(tmp_path, START, 2)
    assert worst["avdd"][0] == pytest.approx(0.1e-3, abs=1e-6)


def test_missing_clean_run_fails(tmp_path):
    run(tmp_path / "psrr_avdd_a_0.txt", [1e-3])
    with pytest.raises(MeasureError):
        psrr.worst_errors(tmp_path, START, 1)
    assert psrr.main([str(tmp_path), "--start", str(START), "--rows", "1", "--amplitude", "0.05"]) == 1


def test_identical_runs_fail():
    with pytest.raises(MeasureError):
        psrr.rejection_db(0.05, 0.0)


def test_case_deck_sets_parameters_and_paths(tmp_path):
    template = ("title line\n.param tinit=3u ripple=0 row_ripple=0\n"
                ".model s d_cosim sim_args=[\"$ROOT/build/rtl/x\"]\n.end\n")
    deck = psrr.case_deck(template, {"ripple": "0.05"}, tmp_path, "h.spice", "n.spice", "c.spice")
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".include c.spice"]
    assert ".param tinit=3u ripple=0.05 row_ripple=0" in lines
    assert f"{tmp_path}/build/rtl/x" in deck
    with pytest.raises(MeasureError):
        psrr.case_deck(template, {"tpulse": "1"}, tmp_path, "h", "n", "c")


def test_cases_pair_each_ripple_run_with_a_clean_run():
    groups = {name.split("_")[1] for name in psrr.CASES if not name.startswith("clean")}
    assert all(f"clean_{group}" in psrr.CASES for group in groups)
    assert all(psrr.CASES[f"clean_{g}"]["tinit"] == psrr.CASES[n]["tinit"]
               for n in psrr.CASES for g in [n.split("_")[1]] if not n.startswith("clean"))
