"""CPU time, time points and Newton iterations of each bench, read from the ngspice logs of a sign-off run.

Run as `python3 -m nukphase.cpu build/signoff/NAME/spec`."""

import sys
from collections import defaultdict
from pathlib import Path

from .measure import MeasureError, read_rusage


def bench_usage(spec_folder):
    """The `rusage all` figures of every run, by bench (the folder under spec/), and the runs without them."""
    usage, errors = defaultdict(list), []
    for run in sorted(path for path in Path(spec_folder).glob("*/*") if path.is_dir()):
        try:
            figures = read_rusage(run / "run.log")
        except MeasureError as error:
            errors.append(str(error))
            continue
        usage[run.parent.name].append(figures)
    return usage, errors


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m nukphase.cpu build/signoff/NAME/spec", file=sys.stderr)
        return 2
    usage, errors = bench_usage(argv[1])
    if not usage and not errors:
        print(f"cpu: no runs under {argv[1]}", file=sys.stderr)
        return 1

    print(f"{'bench':<12} {'runs':>5} {'CPU s':>9} {'longest s':>10} {'points':>10} {'iterations':>11}")
    for bench, runs in usage.items():
        seconds = [run["total_s"] for run in runs]
        points = sum(run["accepted"] for run in runs)
        iterations = sum(run["iterations"] for run in runs)
        print(f"{bench:<12} {len(runs):>5} {sum(seconds):>9.1f} {max(seconds):>10.1f} {points:>10.0f} {iterations:>11.0f}")

    # a run without its figures has crashed or was cut, so the table is not the whole cost
    for error in errors:
        print(f"cpu: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
