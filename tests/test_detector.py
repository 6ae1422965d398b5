import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import detector  # noqa: E402
from onadcclock import measure  # noqa: E402
from test_decks import behavioural  # noqa: E402

PERIOD = 1 / 7.5e9


def flip_at(point):
    """A decision that is early below the point, with a measured offset a little off the asked one."""
    calls = []

    def test(x):
        calls.append(x)
        return x < point, x + 0.01e-12

    return test, calls


def test_offset_is_reference_minus_fb_minus_m_periods():
    fb = 2.3e-9
    assert detector.offset(fb + 15 * PERIOD + 3e-12, fb, PERIOD) == pytest.approx(3e-12, abs=1e-18)
    assert detector.offset(fb + 15 * PERIOD - 7e-12, fb, PERIOD) == pytest.approx(-7e-12, abs=1e-18)


def test_offset_counts_m_not_n_periods():
    fb = 1e-9
    assert detector.offset(fb + 2e-9, fb, PERIOD) == pytest.approx(0.0, abs=1e-17)
    assert detector.offset(fb + 2e-9, fb, PERIOD, middle=14) == pytest.approx(PERIOD, abs=1e-17)


@pytest.mark.parametrize("ref, fb, period", [(math.nan, 1e-9, PERIOD), (3e-9, None, PERIOD), (3e-9, 1e-9, 0.0),
                                             (0.5e-9, 1e-9, PERIOD), (6e-9, 1e-9, PERIOD)])
def test_offset_refuses_garbled_or_missing_edges(ref, fb, period):
    with pytest.raises(measure.MeasureError):
        detector.offset(ref, fb, period)


@pytest.mark.parametrize("point", [-23.37e-12, 0.55e-12, 41.02e-12])
def test_bisection_finds_the_flip_to_its_resolution(point):
    test, calls = flip_at(point)
    lower, upper = detector.bracket_search(test, -64e-12, 64e-12, 0.1e-12)
    assert lower[0] and not upper[0]
    assert upper[1] - lower[1] <= 0.1e-12
    assert lower[1] - 0.01e-12 < point <= upper[1] - 0.01e-12
    assert len(calls) <= 14


def test_bisection_fails_without_a_flip_in_the_window():
    test, _ = flip_at(80e-12)
    with pytest.raises(detector.SearchError):
        detector.bracket_search(test, -64e-12, 64e-12, 0.1e-12)
    test, _ = flip_at(-80e-12)
    with pytest.raises(detector.SearchError):
        detector.bracket_search(test, -64e-12, 64e-12, 0.1e-12)


def test_bisection_fails_on_a_reversed_decision():
    with pytest.raises(detector.SearchError):
        detector.bracket_search(lambda x: (x > 0, x), -64e-12, 64e-12, 0.1e-12)


@pytest.mark.parametrize("point", [-9.3e-12, -0.2e-12, 0.7e-12, 13.1e-12])
def test_expanding_search_walks_either_way_from_the_guess(point):
    test, _ = flip_at(point)
    lower, upper = detector.expanding_search(test, 0.55e-12, 2e-12, 0.1e-12, 32e-12)
    assert lower[1] - 0.01e-12 < point <= upper[1] - 0.01e-12
    assert upper[1] - lower[1] <= 0.1e-12


def test_expanding_search_fails_beyond_its_reach():
    test, _ = flip_at(50e-12)
    with pytest.raises(detector.SearchError):
        detector.expanding_search(test, 0.0, 2e-12, 0.1e-12, 32e-12)


def outputs(time, winner_falls_at, loser_dip):
    """outd and outdb of a decision: the winner falls to 0, the loser dips and recovers."""
    winner = np.interp(time, [0, winner_falls_at, winner_falls_at + 10e-12, 1e-9], [0.7, 0.7, 0.0, 0.0])
    loser = 0.7 - loser_dip * np.exp(-((time - winner_falls_at) / 10e-12) ** 2)
    return winner, loser


@pytest.mark.parametrize("early", [True, False])
def test_decision_takes_the_output_that_resolves_not_the_first_past_half(early):
    time = np.linspace(0, 1e-9, 10001)
    winner, loser = outputs(time, 300e-12, 0.45)
    wave = {"xsampler.outd": winner, "xsampler.outdb": loser} if early else {"xsampler.outd": loser, "xsampler.outdb": winner}
    found, took = detector.decision(time, wave, 0.7, 250e-12)
    assert found is early
    assert took == pytest.approx(55e-12, abs=0.5e-12)


def test_decision_without_a_resolved_output_fails():
    time = np.linspace(0, 1e-9, 1001)
    flat = np.full(time.size, 0.7)
    with pytest.raises(measure.MeasureError):
        detector.decision(time, {"xsampler.outd": flat, "xsampler.outdb": flat}, 0.7, 250e-12)


def test_decision_before_the_clock_is_not_counted():
    time = np.linspace(0, 1e-9, 10001)
    winner, loser = outputs(time, 100e-12, 0.1)
    with pytest.raises(measure.MeasureError):
        detector.decision(time, {"xsampler.outd": winner, "xsampler.outdb": loser}, 0.7, 250e-12)


def test_pulse_width_of_a_low_pulse():
    time = np.linspace(0, 1e-9, 10001)
    wave = np.where((time > 300e-12) & (time < 343e-12), 0.0, 0.7)
    assert detector.pulse_width(time, wave, 0.35, 200e-12) == pytest.approx(43e-12, abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        detector.pulse_width(time, wave, 0.35, 400e-12)


def pwl_levels(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_clock_continues_from_a_later_start():
    rising = detector.periodic(0.1e-9, PERIOD, 10 * PERIOD + 0.1e-9, 2 * PERIOD)
    times, levels = pwl_levels(detector.clock_pwl(rising, PERIOD / 2, PERIOD / 4, 10 * PERIOD + 0.1e-9, 2 * PERIOD, 0.7))
    assert times[0] == 0 and levels[0] == pytest.approx(0.0)
    assert np.all(np.diff(times) >= 0)
    assert np.interp(PERIOD / 4, times, levels) == pytest.approx(0.7)
    assert np.interp(PERIOD * 0.75 + 1e-13, times, levels) == pytest.approx(0.0, abs=0.01)


def test_clock_restarted_while_high_starts_high():
    times, levels = pwl_levels(detector.clock_pwl([0.5e-9], 2e-9, 20e-12, 2.2e-9, 0.6e-9, 0.7))
    assert levels[0] == pytest.approx(0.7)
    assert np.interp(0.29e-9, times, levels) == pytest.approx(0.7)
    assert np.interp(0.33e-9, times, levels) == pytest.approx(0.0)


def test_raw_reader_refuses_a_missing_or_empty_file(tmp_path):
    with pytest.raises(detector.spice.SimulationError):
        detector.read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(detector.spice.SimulationError):
        detector.read_raw(tmp_path / "empty.raw")


def test_raw_reader_reads_names_and_values(tmp_path):
    values = np.array([[0.0, 0.1, 0.2], [1e-12, 0.3, 0.4]])
    head = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(q)\tvoltage\n\t2\tv(xdivider.fbq)\tvoltage\nBinary:\n")
    (tmp_path / "run.raw").write_bytes(head.encode() + values.tobytes())
    names, found = detector.read_raw(tmp_path / "run.raw")
    assert names == ["time", "v(q)", "v(xdivider.fbq)"]
    assert found == pytest.approx(values)
    assert detector.state_at(names, found, 0.5e-12) == pytest.approx({"q": 0.2, "xdivider.fbq": 0.3})
    (tmp_path / "short.raw").write_bytes(head.encode() + values.tobytes()[:-8])
    with pytest.raises(detector.spice.SimulationError):
        detector.read_raw(tmp_path / "short.raw")


def test_switch_load_keeps_the_gates_on_q_and_qb():
    lines = detector.switch_load()
    devices = [line.split() for line in lines if line[:1] == "N"]
    assert devices and all(words[2] in ("q", "qb") for words in devices)
    assert {"q", "qb"} <= {words[2] for words in devices}
    held = [line for line in lines if line.startswith("vheld_")]
    assert held and all(line.endswith("{vdd/2}") for line in held)


@pytest.mark.parametrize("start", [0.0, 10 * PERIOD + 0.1e-9, 31 * PERIOD + 0.1e-9 + 0.4 * PERIOD])
def test_behavioural_phases_follow_the_pwl_ones(start):
    delay, stop, vdd = 0.1e-9 + 2 / 3 * PERIOD, 3 * PERIOD, 0.7
    pwl = detector.phase_source("phase2", delay, start, stop, vdd)[0]
    line = detector.phase_source("phase2", delay, start, stop, vdd, behavioural=True)[0]
    assert line.startswith("bphase2source phase2source 0 v=") and pwl.startswith("vphase2source phase2source 0 pwl(")
    times, levels = pwl_levels(pwl.split("pwl(", 1)[1].rstrip(")"))
    moments = np.linspace(0, stop, 997)
    assert behavioural(line.split("v=", 1)[1], moments) == pytest.approx(np.interp(moments, times, levels), abs=1e-6)


def test_deck_phases_are_pwl_unless_asked():
    lines = detector.netlist(detector.spice.Corner("tt", "tt", 0.7, 25), [0.5e-9], 0.0, 1e-9, load="switches")
    assert sum(line.startswith(("vphase1source", "vphase2source")) for line in lines) == 2
    lines = detector.netlist(detector.spice.Corner("tt", "tt", 0.7, 25), [0.5e-9], 0.0, 1e-9, load="switches",
                             behavioural=True)
    assert sum(line.startswith(("bphase1source", "bphase2source")) for line in lines) == 2
    assert not any(line.startswith(("vphase1source", "vphase2source")) for line in lines)


def test_the_shared_search_keeps_its_defaults_for_the_other_benches():
    import inspect
    first = inspect.signature(detector.first_pass).parameters
    assert first["stop"].default == detector.FIRST_STOP and first["before"].default == detector.PROBE_BEFORE
    assert first["behavioural"].default is False and first["load"].default == "proportional"
    found = inspect.signature(detector.search).parameters
    assert found["guess"].default is None and found["window"].default == detector.WINDOW
    assert detector.BENCH_STOP < detector.FIRST_STOP and detector.BENCH_BEFORE < detector.PROBE_BEFORE


def test_the_merged_load_is_the_proportional_path_with_its_static_trim_tied():
    corner = detector.spice.Corner("tt", "tt", 0.7, 25)
    plain = detector.netlist(corner, [0.5e-9], 0.0, 1e-9)
    merged = detector.netlist(corner, [0.5e-9], 0.0, 1e-9, load="merged")
    instance = [line for line in merged if line.startswith("xproportional ")]
    assert len(instance) == 1 and instance[0].split()[-1] == "proportional_merged"
    assert [line for line in plain if line.startswith("xproportional ")][0].split()[-1] == "proportional"
    assert instance[0].split()[:-1] == [line for line in plain if line.startswith("xproportional ")][0].split()[:-1]
    block = merged[0]
    assert block.startswith(".subckt proportional_merged ") and block.count("\n") > 10
    assert detector.merge.device_count(block) < detector.merge.device_count("\n".join(detector.decks.subcircuit("proportional")[1]))

    # the run holds every trim line at the level that the merge ties it to
    held = {line.split()[1]: line.split()[3] for line in merged if re.match(r"vtrim\d ", line)}
    ties = detector.merge.line_ties(detector.decks.NOMINAL_SETTING, detector.PROPORTIONAL_TRIM)["proportional"]
    assert {net: "vdd" if level == "{vdd}" else "vss" for net, level in held.items()} == ties
    assert [line for line in merged[1:] if line not in instance] == [line for line in plain if not line.startswith("xproportional ")]


def test_an_unknown_load_fails():
    with pytest.raises(ValueError):
        detector.netlist(detector.spice.Corner("tt", "tt", 0.7, 25), [0.5e-9], 0.0, 1e-9, load="merge")
