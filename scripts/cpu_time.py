#!/usr/bin/env python3
"""CPU seconds of the ngspice process that runs this, for a deck's 'shell' line.

Every deck asks here, so that each bench reads its CPU time in the same way."""

import os
import sys


def parent(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    # the command name is in parentheses and may hold spaces
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def main():
    pid = os.getppid()
    while pid > 1:
        name, ppid, ticks = parent(pid)
        if name.startswith("ngspice"):
            print(f"cpu_seconds {ticks / os.sysconf('SC_CLK_TCK'):.2f}")
            return 0
        pid = ppid
    print("cpu_time.py: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
