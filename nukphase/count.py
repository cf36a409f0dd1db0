"""MOS instances of the converter, per block of the top level, read from the netlists and the kit's cells.

Run as `python3 -m nukphase.count [TOP]`; TOP defaults to circuits/nukphase.spice."""

import os
import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# kit devices that hold no MOS (the ESD clamps do, so they are not listed)
NO_MOS = {"rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "schottky_nbl1", "dantenna", "dpantenna",
          "ntap1", "ptap1", "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa"}
LIMIT = 360
ROOT = Path(__file__).resolve().parent.parent


class CountError(Exception):
    """A netlist that cannot be counted."""


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CountError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise CountError(f"{path}: no such file")
    return path


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments dropped and includes followed."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.split(";")[0])
    for line in joined:
        words = line.split()
        if words[0].lower() == ".include":
            yield from logical_lines(path.parent / words[1].strip("'\""))
        else:
            yield words


def read_subcircuits(*paths):
    """Each subcircuit's instances as (instance, master) pairs, by lower-case subcircuit name."""
    subcircuits, current = {}, None
    for path in paths:
        for words in logical_lines(path):
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = subcircuits[words[1].lower()] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise CountError(f"instance {words[0]} names no subcircuit")
                current.append((words[0], nodes[-1].lower()))
    return subcircuits


def mos_count(name, subcircuits, seen=()):
    if name in MOS:
        return 1
    if name in NO_MOS:
        return 0
    if name not in subcircuits:
        raise CountError(f"no subcircuit {name}" + (f" (used in {seen[-1]})" if seen else ""))
    if name in seen:
        raise CountError(f"subcircuit {name} instantiates itself")
    return sum(mos_count(master, subcircuits, seen + (name,)) for _, master in subcircuits[name])


def block_counts(top_path, top="nukphase"):
    """MOS instances below each instance of the top subcircuit, in netlist order.

    The top level names its blocks without including them, so every netlist beside it is read too."""
    top_path = Path(top_path)
    subcircuits = read_subcircuits(kit_cells(), *sorted(top_path.parent.glob("*.spice")))
    if top not in subcircuits:
        raise CountError(f"{top_path}: no subcircuit {top}")
    return [(instance, master, mos_count(master, subcircuits)) for instance, master in subcircuits[top]]


def main(argv):
    top = Path(argv[1]) if len(argv) > 1 else ROOT / "circuits" / "nukphase.spice"
    try:
        rows = block_counts(top)
    except CountError as error:
        print(f"count: {error}", file=sys.stderr)
        return 1
    for instance, master, count in rows:
        print(f"{instance:<8} {master:<10} {count:>4}")
    total = sum(count for _, _, count in rows)
    print(f"{'total':<19} {total:>4} (at most {LIMIT})")
    return 0 if total <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
