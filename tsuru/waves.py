# -----------------------------------------------------------------------------
# waves.py: ngspice wrdata tables and waveform helpers
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A bench output that cannot be measured."""


def read_table(path, count, complex_values=False):
    """Read a wrdata file of `count` vectors into (scale, [vector, ...]).

    ngspice writes each vector with its own scale column, as (x, value) or
    (x, real, imaginary); a `set wr_singlescale` file has one x column.
    A header line of names is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 1 and not rows:
                continue
            raise MeasureError(f"{path}:{number}: not a number row: {line[:60]!r}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")

    per_vector = 3 if complex_values else 2
    if width == per_vector * count:
        scale = table[:, 0]
        columns = [table[:, k * per_vector:(k + 1) * per_vector] for k in range(count)]
        for column in columns:
            if not np.allclose(column[:, 0], scale, rtol=1e-9, atol=0.0):
                raise MeasureError(f"{path}: scales of the vectors differ")
        values = [column[:, 1:] for column in columns]
    elif width == 1 + (per_vector - 1) * count:
        scale = table[:, 0]
        step = per_vector - 1
        values = [table[:, 1 + k * step:1 + (k + 1) * step] for k in range(count)]
    else:
        raise MeasureError(f"{path}: {width} columns do not hold {count} vectors")
    if complex_values:
        vectors = [value[:, 0] + 1j * value[:, 1] for value in values]
    else:
        vectors = [value[:, 0] for value in values]
    if len(scale) > 1 and np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale not monotonic")
    return scale, vectors


def value_at(time, wave, instant):
    """Linear interpolation of a waveform at one instant inside its span."""
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:.4g} s outside the run")
    return float(np.interp(instant, time, wave))


def crossings(time, wave, level, edge):
    """Instants where `wave` crosses `level`, rising (+1) or falling (-1)."""
    if edge not in (1, -1):
        raise ValueError("edge is +1 or -1")
    above = wave > level
    if edge == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def print_figure(name, value):
    """Print one figure as signoff reads it."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")
