"""Minutes spent in each bench of a signoff run, from the times of its run folders' files.

Each run folder holds run.log.cmd, written as the simulator starts, and run.log, written until
it ends, so their modification times bracket one ngspice run of one thread. With no more runs
side by side than cores, that time is the run's CPU time; on a busy machine it is longer, and
only the shares between benches are meaningful.
"""

import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(folder):
    """Minutes of each run folder below folder, by bench (the folder under spec/)."""
    minutes = defaultdict(list)
    starts = sorted(Path(folder).glob("**/run.log.cmd"))
    if not starts:
        raise SystemExit(f"run_cost: no run folders below {folder}")
    for start in starts:
        log = start.with_name("run.log")
        if not log.is_file():
            raise SystemExit(f"run_cost: {start.parent} has no run.log")
        bench = start.relative_to(folder).parts[0]
        minutes[bench].append((log.stat().st_mtime - start.stat().st_mtime) / 60)
    return minutes


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: run_cost.py SIGNOFF_SPEC_FOLDER")
    minutes = run_minutes(argv[1])
    total = sum(sum(runs) for runs in minutes.values())
    print(f"{'bench':<12} {'runs':>5} {'minutes':>8} {'share':>6}")
    for bench, runs in sorted(minutes.items(), key=lambda item: -sum(item[1])):
        print(f"{bench:<12} {len(runs):>5} {sum(runs):>8.1f} {100 * sum(runs) / total:>5.1f}%")
    print(f"{'all':<12} {sum(len(runs) for runs in minutes.values()):>5} {total:>8.1f}")


if __name__ == "__main__":
    main(sys.argv)
