import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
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


def settling_wave(offset, drift=0.0, cycles=30, early_every=2, early_every_in_lock=None):
    time = np.arange(0, cycles * 4e-9, STEP)
    fb = np.arange(cycles) * 4e-9 + 0.3e-9
    ref = fb + 2e-9 + offset + drift * np.arange(cycles)
    in_lock = cycles - loop.LOCK_WINDOW
    decided = [edge + 2.05e-9 for index, edge in enumerate(fb)
               if index % (early_every if index < in_lock or early_every_in_lock is None else early_every_in_lock) == 0]
    return {"time": time, "ref": clock(time, ref, 2e-9), "fb": clock(time, fb, 1.8e-9), "early": clock(time, decided, 3.9e-9)}


@pytest.fixture(autouse=True)
def short_window(monkeypatch):
    monkeypatch.setattr(loop, "LOCK_WINDOW", 10)
    monkeypatch.setattr(loop, "QUALIFY_WINDOW", 10)


@pytest.mark.parametrize("offset", [7e-12, -12e-12])
def test_lock_figures_sign_of_offset(offset):
    found = loop.lock_figures(CORNER, settling_wave(offset), 4e-9)
    assert found["systematic"] == pytest.approx(offset, abs=0.05e-12)
    assert found["early_share"] == pytest.approx(0.5, abs=0.1)
    assert found["locked"]


def test_lock_figures_drift_is_not_lock():
    found = loop.lock_figures(CORNER, settling_wave(0.0, drift=3e-12), 4e-9)
    assert not found["locked"]
    assert found["spread"] == pytest.approx(27e-12, abs=0.1e-12)


def test_lock_figures_wrong_frequency_is_not_lock():
    found = loop.lock_figures(CORNER, settling_wave(0.0), 4e-9 * (1 + 1e-3))
    assert not found["locked"]


def test_lock_figures_one_sided_decisions_are_not_lock():
    found = loop.lock_figures(CORNER, settling_wave(0.0, early_every=1), 4e-9)
    assert found["early_share"] == pytest.approx(1.0)
    assert not found["locked"]
    found = loop.lock_figures(CORNER, settling_wave(0.0, early_every=1000), 4e-9)
    assert found["early_share"] <= 0.1
    assert not found["locked"]


def test_lock_figures_qualify_before_the_lock_gear():
    found = loop.lock_figures(CORNER, settling_wave(0.0, early_every=2, early_every_in_lock=1), 4e-9)
    assert found["early_share"] == pytest.approx(0.5, abs=0.1)
    assert found["early_share_in_lock"] == pytest.approx(1.0, abs=0.1)
    assert found["locked"]
    found = loop.lock_figures(CORNER, settling_wave(0.0, early_every=1, early_every_in_lock=2), 4e-9)
    assert found["early_share"] == pytest.approx(1.0)
    assert found["early_share_in_lock"] == pytest.approx(0.5, abs=0.1)
    assert not found["locked"]


def test_lock_figures_need_both_windows():
    with pytest.raises(MeasureError):
        loop.lock_figures(CORNER, settling_wave(0.0, cycles=15), 4e-9)


def test_lock_figures_need_edges():
    wave = settling_wave(0.0)
    wave["fb"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        loop.lock_figures(CORNER, wave, 4e-9)


def transistor_wave(before, after, duty_before, duty_after, tone=0.0, ratio=30, cycles=15, nudge_at=9):
    period = 4e-9
    time = np.arange(0, cycles * period, 0.25e-12)
    edges_ref = np.arange(cycles) * period + 0.5e-9
    switch = edges_ref[nudge_at]
    ring, now = [], 0.1e-9
    while now < time[-1]:
        ring.append(now)
        now += 1 / (before if now < switch else after)
    ring = np.asarray(ring)
    out = ring + tone * np.sin(2 * math.pi * 250e6 * ring)
    fb = ring[::ratio]
    q_edges = edges_ref
    q_high = np.where(edges_ref < switch, duty_before, duty_after) * period
    q = np.zeros(time.size)
    for edge, high in zip(q_edges, q_high):
        q[(time >= edge) & (time < edge + high)] = 0.7
    return {"time": time, "ring": clock(time, ring, 0.5 / after), "fb": clock(time, fb, 1.5e-9),
            "out": clock(time, out, 0.5 / after), "supply": np.full(time.size, -10e-3), "q": q}, edges_ref


def test_transistor_figures_known_answers():
    wave, edges = transistor_wave(7.5e9, 7.6e9, 0.5, 0.55, tone=0.05e-12)
    found = loop.transistor_figures(CORNER, wave, edges)
    assert set(found["count"]) == {30}
    assert found["correction"] == pytest.approx(100e6, rel=0.05)
    assert found["duty_after"] > found["duty_before"]
    assert found["power"] == pytest.approx(7.0)
    assert found["frequency"] == pytest.approx(7.5e9, rel=1e-3)
    assert found["spur"] == pytest.approx(20 * math.log10(math.pi * 7.5e9 * 0.05e-12), abs=1.0)


def test_transistor_figures_wrong_sign():
    wave, edges = transistor_wave(7.5e9, 7.4e9, 0.55, 0.5)
    found = loop.transistor_figures(CORNER, wave, edges)
    assert found["correction"] < 0
    assert found["duty_after"] < found["duty_before"]


def test_transistor_figures_count_of_a_wrong_ratio():
    wave, edges = transistor_wave(7.5e9, 7.5e9, 0.5, 0.5, ratio=28)
    found = loop.transistor_figures(CORNER, wave, edges)
    assert set(found["count"]) == {28}
