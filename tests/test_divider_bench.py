import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402


def select_levels(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^v(m[012]) m[012] 0 \{(\d)\*vdd\}", text)}


@pytest.mark.parametrize("ratio", divider.RATIOS)
def test_deck_sets_the_select_bits(ratio):
    levels = select_levels(divider.deck(ratio))
    assert 8 + levels["m0"] + 2 * levels["m1"] + 4 * levels["m2"] == ratio


@pytest.mark.parametrize("ratio", [8, 15])
def test_deck_clocks_at_twice_m_times_the_reference(ratio):
    source = re.search(r"(?m)^vsource source 0 pulse\(([^)]*)\)", divider.deck(ratio)).group(1).split()
    assert float(source[-1]) == pytest.approx(1 / (2 * ratio * 250e6))


def test_ring_is_the_prescaler_clock_unless_delayed():
    assert divider.retiming_clock(0.0, 133e-12, 20e-12).strip() == "vring ring phase 0"
    delayed = divider.retiming_clock(0.5, 200e-12, 20e-12)
    start = float(re.search(r"pulse\(0 \{vdd\} (\S+)", delayed).group(1))
    assert start == pytest.approx(2 * divider.RAMP + 100e-12)


def test_transitions_holds_both_edges_in_order():
    time = np.linspace(0, 1e-9, 20001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * 2e9 * time + 0.3)
    found = divider.transitions(time, wave, 0.35)
    assert np.all(np.diff(found) > 0)
    assert np.diff(found) == pytest.approx(np.full(found.size - 1, 0.25e-9), abs=1e-14)
