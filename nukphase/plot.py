"""Plots of bench waveforms, for the README and the datasheet.

Run as `python3 -m nukphase.plot startup RUNS OUT.png`, where RUNS is a sign-off run folder (searched for
startup.dat) or the file itself."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .measure import MeasureError, read_table  # noqa: E402
from .post import phase_figures  # noqa: E402


def find(source, name):
    source = Path(source)
    if source.is_file():
        return source
    found = sorted(source.rglob(name))
    if len(found) != 1:
        raise MeasureError(f"{source}: expected one {name}, found {len(found)}")
    return found[0]


def startup(source, out, title="Start-up on the reference ramp"):
    table = read_table(find(source, "startup.dat"), ["vout", "vref", "ckr", "ckd", "rstr"])
    time = table["time"] * 1e6
    phases, edges, _, _ = phase_figures(table)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)
    upper.plot(time, table["vout"], label="VOUT", linewidth=0.8)
    upper.plot(time, 2 * table["vref"], label="2 x VREF", linewidth=0.8, linestyle="--")
    upper.set_ylabel("V")
    upper.legend(loc="lower right")
    upper.set_title(title)
    upper.grid(alpha=0.3)
    lower.plot(edges * 1e6, phases, ".", markersize=2)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.axhline(1, color="grey", linewidth=0.5)
    lower.set_ylabel("VCO phase (cycles)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


PLOTS = {"startup": startup}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: python3 -m nukphase.plot {{{'|'.join(PLOTS)}}} RUNS OUT.png", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
