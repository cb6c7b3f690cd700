# -----------------------------------------------------------------------------
# cpu_probe.py: CPU time of the calling ngspice run
# -----------------------------------------------------------------------------

import os
import sys

from tsuru.cpu import print_cpu


def ngspice_cpu(pid):
    """(user, system) seconds of the nearest ngspice process above pid."""
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        with open(f"/proc/{pid}/stat") as stat:
            text = stat.read()
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name.startswith("ngspice"):
            return int(fields[11]) / ticks, int(fields[12]) / ticks
        pid = int(fields[1])
    return None


def main():
    cpu = ngspice_cpu(os.getppid())
    if cpu is None:
        print("cpu_probe: no ngspice process above this one", file=sys.stderr)
        return 1
    print_cpu(*cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
