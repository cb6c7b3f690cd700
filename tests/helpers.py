import numpy as np


def write_table(path, time, *vectors):
    """Write vectors in ngspice wrdata layout, a scale column before each."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def phase_wave(time, windows, high=1.2):
    """Logic phase high inside each (start, stop) window, 1 ns edges."""
    wave = np.zeros_like(time)
    for start, stop in windows:
        wave += high * np.clip((time - start) / 1e-9, 0, 1) * np.clip((stop - time) / 1e-9, 0, 1)
    return wave


def frame_phases(time, start, rows, row_time=2.5e-6):
    shs = phase_wave(time, [(start + k * row_time, start + k * row_time + 1.0e-6) for k in range(rows)])
    shr = phase_wave(time, [(start + k * row_time + 1.1e-6, start + k * row_time + 2.1e-6)
                            for k in range(rows)])
    return shs, shr
