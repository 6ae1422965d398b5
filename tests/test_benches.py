import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import dac  # noqa: E402
import osc  # noqa: E402
from onadcclock import decks, spice, tuning  # noqa: E402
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


class FakeCase(osc.Case):
    """A case whose ring runs at a made-up frequency, rising with setting, band and code."""

    def __init__(self, per_setting=0.1, bottom=0.5, broken=None):
        super().__init__(spice.CROSSINGS["slow_cold"], ROOT / "build" / "unused", "_slow_cold")
        self.per_setting, self.bottom, self.broken = per_setting, bottom, broken

    def frequency(self, setting, band, code, guess=None):
        value = 5.5e9 * (1 + self.per_setting * setting) * (self.bottom + (1 - self.bottom) * band / 31) * (1 + 0.1 * code / decks.DAC_TOP)
        if (setting, band, code) == self.broken:
            value = float("nan")
        self.seen[setting, band, code] = (value, 0.3)
        return value


def test_search_takes_the_first_setting_that_reaches_the_top():
    case = FakeCase()
    setting, top, failure = osc.search(case)
    assert setting == 3
    assert failure is None
    assert top == pytest.approx(5.5e9 * 1.3 * 1.1)
    assert max(key[0] for key in case.seen) == 3


def test_search_reports_the_top_band_at_the_setting_it_takes():
    case = FakeCase(per_setting=0.1, bottom=0.3)
    case.frequency = lambda setting, band, code, guess=None: (8e9 + 1e8 * setting) * (1 if band else 0.4)
    setting, top, failure = osc.search(case)
    assert (setting, failure) == (0, None)
    assert top == pytest.approx(8e9)


def test_search_that_fails_leaves_the_last_setting():
    setting, top, failure = osc.search(FakeCase(per_setting=0.01))
    assert setting == 7
    assert "no setting" in failure
    assert top == pytest.approx(5.5e9 * 1.07 * 1.1)


def test_search_with_band_0_too_high_keeps_the_setting_that_reached_the_top():
    setting, _, failure = osc.search(FakeCase(bottom=0.7))
    assert setting == 3
    assert "band 0" in failure


def test_search_raises_on_a_garbled_frequency():
    with pytest.raises(tuning.TuningError):
        osc.search(FakeCase(broken=(1, 31, decks.DAC_TOP)))


def test_case_names_carry_the_crossing():
    assert FakeCase().name("overlap_pct") == "overlap_pct_slow_cold"
    assert osc.Case(spice.corner("tt"), ROOT / "build" / "unused").name("f_low_ghz") == "f_low_ghz"


def test_crossings_are_measured_at_their_corners():
    assert spice.CROSSED_AT == {"ss": ("slow_cold", "slow_passives_low"), "ff": ("fast_hot", "fast_passives_high")}
    expected = {"slow_cold": ("ss", -40, 0.665, 1.2), "slow_passives_low": ("ss", 125, 0.665, 0.8),
                "fast_hot": ("ff", 125, 0.665, 0.8), "fast_passives_high": ("ff", -40, 0.735, 1.2)}
    for name, (process, temp, vdd, factor) in expected.items():
        crossing = spice.CROSSINGS[name]
        assert (crossing.name, crossing.process, crossing.temp, crossing.vdd) == (name, process, temp, vdd)
        assert crossing.rfactor == crossing.cfactor == factor


def test_guess_interpolates_the_period_between_the_end_bands():
    case = FakeCase()
    case.seen = {(2, 0, 0): (3e9, 0.3), (2, 31, 0): (6e9, 0.3)}
    assert case.guess(2, 0, 0) == pytest.approx(3e9)
    assert case.guess(2, 31, 0) == pytest.approx(6e9)
    assert case.guess(2, 31 // 2, 0) == pytest.approx(1 / (1 / 3e9 + (1 / 6e9 - 1 / 3e9) * 15 / 31))


def test_window_frequency_skips_the_start():
    start = [0.0, 60e-12][:osc.SKIP_CYCLES]
    rising = np.concatenate([start, 200e-12 + 125e-12 * np.arange(osc.MEASURE_CYCLES + 3)])
    assert osc.window_frequency(rising) == pytest.approx(8e9)


@pytest.mark.parametrize("rising", [125e-12 * np.arange(osc.SKIP_CYCLES + osc.MEASURE_CYCLES),
                                    np.delete(125e-12 * np.arange(16), osc.SKIP_CYCLES + 2),
                                    np.where(np.arange(16) == osc.SKIP_CYCLES + 1, np.nan, 125e-12 * np.arange(16))])
def test_window_frequency_rejects_short_or_broken_runs(rising):
    with pytest.raises(MeasureError):
        osc.window_frequency(rising)


def test_ring_deck_stops_at_its_last_edge_only_when_asked():
    stopped = osc.ring_deck(3, 31, decks.DAC_TOP, 2e-12, 2e-9, 0.7, edges=6)
    assert ".meas tran last_edge when v(phase1)=0.35 rise=6" in stopped
    assert "autostop" in stopped
    whole = osc.ring_deck(3, 31, decks.DAC_TOP, 2e-12, 2e-9, 0.7)
    assert "autostop" not in whole and ".meas" not in whole


def test_ring_deck_holds_the_dac_at_a_code_or_a_pair_of_segments():
    lines = osc.ring_deck(3, 31, osc.FINE_ENDS[1], 2e-12, 2e-9, 0.7).split("\n")
    assert lines[0].startswith("osc ring band 31 code 45_32 ")
    assert {"vc44 c44 0 0", "vc45 c45 0 {vdd}", "vf31 f31 0 0"} <= set(lines)
    # every line is held, so the merged dac keeps one unit for each segment and level
    assert merged_switches(lines) == [("c", "vdd", 46 * 2), ("c", "vss", 45 * 2), ("f", "vss", 32)]
    lines = osc.ring_deck(3, 31, osc.FINE_ENDS[0], 2e-12, 2e-9, 0.7).split("\n")
    assert "vf0 f0 0 {vdd}" in lines
    assert merged_switches(lines) == [("c", "vdd", 46 * 2), ("c", "vss", 45 * 2), ("f", "vdd", 32)]


def merged_switches(lines):
    """(segment, gate, fins) of each sink switch that a deck's merged dac keeps."""
    switches = [line.split() for line in lines if line.startswith(("Ncsink", "Nfsink")) and line.split()[0].endswith("switch")]
    return sorted((words[0][1], words[2], int(words[-1].split("=")[1])) for words in switches)


def ring_wave(hz, stop, vdd=0.7, step=0.1e-12):
    """phase1 of a ring at hz starting from 0 V, with a flat ctrl."""
    time = np.arange(0.0, stop, step)
    return {"time": time, "phase1": vdd / 2 * (1 - np.cos(2 * np.pi * hz * time)), "ctrl": np.full(time.size, 0.3)}


INITIAL = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
nbias                                 0.423627
ctrl                                  0.320133
vsupply#branch                     -0.00349951


No. of Data Rows : 1010
"""


def fake_ring(monkeypatch, hz, styles=None):
    runs = []

    def simulate_ring(setting, band, code, step, stop, where, corner, supply=0.0, edges=None, **options):
        runs.append((step, stop, edges))
        if styles is not None:
            styles.append(options)
        (Path(where) / "step0").mkdir(parents=True, exist_ok=True)
        (Path(where) / "step0" / "ring.log").write_text(INITIAL)
        return ring_wave(hz, stop)

    monkeypatch.setattr(osc, "simulate_ring", simulate_ring)
    return runs


def test_ring_frequency_keeps_a_run_at_the_step_cap_whatever_the_guess(monkeypatch):
    runs = fake_ring(monkeypatch, 5e9)
    found, ctrl = osc.ring_frequency(spice.corner("tt"), 3, 0, 0, ROOT / "build" / "unused", 8e9)
    assert found == pytest.approx(5e9, rel=1e-4)
    assert ctrl == pytest.approx(0.3)
    edges = osc.SKIP_CYCLES + osc.MEASURE_CYCLES + 1
    assert runs == [(osc.MAX_STEP, osc.STOP_LIMIT * edges / 8e9, edges)]


def test_ring_frequency_runs_to_the_last_edge_of_a_longer_window(monkeypatch):
    runs = fake_ring(monkeypatch, 5e9)
    found, _ = osc.ring_frequency(spice.corner("tt"), 3, 31, tuning.middle_code(), ROOT / "build" / "unused", 5e9, 0.005,
                                  osc.PUSHING_CYCLES)
    assert found == pytest.approx(5e9, rel=1e-4)
    assert [edges for _, _, edges in runs] == [osc.SKIP_CYCLES + osc.PUSHING_CYCLES + 1]


def test_ring_frequency_repeats_a_run_whose_step_was_off(monkeypatch):
    runs = fake_ring(monkeypatch, 12.5e9)
    found, _ = osc.ring_frequency(spice.corner("tt"), 3, 31, decks.DAC_TOP, ROOT / "build" / "unused", 10e9)
    assert found == pytest.approx(12.5e9, rel=1e-4)
    assert [step for step, _, _ in runs] == pytest.approx([2e-12, 1 / 12.5e9 / osc.STEPS_A_CYCLE], rel=1e-4)


def test_ring_frequency_repeats_a_run_that_ended_early(monkeypatch):
    runs = fake_ring(monkeypatch, 5e9)
    found, _ = osc.ring_frequency(spice.corner("tt"), 3, 0, 0, ROOT / "build" / "unused", 14e9)
    assert found == pytest.approx(5e9, rel=1e-4)
    assert len(runs) == 2 and runs[1][1] > runs[0][1]


def test_sweep_case_measures_the_bands_below_the_top_over_the_short_window(monkeypatch, tmp_path):
    styles = []
    runs = fake_ring(monkeypatch, 5e9, styles)
    case = osc.Case(spice.corner("tt"), tmp_path, sweep=True)
    assert case.frequency(3, 30, 0, 5e9) == pytest.approx(5e9, rel=1e-4)
    assert case.frequency(3, 31, 0, 5e9) == pytest.approx(5e9, rel=1e-4)
    assert case.frequency(3, 29, 0, 5e9) == pytest.approx(5e9, rel=1e-4)
    assert case.frequency(3, 29, decks.DAC_TOP, 5e9) == pytest.approx(5e9, rel=1e-4)
    short, long = osc.SHORT_SKIP_CYCLES + osc.SHORT_CYCLES + 1, osc.SKIP_CYCLES + osc.MEASURE_CYCLES + 1
    assert [edges for _, _, edges in runs] == [short, long, short, short]
    assert [step for step, _, _ in runs] == [osc.SHORT_MAX_STEP, osc.MAX_STEP, osc.SHORT_MAX_STEP, osc.SHORT_MAX_STEP]
    assert styles[1] == {"source_stepping": True, "twins": True}
    for style in styles[0], styles[3]:
        assert style == {"source_stepping": True, "stages": osc.SHORT_STAGES, "nodeset": None}
    # band 29 at code 0 starts from band 31's operating point at code 0, with its own band lines
    assert styles[2]["nodeset"] == {"vdd": 0.7, "nbias": 0.423627, "ctrl": 0.320133, **osc.band_line_levels(29, 0.7)}


def test_plain_case_keeps_the_long_window_and_the_whole_deck(monkeypatch, tmp_path):
    styles = []
    runs = fake_ring(monkeypatch, 5e9, styles)
    case = osc.Case(spice.corner("tt"), tmp_path)
    case.frequency(3, 0, 0, 5e9)
    case.frequency(3, 31, 0, 5e9)
    assert [edges for _, _, edges in runs] == [osc.SKIP_CYCLES + osc.MEASURE_CYCLES + 1] * 2
    assert styles == [{}] * 2
    assert case.states == {}


def test_initial_state_reads_the_node_voltages():
    assert osc.initial_state(INITIAL) == {"vdd": 0.7, "nbias": 0.423627, "ctrl": 0.320133}


@pytest.mark.parametrize("text", ["", "Node Voltage\nnbias 0.42\n", "Initial Transient Solution\n------\n\nNo. of Data Rows : 3\n"])
def test_initial_state_fails_without_a_solution(text):
    with pytest.raises(spice.SimulationError):
        osc.initial_state(text)


def test_band_lines_drive_their_inverters_to_the_other_rail():
    levels = osc.band_line_levels(0b10110, 0.7)
    assert levels == {"xoscillator.bandlow0": 0.7, "xoscillator.bandlow1": 0.0, "xoscillator.bandlow2": 0.0,
                      "xoscillator.bandlow3": 0.7, "xoscillator.bandlow4": 0.0}


def test_nodeset_leaves_out_held_driven_and_load_nodes():
    nodeset = {"nbias": 0.42, "phase1": 0.3, "band3": 0.7, "vdd": 0.7, "xringinput.catchclock": 0.1, "xprescaler.first": 0.2,
               "xoscillator.plate1_0": 0.35, "xoscillator.bandlow3": 0.0}
    deck = osc.ring_deck(3, 8, 0, 2e-12, 2e-9, 0.7, edges=3, source_stepping=True, stages=3, nodeset=nodeset)
    cards = [line for line in deck.split("\n") if line.startswith(".nodeset")]
    assert cards == [".nodeset v(nbias)=0.42 v(xoscillator.bandlow3)=0"]
    assert ".options method=trap cshunt=1e-17 gminsteps=0 autostop" in deck.split("\n")
    plain = osc.ring_deck(3, 8, 0, 2e-12, 2e-9, 0.7, edges=3, source_stepping=True, stages=3)
    assert ".nodeset" not in plain and "noopiter gminsteps=0" in plain


def test_pushing_runs_start_from_the_given_operating_point(monkeypatch):
    calls = []

    def ring_frequency(corner, setting, band, code, where, guess, supply=0.0, cycles=osc.MEASURE_CYCLES, **options):
        calls.append((supply, cycles, options))
        return 7e9 - 1e6 * supply / 0.005, 0.3

    monkeypatch.setattr(osc, "ring_frequency", ring_frequency)
    case = osc.Case(spice.corner("tt"), ROOT / "build" / "unused", sweep=True)
    case.seen = {(3, 31, decks.DAC_TOP): (7.5e9, 0.3)}
    assert osc.pushing_figure(case, 3, {"nbias": 0.42}) == pytest.approx(-2e6 / 0.01)
    assert [(supply, cycles) for supply, cycles, _ in calls] == [(-0.005, osc.PUSHING_CYCLES), (0.005, osc.PUSHING_CYCLES)]
    assert all(options == {"source_stepping": True, "twins": True, "nodeset": {"nbias": 0.42}} for _, _, options in calls)
    calls.clear()
    osc.pushing_figure(case, 3)
    assert all(options == {} for _, _, options in calls)


def test_pushing_follows_the_drift_run_and_starts_from_its_state(monkeypatch):
    order = []
    monkeypatch.setattr(osc, "drift_figures", lambda case, setting: order.append("drift") or (1e5, 2e6, {"nbias": 0.4}))
    monkeypatch.setattr(osc, "pushing_figure", lambda case, setting, start: order.append(("pushing", start)) or -7e9)
    assert osc.drift_and_pushing(None, 3) == (1e5, 2e6, -7e9)
    assert order == ["drift", ("pushing", {"nbias": 0.4})]


def test_last_state_reads_the_last_run_of_a_point(tmp_path):
    for folder, level in (("attempt0/step0", 0.1), ("attempt0/step1", 0.2), ("attempt1/step0", 0.3)):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "ring.log").write_text(INITIAL.replace("0.423627", str(level)))
    assert osc.last_state(tmp_path)["nbias"] == 0.3
    with pytest.raises(spice.SimulationError):
        osc.last_state(tmp_path / "empty")


def test_short_window_reads_the_period_after_the_first():
    rising = np.array([20e-12, 146e-12, 271e-12])
    assert osc.window_frequency(rising, 1, 1) == pytest.approx(8e9)
    assert osc.window_frequency(np.append(rising, 300e-12), 1, 1) == pytest.approx(8e9)
    assert osc.window_frequency([20e-12, 140e-12, 265e-12, 400e-12], 2, 1) == pytest.approx(1 / 135e-12)


@pytest.mark.parametrize("rising", [[20e-12, 146e-12], [20e-12, 146e-12, 396e-12], [20e-12, 270e-12, 395e-12],
                                    [20e-12, np.nan, 271e-12], [20e-12, 146e-12, 146e-12]])
def test_short_window_rejects_short_or_broken_runs(rising):
    with pytest.raises(MeasureError):
        osc.window_frequency(rising, 1, 1)


def test_single_period_needs_a_skipped_cycle_before_it():
    with pytest.raises(MeasureError):
        osc.window_frequency([20e-12, 146e-12, 271e-12], 0, 1)
    with pytest.raises(MeasureError):
        osc.window_frequency([20e-12, 146e-12, 271e-12], 1, 0)


def test_window_control_averages_ctrl_over_the_window_only():
    time = np.linspace(0.0, 1e-9, 1001)
    wave = {"time": time, "ctrl": np.where(time < 0.3e-9, 0.5, 0.3)}
    rising = np.array([0.1e-9, 0.3e-9, 0.5e-9, 0.7e-9])
    assert osc.window_control(wave, rising, 1, 2) == pytest.approx(0.3)
    assert osc.window_control(wave, rising, 0, 2) == pytest.approx(0.4, abs=2e-3)


def test_ring_deck_goes_to_source_stepping_only_when_asked():
    stepped = osc.ring_deck(3, 31, decks.DAC_TOP, 2e-12, 2e-9, 0.7, edges=6, source_stepping=True)
    options = [line for line in stepped.split("\n") if line.startswith(".options")]
    assert options == [".options method=trap cshunt=1e-17 noopiter gminsteps=0 autostop"]
    plain = osc.ring_deck(3, 31, decks.DAC_TOP, 2e-12, 2e-9, 0.7, edges=6)
    assert "gminsteps" not in plain
    assert plain.replace(" gminsteps=0", "") == stepped.replace(" gminsteps=0", "")


def standin_devices(text):
    return [line.split()[0] for line in text.split("\n") if line.startswith("N")]


def test_standin_keeps_the_first_stages_from_the_port():
    whole, inner = osc.ring_input_standin()
    assert len(standin_devices(whole)) == 60 and "catchclock" in inner
    text, inner = osc.ring_input_standin(stages=3)
    assert standin_devices(text) == ["Nringinvp", "Nringinvn", "Ndelay1p", "Ndelay1n", "Ndelay2p", "Ndelay2n"]
    assert inner == ["ringd1", "ringd2", "ringn"]
    assert "cringd2 ringd2 vss {cwire}" in text and "cringd3" not in text
    one, inner = osc.ring_input_standin(stages=1)
    assert standin_devices(one) == ["Nringinvp", "Nringinvn"] and inner == ["ringn"]
    assert osc.ring_input_standin(stages=100) == osc.ring_input_standin()


def test_standin_merges_its_twin_flops_and_keeps_every_gate_load():
    whole, _ = osc.ring_input_standin()
    merged, inner = osc.ring_input_standin(twins=True)
    assert len(standin_devices(merged)) == 40
    assert not any("mid" in name for name in standin_devices(merged)) and "catchmid_x" not in inner

    def fins(text, net):
        return sum(int(line.split("nfin=")[1]) for line in text.split("\n") if line.startswith("N") and line.split()[2] == net)

    for net in ("catchclock", "retimeclock", "ring", "ringd7"):
        assert fins(merged, net) == fins(whole, net)
    assert "ccatchfb_x catchfb_x vss {2*cwire}" in merged and "cringn ringn vss {cwire}" in merged
    assert osc.ring_input_standin(stages=3, twins=True) == osc.ring_input_standin(stages=3)


TWIN_INVERTERS = [["Na", "x", "in", "vss", "vss", "nmos_lvt", "l=20n", "nfin=2"], ["Nb", "y", "in", "vss", "vss", "nmos_lvt", "l=20n", "nfin=2"],
                  ["Nc", "u", "x", "vss", "vss", "nmos_lvt", "l=20n", "nfin=1"], ["Nd", "w", "y", "vss", "vss", "nmos_lvt", "l=20n", "nfin=1"]]
TWIN_CAPACITORS = [["cx", "x", "vss", "{cwire}"], ["cy", "y", "vss", "{cwire}"]]


def test_merge_twins_known_answer():
    devices, capacitors = osc.merge_twins(TWIN_INVERTERS, TWIN_CAPACITORS, {"in", "vdd", "vss"})
    assert devices == [["Na", "x", "in", "vss", "vss", "nmos_lvt", "l=20n", "nfin=4"], ["Nc", "u", "x", "vss", "vss", "nmos_lvt", "l=20n", "nfin=2"]]
    assert capacitors == [["cx", "x", "vss", "{2*cwire}"]]
    devices, _ = osc.merge_twins(TWIN_INVERTERS[::-1], TWIN_CAPACITORS[::-1], {"in", "vdd", "vss"})
    assert sorted(words[-1] for words in devices) == ["nfin=2", "nfin=4"] and len(devices) == 2


@pytest.mark.parametrize("change", [lambda d: d[3].__setitem__(7, "nfin=2"), lambda d: d[3].__setitem__(2, "in"),
                                    lambda d: d[1].__setitem__(2, "other")])
def test_merge_twins_leaves_stages_that_differ(change):
    devices = [list(words) for words in TWIN_INVERTERS]
    change(devices)
    assert osc.merge_twins(devices, TWIN_CAPACITORS, {"in", "other", "vdd", "vss"})[0] == devices


def test_merge_twins_leaves_a_fixed_port_apart():
    devices = [list(words) for words in TWIN_INVERTERS]
    assert osc.merge_twins(devices, TWIN_CAPACITORS, {"in", "x", "vdd", "vss"})[0] == devices


def test_stage_numbers_count_gates_and_share_channels():
    devices = [["N1", "a", "in", "vss", "vss", "nmos"], ["N2", "b", "a", "mid", "vss", "nmos"], ["N3", "mid", "x", "vss", "vss", "nmos"],
               ["N4", "c", "b", "vss", "vss", "nmos"]]
    assert osc.stage_numbers(devices, "in") == [1, 2, 2, 3]
    assert osc.stage_numbers(devices[::-1], "in") == [3, 2, 2, 1]


def test_stage_numbers_fail_on_a_device_the_port_never_reaches():
    with pytest.raises(spice.SimulationError):
        osc.stage_numbers([["N1", "a", "in", "vss", "vss", "nmos"], ["N2", "b", "elsewhere", "c", "vss", "nmos"]], "in")


def test_short_deck_holds_only_the_kept_stand_in_nodes():
    deck = osc.ring_deck(3, 0, 0, 2e-12, 2e-9, 0.7, edges=4, stages=3)
    held = " ".join(line for line in deck.split("\n") if line.startswith(".ic"))
    assert "v(xringinput.ringd2)=0" in held and "xringinput.catchclock" not in held
    assert "v(xprescaler.clock)=0" in held


def fake_spice_log(monkeypatch, log):
    def run(deck, name, where, corner, **_):
        Path(where).mkdir(parents=True, exist_ok=True)
        (Path(where) / f"{name}.log").write_text(log)
        np.savetxt(Path(where) / "ring_wave.txt", np.array([[0.0, 0.0, 0.0, 0.3], [1e-12, 0.1, 1e-12, 0.3]]))
        raise spice.SimulationError(f"{name}: the first error line")

    monkeypatch.setattr(spice, "run", run)


SHORT_RUN = ("Error: measure  last_edge  when(WHEN) : out of interval\n"
             " .meas tran last_edge when v(phase1)=0.35 rise=7 failed!\nTotal analysis time (seconds) = 1.5\n")


def test_simulate_passes_a_run_that_ended_before_its_last_edge(monkeypatch, tmp_path):
    fake_spice_log(monkeypatch, SHORT_RUN)
    wave = osc.simulate("deck", tmp_path, spice.corner("tt"))
    assert wave["phase1"] == pytest.approx([0.0, 0.1])


@pytest.mark.parametrize("log", [SHORT_RUN + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n",
                                 SHORT_RUN.replace("Total analysis time", "Total time"),
                                 "Error: measure  other  when(WHEN) : out of interval\nTotal analysis time (seconds) = 1.5\n", ""])
def test_simulate_raises_on_any_other_failure(monkeypatch, tmp_path, log):
    fake_spice_log(monkeypatch, log)
    with pytest.raises(spice.SimulationError):
        osc.simulate("deck", tmp_path, spice.corner("tt"))


def test_top_step_known_answer():
    assert osc.top_step(7.0e9, 7.128e9) == pytest.approx(4e6)
    assert osc.top_step(7.0e9, 7.128e9, units=16) == pytest.approx(8e6)


@pytest.mark.parametrize("low, high", [(7.128e9, 7.0e9), (7.0e9, 7.0e9)])
def test_top_step_needs_the_frequency_to_rise_over_the_fine_range(low, high):
    with pytest.raises(MeasureError):
        osc.top_step(low, high)


@pytest.mark.parametrize("low, high", [(np.nan, 7.1e9), (7e9, np.nan), (7e9, np.inf), (None, 7.1e9), (7e9, None), (0.0, 7.1e9),
                                       (-7e9, 7.1e9)])
def test_top_step_rejects_garbage(low, high):
    with pytest.raises(MeasureError):
        osc.top_step(low, high)


def drifting_edges(start_hz, slope_hz_per_s, stop=42e-9):
    times, now = [0.0], 0.0
    while now < stop:
        now += 1 / (start_hz + slope_hz_per_s * now)
        times.append(now)
    return np.asarray(times)


def test_drift_known_answer_and_sign():
    assert osc.drift(drifting_edges(8e9, 0.0)) == pytest.approx(0.0, abs=1e3)
    assert osc.drift(drifting_edges(8e9, 1e6 / 20e-9)) == pytest.approx(1e6, rel=0.02)
    assert osc.drift(drifting_edges(8e9, -2e6 / 20e-9)) == pytest.approx(-2e6, rel=0.02)


def test_drift_needs_the_whole_window():
    with pytest.raises(MeasureError):
        osc.drift(drifting_edges(8e9, 0.0, stop=30e-9))
    edges = drifting_edges(8e9, 0.0)
    with pytest.raises(MeasureError):
        osc.drift(np.delete(edges, 200))


def test_pushing_known_answer_and_sign():
    assert osc.pushing(7.990e9, 8.020e9, 0.005) == pytest.approx(3e9)
    assert osc.pushing(8.020e9, 7.990e9, 0.005) == pytest.approx(-3e9)


@pytest.mark.parametrize("low, high, step", [(np.nan, 8e9, 0.005), (8e9, 8e9, 0), (0.0, 8e9, 0.005)])
def test_pushing_rejects_garbage(low, high, step):
    with pytest.raises(MeasureError):
        osc.pushing(low, high, step)


def test_ripple_spur_known_answer():
    assert osc.ripple_spur_dbc(5.8e9) == pytest.approx(-38.7, abs=0.05)
    assert osc.ripple_spur_dbc(-5.8e9) == pytest.approx(-38.7, abs=0.05)
    assert osc.ripple_spur_dbc(2.9e9) == pytest.approx(-44.7, abs=0.05)


@pytest.mark.parametrize("pushing", [0.0, np.nan])
def test_ripple_spur_rejects_garbage(pushing):
    with pytest.raises(MeasureError):
        osc.ripple_spur_dbc(pushing)


def headroom_print(margins, vdsat=0.09, other=0.1):
    """An ngspice print of every sink's drain-source and saturation voltages, with the given margins."""
    return "".join(f"vds_{line} = {vdsat + margins.get(line, other):.6e}\nvdsat_{line} = {vdsat:.6e}\n"
                   for _, line in decks.sink_units())


def fake_headroom_run(monkeypatch, text):
    decks_run = []

    def run(deck, name, where, corner, **_):
        decks_run.append(deck)
        return text

    monkeypatch.setattr(spice, "run", run)
    return decks_run


def test_unit_headroom_takes_the_worst_sink_in_either_order(monkeypatch, tmp_path):
    decks_run = fake_headroom_run(monkeypatch, headroom_print({"c0": 0.030, "f31": 0.050}))
    assert osc.unit_headroom(spice.corner("tt"), tmp_path) == pytest.approx(0.030)
    fake_headroom_run(monkeypatch, headroom_print({"c0": 0.050, "f31": 0.030}))
    assert osc.unit_headroom(spice.corner("tt"), tmp_path) == pytest.approx(0.030)
    # every sink on at code 0, at the highest trim setting
    lines = decks_run[0].split("\n")
    assert {"vc0 c0 0 {vdd}", "vc90 c90 0 {vdd}", "vf0 f0 0 {vdd}", "vf31 f31 0 {vdd}"} <= set(lines)
    assert {"vcoarse0 coarse0 0 {vdd}", "vcoarse1 coarse1 0 {vdd}", "vcoarse2 coarse2 0 {vdd}", "op"} <= set(lines)
    assert set(decks.sink_headroom_lines()) <= set(lines)


@pytest.mark.parametrize("change", [lambda text: text.replace("vdsat_f7 = ", "vdsat_f7 : "),
                                    lambda text: text.replace("vds_c12 = 1.900000e-01", "vds_c12 = nan"),
                                    lambda text: text.replace("vdsat_c3 = 9.000000e-02", "vdsat_c3 = 0.000000e+00"),
                                    lambda text: text + "Error: measure  vds_f2 failed\n", lambda text: ""])
def test_unit_headroom_rejects_a_missing_or_garbled_print(monkeypatch, tmp_path, change):
    fake_headroom_run(monkeypatch, change(headroom_print({})))
    with pytest.raises(spice.SimulationError):
        osc.unit_headroom(spice.corner("tt"), tmp_path)


def test_plates_start_at_their_running_charge():
    top = osc.plate_levels(31, 0.7)
    bottom = osc.plate_levels(0, 0.7)
    assert top and set(top) == set(bottom)
    assert all(value == 0.0 for value in bottom.values())
    assert {round(value, 6) for value in top.values()} == {0.35, 1.05}
    assert all(top[plate] == pytest.approx(1.05) for plate in top if plate.startswith("xoscillator.plate2"))


def test_ring_input_keeps_every_device_on_the_ring():
    standin, inner = osc.ring_input_standin()
    _, lines = decks.subcircuit("divider")
    gated = [line.split()[0] for line in lines if line[:1] == "N" and line.split()[2] == "ring"]
    assert gated and all(f"\n{name} " in standin for name in gated)
    assert "ring" not in inner


def sink_currents(units, lsb):
    """The sense current of a segment's sweep: the sinks draw it out of the middle node, so it reads
    negative and rises to zero as the code turns them off."""
    return -lsb * (units - np.arange(units + 1))


def test_dac_steps_known_answer():
    currents = sink_currents(decks.FINE_UNITS, 0.2e-6)
    currents[16] += 0.1e-6
    relative, lsb = dac.steps(currents)
    assert lsb == pytest.approx(0.2e-6)
    assert relative.min() == pytest.approx(0.5)
    assert relative.max() == pytest.approx(1.5)


def test_dac_steps_catch_a_negative_step():
    currents = sink_currents(decks.COARSE_UNITS, 3.2e-6)
    currents[10], currents[11] = currents[11], currents[10]
    relative, _ = dac.steps(currents)
    assert relative.min() == pytest.approx(-1.0)


@pytest.mark.parametrize("currents", [[-2e-6, -1e-6], [-3e-6, np.nan, -1e-6], [-1e-6, -2e-6, -3e-6]])
def test_dac_steps_reject_garbage(currents):
    with pytest.raises(MeasureError):
        dac.steps(currents)


def dac_table(codes, units=decks.FINE_UNITS, lsb=0.2e-6):
    codes = np.asarray(codes, dtype=float)
    return {"time": codes, "units": -lsb * (units - codes), "ctrl": np.full(codes.size, 0.35),
            "middle": 0.35 - 150.0 * lsb * (units - codes)}


SEGMENT_UNITS = [(decks.FINE_UNITS, 0.2e-6), (decks.COARSE_UNITS, 3.2e-6)]


@pytest.mark.parametrize("units, lsb", SEGMENT_UNITS)
def test_dac_every_code_known_answer(units, lsb):
    table = dac.every_code(dac_table(np.arange(units + 1), units, lsb), 3, units)
    assert table["units"][0] == pytest.approx(-units * lsb)
    assert table["units"][-1] == pytest.approx(0.0)
    relative, step = dac.steps(table["units"])
    assert step == pytest.approx(lsb)


@pytest.mark.parametrize("codes", [np.arange(32), np.arange(34), np.r_[np.arange(16), np.arange(17, 34)], []])
def test_dac_every_code_rejects_a_short_or_skipped_sweep(codes):
    with pytest.raises(MeasureError):
        dac.every_code(dac_table(codes), 3, decks.FINE_UNITS)


def test_dac_every_code_rejects_a_sweep_of_the_other_segment():
    with pytest.raises(MeasureError):
        dac.every_code(dac_table(np.arange(decks.FINE_UNITS + 1)), 3, decks.COARSE_UNITS)
    with pytest.raises(MeasureError):
        dac.every_code(dac_table(np.arange(decks.COARSE_UNITS + 1), decks.COARSE_UNITS), 3, decks.FINE_UNITS)


def test_dac_every_code_rejects_nan():
    table = dac_table(np.arange(decks.FINE_UNITS + 1))
    table["middle"][20] = np.nan
    with pytest.raises(MeasureError):
        dac.every_code(table, 7, decks.FINE_UNITS)


@pytest.mark.parametrize("units, lsb", SEGMENT_UNITS)
def test_dac_every_code_keeps_the_whole_codes_of_a_ramped_sweep(units, lsb):
    points = len(dac.FALLS)
    table = dac.every_code(dac_table(np.arange(units * points + 1) / points, units, lsb), 3, units)
    assert table["time"] == pytest.approx(np.arange(units + 1))
    assert table["units"][-1] - table["units"][0] == pytest.approx(units * lsb)
    relative, step = dac.steps(table["units"])
    assert step == pytest.approx(lsb)
    assert relative.min() == pytest.approx(1.0)


def test_dac_every_code_rejects_a_ramped_sweep_that_skips_a_code_or_stops_short():
    points = len(dac.FALLS)
    ramped = np.arange(decks.FINE_UNITS * points + 1) / points
    for codes in (ramped[ramped != 16], ramped[ramped < 31.9]):
        with pytest.raises(MeasureError):
            dac.every_code(dac_table(codes), 3, decks.FINE_UNITS)


def test_dac_every_code_rejects_nan_between_codes():
    points = len(dac.FALLS)
    table = dac_table(np.arange(decks.FINE_UNITS * points + 1) / points)
    table["units"][41] = np.nan
    with pytest.raises(MeasureError):
        dac.every_code(table, 7, decks.FINE_UNITS)


def ramp_level(line, code):
    """A swept line's level at a sweep point, from its behavioural source."""
    expression = line.split("v = ")[1].replace("v(code)", str(code))
    return eval(expression, {"min": min, "max": max})


def held_levels(lines):
    """Levels of the DAC lines that a deck holds with a source."""
    held = [re.fullmatch(r"v([cf]\d+) \1 0 (0|\{vdd\})", line) for line in lines]
    return {found[1]: int(found[2] == "{vdd}") for found in held if found}


GMIN_NOTE = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def fake_sweep_run(units, logs):
    """A stand-in for spice.run that writes a ramped sweep of `units` codes in FALLS or RETRY_FALLS,
    returns the next of `logs` (raising it if it is an error) and records (folder, dc line)."""
    runs = []

    def run(deck, name, where, corner, **_):
        step = next(line for line in deck.split("\n") if line.startswith("dc "))
        runs.append((Path(where).name, step))
        log = logs[len(runs) - 1]
        if isinstance(log, Exception):
            raise log
        points = units * len(dac.RETRY_FALLS if Path(where).name.startswith("retry") else dac.FALLS)
        codes = np.arange(points + 1) * units / points
        table = dac_table(codes, units)
        Path(where).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(where) / f"{name}.txt", np.column_stack([np.arange(points + 1), table["units"], codes, table["ctrl"],
                                                                 codes, table["middle"]]))
        return log

    return run, runs


def test_dac_sweep_is_repeated_once_with_more_points(monkeypatch, tmp_path):
    run, runs = fake_sweep_run(32, [spice.SimulationError("dac_fine_setting3: timestep too small"), GMIN_NOTE])
    monkeypatch.setattr(spice, "run", run)
    table = dac.sweep(spice.corner("tt"), 3, "fine", tmp_path)
    assert table["time"] == pytest.approx(np.arange(33))
    assert runs == [(tmp_path.name, f"dc vcode 0 {32 * len(dac.FALLS)} 1"),
                    ("retry_fine_setting3", f"dc vcode 0 {32 * len(dac.RETRY_FALLS)} 1")]


def test_dac_sweep_whose_points_fall_back_on_gmin_stepping_is_repeated(monkeypatch, tmp_path):
    run, runs = fake_sweep_run(91, [GMIN_NOTE * 3, GMIN_NOTE])
    monkeypatch.setattr(spice, "run", run)
    table = dac.sweep(spice.corner("tt"), 7, "coarse", tmp_path)
    assert table["time"] == pytest.approx(np.arange(92))
    assert [folder for folder, _ in runs] == [tmp_path.name, "retry_coarse_setting7"]


@pytest.mark.parametrize("logs", [[spice.SimulationError("timestep too small")] * 2, [GMIN_NOTE * 2, GMIN_NOTE * 2],
                                  [spice.SimulationError("timestep too small"), GMIN_NOTE * 33], ["", ""]])
def test_dac_sweep_that_fails_or_falls_back_twice_fails(monkeypatch, tmp_path, logs):
    run, runs = fake_sweep_run(32, logs)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        dac.sweep(spice.corner("tt"), 3, "fine", tmp_path)
    assert len(runs) == 2


def test_dac_line_falls_by_the_given_shares_over_its_own_code():
    # line 2 of a sweep in three points a code falls over points 6 to 9
    expression = dac.rise(2, (0.25, 0.5, 1.0))
    shares = [eval(expression.replace("v(code)", str(point)), {"min": min, "max": max}) for point in range(5, 12)]
    assert shares == pytest.approx([0.0, 0.0, 0.25, 0.5, 1.0, 1.0, 1.0])


@pytest.mark.parametrize("segment, swept, held, units, coarse, fine", [("fine", "f", "c", 32, 45, None),
                                                                        ("coarse", "c", "f", 91, None, 16)])
def test_dac_deck_sweeps_one_segment_with_the_other_at_its_middle(segment, swept, held, units, coarse, fine):
    corner = spice.corner("tt")
    lines = dac.deck(corner, 3, segment).split("\n")
    ramps = {line.split()[1]: line for line in lines if line.startswith(f"b{swept}")}
    assert sorted(ramps) == sorted(f"{swept}{index}" for index in range(units))
    levels = held_levels(lines)
    assert set(levels) == {f"{held}{index}" for index in range(91 if held == "c" else 32)}
    for code in range(units + 1):
        swept_levels = {name: int(ramp_level(line, code * len(dac.FALLS)) > corner.vdd / 2) for name, line in ramps.items()}
        split = (coarse, code) if segment == "fine" else (code, fine)
        assert {**levels, **swept_levels} == decks.sink_levels(*split)
    assert f"dc vcode 0 {units * len(dac.FALLS)} 1" in lines
    assert f"wrdata dac_{segment}_setting3.txt i(vsense) v(ctrl) v(middle)" in lines


def test_dac_deck_ramps_each_line_over_its_own_code():
    corner = spice.corner("tt")
    lines = dac.deck(corner, 3, "fine").split("\n")
    ramps = {line.split()[0]: line for line in lines if line.startswith("bf")}
    points = len(dac.FALLS)
    span = range(16 * points - 1, 17 * points + 2)
    assert [ramp_level(ramps["bf0"], point) for point in span] == pytest.approx([0.0] * len(span))
    # each line falls from the supply over its code's points, in the steps of FALLS
    assert [ramp_level(ramps["bf16"], point) for point in span] == pytest.approx(
        [corner.vdd, corner.vdd, *(corner.vdd * (1 - fall) for fall in dac.FALLS), 0.0])
    assert dac.FALLS[-1] == 1.0 and all(0 < step <= 0.15 + 1e-9 for step in np.diff((0, *dac.FALLS))[:-1])
    assert [ramp_level(ramps["bf31"], point) for point in span] == pytest.approx([corner.vdd] * len(span))


def test_dac_headroom_deck_holds_every_sink_on():
    corner = spice.corner("tt")
    lines = dac.deck(corner, 7, "coarse", headroom=True).split("\n")
    assert set(held_levels(lines).values()) == {1}
    ramps = [line for line in lines if line.startswith("bc")]
    assert len(ramps) == 91 and all(ramp_level(line, 0) == pytest.approx(corner.vdd) for line in ramps)
    assert "op" in lines and not any(line.startswith("dc ") for line in lines)
    assert set(decks.sink_headroom_lines()) <= set(lines)


def test_dac_headroom_takes_the_worst_sink(monkeypatch, tmp_path):
    decks_run = fake_headroom_run(monkeypatch, headroom_print({"c45": 0.020, "f16": 0.025}))
    assert dac.headroom(spice.corner("tt"), 7, tmp_path) == pytest.approx(0.020)
    assert "vcoarse2 coarse2 0 {vdd}" in decks_run[0].split("\n")
    fake_headroom_run(monkeypatch, headroom_print({"c45": 0.025, "f16": 0.020}).replace("vds_f3 ", "vds_f3x "))
    with pytest.raises(spice.SimulationError):
        dac.headroom(spice.corner("tt"), 7, tmp_path)


def test_dac_headroom_from_an_ngspice_run(tmp_path):
    margin = dac.headroom(spice.corner("tt"), decks.NOMINAL_SETTING, tmp_path)
    assert 0.0 < margin < 0.35
    found = spice.values((tmp_path / f"headroom_setting{decks.NOMINAL_SETTING}.log").read_text())
    margins = [found[f"vds_{line}"] - found[f"vdsat_{line}"] for _, line in decks.sink_units()]
    assert min(margins) == pytest.approx(margin)


@pytest.mark.parametrize("segment, units", [("fine", 32), ("coarse", 91)])
def test_dac_sweep_reads_every_code_of_its_segment(monkeypatch, tmp_path, segment, units):
    # the fake run writes a sweep of this segment's codes whichever segment it is asked for
    run, runs = fake_sweep_run(units, [GMIN_NOTE] * 3)
    monkeypatch.setattr(spice, "run", run)
    table = dac.sweep(spice.corner("tt"), 3, segment, tmp_path)
    assert table["time"] == pytest.approx(np.arange(units + 1))
    assert table["units"][-1] - table["units"][0] == pytest.approx(units * 0.2e-6)
    assert runs == [(tmp_path.name, f"dc vcode 0 {units * len(dac.FALLS)} 1")]
    with pytest.raises(MeasureError):
        dac.sweep(spice.corner("tt"), 3, "coarse" if segment == "fine" else "fine", tmp_path)


def test_a_deck_with_measures_runs_its_analysis_once(tmp_path):
    deck = "\n".join(["one pass", "v1 a 0 pulse(0 1 0 10p 10p 40p 100p)", "r1 a b 1k", "c1 b 0 10f",
                      ".meas tran last_rise when v(b)=0.5 rise=3", ".tran 1p 400p",
                      ".control", "run", "wrdata wave.txt v(b)", ".endc"])
    text = spice.run(deck, "once", tmp_path, spice.corner("tt"), want=("last_rise",))
    assert text.count("Doing analysis") == 1
    assert 0.2e-9 < spice.values(text)["last_rise"] < 0.3e-9


def test_single_pass_leaves_decks_without_a_control_block():
    assert spice.single_pass(".tran 1p 1n\n.meas tran x avg v(a)") == ".tran 1p 1n\n.meas tran x avg v(a)"
    assert spice.single_pass(".control\nrun\nquit\n.endc").count("quit") == 1
    assert spice.single_pass(".control\nop\n.endc").split("\n") == [".control", "op", "quit", ".endc"]


def test_printed_values_keep_the_last_or_the_first_print():
    text = "ctrl = 3.2e-01\nxpll.phase1 = 0.0\nCTRL = 3.5e-01\nnot a value = x\n"
    assert spice.printed_values(text) == {"ctrl": 0.35, "xpll.phase1": 0.0}
    assert spice.printed_values(text, first=True) == {"ctrl": 0.32, "xpll.phase1": 0.0}
    assert spice.printed_values("ctrl = nan-ish\n") == {}


# assembly of one case's figures

class TableCase(osc.Case):
    """A case whose ring rises 50 MHz a band and 20% over the codes, 10% a setting; ctrl reads 0.30 V at
    code 0 and 0.36 V at full code. Band 31 spans 40% and band 30, whose span is wider in hertz, 41%.
    A fine unit of a (coarse, fine) pair counts fine_weight times a code's step."""

    def __init__(self, where, per_setting=0.1, broken=None, fine_weight=1.0):
        super().__init__(spice.corner("tt"), where)
        self.per_setting, self.broken, self.fine_weight = per_setting, broken, fine_weight

    def frequency(self, setting, band, code, guess=None):
        units = decks.FINE_PER_COARSE * code[0] + self.fine_weight * code[1] if isinstance(code, tuple) else code
        low = (2.5e9 + 0.05e9 * band) * (1 + self.per_setting * setting)
        value = low * (1 + {30: 0.41, 31: 0.4}.get(band, 0.2) * units / decks.DAC_TOP)
        if (setting, band, code) == self.broken:
            value = float("nan")
        self.seen[setting, band, code] = (value, 0.30 + 0.06 * units / decks.DAC_TOP)
        return value


class SerialPool:
    def map(self, function, items):
        return map(function, items)


def case_figures(monkeypatch, case, headroom=0.034):
    chosen = []
    monkeypatch.setattr(osc, "unit_headroom", lambda corner, where, setting=decks.SETTINGS - 1: headroom)
    return osc.case_figures(case, SerialPool(), chosen.append), chosen


def test_case_figures_known_answer(monkeypatch, tmp_path):
    case = TableCase(tmp_path, fine_weight=1.5)
    figures, chosen = case_figures(monkeypatch, case)
    top = 4.05e9 * 1.4 * 1.4
    assert chosen == [4] and figures["setting"] == 4 and figures["failure"] is None
    assert figures["top"] == pytest.approx(top)
    assert figures["low"] == pytest.approx(2.5e9 * 1.4)
    assert figures["high"] == pytest.approx(top)
    # the fine step between the fine range's ends in band 31, not the mean step over the codes
    assert osc.FINE_ENDS == ((45, 0), (45, 32))
    assert {(4, 31, osc.FINE_ENDS[0]), (4, 31, osc.FINE_ENDS[1])} <= set(case.seen)
    assert figures["step"] == pytest.approx(0.4 * 4.05e9 * 1.4 * 1.5 / decks.DAC_TOP)
    assert figures["headroom"] == pytest.approx(0.034)
    assert len(figures["overlaps"]) == 31
    assert figures["overlaps"][0] == pytest.approx(100 * (2.5 * 1.2 - 2.55) / (0.2 * 2.55))
    assert figures["overlaps"][-1] == pytest.approx(100 * (4.0 * 1.41 - 4.05) / (0.41 * 4.0))


def test_case_figures_table_keeps_each_column_in_place(monkeypatch, tmp_path):
    case_figures(monkeypatch, TableCase(tmp_path))
    lines = (tmp_path / "osc_table.csv").read_text().splitlines()
    assert lines[0] == "band,f_code0_ghz,f_full_ghz,ctrl_code0_v,ctrl_full_v"
    assert len(lines) == 33
    band, low, high, ctrl_low, ctrl_high = lines[1 + 31].split(",")
    assert int(band) == 31
    assert float(low) == pytest.approx(4.05 * 1.4, abs=1e-4)
    assert float(high) == pytest.approx(4.05 * 1.4 * 1.4, abs=1e-4)
    assert (float(ctrl_low), float(ctrl_high)) == pytest.approx((0.30, 0.36))
    assert float(lines[1].split(",")[1]) == pytest.approx(2.5 * 1.4, abs=1e-4)


def test_case_figures_keep_the_last_setting_when_the_search_fails(monkeypatch, tmp_path):
    figures, chosen = case_figures(monkeypatch, TableCase(tmp_path, per_setting=0.01))
    assert chosen == [7] and "no setting" in figures["failure"]
    assert figures["high"] == pytest.approx(4.05e9 * 1.4 * 1.07)


@pytest.mark.parametrize("broken", [(4, 12, 0), (4, 31, 0), (4, 5, decks.DAC_TOP), (4, 31, (45, 0)), (4, 31, (45, 32))])
def test_case_figures_fail_on_a_garbled_band(monkeypatch, tmp_path, broken):
    with pytest.raises(MeasureError):
        case_figures(monkeypatch, TableCase(tmp_path, broken=broken))


def test_case_figures_fail_when_the_headroom_run_fails(monkeypatch, tmp_path):
    def failed(corner, where, setting=decks.SETTINGS - 1):
        raise spice.SimulationError("the headroom run printed no vdsat_f31")

    monkeypatch.setattr(osc, "unit_headroom", failed)
    with pytest.raises(spice.SimulationError):
        osc.case_figures(TableCase(tmp_path), SerialPool())
