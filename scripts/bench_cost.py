#!/usr/bin/env python3
"""Core-minutes of each bench of a signoff run."""
import os
import sys

# A run's share is the time from its run.log.cmd to the newest file of its
# folder; each run is one ngspice process on one core, so wall time on a
# machine that is not oversubscribed is its CPU time.


def run_seconds(folder):
    start = os.path.getmtime(os.path.join(folder, "run.log.cmd"))
    newest = max(os.path.getmtime(os.path.join(path, name))
                 for path, _, names in os.walk(folder) for name in names)
    return newest - start


def bench_costs(root):
    """{(stage, bench): (runs, seconds)} under a signoff run folder."""
    costs = {}
    for path, _, names in os.walk(root):
        if "run.log.cmd" not in names:
            continue
        parts = os.path.relpath(path, root).split(os.sep)
        if len(parts) < 3:
            continue
        key = (parts[0], parts[1])
        runs, seconds = costs.get(key, (0, 0.0))
        costs[key] = (runs + 1, seconds + run_seconds(path))
    return costs


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: bench_cost.py SIGNOFF_RUN_FOLDER (for example build/signoff/burl)")
        return 2
    costs = bench_costs(argv[1])
    if not costs:
        print("bench_cost: no run folders under %s" % argv[1])
        return 1
    total = 0.0
    print("| stage | bench | runs | core-minutes |")
    print("|---|---|---|---|")
    for (stage, bench), (runs, seconds) in sorted(costs.items(), key=lambda item: -item[1][1]):
        print("| %s | %s | %d | %.1f |" % (stage, bench, runs, seconds / 60))
        total += seconds
    print("| all | | %d | %.1f |" % (sum(r for r, _ in costs.values()), total / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
