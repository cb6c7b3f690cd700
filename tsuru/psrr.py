# -----------------------------------------------------------------------------
# psrr.py: supply ripple at the CDS output, worst phases
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from tsuru.decks import run_decks
from tsuru.frame import READ_DELAY, phase_rises, sample_instants
from tsuru.waves import MeasureError, print_figure, read_table, value_at

FREQUENCY = 100e3
RIPPLE_START = 6e-6
FIT_TOLERANCE = 0.3

# Reset release of every pixel, one group each. Group b is a quarter of
# the ripple period later, so the phase held since the previous reset
# turns by 90 degrees against the sampling phases.
GROUPS = {"a": 7e-6, "b": 9.5e-6}

# Ripple cases: AVDD and the row-driver supply together, as judged, and
# AVDD alone as a diagnostic. The row supply alone is taken as the
# difference of the two, because the ripple is small and its paths add,
# which saves two runs a corner.
SUPPLIES = {"both": ("ripple", "row_ripple"), "avdd": ("ripple",)}
JUDGED = "both"
CASE = re.compile(r"psrr_(?P<supply>[a-z]+)_(?P<group>[a-z])\.txt$")


def cases(amplitude):
    """{case name: deck parameters}, a clean run and each supply per group."""
    table = {}
    for group, release in GROUPS.items():
        common = {"tinit": f"{release * 1e6:g}u", "tripple": f"{RIPPLE_START * 1e6:g}u"}
        table[f"clean_{group}"] = dict(common)
        for supply, names in SUPPLIES.items():
            table[f"{supply}_{group}"] = dict(common, **{name: f"{amplitude:g}" for name in names})
    return table


def ripple_phase(instant):
    return 2.0 * math.pi * FREQUENCY * (instant - RIPPLE_START)


def row_outputs(path, start, rows):
    """Row start and CDS output of each row read from `start` on."""
    time, (shs, shr, outr, outs) = read_table(path, 4)
    _, reset = sample_instants(time, shs, shr, start, rows)
    starts = phase_rises(time, shs)
    starts = starts[starts > start][:rows]
    if len(starts) < rows:
        raise MeasureError(f"{path.name}: {len(starts)} row starts, {rows} wanted")
    cds = [value_at(time, outr, t + READ_DELAY) - value_at(time, outs, t + READ_DELAY)
           for t in reset]
    return starts, np.array(cds)


def ripple_errors(folder, start, rows, skip):
    """{supply: [(row phase, reset phase, error)]} against each group's clean run."""
    folder = Path(folder)
    found = sorted(p for p in folder.glob("psrr_*.txt") if CASE.match(p.name))
    errors = {}
    clean = {}
    for path in found:
        match = CASE.match(path.name)
        supply, group = match["supply"], match["group"]
        if supply == "clean":
            continue
        if group not in GROUPS:
            raise MeasureError(f"{path.name}: unknown group")
        if group not in clean:
            clean[group] = row_outputs(folder / f"psrr_clean_{group}.txt", start, rows)[1]
        starts, cds = row_outputs(path, start, rows)
        held = ripple_phase(GROUPS[group])
        for k in range(skip, rows):
            errors.setdefault(supply, []).append((ripple_phase(starts[k]), held, cds[k] - clean[group][k]))
    if not errors:
        raise MeasureError(f"{folder}: no ripple runs")
    return errors


def row_supply_errors(errors):
    """Errors of the row supply alone, as both supplies minus AVDD alone."""
    both, avdd = errors.get(JUDGED), errors.get("avdd")
    if both is None or avdd is None or len(both) != len(avdd):
        raise MeasureError("the row-supply diagnostic needs matching runs of both and avdd")
    difference = []
    for (row, held, error), (row_a, held_a, error_a) in zip(both, avdd):
        if abs(row - row_a) > 1e-3 or abs(held - held_a) > 1e-3:
            raise MeasureError("both and avdd runs sample at different phases")
        difference.append((row, held, error - error_a))
    return difference


def two_term_solution(points):
    """Error = Re{X e^(j row phase)} + Re{Y e^(j reset phase)}, least squares.

    Returns the cosine and sine parts of X and Y, and the largest residual.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or len(points) < 5:
        raise MeasureError("too few rows for a two-term fit")
    row, held, error = points.T
    design = np.column_stack([np.cos(row), np.sin(row), np.cos(held), np.sin(held)])
    if np.linalg.matrix_rank(design, tol=1e-6) < 4:
        raise MeasureError("the cases do not separate the two phases")
    solution, *_ = np.linalg.lstsq(design, error, rcond=None)
    return solution, float(np.max(np.abs(design @ solution - error)))


def two_term_fit(points):
    """|X|, |Y| and the largest residual of the two-term fit. The ripple is
    small, so its paths add, and |X| + |Y| is the error at the worst pair of
    phases."""
    solution, residual = two_term_solution(points)
    return math.hypot(*solution[:2]), math.hypot(*solution[2:]), residual


def worst_error(points, tolerance=FIT_TOLERANCE):
    """Worst error over both phases: the fit's, or the largest seen if higher."""
    sampling, held, residual = two_term_fit(points)
    fitted = sampling + held
    if residual > tolerance * fitted:
        raise MeasureError(f"fit residual {residual * 1e3:.3f} mV is over "
                           f"{tolerance:.0%} of the fitted {fitted * 1e3:.3f} mV")
    seen = max(abs(p[2]) for p in points)
    return max(fitted, seen), sampling, held, residual


def rejection_db(amplitude, error):
    if error <= 0:
        raise MeasureError("no error at all: the ripple did not reach the run")
    return 20.0 * math.log10(amplitude / error)


def run_cases(deck, folder, root, table, jobs):
    """Run the cases of the deck side by side, each result kept as psrr_CASE.txt."""
    cases = {case: (deck, params, "psrr.txt") for case, params in table.items()}
    for case, result in run_decks(cases, folder, root, jobs).items():
        shutil.copy(result, Path(folder) / f"psrr_{case}.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply rejection at the CDS output")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", help="run every case of this deck first (from the project root)")
    parser.add_argument("--start", type=float, required=True, help="sequencer reset release (s)")
    parser.add_argument("--rows", type=int, required=True, help="rows read in each run")
    parser.add_argument("--skip", type=int, default=1, help="leading rows not judged")
    parser.add_argument("--amplitude", type=float, required=True, help="ripple amplitude (V)")
    parser.add_argument("--jobs", type=int, default=len(GROUPS) * (len(SUPPLIES) + 1),
                        help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise MeasureError("--jobs must be at least 1")
        if args.deck:
            run_cases(args.deck, args.folder, Path.cwd(), cases(args.amplitude), args.jobs)
        errors = ripple_errors(args.folder, args.start, args.rows, args.skip)
        if JUDGED not in errors:
            raise MeasureError("no run with ripple on both supplies")
        if "avdd" in errors:
            errors["row"] = row_supply_errors(errors)
        results = {supply: worst_error(points) for supply, points in errors.items()}
        figures = {supply: rejection_db(args.amplitude, r[0]) for supply, r in results.items()}
    except (MeasureError, OSError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    for supply, (worst, sampling, held, residual) in results.items():
        seen = max(abs(p[2]) for p in errors[supply])
        print(f"* {supply}: sampling term {sampling * 1e3:.3f} mV, held term {held * 1e3:.3f} mV,"
              f" worst {worst * 1e3:.3f} mV, largest seen {seen * 1e3:.3f} mV,"
              f" fit residual {residual * 1e3:.3f} mV")
    print("* row: both supplies minus AVDD alone")
    print_figure("rejection_db", figures[JUDGED])
    for supply in ("avdd", "row"):
        if supply in figures:
            print_figure(f"{supply}_rejection_db", figures[supply])
    return 0


if __name__ == "__main__":
    sys.exit(main())
