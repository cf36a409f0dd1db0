import shutil
from pathlib import Path

import pytest

from nukphase.count import LIMIT, CountError, block_counts

CASES = Path(__file__).parent / "cases" / "netlists"


def test_counts_per_block():
    rows = block_counts(CASES / "top.spice", top="top")
    # one: two devices and the kit inverter's two; two: two leaves of three and one device
    assert rows == [("XONE", "one", 4), ("XTWO", "two", 7)]


def test_an_unknown_top_fails():
    with pytest.raises(CountError, match="no subcircuit"):
        block_counts(CASES / "top.spice", top="nukphase")


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include gone.spice\n.subckt top A\n.ends top\n")
    with pytest.raises(CountError, match="no such netlist"):
        block_counts(tmp_path / "top.spice", top="top")


def test_the_converter_stays_within_its_mos_budget():
    rows = block_counts(Path(__file__).parent.parent / "circuits" / "nukphase.spice")
    assert sum(count for _, _, count in rows) <= LIMIT


def test_an_unknown_subcircuit_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top A\nXONE A gone\n.ends top\n")
    with pytest.raises(CountError, match="no subcircuit gone"):
        block_counts(tmp_path / "top.spice", top="top")


def test_a_missing_block_fails_the_budget(tmp_path):
    circuits = Path(__file__).parent.parent / "circuits"
    for netlist in circuits.glob("*.spice"):
        if netlist.name != "tcore.spice":
            shutil.copy(netlist, tmp_path)
    with pytest.raises(CountError, match="no subcircuit tcore"):
        block_counts(tmp_path / "nukphase.spice")
