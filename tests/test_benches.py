import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import dac  # noqa: E402
import osc  # noqa: E402
from onadcclock.measure import MeasureError  # noqa: E402


def test_band_figures_known_answer():
    low, high = [3.0e9, 3.2e9, 3.5e9], [3.4e9, 3.6e9, 3.9e9]
    bottom, top, overlaps = osc.band_figures(low, high)
    assert bottom == 3.0e9
    assert top == 3.9e9
    assert overlaps == pytest.approx([50.0, 25.0])


def test_band_figures_picks_ends_in_either_order():
    low, high = [3.0e9, 2.9e9], [3.4e9, 3.3e9]
    bottom, top, overlaps = osc.band_figures(low, high)
    assert (bottom, top) == (2.9e9, 3.4e9)
    bottom, top, _ = osc.band_figures(low[::-1], high[::-1])
    assert (bottom, top) == (2.9e9, 3.4e9)


def test_band_figures_gap_is_negative():
    _, _, overlaps = osc.band_figures([3.0e9, 3.5e9], [3.4e9, 3.9e9])
    assert overlaps == pytest.approx([-25.0])


def test_band_figures_uses_the_wider_span():
    _, _, one = osc.band_figures([3.0e9, 3.2e9], [3.4e9, 4.0e9])
    _, _, two = osc.band_figures([3.0e9, 3.2e9], [3.8e9, 3.6e9])
    assert one == pytest.approx([25.0])
    assert two == pytest.approx([75.0])


@pytest.mark.parametrize("low, high", [([3e9], [3.4e9]), ([3e9, 3.2e9], [3.4e9]), ([3e9, np.nan], [3.4e9, 3.6e9]),
                                       ([3e9, 3.7e9], [3.4e9, 3.6e9])])
def test_band_figures_rejects_garbage(low, high):
    with pytest.raises(MeasureError):
        osc.band_figures(low, high)


def test_dac_steps_known_answer():
    currents = 200e-6 + 0.2e-6 * np.arange(128)
    currents[64] += 0.1e-6
    relative, lsb = dac.steps(currents)
    assert lsb == pytest.approx(0.2e-6)
    assert relative.min() == pytest.approx(0.5)
    assert relative.max() == pytest.approx(1.5)


def test_dac_steps_catch_a_negative_step():
    currents = 200e-6 + 0.2e-6 * np.arange(128)
    currents[10], currents[11] = currents[11], currents[10]
    relative, _ = dac.steps(currents)
    assert relative.min() == pytest.approx(-1.0)


@pytest.mark.parametrize("currents", [[1e-6, 2e-6], [1e-6, np.nan, 3e-6], [3e-6, 2e-6, 1e-6]])
def test_dac_steps_reject_garbage(currents):
    with pytest.raises(MeasureError):
        dac.steps(currents)
