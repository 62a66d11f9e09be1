#!/usr/bin/env python3
# Simulation time of each bench in a sign-off run

import re
import sys
from collections import defaultdict
from pathlib import Path


def bench_times(folders):
    """{(configuration, bench): [seconds, runs]} from the time that each deck's rusage line reports.

    ngspice here reports elapsed time only. Every run has one thread, so it equals the run's CPU time
    while no core is oversubscribed.
    """
    found = defaultdict(lambda: [0.0, 0])
    for log in (log for folder in folders for log in Path(folder).glob("spec/*/*/run.log")):
        configuration, bench = log.parts[-5], log.parts[-3]
        match = re.search(r"Total elapsed time \(seconds\) = ([\d.]+)", log.read_text(errors="replace"))
        if not match:
            raise SystemExit(f"bench_times: {log} reports no time (its deck needs rusage cputime)")
        found[configuration, bench][0] += float(match[1])
        found[configuration, bench][1] += 1
    return found


if __name__ == "__main__":
    times = bench_times(sys.argv[1:])
    if not times:
        raise SystemExit("bench_times: no bench logs found")
    print("== ngspice time per bench (one thread a run)")
    print(f"{'configuration':24} {'bench':16} {'runs':>5} {'cpu_s':>9}")
    for (configuration, bench), (seconds, runs) in sorted(times.items()):
        print(f"{configuration:24} {bench:16} {runs:5d} {seconds:9.1f}")
    print(f"{'total':24} {'':16} {sum(r for _, r in times.values()):5d} {sum(s for s, _ in times.values()):9.1f}")
