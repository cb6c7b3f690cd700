import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from tests.helpers import phase_wave
from tsuru import decks, psrr
from tsuru.waves import MeasureError

START = 1.2e-6
FIRST = 1.225e-6
ROWS = 16
ROW = 2.5e-6
AMPLITUDE = 0.05
SWINGS = {"dark": 0.002, "mid": 0.6, "full": 1.18}

# level and rows between release and read, as benches/psrr.sp has them
SCHEDULE = [("full", 1)] + [(("dark", "mid", "full")[(k - 1) % 3], (1, 2, 2, 3, 4)[(k - 1) // 3])
                            for k in range(1, ROWS)]


def release(k, schedule=SCHEDULE):
    return FIRST + (k - schedule[k][1]) * ROW + 2.2e-6


def errors_of(sampling, held, schedule=SCHEDULE):
    """Each row's error for complex sampling terms per level and a held term."""
    errors = []
    for k, (level, _) in enumerate(schedule):
        row = psrr.ripple_phase(FIRST + k * ROW)
        last = psrr.ripple_phase(release(k, schedule))
        errors.append((sampling[level] * cmath.exp(1j * row) + held * cmath.exp(1j * last)).real)
    return errors


def write_run(path, errors, schedule=SCHEDULE, swings=SWINGS, rows=ROWS):
    """A run in the deck's wrdata layout: one scale, then shs, shr, outr, outs,
    sixteen sense nodes and sixteen reset lines."""
    edges = []
    for k in range(ROWS):
        t = FIRST + k * ROW
        edges += [t, t + 1.0e-6, t + 1.1e-6, t + 1.65e-6, t + 2.1e-6, t - 0.1e-6, t + 1.2e-6,
                  release(k, schedule)]
    stop = FIRST + rows * ROW
    time = np.union1d(np.arange(0, stop, 50e-9), np.array(edges + [e + 1e-9 for e in edges]))
    time = time[time <= stop]
    starts = [FIRST + k * ROW for k in range(ROWS)]
    shs = phase_wave(time, [(t, t + 1.0e-6) for t in starts])
    shr = phase_wave(time, [(t + 1.1e-6, t + 2.1e-6) for t in starts])
    outr = np.full_like(time, 1.0)
    senses, resets = [], []
    for k, (level, _) in enumerate(schedule):
        t = starts[k]
        outr += (swings[level] + errors[k]) * phase_wave(time, [(t + 2.1e-6, t + 2.5e-6)], 1.0)
        senses.append(1.4 - swings[level] * phase_wave(time, [(t - 0.1e-6, t + 1.2e-6)], 1.0))
        resets.append(phase_wave(time, [(-1.0, release(k, schedule)), (t + 1.1e-6, t + 1.65e-6)], 3.3))
    outs = np.full_like(time, 1.0)
    np.savetxt(path, np.column_stack([time, shs, shr, outr, outs] + senses + resets), fmt="%.12e")


def write_case(folder, supply, sampling, held, schedule=SCHEDULE):
    if not (folder / "psrr_clean.txt").exists():
        write_run(folder / "psrr_clean.txt", [0.0] * ROWS, schedule)
    write_run(folder / f"psrr_{supply}.txt", errors_of(sampling, held, schedule), schedule)


def arguments(folder, *more):
    return [str(folder), "--start", str(START), "--rows", str(ROWS), "--amplitude", str(AMPLITUDE)] + list(more)


def figures(capsys):
    out = capsys.readouterr().out
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines() if " = " in line)}, out


def decibels(error):
    return 20 * math.log10(AMPLITUDE / error)


SAMPLING = {"dark": 0.10e-3 + 0.05e-3j, "mid": -0.2e-3j, "full": 0.25e-3 - 0.1e-3j}
HELD = 0.3e-3 * cmath.exp(0.7j)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_terms_of_each_level_are_recovered(tmp_path, capsys):
    write_case(tmp_path, "both", SAMPLING, HELD)
    assert psrr.main(arguments(tmp_path)) == 0
    printed, out = figures(capsys)
    for level, term in SAMPLING.items():
        assert printed[f"{level}_rejection_db"] == pytest.approx(decibels(abs(term) + abs(HELD)), abs=0.02)
    assert printed["rejection_db"] == pytest.approx(decibels(abs(SAMPLING["full"]) + abs(HELD)), abs=0.02)
    assert "worst at the full rows" in out


def test_fit_returns_the_terms():
    clean = [{"row": k, "start": FIRST + k * ROW, "release": release(k), "swing": SWINGS[level],
              "cds": SWINGS[level], "low": 1.0} for k, (level, _) in enumerate(SCHEDULE)]
    noisy = [dict(r, cds=r["cds"] + e) for r, e in zip(clean, errors_of(SAMPLING, HELD))]
    levels = psrr.worst_levels(psrr.ripple_rows(clean, noisy, 1, "both"))
    for level, term in SAMPLING.items():
        worst, sampling, held, residual, _ = levels[level]
        assert sampling == pytest.approx(abs(term), rel=1e-6)
        assert held == pytest.approx(abs(HELD), rel=1e-6)
        assert residual < 1e-9


@pytest.mark.parametrize("worst", ["dark", "full"])
def test_worst_level_in_either_order(tmp_path, capsys, worst):
    sampling = {"dark": 0.1e-3, "mid": 0.2e-3j, "full": -0.1e-3}
    sampling[worst] = 0.5e-3j
    write_case(tmp_path, "both", sampling, 0.2e-3)
    assert psrr.main(arguments(tmp_path)) == 0
    printed, out = figures(capsys)
    assert printed["rejection_db"] == pytest.approx(decibels(0.7e-3), abs=0.02)
    assert f"worst at the {worst} rows" in out


def test_doubled_errors_cost_six_decibels(tmp_path, capsys):
    single, double = tmp_path / "single", tmp_path / "double"
    single.mkdir()
    double.mkdir()
    write_case(single, "both", SAMPLING, HELD)
    write_case(double, "both", {k: 2 * v for k, v in SAMPLING.items()}, 2 * HELD)
    assert psrr.main(arguments(single)) == 0
    first = figures(capsys)[0]["rejection_db"]
    assert psrr.main(arguments(double)) == 0
    second = figures(capsys)[0]["rejection_db"]
    assert first - second == pytest.approx(20 * math.log10(2), abs=0.01)
    assert first == pytest.approx(decibels(abs(SAMPLING["full"]) + abs(HELD)), abs=0.02)


def test_error_off_the_model_fails(tmp_path, capsys):
    errors = errors_of(SAMPLING, HELD)
    errors[7] += 0.5e-3
    write_run(tmp_path / "psrr_clean.txt", [0.0] * ROWS)
    write_run(tmp_path / "psrr_both.txt", errors)
    assert psrr.main(arguments(tmp_path)) == 1
    assert "fit residual" in capsys.readouterr().err


def test_first_row_is_not_judged(tmp_path, capsys):
    errors = errors_of(SAMPLING, HELD)
    errors[0] = 5e-3
    write_run(tmp_path / "psrr_clean.txt", [0.0] * ROWS)
    write_run(tmp_path / "psrr_both.txt", errors)
    assert psrr.main(arguments(tmp_path)) == 0
    assert figures(capsys)[0]["rejection_db"] == pytest.approx(
        decibels(abs(SAMPLING["full"]) + abs(HELD)), abs=0.02)


def test_one_release_for_every_row_fails(tmp_path, capsys):
    locked = SCHEDULE[:1] + [(level, 2) for level, _ in SCHEDULE[1:]]
    write_case(tmp_path, "both", SAMPLING, HELD, locked)
    assert psrr.main(arguments(tmp_path)) == 1
    assert "do not separate" in capsys.readouterr().err


def test_held_phase_swept_over_part_of_a_period_fails():
    rows = [{"level": level, "sampling": math.pi / 2 * k, "held": 0.3 * k, "error": 0.0}
            for k in range(12) for level in psrr.LEVELS]
    with pytest.raises(MeasureError, match="last reset"):
        psrr.fit(rows)


def test_identical_runs_fail():
    with pytest.raises(MeasureError):
        psrr.rejection_db(AMPLITUDE, 0.0)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_missing_rows_fail(tmp_path, capsys):
    write_run(tmp_path / "psrr_clean.txt", [0.0] * ROWS)
    write_run(tmp_path / "psrr_both.txt", errors_of(SAMPLING, HELD), rows=ROWS - 2)
    assert psrr.main(arguments(tmp_path)) == 1
    assert "16 wanted" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    write_run(tmp_path / "psrr_both.txt", errors_of(SAMPLING, HELD))
    assert psrr.main(arguments(tmp_path)) == 1
    (tmp_path / "psrr_both.txt").rename(tmp_path / "psrr_clean.txt")
    assert psrr.main(arguments(tmp_path)) == 1


def test_garbled_line_fails(tmp_path, capsys):
    write_case(tmp_path, "both", SAMPLING, HELD)
    path = tmp_path / "psrr_both.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:40] + " x7 " + lines[300][44:]
    path.write_text("\n".join(lines) + "\n")
    assert psrr.main(arguments(tmp_path)) == 1
    assert "not a number row" in capsys.readouterr().err


@pytest.mark.parametrize("level, swing, message", [
    ("mid", 0.35, "at no level"),
    ("full", 0.6, "no full rows"),
    ("full", 1.33, "under 0.1 V"),
])
def test_rows_off_their_levels_fail(tmp_path, capsys, level, swing, message):
    swings = dict(SWINGS, **{level: swing})
    write_run(tmp_path / "psrr_clean.txt", [0.0] * ROWS, swings=swings)
    write_run(tmp_path / "psrr_both.txt", errors_of(SAMPLING, HELD), swings=swings)
    assert psrr.main(arguments(tmp_path)) == 1
    assert message in capsys.readouterr().err


def test_diagnostics_print_each_supply(tmp_path, capsys):
    avdd = {"dark": 0.05e-3, "mid": 0.05e-3, "full": 0.1e-3}
    row = {"dark": 0.1e-3j, "mid": 0.12e-3j, "full": 0.05e-3j}
    both = {k: avdd[k] + row[k] for k in avdd}
    write_case(tmp_path, "both", both, 0.1e-3 + 0.2e-3j)
    write_case(tmp_path, "avdd", avdd, 0.1e-3)
    write_case(tmp_path, "row", row, 0.2e-3j)
    assert psrr.main(arguments(tmp_path, "--diagnostics")) == 0
    printed, out = figures(capsys)
    assert printed["avdd_rejection_db"] == pytest.approx(decibels(0.2e-3), abs=0.02)
    assert printed["row_rejection_db"] == pytest.approx(decibels(0.32e-3), abs=0.02)
    assert printed["row_dark_rejection_db"] == pytest.approx(decibels(0.3e-3), abs=0.02)
    assert "departs from both together by at most 0.000 mV" in out


def test_diagnostics_need_the_judged_run(tmp_path, capsys):
    write_case(tmp_path, "avdd", SAMPLING, HELD)
    write_case(tmp_path, "row", SAMPLING, HELD)
    assert psrr.main(arguments(tmp_path, "--diagnostics")) == 1
    assert "psrr_both.txt: missing" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Cases and deck
# -----------------------------------------------------------------------------

def test_judged_ripple_is_on_both_supplies_in_phase():
    table = psrr.cases(AMPLITUDE)
    assert set(table) == {"clean", "both"}
    assert "ripple" not in table["clean"] and "row_ripple" not in table["clean"]
    assert table["both"]["ripple"] == table["both"]["row_ripple"] == "0.05"
    assert table["both"]["ripple_phase"] == table["clean"]["ripple_phase"]
    assert table["both"]["tripple"] == table["clean"]["tripple"]


def test_diagnostic_cases_hold_one_supply_each():
    table = psrr.cases(AMPLITUDE, psrr.DIAGNOSTIC, clean=False)
    assert set(table) == {"avdd", "row"}
    assert "row_ripple" not in table["avdd"] and table["avdd"]["ripple"] == "0.05"
    assert "ripple" not in table["row"] and table["row"]["row_ripple"] == "0.05"


def test_bench_deck_takes_every_case(tmp_path):
    template = (Path(__file__).parents[1] / "benches/psrr.sp").read_text()
    table = psrr.cases(AMPLITUDE, ("both",) + psrr.DIAGNOSTIC)
    for params in table.values():
        deck = decks.case_deck(template, params, tmp_path, "h.spice", "n.spice", "c.spice")
        assert "wrdata psrr.txt" in deck
    assert "ripple=0.05 tripple=0u ripple_phase=-6 row_ripple=0.05" in decks.case_deck(
        template, table["both"], tmp_path, "h", "n", "c")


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
