# -----------------------------------------------------------------------------
# stress.py: largest voltage across device terminal pairs
# -----------------------------------------------------------------------------

import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

from tsuru.netlist import deck_devices
from tsuru.waves import MeasureError, print_figure

HOLD = 1e-9
GRID = 0.1e-9


def read_raw(path):
    """Real vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            fields = line.split()
            names.append(fields[1].lower())
    if count is None or points is None or len(names) != count:
        raise MeasureError(f"{path}: header incomplete")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if len(values) < count * points:
        raise MeasureError(f"{path}: {len(values)} values, {count * points} expected")
    table = values[:count * points].reshape(points, count)
    vectors = {}
    for k, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, k]
    return vectors


def held_maximum(time, difference, hold=HOLD, grid=GRID):
    """Largest |difference| held for at least `hold`."""
    t = np.arange(time[0], time[-1], grid)
    steps = int(round(hold / grid)) + 1
    if len(t) < steps:
        raise MeasureError("run shorter than the hold time")
    magnitude = np.abs(np.interp(t, time, difference))
    windows = np.lib.stride_tricks.sliding_window_view(magnitude, steps)
    minimum = windows.min(axis=1)
    k = int(np.argmax(minimum))
    return float(minimum[k]), float(t[k])


def instant_maximum(time, difference):
    """Largest |difference| at any time point of the run."""
    magnitude = np.abs(np.asarray(difference, dtype=float))
    if len(magnitude) == 0:
        raise MeasureError("empty run")
    k = int(np.argmax(magnitude))
    return float(magnitude[k]), float(time[k])


def pair_stress(vectors, devices, measure=held_maximum):
    """Worst pair voltage over the devices by `measure`, with where and when."""
    time = vectors.get("time")
    if time is None:
        raise MeasureError("raw file has no time vector")
    worst = (-1.0, None, None)
    for path, model, nets in devices:
        waves = []
        for net in nets:
            if net == "0":
                waves.append(np.zeros_like(time))
            elif net in vectors:
                waves.append(vectors[net])
            else:
                raise MeasureError(f"{path}: net {net} not in the run")
        for (a, wa), (b, wb) in itertools.combinations(zip(nets, waves), 2):
            if a == b:
                continue
            value, when = measure(time, wa - wb)
            if value > worst[0]:
                worst = (value, f"{path} ({model}) {a} to {b}", when)
    if worst[1] is None:
        raise MeasureError("no device pairs")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest device pair voltage of a block")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", required=True, help="bench deck, from the project root")
    parser.add_argument("--cells", default="spice", help="folder of the block netlists")
    parser.add_argument("--instance", required=True, action="append",
                        help="hierarchical instance whose devices are judged")
    args = parser.parse_args(argv)
    try:
        prefixes = tuple(p.lower().rstrip(".") + "." for p in args.instance)
        devices = [d for d in deck_devices(args.deck, sorted(Path(args.cells).glob("*.sp"))) if d[0].startswith(prefixes)]
        if not devices:
            raise MeasureError(f"no devices under {', '.join(args.instance)}")
        vectors = read_raw(Path(args.folder) / "stress.raw")
        held = pair_stress(vectors, devices, held_maximum)
        peak = pair_stress(vectors, devices, instant_maximum)
    except (MeasureError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"* {len(devices)} devices")
    for label, (value, where, when) in (("held 1 ns", held), ("instantaneous", peak)):
        print(f"* {label}: {value:.3f} V across {where} at {when * 1e6:.4f} us")
    print_figure("vpair_max_v", held[0])
    print_figure("vpair_peak_v", peak[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
