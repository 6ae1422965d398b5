import math
import re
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
    "dac": (".subckt dac vdd vss nbias units\nNcsink0 csink0drain sinkgate csink0source vss nmos_lvt l=100n nfin=16 $ long\n"
            "Rcsink0 csink0source vss 562.5k\n.ends"),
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


COARSE, FINE, TOP = mismatch.decks.COARSE_UNITS, mismatch.decks.FINE_UNITS, mismatch.decks.DAC_TOP


def segment_currents(coarse_changes=None, fine_changes=None, coarse=2e-7, fine=1.25e-8):
    coarse_currents, fine_currents = [coarse] * COARSE, [fine] * FINE
    for index, value in (coarse_changes or {}).items():
        coarse_currents[index] = value
    for index, value in (fine_changes or {}).items():
        fine_currents[index] = value
    return coarse_currents, fine_currents


def test_unit_steps_in_units_of_each_segments_mean():
    steps = mismatch.unit_steps(*segment_currents({5: 1e-7}, {7: 2.5e-8}))
    coarse_mean, fine_mean = (90 * 2e-7 + 1e-7) / 91, (31 * 1.25e-8 + 2.5e-8) / 32
    assert steps["coarse"][5] == pytest.approx(1e-7 / coarse_mean)
    assert steps["coarse"][0] == pytest.approx(2e-7 / coarse_mean)
    assert steps["fine"][7] == pytest.approx(2.5e-8 / fine_mean)
    assert steps["fine"][0] == pytest.approx(1.25e-8 / fine_mean)
    assert steps["weight"] == pytest.approx(coarse_mean / fine_mean)
    assert mismatch.unit_steps(*segment_currents())["weight"] == pytest.approx(16.0)
    assert mismatch.unit_steps(*segment_currents(fine=2.5e-8))["weight"] == pytest.approx(8.0)


@pytest.mark.parametrize("change", ["nan fine", "nan coarse", "one coarse short", "one fine over", "swapped coarse",
                                    "swapped fine", "no fine current"])
def test_unit_steps_refuse_garbled_currents(change):
    coarse, fine = segment_currents()
    if change == "nan fine":
        fine[3] = math.nan
    elif change == "nan coarse":
        coarse[90] = math.nan
    elif change == "one coarse short":
        coarse = coarse[:-1]
    elif change == "one fine over":
        fine = fine + [1.25e-8]
    elif change == "swapped coarse":
        coarse = [-value for value in coarse]
    elif change == "swapped fine":
        fine = [-value for value in fine]
    else:
        fine = [0.0] * FINE
    with pytest.raises(measure.MeasureError):
        mismatch.unit_steps(coarse, fine)


def test_step_extremes_name_the_unit_and_its_segment_in_either_segment():
    # smallest a fine unit and largest a coarse one, then the other way round
    steps = mismatch.unit_steps(*segment_currents({12: 2.6e-7, 40: 1.9e-7}, {7: 0.9e-8, 20: 1.3e-8}))
    (low, low_segment, low_unit), (high, high_segment, high_unit) = mismatch.step_extremes(steps)
    assert (low_segment, low_unit, high_segment, high_unit) == ("fine", 7, "coarse", 12)
    assert low == pytest.approx(steps["fine"][7]) and high == pytest.approx(steps["coarse"][12])
    assert low < 0.75 and high > 1.25
    steps = mismatch.unit_steps(*segment_currents({12: 1.2e-7, 40: 2.1e-7}, {7: 1.9e-8, 20: 1.2e-8}))
    (low, low_segment, low_unit), (high, high_segment, high_unit) = mismatch.step_extremes(steps)
    assert (low_segment, low_unit, high_segment, high_unit) == ("coarse", 12, "fine", 7)
    assert low == pytest.approx(steps["coarse"][12]) and high == pytest.approx(steps["fine"][7])


def found_units(coarse, fine):
    return {**{f"coarseunit{index}": value for index, value in enumerate(coarse)},
            **{f"fineunit{index}": value for index, value in enumerate(fine)}}


def test_unit_currents_keep_the_port_order():
    coarse, fine = segment_currents({0: 1e-7, 90: 3e-7}, {0: 1e-8, 31: 2e-8})
    assert mismatch.unit_currents(found_units(coarse, fine)) == (coarse, fine)


@pytest.mark.parametrize("missing", ["coarseunit0", "coarseunit90", "fineunit31"])
def test_unit_currents_refuse_a_missing_unit(missing):
    found = found_units(*segment_currents())
    del found[missing]
    with pytest.raises(measure.MeasureError):
        mismatch.unit_currents(found)


def stop_values(standing=1.3e-4, sinks=-2e-5, n_current=1e-3, p_current=1e-3, n_full=1.2e-3, p_full=1.2e-3, setting=3):
    return {f"stagen_s{setting}": n_current, f"stagep_s{setting}": p_current, f"standing_s{setting}": standing,
            f"sinks_s{setting}": sinks, f"stagen_full_s{setting}": n_full, f"stagep_full_s{setting}": p_full,
            f"standing_full_s{setting}": standing, f"sinks_full_s{setting}": -2e-9}


def test_stop_currents_read_both_ends():
    currents = mismatch.stop_currents(stop_values(), [(3, 0), (3, 1)])
    assert set(currents) == {(3, 0), (3, TOP)}
    assert currents[3, 0] == pytest.approx(1e-3)
    assert currents[3, TOP] == pytest.approx(1.2e-3)
    assert mismatch.stop_currents(stop_values(n_current=1e-3, p_current=3e-3, n_full=2e-3, p_full=6e-3), [(3, 0)])[3, 0] \
        == pytest.approx(1.5e-3)
    assert mismatch.stop_currents(stop_values(n_full=2e-3, p_full=6e-3), [(3, 1)])[3, TOP] == pytest.approx(3e-3)
    assert mismatch.stop_currents(stop_values(n_full=6e-3, p_full=2e-3), [(3, 1)])[3, TOP] == pytest.approx(3e-3)


def test_stop_currents_keep_each_setting_apart():
    found = stop_values(n_current=1e-3, p_current=1e-3, setting=2) | stop_values(n_current=2e-3, p_current=2e-3,
                                                                                n_full=2.4e-3, p_full=2.4e-3, setting=5)
    currents = mismatch.stop_currents(found, [(5, 1), (2, 0), (5, 0), (2, 1)])
    assert currents == pytest.approx({(2, 0): 1e-3, (2, TOP): 1.2e-3, (5, 0): 2e-3, (5, TOP): 2.4e-3})


@pytest.mark.parametrize("values", [stop_values(sinks=2e-5), stop_values(standing=-1.3e-4), stop_values(sinks=-1.3e-4),
                                    stop_values(sinks=-2e-4), stop_values(sinks=0.0), stop_values(sinks=math.nan),
                                    stop_values(standing=math.nan), stop_values(n_current=math.nan),
                                    stop_values(p_current=-1e-3), stop_values(setting=4),
                                    stop_values(n_full=math.nan), stop_values(p_full=0.0),
                                    stop_values(n_full=0.9e-3, p_full=0.9e-3), stop_values(n_full=1e-3, p_full=1e-3),
                                    {key: value for key, value in stop_values().items() if key != "sinks_s3"},
                                    {key: value for key, value in stop_values().items() if key != "stagep_full_s3"}])
def test_stop_currents_refuse_a_wrong_sign_or_a_missing_current(values):
    with pytest.raises(measure.MeasureError):
        mismatch.stop_currents(values, [(3, 0), (3, 1)])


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
            for setting in range(8) for code in (0, TOP)}


def test_range_check_chooses_the_first_setting_that_reaches_the_top():
    per_current = {(31, TOP): 1e13, (0, 0): 1e13}
    setting, margin = mismatch.range_check(per_current, currents_for(1.0))
    assert setting == 2
    assert margin == pytest.approx(min(8.2e9 / tuning.TOP_TARGET - 1, tuning.BOTTOM_TARGET / 3.8e9 - 1))


def test_range_check_fails_a_seed_that_no_setting_brings_to_the_top():
    per_current = {(31, TOP): 1e13, (0, 0): 1e13}
    setting, margin = mismatch.range_check(per_current, currents_for(0.5))
    assert setting is None and margin < 0


PRINTED = """v(nbias) = 4.236e-01
nbias = 4.236270e-01
xbias.core = 4.367000e-01
xdac.csink0return = 0.000000e+00
n.xbias.namptail#di = 2.083982e-09
vsupply#branch = -3.1e-03
unitsense = 4.1e-01
coarseunit0 = 2.1e-07
fineunit31 = 1.3e-08
stagen_s3 = 1.4e-03
sinks_s3 = -2.0e-05
nbias = 9.9e-01
"""


def test_node_state_keeps_the_nodes_of_the_first_print_only():
    state = mismatch.node_state(PRINTED)
    assert state == {"nbias": pytest.approx(0.423627), "xbias.core": pytest.approx(0.4367), "xdac.csink0return": 0.0,
                     "unitsense": pytest.approx(0.41)}


@pytest.mark.parametrize("text", ["", "Error: The operating point could not be simulated successfully.\n",
                                  "coarseunit0 = 2.1e-07\nfineunit0 = 1.3e-08\nstagen_s3 = 1.4e-03\nsinks_s3 = -2e-05\n",
                                  "nbias = nan\n"])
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
    nominal = mismatch.control_deck(corner, None, {}, [(3, 0)])
    lines = nominal.splitlines()
    assert "print all" in nominal and ".nodeset" not in nominal
    assert sum(line.startswith("print coarseunit") for line in lines) == COARSE
    assert sum(line.startswith("print fineunit") for line in lines) == FINE
    assert {"let coarseunit0 = i(v.xdac.vcsink0)", "let coarseunit90 = i(v.xdac.vcsink90)",
            "let fineunit0 = i(v.xdac.vfsink0)", "let fineunit31 = i(v.xdac.vfsink31)"} <= set(lines)
    assert "let sinks_s3 = i(vunits)" in lines and "vunits unitsense middle 0" in lines
    assert not any(line.startswith("dc ") for line in lines)
    other = mismatch.control_deck(corner, None, {}, [(6, 0)], {"nbias": 0.42, "xbias.core": 0.44})
    assert not any("coarseunit" in line or "fineunit" in line for line in other.splitlines())
    assert "print stagen_s6" in other and "print stagen_s3" not in other
    assert ".nodeset v(nbias)=0.42 v(xbias.core)=0.44" in other.splitlines()
    assert {"bcoarse0 coarse0 0 v=0", "bcoarse1 coarse1 0 v=0.7", "bcoarse2 coarse2 0 v=0.7"} <= set(other.splitlines())
    with pytest.raises(ValueError):
        mismatch.control_deck(corner, None, {}, [(3, 1)])


def test_control_deck_runs_at_code_0_then_along_the_path():
    lines = mismatch.control_deck(mismatch.spice.corner("tt"), None, {}, [(3, 0), (3, 1), (1, 1)]).splitlines()
    held = [line for line in lines if re.fullmatch(r"b[cf]\d+ [cf]\d+ 0 .*", line)]
    assert len(held) == COARSE + FINE
    assert all(line.endswith(" 0 v=0.7*(1 - v(full))") for line in held)
    assert "bc90 c90 0 v=0.7*(1 - v(full))" in held and "bf31 f31 0 v=0.7*(1 - v(full))" in held
    # code 0 at the operating point, then a sweep of the path whose stops are read by index
    steps = mismatch.RAMP_STEPS
    assert "vpath path 0 0" in lines
    assert lines.index("op") < lines.index(f"dc vpath 0 {steps + 1} 1")
    assert f"let stagen_full_s3 = (-i(vstagen))[{steps}]" in lines
    assert f"let stagen_full_s1 = (-i(vstagen))[{steps + 1}]" in lines
    assert lines.index("setplot dc1") < lines.index("print stagen_full_s1")
    prints = [index for index, line in enumerate(lines) if line.startswith("print")]
    assert min(prints) > lines.index(f"dc vpath 0 {steps + 1} 1")


def test_tour_points_step_the_code_lines_and_switch_the_trim_at_once():
    points, index = mismatch.tour_points([(3, 0), (3, 1), (2, 1), (6, 1), (6, 0)])
    steps = mismatch.RAMP_STEPS
    assert points[0] == (0.0, 1.0, 1.0, 0.0)
    assert [point[0] for point in points[:steps + 1]] == pytest.approx([step / steps for step in range(steps + 1)])
    assert all(point[1:] == (1.0, 1.0, 0.0) for point in points[:steps + 1])
    assert index == {(3, 0): 0, (3, 1): steps, (2, 1): steps + 1, (6, 1): steps + 2, (6, 0): 2 * steps + 2}
    assert points[steps + 1] == (1.0, 0.0, 1.0, 0.0) and points[steps + 2] == (1.0, 0.0, 1.0, 1.0)
    assert points[-1] == (0.0, 0.0, 1.0, 1.0) and points[-2][0] == pytest.approx(1 / steps)
    assert len(points) == 2 * steps + 3


def test_path_source_plays_the_points_by_index():
    assert mismatch.path_source("full", [0.0, 0.5, 1.0], 1.0) == "bfull full 0 v=1*pwl(v(path), 0,0, 1,0.5, 2,1)"
    assert mismatch.path_source("coarse1", [1.0, 1.0], 0.7) == "bcoarse1 coarse1 0 v=0.7"


def test_every_setting_is_on_the_tours_at_both_ends_with_coarse2_still():
    stops = [stop for tour in mismatch.TOURS for stop in tour]
    assert sorted(stops) == [(setting, end) for setting in range(8) for end in (0, 1)]
    for tour in mismatch.TOURS:
        assert tour[0][1] == 0 and len({setting >> 2 for setting, _ in tour}) == 1
    assert mismatch.TOURS[0][0] == (mismatch.decks.NOMINAL_SETTING, 0)


def dac_text(fingers=1, fine_fingers=1):
    lines = [".subckt dac vdd vss nbias units"]
    for segment, count, fins, ohms, copies in (("c", COARSE, 16, "562.5k", fingers), ("f", FINE, 1, "9000k", fine_fingers)):
        for index in range(count):
            unit = f"{segment}sink{index}"
            lines.append(f"N{unit}switch {unit}drain {segment}{index} units vss nmos_slvt l=20n nfin=2 $ slvt")
            lines.append(f"N{unit} {unit}drain sinkgate {unit}source vss nmos_lvt l=100n nfin={fins} $ unit")
            lines += [f"N{unit}_{finger} {unit}drain sinkgate {unit}source vss nmos_lvt l=100n nfin={fins}"
                      for finger in range(2, copies + 1)]
            lines.append(f"R{unit} {unit}source vss {{{ohms}*rfactor}}")
    lines += [f"c{segment}sink0source {segment}sink0source vss {{cwire}}" for segment in "cf"]
    return "\n".join([*lines, ".ends"])


@pytest.mark.parametrize("fingers", [1, 3])
def test_sensed_puts_one_ammeter_between_each_unit_resistor_and_vss(fingers):
    text, ammeters = mismatch.sensed(dac_text(fingers, fingers), "dac_sensed")
    assert ammeters == {"coarse": [f"vcsink{index}" for index in range(COARSE)],
                        "fine": [f"vfsink{index}" for index in range(FINE)]}
    lines = text.splitlines()
    assert lines[0] == ".subckt dac_sensed vdd vss nbias units"
    assert {"vcsink4 csink4return vss 0", "Rcsink4 csink4source csink4return {562.5k*rfactor}",
            "vfsink31 fsink31return vss 0", "Rfsink31 fsink31source fsink31return {9000k*rfactor}"} <= set(lines)
    assert sum(line.startswith("v") for line in lines) == COARSE + FINE
    assert not any(line.split()[2] == "vss" for line in lines if line.startswith("R"))
    assert "Ncsink4 csink4drain sinkgate csink4source vss nmos_lvt l=100n nfin=16 $ unit" in lines
    assert "ccsink0source csink0source vss {cwire}" in lines


def test_sensed_turns_a_resistor_written_from_vss():
    text, _ = mismatch.sensed(dac_text().replace("Rfsink3 fsink3source vss", "Rfsink3 vss fsink3source"), "dac_sensed")
    assert "Rfsink3 fsink3return fsink3source {9000k*rfactor}" in text.splitlines()
    assert "vfsink3 fsink3return vss 0" in text.splitlines()


@pytest.mark.parametrize("change", [
    ("Rcsink5 csink5source vss", "Xcsink5 csink5source vss"),
    ("Rfsink31 fsink31source vss", "Rfsink32 fsink31source vss"),
    ("Rcsink90 csink90source vss", "Rcsink91 csink90source vss"),
    ("Rcsink5 csink5source vss", "Rcsink5 csink5source ground"),
    ("Rcsink5 csink5source vss", "Rcsink5 csink6source vss"),
    ("Rfsink2 fsink2source vss", "Rfsink1 fsink2source vss"),
    ("Nfsink7 fsink7drain sinkgate fsink7source", "Nfsink7 fsink7drain sinkgate vss"),
    ("Ncsink8_2 csink8drain sinkgate csink8source", "Ncsink8_2 csink8drain sinkgate vss"),
])
def test_sensed_refuses_a_missing_ammeter_or_a_wrong_unit_count(change):
    with pytest.raises(mismatch.spice.SimulationError):
        mismatch.sensed(dac_text(2).replace(*change), "dac_sensed")


def test_sensed_refuses_a_dac_without_sinks():
    with pytest.raises(mismatch.spice.SimulationError):
        mismatch.sensed(BLOCKS["dac"].replace("Rcsink0", "Xcsink0"), "dac_sensed")
    with pytest.raises(mismatch.spice.SimulationError):
        mismatch.sensed(BLOCKS["dac"], "dac_sensed")


def seed_steps(smallest, largest, weight=16.0):
    return {"dac_min": smallest, "dac_max": largest, "dac_weight": weight}


def dac_printed(capsys, results, nominal_weight=15.99):
    mismatch.dac_rows(results, nominal_weight)
    return mismatch.spice.values(capsys.readouterr().out)


def test_dac_rows_known_answer(capsys):
    results = {1: seed_steps((0.81, "fine", 7), (1.12, "coarse", 40), 15.9),
               2: seed_steps((0.93, "coarse", 3), (1.31, "fine", 30), 16.2),
               3: seed_steps((0.88, "coarse", 60), (1.05, "coarse", 2), 16.05)}
    found = dac_printed(capsys, results)
    assert (found["dac_min_step_lsb"], found["dac_min_step_seed"]) == (pytest.approx(0.81), 1)
    assert (found["dac_min_step_fine"], found["dac_min_step_unit"]) == (1, 7)
    assert (found["dac_max_step_lsb"], found["dac_max_step_seed"]) == (pytest.approx(1.31), 2)
    assert (found["dac_max_step_fine"], found["dac_max_step_unit"]) == (1, 30)
    assert found["dac_weight_nominal"] == pytest.approx(15.99)
    assert (found["dac_weight_worst"], found["dac_weight_worst_seed"]) == (pytest.approx(16.2), 2)


def test_dac_rows_pick_the_worst_in_either_order_and_segment(capsys):
    # the smallest step a fine unit at one seed, then a coarse unit at the other, each in both seed orders
    first = {4: seed_steps((0.70, "fine", 11), (1.10, "coarse", 5), 15.7),
             9: seed_steps((0.80, "coarse", 50), (1.40, "fine", 19), 16.2)}
    second = {4: seed_steps((0.80, "fine", 11), (1.40, "coarse", 5), 16.2),
              9: seed_steps((0.70, "coarse", 50), (1.10, "fine", 19), 15.7)}
    for results, low, high in ((first, (4, 1, 11), (9, 1, 19)), (second, (9, 0, 50), (4, 0, 5))):
        for ordered in (results, dict(reversed(list(results.items())))):
            found = dac_printed(capsys, ordered)
            assert (found["dac_min_step_seed"], found["dac_min_step_fine"], found["dac_min_step_unit"]) == low
            assert (found["dac_max_step_seed"], found["dac_max_step_fine"], found["dac_max_step_unit"]) == high
            assert found["dac_min_step_lsb"] == pytest.approx(0.70) and found["dac_max_step_lsb"] == pytest.approx(1.40)
            assert found["dac_weight_worst"] == pytest.approx(15.7)
    # a weight below the design's 16 and one above it, each the farther one in turn
    for low_weight, high_weight, worst in ((15.6, 16.3, 15.6), (15.8, 16.3, 16.3)):
        results = {4: seed_steps((0.9, "fine", 1), (1.1, "fine", 2), low_weight),
                   9: seed_steps((0.9, "fine", 1), (1.1, "fine", 2), high_weight)}
        for ordered in (results, dict(reversed(list(results.items())))):
            assert dac_printed(capsys, ordered)["dac_weight_worst"] == pytest.approx(worst)


def test_dac_rows_from_measured_steps(capsys):
    # seed 2's fine unit 7 at a quarter below its mean, seed 1's coarse unit 12 at 40% above
    one = mismatch.unit_steps(*segment_currents({12: 2.8e-7}, coarse=2e-7, fine=1.2e-8))
    two = mismatch.unit_steps(*segment_currents(fine_changes={7: 0.9375e-8}, coarse=2e-7, fine=1.25e-8))
    results = {seed: {**seed_steps(*mismatch.step_extremes(steps)), "dac_weight": steps["weight"]}
               for seed, steps in ((1, one), (2, two))}
    found = dac_printed(capsys, results)
    assert (found["dac_min_step_seed"], found["dac_min_step_fine"], found["dac_min_step_unit"]) == (2, 1, 7)
    assert found["dac_min_step_lsb"] == pytest.approx(0.9375 / ((31 * 1.25 + 0.9375) / 32), abs=1e-4)
    assert (found["dac_max_step_seed"], found["dac_max_step_fine"], found["dac_max_step_unit"]) == (1, 0, 12)
    assert found["dac_max_step_lsb"] == pytest.approx(2.8 / ((90 * 2 + 2.8) / 91), abs=1e-4)
    assert found["dac_weight_worst_seed"] == 1
    assert found["dac_weight_worst"] == pytest.approx((90 * 2e-7 + 2.8e-7) / 91 / 1.2e-8, abs=1e-4)


@pytest.mark.parametrize("change", ["nan step", "no step", "nan weight", "nan nominal", "no nominal", "no seeds"])
def test_dac_rows_fail_on_a_missing_or_garbled_figure(capsys, change):
    results = {1: seed_steps((0.9, "fine", 1), (1.1, "coarse", 2)), 2: seed_steps((0.8, "coarse", 3), (1.2, "fine", 4))}
    nominal = 16.0
    if change == "nan step":
        results[2]["dac_min"] = (math.nan, "fine", 1)
    elif change == "no step":
        del results[1]["dac_max"]
    elif change == "nan weight":
        results[1]["dac_weight"] = math.nan
    elif change == "nan nominal":
        nominal = math.nan
    elif change == "no nominal":
        nominal = None
    else:
        results = {}
    with pytest.raises((measure.MeasureError, KeyError)):
        mismatch.dac_rows(results, nominal)


# rows printed at tt: bias start-up and range over the seeds

NOMINAL = {(mismatch.decks.NOMINAL_SETTING, TOP): 2e-4, (mismatch.decks.NOMINAL_SETTING, 0): 1e-4}
# 1e13 Hz per ampere of stage current at both ends of the range
RINGS = {(31, TOP): 2e-4 * 1e13, (0, 0): 1e-4 * 1e13}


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
        rings[31, TOP] = math.nan
    elif change == "no nominal current":
        del nominal[mismatch.decks.NOMINAL_SETTING, 0]
    else:
        results = {}
    with pytest.raises((measure.MeasureError, KeyError)):
        mismatch.typical_rows(results, nominal, rings)


def test_playback_starts_at_the_recorded_level_and_drops_what_came_before():
    line = mismatch.playback("mid", [1e-9, 2e-9, 3e-9], [0.0, 0.7, 0.7], 1.5e-9)
    assert line == "bmid mid 0 v=pwl(time, 0.000000e+00,0.35, 5.000000e-10,0.7, 1.500000e-09,0.7)"


def test_probe_lines_carry_the_decision_path_only():
    copies = {name: text.replace(f".subckt {name} ", f".subckt {name}_seed4 ") for name, text in BLOCKS.items()}
    copies["divider"] = copies["divider"].replace(".ends", "Nfboutn fb fbq vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01\n"
                                                  "cfb fb vss {cwire}\ncfbq fbq vss {cwire}\n.ends")
    fork = {"start": 4.4e-9, "midq": ([4.4e-9, 4.45e-9], [0.7, 0.0]), "fbq": ([4.4e-9, 4.45e-9], [0.7, 0.7])}
    lines = mismatch.probe_lines(mismatch.spice.corner("tt"), copies, fork, 4.43e-9, 1.2e-10)
    text = "\n".join(lines)
    assert "xdetector vdd 0 ref fb q qb detector_seed4" in lines
    assert "xsampler vdd 0 mid q qb early earlyb sampler_seed4" in lines
    assert "xoutputs vdd 0 fbq midq fb mid outputs_seed4" in lines
    assert "xdivider" not in text and "xprescaler" not in text and "phase1" not in text
    # the output inverters keep their offsets and the wire load on fb, not that on fbq
    outputs = lines[2].splitlines()
    assert outputs[0] == ".subckt outputs_seed4 vdd vss fbq midq fb mid"
    assert set(outputs[1:-1]) == {"Nmidoutp mid x vdd vdd pmos_lvt l=20n nfin=2",
                                  "Nfboutn fb fbq vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01", "cfb fb vss {cwire}"}
    assert any(line.startswith("bmidq midq 0 v=pwl(time, ") for line in lines)
    assert any(line.startswith("bfbq fbq 0 v=pwl(time, ") for line in lines)
    assert "xproportional vdd 0 q qb" in text
    # the reference rises 20 ps long, centred on its edge, 30 ps after the fork
    reference = next(line for line in lines if line.startswith("vrefsource"))
    assert "2.000000e-11 0" in reference and "4.000000e-11 0.7" in reference


def test_output_stage_needs_both_output_inverters():
    with pytest.raises(mismatch.spice.SimulationError):
        mismatch.output_stage(BLOCKS["divider"], "outputs")


def test_control_deck_leaves_the_full_code_out_where_no_range_is_judged():
    lines = mismatch.control_deck(mismatch.spice.corner("ff"), None, {}, [(3, 0)]).splitlines()
    assert not any(line.startswith("dc ") or "_full_s" in line or "setplot" in line for line in lines)
    assert "op" in lines and "bfull full 0 v=0" in lines


def probe_waves(ref_edge=20e-12, mid_edge=40e-12, outd_fall=70e-12, early_end=0.7, earlyb_end=0.0, refs=1):
    """A probe's raw columns: ref and mid rise at their edges, outd falls to ground, the latch ends as given."""
    time = np.linspace(0.0, 150e-12, 1501)
    ramp = lambda edge, high=0.7: np.clip((time - edge) / 10e-12 + 0.5, 0.0, 1.0) * high
    ref = ramp(ref_edge) if refs == 1 else ramp(ref_edge) - ramp(ref_edge + 30e-12) + ramp(ref_edge + 60e-12)
    columns = {"ref": ref, "fb": 0 * time, "mid": ramp(mid_edge), "q": 0 * time, "qb": 0 * time,
               "early": np.where(time > 100e-12, early_end, 0.0), "earlyb": np.where(time > 100e-12, earlyb_end, 0.7),
               "xsampler.outd": 0.7 - ramp(outd_fall), "xsampler.outdb": 0.7 + 0 * time,
               "xsampler.sample": 0 * time, "xdetector.setb": 0 * time, "xdetector.resetb": 0 * time}
    names = ["time", *(f"v({name})" for name in columns)]
    return names, np.column_stack([time, *columns.values()])


def test_decided_reads_the_offset_and_the_early_decision():
    period = mismatch.detector.PERIOD
    fb = 4e-9 - 15 * period
    names, values = probe_waves()
    found = mismatch.decided(mismatch.spice.corner("tt"), names, values, 4e-9, fb)
    assert found["early"] is True
    assert found["offset"] == pytest.approx(20e-12, abs=1e-15)
    assert found["decision"] == pytest.approx(30e-12, abs=1e-15)
    names, values = probe_waves(ref_edge=25e-12)
    assert mismatch.decided(mismatch.spice.corner("tt"), names, values, 4e-9, fb)["offset"] == pytest.approx(25e-12, abs=1e-15)


def test_decided_leaves_an_unsettled_probe_for_a_longer_run():
    corner, fb = mismatch.spice.corner("tt"), 4e-9 - 15 * mismatch.detector.PERIOD
    assert mismatch.decided(corner, *probe_waves(early_end=0.0, earlyb_end=0.7), 4e-9, fb) is None
    assert mismatch.decided(corner, *probe_waves(outd_fall=200e-12), 4e-9, fb) is None


def test_decided_refuses_a_probe_with_two_reference_edges():
    corner, fb = mismatch.spice.corner("tt"), 4e-9 - 15 * mismatch.detector.PERIOD
    with pytest.raises(measure.MeasureError):
        mismatch.decided(corner, *probe_waves(refs=2), 4e-9, fb)
