# -----------------------------------------------------------------------------
# linearity.py: nonlinearity, gain and offset of row reads
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tsuru.frame import FULL_SCALE, phase_rises, row_results
from tsuru.waves import MeasureError, print_figure, read_table, value_at

MIN_READS = 9
SELECT_LEAD = 30e-9
LEAST_STEP = 0.3
ROW_TIME = 2.5e-6


def line_fit(swing, cds):
    """Least-squares line cds = gain * swing + offset."""
    swing = np.asarray(swing, dtype=float)
    cds = np.asarray(cds, dtype=float)
    if len(swing) < 2 or np.ptp(swing) <= 0:
        raise MeasureError("a line needs two distinct swings")
    gain, offset = np.polyfit(swing, cds, 1)
    return float(gain), float(offset)


def nonlinearity_pct(swing, cds, full_scale=FULL_SCALE):
    """Largest deviation from the best-fit line, in % of full scale."""
    gain, offset = line_fit(swing, cds)
    residual = np.asarray(cds) - (gain * np.asarray(swing) + offset)
    return 100.0 * float(np.max(np.abs(residual))) / full_scale


def select_instants(time, shs, results, lead=SELECT_LEAD):
    """Instant just before each row is selected.

    A row is selected on the clock edge that closes its SHS, so the instant
    is `lead` before the last SHS rise ahead of its signal sample.
    """
    rises = phase_rises(time, shs)
    instants = []
    for r in results:
        earlier = rises[(rises < r["signal_at"]) & (rises > r["signal_at"] - 1.2e-6)]
        if len(earlier) == 0:
            raise MeasureError(f"row {r['row']}: no SHS closing before its signal sample")
        instants.append(float(earlier[-1]) - lead)
    return instants


def selection(time, sense, ctail, before, signal_at):
    """Change of the sense node and of ctail from before selection to the signal sample."""
    return (value_at(time, sense, signal_at) - value_at(time, sense, before),
            value_at(time, ctail, signal_at) - value_at(time, ctail, before))


def selection_factor(sense_steps, ctail_steps, least_step=LEAST_STEP):
    """Slope of the sense node's step against ctail's at selection."""
    if len(ctail_steps) < 2 or np.ptp(ctail_steps) < least_step:
        raise MeasureError("the selection factor needs rows whose ctail steps differ by "
                           f"{least_step} V or more")
    return float(np.polyfit(ctail_steps, sense_steps, 1)[0])


def follows_another_row(time, select, results, row_time=ROW_TIME):
    """Fail unless the pixel's select line was released in the row before each read.

    The select devices are PMOS, so a released line is high. A row starts
    1.0 us before its signal sample.
    """
    low, high = float(np.min(select)), float(np.max(select))
    if high - low < 0.5:
        raise MeasureError("select line never switches")
    for r in results:
        row_start = r["signal_at"] - 1.0e-6
        window = (time > row_start - row_time) & (time < row_start)
        if not np.any(select[window] > 0.5 * (low + high)):
            raise MeasureError(f"read {r['row']}: the pixel was not released in the row before")


def read_gain(folder, rows, start):
    """Rows, time, shs, ctail and sense nodes of the gain bench."""
    time, waves = read_table(Path(folder) / "gain.txt", 5 + rows)
    shs, shr, outr, outs, ctail = waves[:5]
    senses = waves[5:]
    return row_results(time, shs, shr, outr, outs, senses, start), time, shs, ctail, senses


def read_ramp(folder, rows, start):
    """Reads of pixel 0 of the ramp bench, each after a read of pixel 1.

    The first row after `start` is pixel 1's.
    """
    time, (shs, shr, outr, outs, select, sense0, sense1) = read_table(Path(folder) / "ramp.txt", 7)
    both = row_results(time, shs, shr, outr, outs, [sense1, sense0] * rows, start)
    reads = both[1::2]
    follows_another_row(time, select, reads)
    return reads


def spanned(results, min_span):
    """Swings and CDS outputs of the reads, whose swings must span min_span."""
    swing = [r["swing"] for r in results]
    cds = [r["cds"] for r in results]
    if np.ptp(swing) < min_span:
        raise MeasureError(f"swings span {np.ptp(swing):.3f} V, less than {min_span} V")
    return swing, cds


def report(results):
    for r in results:
        print(f"* read {r['row']:2d}: swing {r['swing'] * 1e3:8.2f} mV  cds {r['cds'] * 1e3:8.2f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ramp nonlinearity or gain and offset")
    parser.add_argument("mode", choices=["ramp", "gain"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, required=True, help="sequencer reset release (s)")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--min-span", type=float, default=0.0, help="least swing span (V)")
    parser.add_argument("--dark-row", type=int, default=None, help="gain: dark row that follows another")
    args = parser.parse_args(argv)
    try:
        if args.mode == "ramp":
            if args.rows < MIN_READS:
                raise MeasureError(f"{args.rows} reads, {MIN_READS} wanted")
            results = read_ramp(args.folder, args.rows, args.start)
        else:
            if args.dark_row is None or not 1 <= args.dark_row < args.rows:
                raise MeasureError("the dark row must follow another row")
            results, time, shs, ctail, senses = read_gain(args.folder, args.rows, args.start)
        swing, cds = spanned(results, args.min_span)
        report(results)
        if args.mode == "ramp":
            print_figure("inl_pct_fs", nonlinearity_pct(swing, cds))
            return 0

        # gain at the sample instants
        gain, _ = line_fit(swing, cds)

        # offset and kick against the level before selection
        before = select_instants(time, shs, results)
        steps = [selection(time, senses[k], ctail, before[k], results[k]["signal_at"])
                 for k in range(1, args.rows)]
        dark = results[args.dark_row]
        dark_sense = senses[args.dark_row]
        swing_before = value_at(time, dark_sense, dark["reset_at"]) - \
            value_at(time, dark_sense, before[args.dark_row])
        offset = dark["cds"] - swing_before
        factor = selection_factor([s for s, _ in steps], [c for _, c in steps])
        kick = -steps[args.dark_row - 1][0]
    except (MeasureError, OSError) as error:
        print(f"{args.mode}: {error}", file=sys.stderr)
        return 1
    print_figure("select_kick_mv", kick * 1e3)
    print_figure("selection_factor", factor)
    print_figure("gain", gain)
    print_figure("offset_mv", offset * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
