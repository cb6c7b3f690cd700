# -----------------------------------------------------------------------------
# model.py: block-run fit, model runs and transistor gain
# -----------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tsuru.cpu import print_own_cpu
from tsuru.decks import run_decks
from tsuru.frame import FULL_SCALE, phase_falls, phase_rises
from tsuru.linearity import line_fit, nonlinearity_pct, read_gain, spanned
from tsuru.settle import slew_rate
from tsuru.waves import MeasureError, print_figure, read_table, value_at

BLOCKS_DECK = "benches/model/blocks.sp"
GAIN_DECK = "benches/gain.sp"
GAIN_START = 2.7e-6
GAIN_ROWS = 3
GAIN_SPAN = 1.0

SOURCES = ["rtl/cds_sequencer.sv", "benches/logic/column_logic.sv", "model/column_model.sv"]
RAMP_STEPS = 256
ROWS = 16
RAMP_LOG_LINES = 400

# Read instants of the block run after each phase fall: the held sample
# before the column leaves the signal level, the sample once the column
# step has passed, and the read, 1.45 us after the fall as in the column.
HELD = 80e-9
SETTLED = 0.6e-6
READ = 1.45e-6
RESET_READ = 0.4e-6
MIN_READS = 5
FIRST_READ = 3e-6

# Reads whose held sample rose by more than STEP_UP fit the memory term,
# and reads below CLIP_LEVEL the column's floor.
STEP_UP = 0.05
MIN_STEPS_UP = 3
KNEE_GRID = 0.005
CLIP_LEVEL = 0.0
LEAST_CLIP = 0.05

# Settling fits: the slew between SLEW_SHARES of a step wider than
# LEAST_SLEW_STEP, and the time constant where the error of a step lies
# between the band edges, as shares of the step. A column step down starts
# with the charge shared with the sampling capacitor, up to a third of the
# step, so the slew is taken past it.
LEAST_SLEW_STEP = 0.5
SLEW_SHARES = (0.4, 0.7)
TAU_BAND = (3e-4, 2e-2)
TRACK_BAND = (1e-3, 3e-2)

# Lit pixels are read over BLOOM_WINDOW, ahead of the last read, whose long
# clip and clamp pulse kick them by up to 50 mV through their input devices.
# The means of the window's two halves must agree to BLOOM_DRIFT.
BLOOM_WINDOW = (35.5e-6, 45.5e-6)
BLOOM_DRIFT = 1e-3
MIN_BLOOM_PIXELS = 3

# The clamp's floor is the column over the ECLIPSE_WINDOW before its drive
# falls, flat to ECLIPSE_FLAT, and the column has left it once it is
# ECLIPSE_DEPART under.
ECLIPSE_WINDOW = (150e-9, 10e-9)
ECLIPSE_FLAT = 2e-3
ECLIPSE_DEPART = 0.02


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def polynomial(x, y, degree):
    """Least-squares coefficients, constant first, and the largest residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < degree + 2 or np.ptp(x) <= 0:
        raise MeasureError(f"a degree-{degree} fit needs {degree + 2} distinct points")
    coefficients = np.polyfit(x, y, degree)
    residual = float(np.max(np.abs(np.polyval(coefficients, x) - y)))
    return [float(c) for c in coefficients[::-1]], residual


def slope_at(coefficients, x):
    return sum(k * c * x ** (k - 1) for k, c in enumerate(coefficients) if k > 0)


def settling_tau(time, wave, start, stop, band=TAU_BAND):
    """Time constant (s) of the exponential tail of a step, from the error
    against the final value while it lies inside the band."""
    before, final = value_at(time, wave, start), value_at(time, wave, stop)
    step = abs(final - before)
    if step <= 0:
        raise MeasureError("no step to settle")
    window = (time >= start) & (time <= stop)
    t, error = time[window], np.abs(wave[window] - final) / step
    inside = (error > band[0]) & (error < band[1])
    last = np.nonzero(error >= band[1])[0]
    if len(last):
        inside &= np.arange(len(t)) > last[-1]
    if np.count_nonzero(inside) < 5:
        raise MeasureError("too few points in the settling band")
    rate = np.polyfit(t[inside], np.log(error[inside]), 1)[0]
    if rate >= 0:
        raise MeasureError("the error grows inside the settling band")
    return -1.0 / rate


def tracking_tau(time, source, follower, windows, band=TRACK_BAND):
    """Time constant (s) of a follower from its rate against its error,
    d(follower)/dt = (source - follower) / tau, over the windows."""
    errors, rates = [], []
    for start, stop in windows:
        window = (time >= start) & (time <= stop)
        t, s, f = time[window], source[window], follower[window]
        if len(t) < 3:
            continue
        rate = np.gradient(f, t)
        error = s - f
        inside = (np.abs(error) > band[0]) & (np.abs(error) < band[1])
        errors.append(error[inside])
        rates.append(rate[inside])
    errors = np.concatenate(errors) if errors else np.array([])
    rates = np.concatenate(rates) if rates else np.array([])
    if len(errors) < 5 or np.ptp(errors) <= 0:
        raise MeasureError("too few tracking points")
    slope = float(np.sum(errors * rates) / np.sum(errors * errors))
    if slope <= 0:
        raise MeasureError("follower moves away from its source")
    return 1.0 / slope


def read_instants(time, phase, first=FIRST_READ):
    falls = phase_falls(time, phase)
    rises = phase_rises(time, phase)
    falls = falls[falls > first]
    rises = rises[rises > first]
    if len(falls) <= MIN_READS or len(rises) != len(falls) or np.any(rises >= falls):
        raise MeasureError(f"{len(falls)} reads, over {MIN_READS} wanted, each with its phase")
    return rises, falls


def memory_fit(level, up, error):
    """Pedestal polynomial and memory term fitted together,
    error = p0 + p1 v + p2 v^2 + memory * max(0, up - knee), with the knee
    taken from a grid below the second largest upward step."""
    level, up, error = (np.asarray(x, dtype=float) for x in (level, up, error))
    steps = np.sort(up[up > STEP_UP])
    if len(steps) < MIN_STEPS_UP:
        raise MeasureError(f"{len(steps)} reads after an upward step, {MIN_STEPS_UP} wanted")
    if len(level) < 5 or np.ptp(level) <= 0:
        raise MeasureError("too few reads for the pedestal and memory fit")
    best = None
    for knee in np.arange(0.0, steps[-2], KNEE_GRID):
        columns = np.column_stack([np.ones_like(level), level, level ** 2,
                                   np.maximum(up - knee, 0.0)])
        coefficients = np.linalg.lstsq(columns, error, rcond=None)[0]
        residual = float(np.max(np.abs(columns @ coefficients - error)))
        if best is None or residual < best[0]:
            best = (residual, float(knee), [float(c) for c in coefficients])
    residual, knee, coefficients = best
    return coefficients[:3], coefficients[3], knee, residual


def bloom_fit(time, senses, currents):
    """Reset device current BLOOM_CURRENT exp(-v / BLOOM_SLOPE) from the
    levels where lit nodes settle, each carrying its photocurrent. Returns
    the current at 0 V (A), the slope (V), the levels and the largest
    residual (V)."""
    if len(senses) < MIN_BLOOM_PIXELS or len(senses) != len(currents):
        raise MeasureError(f"{len(senses)} lit pixels, {MIN_BLOOM_PIXELS} wanted, each with its current")
    start, stop = BLOOM_WINDOW
    middle = 0.5 * (start + stop)
    window = (time >= start) & (time <= stop)
    first, second = window & (time < middle), window & (time >= middle)
    if np.count_nonzero(first) < 2 or np.count_nonzero(second) < 2:
        raise MeasureError(f"the run does not span {start * 1e6:.0f} to {stop * 1e6:.0f} us")
    levels, lights = [], []
    for sense, current in zip(senses, currents):
        drift = abs(np.mean(sense[second]) - np.mean(sense[first]))
        if drift > BLOOM_DRIFT:
            raise MeasureError(f"a lit node still moves {1e3 * drift:.1f} mV over "
                               f"{start * 1e6:.0f} to {stop * 1e6:.0f} us")
        light = float(np.mean(current[window]))
        if light <= 0:
            raise MeasureError("a lit pixel carries no photocurrent")
        levels.append(float(np.mean(sense[window])))
        lights.append(light)
    if np.ptp(np.log(lights)) < 1.0:
        raise MeasureError("the photocurrents span under one e-fold")
    (offset, slope), residual = polynomial(np.log(lights), levels, 1)
    if slope >= 0:
        raise MeasureError("a brighter node settles higher")
    return math.exp(-offset / slope), -slope, levels, residual


def eclipse_fit(time, col, drive, sense, fall):
    """Floor (V) of the anti-eclipse clamp and the time (s) that it holds
    the column after its drive falls, from one pulse while the sense node
    lies under the floor. The fall of the column's own slew `fall` (V/s) to
    the departure level is taken off the hold."""
    rises, falls = phase_rises(time, drive), phase_falls(time, drive)
    rises, falls = rises[rises > FIRST_READ], falls[falls > FIRST_READ]
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"{len(rises)} clamp pulses, one wanted")
    release = float(falls[0])
    window = (time >= release - ECLIPSE_WINDOW[0]) & (time <= release - ECLIPSE_WINDOW[1])
    if np.count_nonzero(window) < 3:
        raise MeasureError("too few points on the clamp's floor")
    if np.ptp(col[window]) > ECLIPSE_FLAT:
        raise MeasureError(f"the column moves {1e3 * np.ptp(col[window]):.1f} mV on the clamp's floor")
    floor = float(np.mean(col[window]))
    if np.max(sense[window]) > floor - LEAST_CLIP:
        raise MeasureError("the sense node is not under the clamp's floor")
    under = np.nonzero((time > release) & (col < floor - ECLIPSE_DEPART))[0]
    if len(under) == 0:
        raise MeasureError("the column does not leave the clamp's floor")
    departure = float(time[under[0]])
    if value_at(time, sense, departure) > floor - LEAST_CLIP:
        raise MeasureError("the sense node rises before the column leaves the clamp's floor")
    return floor, departure - release - ECLIPSE_DEPART / fall


def fit_blocks(path):
    """Model parameters and diagnostics from the block run."""
    time, waves = read_table(path, 16)
    phase, sense, col, cs, out, clk, sense1, vrst, rst1, eclipse = waves[:10]
    lit, lights = waves[10:13], waves[13:]
    rises, falls = read_instants(time, phase)

    # The warm-up read follows the power-up, not a read, and reads below
    # CLIP_LEVEL only set the column's floor.
    levels = np.array([value_at(time, sense, t) for t in falls])
    clipped = [k for k in range(len(falls)) if levels[k] < CLIP_LEVEL]
    reads = [k for k in range(1, len(falls)) if levels[k] >= CLIP_LEVEL]
    if len(reads) < MIN_READS or not clipped:
        raise MeasureError(f"{len(reads)} reads and {len(clipped)} below {CLIP_LEVEL} V, "
                           f"{MIN_READS} and one wanted")

    def at(wave, offset, which=reads):
        return np.array([value_at(time, wave, falls[k] + offset) for k in which])

    # column foot at the signal samples
    foot, foot_residual = polynomial(at(sense, 0.0), at(col, 0.0), 2)

    # column floor
    floor = float(np.mean(at(col, 0.0, clipped)))
    clip_levels = levels[clipped]
    if np.any(floor - np.polyval(foot[::-1], clip_levels) < LEAST_CLIP):
        raise MeasureError(f"the column at {floor:.3f} V does not clip at {clip_levels} V")

    # switch delay after the phase
    clk_falls = phase_falls(time, clk)
    aperture = []
    for t in falls:
        later = clk_falls[(clk_falls > t) & (clk_falls < t + 50e-9)]
        if len(later) == 0:
            raise MeasureError("the switch drive does not fall within 50 ns of its phase")
        aperture.append(later[0] - t)

    # droop once the column is still
    tracked = at(cs, 0.0)
    before = np.array([value_at(time, cs, rises[k]) for k in reads])
    up = tracked - before
    held, settled, late = at(cs, HELD), at(cs, SETTLED), at(cs, READ)
    droop, _ = polynomial(settled, (late - settled) / (READ - SETTLED) * 1e-6, 1)

    def drooped(start, stop):
        return np.polyval(droop[::-1], tracked) * (stop - start) * 1e6

    # share of the column step that passes the open switch, from the reads
    # after a level step down or none
    col_step = at(col, SETTLED) - at(col, HELD)
    still = up <= STEP_UP
    if np.ptp(col_step[still]) < 0.5:
        raise MeasureError("column steps after the samples differ by under 0.5 V")
    feedthrough = float(np.polyfit(col_step[still],
                                   (settled - held - drooped(HELD, SETTLED))[still], 1)[0])

    # pedestal and memory of an upward step, over every read
    pedestal, memory, knee, pedestal_residual = memory_fit(
        tracked, up, settled - tracked - feedthrough * col_step - drooped(0.0, SETTLED))

    # buffer on the held samples
    buffer, buffer_residual = polynomial(np.concatenate([settled, late]),
                                         np.concatenate([at(out, SETTLED), at(out, READ)]), 2)

    # dynamics: column steps up to the reset level after each sample and
    # down at each row start, the switch and the buffer from the row start
    steps_up = [(falls[k] + 0.1e-6, falls[k] + 1.0e-6) for k in reads]
    steps_down = [(rises[k], rises[k] + 0.9e-6) for k in reads]

    def big(steps):
        return [(a, b) for a, b in steps
                if abs(value_at(time, col, b) - value_at(time, col, a)) > LEAST_SLEW_STEP]

    if not big(steps_up) or not big(steps_down):
        raise MeasureError("no column step wider than the slew fit needs")
    rise = np.median([slew_rate(time, col, a, b, SLEW_SHARES) for a, b in big(steps_up)])
    fall = np.median([slew_rate(time, col, a, b, SLEW_SHARES) for a, b in big(steps_down)])
    foot_tau = np.median([settling_tau(time, col, a, b) for a, b in big(steps_up) + big(steps_down)])
    switch_tau = tracking_tau(time, col, cs, [(rises[k], rises[k] + 0.5e-6) for k in reads])
    target = np.polyval(buffer[::-1], cs)
    buffer_tau = tracking_tau(time, target, out, [(rises[k], rises[k] + 0.9e-6) for k in reads])

    # The buffer's slew is taken on its upward steps, the ones that its
    # memory term follows.
    out_steps = [(rises[k], rises[k] + 0.9e-6) for k in reads
                 if value_at(time, out, rises[k] + 0.9e-6) - value_at(time, out, rises[k])
                 > LEAST_SLEW_STEP]
    if not out_steps:
        raise MeasureError("no upward output step wider than the slew fit needs")
    buffer_slew = np.median([slew_rate(time, out, a, b, SLEW_SHARES) for a, b in out_steps])

    # pixel reset level after release
    release = phase_falls(time, rst1)
    if len(release) != 1:
        raise MeasureError(f"{len(release)} reset releases of pixel 1, one wanted")
    reset_drop = value_at(time, vrst, release[0] + RESET_READ) - \
        value_at(time, sense1, release[0] + RESET_READ)

    # anti-blooming and anti-eclipse clamps
    bloom_current, bloom_slope, bloom_levels, bloom_residual = bloom_fit(time, lit, lights)
    eclipse_floor, eclipse_hold = eclipse_fit(time, col, eclipse, sense, fall)

    parameters = {
        "RESET_DROP": reset_drop,
        "BLOOM_CURRENT": bloom_current, "BLOOM_SLOPE": bloom_slope,
        "FOOT_0": foot[0], "FOOT_1": foot[1], "FOOT_2": foot[2],
        "FOOT_TAU_NS": foot_tau * 1e9,
        "FOOT_RISE": rise * 1e-6, "FOOT_FALL": fall * 1e-6,
        "COL_FLOOR": floor,
        "ECLIPSE_FLOOR": eclipse_floor, "ECLIPSE_HOLD_NS": eclipse_hold * 1e9,
        "APERTURE_NS": float(np.mean(aperture)) * 1e9,
        "SWITCH_TAU_NS": switch_tau * 1e9,
        "PEDESTAL_0": pedestal[0], "PEDESTAL_1": pedestal[1], "PEDESTAL_2": pedestal[2],
        "HOLD_MEMORY": memory, "MEMORY_KNEE": knee,
        "FEEDTHROUGH": feedthrough,
        "DROOP_0": droop[0], "DROOP_1": droop[1],
        "BUFFER_0": buffer[0], "BUFFER_1": buffer[1], "BUFFER_2": buffer[2],
        "BUFFER_TAU_NS": buffer_tau * 1e9,
        "BUFFER_SLEW": buffer_slew * 1e-6,
    }
    middle = 0.75
    figures = {
        "foot_gain": slope_at(foot, middle),
        "col_floor_mv": 1e3 * floor,
        "pedestal_mv": 1e3 * float(np.polyval(pedestal[::-1], middle)),
        "pedestal_slope_ppm": 1e6 * slope_at(pedestal, middle),
        "hold_memory_ppm": 1e6 * memory,
        "memory_knee_mv": 1e3 * knee,
        "step_error_uv": 1e6 * memory * max(float(np.max(up)) - knee, 0.0),
        "buffer_gain": slope_at(buffer, middle),
        "feedthrough_ppm": 1e6 * feedthrough,
        "droop_uv_us": 1e6 * float(np.polyval(droop[::-1], middle)),
        "fit_residual_uv": 1e6 * max(foot_residual, pedestal_residual, buffer_residual),
        "bloom_floor_mv": 1e3 * min(bloom_levels),
        "bloom_slope_mv_decade": 1e3 * bloom_slope * math.log(10),
        "bloom_residual_mv": 1e3 * bloom_residual,
        "eclipse_floor_mv": 1e3 * eclipse_floor,
        "eclipse_hold_ns": 1e9 * eclipse_hold,
    }
    return parameters, figures


def write_fit(parameters, path, corner):
    lines = [f"// fit.svh: block-run fit at {corner}, written by tsuru.model", ""]
    width = max(len(name) for name in parameters)
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name}: no finite value")
        lines.append(f"localparam real {name:<{width}} = {value:.9e};")
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def run_model(folder, root, bench="model_bench"):
    """Compile and run a bench of benches/model on the model in folder, which
    holds fit.svh if the bench includes it. Returns its table."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / bench
    compile_log = folder / "iverilog.log"
    command = ["iverilog", "-g2012", "-s", bench, "-I", str(folder), "-o", str(program)]
    command += [str(Path(root) / source) for source in SOURCES]
    command.append(str(Path(root) / "benches/model" / f"{bench}.sv"))
    with open(compile_log, "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise MeasureError(f"iverilog failed, see {compile_log}")
    table = folder / f"{bench}.txt"
    table.unlink(missing_ok=True)
    with open(folder / "vvp.log", "w") as log:
        status = subprocess.run(["vvp", "-n", str(program), f"+table={table}"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not table.is_file():
        raise MeasureError(f"{bench} failed, see {folder / 'vvp.log'}")
    return table


def read_reads(path, values):
    """(frame, row, value ...) of each line of a bench's read table, with
    `values` finite numbers after the frame and row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    reads = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if number == 1 and line.startswith("frame"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2 + values:
                raise ValueError
            read = (int(fields[0]), int(fields[1])) + tuple(float(x) for x in fields[2:])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a read: {line[:60]!r}")
        if not all(math.isfinite(x) for x in read[2:]):
            raise MeasureError(f"{path}:{number}: non-finite read")
        reads.append(read)
    return reads


def read_model(path):
    """{frame: [(row, swing, cds)]} of the model bench's table."""
    frames = {}
    for frame, row, swing, cds in read_reads(path, 2):
        frames.setdefault(frame, []).append((row, swing, cds))
    return frames


def model_figures(frames):
    """Gain and nonlinearity of the ramp frames, error of the row frame, and
    gain over the first GAIN_ROWS reads of the last frame, the gain bench's
    rows in its order."""
    ramp_frames = RAMP_STEPS // ROWS
    expected = list(range(ramp_frames + 3))
    if sorted(frames) != expected:
        raise MeasureError(f"frames {sorted(frames)}, {expected} wanted")
    for frame, reads in frames.items():
        if sorted(r for r, _, _ in reads) != list(range(ROWS)):
            raise MeasureError(f"frame {frame}: rows missing or repeated")
    ramp = [read for frame in range(1, ramp_frames + 1) for read in frames[frame]]
    swing = [s for _, s, _ in ramp]
    cds = [c for _, _, c in ramp]
    if np.ptp(swing) < FULL_SCALE:
        raise MeasureError(f"the ramp spans {np.ptp(swing):.3f} V, under {FULL_SCALE} V")
    gain, offset = line_fit(swing, cds)
    rows = frames[ramp_frames + 1]
    frame_error = 100.0 * max(abs(c - s) for _, s, c in rows) / FULL_SCALE
    gain_rows = sorted(frames[ramp_frames + 2])[:GAIN_ROWS]
    gain_swing = [s for _, s, _ in gain_rows]
    if np.ptp(gain_swing) < GAIN_SPAN:
        raise MeasureError(f"the gain rows span {np.ptp(gain_swing):.3f} V, under {GAIN_SPAN} V")
    row_gain = line_fit(gain_swing, [c for _, _, c in gain_rows])[0]
    return {"gain": gain, "offset_mv": 1e3 * offset,
            "inl_ppm_fs": 1e4 * nonlinearity_pct(swing, cds), "frame_err_pct": frame_error,
            "row_gain": row_gain}


def read_ramp(path):
    """[(exposure, swing, cds)] of the ramp bench's table past its dark frame,
    in ramp order."""
    reads = sorted(read for read in read_reads(path, 3) if read[0] > 0)
    if len(reads) != RAMP_STEPS:
        raise MeasureError(f"{path}: {len(reads)} ramp reads, {RAMP_STEPS} wanted")
    return [read[2:] for read in reads]


def fold_back(exposure, cds, full_scale=FULL_SCALE):
    """Exposure at which the output, having reached full scale, falls back
    under it, interpolated between reads, or None if it stays at or above."""
    exposure = np.asarray(exposure, dtype=float)
    cds = np.asarray(cds, dtype=float)
    if np.any(np.diff(exposure) <= 0):
        raise MeasureError("exposures do not rise")
    reached = np.nonzero(cds >= full_scale)[0]
    if len(reached) == 0:
        raise MeasureError(f"the output never reaches {full_scale} V")
    under = np.nonzero(cds[reached[0]:] < full_scale)[0]
    if len(under) == 0:
        return None
    k = reached[0] + under[0]
    share = (cds[k - 1] - full_scale) / (cds[k - 1] - cds[k])
    return float(exposure[k - 1] + share * (exposure[k] - exposure[k - 1]))


def ramp_figures(reads, full_scale=FULL_SCALE):
    """Exposure at which the output reaches full scale, its peak and the
    lowest output from the peak to the top of the ramp, and gain and
    nonlinearity of the reads up to one full scale of exposure, against the
    exposure in volts. An output that folds back under full scale fails."""
    exposure = np.array([e for e, _, _ in reads], dtype=float)
    cds = np.array([c for _, _, c in reads], dtype=float)
    inside = [(e * full_scale, c) for e, _, c in reads if e <= 1.0]
    if len(inside) < MIN_READS:
        raise MeasureError(f"{len(inside)} reads inside full scale, {MIN_READS} wanted")
    folded = fold_back(exposure, cds, full_scale)
    if folded is not None:
        raise MeasureError(f"the output folds back under {full_scale} V at {folded:.3f} full scales")
    k = int(np.nonzero(cds >= full_scale)[0][0])
    reached = float(exposure[k])
    if k > 0:
        share = (full_scale - cds[k - 1]) / (cds[k] - cds[k - 1])
        reached = float(exposure[k - 1] + share * (exposure[k] - exposure[k - 1]))
    peak = int(np.argmax(cds))
    lowest = peak + int(np.argmin(cds[peak:]))
    level = [v for v, _ in inside]
    output = [c for _, c in inside]
    return {"full_scale_fs": reached,
            "lowest_past_v": float(cds[lowest]),
            "lowest_past_fs": float(exposure[lowest]),
            "top_fs": float(exposure[-1]),
            "peak_v": float(cds[peak]),
            "peak_fs": float(exposure[peak]),
            "inside_reads": len(inside),
            "gain": line_fit(level, output)[0],
            "inl_pct_fs": nonlinearity_pct(level, output, full_scale)}


def write_ramp_log(reads, figures, path):
    lines = ["# model_ramp.log: written by make model-ramp, generator python3 -m tsuru.model "
             "--ramp with benches/model/ramp_bench.sv",
             "# Real-number model alone at its default (tt block-run) parameters, no transistor run.",
             "# Exposure in full scales of 1.2 V over one 16-row frame of 40 us on 74.3 fF,",
             "# light held through the read. Swing is the sense node's, reset sample minus",
             "# signal sample, and cds is OUTR - OUTS. Past full scale the reset device holds",
             "# the sense node above forward bias and the anti-eclipse clamp holds the reset",
             "# sample at its floor, so the output must not fold back under 1.2 V.",
             "#",
             "# exposure_fs    swing_v       cds_v"]
    lines += [f"{e:12.5f} {s:11.6f} {c:11.6f}" for e, s, c in reads]
    lines += ["#",
              f"# full scale reached      {figures['full_scale_fs']:.3f} full scales, "
              f"no fold-back to {figures['top_fs']:.0f} full scales",
              f"# peak output             {figures['peak_v']:.4f} V at "
              f"{figures['peak_fs']:.3f} full scales",
              f"# lowest after the peak   {figures['lowest_past_v']:.4f} V at "
              f"{figures['lowest_past_fs']:.3f} full scales",
              f"# inside full scale       {figures['inside_reads']} reads, gain "
              f"{figures['gain']:.6f}, nonlinearity {figures['inl_pct_fs']:.4f} % FS"]
    if len(lines) > RAMP_LOG_LINES:
        raise MeasureError(f"the ramp log takes {len(lines)} lines, over {RAMP_LOG_LINES}")
    Path(path).write_text("\n".join(lines) + "\n")


def transistor_gain(folder, start=GAIN_START, rows=GAIN_ROWS, span=GAIN_SPAN):
    """Column gain of the gain bench's run in folder, as its own post reads it."""
    return line_fit(*spanned(read_gain(folder, rows, start)[0], span))[0]


def gain_error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError("transistor gain not positive")
    return 100.0 * abs(model - transistor) / transistor


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def ramp_main(log, folder, root):
    try:
        reads = read_ramp(run_model(folder, root, "ramp_bench"))
        figures = ramp_figures(reads)
        write_ramp_log(reads, figures, log)
    except (MeasureError, OSError) as error:
        print(f"model ramp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print_figure(name, value)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model fit from block runs, against the transistors")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--ramp", metavar="LOG", help="run the exposure ramp on the model alone")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    root = Path.cwd()
    if args.ramp:
        return ramp_main(args.ramp, folder, root)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    try:
        cases = {"blocks": (BLOCKS_DECK, {}, "blocks.txt"),
                 "gain": (GAIN_DECK, {}, "gain.txt")}
        results = run_decks(cases, folder, root, args.jobs)
        parameters, fitted = fit_blocks(results["blocks"])
        write_fit(parameters, folder / "fit.svh", corner)
        model = model_figures(read_model(run_model(folder, root)))
        transistor = transistor_gain(results["gain"].parent)
        error = gain_error_pct(model["row_gain"], transistor)
        ramp_error = gain_error_pct(model["gain"], transistor)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"* {name:<15} {value: .6e}")
    for name, value in fitted.items():
        print_figure(name, value)
    print_figure("transistor_gain", transistor)
    print_figure("model_gain", model["gain"])
    print_figure("model_row_gain", model["row_gain"])
    print_figure("model_offset_mv", model["offset_mv"])
    print_figure("inl_ppm_fs", model["inl_ppm_fs"])
    print_figure("frame_err_pct", model["frame_err_pct"])
    print_figure("gain_diff_ppm", 1e6 * (model["row_gain"] - transistor))
    print_figure("ramp_gain_err_pct", ramp_error)
    print_figure("gain_err_pct", error)
    return 0


if __name__ == "__main__":
    status = main()
    print_own_cpu()
    sys.exit(status)
