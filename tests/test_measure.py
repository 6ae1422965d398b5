import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import measure  # noqa: E402
from onadcclock.measure import MeasureError  # noqa: E402


def square(frequency, stop, step=0.2e-12, delay=0.0, high=0.7):
    time = np.arange(0, stop, step)
    value = np.where(np.sin(2 * np.pi * frequency * (time - delay)) >= 0, high, 0.0)
    ramp = np.convolve(value, np.ones(25) / 25, mode="same")
    return time, ramp


def test_edges_of_a_sine():
    time = np.linspace(0, 4.2e-9, 42001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * time)
    rising = measure.edges(time, value, 0.35, "rise")
    falling = measure.edges(time, value, 0.35, "fall")
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=1e-14)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-14)


def test_edges_rejects_unknown_direction():
    with pytest.raises(MeasureError):
        measure.edges([0, 1], [0, 1], 0.5, "up")


@pytest.mark.parametrize("bad", [([0, 1, 2], [0, 1]), ([0], [0]), ([0, 1, 1], [0, 1, 0]), ([0, 1, 2], [0, math.nan, 1])])
def test_garbled_waveform_fails(bad):
    with pytest.raises(MeasureError):
        measure.edges(*bad, 0.5)


def test_frequency_of_a_square():
    time, value = square(7.5e9, 3e-9)
    found = measure.frequency(measure.edges(time, value, 0.35))
    assert found == pytest.approx(7.5e9, rel=1e-4)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9])


def test_counts_per_feedback_period():
    fast = np.arange(0, 40e-9, 1 / 7.5e9) + 10e-12
    slow = np.arange(0, 40e-9, 4e-9)
    assert list(measure.counts(fast, slow)) == [30] * 9
    fast_half = np.arange(0, 40e-9, 2 / 7.5e9) + 10e-12
    assert list(measure.counts(fast_half, slow)) == [15] * 9


def test_counts_fail_without_edges():
    with pytest.raises(MeasureError):
        measure.counts([], [0, 4e-9])
    with pytest.raises(MeasureError):
        measure.counts([1e-12], [0])


@pytest.mark.parametrize("offset", [12e-12, -20e-12])
def test_phase_error_sign(offset):
    fb = np.arange(0, 40e-9, 4e-9)
    ref = fb + 2e-9 + offset
    _, errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx([offset] * (fb.size - 1), abs=1e-15)


def test_phase_error_of_an_edge_just_after_feedback():
    fb = np.arange(0, 40e-9, 4e-9)
    _, errors = measure.phase_errors(fb + 0.1e-9, fb)
    assert errors == pytest.approx([-1.9e-9] * (fb.size - 1), abs=1e-15)


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [0.0])


def tone(amplitude, carrier=7.5e9, offset=250e6, cycles=10):
    count = np.arange(int(cycles * carrier / offset))
    ideal = count / carrier
    return ideal + amplitude * np.sin(2 * np.pi * offset * ideal + 0.3)


def test_spur_of_a_known_tone():
    beta = 2 * math.pi * 7.5e9 * 0.1e-12
    assert measure.spur_dbc(tone(0.1e-12), 250e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.05)


def test_spur_doubles_with_amplitude():
    assert measure.spur_dbc(tone(0.2e-12), 250e6) - measure.spur_dbc(tone(0.1e-12), 250e6) == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_a_frequency_offset():
    edges = tone(0.1e-12) * (1 + 1e-4)
    assert measure.spur_dbc(edges, 250e6) == pytest.approx(measure.spur_dbc(tone(0.1e-12), 250e6), abs=0.1)


def test_spur_needs_two_offset_periods():
    with pytest.raises(MeasureError):
        measure.spur_dbc(tone(0.1e-12, cycles=1.5), 250e6)


def test_power_of_a_constant_draw():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -2e-3)
    assert measure.power_mw(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4)


def test_power_window_outside_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.power_mw(time, np.zeros(time.size), 0.7, 5e-9, 11e-9)


def test_duty_of_a_square():
    time, value = square(250e6, 40e-9, step=1e-12)
    assert measure.duty(time, value, 0.35, 4e-9, 36e-9) == pytest.approx(0.5, abs=0.01)
    time, value = square(250e6, 40e-9, step=1e-12)
    assert measure.duty(time, 0.7 - value, 0.35, 4e-9, 36e-9) == pytest.approx(0.5, abs=0.01)


def test_worst_in_both_orders():
    assert measure.worst([3.0, -5.0]) == -5.0
    assert measure.worst([-5.0, 3.0]) == -5.0
    assert measure.worst([2.0, 9.0], key=lambda value: -value) == 2.0
    assert measure.worst([9.0, 2.0], key=lambda value: -value) == 2.0


@pytest.mark.parametrize("bad", [[], [1.0, math.nan], [1.0, "2"]])
def test_worst_rejects_garbage(bad):
    with pytest.raises(MeasureError):
        measure.worst(bad)


def test_duty_polarity():
    time = np.arange(0, 40e-9, 1e-12)
    phase = (time % 4e-9) / 4e-9
    high = np.where(phase < 0.3, 0.7, 0.0)
    assert measure.duty(time, high, 0.35, 4e-9, 36e-9) == pytest.approx(0.3, abs=0.005)
    assert measure.duty(time, 0.7 - high, 0.35, 4e-9, 36e-9) == pytest.approx(0.7, abs=0.005)


def test_duty_of_a_garbled_wave_fails():
    time = np.arange(0, 40e-9, 1e-12)
    value = np.full(time.size, 0.7)
    value[5000] = math.nan
    with pytest.raises(MeasureError):
        measure.duty(time, value, 0.35, 4e-9, 36e-9)


def test_nan_edge_fails():
    edges = np.arange(20) / 7.5e9
    edges[7] = math.nan
    with pytest.raises(MeasureError):
        measure.frequency(edges)
    with pytest.raises(MeasureError):
        measure.counts(edges, [0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(edges[5:9], [0.0, 4e-9, 8e-9])
    carrier = tone(0.1e-12)
    carrier[11] = math.nan
    with pytest.raises(MeasureError):
        measure.spur_dbc(carrier, 250e6)


def test_missing_edge_fails():
    edges = np.delete(np.arange(20) / 7.5e9, 9)
    with pytest.raises(MeasureError):
        measure.frequency(edges)
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.delete(tone(0.1e-12), 40), 250e6)


def test_edge_run_takes_a_regular_run():
    edges = np.arange(20) / 7.5e9
    assert measure.edge_run(edges, 3) == pytest.approx(edges)
    with pytest.raises(MeasureError):
        measure.edge_run(edges[::-1], 3)
    with pytest.raises(MeasureError):
        measure.edge_run(edges[:2], 3)


def test_sidebands_apart():
    count = np.arange(int(16 * 7.5e9 / 250e6))
    ideal = count / 7.5e9
    edges = ideal + 0.1e-12 * np.sin(2 * np.pi * 250e6 * ideal) + 0.02e-12 * np.cos(2 * np.pi * 125e6 * ideal)
    found = measure.sidebands_dbc(edges, [62.5e6, 125e6, 187.5e6, 250e6], 62.5e6)
    assert found[3] == pytest.approx(20 * math.log10(math.pi * 7.5e9 * 0.1e-12), abs=0.1)
    assert found[1] == pytest.approx(20 * math.log10(math.pi * 7.5e9 * 0.02e-12), abs=0.3)
    assert found[0] < found[1] - 20 and found[2] < found[1] - 20


def test_sidebands_need_offsets_on_the_grid():
    with pytest.raises(MeasureError):
        measure.sidebands_dbc(tone(0.1e-12, cycles=16), [100e6], 62.5e6)
    with pytest.raises(MeasureError):
        measure.sidebands_dbc(tone(0.1e-12, cycles=16), [], 62.5e6)


def test_sidebands_ignore_a_drifting_carrier():
    count = np.arange(int(16 * 7.5e9 / 250e6))
    ideal = count / 7.5e9
    # the carrier sweeps 2 MHz over the window, as a loop pulling in would
    drifting = ideal - 0.5 * (2e6 / 7.5e9) * ideal ** 2 / ideal[-1]
    edges = drifting + 0.02e-12 * np.cos(2 * np.pi * 125e6 * ideal)
    found = measure.sidebands_dbc(edges, [62.5e6, 125e6, 187.5e6], 62.5e6)
    assert found[1] == pytest.approx(20 * math.log10(math.pi * 7.5e9 * 0.02e-12), abs=0.5)
    assert found[0] < found[1] - 10
