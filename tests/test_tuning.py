import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, tuning  # noqa: E402


def ring(scale, ratio=3.2, span=0.18):
    """A made-up ring: setting s multiplies the frequency by scale[s]; bands spread geometrically,
    the DAC adds `span` of the band's code-0 frequency at full code."""
    def measure(setting, band, code):
        bottom = 9.0e9 / ratio
        band_zero = bottom * ratio ** (band / (decks.BANDS - 1)) / (1 + span)
        return scale[setting] * band_zero * (1 + span * code / decks.DAC_TOP)
    return measure


def recording(measure):
    calls = []

    def wrapped(setting, band, code):
        calls.append((setting, band, code))
        return measure(setting, band, code)
    return wrapped, calls


SCALE = [0.55, 0.65, 0.76, 0.86, 1.0, 1.17, 1.37, 1.6]


def test_targets_carry_one_count_and_the_drift():
    assert tuning.COUNT_ERROR == pytest.approx(29.296875e6)
    assert tuning.TOP_TARGET == pytest.approx(7.5e9 * 1.01 + 29.296875e6)
    assert tuning.BOTTOM_TARGET == pytest.approx(4.0e9 * 0.99 - 29.296875e6)


def test_choose_setting_known_answer():
    # band 31 at full code is 9 GHz times the scale: 6.84 and 7.74 GHz at settings 2 and 3
    setting, seen = tuning.choose_setting(ring(SCALE))
    assert setting == 3
    assert seen[3, 31, decks.DAC_TOP] == pytest.approx(7.74e9)
    assert seen[3, 0, 0] < tuning.BOTTOM_TARGET


def test_choose_setting_counts_up_and_stops_at_the_first():
    measure, calls = recording(ring(SCALE))
    tuning.choose_setting(measure)
    assert [call[0] for call in calls] == [0, 1, 2, 3, 3]
    assert calls[:4] == [(setting, 31, decks.DAC_TOP) for setting in range(4)] and calls[4] == (3, 0, 0)
    assert not any(setting > 3 for setting, _, _ in calls)


def test_choose_setting_keeps_the_lowest_of_several():
    # every setting from 1 upward reaches the top; the highest must never be visited
    scale = [0.5] + [1.0 + 0.1 * index for index in range(7)]
    measure, calls = recording(ring(scale))
    setting, _ = tuning.choose_setting(measure)
    assert setting == 1
    assert max(call[0] for call in calls) == 1


def test_choose_setting_just_short_of_the_top_moves_on():
    top = tuning.TOP_TARGET
    scale = [0.5, 0.6, (top - 1e6) / 9e9, (top + 1e6) / 9e9, 1.0, 1.1, 1.2, 1.3]
    assert tuning.choose_setting(ring(scale))[0] == 3


def test_choose_setting_fails_when_no_setting_reaches_the_top():
    with pytest.raises(tuning.TuningError, match="no setting reaches"):
        tuning.choose_setting(ring([0.3 + 0.05 * index for index in range(8)]))


def test_choose_setting_fails_when_band_zero_is_too_high():
    # a narrow ring: the first setting to reach the top starts above the bottom target
    with pytest.raises(tuning.TuningError, match="band 0 starts"):
        tuning.choose_setting(ring(SCALE, ratio=1.5))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -7e9, 0.0, None, "8e9"])
def test_choose_setting_rejects_garbled_frequencies(bad):
    def measure(setting, band, code):
        return bad if setting == 1 else ring(SCALE)(setting, band, code)
    with pytest.raises(tuning.TuningError):
        tuning.choose_setting(measure)


def test_middle_code_is_the_middle_of_both_segments():
    assert tuning.middle_code() == 736
    assert decks.segments(tuning.middle_code()) == (decks.COARSE_UNITS // 2, decks.FINE_UNITS // 2)


def test_choose_band_nearest_mid_code():
    measure = ring(SCALE)
    target = 7.5e9
    band, seen = tuning.choose_band(measure, target, setting=4)
    middle = tuning.middle_code()
    every = {index: measure(4, index, middle) for index in range(decks.BANDS)}
    assert band == min(every, key=lambda index: abs(every[index] - target))
    assert seen[band] == pytest.approx(every[band])


def test_choose_band_at_both_ends():
    measure = ring(SCALE)
    assert tuning.choose_band(measure, 1e9, setting=4)[0] == 0
    assert tuning.choose_band(measure, 20e9, setting=4)[0] == decks.BANDS - 1


@pytest.mark.parametrize("target", [math.nan, -1.0, 0.0])
def test_choose_band_rejects_a_garbled_target(target):
    with pytest.raises(tuning.TuningError):
        tuning.choose_band(ring(SCALE), target)


def test_choose_band_rejects_a_garbled_frequency():
    def measure(setting, band, code):
        return math.nan if band == 15 else ring(SCALE)(setting, band, code)
    with pytest.raises(tuning.TuningError):
        tuning.choose_band(measure, 7.5e9)


@pytest.mark.parametrize("scale", [SCALE, [0.5] + [1.0 + 0.1 * index for index in range(7)], [1.0 + 0.1 * index for index in range(8)],
                                   [0.3 + 0.1 * index for index in range(7)] + [0.9], [0.5, 0.6, (tuning.TOP_TARGET - 1e6) / 9e9,
                                                                                      (tuning.TOP_TARGET + 1e6) / 9e9, 1.0, 1.1, 1.2, 1.3]])
def test_bisect_setting_finds_what_the_rule_finds(scale):
    found, seen = tuning.bisect_setting(ring(scale))
    rule, rule_seen = tuning.choose_setting(ring(scale))
    assert found == rule
    assert max(seen.values()) == pytest.approx(max(rule_seen.values()))
    assert seen[found, 0, 0] == rule_seen[rule, 0, 0]
    assert all(key[0] <= found for key in seen)


def test_bisect_setting_measures_fewer_settings_from_the_middle():
    measure, calls = recording(ring(SCALE))
    assert tuning.bisect_setting(measure)[0] == 3
    assert calls == [(3, 31, decks.DAC_TOP), (1, 31, decks.DAC_TOP), (2, 31, decks.DAC_TOP), (3, 0, 0)]


def test_bisect_setting_failures_carry_where_the_rule_stops():
    with pytest.raises(tuning.TuningError, match="no setting reaches") as caught:
        tuning.bisect_setting(ring([0.3 + 0.05 * index for index in range(8)]))
    assert caught.value.setting == 7
    assert caught.value.seen[7, 31, decks.DAC_TOP] == pytest.approx(9e9 * 0.65)
    with pytest.raises(tuning.TuningError, match="band 0 starts") as caught:
        tuning.bisect_setting(ring(SCALE, ratio=1.5))
    assert caught.value.setting == 3
    assert set(caught.value.seen) == {(1, 31, decks.DAC_TOP), (2, 31, decks.DAC_TOP), (3, 31, decks.DAC_TOP), (3, 0, 0)}


@pytest.mark.parametrize("scale", [[0.55, 0.65, 0.9, 0.86, 1.0, 1.17, 1.37, 1.6], [0.55, 0.9, 0.76, 0.86, 1.0, 1.17, 1.37, 1.6]])
def test_bisect_setting_fails_on_a_ring_that_does_not_rise_with_the_setting(scale):
    with pytest.raises(tuning.TuningError, match="does not rise") as caught:
        tuning.bisect_setting(ring(scale))
    assert caught.value.setting is None


@pytest.mark.parametrize("bad", [math.nan, math.inf, -7e9, 0.0, None, "8e9"])
def test_bisect_setting_rejects_garbled_frequencies(bad):
    def measure(setting, band, code):
        return bad if setting == 1 else ring(SCALE)(setting, band, code)
    with pytest.raises(tuning.TuningError) as caught:
        tuning.bisect_setting(measure)
    assert caught.value.setting is None
