import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from onadcclock import decks, measure  # noqa: E402
from onadcclock.measure import MeasureError  # noqa: E402
from onadcclock.spice import Corner  # noqa: E402

CORNER = Corner("tt", "tt", 0.7, 25, {})
STEP = 1e-12


def clock(time, rising, high):
    """A 0/0.7 V clock with 2 ps edges, rising at the given times and high for `high` seconds."""
    value = np.zeros(time.size)
    for edge in rising:
        value += np.clip((time - edge) / 2e-12 + 0.5, 0, 1) - np.clip((time - edge - high) / 2e-12 + 0.5, 0, 1)
    return 0.7 * np.clip(value, 0, 1)


def limit_cycle(cycles, half=6):
    """Decisions of an acquiring limit cycle, late then early, `half` cycles each."""
    return [(index // half) % 2 for index in range(cycles)]


def triangle(cycles, centre, swing=8e-12, half=6):
    """Phase errors that swing +-swing about centre with the limit cycle, symmetric over each whole cycle."""
    position = (np.arange(cycles) % (2 * half)) / (2 * half)
    return centre + swing * (4 * np.abs(position - 0.5) - 1)


def settling_wave(offsets, cycles=72, decided=None, drift=0.0):
    time = np.arange(0, cycles * 4e-9, STEP)
    fb = np.arange(cycles) * 4e-9 + 0.3e-9
    ref = fb + 2e-9 + np.broadcast_to(np.asarray(offsets, dtype=float), (cycles,)) + drift * np.arange(cycles)
    decided = limit_cycle(cycles) if decided is None else decided
    early = [edge + 2.05e-9 for edge, value in zip(fb, decided) if value]
    return {"time": time, "ref": clock(time, ref, 2e-9), "fb": clock(time, fb, 1.8e-9), "early": clock(time, early, 3.9e-9)}


# the lock gear is asked for half a period after reference edge 31: the entry is the decisions' turn at 37
# (the first reference edge has no fb edge before it, so the figures count from the second), and the lock
# gear's window runs from 37 + LOCK_FROM * STRETCH + 2 = 42 to the last reference edge, 70
FINE = 31 * 4e-9 + 2.3e-9 + 2e-9


def geared(acquiring, locking, cycles=72):
    """Phase errors that swing with the acquiring limit cycle up to the entry and with a smaller one after."""
    return np.where(np.arange(cycles) < 37, acquiring, locking)


@pytest.fixture(autouse=True)
def short_windows(monkeypatch):
    monkeypatch.setattr(loop, "STEP_AT", 2)
    monkeypatch.setattr(loop, "SETTLE_AFTER_STEP", 0)
    monkeypatch.setattr(loop, "WINDOW_LEAST", 12)
    monkeypatch.setattr(loop, "STRETCH", 2)


@pytest.mark.parametrize("offset", [7e-12, -12e-12])
def test_lock_figures_sign_of_offset(offset):
    found = loop.lock_figures(CORNER, settling_wave(triangle(72, offset)), 4e-9, FINE)
    assert found["systematic"] == pytest.approx(offset, abs=0.05e-12)
    assert found["early_shares"] == pytest.approx([0.5, 0.5])
    assert found["windows"] == [(7, 19), (19, 31)]
    assert found["entry"] == 37
    assert found["lock_window"] == (42, 70)
    assert found["cycles_in_mean"] == 24
    assert found["spread"] == pytest.approx(16e-12, abs=0.1e-12)
    assert found["locked"]


def test_lock_figures_spread_is_the_lock_gears():
    # the acquiring gear swings +-15 ps, which is not held against the spread; the lock gear's +-4 ps is
    found = loop.lock_figures(CORNER, settling_wave(geared(triangle(72, 2e-12, 15e-12), triangle(72, 2e-12, 4e-12))), 4e-9, FINE)
    assert found["acquiring_spread"] == pytest.approx(30e-12, abs=0.1e-12)
    assert found["spread"] == pytest.approx(8e-12, abs=0.1e-12)
    assert found["locked"]
    wide = loop.lock_figures(CORNER, settling_wave(geared(triangle(72, 2e-12, 4e-12), triangle(72, 2e-12, 15e-12))), 4e-9, FINE)
    assert wide["spread"] == pytest.approx(30e-12, abs=0.1e-12)
    assert not wide["locked"]


def test_lock_figures_windows_end_at_the_entry():
    # asked for the lock gear at edge 15, the entry is the turn at 19, where the first acquiring window ends
    found = loop.lock_figures(CORNER, settling_wave(triangle(72, 0.0)), 4e-9, 15 * 4e-9 + 4.3e-9)
    assert found["entry"] == 19
    assert found["windows"] == [(7, 19)]
    assert not found["locked"]


def test_lock_figures_need_a_lock_gear_window():
    found = loop.lock_figures(CORNER, settling_wave(triangle(52, 0.0), cycles=52), 4e-9, FINE)
    assert found["windows"] == [(7, 19), (19, 31)]
    assert found["lock_window"] is None
    assert found["systematic"] == pytest.approx(0.0, abs=0.05e-12)
    assert not found["locked"]


def test_lock_figures_drift_is_not_lock():
    found = loop.lock_figures(CORNER, settling_wave(0.0, drift=1e-12), 4e-9, FINE)
    assert not found["locked"]
    assert found["spread"] == pytest.approx(27e-12, abs=0.1e-12)


def test_lock_figures_wrong_frequency_is_not_lock():
    found = loop.lock_figures(CORNER, settling_wave(0.0), 4e-9 * (1 + 1e-3), FINE)
    assert found["frequency_error"] == pytest.approx(1e-3, rel=0.01)
    assert not found["locked"]


@pytest.mark.parametrize("value", [0, 1])
def test_lock_figures_one_sided_decisions_are_not_lock(value):
    found = loop.lock_figures(CORNER, settling_wave(0.0, decided=[value] * 72), 4e-9, FINE)
    assert found["source"] == "none"
    assert not found["locked"]


@pytest.mark.parametrize("second", [True, False])
def test_lock_figures_need_balance_in_both_windows(second):
    # a window runs from one turn to early to the next; the lopsided one is early for 2 of its 12 decisions
    balanced = [1] * 6 + [0] * 6
    lopsided = [1] * 2 + [0] * 10
    decided = [0] * 7 + (balanced + lopsided if second else lopsided + balanced) + [1] * 6 + limit_cycle(41)
    found = loop.lock_figures(CORNER, settling_wave(0.0, decided=decided), 4e-9, FINE)
    assert sorted(found["early_shares"]) == pytest.approx([2 / 12, 0.5])
    assert not found["locked"]


def test_lock_gears_share_is_reported_not_held():
    decided = limit_cycle(42) + [0] + [1] * 28
    found = loop.lock_figures(CORNER, settling_wave(0.0, decided=decided), 4e-9, FINE)
    assert found["early_shares"] == pytest.approx([0.5, 0.5])
    assert found["lock_gear_share"] > 0.9
    assert found["locked"]


def test_lock_gear_count_off_by_two_is_not_lock():
    # two feedback edges short in the lock gear's window, so the count misses by two while the phase is quiet
    wave = settling_wave(0.0)
    time = wave["time"]
    wave["fb"] = np.where((time > 50 * 4e-9) & (time < 52 * 4e-9), 0.0, wave["fb"])
    found = loop.lock_figures(CORNER, wave, 4e-9, FINE)
    assert not found["counts_ok"]
    assert not found["locked"]


def test_lock_point_over_whole_limit_cycles():
    # the swing is lopsided, +8 ps for eight cycles and -4 ps for four; a window that is not whole cycles would bias the mean
    offsets = np.array([8e-12 if index % 12 < 8 else -4e-12 for index in range(72)]) + 3e-12
    found = loop.lock_figures(CORNER, settling_wave(offsets), 4e-9, FINE)
    assert found["systematic"] == pytest.approx(3e-12 + (8 * 8e-12 - 4 * 4e-12) / 12, abs=0.05e-12)


def test_lock_figures_too_short_for_a_window():
    found = loop.lock_figures(CORNER, settling_wave(0.0, cycles=15), 4e-9, FINE)
    assert found["source"] == "none"
    assert not found["locked"]


def test_lock_figures_need_edges():
    wave = settling_wave(0.0)
    wave["fb"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        loop.lock_figures(CORNER, wave, 4e-9, FINE)


@pytest.mark.parametrize("decided, start, least, windows", [
    ([0, 1, 0, 1, 0, 1, 0, 1], 0, 2, [(1, 3), (3, 5)]),
    ([0, 1, 0, 1, 0, 1, 0, 1], 2, 2, [(2, 4), (4, 6)]),
    # a first turn to late starts windows that end at turns to late
    ([1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0], 0, 4, [(2, 6), (6, 10)]),
    ([1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0], 3, 4, [(4, 8)]),
    ([0, 1, 0, 1, 0, 1, 0, 1], 0, 3, [(1, 5)]),
    ([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1], 0, 4, [(2, 6), (6, 10)]),
    ([1, 1, 1, 1], 0, 1, None),
    ([0, 1, 1, 1, 1, 1], 0, 1, None),
])
def test_limit_cycle_windows(decided, start, least, windows):
    found = loop.limit_cycle_windows(decided, start, least, count=len(windows) if windows else 2)
    assert found == windows


def transistor_wave(before, after, duty_before, duty_after, early_before=0, early_after=0, tone=0.0, tone_hz=250e6, ratio=30,
                    cycles=10, nudge_at=3, nudge=0.0):
    period = 4e-9
    time = np.arange(0, cycles * period, 0.5e-12)
    edges_ref = np.arange(cycles) * period + 0.5e-9 - np.where(np.arange(cycles) >= nudge_at, nudge, 0.0)
    switch = edges_ref[nudge_at]
    ring, now = [], 0.1e-9
    while now < time[-1]:
        ring.append(now)
        now += 1 / (before if now < switch else after)
    ring = np.asarray(ring)
    out = ring + tone * np.sin(2 * math.pi * tone_hz * ring)
    fb = ring[::ratio]
    mid = edges_ref + 5e-12
    q_high = np.where(np.arange(cycles) < nudge_at, duty_before, duty_after) * period
    q = np.zeros(time.size)
    early = np.zeros(time.size)
    for index, (edge, high) in enumerate(zip(edges_ref, q_high)):
        q[(time >= edge) & (time < edge + high)] = 0.7
        early[time >= mid[index] + 50e-12] = 0.7 * (early_before if index < nudge_at else early_after)
    return {"time": time, "ring": clock(time, ring, 0.5 / after), "fb": clock(time, fb, 1.5e-9), "mid": clock(time, mid, 1.5e-9),
            "out": clock(time, out, 0.5 / after), "supply": np.full(time.size, -10e-3), "q": q, "early": early}, edges_ref


def twins(nudged=None, plain=None):
    nudged = {"before": 7.5e9, "after": 7.6e9, "duty_before": 0.5, "duty_after": 0.525, "early_before": 0, "early_after": 1,
              "nudge": 100e-12, **(nudged or {})}
    plain = {"before": 7.5e9, "after": 7.5e9, "duty_before": 0.5, "duty_after": 0.5, **(plain or {})}
    return (*transistor_wave(**nudged), *transistor_wave(**plain))


def test_transistor_figures_known_answers():
    found = loop.transistor_figures(CORNER, *twins(plain={"tone": 0.05e-12}))
    assert set(found["count"]) == {30}
    assert found["correction"] == pytest.approx(100e6, rel=0.05)
    assert found["duty_step"] == pytest.approx(0.025, abs=0.001)
    assert found["duty_start"] == pytest.approx(0.5, abs=0.001)
    assert found["early_flips"]
    assert found["power"] == pytest.approx(7.0)
    assert found["frequency"] == pytest.approx(7.5e9, rel=1e-3)
    assert found["spur"] == pytest.approx(20 * math.log10(math.pi * 7.5e9 * 0.05e-12), abs=1.0)
    assert found["sideband"] < found["spur"] - 20


def test_transistor_figures_difference_of_the_twins():
    # a drift both runs share drops out; only the nudged run's extra 40 MHz is the correction
    found = loop.transistor_figures(CORNER, *twins(nudged={"after": 7.56e9}, plain={"after": 7.52e9}))
    assert found["correction"] == pytest.approx(40e6, rel=0.1)


def test_transistor_figures_wrong_sign():
    found = loop.transistor_figures(CORNER, *twins(nudged={"after": 7.4e9, "duty_after": 0.475}))
    assert found["correction"] < 0
    assert found["duty_step"] < 0


@pytest.mark.parametrize("nudged, plain", [({"early_after": 0}, {}), ({}, {"early_before": 1, "early_after": 1}),
                                           ({"early_before": 1, "early_after": 0}, {})])
def test_transistor_figures_decision_must_flip(nudged, plain):
    assert not loop.transistor_figures(CORNER, *twins(nudged, plain))["early_flips"]


def test_transistor_figures_sideband_at_half_the_reference():
    found = loop.transistor_figures(CORNER, *twins(plain={"tone": 0.02e-12, "tone_hz": 125e6}))
    assert found["sideband_offset"] == pytest.approx(125e6)
    assert found["sideband"] == pytest.approx(20 * math.log10(math.pi * 7.5e9 * 0.02e-12), abs=1.0)


def test_transistor_figures_count_of_a_wrong_ratio():
    found = loop.transistor_figures(CORNER, *twins(nudged={"ratio": 28}))
    assert loop.worst_count(found["count"]) == 28


@pytest.mark.parametrize("counts, worst", [([30, 29, 30], 29), ([30, 31], 31), ([31, 30], 31), ([29, 32], 32), ([32, 29], 32), ([30, 30], 30)])
def test_worst_count_in_both_orders(counts, worst):
    assert loop.worst_count(counts) == worst


def test_worst_count_needs_counts():
    with pytest.raises(MeasureError):
        loop.worst_count([])


# the sinks draw the units' current out of the middle node, most of it at code 0 where every sink is on
GOOD = {"dac_standing": 200e-6, "dac_zero": -25.4e-6, "dac_full": -1e-9, "up": 16e-6, "down": -15e-6}


def test_current_signs():
    found = loop.current_figures(GOOD, 8)
    assert found["dac_lsb"] == pytest.approx((25.4e-6 - 1e-9) / 1488)
    assert found["standing"] == pytest.approx(200e-6)
    assert found["ip_up"] == pytest.approx(2e-6)
    assert found["ip_down"] == pytest.approx(1.875e-6)


@pytest.mark.parametrize("swapped", [{"up": -16e-6}, {"down": 15e-6}, {"dac_full": -25.4e-6, "dac_zero": -1e-9}, {"dac_full": -25.4e-6},
                                     {"dac_standing": -200e-6}])
def test_current_of_the_wrong_sign_fails(swapped):
    with pytest.raises(MeasureError):
        loop.current_figures({**GOOD, **swapped}, 8)


def test_code_alters_move_only_the_lines_that_change():
    assert loop.code_alters(decks.code_levels(100), decks.code_levels(101), 0.7) == ["alter vf20 dc=0"]
    assert loop.code_alters(decks.code_levels(101), decks.code_levels(100), 0.7) == ["alter vf20 dc=0.7"]
    # from code 23 to 24 the split moves from (0, 23) to (1, 8): c0 turns off and f8 to f22 back on
    assert sorted(loop.code_alters(decks.code_levels(23), decks.code_levels(24), 0.7)) == sorted(
        ["alter vc0 dc=0"] + [f"alter vf{index} dc=0.7" for index in range(8, 23)])
    full = loop.code_alters(decks.code_levels(0), decks.code_levels(decks.DAC_TOP), 0.7)
    assert len(full) == 123 and all(line.endswith(" dc=0") for line in full)


def standin_print(table):
    return "".join(f"ctrl_{code} = {ctrl}\nstanding_{code} = {standing}\nunits_{code} = {units}\n"
                   for code, (ctrl, standing, units) in table.items())


STANDIN = {0: (0.34, 170e-6, -20e-6), 744: (0.35, 169e-6, -10e-6), 1488: (0.36, 168e-6, -1e-11)}


def fake_standin(monkeypatch, table):
    decks_run = []

    def run(deck, name, where, corner, want=(), **_):
        decks_run.append(deck)
        return standin_print(table)

    monkeypatch.setattr(loop.spice, "run", run)
    return decks_run


def test_standin_currents_step_the_code_up(monkeypatch, tmp_path):
    decks_run = fake_standin(monkeypatch, STANDIN)
    assert loop.standin_currents(CORNER, tmp_path, 3, [1488, 0, 744]) == STANDIN
    lines = decks_run[0].split("\n")
    # every sink on at the start, then the alters up to each code before its operating point
    assert "vf31 f31 0 {vdd}" in lines and "vc0 c0 0 {vdd}" in lines
    points = [index for index, line in enumerate(lines) if line == "op"]
    assert len(points) == 3
    assert not any(line.startswith("alter ") for line in lines[:points[0]])
    assert len([line for line in lines[points[0]:points[1]] if line.startswith("alter ")]) == len(
        loop.code_alters(decks.code_levels(0), decks.code_levels(744), 0.7))


@pytest.mark.parametrize("change", [{744: (0.35, 169e-6, 10e-6)}, {0: (0.34, -170e-6, -20e-6)}, {0: (0.34, 15e-6, -20e-6)}])
def test_standin_currents_of_the_wrong_sign_fail(monkeypatch, tmp_path, change):
    fake_standin(monkeypatch, {**STANDIN, **change})
    with pytest.raises(MeasureError):
        loop.standin_currents(CORNER, tmp_path, 3, [0, 744, 1488])


def test_filter_values_follow_the_corner():
    typical = loop.filter_values(CORNER)
    fast = loop.filter_values(Corner("ff", "ff", 0.735, -40, {"rfactor": 0.8, "cfactor": 0.8}))
    assert set(typical) == {"cfirst", "rfirst", "csecond", "rsecond"}
    assert all(value > 0 for value in typical.values())
    assert fast["rfirst"] == pytest.approx(0.8 * typical["rfirst"])
    assert fast["csecond"] == pytest.approx(0.8 * typical["csecond"])


def test_expected_correction_reaches_the_dc_gain():
    cycles = 300
    steps = np.full(cycles, 0.025)
    starts = np.arange(cycles) * 4e-9
    settled = loop.expected_correction(CORNER, steps, starts, 100e-6, 1e12, 450.0, [cycles - 1])
    assert settled == pytest.approx(1e12 * 2 * 100e-6 * 0.025, rel=0.01)
    early = loop.expected_correction(CORNER, steps, starts, 100e-6, 1e12, 450.0, [0])
    assert 0 < early < 0.5 * settled
    assert loop.expected_correction(CORNER, -steps, starts, 100e-6, 1e12, 450.0, [cycles - 1]) == pytest.approx(-settled)


def test_half_code_lines():
    # code 743 is coarse 45 and fine 23; f23 toggles between on (743) and off (744)
    lines = loop.half_code_lines(743, "fb_d", 0.7)
    assert {"vc44 c44 0 0", "vc45 c45 0 {vdd}", "vf22 f22 0 0", "vf24 f24 0 {vdd}"} <= set(lines)
    assert len([line for line in lines if line.startswith(("vc", "vf"))]) == 122
    assert not any(line.startswith("vf23 ") for line in lines)
    assert "atoggle one_d fb_d NULL NULL toggle_d toggle_line_d toggle" in lines
    assert "atolevels [toggle_line_d] [f23] tolevels" in lines
    assert "cf23 f23 0 {cwire}" in lines
    assert any(line.startswith(".model toggle d_tff ") and " ic=0 " in line for line in lines)
    assert any(line.startswith(".model toggle d_tff ") and " ic=1 " in line for line in loop.half_code_lines(743, "fb_d", 0.7, toggled=1))
    for code in (decks.DAC_TOP, decks.DAC_TOP + 1, -1):
        with pytest.raises(ValueError):
            loop.half_code_lines(code, "fb_d", 0.7)


@pytest.mark.parametrize("code, line", [(0, "f0"), (743, "f23"), (744, "f8"), (decks.DAC_TOP - 1, "f31")])
def test_half_code_levels_toggle_the_fine_line_of_the_next_step(code, line):
    held, toggled = loop.half_code_levels(code)
    assert toggled == line
    assert len(held) == 122 and line not in held
    # the line on is the code, the line off the code + 1
    assert {**held, line: 1} == decks.code_levels(code)
    coarse, fine = decks.segments(code)
    assert {**held, line: 0} == decks.sink_levels(coarse, fine + 1)
    assert decks.FINE_PER_COARSE * coarse + fine + 1 == code + 1


def test_codes_span_the_dac_in_quarters():
    assert loop.CODES == [0, 372, 744, 1116, 1488]


def test_ring_fit_pairs_each_code_with_its_currents():
    # 30 MHz/uA against the stand-in's standing plus units current; the sinks' current falls to zero at full code
    points = [(7.0e9, 0.35), (7.27e9, 0.351), (7.54e9, 0.352)]
    table = {0: (0.36, 170e-6, -20e-6), 744: (0.361, 169e-6, -10e-6), 1488: (0.362, 168e-6, 0.0)}
    fit, gain = loop.ring_fit(points, table, [0, 744, 1488])
    assert gain == pytest.approx(30e12)
    assert [amps for amps, _ in fit] == pytest.approx([150e-6, 159e-6, 168e-6])
    assert [hertz for _, hertz in fit] == pytest.approx([7.0e9, 7.27e9, 7.54e9])


def test_ring_fit_must_rise():
    points = [(7.0e9, 0.35), (6.9e9, 0.35), (7.6e9, 0.35)]
    table = {0: (0.36, 170e-6, -20e-6), 744: (0.361, 169e-6, -10e-6), 1488: (0.362, 168e-6, 0.0)}
    with pytest.raises(MeasureError):
        loop.ring_fit(points, table, [0, 744, 1488])
    with pytest.raises(MeasureError):
        loop.ring_fit([(7.6e9, 0.35), (7.3e9, 0.35), (7.0e9, 0.35)], table, [0, 744, 1488])
    falling = {0: (0.36, 170e-6, -20e-6), 744: (0.361, 160e-6, -15e-6), 1488: (0.362, 168e-6, 0.0)}
    with pytest.raises(MeasureError):
        loop.ring_fit([(7.0e9, 0.35), (7.3e9, 0.35), (7.6e9, 0.35)], falling, [0, 744, 1488])


def divider_wave(interval=15, fb_delay=70e-12, mid_delay=75e-12, stop=14e-9):
    time = np.arange(0, stop, 0.5e-12)
    period = 1 / 7.5e9
    ring = np.arange(0.05e-9, stop, period)
    # an irregular first fb and mid, as from the divider's arbitrary start
    fb = np.concatenate([[0.3e-9], ring[7::30] + fb_delay])
    mid = np.concatenate([[0.31e-9], ring[7 + interval::30] + mid_delay])
    return {"time": time, "phase2": clock(time, ring, period / 2), "fb": clock(time, fb, 1.5e-9), "mid": clock(time, mid, 1.5e-9)}


@pytest.mark.parametrize("interval", [15, 14, 16])
def test_timing_figures_known_answers(interval):
    found = loop.timing_figures(CORNER, divider_wave(interval))
    assert found["interval_periods"] == interval
    assert found["fb_delay"] == pytest.approx(70e-12, abs=1e-12)
    assert found["mid_delay"] == pytest.approx(75e-12, abs=1e-12)
    assert set(found["count"]) == {30}
    assert found["edge"] == pytest.approx(2e-12, rel=0.1)


def test_timing_figures_need_edges():
    wave = divider_wave()
    wave["mid"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        loop.timing_figures(CORNER, wave)


def test_enable_lines_hold_or_switch_the_proportional_path():
    assert loop.enable_lines(8, 1, 0.7)[-1] == "venable enable 0 {vdd}"
    assert loop.enable_lines(8, 0, 0.7)[-1] == "venable enable 0 0"
    switched = loop.enable_lines(8, 1, 0.7, enable_at=1.5e-9)
    assert switched[-1] == "venable enable 0 pwl(0 0 1.500000e-09 0 1.520000e-09 0.7)"
    assert switched[:6] == loop.enable_lines(8, 1, 0.7)[:6]
    assert "vtrim3 trim3 0 {vdd}" in switched


def test_twin_reference_moves_the_ring_to_the_wanted_lateness():
    # 20 ps late at a duty of 0.51 and 7.52 GHz; 10 ps late needs 0.0025 more duty, 1.25 MHz more at 500 MHz a unit
    hertz, duty = loop.twin_reference([0.4] * 3 + [0.51] * 4, [7.4e9] * 3 + [7.52e9] * 4, [60e-12] * 3 + [20e-12] * 4, 500e6, late=10e-12)
    assert duty == pytest.approx(0.5125, abs=1e-9)
    assert hertz == pytest.approx(7.52125e9, abs=1.0)
    # an early reference needs less duty and a slower ring
    hertz, duty = loop.twin_reference([0.51] * 4, [7.52e9] * 4, [-30e-12] * 4, 500e6, late=10e-12)
    assert duty == pytest.approx(0.5, abs=1e-9)
    assert hertz == pytest.approx(7.515e9, abs=1.0)


@pytest.mark.parametrize("duty, gain", [([0.5, 0.5, 0.5, float("nan")], 500e6), ([0.5] * 4, 0.0), ([0.5] * 3, 500e6)])
def test_twin_reference_needs_usable_inputs(duty, gain):
    with pytest.raises(MeasureError):
        loop.twin_reference(duty, [7.5e9] * len(duty), [10e-12] * len(duty), gain)


def test_twin_start_from_the_ring_and_the_units():
    points = [(7.0e9, 0.33), (7.3e9, 0.34), (7.6e9, 0.36)]
    table = {0: (0.35, 170e-6, -20e-6), 744: (0.36, 169e-6, -10e-6), 1488: (0.37, 168e-6, 0.0)}
    state = loop.twin_start(CORNER, 1100, points, table)
    ctrl = 0.34 + 0.02 * (1100.5 - 744) / 744
    units = -10e-6 + 10e-6 * (1100.5 - 744) / 744
    assert state["ctrl"] == pytest.approx(ctrl)
    # the sinks draw their current through Rsecond, so the middle node sits below ctrl
    assert state["middle"] == pytest.approx(ctrl + units * 750.0)
    assert state["middle"] < state["ctrl"]
    assert state["pout"] == state["middle"]
    with pytest.raises(MeasureError):
        loop.twin_start(CORNER, 1488, points, table)


def test_fork_state_leaves_driven_nodes_and_reads_the_toggle():
    # code 743 toggles f23: high is its sink on (code 743), low its sink off (code 744)
    names = ["time", "v(xpll.ctrl)", "v(f23)", "v(c3)", "v(f0)", "v(vdd)", "v(band3)", "v(xpll.n1#t)", "i(vsupply)", "v(fb)"]
    values = np.array([[0.0, 0.30, 0.7, 0.0, 0.0, 0.7, 0.7, 0.1, -1e-3, 0.0], [1e-9, 0.32, 0.0, 0.0, 0.0, 0.7, 0.7, 0.1, -1e-3, 0.7]])
    state, toggled = loop.fork_state(CORNER, names, values, 1e-9, 743)
    assert state == {"xpll.ctrl": pytest.approx(0.32), "fb": pytest.approx(0.7)}
    assert toggled == 1
    assert loop.fork_state(CORNER, names, values, 0.0, 743)[1] == 0
    with pytest.raises(MeasureError):
        loop.fork_state(CORNER, names, values, 1e-9, 744)


def test_driven_nodes_hold_every_dac_line():
    driven = loop.driven_nodes()
    assert set(decks.code_ports().split()) <= driven
    assert not {"ctrl", "middle", "units", "standing"} & driven


def test_first_pass_frequency_from_the_settle_time():
    time = np.arange(0, 6e-9, 0.5e-12)
    hertz = np.where(time < 1e-9, 9e9, 7.52e9)
    phase = np.cumsum(hertz) * 0.5e-12
    wave = {"time": time, "ring": 0.35 + 0.35 * np.sin(2 * math.pi * phase)}
    assert loop.first_pass_frequency(CORNER, wave) == pytest.approx(7.52e9, rel=1e-3)
    with pytest.raises(MeasureError):
        loop.first_pass_frequency(CORNER, {"time": time, "ring": np.full(time.size, 0.35)})


def test_lock_point_from_one_window_claims_no_lock():
    # the run ends one turn after the first whole window
    found = loop.lock_figures(CORNER, settling_wave(triangle(28, 5e-12), cycles=28), 4e-9, FINE)
    assert found["windows"] == [(7, 19)]
    assert found["systematic"] == pytest.approx(5e-12, abs=0.05e-12)
    assert not found["locked"]


def test_summary_values_as_json():
    assert loop.plain_value(np.array([1.0, 2.0])) == [1.0, 2.0]
    assert loop.plain_value(np.float64(2.5)) == 2.5
    with pytest.raises((TypeError, ValueError)):
        loop.plain_value("text")


def test_mid_offsets_read_the_lateness_of_each_reference():
    wave, edges_ref = transistor_wave(7.5e9, 7.5e9, 0.5, 0.5)
    offsets, mid = loop.mid_offsets(CORNER, wave, edges_ref, range(0, 9))
    # the test wave's mid edges follow their reference edges by 5 ps, so each reference is 5 ps early
    assert offsets == pytest.approx([-5e-12] * 9, abs=0.2e-12)
    wave["mid"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        loop.mid_offsets(CORNER, wave, edges_ref, range(0, 9))


def observed(lines, levels, vdd=0.7):
    """The coarse_code and dac_code nodes of integrator_lines with the DAC's lines at the given levels."""
    voltages = {}

    def voltage(found):
        return repr(voltages[found[1]] if found[1] in voltages else vdd * levels[found[1]])

    for name, node in (("bcoarse", "coarse_code"), ("bcode", "dac_code")):
        expression = next(line for line in lines if line.startswith(f"{name} ")).split(" v=", 1)[1]
        voltages[node] = eval(re.sub(r"v\((\w+)\)", voltage, expression))
    return voltages["coarse_code"], voltages["dac_code"]


def bridged_lines(lines):
    """The analog lines of integrator_lines' output bridge."""
    bridge = next(line for line in lines if line.startswith("atolevels"))
    return re.fullmatch(r"atolevels \[.*\] \[(.*)\] tolevels", bridge)[1].split()


def sink_switches(lines):
    """(gate, fins) of each sink switch in a merged dac's lines."""
    switches = [line.split() for line in lines if line.startswith(("Ncsink", "Nfsink")) and line.split()[0].endswith("switch")]
    return sorted((words[2], int(words[-1].split("=")[1])) for words in switches)


def test_code_lines_outside_the_window_stay_digital():
    lines = loop.integrator_lines("integrator.vvp", "fb_d", "early", "reset", "fine", 0.7, window=(6, 14))
    bridge = next(line for line in lines if line.startswith("atolevels"))
    digital = [*(f"dcoarse{index}" for index in range(5, 15)), *(f"dfine{index}" for index in range(32))]
    analog = [*(f"c{index}" for index in range(5, 15)), *(f"f{index}" for index in range(32))]
    assert bridge == f"atolevels [{' '.join(digital)}] [{' '.join(analog)}] tolevels"
    # d_cosim fills its vector from the top bit: f31 to f0, then c90 to c0
    outputs = re.search(r"^aintegrator \[fine_d early_d reset_d fb_d\] \[(.*)\] integrator$",
                        next(line for line in lines if line.startswith("aintegrator")))[1].split()
    assert outputs == [f"dfine{index}" for index in range(31, -1, -1)] + [f"dcoarse{index}" for index in range(90, -1, -1)]
    coarse = next(line for line in lines if line.startswith("bcoarse"))
    assert coarse.startswith("bcoarse coarse_code 0 v=5 + (1 - v(c5)/0.7)+") and coarse.endswith("(1 - v(c14)/0.7)")
    assert "v(c4)" not in coarse and "v(c15)" not in coarse
    code = next(line for line in lines if line.startswith("bcode"))
    assert code.startswith("bcode dac_code 0 v=16*v(coarse_code) + (1 - v(f0)/0.7)+") and code.endswith("(1 - v(f31)/0.7)")
    # without a preset no source stands between a bridge and its line
    sources = [line for line in lines if line.startswith(("bc", "bf", "vc", "vf", "vpreset"))]
    assert [line.split()[0] for line in sources] == ["bcoarse", "bcode"]
    assert {"cc14 c14 0 {cwire}", "cf31 f31 0 {cwire}"} <= set(lines) and not any(line.startswith("cc15 ") for line in lines)


@pytest.mark.parametrize("coarse, fine, seen", [(10, 16, (10, 176)), (6, 0, (6, 96)), (14, 32, (14, 256)),
                                                (4, 20, (5, 100)), (20, 3, (15, 243))])
def test_code_nodes_count_the_lines_that_are_off(coarse, fine, seen):
    # outside the window the coarse code reads the line just past its edge
    lines = loop.integrator_lines("integrator.vvp", "fb_d", "early", "reset", "fine", 0.7, window=(6, 14))
    assert observed(lines, decks.sink_levels(coarse, fine)) == pytest.approx(seen)


def test_code_nodes_of_the_whole_dac():
    lines = loop.integrator_lines("integrator.vvp", "fb_d", "early", "reset", "fine", 0.7)
    assert next(line for line in lines if line.startswith("bcoarse")).startswith("bcoarse coarse_code 0 v=0 + (1 - v(c0)/0.7)+")
    assert bridged_lines(lines) == decks.code_ports().split()
    for code in (0, 743, 744, decks.DAC_TOP):
        assert observed(lines, decks.code_levels(code)) == pytest.approx((decks.segments(code)[0], code))


def test_settling_blocks_hold_what_the_integrator_does_not_bridge():
    preset = 40
    window = loop.code_window(preset)
    assert window == (40 - loop.CODE_WINDOW, 40 + loop.CODE_WINDOW)
    bridged = bridged_lines(loop.integrator_lines("integrator.vvp", "fb_d", "early", "reset", "fine", 0.7, window=window))
    dac = next(block for block in loop.settling_blocks(3, 12, preset) if block.startswith(".subckt dac_merged")).split("\n")
    switches = sink_switches(dac)
    assert sorted(gate for gate, _ in switches if gate not in ("vdd", "vss")) == sorted(bridged)
    # the coarse sinks below the window are held off and those above it on
    above, below = 91 - (41 + loop.CODE_WINDOW), 40 - loop.CODE_WINDOW - 1
    assert [switch for switch in switches if switch[0] in ("vdd", "vss")] == [("vdd", 2 * above), ("vss", 2 * below)]


def test_transistor_run_switches_only_the_toggled_line():
    held, line = loop.half_code_levels(743)
    lines = loop.transistor_netlist(CORNER, 3, 20, 12, [], 10e-9, held_lines=held)
    dac = re.search(r"(?s)\.subckt dac_merged.*?\.ends dac_merged", "\n".join(lines))[0].split("\n")
    assert sink_switches(dac) == [("f23", 1), ("vdd", 8), ("vdd", 2 * 46), ("vss", 23), ("vss", 2 * 45)]
    assert any(line.startswith("+ early ") and line.endswith(" pll_merged") for line in lines)


STOP = "settling: doAnalyses: TRAN:  Timestep too small; time = 3.3e-07, timestep = 6e-24"


@pytest.mark.parametrize("message, level, rshunt, retry", [
    ("settling: Error: Transient op failed, timestep too small; see x.log", 0, False, (0, True)),
    ("settling: doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.", 1, False, (1, True)),
    ("settling: Error: Transient op failed, timestep too small", 0, True, None),
    (STOP, 0, False, (1, False)),
    (STOP, 1, True, (2, True)),
    (STOP, 3, False, None),
    ("settling: ngspice ran past 100 minutes", 0, False, None),
])
def test_settling_retry_by_cause(message, level, rshunt, retry):
    assert loop.settling_retry(message, level, rshunt) == retry


def test_settling_attempts_go_to_smaller_steps_and_name_their_folders():
    steps = [tmax for tmax, _ in loop.SETTLING_ATTEMPTS]
    assert steps == sorted(steps, reverse=True) and len(set(steps)) == len(steps)
    assert loop.settling_name(0, False) == "settling"
    assert loop.settling_name(1, True) == "settling_4ps_rshunt"
    assert loop.settling_name(2, False) == "settling_3ps"
    assert loop.shunt_card(1e-16) == ".options cshunt=1e-16"
    assert loop.shunt_card(1e-17, True) == ".options cshunt=1e-17 rshunt=1e10"


def test_code_window_from_the_first_output():
    time = np.arange(0, 10e-9, 10e-12)
    # before the first output the lines still stand at 0 V and the coarse node reads one above the window
    low, high = loop.code_window(40)
    assert (low, high) == (40 - loop.CODE_WINDOW, 40 + loop.CODE_WINDOW)
    coarse = np.where(time < 0.11e-9, high + 1.0, 40.0)
    code = 16 * coarse + 16
    loop.check_code_window({"time": time, "coarse": coarse, "code": code}, 40)
    loop.check_code_window({"time": time, "coarse": np.where(time > 5e-9, float(low), np.where(time > 2e-9, float(high), coarse))}, 40)
    for late in (low - 1.0, high + 1.0):
        with pytest.raises(MeasureError):
            loop.check_code_window({"time": time, "coarse": np.where(time > 5e-9, late, coarse), "code": code}, 40)
    # the check reads the coarse code, not the code in fine units
    with pytest.raises((KeyError, MeasureError)):
        loop.check_code_window({"time": time, "code": code}, 40)
    with pytest.raises(MeasureError):
        loop.check_code_window({"time": time[:5], "coarse": coarse[:5]}, 40)


def test_code_window_stops_at_the_coarse_range():
    assert loop.code_window(1) == (0, 1 + loop.CODE_WINDOW)
    assert loop.code_window(90) == (90 - loop.CODE_WINDOW, 91)


def test_coarse_preset_rounds_to_the_nearest_coarse_code_with_fine_at_its_middle():
    assert loop.coarse_preset(1152) == (71, 1152)
    assert loop.coarse_preset(1159.9) == (71, 1152)
    assert loop.coarse_preset(1160.1) == (72, 1168)
    assert loop.coarse_preset(0) == (0, 16)
    assert loop.coarse_preset(decks.DAC_TOP) == (decks.COARSE_UNITS, decks.COARSE_UNITS * 16 + 16)


# each ngspice run's own cpu, by the bench's top folder

def test_run_cpu_sums_each_top_folder_and_names_a_run_at_the_top_by_itself(tmp_path):
    (tmp_path / "ring" / "setting3").mkdir(parents=True)
    (tmp_path / "ring" / "setting3" / "ring.cpu").write_text("30.0\n")
    (tmp_path / "ring" / "ring.cpu").write_text("90.0\n")
    (tmp_path / "settling.cpu").write_text("600.0\n")
    assert loop.run_cpu(tmp_path) == {"ring": 120.0, "settling": 600.0}


def test_run_cpu_fails_on_a_garbled_figure(tmp_path):
    (tmp_path / "settling.cpu").write_text("many\n")
    with pytest.raises(ValueError):
        loop.run_cpu(tmp_path)


# gain trim from the band's counted step

def test_gain_trim_counts_coarse_units_of_the_counted_step():
    # 2.7 MHz pi 30 / (16 x 0.73 MHz) = 21.8 codes
    assert loop.gain_trim(0.73e6) == 22
    assert loop.gain_trim(1.46e6) == 11
    assert loop.gain_trim(0.73e6, ratio=16) == 12


def test_gain_trim_stays_within_the_trim_code():
    assert loop.gain_trim(1e3) == decks.TRIM_TOP
    assert loop.gain_trim(1e12) == 1


@pytest.mark.parametrize("lsb_hz", [0.0, -0.73e6, float("nan")])
def test_gain_trim_refuses_a_step_that_is_not_positive(lsb_hz):
    with pytest.raises(MeasureError):
        loop.gain_trim(lsb_hz)


def test_gain_trim_error_is_the_relative_error_of_ip_kf_over_pi_n():
    exact = math.pi * 30 * loop.BANDWIDTH / (22 * 212e-9)
    assert loop.gain_trim_error(22, 212e-9, exact) == pytest.approx(0.0, abs=1e-12)
    assert loop.gain_trim_error(22, 212e-9 * 1.05, exact) == pytest.approx(0.05)
    assert loop.gain_trim_error(22, 212e-9, exact / 2) == pytest.approx(-0.5)
    assert loop.gain_trim_error(22, 212e-9, exact, ratio=60) == pytest.approx(-0.5)


# transistor runs repeated once at the finer step, each part on its own

def stop(message="Timestep too small; time = 5.5e-09"):
    raise loop.spice.SimulationError(message)


def test_a_part_that_stops_goes_through_the_finer_steps_in_folders_of_their_own():
    calls = []

    def job(steps, name):
        calls.append((steps, name))
        return stop() if steps < loop.TRANSISTOR_STEPS[-1] else "done"

    assert loop.stepped(job, "first_pass") == ("done", loop.TRANSISTOR_STEPS[-1])
    assert calls == [(steps, "first_pass" if k == 0 else f"first_pass_{steps}") for k, steps in enumerate(loop.TRANSISTOR_STEPS)]
    assert list(loop.TRANSISTOR_STEPS) == sorted(loop.TRANSISTOR_STEPS) and loop.TRANSISTOR_STEPS[0] == 50


def test_a_part_started_later_in_the_ladder_names_its_first_folder_plainly():
    calls = []

    def job(steps, name):
        calls.append((steps, name))
        return stop() if steps == 70 else "done"

    assert loop.stepped(job, "calibrated", 70) == ("done", 100)
    assert calls == [(70, "calibrated"), (100, "calibrated_100")]
    with pytest.raises(ValueError):
        loop.stepped(job, "calibrated", 200)


def test_ff_starts_its_transistor_parts_at_70_and_the_other_corners_at_50():
    assert loop.TRANSISTOR_FIRST_STEPS.get("ff") == 70
    assert loop.TRANSISTOR_FIRST_STEPS.get("tt", loop.TRANSISTOR_STEPS[0]) == 50


def test_a_part_that_finishes_keeps_the_first_step():
    first = loop.TRANSISTOR_STEPS[0]
    assert loop.stepped(lambda steps, name: (steps, name), "calibrated") == ((first, "calibrated"), first)


@pytest.mark.parametrize("messages", [["ngspice exit code 1"], ["Timestep too small"] * 3])
def test_a_part_fails_on_another_error_or_a_stop_at_every_step(messages):
    pending = list(messages)

    def job(steps, name):
        return stop(pending.pop(0)) if pending else "done"

    with pytest.raises(loop.spice.SimulationError):
        loop.stepped(job, "calibrated")


def test_the_first_pass_stopping_leaves_the_calibrated_part_at_the_first_step(monkeypatch):
    calls = []

    def first(corner, where, *arguments):
        calls.append(("first_pass", Path(where).name))
        return stop() if Path(where).name != "first_pass_70" else {"time": []}

    def calibrated(corner, where, *arguments, steps, name):
        calls.append(("calibrated", name, steps))
        return {"twin_hz": 7.5e9}

    monkeypatch.setattr(loop, "held_at_start", lambda *arguments: {})
    monkeypatch.setattr(loop, "first_pass", first)
    monkeypatch.setattr(loop, "transistor_run", calibrated)
    found = loop.transistor_runs(CORNER, "here", 1, 2, 3, 4, {}, {}, 0.0, 1.0)
    assert found == {"twin_hz": 7.5e9, "steps": 50, "first_pass_steps": 70}
    assert calls == [("first_pass", "first_pass"), ("first_pass", "first_pass_70"), ("calibrated", "calibrated", 50)]


# the lock gear held away from the lock point by the proportional path alone

@pytest.mark.parametrize("away", [-347e-12, 25e-12])
def test_lock_gear_held_off_the_lock_point_is_not_lock(away):
    found = loop.lock_figures(CORNER, settling_wave(geared(triangle(72, 2e-12, 15e-12), np.full(72, 2e-12 + away))), 4e-9, FINE)
    assert found["spread"] < 1e-12
    assert found["lock_gear_offset"] == pytest.approx(away, abs=0.5e-12)
    assert not found["locked"]


def test_lock_gear_near_the_lock_point_is_lock():
    found = loop.lock_figures(CORNER, settling_wave(geared(triangle(72, 2e-12, 15e-12), triangle(72, 17e-12, 2e-12))), 4e-9, FINE)
    assert found["lock_gear_offset"] == pytest.approx(15e-12, abs=1e-12)
    assert found["locked"]


# bridges into the integrator

def test_the_bridges_into_the_integrator_have_one_threshold_at_half_the_supply():
    lines = loop.integrator_lines("integrator.vvp", "fb_d", "early", "reset", "fine", 0.7)
    model = next(line for line in lines if line.startswith(".model tobits"))
    low = float(re.search(r"in_low=(\S+)", model).group(1))
    high = float(re.search(r"in_high=(\S+)", model).group(1))
    assert low == high == pytest.approx(0.35)


def test_the_lock_gear_request_reaches_the_integrator_through_a_flop_on_fb():
    lines = loop.integrator_lines("integrator.vvp", "fb_d", "early", "reset", "fine", 0.7)
    flop = next(line for line in lines if line.startswith("arequest"))
    assert flop.split()[1:6] == ["request_d", "fb_d", "NULL", "NULL", "fine_d"]
    integrator = next(line for line in lines if line.startswith("aintegrator"))
    assert integrator.startswith("aintegrator [fine_d early_d reset_d fb_d]")
    bridge = next(line for line in lines if line.startswith("atobits"))
    assert "[early_d reset_d request_d]" in bridge and "fine_d" not in bridge


def test_a_preset_holds_each_bridged_line_at_its_level_through_the_operating_point():
    lines = loop.integrator_lines("integrator.vvp", "fb_d", "early", "reset", "fine", 0.7, window=(6, 14), preset=10)
    bridge = next(line for line in lines if line.startswith("atolevels"))
    assert "[c5_bridge c6_bridge" in bridge and bridge.endswith("f31_bridge] tolevels")
    holds = {line.split()[1]: line for line in lines if line.startswith("b") and line.split()[0].endswith("hold")}
    assert sorted(holds) == sorted([*(f"c{index}" for index in range(5, 15)), *(f"f{index}" for index in range(32))])
    # coarse 10 turns on sinks 10 and up, fine 16 sinks 16 and up
    assert holds["c9"] == f"bc9hold c9 0 v=(time < {loop.FIRST_OUTPUT:g} ? 0 : v(c9_bridge))"
    assert holds["c10"] == f"bc10hold c10 0 v=(time < {loop.FIRST_OUTPUT:g} ? 0.7 : v(c10_bridge))"
    assert "? 0 :" in holds["f15"] and "? 0.7 :" in holds["f16"]
    assert observed([line for line in lines if not line.startswith("atolevels")], decks.sink_levels(10, 16)) == pytest.approx((10, 176))


def test_switched_currents_from_the_two_duties():
    found = loop.switching_figures(-0.45e-6, 0.50e-6)
    assert found["up"] + found["down"] == pytest.approx(9.5e-6)
    assert (found["up"] - found["down"]) / 2 == pytest.approx(0.025e-6)
    swapped = loop.switching_figures(-0.50e-6, 0.45e-6)
    assert swapped["up"] < swapped["down"]
    with pytest.raises(measure.MeasureError):
        loop.switching_figures(0.5e-6, -0.45e-6)
    with pytest.raises(measure.MeasureError):
        loop.switching_figures(-10e-6, -9e-6)


def test_switching_sources_give_the_duties_in_turn():
    sources, start = loop.switching_lines(0.7, [0.5, 0.45], period=4e-9, edge=20e-12)
    q = [float(word) for word in re.search(r"pwl\((.*)\)", sources[0])[1].split()]
    times, levels = q[0::2], q[1::2]
    rises = [times[k] for k in range(1, len(levels)) if levels[k] > levels[k - 1]]
    falls = [times[k] for k in range(1, len(levels)) if levels[k] < levels[k - 1]]
    high = [fall - rise for rise, fall in zip(rises, falls)]
    assert high == pytest.approx([2e-9, 1.8e-9])
    qb = [float(word) for word in re.search(r"pwl\((.*)\)", sources[1])[1].split()]
    assert [a + b for a, b in zip(q[1::2], qb[1::2])] == pytest.approx([0.7] * len(levels))
