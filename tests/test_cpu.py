from nukphase import cpu

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Total iterations = {iterations}
Transient iterations = {iterations}
Transient timepoints = {points}
Accepted timepoints = {points}
Rejected timepoints = 12
Total analysis time (seconds) = {seconds}
Transient analysis time = {seconds}
Transient iterations for the last time point = 2
"""


def run(spec, bench, corner, seconds, points, iterations):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(LOG.format(seconds=seconds, points=points, iterations=iterations))
    return folder


def table(output):
    return {line.split()[0]: line.split()[1:] for line in output.splitlines()[1:]}


def test_figures_per_bench(tmp_path, capsys):
    run(tmp_path, "steady", "tt_fsel_0.0", 600.5, 100000, 300000)
    run(tmp_path, "steady", "slow_hot_fsel_0.0", 900.0, 150000, 400000)
    run(tmp_path, "startup", "tt_fsel_0.0", 1500.0, 200000, 700000)
    assert cpu.main(["cpu", str(tmp_path)]) == 0
    rows = table(capsys.readouterr().out)
    assert rows["steady"] == ["2", "1500.5", "900.0", "250000", "700000"]
    assert rows["startup"] == ["1", "1500.0", "1500.0", "200000", "700000"]


def test_the_longest_run_in_either_order(tmp_path, capsys):
    run(tmp_path, "steady", "a", 900.0, 1, 1)
    run(tmp_path, "steady", "b", 300.0, 1, 1)
    run(tmp_path, "load_step", "a", 300.0, 1, 1)
    run(tmp_path, "load_step", "b", 900.0, 1, 1)
    assert cpu.main(["cpu", str(tmp_path)]) == 0
    rows = table(capsys.readouterr().out)
    assert rows["steady"][2] == rows["load_step"][2] == "900.0"


def test_a_log_without_its_figures_fails(tmp_path, capsys):
    run(tmp_path, "steady", "tt_fsel_0.0", 600.0, 100000, 300000)
    cut = run(tmp_path, "startup", "tt_fsel_0.0", 1, 1, 1)
    (cut / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert cpu.main(["cpu", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "steady" in table(captured.out)
    assert "Accepted timepoints" in captured.err


def test_a_garbled_figure_fails(tmp_path, capsys):
    folder = run(tmp_path, "steady", "tt_fsel_0.0", 600.0, 100000, 300000)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("= 600.0", "= 6O0.0"))
    assert cpu.main(["cpu", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_a_run_without_a_log_fails(tmp_path, capsys):
    (tmp_path / "steady" / "tt_fsel_0.0").mkdir(parents=True)
    assert cpu.main(["cpu", str(tmp_path)]) == 1
    assert "no such log" in capsys.readouterr().err


def test_no_runs_fails(tmp_path, capsys):
    assert cpu.main(["cpu", str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err
