import numpy as np
import pytest

from nukphase.measure import MeasureError
from nukphase.snapshot import initial_state, main, read_last_point


def raw(path, points):
    """An ASCII raw file of the layout that ngspice's write gives, one row of values per time point."""
    names = ["time", "v(xdut.ckr)", "v(vout)", "v(vrefbase)", "i(l.xboard.lmain)", "v(xdut.xcore#body)",
             "v(xboard.nc)"]
    kinds = ["time", "voltage", "voltage", "voltage", "current", "voltage", "voltage"]
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_last_point_is_read(tmp_path):
    path = raw(tmp_path / "a.raw", [[1e-6, 0.0, 1.1, 0.6, 0.1, 0.3, 1.1], [2e-6, 1.2, 1.19, 0.6, 0.15, 0.4, 1.18]])
    point = read_last_point(path)
    assert point["time"] == 2e-6
    assert point["v(xdut.ckr)"] == 1.2
    assert point["i(l.xboard.lmain)"] == 0.15


def test_each_range_gets_its_own_value(tmp_path):
    low = read_last_point(raw(tmp_path / "a.raw", [[1e-6, 0.1, 1.2, 0.6, 0.15, 0.0, 1.19]]))
    high = read_last_point(raw(tmp_path / "b.raw", [[1e-6, 0.9, 1.21, 0.6, 0.14, 0.0, 1.2]]))
    lines = initial_state([low, high])
    assert lines[0] == ".param il_start={fsel == 1 ? 0.14 : 0.15}"
    assert lines[1] == ".param vout_start={fsel == 1 ? 1.2 : 1.19}"
    assert ".ic v(xdut.ckr)={fsel == 1 ? 0.9 : 0.1}" in lines
    assert ".ic v(vout)={fsel == 1 ? 1.21 : 1.2}" in lines
    # bench sources and inner device nodes are left alone
    assert not any("vrefbase" in line or "#" in line for line in lines)


def test_garbled_values_fail(tmp_path):
    path = raw(tmp_path / "a.raw", [[1e-6, 0.1, 1.2, 0.6, 0.15, 0.0, 1.19]])
    path.write_text(path.read_text().replace("1.200000000000000e+00", "one"))
    with pytest.raises(MeasureError, match="not a number"):
        read_last_point(path)


def test_a_cut_off_file_fails(tmp_path):
    path = raw(tmp_path / "a.raw", [[1e-6, 0.1, 1.2, 0.6, 0.15, 0.0, 1.19]])
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(MeasureError, match="whole points"):
        read_last_point(path)


def test_a_missing_file_fails(tmp_path, capsys):
    assert main(["snapshot", str(tmp_path / "out.spice"), str(tmp_path / "a.raw"), str(tmp_path / "b.raw")]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_a_run_without_the_board_state_fails(tmp_path):
    point = read_last_point(raw(tmp_path / "a.raw", [[1e-6, 0.1, 1.2, 0.6, 0.15, 0.0, 1.19]]))
    del point["i(l.xboard.lmain)"]
    with pytest.raises(MeasureError, match="no board state"):
        initial_state([point, point])


def test_a_binary_file_gives_the_same_point(tmp_path):
    points = [[1e-6, 0.0, 1.1, 0.6, 0.1, 0.3, 1.1], [2e-6, 1.2, 1.19, 0.6, 0.15, 0.4, 1.18]]
    text = raw(tmp_path / "a.raw", points).read_text()
    header = text[:text.index("Values:")]
    (tmp_path / "b.raw").write_bytes(header.encode() + b"Binary:\n" + np.array(points, "<f8").tobytes())
    assert read_last_point(tmp_path / "b.raw") == read_last_point(tmp_path / "a.raw")


def test_a_cut_off_binary_file_fails(tmp_path):
    text = raw(tmp_path / "a.raw", [[1e-6, 0.1, 1.2, 0.6, 0.15, 0.0, 1.19]]).read_text()
    header = text[:text.index("Values:")]
    (tmp_path / "b.raw").write_bytes(header.encode() + b"Binary:\n" + np.zeros(10, "<f8").tobytes())
    with pytest.raises(MeasureError, match="whole points"):
        read_last_point(tmp_path / "b.raw")
