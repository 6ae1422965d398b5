import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import divider  # noqa: E402
from onadcclock import measure  # noqa: E402
from onadcclock.measure import MeasureError  # noqa: E402
from test_decks import behavioural  # noqa: E402


def select_levels(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^v(m[012]) m[012] 0 \{(\d)\*vdd\}", text)}


def source_wave(text, name, time, vdd=0.7):
    """The level of a phase's behavioural source at the given times."""
    line = re.search(rf"(?m)^b{name}source {name}source 0 v=(.*)$", text).group(1)
    return behavioural(line.replace("{vdd}", repr(vdd)), time)


def square(time, period, delay, ramp=2e-12):
    """A 0 to 1 V square wave rising through 0.5 V at delay + k period, with linear ramps."""
    phase = np.mod(time - delay + ramp / 2, period)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - period / 2) / ramp, 0, 1)
    return rise - fall


# deck

@pytest.mark.parametrize("ratio", divider.RATIOS)
def test_deck_sets_the_select_bits(ratio):
    levels = select_levels(divider.deck(ratio, 2 * ratio * 250e6))
    assert 8 + levels["m0"] + 2 * levels["m1"] + 4 * levels["m2"] == ratio


@pytest.mark.parametrize("ratio, frequency", [(8, 4.0e9), (15, 7.5e9), (15, 11.5e9)])
def test_phase2_lags_phase1_by_two_thirds_of_the_point_period(ratio, frequency):
    text = divider.deck(ratio, frequency)
    period = 1 / frequency
    time = np.arange(0, 12 * period, period / 1000)
    first = measure.edges(time, source_wave(text, "phase1", time), 0.35, "rise")
    second = measure.edges(time, source_wave(text, "phase2", time), 0.35, "rise")
    assert np.diff(first) == pytest.approx(period, rel=1e-4) and np.diff(second) == pytest.approx(period, rel=1e-4)
    assert first[0] == pytest.approx(2 * divider.RAMP + divider.SOURCE_EDGE * period / 2, rel=1e-3)
    assert second[0] - first[0] == pytest.approx(2 / 3 * period, rel=1e-3)


def test_the_time_step_is_a_share_of_the_ring_period():
    for frequency in (4.0e9, 11.5e9):
        for finer in (False, True):
            step = float(re.search(r"(?m)^\.tran (\S+)", divider.deck(15, frequency, finer)).group(1))
            assert step == pytest.approx(divider.step(frequency, finer=finer), rel=1e-3)
        assert divider.step(frequency) == pytest.approx(1 / frequency / divider.STEPS)
    assert divider.step(4.0e9, finer=True) == divider.FINER_STEP
    assert divider.step(11.5e9, finer=True) < divider.step(11.5e9)


def test_the_time_step_is_capped_by_the_process():
    assert divider.step(4.0e9, "ff") == 2.9e-12 and divider.step(4.0e9, "tt") == 4.4e-12
    assert divider.step(4.0e9, "ss") == pytest.approx(1 / 4.0e9 / divider.STEPS)
    assert divider.step(11.5e9, "ff") == pytest.approx(1 / 11.5e9 / divider.STEPS)
    assert divider.step(7.5e9, "tt") == pytest.approx(1 / 7.5e9 / divider.STEPS)
    assert divider.step(4.0e9, "tt", finer=True) == divider.FINER_STEP
    for process in ("tt", "ff"):
        text = divider.deck(8, 4.0e9, process=process)
        assert float(re.search(r"(?m)^\.tran (\S+)", text).group(1)) == pytest.approx(divider.STEP_CAP[process], rel=1e-3)


def test_points_hold_every_ratio_at_its_own_frequency_and_the_top():
    found = divider.points()
    for ratio in divider.RATIOS:
        assert (ratio, 2 * ratio * 250e6) in found
        assert (ratio, 11.5e9) in found
    assert max(frequency for _, frequency in found) == 11.5e9
    assert len(set(map(divider.point_name, *zip(*found)))) == len(found)


# setup and hold

def test_setup_hold_known_answer_and_swapped_clock_edges():
    time = np.arange(0, 1.2e-9, 0.25e-12)
    clock = square(time, 100e-12, 0.0)
    data = np.interp(time, [0, 229e-12, 231e-12, 659e-12, 661e-12, 1.2e-9], [0, 0, 1, 1, 0, 0])
    moments = divider.transitions(time, data, 0.5)
    assert moments == pytest.approx([230e-12, 660e-12], abs=1e-14)

    rising = measure.edges(time, clock, 0.5, "rise")
    setup, hold = divider.setup_hold(rising, moments, 100e-12, 1.0e-9)
    assert setup == pytest.approx(40e-12, abs=0.1e-12)
    assert hold == pytest.approx(30e-12, abs=0.1e-12)

    falling = measure.edges(time, clock, 0.5, "fall")
    setup, hold = divider.setup_hold(falling, moments, 100e-12, 1.0e-9)
    assert setup == pytest.approx(20e-12, abs=0.1e-12)
    assert hold == pytest.approx(10e-12, abs=0.1e-12)


def test_setup_hold_takes_the_worst_transition_in_either_order():
    clock = np.arange(0, 1.0e-9, 100e-12)
    assert divider.setup_hold(clock, [230e-12, 480e-12], 100e-12, 0.8e-9) == pytest.approx((20e-12, 30e-12))
    assert divider.setup_hold(clock, [480e-12, 230e-12], 100e-12, 0.8e-9) == pytest.approx((20e-12, 30e-12))


def test_setup_hold_ignores_transitions_outside_the_window():
    clock = np.arange(0, 1.0e-9, 100e-12)
    assert divider.setup_hold(clock, [95e-12, 250e-12], 100e-12, 0.8e-9) == pytest.approx((50e-12, 50e-12))


@pytest.mark.parametrize("clock, data", [
    (np.delete(np.arange(0, 1.0e-9, 100e-12), 4), [230e-12]),
    (np.arange(0, 1.0e-9, 100e-12), [230e-12, np.nan]),
    (np.where(np.arange(10) == 3, np.nan, np.arange(0, 1.0e-9, 100e-12)), [230e-12]),
    (np.arange(0, 1.0e-9, 100e-12), []),
    (np.arange(0, 1.0e-9, 100e-12), [50e-12, 900e-12]),
    (np.arange(200e-12, 1.0e-9, 100e-12), [230e-12]),
])
def test_setup_hold_rejects_a_missing_edge_or_nan(clock, data):
    with pytest.raises(MeasureError):
        divider.setup_hold(clock, data, 100e-12, 0.8e-9)


# worst point

def test_worst_point_in_both_orders():
    low = {"catch_setup_ps": 21.0, "catch_hold_ps": 40.0}
    high = {"catch_setup_ps": 35.0, "catch_hold_ps": 18.5}
    assert divider.worst_point({"m8_4000mhz": low, "m15_11500mhz": high}, ["catch_setup_ps", "catch_hold_ps"]) == \
        (18.5, "m15_11500mhz", "catch_hold_ps")
    assert divider.worst_point({"m15_11500mhz": high, "m8_4000mhz": low}, ["catch_setup_ps", "catch_hold_ps"]) == \
        (18.5, "m15_11500mhz", "catch_hold_ps")
    assert divider.worst_point({"m15_11500mhz": high, "m8_4000mhz": low}, ["catch_setup_ps"]) == \
        (21.0, "m8_4000mhz", "catch_setup_ps")


def test_worst_point_rejects_nan_and_nothing():
    with pytest.raises(MeasureError):
        divider.worst_point({"m8_4000mhz": {"catch_setup_ps": np.nan}, "m9_4500mhz": {"catch_setup_ps": 30.0}},
                            ["catch_setup_ps"])
    with pytest.raises(MeasureError):
        divider.worst_point({}, ["catch_setup_ps"])


# count and interval

def edges_of(ratio, mid_after, periods=3, period=100e-12, slip=None):
    ring = np.arange(0, (2 * ratio * periods + 4) * period, period)
    fb = ring[[2 * ratio * k for k in range(periods + 1)]]
    if slip is not None:
        fb[slip] += period
    mid = fb[:-1] + mid_after * period
    return ring, fb, mid


@pytest.mark.parametrize("ratio", [8, 15])
def test_count_and_interval_known_answer(ratio):
    counts, intervals = divider.count_and_interval(*edges_of(ratio, ratio))
    assert list(counts) == [2 * ratio] * 3
    assert intervals == pytest.approx([ratio] * 3)
    assert divider.passes(ratio, counts, intervals)


def test_a_mid_one_period_early_fails():
    counts, intervals = divider.count_and_interval(*edges_of(15, 14))
    assert intervals == pytest.approx([14] * 3)
    assert not divider.passes(15, counts, intervals)


def test_a_slipped_fb_fails_the_count():
    ring, fb, _ = edges_of(15, 15, slip=2)
    counts, intervals = divider.count_and_interval(ring, fb, fb[:-1] + 1.5e-9)
    assert list(counts) == [30, 31, 29]
    assert not divider.passes(15, counts, intervals)


@pytest.mark.parametrize("change", ["no mid", "two mids", "nan", "one fb"])
def test_count_and_interval_rejects_garbage(change):
    ring, fb, mid = edges_of(15, 15)
    if change == "no mid":
        mid = mid[1:]
    elif change == "two mids":
        mid = np.sort(np.append(mid, mid[0] + 50e-12))
    elif change == "nan":
        ring = ring.copy()
        ring[5] = np.nan
    else:
        fb = fb[:1]
    with pytest.raises(MeasureError):
        divider.count_and_interval(ring, fb, mid)


# high time of the fb and mid pulses

def pulses(rises, widths, stop=1.0e-9, step=0.25e-12):
    """A 0 to 0.7 V wave high for each width after each rise, with 2 ps ramps."""
    time = np.arange(0, stop, step)
    wave = np.zeros(time.size)
    for rise, width in zip(rises, widths):
        wave += np.interp(time, [rise - 1e-12, rise + 1e-12, rise + width - 1e-12, rise + width + 1e-12], [0, 0.7, 0.7, 0],
                          left=0, right=0)
    return time, wave


def test_high_times_known_answer():
    time, wave = pulses([100e-12, 300e-12, 500e-12], [30e-12, 30e-12, 30e-12])
    assert divider.high_times(time, wave, 0.35, 0.0) == pytest.approx([30e-12] * 3, abs=0.1e-12)


def test_high_times_measure_the_high_phase_not_the_low():
    time, wave = pulses([100e-12, 300e-12], [30e-12, 30e-12])
    assert divider.high_times(time, 0.7 - wave, 0.35, 0.0) == pytest.approx([170e-12], abs=0.1e-12)


def test_high_times_keep_each_pulse_in_either_order():
    time, wave = pulses([100e-12, 300e-12], [25e-12, 45e-12])
    assert divider.high_times(time, wave, 0.35, 0.0) == pytest.approx([25e-12, 45e-12], abs=0.1e-12)
    time, wave = pulses([100e-12, 300e-12], [45e-12, 25e-12])
    assert divider.high_times(time, wave, 0.35, 0.0) == pytest.approx([45e-12, 25e-12], abs=0.1e-12)
    assert min(divider.high_times(time, wave, 0.35, 0.0)) == pytest.approx(25e-12, abs=0.1e-12)


def test_high_times_skip_pulses_before_the_start_and_a_last_one_cut_off():
    time, wave = pulses([100e-12, 300e-12, 980e-12], [60e-12, 30e-12, 40e-12])
    assert divider.high_times(time, wave, 0.35, 200e-12) == pytest.approx([30e-12], abs=0.1e-12)


@pytest.mark.parametrize("change", ["no pulse after the start", "stuck high", "nan", "short time"])
def test_high_times_reject_a_missing_pulse_or_a_garbled_wave(change):
    time, wave = pulses([100e-12, 300e-12], [30e-12, 30e-12])
    start = 0.0
    if change == "no pulse after the start":
        start = 400e-12
    elif change == "stuck high":
        time, wave = pulses([300e-12], [2e-9])
        start = 200e-12
    elif change == "nan":
        wave[2000] = np.nan
    else:
        time = time[:-1]
    with pytest.raises(MeasureError):
        divider.high_times(time, wave, 0.35, start)


# restart from the seed's state

STATE = {"vdd": 0.7, "vdd_divider": 0.7, "m0": 0.0, "m1": 0.0, "m2": 0.0, "xdivider.count0n": 0.7, "phase2": 0.69}


def test_a_restarted_deck_holds_the_state_but_not_the_select_lines():
    text = divider.deck(13, 6.5e9, state=STATE)
    initial = " ".join(line for line in text.split("\n") if line.startswith(".ic"))
    assert "v(xdivider.count0n)=0.7" in initial and "v(phase2)=0.69" in initial
    assert not re.search(r"v\(m[012]\)", initial)
    assert select_levels(text) == {"m0": 1, "m1": 0, "m2": 1}
    assert re.search(r"(?m)^vsupply vdd 0 \{vdd\}$", text) and re.search(r"(?m)^vdivider vdd_divider 0 \{vdd\}$", text)
    assert "uic" not in re.search(r"(?m)^\.tran .*$", text).group(0)


def test_a_fresh_deck_ramps_its_supply_and_starts_from_zero():
    text = divider.deck(13, 6.5e9)
    assert ".ic" not in text and re.search(r"(?m)^\.tran .* uic$", text)
    assert re.search(r"(?m)^vsupply vdd 0 pwl\(0 0 ", text)


@pytest.mark.parametrize("frequency", [4.0e9, 11.5e9])
def test_a_restarted_deck_continues_the_phases_of_a_run_from_the_ramp(frequency):
    period = 1 / frequency
    fresh, restarted = divider.deck(8, frequency), divider.deck(8, frequency, state=STATE)
    time = np.linspace(0, 4 * period, 401)
    for name in ("phase1", "phase2"):
        assert source_wave(restarted, name, time) == pytest.approx(
            source_wave(fresh, name, time + divider.resumed(period)), abs=1e-9)
    assert source_wave(restarted, "phase1", np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-9)
    assert source_wave(restarted, "phase2", np.array([0.0]))[0] == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("ratio", [8, 15])
def test_a_restarted_run_is_the_run_from_the_ramp_less_its_settling_cycles(ratio):
    period = 1 / 7.5e9
    start, stop = divider.window(ratio, 7.5e9)
    again, end = divider.window(ratio, 7.5e9, restarted=True)
    assert stop - start == pytest.approx((divider.first_edge_cycles(ratio) - divider.SETTLE_CYCLES + 2 * ratio + 2) * period)
    assert end == pytest.approx(stop - divider.resumed(period))
    assert again == pytest.approx(divider.RESTART_SETTLE * period)
    assert divider.resumed(period) == pytest.approx(2 * divider.RAMP + divider.SETTLE_CYCLES * period)


def test_odd_ratios_wait_a_prescaler_cycle_longer_for_their_first_edge():
    assert divider.first_edge_cycles(8) == divider.first_edge_cycles(14) == 16
    assert divider.first_edge_cycles(9) == divider.first_edge_cycles(15) == 18
    # the measured stretch starts before the earliest first edge, 15 ring cycles after the ramp
    assert divider.SETTLE_CYCLES + divider.RESTART_SETTLE < 15
    period = 1 / 11.5e9
    assert divider.window(9, 11.5e9)[1] - divider.window(8, 11.5e9)[1] == pytest.approx(4 * period)


def test_the_seed_is_a_point_of_the_sweep():
    assert divider.SEED in divider.points()
