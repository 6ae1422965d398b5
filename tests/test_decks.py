import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks  # noqa: E402

PERIOD = 100e-12


def behavioural(expression, time):
    """A behavioural source's expression of time evaluated as ngspice would, on an array of times."""
    names = {"time": np.asarray(time, float), "u": lambda x: (x > 0).astype(float), "floor": np.floor,
             "min": np.minimum, "max": np.maximum}
    return eval(expression, {"__builtins__": {}}, names) * np.ones(np.shape(time))


def clock(delay, edge, start=0.0, level=0.7):
    line = decks.trapezoid_clock("phase", delay, PERIOD, edge, level, start)
    found = re.fullmatch(r"bphase phase 0 v=(.*)", line)
    assert found, line
    return found.group(1)


def test_trapezoid_known_answer():
    expression = clock(50e-12, 0.1)
    times = np.array([0, 49, 50, 55, 60, 80, 100, 105, 110, 130, 150, 155, 200]) * 1e-12
    expected = [0, 0, 0, 0.35, 0.7, 0.7, 0.7, 0.35, 0, 0, 0, 0.35, 0.7]
    assert behavioural(expression, times) == pytest.approx(expected, abs=1e-9)


def test_trapezoid_edge_is_a_share_of_the_period():
    expression = clock(0.0, 0.25)
    times = np.array([12.5, 25, 62.5, 75, 90]) * 1e-12
    assert behavioural(expression, times) == pytest.approx([0.35, 0.7, 0.35, 0.0, 0.0], abs=1e-9)


def test_trapezoid_restarted_later_continues_the_clock():
    whole = clock(50e-12, 0.25)
    later = clock(50e-12, 0.25, start=7 * PERIOD + 60e-12)
    times = np.linspace(0, 3 * PERIOD, 301)
    assert behavioural(later, times) == pytest.approx(behavioural(whole, times + 7 * PERIOD + 60e-12), abs=1e-9)
    assert behavioural(later, np.array([0.0]))[0] == pytest.approx(0.28, abs=1e-9)


def test_trapezoid_level_may_be_a_parameter():
    assert clock(0.0, 0.1, level="{vdd}").startswith("{vdd}*")


@pytest.mark.parametrize("period, edge", [(0.0, 0.1), (-PERIOD, 0.1), (PERIOD, 0.0), (PERIOD, 0.5), (PERIOD, -0.1)])
def test_trapezoid_refuses_a_bad_period_or_edge(period, edge):
    with pytest.raises(ValueError):
        decks.trapezoid_clock("phase", 0.0, period, edge, 0.7)
