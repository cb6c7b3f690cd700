# -----------------------------------------------------------------------------
# cpu_record.py: ngspice analysis time of each bench run
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def bench_times(folder):
    """{bench: [seconds of each run]} from the run logs of one signoff run.

    A run is spec/BENCH/RUN/run.log; a command bench's own ngspice runs
    below spec/BENCH/RUN/CASE/ are added to that run.
    """
    spec = Path(folder) / "spec"
    times = defaultdict(list)
    for run in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        logs = [run / "run.log"] + sorted(run.glob("*/run.log"))
        found = [float(t) for log in logs if log.is_file()
                 for t in TIME.findall(log.read_text(errors="replace"))]
        times[run.parent.name].append(sum(found) if found else None)
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU record of the bench runs")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    times = bench_times(args.folder)
    if not times:
        print(f"cpu_record: no runs under {args.folder}/spec", file=sys.stderr)
        return 1
    print("ngspice analysis time (CPU) of each bench, every corner and sample")
    print(f"{'bench':<12} {'runs':>5} {'total s':>10} {'longest s':>10}")
    total = 0.0
    for bench, runs in sorted(times.items()):
        known = [t for t in runs if t is not None]
        unknown = len(runs) - len(known)
        note = f"  ({unknown} runs print no time)" if unknown else ""
        total += sum(known)
        print(f"{bench:<12} {len(runs):>5} {sum(known):>10.1f} {max(known, default=0):>10.1f}{note}")
    print(f"{'all':<12} {sum(len(r) for r in times.values()):>5} {total:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
