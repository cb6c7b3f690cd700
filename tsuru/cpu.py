# -----------------------------------------------------------------------------
# cpu.py: CPU and wall time lines of bench runs
# -----------------------------------------------------------------------------

import os
import re
import resource

LINE = re.compile(r"^CPU: ([0-9.]+) s user, ([0-9.]+) s system, ([0-9.]+) s wall$", re.MULTILINE)


def print_cpu(user, system, wall):
    print(f"CPU: {user:.2f} s user, {system:.2f} s system, {wall:.2f} s wall", flush=True)


def process_stat(pid):
    """(name, fields after the name) of /proc/PID/stat."""
    with open(f"/proc/{pid}/stat") as stat:
        text = stat.read()
    return text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()


def wall_since_start(fields):
    """Seconds since the process of these stat fields started."""
    with open("/proc/uptime") as uptime:
        now = float(uptime.read().split()[0])
    return now - int(fields[19]) / os.sysconf("SC_CLK_TCK")


def print_own_cpu():
    """This process and the children it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_cpu(own.ru_utime + children.ru_utime, own.ru_stime + children.ru_stime,
              wall_since_start(process_stat(os.getpid())[1]))
