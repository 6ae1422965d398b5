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


PRINTED = """v(nbias) = 4.236e-01
nbias = 4.236270e-01
xbias.core = 4.367000e-01
n.xbias.namptail#di = 2.083982e-09
vsupply#branch = -3.1e-03
unitsense = 4.1e-01
unit0 = 2.9e-07
stagen_s3 = 1.4e-03
nbias = 9.9e-01
"""


def test_node_state_keeps_the_nodes_of_the_first_print_only():
    state = mismatch.node_state(PRINTED)
    assert state == {"nbias": pytest.approx(0.423627), "xbias.core": pytest.approx(0.4367), "unitsense": pytest.approx(0.41)}


@pytest.mark.parametrize("text", ["", "Error: The operating point could not be simulated successfully.\n",
                                  "unit0 = 2.9e-07\nstagen_s3 = 1.4e-03\n", "nbias = nan\n"])
def test_node_state_refuses_a_log_without_node_voltages(text):
    with pytest.raises(measure.MeasureError):
        mismatch.node_state(text)


def test_nodeset_lines_carry_every_node_once():
    state = {f"xdac.drain{index}": 0.5 + index * 1e-3 for index in range(19)}
    lines = mismatch.nodeset_lines(state)
    assert len(lines) == 3 and all(line.startswith(".nodeset ") for line in lines)
    items = [item for line in lines for item in line.split()[1:]]
    assert items[0] == "v(xdac.drain0)=0.5" and items[-1] == "v(xdac.drain18)=0.518" and len(items) == 19
    assert mismatch.nodeset_lines({}) == []


def test_control_deck_reads_the_units_at_the_nominal_setting_only():
    corner = mismatch.spice.corner("tt")
    nominal = mismatch.control_deck(corner, None, {}, mismatch.decks.NOMINAL_SETTING)
    assert "print all" in nominal and ".nodeset" not in nominal
    assert sum(line.startswith("print unit") for line in nominal.splitlines()) == mismatch.decks.DAC_UNITS
    other = mismatch.control_deck(corner, None, {}, 6, {"nbias": 0.42, "xbias.core": 0.44})
    assert "print unit" not in other and "print stagen_s6" in other and "print stagen_s3" not in other
    assert ".nodeset v(nbias)=0.42 v(xbias.core)=0.44" in other.splitlines()
    assert {"vcoarse0 coarse0 0 0", "vcoarse1 coarse1 0 {vdd}", "vcoarse2 coarse2 0 {vdd}"} <= set(other.splitlines())


def dac_text(fingers):
    lines = [".subckt dac vdd vss unitgate units"]
    for index in range(mismatch.decks.DAC_UNITS):
        lines.append(f"Nsource{index} drain{index} unitgate vdd vdd pmos_lvt l=200n nfin=2")
        lines += [f"Nsource{index}_{finger} drain{index} unitgate vdd vdd pmos_lvt l=200n nfin=2" for finger in range(2, fingers + 1)]
        lines.append(f"Nswitch{index} drain{index} t{index} units vss nmos_slvt l=20n nfin=2")
    return "\n".join([*lines, ".ends"])


@pytest.mark.parametrize("fingers", [1, 3])
def test_sensed_puts_one_ammeter_in_each_unit_supply_lead(fingers):
    text, ammeters = mismatch.sensed(dac_text(fingers), "dac_sensed")
    assert ammeters == [f"vsource{index}" for index in range(mismatch.decks.DAC_UNITS)]
    lines = text.splitlines()
    assert lines[0] == ".subckt dac_sensed vdd vss unitgate units"
    assert "vsource4 vdd feed4 0" in lines
    fed = [line for line in lines if line.split()[0].startswith("Nsource4") and line.split()[0][8:9] in ("", "_")]
    assert len(fed) == fingers and all(line.split()[3] == "feed4" for line in fed)
    assert not any(line.split()[3] == "vdd" for line in lines if line.startswith("Nsource"))


def test_sensed_refuses_a_missing_unit_or_a_stray_finger():
    with pytest.raises(mismatch.spice.SimulationError):
        mismatch.sensed(dac_text(1).replace("Nsource5 drain5", "Nextra5 drain5"), "dac_sensed")
    with pytest.raises(mismatch.spice.SimulationError):
        mismatch.sensed(dac_text(2).replace("Nsource5 drain5", "Nextra5 drain5").replace("Nsource6 drain6", "Nsource5 drain6"), "dac_sensed")


# rows printed at tt: bias start-up and range over the seeds

NOMINAL = {(mismatch.decks.NOMINAL_SETTING, 127): 2e-4, (mismatch.decks.NOMINAL_SETTING, 0): 1e-4}
# 1e13 Hz per ampere of stage current at both ends of the range
RINGS = {(31, 127): 2e-4 * 1e13, (0, 0): 1e-4 * 1e13}


def seed_result(started, resistor_volts, scale):
    return {"bias": {"started": started, "resistor_voltage": resistor_volts}, "currents": currents_for(scale)}


def printed(capsys, results, nominal=NOMINAL, rings=RINGS):
    mismatch.typical_rows(results, nominal, rings)
    return mismatch.spice.values(capsys.readouterr().out)


def test_typical_rows_known_answer(capsys):
    results = {1: seed_result(True, 0.251, 1.0), 2: seed_result(True, 0.225, 1.01), 3: seed_result(True, 0.240, 1.0)}
    found = printed(capsys, results)
    assert found["bias_start_failures"] == 0
    assert found["bias_worst_seed"] == 2
    assert found["bias_worst_resistor_mv"] == pytest.approx(225.0)
    assert found["range_failures"] == 0
    assert found["range_worst_seed"] == 2
    assert found["range_worst_margin_pct"] == pytest.approx(100 * (1.01 * 7.6e9 / tuning.TOP_TARGET - 1), abs=0.005)
    assert found["range_nominal_low_ghz"] == pytest.approx(1.0)
    assert found["range_nominal_high_ghz"] == pytest.approx(2.0)


def test_typical_rows_pick_the_worst_seed_in_either_order(capsys):
    first = {4: seed_result(True, 0.230, 1.01), 9: seed_result(True, 0.250, 1.0)}
    second = dict(reversed(list(first.items())))
    for results in (first, second):
        found = printed(capsys, results)
        assert (found["bias_worst_seed"], found["range_worst_seed"]) == (4, 4)
    third = {4: seed_result(True, 0.250, 1.01), 9: seed_result(True, 0.230, 1.0)}
    for results in (third, dict(reversed(list(third.items())))):
        found = printed(capsys, results)
        assert (found["bias_worst_seed"], found["range_worst_seed"]) == (9, 4)


def test_typical_rows_count_a_seed_that_does_not_start_or_reach_the_range(capsys):
    results = {1: seed_result(False, 0.0, 1.0), 2: seed_result(True, 0.240, 0.5), 3: seed_result(True, 0.250, 1.0)}
    found = printed(capsys, results)
    assert found["bias_start_failures"] == 1
    assert found["bias_worst_seed"] == 1
    assert found["range_failures"] == 1
    assert found["range_worst_seed"] == 2
    assert found["range_worst_margin_pct"] < 0


def test_typical_rows_scale_the_rings_by_the_nominal_currents(capsys):
    # the same seed currents against a nominal ring half as fast per ampere
    results = {1: seed_result(True, 0.25, 2.0)}
    slow = {key: value / 2 for key, value in RINGS.items()}
    found = printed(capsys, results, rings=slow)
    assert found["range_worst_margin_pct"] == pytest.approx(100 * (tuning.BOTTOM_TARGET / 3.8e9 - 1), abs=0.005)
    assert found["range_nominal_high_ghz"] == pytest.approx(1.0)
    doubled = printed(capsys, results)
    assert doubled["range_failures"] == 1
    assert doubled["range_worst_margin_pct"] == pytest.approx(100 * (tuning.BOTTOM_TARGET / 6.4e9 - 1), abs=0.005)


@pytest.mark.parametrize("change", ["nan resistor", "no bias", "nan ring", "no nominal current", "no seeds"])
def test_typical_rows_fail_on_a_missing_or_garbled_figure(capsys, change):
    results = {1: seed_result(True, 0.25, 1.0), 2: seed_result(True, 0.24, 1.0)}
    nominal, rings = dict(NOMINAL), dict(RINGS)
    if change == "nan resistor":
        results[2]["bias"]["resistor_voltage"] = math.nan
    elif change == "no bias":
        del results[2]["bias"]
    elif change == "nan ring":
        rings[31, 127] = math.nan
    elif change == "no nominal current":
        del nominal[mismatch.decks.NOMINAL_SETTING, 0]
    else:
        results = {}
    with pytest.raises((measure.MeasureError, KeyError)):
        mismatch.typical_rows(results, nominal, rings)
