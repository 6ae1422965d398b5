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
    totals = {"loop": 80.0, "osc": 10.0, "dac": 9.0, "mismatch": 12.0, "detector": 3.0, "divider": 8.0}
    rows = {name: (minutes, within) for name, minutes, _, within in benchcpu.table(totals)}
    assert rows["loop (three corners)"] == (80.0, False)
    assert rows["osc"] == (10.0, True)
    assert rows["detector and divider"] == (pytest.approx(11.0), False)


def test_missing_line_or_bench_fails(tmp_path):
    with pytest.raises(benchcpu.CpuError):
        benchcpu.bench_minutes([write(tmp_path, "osc", "tt", "# bench cpu minutes: abc\n")])
    with pytest.raises(benchcpu.CpuError):
        benchcpu.table({"loop": 1.0})
    with pytest.raises(benchcpu.CpuError):
        benchcpu.main(tmp_path / "empty")


def test_logs_of_other_benches_and_hand_runs_are_left_out(tmp_path):
    kept = write(tmp_path / "onadcclock" / "spec", "osc", "ss", "# bench cpu minutes: 1\n")
    write(tmp_path / "onadcclock" / "spec", "logic", "tt", "no line\n")
    write(tmp_path / "onadcclock.sim.loop" / "spec", "loop", "tt", "# bench cpu minutes: 9\n")
    write(tmp_path / "onadcclock" / "spec" / "osc", "fast_hot", "x", "no line\n")
    assert benchcpu.bench_logs(tmp_path) == [kept]
