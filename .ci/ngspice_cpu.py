# =============================================================================
# ngspice_cpu.py : CPU time of every ngspice process of a CI run
# =============================================================================
# Samples /proc twice a second and keeps the last user and system time seen
# for each ngspice process. A process is read until it exits, so at most the
# last half second of each run is missed. Each process is also charged to
# the bench whose run folder it works in.

import os
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def bench_of(pid):
    """Configuration, kind and bench of the signoff run folder that a process works in."""
    try:
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return "unknown"
    parts = folder.split("/")
    if "signoff" not in parts[:-1]:
        return "other"
    index = len(parts) - 1 - parts[::-1].index("signoff")
    return " ".join(parts[index + 1:index + 4]) or "other"


def ngspice_times():
    seen = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)
            if not fields[0].endswith("(ngspice"):
                continue
            rest = fields[1].split()
            seen[(entry, rest[19])] = ((int(rest[11]) + int(rest[12])) / TICK, bench_of(entry))
        except (OSError, IndexError, ValueError):
            continue
    return seen


def main():
    report = sys.argv[1]
    totals = {}
    running = True

    def stop(signum, frame):
        nonlocal running
        running = False

    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    while running:
        for key, (cpu, bench) in ngspice_times().items():
            # A process that has just ended loses its folder, so its bench is the one seen before
            if bench == "unknown" and key in totals:
                bench = totals[key][1]
            totals[key] = (cpu, bench)
        time.sleep(0.5)
    with open(report, "w") as handle:
        handle.write(f"{len(totals)} {sum(cpu for cpu, _ in totals.values()) / 60:.1f}\n")

    # CPU-minutes and processes of each bench, largest first
    benches = {}
    for cpu, bench in totals.values():
        minutes, runs = benches.get(bench, (0.0, 0))
        benches[bench] = (minutes + cpu / 60, runs + 1)
    with open(report + ".benches", "w") as handle:
        for bench, (minutes, runs) in sorted(benches.items(), key=lambda item: -item[1][0]):
            handle.write(f"{minutes:8.1f} {runs:4d}  {bench}\n")


if __name__ == "__main__":
    main()
