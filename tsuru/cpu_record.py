# -----------------------------------------------------------------------------
# cpu_record.py: CPU and wall time of each bench against its budget
# -----------------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from tsuru.cpu import LINE
from tsuru.waves import MeasureError

# Budgets in CPU seconds (user plus system), every corner and sample
BUDGETS = {
    "rejection":              2200,
    "gain and offset":        2800,
    "model":                  1200,
    "column":                 1600,
    "ramp, settle, stress":   2400,
    "crosstalk":              500,
    "noise, loops, supply":   300,
    "faults, core, logic":    1000,
}

GROUPS = {
    "psrr":      "rejection",
    "gain":      "gain and offset",
    "model":     "model",
    "column":    "column",
    "ramp":      "ramp, settle, stress",
    "settle":    "ramp, settle, stress",
    "stress":    "ramp, settle, stress",
    "noise":     "noise, loops, supply",
    "loop_col":  "noise, loops, supply",
    "loop_buf":  "noise, loops, supply",
    "supply_ac": "noise, loops, supply",
    "vboot":     "noise, loops, supply",
    "flow":      "faults, core, logic",
    "sequencer": "faults, core, logic",
}

# Only the column's own configuration is split by bench. The drawn core's
# configuration and every fault rerun count against the last group.
COLUMN_CONFIG = "tsuru"
TOP_LOGS = ("command.log", "run.log")


def run_times(run):
    """(CPU, wall) seconds of one run folder, from the CPU line of its own log.

    A command bench prints its own time with its children's, so the logs
    of the ngspice runs it started below the folder are not added again.
    """
    for name in TOP_LOGS:
        log = run / name
        if log.is_file():
            found = LINE.findall(log.read_text(errors="replace"))
            if found:
                cpu = sum(float(user) + float(system) for user, system, _ in found)
                return cpu, sum(float(wall) for _, _, wall in found)
    raise MeasureError(f"{run}: no CPU line in {' or '.join(TOP_LOGS)}")


def runs(config):
    """(bench, run folder, fault) of every bench run below one signoff folder."""
    config = Path(config)
    found = [(p.parent.name, p, False) for p in sorted(config.glob("spec/*/*")) if p.is_dir()]
    found += [(p.parent.name, p, True) for p in sorted(config.glob("faults/*/run/spec/*/*"))
              if p.is_dir()]
    return found


def group_of(config_name, bench, fault):
    if fault or config_name != COLUMN_CONFIG:
        return "faults, core, logic"
    if bench not in GROUPS:
        raise MeasureError(f"bench {bench} has no CPU budget")
    return GROUPS[bench]


def record(configs):
    """{group: {bench: [(CPU, wall) of each run]}} and the runs that printed no time."""
    table = defaultdict(lambda: defaultdict(list))
    missing = []
    for config in configs:
        name = Path(config).name
        for bench, run, fault in runs(config):
            label = f"{name}:{bench}" + (" (fault)" if fault else "")
            group = group_of(name, bench, fault)
            try:
                seconds = run_times(run)
            except MeasureError as error:
                missing.append(str(error))
                continue
            table[group][label].append(seconds)
    if not table and not missing:
        raise MeasureError(f"no bench runs under {', '.join(map(str, configs))}")
    return table, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU record of the bench runs")
    parser.add_argument("configs", nargs="+", help="signoff output folders, e.g. build/signoff/tsuru")
    args = parser.parse_args(argv)
    try:
        table, missing = record(args.configs)
    except MeasureError as error:
        print(f"cpu_record: {error}", file=sys.stderr)
        return 1

    print("CPU (user plus system) and wall time of each bench, every corner and sample")
    print(f"{'bench':<28} {'runs':>5} {'CPU s':>9} {'wall s':>9} {'longest wall s':>15}")
    total = 0.0
    for group, budget in BUDGETS.items():
        spent = 0.0
        for label, times in sorted(table.get(group, {}).items()):
            cpu = sum(t[0] for t in times)
            spent += cpu
            print(f"{label:<28} {len(times):>5} {cpu:>9.0f} {sum(t[1] for t in times):>9.0f} "
                  f"{max(t[1] for t in times):>15.1f}")
        verdict = "within" if spent <= budget else "over"
        print(f"  {group}: {spent:.0f} CPU s of {budget} s budget, {verdict}")
        total += spent
    print(f"all benches: {total:.0f} CPU s of {sum(BUDGETS.values())} s budget")
    for line in missing:
        print(f"cpu_record: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
