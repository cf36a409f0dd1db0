"""CPU time of each bench run, read from the ngspice logs that a sign-off run leaves."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def bench_times(spec_folder):
    """Seconds of transient analysis of each run, by bench (the folder under spec/)."""
    times = defaultdict(list)
    for log in sorted(Path(spec_folder).glob("*/*/run.log")):
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        times[log.parent.parent.name].append(sum(map(float, found)) if found else None)
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m nukphase.cpu build/signoff/NAME/spec", file=sys.stderr)
        return 2
    times = bench_times(argv[1])
    if not times:
        print(f"cpu: no run logs under {argv[1]}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'timed':>6} {'total s':>9} {'longest s':>10}")
    for bench, runs in times.items():
        timed = [run for run in runs if run is not None]
        longest = max(timed) if timed else float("nan")
        print(f"{bench:<12} {len(runs):>5} {len(timed):>6} {sum(timed):>9.1f} {longest:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
