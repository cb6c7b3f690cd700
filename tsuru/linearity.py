# -----------------------------------------------------------------------------
# linearity.py: nonlinearity, gain and offset of row reads
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tsuru.frame import FULL_SCALE, row_results
from tsuru.waves import MeasureError, print_figure, read_table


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


def read_rows(folder, name, rows, start, same_pixel=False):
    """Row results of a bench file holding shs, shr, outr, outs, sense...

    With same_pixel, every row reads the one sense node in the file.
    """
    count = 5 if same_pixel else 4 + rows
    time, waves = read_table(Path(folder) / name, count)
    shs, shr, outr, outs = waves[:4]
    senses = [waves[4]] * rows if same_pixel else waves[4:]
    return row_results(time, shs, shr, outr, outs, senses, start)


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
    args = parser.parse_args(argv)
    try:
        if args.mode == "ramp":
            results = read_rows(args.folder, "ramp.txt", args.rows, args.start, same_pixel=True)
        else:
            results = read_rows(args.folder, "gain.txt", args.rows, args.start)
        swing = [r["swing"] for r in results]
        cds = [r["cds"] for r in results]
        if np.ptp(swing) < args.min_span:
            raise MeasureError(f"swings span {np.ptp(swing):.3f} V, less than {args.min_span} V")
        report(results)
        if args.mode == "ramp":
            print_figure("inl_pct_fs", nonlinearity_pct(swing, cds))
        else:
            gain, offset = line_fit(swing, cds)
            print_figure("gain", gain)
            print_figure("offset_mv", offset * 1e3)
    except (MeasureError, OSError) as error:
        print(f"{args.mode}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
