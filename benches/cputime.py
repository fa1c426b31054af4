#!/usr/bin/env python3
"""CPU time of the processes that signoff starts, by configuration and bench.

`watch ROOT RECORD` samples /proc every half second while signoff runs and keeps, for every
process working in a run folder under ROOT, its own user plus system time. A process is counted
to the folder it works in, or to $SIGNOFF_DIR for command benches and post scripts, which start
in the project's root. Each figure can be short by up to one sampling interval.
`report RECORD` prints each bench's CPU minutes and their sum.
"""
import json
import os
import signal
import sys
import time
from collections import defaultdict

INTERVAL = 0.5
TICKS = os.sysconf("SC_CLK_TCK")


def place(path, root):
    """(configuration, bench) of a folder under root, or None."""
    relative = os.path.relpath(os.path.realpath(path), os.path.realpath(root))
    if relative == "." or relative.startswith(".."):
        return None
    parts = relative.split(os.sep)
    if "spec" in parts[:-1]:
        return parts[0], parts[parts.index("spec") + 1]
    return parts[0], parts[1] if len(parts) > 1 else "signoff"


def cpu_seconds(stat_text):
    """utime + stime from a /proc/PID/stat line, and the start time that makes the pid unique."""
    fields = stat_text[stat_text.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS, fields[19]


def sample(root):
    """{(pid, start): (configuration, bench, seconds)} for the processes working under root."""
    found = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/environ", "rb") as handle:
                environ = dict(item.split(b"=", 1) for item in handle.read().split(b"\0") if b"=" in item)
            folder = environ.get(b"SIGNOFF_DIR", b"").decode() or os.readlink(f"/proc/{name}/cwd")
            where = place(folder, root)
            if where is None:
                continue
            with open(f"/proc/{name}/stat") as handle:
                seconds, start = cpu_seconds(handle.read())
        except (OSError, ValueError):
            continue
        found[f"{name}:{start}"] = (where[0], where[1], seconds)
    return found


def watch(root, record):
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    while True:
        for key, value in sample(root).items():
            if key not in seen or value[2] > seen[key][2]:
                seen[key] = value
        with open(record + ".tmp", "w") as handle:
            json.dump(seen, handle)
        os.replace(record + ".tmp", record)
        if stop:
            return 0
        time.sleep(INTERVAL)


def totals(seen):
    """Minutes and process count per (configuration, bench)."""
    table = defaultdict(lambda: [0.0, 0])
    for configuration, bench, seconds in seen.values():
        table[(configuration, bench)][0] += seconds / 60
        table[(configuration, bench)][1] += 1
    return table


def report(record):
    try:
        with open(record) as handle:
            seen = json.load(handle)
    except (OSError, ValueError) as error:
        print(f"cputime: no record of the signoff run ({error})", file=sys.stderr)
        return 1
    if not seen:
        print(f"cputime: {record} holds no process", file=sys.stderr)
        return 1
    table = totals(seen)
    print(f"{'configuration':<16}{'bench':<14}{'processes':>10}{'CPU min':>10}")
    for (configuration, bench), (minutes, count) in sorted(table.items()):
        print(f"{configuration:<16}{bench:<14}{count:>10}{minutes:>10.1f}")
    print(f"{'all':<30}{sum(c for _, c in table.values()):>10}{sum(m for m, _ in table.values()):>10.1f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "watch":
        sys.exit(watch(sys.argv[2], sys.argv[3]))
    if len(sys.argv) == 3 and sys.argv[1] == "report":
        sys.exit(report(sys.argv[2]))
    print("usage: cputime.py watch ROOT RECORD | report RECORD", file=sys.stderr)
    sys.exit(2)
