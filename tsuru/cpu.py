# -----------------------------------------------------------------------------
# cpu.py: CPU time lines of bench runs
# -----------------------------------------------------------------------------

import re
import resource

LINE = re.compile(r"^CPU: ([0-9.]+) s user, ([0-9.]+) s system$", re.MULTILINE)


def print_cpu(user, system):
    print(f"CPU: {user:.2f} s user, {system:.2f} s system", flush=True)


def print_own_cpu():
    """This process and the children it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_cpu(own.ru_utime + children.ru_utime, own.ru_stime + children.ru_stime)
