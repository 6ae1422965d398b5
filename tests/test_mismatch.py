import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402
from onadcclock import biascheck, measure, tuning  # noqa: E402

BLOCKS = {
    "bias": ".subckt bias vdd vss nbias pbias\nNa nbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit\nRtail t vss 1k\n.ends",
    "detector": ".subckt detector vdd vss ref fb q qb\nNb q ref vss vss nmos_lvt l=20n nfin=2\ncq q vss 1f\n.ends",
    "sampler": ".subckt sampler vdd vss clk d db early earlyb\nNc early d vss vss nmos_lvt l=20n nfin=2\n.ends",
    "divider": (".subckt divider vdd vss clk ring m0 m1 m2 fb mid\nNcount1 x clk vss vss nmos_lvt l=20n nfin=1\n"
                "Nretimefb_1 fb ring vss vss nmos_lvt l=20n nfin=2\nNmidoutp mid x vdd vdd pmos_lvt l=20n nfin=2\n.ends"),
    "dac": ".subckt dac vdd vss nbias units\nNsource0 drain0 gate vdd vdd pmos_lvt l=400n nfin=1 $ long\n.ends",
    "oscillator": (".subckt oscillator vdd vss ctrl\nNdiode ctrl ctrl vss vss nmos_lvt l=40n nfin=48\n"
                   "Nninv1 p1 p3 foot1 vss nmos_slvt l=20n nfin=96\nNnstarve1 foot1 ctrl vss vss nmos_lvt l=40n nfin=192\n.ends"),
}


def test_three_sigma_of_a_known_set():
    points = [-2e-12, -1e-12, 0.0, 1e-12, 2e-12]
    assert mismatch.three_sigma(points) == pytest.approx(3 * math.sqrt(2.5) * 1e-12)


def test_three_sigma_is_about_the_mean_not_zero():
    assert mismatch.three_sigma([10e-12, 11e-12, 12e-12]) == pytest.approx(3e-12)
    assert mismatch.three_sigma([-12e-12, -11e-12, -10e-12]) == pytest.approx(3e-12)


@pytest.mark.parametrize("points", [[1e-12, None, 2e-12], [1e-12, math.nan, 2e-12], [1e-12], [], [1e-12, "2e-12"],
                                    [1e-12, True]])
def test_three_sigma_fails_on_a_seed_without_a_point(points):
    with pytest.raises(measure.MeasureError):
        mismatch.three_sigma(points)


def test_worst_seed_in_both_orders():
    assert mismatch.worst_seed({3: 0.8, 7: 0.2, 9: 0.5}, key=lambda value: -value) == (7, 0.2)
    assert mismatch.worst_seed({9: 0.5, 7: 0.2, 3: 0.8}, key=lambda value: -value) == (7, 0.2)
    assert mismatch.worst_seed({1: -4e-12, 2: 3e-12}, key=abs) == (1, -4e-12)
    assert mismatch.worst_seed({2: 3e-12, 1: -4e-12}, key=abs) == (1, -4e-12)


@pytest.mark.parametrize("figures", [{}, {1: 0.3, 2: math.nan}, {1: None}, {1: "0.3"}])
def test_worst_seed_fails_on_missing_figures(figures):
    with pytest.raises(measure.MeasureError):
        mismatch.worst_seed(figures, key=abs)


def test_copies_put_an_offset_on_each_chosen_device_only():
    copies, offsets = mismatch.mismatch_copies(4, 0.015, BLOCKS)
    assert copies["divider"].splitlines()[0].startswith(".subckt divider_seed4 ")
    assert "Ncount1" not in offsets["divider"] and set(offsets["divider"]) == {"Nretimefb_1", "Nmidoutp"}
    assert set(offsets["oscillator"]) == {"Ndiode", "Nnstarve1"}
    for name, text in copies.items():
        for line in text.splitlines():
            device = line.split()[0]
            if device in offsets[name]:
                assert line.endswith(f"delvtrand={offsets[name][device]:.6f}")
                assert "$" not in line
            elif device[0] in "Nn":
                assert "delvtrand" not in line
    assert "Rtail t vss 1k" in copies["bias"]


def test_copies_draw_the_bias_first_as_the_start_up_check_does():
    _, offsets = mismatch.mismatch_copies(4, 0.015, BLOCKS)
    assert list(offsets["bias"].values()) == pytest.approx(list(biascheck.offsets(4, 0.015, 1)))
    drawn = np.random.default_rng(4).normal(0.0, 0.015, 8)
    ordered = [value for name, _ in mismatch.BLOCKS for value in offsets[name].values()]
    assert ordered == pytest.approx(list(drawn))
    assert np.random.default_rng(4).normal(0.0, 0.015, 500)[:97] == pytest.approx(biascheck.offsets(4, 0.015, 97))


def test_copies_differ_between_seeds_and_repeat_within_one():
    first, _ = mismatch.mismatch_copies(1, 0.015, BLOCKS)
    again, _ = mismatch.mismatch_copies(1, 0.015, BLOCKS)
    other, _ = mismatch.mismatch_copies(2, 0.015, BLOCKS)
    assert first == again
    assert first["detector"] != other["detector"].replace("seed2", "seed1")


def test_unit_steps_in_units_of_the_mean():
    steps = mismatch.unit_steps([1e-7, 2e-7, 3e-7])
    assert steps == pytest.approx([0.5, 1.0, 1.5])


@pytest.mark.parametrize("currents", [[1e-7, math.nan], [1e-7], [-1e-7, -2e-7]])
def test_unit_steps_refuse_garbled_currents(currents):
    with pytest.raises(measure.MeasureError):
        mismatch.unit_steps(currents)


def test_stage_current_is_the_harmonic_mean():
    assert mismatch.stage_current(1e-3, 1e-3) == pytest.approx(1e-3)
    assert mismatch.stage_current(1e-3, 3e-3) == pytest.approx(1.5e-3)
    assert mismatch.stage_current(3e-3, 1e-3) == pytest.approx(1.5e-3)
    with pytest.raises(measure.MeasureError):
        mismatch.stage_current(1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        mismatch.stage_current(math.nan, 1e-3)


def currents_for(scale):
    """Stage currents whose estimated frequencies step 0.6 GHz a setting from 7.0 GHz at the top."""
    return {(setting, code): scale * (7.0e9 + 0.6e9 * setting if code else 3.2e9 + 0.3e9 * setting) / 1e13
            for setting in range(8) for code in (0, 127)}


def test_range_check_chooses_the_first_setting_that_reaches_the_top():
    per_current = {(31, 127): 1e13, (0, 0): 1e13}
    setting, margin = mismatch.range_check(per_current, currents_for(1.0))
    assert setting == 2
    assert margin == pytest.approx(min(8.2e9 / tuning.TOP_TARGET - 1, tuning.BOTTOM_TARGET / 3.8e9 - 1))


def test_range_check_fails_a_seed_that_no_setting_brings_to_the_top():
    per_current = {(31, 127): 1e13, (0, 0): 1e13}
    setting, margin = mismatch.range_check(per_current, currents_for(0.5))
    assert setting is None and margin < 0
