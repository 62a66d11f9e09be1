#!/usr/bin/env python3
# Run time of each bench in a sign-off run

import sys
from collections import defaultdict
from pathlib import Path


def bench_times(folders):
    """{(configuration, bench): [seconds, runs]} from the times at which each run's deck and log were written.

    ngspice here reports no CPU time, so this is the wall time of each run. Every run has one thread,
    so it equals the run's CPU time while no core is oversubscribed.
    """
    found = defaultdict(lambda: [0.0, 0])
    for log in (log for folder in folders for log in Path(folder).glob("spec/*/*/run.log")):
        deck = log.with_suffix(".sp")
        if not deck.is_file():
            raise SystemExit(f"bench_times: {log} has no deck beside it")
        configuration, bench = log.parts[-5], log.parts[-3]
        found[configuration, bench][0] += log.stat().st_mtime - deck.stat().st_mtime
        found[configuration, bench][1] += 1
    return found


if __name__ == "__main__":
    times = bench_times(sys.argv[1:])
    if not times:
        raise SystemExit("bench_times: no bench logs found")
    print("== ngspice time per bench (one thread a run, wall time of each run)")
    print(f"{'configuration':24} {'bench':16} {'runs':>5} {'seconds':>9}")
    for (configuration, bench), (seconds, runs) in sorted(times.items()):
        print(f"{configuration:24} {bench:16} {runs:5d} {seconds:9.1f}")
    print(f"{'total':24} {'':16} {sum(r for _, r in times.values()):5d} {sum(s for s, _ in times.values()):9.1f}")
