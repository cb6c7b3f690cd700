# -----------------------------------------------------------------------------
# loop.py: loop gain, phase and gain margin from Tian probe runs
# -----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tsuru.waves import MeasureError, print_figure, read_table

LOW_FREQUENCY_PHASE = 90.0


def tian_loop_gain(v_run, i_run):
    """Loop gain T from the voltage-injection and current-injection runs.

    Each run gives v(fbin) and i(vprobe) over frequency (Tian, 2001).
    """
    v1, i1 = v_run
    v2, i2 = i_run
    denominator = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1.0 / (1.0 - 1.0 / denominator)


def margins(frequency, loop_gain):
    """Phase margin (deg) at |T| = 1 and gain margin (dB) at -180 deg.

    The loop must start above unity gain, within 90 degrees of zero phase,
    and cross unity once going down.
    Gain margin is taken where the phase lag first passes 180 degrees
    above the crossover, or below it when the lag at the crossover is
    already beyond 180 degrees; with no such point in the sweep it is that
    of the highest frequency swept.
    """
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to unity in the sweep")
    k = below[0]
    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    fraction = (0.0 - log_m[k - 1]) / (log_m[k] - log_m[k - 1])
    # A negative-feedback loop gain starts near 0 degrees (T = +A) and lags
    # from there. Near 180 degrees the feedback has the wrong sign, and no
    # fold of the phase makes that a margin.
    phase = np.unwrap(np.angle(loop_gain))
    start = math.degrees(phase[0])
    if abs(start) > LOW_FREQUENCY_PHASE:
        raise MeasureError(f"loop phase {start:.0f} deg at the lowest frequency, "
                           f"not within {LOW_FREQUENCY_PHASE:.0f} deg of zero")
    phase_cross = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    pm = 180.0 + math.degrees(phase_cross)

    lag = -np.degrees(phase)
    passes = np.nonzero((lag[:-1] < 180.0) & (lag[1:] >= 180.0))[0] + 1
    later = passes[passes >= k]
    if len(later):
        j = later[0]
    elif pm <= 0.0 and len(passes):
        # already past 180 degrees at the crossover: the margin is negative
        j = passes[-1]
    else:
        j = None
    if j is None:
        gm = -20.0 * math.log10(magnitude[-1])
    else:
        share = (180.0 - lag[j - 1]) / (lag[j] - lag[j - 1])
        log_mag = log_m[j - 1] + share * (log_m[j] - log_m[j - 1])
        gm = -20.0 * log_mag
    crossover = 10 ** (log_f[k - 1] + fraction * (log_f[k] - log_f[k - 1]))
    return pm, gm, crossover


def case_margins(folder, case):
    folder = Path(folder)
    f_v, v_run = read_table(folder / f"loop_{case}_v.txt", 2, complex_values=True)
    f_i, i_run = read_table(folder / f"loop_{case}_i.txt", 2, complex_values=True)
    if len(f_v) != len(f_i) or not np.allclose(f_v, f_i):
        raise MeasureError(f"{case}: the two runs have different frequencies")
    return margins(f_v, tian_loop_gain(v_run, i_run))


def cases(folder):
    names = sorted(p.name[len("loop_"):-len("_v.txt")] for p in Path(folder).glob("loop_*_v.txt"))
    if not names:
        raise MeasureError(f"{folder}: no loop_*_v.txt files")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase and gain margin of Tian probe runs")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        results = {case: case_margins(args.folder, case) for case in cases(args.folder)}
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for case, (pm, gm, crossover) in results.items():
        print(f"* {case}: pm {pm:.1f} deg, gm {gm:.1f} dB, crossover {crossover / 1e6:.3g} MHz")
    print_figure("pm_deg", min(r[0] for r in results.values()))
    print_figure("gm_db", min(r[1] for r in results.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
