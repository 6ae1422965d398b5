import copy
import json
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from onadcclock import decks, tuning  # noqa: E402
from onadcclock.measure import MeasureError  # noqa: E402
from onadcclock.spice import Corner  # noqa: E402

CORNER = Corner("tt", "tt", 0.7, 25, {"cwire": 0.15e-15})
MIDDLE = tuning.middle_code()
TOP = decks.DAC_TOP


def ring_hz(setting, band, code):
    """A made-up ring that rises with setting, band and code; the search takes setting 3."""
    return 5.2e9 * (1 + 0.1 * setting) * (0.5 + 0.5 * band / 31) * (1 + 0.16 * code / TOP)


def ring_ctrl(setting, code):
    return 0.30 + 0.01 * setting + 1e-5 * code


def standin_table(setting, codes):
    """{code: (ctrl, standing, units)}: the units sink 13 nA a code below full scale, more at higher settings."""
    lsb = 13e-9 * (1 + 0.1 * setting)
    return {code: (ring_ctrl(setting, code), 100e-6 * (1 + 0.2 * setting), -lsb * (TOP - code)) for code in codes}


def dc_currents(setting, trim):
    return {"dac_lsb": 13e-9 * (1 + 0.1 * setting), "standing": 100e-6, "ip_up": 210e-9 + 1e-9 * setting,
            "ip_down": 200e-9 + 1e-9 * setting}


def switched(setting, trim):
    """The switched path's up and down currents: the dc figures a code, times the code, less 1% of their gap."""
    found = dc_currents(setting, trim)
    up, down = found["ip_up"] * trim, found["ip_down"] * trim
    return {"up": up - 0.01 * (up - down), "down": down + 0.01 * (up - down)}


TIMING = {"count": [30, 30, 30], "fb_delay": 72e-12, "mid_delay": 74e-12, "interval_periods": 15, "edge": 33e-12}


def valid_parameters():
    """A consistent parameter set of the made-up ring, assembled by the bench's own functions."""
    chosen = 3
    settings = {str(setting): model.setting_entry(standin_table(setting, model.dc_codes()), dc_currents(setting, model.REFERENCE_TRIM))
                for setting in range(decks.SETTINGS)}
    points = sorted(point for wave in model.ring_points(chosen) for point in wave)
    seen = {point: (ring_hz(*point), ring_ctrl(point[0], point[2])) for point in points}
    ring = model.ring_entries(seen, points, settings)
    bands = {}
    for ratio in model.RATIOS:
        bands[str(ratio)], _ = tuning.choose_band(lambda *point: ring_hz(*point), ratio * tuning.REFERENCE, chosen)
    trims = sorted(set(model.trim_codes(ring, bands, chosen).values()))
    return {
        "corner": model.corner_entry(CORNER),
        "reference_hz": tuning.REFERENCE,
        "filter": {"rfirst": 12.5e3, "cfirst": 600e-15, "rsecond": 750.0, "csecond": 6.1e-12},
        "chosen_setting": chosen,
        "search": [[setting, decks.BANDS - 1, TOP, ring_hz(setting, decks.BANDS - 1, TOP)] for setting in range(4)]
                  + [[chosen, 0, 0, ring_hz(chosen, 0, 0)]],
        "settings": settings,
        "ring": ring,
        "bands": bands,
        "trim_ip": {str(trim): model.switched_entry(switched(chosen, trim)) for trim in trims},
        "divider": model.divider_entry(TIMING, 30),
        "decision_point_s": 0.5e-12,
    }


def test_dc_codes_hold_the_ends_the_middle_and_one_step_of_each_segment():
    codes = model.dc_codes()
    assert {0, MIDDLE, TOP} <= set(codes)
    coarse, fine = decks.segments(MIDDLE)
    assert decks.segments(MIDDLE + 1) == (coarse, fine + 1)
    assert decks.segments(MIDDLE + decks.FINE_PER_COARSE) == (coarse + 1, fine)
    assert {MIDDLE + 1, MIDDLE + decks.FINE_PER_COARSE} <= set(codes)


@pytest.mark.parametrize("chosen", [0, 3, decks.SETTINGS - 1])
def test_ring_points_cover_the_ring_list_once_with_the_top_band_first(chosen):
    waves = model.ring_points(chosen)
    points = [point for wave in waves for point in wave]
    assert len(points) == len(set(points))
    expected = {(setting, band, code) for setting in {0, chosen, decks.SETTINGS - 1} for band in range(decks.BANDS)
                for code in ((0, MIDDLE, TOP) if setting == chosen else (0, TOP))}
    assert set(points) == expected
    assert {point[1] for point in waves[0] + waves[1]} == {decks.BANDS - 1}
    assert TOP not in {point[2] for point in waves[0]}
    assert {point[2] for point in waves[1]} == {TOP}
    assert {point[1] for point in waves[2]} == {0}
    # every lower band starts from a top-band run at its own setting and code
    assert {(setting, code) for setting, _, code in points} == {(setting, code) for setting, _, code in waves[0] + waves[1]}


def test_setting_entry_takes_the_steps_above_the_middle_code():
    table = {0: (0.30, 100e-6, -20e-6), MIDDLE: (0.31, 99e-6, -10e-6), MIDDLE + 1: (0.3101, 99e-6, -9.987e-6),
             MIDDLE + 16: (0.311, 99e-6, -9.79e-6), TOP: (0.32, 98e-6, 0.0)}
    entry = model.setting_entry(table, {"ip_up": 215e-9, "ip_down": 208e-9, "dac_lsb": 13.2e-9, "standing": 99e-6})
    assert entry["fine_unit_a"] == pytest.approx(13e-9)
    assert entry["coarse_unit_a"] == pytest.approx(210e-9)
    assert (entry["ip_up_a"], entry["ip_down_a"], entry["dac_lsb_a"]) == (215e-9, 208e-9, 13.2e-9)
    assert entry["dc"][0] == [0, 0.30, 100e-6, -20e-6]
    assert [row[0] for row in entry["dc"]] == sorted(table)


def test_ring_amps_come_from_the_dc_table_of_the_same_setting_and_code():
    settings = {"0": {"dc": [[0, 0.3, 80e-6, -12e-6], [TOP, 0.31, 79e-6, 0.0]]},
                "3": {"dc": [[0, 0.32, 130e-6, -20e-6], [TOP, 0.33, 129e-6, -1e-9]]}}
    seen = {(3, 5, 0): (3e9, 0.321), (0, 5, TOP): (2e9, 0.309)}
    ring = model.ring_entries(seen, [(3, 5, 0), (0, 5, TOP)], settings)
    assert ring[0] == {"setting": 3, "band": 5, "code": 0, "hz": 3e9, "ctrl_v": 0.321, "amps": pytest.approx(110e-6)}
    assert ring[1]["amps"] == pytest.approx(79e-6)


def test_ring_amps_need_the_code_in_the_dc_table():
    settings = {"3": {"dc": [[0, 0.32, 130e-6, -20e-6]]}}
    with pytest.raises(MeasureError, match="no code 736"):
        model.ring_entries({(3, 5, MIDDLE): (3e9, 0.32)}, [(3, 5, MIDDLE)], settings)


def test_band_lsb_known_answer_and_a_missing_end():
    ring = [{"setting": 3, "band": 7, "code": 0, "hz": 3.0e9}, {"setting": 3, "band": 7, "code": TOP, "hz": 3.0e9 + TOP * 0.5e6},
            {"setting": 3, "band": 8, "code": 0, "hz": 3.5e9}]
    assert model.band_lsb(ring, 3, 7) == pytest.approx(0.5e6)
    with pytest.raises(MeasureError):
        model.band_lsb(ring, 3, 8)


def test_trim_codes_follow_each_ratio_and_its_own_band():
    # band 1 has twice the step of band 0, so N = 30 in band 1 trims like N = 15 in band 0
    ring = [{"setting": 2, "band": band, "code": code, "hz": 4e9 + step * code}
            for band, step in ((0, 0.5e6), (1, 1.0e6)) for code in (0, TOP)]
    bands = {str(ratio): 0 for ratio in model.RATIOS} | {"30": 1}
    codes = model.trim_codes(ring, bands, 2)
    wanted = 2.7e6 * math.pi / (decks.FINE_PER_COARSE * 0.5e6)
    assert codes[16] == round(16 * wanted)
    assert codes[30] == round(15 * wanted)
    assert set(codes) == set(model.RATIOS)


def test_switched_entry_is_the_total_current_up_then_down():
    assert model.switched_entry({"up": 4.30e-6, "down": 4.16e-6}) == pytest.approx([4.30e-6, 4.16e-6])
    assert model.switched_entry({"down": 4.16e-6, "up": 4.30e-6}) == pytest.approx([4.30e-6, 4.16e-6])


def test_middle_node_lies_below_the_control_node_by_the_units_drop():
    table = {tuning.middle_code(): (0.327, 132e-6, -9.8e-6)}
    assert model.middle_node(table, 750.0) == pytest.approx(0.327 - 9.8e-6 * 750.0)


def test_fitted_code_interpolates_the_band_and_fails_outside_it():
    ring = [{"setting": 3, "band": 31, "code": code, "hz": hz} for code, hz in ((0, 7.0e9), (MIDDLE, 7.4e9), (TOP, 7.6e9))]
    assert model.fitted_code(ring, 3, 31, 7.2e9) == pytest.approx(MIDDLE / 2)
    assert model.fitted_code(ring, 3, 31, 7.5e9) == pytest.approx((MIDDLE + TOP) / 2)
    with pytest.raises(MeasureError):
        model.fitted_code(ring, 3, 31, 7.7e9)


def test_divider_entry_known_answer():
    assert model.divider_entry(TIMING, 30) == {"fb_delay_s": 72e-12, "mid_delay_s": 74e-12, "edge_s": 33e-12,
                                               "interval_periods": 15, "ratio": 30}


@pytest.mark.parametrize("change", [{"count": [30, 29, 30]}, {"count": [31, 30]}, {"interval_periods": 14}])
def test_divider_entry_fails_on_a_wrong_count_or_interval(change):
    with pytest.raises(MeasureError):
        model.divider_entry(TIMING | change, 30)


def test_a_consistent_parameter_set_passes():
    parameters = valid_parameters()
    model.check_parameters(parameters)
    model.check_parameters(json.loads(json.dumps(parameters)))


def drop(path):
    def change(parameters):
        *outer, last = path
        target = parameters
        for key in outer:
            target = target[key]
        del target[last]
    return change


def put(path, value):
    def change(parameters):
        *outer, last = path
        target = parameters
        for key in outer:
            target = target[key]
        target[last] = value(target[last]) if callable(value) else value
    return change


def ring_point(setting, band, code):
    return lambda parameters: next(index for index, entry in enumerate(parameters["ring"])
                                   if (entry["setting"], entry["band"], entry["code"]) == (setting, band, code))


def ring_change(setting, band, code, key, value):
    def change(parameters):
        entry = parameters["ring"][ring_point(setting, band, code)(parameters)]
        entry[key] = value(entry[key]) if callable(value) else value
    return change


def drop_ring(setting, band, code):
    def change(parameters):
        del parameters["ring"][ring_point(setting, band, code)(parameters)]
    return change


def drop_trim(parameters):
    del parameters["trim_ip"][min(parameters["trim_ip"], key=int)]


def add_trim(parameters):
    parameters["trim_ip"]["60"] = [13e-6, 12e-6]


@pytest.mark.parametrize("change, words", [
    (drop(["divider"]), "no divider"),
    (drop(["settings", "5"]), "settings has no 5"),
    (drop(["bands", "22"]), "bands has no 22"),
    (drop(["settings", "0", "coarse_unit_a"]), "setting 0 has no coarse_unit_a"),
    (put(["settings", "7", "fine_unit_a"], 0.0), "setting 7 fine_unit_a"),
    (put(["settings", "2", "ip_down_a"], lambda value: -value), "setting 2 ip_down_a"),
    (put(["settings", "4", "dac_lsb_a"], math.nan), "setting 4 dac_lsb_a"),
    (put(["settings", "1", "dc"], lambda rows: [row for row in rows if row[0] != MIDDLE]), "setting 1 dc has no code 736"),
    (put(["settings", "6", "dc"], lambda rows: [[row[0], row[1], -row[2], row[3]] for row in rows]), "setting 6 dc standing_a"),
    (put(["settings", "6", "dc"], lambda rows: [row[:3] for row in rows]), "setting 6 dc is not a list"),
    (ring_change(3, 12, MIDDLE, "hz", lambda hz: 2 * hz), "setting 3, band 12 over codes"),
    (ring_change(7, 20, 0, "hz", lambda hz: hz * 0.5), "setting 7, code 0 over the bands"),
    (ring_change(0, 4, TOP, "hz", math.inf), "ring at setting 0, band 4, code 1488 hz"),
    (ring_change(3, 9, 0, "amps", lambda amps: amps * 1.01), "amps"),
    (ring_change(3, 9, 0, "ctrl_v", -0.3), "ctrl_v"),
    (drop_ring(3, 30, MIDDLE), "ring lacks setting 3"),
    (drop_ring(decks.SETTINGS - 1, 0, TOP), "ring lacks setting 7"),
    (put(["bands", "30"], 0), "misses 7.5 GHz"),
    (put(["bands", "16"], 32), "band for N = 16"),
    (put(["bands", "18"], True), "band for N = 18"),
    (drop_trim, "trim_ip has no"),
    (add_trim, "trim codes 60"),
    (put(["trim_ip"], lambda table: {key: [value[0], 0.0] for key, value in table.items()}), "trim_ip down"),
    (put(["divider", "interval_periods"], 14), "interval_periods"),
    (put(["divider", "mid_delay_s"], 0.0), "divider mid_delay_s"),
    (put(["decision_point_s"], math.nan), "decision_point_s"),
    (put(["chosen_setting"], 8), "chosen_setting"),
    (put(["search"], lambda points: points[:-2]), "search did not visit"),
    (put(["filter", "csecond"], -6.1e-12), "filter csecond"),
    (put(["corner", "vdd"], 0), "corner vdd"),
    (put(["reference_hz"], 100e6), "reference_hz"),
])
def test_a_broken_parameter_set_fails_naming_the_fault(change, words):
    parameters = copy.deepcopy(valid_parameters())
    change(parameters)
    with pytest.raises(ValueError) as error:
        model.check_parameters(parameters)
    assert words in str(error.value)


def test_the_trim_currents_must_rise_with_the_code():
    parameters = valid_parameters()
    if len(parameters["trim_ip"]) < 2:
        pytest.fail("the made-up ring must pick two or more trim codes")
    trims = sorted(parameters["trim_ip"], key=int)
    parameters["trim_ip"][trims[0]], parameters["trim_ip"][trims[-1]] = parameters["trim_ip"][trims[-1]], parameters["trim_ip"][trims[0]]
    with pytest.raises(ValueError, match="trim_ip up over the trim codes"):
        model.check_parameters(parameters)


@pytest.mark.parametrize("garbled", [None, [], "parameters", {"corner": {}}])
def test_a_garbled_parameter_set_fails(garbled):
    with pytest.raises(ValueError):
        model.check_parameters(garbled)


class FakeCase:
    """osc.Case on the made-up ring, recording the points it is asked to simulate."""

    def __init__(self, corner, where, sweep=False):
        assert sweep
        self.seen, self.runs, self.lock = {}, [], threading.Lock()

    def frequency(self, setting, band, code, guess=None):
        with self.lock:
            if (setting, band, code) not in self.seen:
                self.runs.append((setting, band, code))
                self.seen[setting, band, code] = (ring_hz(setting, band, code), ring_ctrl(setting, code))
            return self.seen[setting, band, code][0]


def test_measure_blocks_runs_the_ring_list_and_the_search_once_and_writes_what_it_returns(monkeypatch, tmp_path):
    cases, trims, switched_trims = [], [], []

    def case(*args, **options):
        cases.append(FakeCase(*args, **options))
        return cases[-1]

    def currents(corner, where, setting, trim, volts):
        assert volts == pytest.approx(ring_ctrl(setting, MIDDLE))
        trims.append((setting, trim))
        return dc_currents(setting, trim)

    def timing(corner, setting, band, code, ring_hz, where):
        assert (setting, ring_hz) == (3, 7.5e9)
        return TIMING

    def switching(corner, where, setting, trim, code, volts):
        table = standin_table(setting, model.dc_codes())
        assert code == MIDDLE and volts == pytest.approx(table[MIDDLE][0] + table[MIDDLE][2] * 750.0)
        switched_trims.append((setting, trim))
        return switched(setting, trim)

    monkeypatch.setattr(model.osc, "Case", case)
    monkeypatch.setattr(model.loop, "standin_currents", lambda corner, where, setting, codes: standin_table(setting, codes))
    monkeypatch.setattr(model.loop, "dc_currents", currents)
    monkeypatch.setattr(model.loop, "switching_currents", switching)
    monkeypatch.setattr(model.loop, "divider_timing", timing)
    monkeypatch.setattr(model.detector, "decision_point", lambda corner, where, behavioural=False: 0.5e-12 if behavioural else math.nan)
    with ThreadPoolExecutor(model.WORKERS) as pool:
        parameters = model.measure_blocks(CORNER, tmp_path, pool)

    expected = valid_parameters()
    assert parameters["chosen_setting"] == 3
    assert parameters["bands"] == expected["bands"]
    assert sorted(parameters["trim_ip"]) == sorted(expected["trim_ip"])
    for trim, pair in expected["trim_ip"].items():
        assert parameters["trim_ip"][trim] == pytest.approx(pair)
    assert sorted(map(tuple, (point[:3] for point in parameters["search"]))) == sorted(map(tuple, (point[:3] for point in expected["search"])))
    search = {tuple(point[:3]) for point in parameters["search"]}
    listed = {point for wave in model.ring_points(3) for point in wave}
    assert len(cases[0].runs) == len(set(cases[0].runs)) == len(listed | search)
    assert set(cases[0].runs) == listed | search
    picked = {int(trim) for trim in parameters["trim_ip"]}
    assert sorted(trims) == sorted((setting, model.REFERENCE_TRIM) for setting in range(decks.SETTINGS))
    assert sorted(switched_trims) == sorted((3, trim) for trim in picked)
    assert json.loads((tmp_path / model.PARAMETERS).read_text()) == json.loads(json.dumps(parameters))


def test_measure_blocks_keeps_a_rejected_set_apart(monkeypatch, tmp_path):
    monkeypatch.setattr(model.osc, "Case", FakeCase)
    monkeypatch.setattr(model.loop, "standin_currents", lambda corner, where, setting, codes: standin_table(setting, codes))
    monkeypatch.setattr(model.loop, "dc_currents", lambda corner, where, setting, trim, volts: dc_currents(setting, trim))
    monkeypatch.setattr(model.loop, "switching_currents", lambda corner, where, setting, trim, code, volts: switched(setting, trim))
    monkeypatch.setattr(model.loop, "divider_timing", lambda *args, **options: TIMING)
    monkeypatch.setattr(model.detector, "decision_point", lambda corner, where, behavioural=False: math.nan)
    with ThreadPoolExecutor(model.WORKERS) as pool, pytest.raises(ValueError, match="decision_point_s"):
        model.measure_blocks(CORNER, tmp_path, pool)
    assert not (tmp_path / model.PARAMETERS).exists()
    assert (tmp_path / "model_parameters.rejected.json").exists()
