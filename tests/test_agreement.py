import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop  # noqa: E402
from onadcclock import measure  # noqa: E402

PERIOD = loop.PERIOD
EDGES = 2e-9 + PERIOD * np.arange(120)


def response(shift=0.0, scale=1.0, step=1.0):
    """A phase step decaying from -150 ps, then a frequency step's bump of 30 ps at edge 40."""
    k = np.arange(EDGES.size)
    errors = -150e-12 * np.exp(-k / 6.0) + shift
    after = np.clip(k - loop.STEP_AT, 0, None)
    errors = errors + np.where(k >= loop.STEP_AT, step * scale * 30e-12 * after / 4.0 * np.exp(1 - after / 4.0), 0.0)
    return EDGES + 1e-12, errors


def test_identical_responses_agree_exactly():
    at, errors = response()
    found = loop.agreement(at, errors, at, errors, EDGES)
    assert found["phase_step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["frequency_step_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_shift_of_the_phase_response_is_a_share_of_the_displacement():
    at, errors = response()
    _, shifted = response(shift=15e-12)
    found = loop.agreement(at, errors, at, shifted, EDGES)
    assert found["phase_step_error_pct"] == pytest.approx(10.0, rel=1e-6)
    # each frequency-step response is taken against its own mean before the step
    assert found["frequency_step_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_a_frequency_response_off_by_a_fifth_reads_twenty_percent_in_either_order():
    at, errors = response()
    _, larger = response(scale=1.2)
    one = loop.agreement(at, errors, at, larger, EDGES)
    other = loop.agreement(at, larger, at, errors, EDGES)
    assert one["frequency_step_error_pct"] == pytest.approx(20.0, rel=0.02)
    # against the larger bench's peak the same difference is a smaller share
    assert other["frequency_step_error_pct"] == pytest.approx(20.0 / 1.2, rel=0.02)
    assert one["phase_step_error_pct"] == pytest.approx(0.0, abs=1e-6)
    _, inverted = response(step=-1.0)
    assert loop.agreement(at, errors, at, inverted, EDGES)["frequency_step_error_pct"] > 150


def test_missing_edges_or_a_flat_bench_fail():
    at, errors = response()
    keep = np.ones(at.size, bool)
    keep[30] = False
    with pytest.raises(measure.MeasureError):
        loop.agreement(at, errors, at[keep], errors[keep], EDGES)
    flat = np.zeros(at.size)
    with pytest.raises(measure.MeasureError):
        loop.agreement(at, flat, at, errors, EDGES)
    with pytest.raises(measure.MeasureError):
        loop.sliding_mean([1.0, 2.0], 8)


def test_sliding_mean_known_answer():
    assert loop.sliding_mean(np.arange(10.0), 8).tolist() == pytest.approx([3.5, 4.5, 5.5])


def sampler_wave(offsets, threshold):
    """Reference edges at `offsets` from mid edges, and an early line that is high where the offset lies below
    `threshold`, held from each mid edge to the next."""
    mid = 2e-9 + PERIOD * np.arange(len(offsets))
    ref = mid + np.asarray(offsets)
    fb = mid + PERIOD / 2
    time = np.linspace(0, mid[-1] + PERIOD, 20000)
    early = np.zeros_like(time)
    for edge, offset in zip(mid, offsets):
        early[time >= edge + 0.1e-9] = 0.7 if offset < threshold else 0.0
    return time, early, ref, mid, fb


def test_sampler_threshold_is_bracketed_by_the_decisions():
    offsets = [5e-12, 2e-12, 3.2e-12, -1e-12, 3.4e-12, 8e-12, 3.0e-12]
    found, width = loop.sampler_threshold(*sampler_wave(offsets, 3.3e-12), 0.35)
    assert found == pytest.approx(3.3e-12, abs=1e-15)
    assert width == pytest.approx(0.2e-12, abs=1e-15)
    # a sampler that inverts its sense leaves no bracket
    time, early, ref, mid, fb = sampler_wave(offsets, 3.3e-12)
    with pytest.raises(measure.MeasureError):
        loop.sampler_threshold(time, 0.7 - early, ref, mid, fb, 0.35)
    with pytest.raises(measure.MeasureError):
        loop.sampler_threshold(*sampler_wave([1e-12, 2e-12], 5e-12), 0.35)
