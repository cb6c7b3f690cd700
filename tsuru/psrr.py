# -----------------------------------------------------------------------------
# psrr.py: supply ripple at the CDS output, worst level and phases
# -----------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from tsuru.cpu import print_own_cpu
from tsuru.decks import run_decks
from tsuru.frame import READ_DELAY, phase_falls, phase_rises, row_results
from tsuru.waves import MeasureError, print_figure, read_table, value_at

FREQUENCY = 100e3
FIT_TOLERANCE = 0.3
MAX_CONDITION = 10.0
LARGEST_GAP = math.radians(120)
SENSE_FLOOR = 0.1
PIXELS = 16

# The ripple starts from the operating point at time zero, 6 degrees before
# its rising zero crossing, where the 10 kHz well filter's output is already
# on its steady sine. Started at the crossing, vwell would carry a 5 mV
# offset that decays over the filter's 15 us, through every judged row.
RIPPLE_START = 0.0
RIPPLE_PHASE = -6.0

# sense-node swing of each level and the band a row must fall in
LEVELS = {"dark": 0.0, "mid": 0.6, "full": 1.2}
LEVEL_BAND = 0.2

# Ripple cases. Both supplies together, in phase, are judged. Each alone is
# a diagnostic, run by --diagnostics outside the sign-off.
SUPPLIES = {"both": ("ripple", "row_ripple"), "avdd": ("ripple",), "row": ("row_ripple",)}
JUDGED = "both"
DIAGNOSTIC = ("avdd", "row")


def cases(amplitude, supplies=(JUDGED,), clean=True):
    """{case name: deck parameters}: the clean run and one run per supply."""
    common = {"tripple": f"{RIPPLE_START * 1e6:g}u", "ripple_phase": f"{RIPPLE_PHASE:g}"}
    table = {"clean": dict(common)} if clean else {}
    for supply in supplies:
        table[supply] = dict(common, **{name: f"{amplitude:g}" for name in SUPPLIES[supply]})
    return table


def ripple_phase(instant):
    return 2.0 * math.pi * FREQUENCY * (instant - RIPPLE_START) + math.radians(RIPPLE_PHASE)


# -----------------------------------------------------------------------------
# Rows of one run
# -----------------------------------------------------------------------------

def read_run(path, start, rows):
    """Each row read from `start` on: start, last reset, swing, CDS output,
    and the sense node at the signal sample."""
    time, waves = read_table(path, 4 + 2 * PIXELS)
    shs, shr, outr, outs = waves[:4]
    senses = waves[4:4 + PIXELS]
    resets = waves[4 + PIXELS:]
    if not 1 <= rows <= PIXELS:
        raise MeasureError(f"{rows} rows, the column has {PIXELS}")
    try:
        results = row_results(time, shs, shr, outr, outs, senses[:rows], start, READ_DELAY)
    except MeasureError as error:
        raise MeasureError(f"{Path(path).name}: {error}")
    starts = phase_rises(time, shs)
    starts = starts[starts > start][:rows]
    table = []
    for k, result in enumerate(results):
        falls = phase_falls(time, resets[k])
        falls = falls[falls < starts[k]]
        if len(falls) == 0:
            raise MeasureError(f"{Path(path).name}: row {k} has no reset before its read")
        table.append({"row": k, "start": float(starts[k]), "release": float(falls[-1]),
                      "swing": result["swing"], "cds": result["cds"],
                      "low": value_at(time, senses[k], result["signal_at"])})
    return table


def level_of(swing):
    for name, level in LEVELS.items():
        if abs(swing - level) <= LEVEL_BAND:
            return name
    raise MeasureError(f"swing {swing * 1e3:.0f} mV is at no level")


def ripple_rows(clean, rippled, skip, supply):
    """Judged rows of one ripple run against the clean run: level, sampling
    phase, held phase, error and swing."""
    if len(clean) != len(rippled):
        raise MeasureError(f"{supply}: {len(rippled)} rows against {len(clean)} clean")
    rows = []
    for quiet, noisy in zip(clean[skip:], rippled[skip:]):
        for run, name in ((quiet, "clean"), (noisy, supply)):
            if run["low"] < SENSE_FLOOR:
                raise MeasureError(f"{name} row {run['row']}: sense node at {run['low']:.3f} V, "
                                   f"under {SENSE_FLOOR} V")
        level = level_of(quiet["swing"])
        if level_of(noisy["swing"]) != level:
            raise MeasureError(f"{supply} row {noisy['row']}: not at its clean level")
        if abs(noisy["start"] - quiet["start"]) > 5e-9 or abs(noisy["release"] - quiet["release"]) > 5e-9:
            raise MeasureError(f"{supply} row {noisy['row']}: timing differs from the clean run")
        rows.append({"row": noisy["row"], "level": level, "sampling": ripple_phase(noisy["start"]),
                     "held": ripple_phase(noisy["release"]), "error": noisy["cds"] - quiet["cds"],
                     "swing": quiet["swing"], "low": min(quiet["low"], noisy["low"])})
    if not rows:
        raise MeasureError("no judged rows")
    return rows


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def largest_gap(phases):
    """Widest arc of the circle that holds none of the phases (rad)."""
    ordered = np.sort(np.mod(phases, 2.0 * math.pi))
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 2.0 * math.pi])))
    return float(np.max(gaps))


def fit_terms(rows):
    """Error = Re{X_level e^(j sampling)} + Re{Y e^(j held)}, least squares,
    with a sampling term X for each level and one held term Y.

    Returns {level: X}, Y (complex, volts) and each row's residual.
    """
    levels = list(LEVELS)
    for name in levels:
        own = [r for r in rows if r["level"] == name]
        if not own:
            raise MeasureError(f"no {name} rows")
        for key, what in (("sampling", "sampling"), ("held", "last reset")):
            gap = largest_gap([r[key] for r in own])
            if gap > LARGEST_GAP:
                raise MeasureError(f"{name} rows leave {math.degrees(gap):.0f} degrees of the "
                                   f"{what} phase unswept")
    design = np.zeros((len(rows), 2 * len(levels) + 2))
    for i, r in enumerate(rows):
        column = 2 * levels.index(r["level"])
        design[i, column:column + 2] = math.cos(r["sampling"]), math.sin(r["sampling"])
        design[i, -2:] = math.cos(r["held"]), math.sin(r["held"])
    error = np.array([r["error"] for r in rows])
    if len(rows) < design.shape[1] + 2:
        raise MeasureError(f"{len(rows)} rows for {design.shape[1]} unknowns")
    singular = np.linalg.svd(design, compute_uv=False)
    if singular[-1] <= 0 or singular[0] / singular[-1] > MAX_CONDITION:
        raise MeasureError("the rows do not separate the sampling and held phases")
    solution, *_ = np.linalg.lstsq(design, error, rcond=None)
    sampling = {name: complex(*solution[2 * n:2 * n + 2]) for n, name in enumerate(levels)}
    return sampling, complex(*solution[-2:]), design @ solution - error


def fit(rows):
    """{level: |X|}, |Y| and each row's residual, as fit_terms."""
    sampling, held, residuals = fit_terms(rows)
    return {name: abs(term) for name, term in sampling.items()}, abs(held), residuals


def worst_levels(rows, tolerance=FIT_TOLERANCE):
    """{level: (worst, sampling, held, residual, largest seen)}, in volts.

    The phases are independent, so the worst error of a level is its
    sampling and held terms added, or the largest error seen if higher.
    """
    sampling, held, residuals = fit(rows)
    result = {}
    for name, term in sampling.items():
        own = [i for i, r in enumerate(rows) if r["level"] == name]
        fitted = term + held
        residual = float(np.max(np.abs(residuals[own])))
        if residual > tolerance * fitted:
            raise MeasureError(f"{name}: fit residual {residual * 1e3:.3f} mV is over "
                               f"{tolerance:.0%} of the fitted {fitted * 1e3:.3f} mV")
        seen = max(abs(rows[i]["error"]) for i in own)
        result[name] = (max(fitted, seen), term, held, residual, seen)
    return result


def rejection_db(amplitude, error):
    if error <= 0:
        raise MeasureError("no error at all: the ripple did not reach the run")
    return 20.0 * math.log10(amplitude / error)


# -----------------------------------------------------------------------------
# Runs and report
# -----------------------------------------------------------------------------

def run_cases(deck, folder, root, table, jobs):
    """Run the cases of the deck side by side, each result kept as psrr_CASE.txt."""
    runs = {case: (deck, params, "psrr.txt") for case, params in table.items()}
    for case, result in run_decks(runs, folder, root, jobs).items():
        shutil.copy(result, Path(folder) / f"psrr_{case}.txt")


def report(supply, amplitude, rows, levels):
    """Print each level of one supply case, its figures and the worst."""
    worst_name = max(levels, key=lambda name: levels[name][0])
    for name, (worst, sampling, held, residual, seen) in levels.items():
        swings = [r["swing"] for r in rows if r["level"] == name]
        low = min(r["low"] for r in rows if r["level"] == name)
        print(f"* {supply} {name:4s} ({len(swings)} rows, swing {min(swings) * 1e3:6.1f} to "
              f"{max(swings) * 1e3:6.1f} mV, sense node down to {low:.3f} V): "
              f"sampling {sampling * 1e3:.3f} mV, held {held * 1e3:.3f} mV, "
              f"worst {worst * 1e3:.3f} mV ({rejection_db(amplitude, worst):.2f} dB), "
              f"largest seen {seen * 1e3:.3f} mV, fit residual {residual * 1e3:.3f} mV")
    print(f"* {supply}: worst at the {worst_name} rows")
    prefix = "" if supply == JUDGED else f"{supply}_"
    for name, result in levels.items():
        print_figure(f"{prefix}{name}_rejection_db", rejection_db(amplitude, result[0]))
    print_figure(f"{prefix}rejection_db", rejection_db(amplitude, levels[worst_name][0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply rejection at the CDS output")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", help="run the cases of this deck first (from the project root)")
    parser.add_argument("--start", type=float, required=True, help="sequencer reset release (s)")
    parser.add_argument("--rows", type=int, required=True, help="rows read in each run")
    parser.add_argument("--skip", type=int, default=1, help="leading rows not judged")
    parser.add_argument("--amplitude", type=float, required=True, help="ripple amplitude (V)")
    parser.add_argument("--diagnostics", action="store_true",
                        help="ripple on AVDD alone and on the row supply alone, beside a judged run "
                             "already in the folder")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    supplies = DIAGNOSTIC if args.diagnostics else (JUDGED,)
    try:
        if args.jobs < 1:
            raise MeasureError("--jobs must be at least 1")
        if args.deck:
            table = cases(args.amplitude, supplies, clean=not args.diagnostics)
            run_cases(args.deck, folder, Path.cwd(), table, args.jobs)
        clean = read_run(folder / "psrr_clean.txt", args.start, args.rows)
        judged = {}
        for supply in (JUDGED,) + (DIAGNOSTIC if args.diagnostics else ()):
            rippled = read_run(folder / f"psrr_{supply}.txt", args.start, args.rows)
            rows = ripple_rows(clean, rippled, args.skip, supply)
            judged[supply] = (rows, worst_levels(rows))
        for supply, (rows, levels) in judged.items():
            report(supply, args.amplitude, rows, levels)
    except (MeasureError, OSError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    if args.diagnostics:
        apart = max(abs(a["error"] + b["error"] - c["error"]) for a, b, c in
                    zip(judged["avdd"][0], judged["row"][0], judged[JUDGED][0]))
        print(f"* AVDD alone plus the row supply alone departs from both together by at most "
              f"{apart * 1e3:.3f} mV in a row")
    return 0


if __name__ == "__main__":
    status = main()
    print_own_cpu()
    sys.exit(status)
