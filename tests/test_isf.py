import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from onadcclock import isf, measure, spice  # noqa: E402

CAPACITANCE = 100e-15
TANK_HZ = 2e9
INDUCTANCE = 1 / ((2 * math.pi * TANK_HZ) ** 2 * CAPACITANCE)
LOSS = 20e3
# a tanh limiter of twice the loss conductance, which settles near 4 gm vs R / pi = 0.25 V
GAIN = 2 / LOSS
LIMIT = 0.1
CHARGE = 0.25e-15
KICKS = 24


def tank_deck(centres, charges, step, stop):
    return "\n".join([
        "ideal lc tank with a limited negative conductance",
        f"l1 tank 0 {INDUCTANCE:.6g}",
        f"c1 tank 0 {CAPACITANCE:.6g}",
        f"r1 tank 0 {LOSS:g}",
        f"b1 0 tank i={GAIN * LIMIT:.6g}*tanh(v(tank)/{LIMIT:g})",
        isf.kick_source("kick", "tank", centres, charges),
        ".ic v(tank)=0.235",
        ".options method=trap",
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g} uic",
        ".control",
        "run",
        "wrdata tank_wave.txt v(tank)",
        ".endc",
    ])


def test_tank_isf_matches_closed_form(tmp_path):
    """A charge q on C moves v = A cos(theta) to A cos(theta) + q / C with the inductor current held, so
    theta moves by -q sin(theta) / (C A) and every later edge by q sin(theta) / (w C A) seconds."""
    period = 1 / TANK_HZ
    step = period / isf.STEPS_A_CYCLE
    fractions = (np.arange(KICKS) + 0.5) / KICKS
    centres = isf.kick_schedule(isf.SETTLE_CYCLES * period, period, fractions)
    stop = centres[-1] + (isf.SPACING + 1) * period
    spice.run(tank_deck(centres, np.full(KICKS, CHARGE), step, stop), "tank", tmp_path, spice.corner("tt"))
    wave = spice.read_table(tmp_path / "tank_wave.txt", ["tank"])

    rising = measure.edges(wave["time"], wave["tank"], 0.0)
    found = isf.kick_delays(rising[rising > isf.SETTLE_CYCLES / 2 * period], centres)
    omega = 2 * math.pi / np.median(found[:, 2])
    # the amplitude still wanders by a few percent from kick to kick, so each kick is judged by the cycle before it
    amplitude = np.asarray([isf.tank_amplitude(wave, "tank", centre - period, centre - isf.WIDTH) for centre in centres])
    assert np.all((amplitude > 0.2) & (amplitude < 0.3))
    scaled = found[:, 1] / CHARGE * omega * CAPACITANCE * amplitude

    # a rising crossing at 0 is theta = -pi / 2, so sin(theta) = -cos(2 pi fraction)
    angle = 2 * math.pi * found[:, 0]
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(KICKS)])
    fit = np.linalg.lstsq(basis, scaled, rcond=None)[0]
    assert math.hypot(fit[0], fit[1]) == pytest.approx(1.0, abs=0.05)
    assert np.corrcoef(scaled, -np.cos(angle))[0, 1] > 0.99
    assert np.ptp(found[:, 0]) > 0.9


def synthetic_edges(period=100e-12, count=200, wobble=5e-15):
    index = np.arange(count)
    return 10e-12 + index * period + wobble * (-1.0) ** index


def test_kick_delays_recover_known_steps():
    period = 100e-12
    rising = synthetic_edges(period)
    centres = isf.kick_schedule(rising[5], period, [0.1, 0.4, 0.7])
    delays = [1e-13, -3e-14, 2e-13]
    for centre, delay in zip(centres, delays):
        rising[rising > centre + period / 2] += delay
    found = isf.kick_delays(rising, centres)
    assert found[:, 1] == pytest.approx(delays, abs=1e-17)
    assert found[:, 0] == pytest.approx([0.1, 0.4, 0.7], abs=3e-3)
    assert found[:, 2] == pytest.approx(period, rel=1e-6)


def test_too_few_or_garbled_edges_raise(tmp_path):
    period = 100e-12
    rising = synthetic_edges(period, count=40)
    centres = isf.kick_schedule(rising[5], period, np.linspace(0.05, 0.95, 8))
    with pytest.raises(measure.MeasureError):
        isf.kick_delays(rising[:30], centres)
    with pytest.raises(measure.MeasureError):
        isf.kick_delays(np.delete(rising, 20), centres)
    with pytest.raises(measure.MeasureError):
        isf.kick_delays(rising[:4], centres[:1])
    flat = np.linspace(0, 4e-9, 400)
    with pytest.raises(measure.MeasureError):
        isf.kick_delays(measure.edges(flat, np.zeros_like(flat), 0.35), centres)
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", ["tank"])


@pytest.mark.parametrize("swap", [False, True])
def test_linearity_error_picks_worst_strong_point(swap):
    half, double = [1.01, 0.97, 1.0, 1.6], [0.99, 1.02, 1.04, 0.5]
    nominal = [1.0, -0.9, 0.5, 0.1]
    if swap:
        half, double = double[::-1], half[::-1]
        nominal = nominal[::-1]
    result = {"nodes": {}, "linearity": {"node": "phase1", "fraction": [0.1, 0.3, 0.5, 0.7], "half": half,
                                         "double": double, "nominal": nominal}}
    assert isf.linearity_error(result) == pytest.approx(0.04)


def test_linearity_error_reads_node_without_nominal():
    result = {"nodes": {"phase1": {"fraction": [0.0, 0.25, 0.5, 0.75], "seconds_per_coulomb": [1.0, 0.0, -1.0, 0.0]}},
              "linearity": {"node": "phase1", "fraction": [0.0, 0.25, 0.5], "half": [1.03, 2.0, 0.98],
                            "double": [0.95, 2.0, 1.01]}}
    assert isf.linearity_error(result) == pytest.approx(0.05)
