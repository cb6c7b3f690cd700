# -----------------------------------------------------------------------------
# frame.py: row swings, CDS outputs and power of a frame
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tsuru.waves import MeasureError, crossings, print_figure, read_table, value_at

FULL_SCALE = 1.2
READ_DELAY = 0.35e-6

# At 105 C dark current alone takes an unlit pixel a few hundred millivolts
# over a frame, so a dark row is one under DARK_SWING. A bright row is one
# over BRIGHT_SWING.
DARK_SWING = 0.4
BRIGHT_SWING = 1.0
ROWS = 16


def phase_falls(time, phase):
    """Falling edges of a logic phase at half its swing."""
    low, high = float(np.min(phase)), float(np.max(phase))
    if high - low < 0.5:
        raise MeasureError("phase signal never switches")
    return crossings(time, phase, 0.5 * (low + high), -1)


def phase_rises(time, phase):
    low, high = float(np.min(phase)), float(np.max(phase))
    if high - low < 0.5:
        raise MeasureError("phase signal never switches")
    return crossings(time, phase, 0.5 * (low + high), 1)


def sample_instants(time, shs, shr, start, rows=ROWS):
    """Signal and reset sample instants of `rows` rows read from `start` on.

    A sample is taken when its phase opens (falls). The reset sample of a
    row must follow its signal sample by 1.0 to 1.2 us.
    """
    signal = phase_falls(time, shs)
    reset = phase_falls(time, shr)
    signal = signal[signal > start][:rows]
    reset = reset[reset > start][:rows]
    if len(signal) < rows or len(reset) < rows:
        raise MeasureError(f"{len(signal)} signal and {len(reset)} reset samples, {rows} wanted")
    gap = reset - signal
    if np.any(gap < 1.0e-6) or np.any(gap > 1.2e-6):
        raise MeasureError("reset sample not 1.0 to 1.2 us after its signal sample")
    return signal, reset


def row_results(time, shs, shr, outr, outs, senses, start, read_delay=READ_DELAY):
    """Swing, CDS output and error of each row, in volts.

    The swing of row k is v(sense k) at its reset sample minus v(sense k)
    at its signal sample; the CDS output is OUTR - OUTS read_delay after
    the reset sample.
    """
    rows = len(senses)
    signal, reset = sample_instants(time, shs, shr, start, rows)
    results = []
    for k, sense in enumerate(senses):
        swing = value_at(time, sense, reset[k]) - value_at(time, sense, signal[k])
        read = reset[k] + read_delay
        cds = value_at(time, outr, read) - value_at(time, outs, read)
        results.append({"row": k, "swing": swing, "cds": cds, "error": cds - swing,
                        "signal_at": signal[k], "reset_at": reset[k]})
    return results


def reset_levels(time, senses, results, release_before=0.43e-6):
    """Sense node level at each release, with the photocurrent droop removed.

    The level is extrapolated back to the release from two points after it,
    because a lit pixel keeps discharging between RST falling and its reset
    sample. RST starts to fall 0.45 us before the reset sample, and the line
    passes VRST plus the reset device's threshold about 20 ns into its 60 ns
    fall. Each 10 ns of error in that instant moves a level by the droop of
    10 ns, 0.9 mV on the brightest row of the column bench.
    """
    levels = []
    for r, sense in zip(results, senses):
        release = r["reset_at"] - release_before
        t1, t2 = release + 0.1e-6, release + 0.4e-6
        v1, v2 = value_at(time, sense, t1), value_at(time, sense, t2)
        levels.append(v1 - (v2 - v1) * (t1 - release) / (t2 - t1))
    return levels


def dark_bright_step(results, levels, share=0.3, least_range=0.3):
    """Mean reset level after bright rows minus that after dark rows (V).

    Dark and bright rows are those within `share` of the frame's swing range
    from its least and largest swing, because at 105 C dark current alone
    gives every pixel a few hundred millivolts.
    """
    swings = [r["swing"] for r in results]
    low, high = min(swings), max(swings)
    if high - low < least_range:
        raise MeasureError("the frame needs dark and bright rows")
    after_dark = [v for w, v in zip(swings, levels) if w <= low + share * (high - low)]
    after_bright = [v for w, v in zip(swings, levels) if w >= high - share * (high - low)]
    return float(np.mean(after_bright) - np.mean(after_dark))


def frame_error_pct(results, full_scale=FULL_SCALE):
    if not results:
        raise MeasureError("no rows")
    return 100.0 * max(abs(r["error"]) for r in results) / full_scale


def judged_rows(results, overexposed=(), min_span=0.0):
    """Rows held to the frame error, without those exposed past full scale.

    The largest judged swing must reach min_span, so a frame whose lights
    fall short of full scale fails.
    """
    for row in overexposed:
        if not 0 <= row < len(results):
            raise MeasureError(f"no row {row} to leave out")
    judged = [r for r in results if r["row"] not in overexposed]
    if not judged:
        raise MeasureError("no rows")
    largest = max(r["swing"] for r in judged)
    if largest < min_span:
        raise MeasureError(f"largest swing {largest:.3f} V, under {min_span} V")
    return judged


def neighbour_error_pct(results, overexposed, full_scale=FULL_SCALE):
    """Largest |error| of the rows next to an overexposed row, in % FS."""
    rows = len(results)
    neighbours = sorted({k + step for k in overexposed for step in (-1, 1)
                         if 0 <= k + step < rows and k + step not in overexposed})
    if not neighbours:
        raise MeasureError("no neighbour of an overexposed row")
    return 100.0 * max(abs(results[k]["error"]) for k in neighbours) / full_scale


def dark_after_error_pct(results, rows, reference, overexposed, full_scale=FULL_SCALE,
                         dark=DARK_SWING, bright=BRIGHT_SWING):
    """Largest |error| of dark rows read right after an overexposed row, in % FS.

    Each error is taken against that of a reference dark row read after a
    bright row, so the offset that every dark row shares drops out.
    """
    if not rows:
        raise MeasureError("no dark row after an overexposed row")
    for k in list(rows) + [reference]:
        if not 1 <= k < len(results):
            raise MeasureError(f"no row {k} with a row before it")
        if abs(results[k]["swing"]) > dark:
            raise MeasureError(f"row {k} is not dark: swing {results[k]['swing'] * 1e3:.1f} mV")
    for k in rows:
        if k - 1 not in overexposed:
            raise MeasureError(f"row {k} does not follow an overexposed row")
    if reference - 1 in overexposed or results[reference - 1]["swing"] < bright:
        raise MeasureError(f"reference row {reference} does not follow a bright row")
    base = results[reference]["error"]
    return 100.0 * max(abs(results[k]["error"] - base) for k in rows) / full_scale


def next_frame_error_pct(next_results, overexposed, full_scale=FULL_SCALE):
    """Largest |error| of the overexposed pixels read in the next frame, in % FS."""
    missing = [k for k in overexposed if k >= len(next_results)]
    if not overexposed or missing:
        raise MeasureError(f"next frame does not read rows {missing or 'any'}")
    return 100.0 * max(abs(next_results[k]["error"]) for k in overexposed) / full_scale


def lowest_level(time, waves, start):
    """Lowest value (V) of any wave from `start` to the end of the run."""
    if not time[0] <= start < time[-1]:
        raise MeasureError("start outside the run")
    window = time >= start
    return float(min(np.min(wave[window]) for wave in waves))


def mean_power(time, supplies, start, stop):
    """Mean power (W) drawn from (voltage, current) pairs over [start, stop].

    Currents are ngspice source branch currents, negative while a source
    delivers.
    """
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("power window outside the run")
    window = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[window], [stop]))
    total = np.zeros_like(t)
    for voltage, current in supplies:
        v = np.interp(t, time, voltage)
        i = np.interp(t, time, current)
        total += -v * i
    return float(np.trapezoid(total, t) / (stop - start))


def well_gap(time, avdd, vwell, start, stop):
    """Largest |avdd - vwell| (V) over [start, stop]."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("well window outside the run")
    window = (time >= start) & (time <= stop)
    return float(np.max(np.abs(avdd[window] - vwell[window])))


def settle_time(time, wave, target, band, stop):
    """Last instant before `stop` at which `wave` is outside target +/- band."""
    window = time <= stop
    outside = np.nonzero(np.abs(wave[window] - target[window]) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == np.count_nonzero(window) - 1:
        raise MeasureError("still outside the band at the end of the window")
    return float(time[outside[-1] + 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frame error and power of the column bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, required=True, help="sequencer reset release (s)")
    parser.add_argument("--init", type=float, required=True, help="reset lines released (s)")
    parser.add_argument("--overexposed", type=int, nargs="+", default=[],
                        help="rows exposed past full scale, not judged")
    parser.add_argument("--next-rows", type=int, default=0,
                        help="rows of the next frame read after the judged one")
    parser.add_argument("--min-span", type=float, default=0.0, help="least largest swing (V)")
    parser.add_argument("--dark-after", type=int, nargs="+", default=[],
                        help="dark rows read right after an overexposed row")
    parser.add_argument("--dark-reference", type=int, default=None,
                        help="dark row read after a full-scale row")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        time, waves = read_table(folder / "frame.txt", 6 + ROWS)
        shs, shr, outr, outs, col, vrst = waves[:6]
        senses = waves[6:]
        powerup = settle_time(time, col, vrst, 0.01, args.init)
        reads = row_results(time, shs, shr, outr, outs, senses + senses[:args.next_rows], args.start)
        results, next_results = reads[:ROWS], reads[ROWS:]
        for r in next_results:
            r["row"] -= ROWS
        judged = judged_rows(results, args.overexposed, args.min_span)
        if args.overexposed:
            neighbours = neighbour_error_pct(results, args.overexposed)
            floor = lowest_level(time, senses, args.start)
        if args.next_rows:
            next_frame = next_frame_error_pct(next_results, args.overexposed)
        if args.dark_after:
            if args.dark_reference is None:
                raise MeasureError("dark rows after overexposed ones need a reference row")
            dark_after = dark_after_error_pct(results, args.dark_after, args.dark_reference,
                                              args.overexposed)
        levels = reset_levels(time, [senses[r["row"]] for r in judged], judged)
        p_time, p_waves = read_table(folder / "power.txt", 4)
        frame_stop = reads[-1]["reset_at"] + 0.4e-6
        power = mean_power(p_time, [(p_waves[0], p_waves[1]), (p_waves[2], p_waves[3])],
                           args.start, frame_stop)
        w_time, (avdd, vwell) = read_table(folder / "well.txt", 2)
        gap = well_gap(w_time, avdd, vwell, args.start, frame_stop)
    except (MeasureError, OSError, ValueError) as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    for frame_name, rows in (("", results), ("next frame, ", next_results)):
        for r in rows:
            note = "  past full scale, not judged" if r["row"] in args.overexposed and not frame_name else ""
            print(f"* {frame_name}row {r['row']:2d}: swing {r['swing'] * 1e3:8.2f} mV"
                  f"  cds {r['cds'] * 1e3:8.2f} mV  error {r['error'] * 1e3:7.2f} mV{note}")
    print(f"* power-up: column within 10 mV of VRST {powerup * 1e6:.2f} us after the ramp starts")
    print_figure("powerup_us", powerup * 1e6)
    print_figure("well_gap_mv", gap * 1e3)
    print_figure("reset_dark_bright_mv", 1e3 * dark_bright_step(judged, levels))
    print_figure("frame_err_pct", frame_error_pct(judged))
    print_figure("largest_swing_mv", 1e3 * max(r["swing"] for r in judged))
    if args.overexposed:
        print_figure("overexposed_cds_mv", 1e3 * min(results[k]["cds"] for k in args.overexposed))
        print_figure("sense_floor_mv", 1e3 * floor)
        print_figure("neighbour_err_pct", neighbours)
    if args.next_rows:
        print_figure("next_frame_err_pct", next_frame)
    if args.dark_after:
        print_figure("dark_after_overexposed_pct", dark_after)
    print_figure("power_uw", power * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
