import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import devicenoise, jitter  # noqa: E402

GRID = np.logspace(5, math.log10(125e6), 400)


def test_first_order_loop_on_a_one_over_f_squared_ring():
    # S_ol = a / f^2 behind a first-order loop L = fc / (j f): S = a / (f^2 + fc^2), whose integral is
    # (a / fc) (atan(f2 / fc) - atan(f1 / fc)) (Jitter by source, Checks)
    a, fc = 4e2, 4e6
    passed = GRID ** 2 / (GRID ** 2 + fc ** 2)
    found = jitter.integrate(GRID, a / GRID ** 2 * passed)
    expected = a / fc * (math.atan(125e6 / fc) - math.atan(1e6 / fc))
    assert found == pytest.approx(expected, rel=2e-3)


def test_flat_phase_noise_gives_the_band_times_the_density():
    density, carrier = 1e-14, 7.5e9
    expected = math.sqrt(density * (125e6 - 1e6)) / (2 * math.pi * carrier)
    assert jitter.rms_jitter(GRID, np.full(GRID.size, density), carrier) == pytest.approx(expected, rel=1e-6)


def test_single_sideband_level_is_half_the_density():
    assert jitter.level_dbc(2e-10) == pytest.approx(-100.0)


def test_frequency_and_timing_into_phase():
    assert devicenoise.phase_noise([4e6], [2e3]) == pytest.approx([1.0])
    assert jitter.phase_from_timing([1e-24], 1 / (2 * math.pi)) == pytest.approx([1e-24])


def cycle(values):
    return {"fraction": np.arange(values.size) / values.size, "seconds_per_coulomb": values}


def device(white, flicker, drain="phase1", source="vss"):
    points = np.arange(32) / 32
    return {"drain": drain, "source": source, "fraction": points, "white": np.full(32, white),
            "flicker": np.full(32, flicker)}


def test_constant_sensitivity_into_timing():
    h, white, flicker = 3e9, 1e-22, 1e-16
    nodes = {"phase1": cycle(np.full(24, h))}
    white_part, flicker_part = jitter.device_timing(nodes, device(white, flicker), np.array([1e6, 1e7]))
    omega = 2 * math.pi * np.array([1e6, 1e7])
    assert white_part == pytest.approx(h ** 2 * white / omega ** 2)
    assert flicker_part == pytest.approx(h ** 2 * flicker / np.array([1e6, 1e7]) / omega ** 2)


def test_sine_sensitivity_passes_white_at_half_power_and_no_flicker():
    h = 3e9
    nodes = {"phase1": cycle(h * np.sin(2 * math.pi * np.arange(48) / 48))}
    white_part, flicker_part = jitter.device_timing(nodes, device(1e-22, 1e-16), np.array([1e6]))
    assert white_part[0] == pytest.approx(h ** 2 / 2 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=0.02)
    assert flicker_part[0] < 1e-6 * white_part[0]


def test_drain_less_source():
    nodes = {"phase1": cycle(np.full(24, 2e9)), "top1": cycle(np.full(24, 2e9))}
    white_part, flicker_part = jitter.device_timing(nodes, device(1e-22, 1e-16, "phase1", "top1"), np.array([1e6]))
    assert white_part[0] == pytest.approx(0.0, abs=1e-40) and flicker_part[0] == pytest.approx(0.0, abs=1e-40)
    nodes["top1"] = cycle(np.full(24, -2e9))
    white_part, _ = jitter.device_timing(nodes, device(1e-22, 0.0, "phase1", "top1"), np.array([1e6]))
    assert white_part[0] == pytest.approx((4e9) ** 2 * 1e-22 / (2 * math.pi * 1e6) ** 2)


def test_quantisation_noise_at_low_offsets():
    # |1 - z^-1|^2 is (2 pi f / fs)^2 far below the clock, and the hold is 1 there
    fine, clock, offset = 13e-9, 250e6, 1e5
    expected = fine ** 2 * 2 / (12 * clock) * (2 * math.pi * offset / clock) ** 2
    assert jitter.quantisation_current(fine, np.array([offset]))[0] == pytest.approx(expected, rel=1e-3)


def test_quantisation_noise_over_half_the_clock_without_the_hold():
    # the first difference doubles the error's variance: 2 / 12 of a code squared
    grid = np.linspace(1.0, 125e6, 20001)
    shaped = jitter.quantisation_current(1.0, grid) / np.sinc(grid / 250e6) ** 2
    assert float(np.sum((shaped[1:] + shaped[:-1]) / 2 * np.diff(grid))) == pytest.approx(2 / 12, rel=1e-3)


@pytest.mark.parametrize("psd", [np.full(GRID.size, np.nan), np.full(GRID.size, 1.0)[:-1]])
def test_garbled_spectrum_fails(psd):
    with pytest.raises(jitter.JitterError):
        jitter.integrate(GRID, psd)


def test_short_spectrum_fails():
    with pytest.raises(jitter.JitterError):
        jitter.integrate(GRID[GRID < 1e8], np.ones(int(np.sum(GRID < 1e8))))


def test_negative_density_fails():
    nodes = {"phase1": cycle(np.full(24, 1e9))}
    with pytest.raises(jitter.JitterError):
        jitter.device_timing(nodes, device(-1e-22, 0.0), np.array([1e6]))


def test_limit_cycle_of_a_sine_in_and_out_of_the_band():
    cycles = np.arange(4096)
    inside = 3e-12 * np.sin(2 * math.pi * 5e6 * cycles / 250e6) + 1e-12
    assert jitter.limit_cycle_rms(inside) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-3)
    outside = 3e-12 * np.sin(2 * math.pi * 250e6 / 4096 * 2 * cycles / 250e6)
    assert jitter.limit_cycle_rms(outside) < 1e-15


def test_limit_cycle_needs_a_record():
    with pytest.raises(jitter.JitterError):
        jitter.limit_cycle_rms(np.zeros(10))
    with pytest.raises(jitter.JitterError):
        jitter.limit_cycle_rms(np.full(100, np.nan))
