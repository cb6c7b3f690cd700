import cmath
import math

import numpy as np
import pytest

from tests.helpers import frame_phases, write_table
from tsuru import decks, psrr
from tsuru.waves import MeasureError

START = 13e-6
ROWS = 5


def run(path, errors):
    time = np.arange(0, START + len(errors) * 2.5e-6 + 0.1e-6, 2e-9)
    shs, shr = frame_phases(time, START, len(errors))
    outr = np.full_like(time, 1.0)
    for k, error in enumerate(errors):
        t = START + k * 2.5e-6 + 2.1e-6
        window = (time >= t) & (time < t + 0.4e-6)
        outr[window] += error
    write_table(path, time, shs, shr, outr, np.full_like(time, 0.5))


def two_term_errors(group, sampling, held):
    """Row errors of a group for complex sampling and held terms."""
    reset = psrr.ripple_phase(psrr.GROUPS[group])
    errors = []
    for k in range(ROWS):
        row = psrr.ripple_phase(START + k * 2.5e-6)
        errors.append((sampling * cmath.exp(1j * row) + held * cmath.exp(1j * reset)).real)
    return errors


def write_supply(folder, supply, sampling, held):
    for group in psrr.GROUPS:
        run(folder / f"psrr_clean_{group}.txt", [0.0] * ROWS)
        run(folder / f"psrr_{supply}_{group}.txt", two_term_errors(group, sampling, held))


def figures(capsys):
    return {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.splitlines()
                                     if " = " in l)}


def arguments(folder):
    return [str(folder), "--start", str(START), "--rows", str(ROWS), "--amplitude", "0.05"]


@pytest.mark.parametrize("sampling, held", [(0.3e-3, 0.2e-3j), (0.1e-3, -0.4e-3)])
def test_worst_pair_of_phases_in_either_order(tmp_path, capsys, sampling, held):
    write_supply(tmp_path, "both", sampling, held)
    assert psrr.main(arguments(tmp_path)) == 0
    worst = abs(sampling) + abs(held)
    assert figures(capsys)["rejection_db"] == pytest.approx(20 * math.log10(0.05 / worst), abs=0.02)


def test_each_supply_alone_is_printed(tmp_path, capsys):
    avdd, row = (0.2e-3, 0.05e-3), (0.05e-3j, 0.1e-3)
    write_supply(tmp_path, "both", avdd[0] + row[0], avdd[1] + row[1])
    write_supply(tmp_path, "avdd", *avdd)
    assert psrr.main(arguments(tmp_path)) == 0
    printed = figures(capsys)
    both = abs(avdd[0] + row[0]) + abs(avdd[1] + row[1])
    assert printed["rejection_db"] == pytest.approx(20 * math.log10(0.05 / both), abs=0.02)
    assert printed["avdd_rejection_db"] == pytest.approx(20 * math.log10(0.05 / 0.25e-3), abs=0.02)
    assert printed["row_rejection_db"] == pytest.approx(20 * math.log10(0.05 / 0.15e-3), abs=0.02)


def test_error_taken_against_its_own_group(tmp_path):
    for group in psrr.GROUPS:
        offset = 2e-3 if group == "b" else 0.0
        run(tmp_path / f"psrr_clean_{group}.txt", [offset] * ROWS)
        run(tmp_path / f"psrr_both_{group}.txt",
            [offset + e for e in two_term_errors(group, 0.1e-3, 0.1e-3)])
    worst, sampling, held, _ = psrr.worst_error(psrr.ripple_errors(tmp_path, START, ROWS, 1)["both"])
    assert sampling == pytest.approx(0.1e-3, rel=1e-3)
    assert held == pytest.approx(0.1e-3, rel=1e-3)


def test_first_row_is_not_judged(tmp_path):
    for group in psrr.GROUPS:
        errors = two_term_errors(group, 0.1e-3, 0.1e-3)
        errors[0] = 5e-3
        run(tmp_path / f"psrr_clean_{group}.txt", [0.0] * ROWS)
        run(tmp_path / f"psrr_both_{group}.txt", errors)
    worst = psrr.worst_error(psrr.ripple_errors(tmp_path, START, ROWS, 1)["both"])[0]
    assert worst == pytest.approx(0.2e-3, rel=1e-3)


def test_one_group_cannot_separate_the_phases(tmp_path):
    run(tmp_path / "psrr_clean_a.txt", [0.0] * ROWS)
    run(tmp_path / "psrr_both_a.txt", two_term_errors("a", 0.1e-3, 0.1e-3))
    assert psrr.main(arguments(tmp_path)) == 1


def test_errors_off_the_model_fail(tmp_path):
    for group in psrr.GROUPS:
        spike = 0.5e-3 if group == "a" else 0.0
        run(tmp_path / f"psrr_clean_{group}.txt", [0.0] * ROWS)
        run(tmp_path / f"psrr_both_{group}.txt", [0.0, spike, 0.0, 0.0, 0.0])
    assert psrr.main(arguments(tmp_path)) == 1


def test_missing_clean_or_judged_run_fails(tmp_path):
    run(tmp_path / "psrr_both_a.txt", [1e-3] * ROWS)
    assert psrr.main(arguments(tmp_path)) == 1
    other = tmp_path / "avdd_only"
    other.mkdir()
    write_supply(other, "avdd", 0.1e-3, 0.1e-3)
    assert psrr.main(arguments(other)) == 1


def test_garbled_run_fails(tmp_path):
    write_supply(tmp_path, "both", 0.1e-3, 0.1e-3)
    (tmp_path / "psrr_both_b.txt").write_text("1 2 3 4\nnot numbers\n")
    assert psrr.main(arguments(tmp_path)) == 1


def test_identical_runs_fail():
    with pytest.raises(MeasureError):
        psrr.rejection_db(0.05, 0.0)


def test_case_deck_sets_parameters_and_paths(tmp_path):
    template = ("title line\n.param tinit=3u ripple=0 row_ripple=0\n"
                ".model s d_cosim sim_args=[\"$ROOT/build/rtl/x\"]\n.end\n")
    deck = decks.case_deck(template, {"ripple": "0.05"}, tmp_path, "h.spice", "n.spice", "c.spice")
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".include c.spice"]
    assert ".param tinit=3u ripple=0.05 row_ripple=0" in lines
    assert f"{tmp_path}/build/rtl/x" in deck
    with pytest.raises(MeasureError):
        decks.case_deck(template, {"tpulse": "1"}, tmp_path, "h", "n", "c")


def test_cases_put_the_judged_ripple_on_both_supplies_in_phase():
    table = psrr.cases(0.05)
    for group, release in psrr.GROUPS.items():
        clean = table[f"clean_{group}"]
        assert "ripple" not in clean and "row_ripple" not in clean
        both = table[f"both_{group}"]
        assert both["ripple"] == both["row_ripple"] == "0.05"
        assert "row_ripple" not in table[f"avdd_{group}"]
        assert all(table[f"{s}_{group}"]["tinit"] == clean["tinit"] for s in psrr.SUPPLIES)
    delay = psrr.GROUPS["b"] - psrr.GROUPS["a"]
    assert delay * psrr.FREQUENCY == pytest.approx(0.25)
