import pytest

from onadcclock import benchcpu


def write(root, bench, corner, text):
    path = root / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_minutes_add_over_corners_and_benches(tmp_path):
    logs = [write(tmp_path, "loop", "tt", "x = 1\n# bench cpu minutes: 20.50\n"),
            write(tmp_path, "loop", "ss", "# bench cpu minutes: 30.00\n"),
            write(tmp_path / "fault", "dac", "tt", "# bench cpu minutes: 4.00\n")]
    totals = benchcpu.bench_minutes(logs)
    assert totals == {"loop": pytest.approx(50.5), "dac": pytest.approx(4.0)}


def test_table_marks_a_line_over_and_joins_detector_and_divider():
    totals = {"loop": 85.0, "osc": 10.0, "dac": 6.0, "mismatch": 9.0, "detector": 3.0, "divider": 8.0, "model": 4.0,
              "logic": 7.5}
    rows = {name: (minutes, budget, within) for name, minutes, budget, within in benchcpu.table(totals)}
    assert rows["loop (three corners)"] == (85.0, 80, False)
    assert rows["osc"] == (10.0, 10, True)
    assert rows["dac, with its planted fault's reruns"] == (6.0, 5, False)
    assert rows["mismatch"] == (9.0, 10, True)
    assert rows["detector and divider"] == (pytest.approx(11.0), 10, False)
    assert rows["model, with the jitter runs"] == (4.0, 18, True)
    assert rows["logic (reset test, cocotb cases) and its fault"] == (7.5, 6, False)


def test_missing_line_or_bench_fails(tmp_path):
    with pytest.raises(benchcpu.CpuError):
        benchcpu.bench_minutes([write(tmp_path, "osc", "tt", "# bench cpu minutes: abc\n")])
    with pytest.raises(benchcpu.CpuError):
        benchcpu.table({"loop": 1.0})
    with pytest.raises(benchcpu.CpuError):
        benchcpu.main(tmp_path / "empty")


def write_run(root, benches):
    for bench in benches:
        for corner in benchcpu.CORNERS:
            write(root / "onadcclock" / "spec", bench, corner, "# bench cpu minutes: 2.00\n")


def test_a_run_with_every_bench_prints_every_line(tmp_path, capsys):
    write_run(tmp_path, ("loop", "osc", "dac", "mismatch", "detector", "divider", "model", "logic"))
    benchcpu.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(benchcpu.TABLE)
    assert "bench cpu minutes: model, with the jitter runs: 6.0 (line 18)" in lines
    assert "bench cpu minutes: detector and divider: 12.0 (line 10, over)" in lines


def test_a_run_without_the_model_bench_fails(tmp_path):
    write_run(tmp_path, ("loop", "osc", "dac", "mismatch", "detector", "divider"))
    with pytest.raises(benchcpu.CpuError, match="model"):
        benchcpu.main(tmp_path)


def test_logs_of_other_benches_and_hand_runs_are_left_out(tmp_path):
    kept = write(tmp_path / "onadcclock" / "spec", "osc", "ss", "# bench cpu minutes: 1\n")
    write(tmp_path / "onadcclock" / "spec", "flow", "tt", "no line\n")
    write(tmp_path / "onadcclock.sim.loop" / "spec", "loop", "tt", "# bench cpu minutes: 9\n")
    write(tmp_path / "onadcclock" / "spec" / "osc", "fast_hot", "x", "no line\n")
    assert benchcpu.bench_logs(tmp_path) == [kept]
