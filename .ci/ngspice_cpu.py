# =============================================================================
# ngspice_cpu.py : CPU time of every ngspice process of a CI run
# =============================================================================
# Samples /proc twice a second and keeps the last user and system time seen
# for each ngspice process. A process is read until it exits, so at most the
# last half second of each run is missed.

import os
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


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
            seen[(entry, rest[19])] = (int(rest[11]) + int(rest[12])) / TICK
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
        totals.update(ngspice_times())
        time.sleep(0.5)
    with open(report, "w") as handle:
        handle.write(f"{len(totals)} {sum(totals.values()) / 60:.1f}\n")


if __name__ == "__main__":
    main()
