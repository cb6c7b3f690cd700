# -----------------------------------------------------------------------------
# plots.py: datasheet plots from bench run folders
# -----------------------------------------------------------------------------
# Generator of the doc/*.png plots of the datasheet (make plots). Each plot
# says in its title which run folder it was drawn from.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tsuru import linearity, noise, psrr  # noqa: E402
from tsuru.samples import sample_figures  # noqa: E402
from tsuru.frame import FULL_SCALE, READ_DELAY, row_results  # noqa: E402
from tsuru.settle import phase_window  # noqa: E402
from tsuru.waves import MeasureError, read_table  # noqa: E402

def figure(width=6.0, height=3.4):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# -----------------------------------------------------------------------------
# Ramp nonlinearity
# -----------------------------------------------------------------------------

def ramp_plot(folder, out, start=7.3e-6, rows=10):
    reads = linearity.read_ramp(folder, rows, start)
    swing = np.array([r["swing"] for r in reads])
    cds = np.array([r["cds"] for r in reads])
    slope, offset = linearity.line_fit(swing, cds)
    deviation = cds - (slope * swing + offset)
    fig, axes = figure()
    axes.plot(swing, 100 * deviation / FULL_SCALE, "o-")
    axes.set_xlabel("sense-node swing (V)")
    axes.set_ylabel("deviation from line (% FS)")
    axes.set_title(f"Ramp nonlinearity, {folder.name}, gain {slope:.5f}", fontsize=10)
    save(fig, out / "ramp_nonlinearity.png")


# -----------------------------------------------------------------------------
# One row of the frame
# -----------------------------------------------------------------------------

def row_plot(folder, out, row=2, start=15e-6):
    time, waves = read_table(folder / "frame.txt", 22)
    shs, shr, outr, outs, col, _ = waves[:6]
    senses = waves[6:]
    result = row_results(time, shs, shr, outr, outs, senses, start)[row]
    window = (time > result["signal_at"] - 1.1e-6) & (time < result["reset_at"] + 0.45e-6)
    t = (time[window] - result["signal_at"] + 1.0e-6) * 1e6
    fig, axes = figure()
    axes.plot(t, senses[row][window], label=f"sense {row}")
    axes.plot(t, col[window], label="col", linestyle="--")
    axes.plot(t, outs[window], label="outs")
    axes.plot(t, outr[window], label="outr")
    for name, instant in (("signal sample", result["signal_at"]), ("reset sample", result["reset_at"])):
        axes.axvline((instant - result["signal_at"] + 1.0e-6) * 1e6, color="k", linewidth=0.8)
        axes.annotate(name, ((instant - result["signal_at"] + 1.0e-6) * 1e6, 0.7), rotation=90,
                      fontsize=8, ha="right")
    read = result["reset_at"] + READ_DELAY
    axes.axvline((read - result["signal_at"] + 1.0e-6) * 1e6, color="gray", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from the row start (us)")
    axes.set_ylabel("V")
    axes.set_title(f"Row {row} of the frame, {folder.name}: swing {result['swing'] * 1e3:.1f} mV, "
                   f"CDS {result['cds'] * 1e3:.1f} mV", fontsize=10)
    axes.legend(fontsize=8, loc="center right")
    save(fig, out / "row_waveforms.png")


# -----------------------------------------------------------------------------
# Settling of both samples
# -----------------------------------------------------------------------------

def settle_plot(folder, out, row=1):
    time, (shs, shr, held_signal, held_reset, _, _, sense) = read_table(folder / "settle.txt", 7)
    fig, axes = figure()
    for name, phase, held in (("signal", shs, held_signal), ("reset", shr, held_reset)):
        start, stop = phase_window(time, phase, row)
        window = (time >= start) & (time <= stop)
        error = held[window] - sense[window]
        final = error[-1]
        axes.semilogy((time[window] - start) * 1e6, np.abs(error - final) + 1e-6, label=name)
    axes.axhline(1e-3 * FULL_SCALE, color="k", linewidth=0.8, linestyle="--", label="0.1 % of 1.2 V")
    axes.set_xlabel("time from the phase start (us)")
    axes.set_ylabel("|held - final| (V)")
    axes.set_title(f"Settling of both samples, {folder.name}", fontsize=10)
    axes.legend(fontsize=8)
    save(fig, out / "settling.png")


# -----------------------------------------------------------------------------
# Rejection against ripple phase
# -----------------------------------------------------------------------------

def rejection_plot(folder, out, start=13e-6, rows=5, skip=1, amplitude=0.05):
    errors = psrr.ripple_errors(folder, start, rows, skip)
    points = np.asarray(errors[psrr.JUDGED], dtype=float)
    row, held, error = points.T
    design = np.column_stack([np.cos(row), np.sin(row), np.cos(held), np.sin(held)])
    solution, *_ = np.linalg.lstsq(design, error, rcond=None)
    phase = np.linspace(0, 2 * np.pi, 181)
    fig, axes = figure()
    for group_held in sorted(set(np.round(held, 6))):
        chosen = np.isclose(held, group_held)
        curve = (solution[0] * np.cos(phase) + solution[1] * np.sin(phase)
                 + solution[2] * np.cos(group_held) + solution[3] * np.sin(group_held))
        line, = axes.plot(np.degrees(phase), curve * 1e3, linewidth=0.8)
        axes.plot(np.degrees(row[chosen]) % 360, error[chosen] * 1e3, "o", color=line.get_color(),
                  label=f"reset held at {np.degrees(group_held) % 360:.0f} deg")
    worst, *_ = psrr.worst_error(points)
    axes.axhline(worst * 1e3, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(-worst * 1e3, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("ripple phase at the signal sample (deg)")
    axes.set_ylabel("CDS error (mV)")
    axes.set_title(f"50 mV ripple on AVDD and row supply, {folder.name}: "
                   f"worst {psrr.rejection_db(amplitude, worst):.1f} dB", fontsize=10)
    axes.legend(fontsize=8)
    save(fig, out / "rejection.png")


# -----------------------------------------------------------------------------
# Noise density
# -----------------------------------------------------------------------------

def noise_plot(folder, out):
    f_track, (track, switch) = read_table(folder / "noise_track.txt", 2)
    f_buffer, (buffer, _) = read_table(folder / "noise_buffer.txt", 2)
    fig, axes = figure()
    axes.loglog(f_track, np.abs(track), label="tracking path at Cs")
    axes.loglog(f_track, np.abs(track) * np.sqrt(noise.cds_weight(f_track)), label="same, CDS-weighted")
    axes.loglog(f_buffer, np.abs(buffer), label="one buffer")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density (V/sqrt(Hz))")
    axes.set_title(f"Noise density (.noise estimate), {folder.name}", fontsize=10)
    axes.legend(fontsize=8)
    save(fig, out / "noise_density.png")


# -----------------------------------------------------------------------------
# Mismatch histograms
# -----------------------------------------------------------------------------

def mismatch_plot(folder, out):
    values = sample_figures(folder)
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    count = len(values["gain"])
    left.hist(values["gain"], bins=25)
    left.set_xlabel("column gain (V/V)")
    left.set_ylabel("samples")
    left.set_title(f"gain, mean {values['gain'].mean():.5f}, sigma {values['gain'].std(ddof=1):.5f}",
                   fontsize=9)
    right.hist(values["offset_mv"], bins=25)
    right.set_xlabel("residual offset (mV)")
    right.set_title(f"offset sigma {values['offset_mv'].std(ddof=1):.3f} mV", fontsize=9)
    fig.suptitle(f"{count} mismatch samples, {folder.name}", fontsize=10)
    save(fig, out / "mismatch.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from bench run folders")
    parser.add_argument("--runs", type=Path, required=True, help="signoff sim --out folder")
    parser.add_argument("--mismatch", type=Path, required=True, help="make mismatch --out folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    spec = args.runs / "spec"
    try:
        ramp_plot(spec / "ramp" / args.corner, args.out)
        row_plot(spec / "column" / args.corner, args.out)
        settle_plot(spec / "settle" / args.corner, args.out)
        rejection_plot(spec / "psrr" / args.corner, args.out)
        noise_plot(spec / "noise" / f"{args.corner}_temp_105", args.out)
        mismatch_plot(args.mismatch / "spec" / "gain", args.out)
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
