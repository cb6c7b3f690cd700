# -----------------------------------------------------------------------------
# cpu_probe.py: CPU and wall time of the calling ngspice run
# -----------------------------------------------------------------------------

import os
import sys

from tsuru.cpu import print_cpu, process_stat, wall_since_start


def ngspice_times(pid):
    """(user, system, wall) seconds of the nearest ngspice process above pid."""
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        name, fields = process_stat(pid)
        if name.startswith("ngspice"):
            return int(fields[11]) / ticks, int(fields[12]) / ticks, wall_since_start(fields)
        pid = int(fields[1])
    return None


def main():
    times = ngspice_times(os.getppid())
    if times is None:
        print("cpu_probe: no ngspice process above this one", file=sys.stderr)
        return 1
    print_cpu(*times)
    return 0


if __name__ == "__main__":
    sys.exit(main())
