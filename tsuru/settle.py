# -----------------------------------------------------------------------------
# settle.py: settling of the sampled level in each CDS phase
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tsuru.frame import FULL_SCALE, phase_falls, phase_rises
from tsuru.waves import MeasureError, crossings, print_figure, read_table, value_at

ACCURACY = 1e-3
QUIET = 50e-9
STAGE2_LOAD = 0.2
STEP_LEAD = 50e-9


def settling_time(time, wave, start, stop, accuracy=ACCURACY, full_scale=FULL_SCALE,
                  least_step=None, lead=STEP_LEAD):
    """Time from `start` until `wave` stays within accuracy of full scale.

    The final value is the level at `stop`. The step is final minus the
    level farthest from it inside the phase, which at a reset phase is the
    dip to the signal level rather than the level held before. A wave still
    outside the band QUIET before `stop` has not settled.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("phase outside the run")
    final = value_at(time, wave, stop)
    window = (time >= start) & (time <= stop)
    t = time[window]
    deviation = wave[window] - final
    # The step is taken from `lead` before the phase start, because the row
    # is selected on the same clock edge and the sense node moves at once.
    early = (time >= max(start - lead, time[0])) & (time <= stop)
    early_deviation = wave[early] - final
    far = int(np.argmax(np.abs(early_deviation)))
    step = -float(early_deviation[far])
    least_step = 0.5 * full_scale if least_step is None else least_step
    if abs(step) < least_step:
        raise MeasureError(f"step of {step * 1e3:.1f} mV is less than {least_step * 1e3:.0f} mV")
    band = accuracy * full_scale
    outside = np.nonzero(np.abs(deviation) > band)[0]
    settled = float(t[outside[-1] + 1]) if len(outside) else float(t[0])
    if settled > stop - QUIET:
        raise MeasureError("not settled before the phase ends")
    return settled - start, step


def slew_rate(time, wave, start, stop, shares=(0.1, 0.9)):
    """Mean slope (V/s) between two shares of a step inside [start, stop]."""
    first, last = value_at(time, wave, start), value_at(time, wave, stop)
    step = last - first
    if abs(step) < 0.1:
        raise MeasureError("no step to take a slope from")
    edge = 1 if step > 0 else -1
    low = crossings(time, wave, first + shares[0] * step, edge)
    high = crossings(time, wave, first + shares[1] * step, edge)
    low, high = low[low >= start], high[high >= start]
    if len(low) == 0 or len(high) == 0 or high[0] <= low[0]:
        raise MeasureError(f"step does not pass {shares[0]:.0%} and {shares[1]:.0%} in order")
    return abs((shares[1] - shares[0]) * step) / (high[0] - low[0])


def reset_overshoot(time, held, sense, release_drop=0.01):
    """Largest excess of the held level over the sense node while RST is high.

    The count starts once the held level has first fallen below the sense
    node, because the phase opens with the previous row's reset level still
    held. RST is taken to fall where the sense node first drops
    `release_drop` below its highest level, because its feedthrough would
    read as excess.
    """
    excess = held - sense
    below = np.nonzero(excess < 0)[0]
    if len(below) == 0:
        raise MeasureError("the held level never meets the sense node in the reset phase")
    first = int(below[0])
    top = first + int(np.argmax(sense[first:]))
    fallen = np.nonzero(sense[top:] < sense[top] - release_drop)[0]
    stop = top + int(fallen[0]) if len(fallen) else len(sense)
    return float(np.max(excess[first:stop]))


def phase_window(time, phase, index):
    """Start (rise) and end (fall) of the index-th closing of a phase."""
    rises = phase_rises(time, phase)
    falls = phase_falls(time, phase)
    if index >= len(rises):
        raise MeasureError(f"phase closes {len(rises)} times, closing {index} wanted")
    start = rises[index]
    later = falls[falls > start]
    if len(later) == 0:
        raise MeasureError("phase never opens after it closes")
    return float(start), float(later[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of the signal and reset samples")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--row", type=int, required=True, help="closing index of the judged row")
    parser.add_argument("--min-step", type=float, default=None, help="least step (V)")
    args = parser.parse_args(argv)
    try:
        time, (shs, shr, held_signal, held_reset, gate, avdd, sense) = read_table(
            Path(args.folder) / "settle.txt", 7)
        results = {}
        for name, phase, held in (("signal", shs, held_signal), ("reset", shr, held_reset)):
            start, stop = phase_window(time, phase, args.row)
            # against the sense node, so that its own slow drift is no error
            results[name] = settling_time(time, held - sense, start, stop,
                                          least_step=args.min_step)
            window = (time >= start) & (time <= stop)
            if name == "signal":
                slope = slew_rate(time, gate, start, stop)
            else:
                headroom = np.min(avdd[window] - gate[window]) - STAGE2_LOAD
                overshoot = reset_overshoot(time[window], held[window], sense[window])
    except (MeasureError, OSError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, (seconds, step) in results.items():
        print(f"* {name}: step {step * 1e3:.1f} mV settles to 0.1% in {seconds * 1e9:.1f} ns")
    print_figure("gate_slope_v_per_us", slope * 1e-6)
    print_figure("stage2_headroom_mv", headroom * 1e3)
    print_figure("reset_overshoot_mv", overshoot * 1e3)
    print_figure("signal_us", results["signal"][0] * 1e6)
    print_figure("reset_us", results["reset"][0] * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
