# -----------------------------------------------------------------------------
# samples.py: per-sample figures of a mismatch run
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from tsuru.waves import MeasureError

FIGURE = re.compile(r"^(\w+) = (\S+)$")
NAMES = ("gain", "offset_mv")


def sample_number(path):
    return int(path.parent.name.rsplit("_", 1)[1])


def sample_figures(folder, names=NAMES):
    """Each sample folder's printed figures, in sample order."""
    logs = sorted(Path(folder).glob("*_sample_*/post.log"), key=sample_number)
    if not logs:
        raise MeasureError(f"{folder}: no sample runs")
    values = {name: [] for name in names}
    for log in logs:
        found = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match and match[1] in names:
                found[match[1]] = float(match[2])
        if set(found) != set(names):
            raise MeasureError(f"{log}: missing {', '.join(sorted(set(names) - set(found)))}")
        for name in names:
            values[name].append(found[name])
    return {name: np.array(v) for name, v in values.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the figures of each mismatch sample")
    parser.add_argument("folder", type=Path, help="the bench's folder of sample runs")
    args = parser.parse_args(argv)
    try:
        values = sample_figures(args.folder)
    except (MeasureError, OSError, ValueError) as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    numbers = sorted(sample_number(p) for p in args.folder.glob("*_sample_*/post.log"))
    print(f"# {'sample':>6}  " + "  ".join(f"{name:>10}" for name in NAMES))
    for index, number in enumerate(numbers):
        print(f"  {number:6d}  " + "  ".join(f"{values[name][index]:10.6f}" for name in NAMES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
