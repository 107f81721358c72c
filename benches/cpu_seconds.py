"""Processor time of the calling ngspice run"""

import os
import sys
from pathlib import Path

# ngspice runs its shell command through sh, which may or may not exec this script
SHELLS = {"sh", "dash", "bash"}


class CpuError(Exception):
    pass


def stat_fields(pid):
    """Fields of /proc/PID/stat after the command name, which may hold spaces."""
    text = Path(f"/proc/{pid}/stat").read_text()
    return text[text.rindex(")") + 2:].split()


def caller_seconds(pid):
    """User and system time of pid's parent, past a shell in between."""
    parent = int(stat_fields(pid)[1])
    if Path(f"/proc/{parent}/comm").read_text().strip() in SHELLS:
        parent = int(stat_fields(parent)[1])
    name = Path(f"/proc/{parent}/comm").read_text().strip()
    if not name.startswith("ngspice"):
        raise CpuError(f"the caller is {name}, not ngspice")
    fields = stat_fields(parent)
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK"), name


def main(argv):
    if len(argv) != 2:
        print("cpu_seconds: usage: cpu_seconds.py OUTPUT", file=sys.stderr)
        return 1
    try:
        seconds, name = caller_seconds(os.getpid())
    except (CpuError, OSError, ValueError, IndexError) as error:
        print(f"cpu_seconds: error: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(f"{seconds:.2f}\n")
    print(f"cpu_seconds: {name} has used {seconds:.2f} s of processor time")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
