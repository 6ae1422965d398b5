"""Coarse-trim search and band choice, as the start-up logic makes them, on a frequency-measuring callback.

measure(setting, band, code) returns the ring frequency in Hz."""

import math

from onadcclock import decks

REFERENCE = 250e6
RATIO_LOW, RATIO_HIGH = 16, 30
WINDOW = 256

# one count of the search window at the highest ratio, and the drift allowed between calibration and a band step
COUNT_ERROR = REFERENCE * RATIO_HIGH / WINDOW
DRIFT = 0.01
TOP_TARGET = REFERENCE * RATIO_HIGH * (1 + DRIFT) + COUNT_ERROR
BOTTOM_TARGET = REFERENCE * RATIO_LOW * (1 - DRIFT) - COUNT_ERROR


class TuningError(RuntimeError):
    """A search that found no setting or band; `setting` and `seen` hold where a search stopped, when it did."""

    def __init__(self, message, setting=None, seen=None):
        super().__init__(message)
        self.setting, self.seen = setting, seen


def _checked(value, setting, band, code):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TuningError(f"no usable frequency at setting {setting}, band {band}, code {code}: {value!r}")
    return float(value)


def choose_setting(measure, settings=decks.SETTINGS, top=TOP_TARGET, bottom=BOTTOM_TARGET):
    """The first setting, counting up from 0, whose band 31 at full code reaches `top` and whose
    band 0 at code 0 lies at or below `bottom`; with the visited frequencies.

    The search stops at the first setting that reaches the top, because a higher setting only
    raises band 0 as well and would run the prescaler faster than any setting it keeps."""
    seen = {}
    for setting in range(settings):
        high = seen[setting, decks.BANDS - 1, decks.DAC_TOP] = _checked(
            measure(setting, decks.BANDS - 1, decks.DAC_TOP), setting, decks.BANDS - 1, decks.DAC_TOP)
        if high < top:
            continue
        low = seen[setting, 0, 0] = _checked(measure(setting, 0, 0), setting, 0, 0)
        if low > bottom:
            raise TuningError(f"setting {setting} reaches {high / 1e9:.3f} GHz but its band 0 starts at "
                              f"{low / 1e9:.3f} GHz, above {bottom / 1e9:.3f} GHz")
        return setting, seen
    raise TuningError(f"no setting reaches {top / 1e9:.3f} GHz; the highest gave {high / 1e9:.3f} GHz")


def bisect_setting(measure, settings=decks.SETTINGS, top=TOP_TARGET, bottom=BOTTOM_TARGET):
    """The setting that choose_setting finds, by bisection over the settings, with the frequencies
    measured at that setting and below it.

    It holds for a ring whose band 31 frequency at full code rises with the setting, which is checked
    on the settings it measures. A failure carries the setting choose_setting would stop at and the
    frequencies at or below it."""
    seen, low, high = {}, -1, settings
    while high - low > 1:
        middle = (low + high) // 2
        value = seen[middle, decks.BANDS - 1, decks.DAC_TOP] = _checked(
            measure(middle, decks.BANDS - 1, decks.DAC_TOP), middle, decks.BANDS - 1, decks.DAC_TOP)
        if value >= top:
            high = middle
        else:
            low = middle
    ordered = [seen[key] for key in sorted(seen)]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise TuningError(f"band {decks.BANDS - 1} at full code does not rise with the setting: "
                          + ", ".join(f"{key[0]}: {value / 1e9:.3f} GHz" for key, value in sorted(seen.items())))
    if high == settings:
        raise TuningError(f"no setting reaches {top / 1e9:.3f} GHz; the highest gave {seen[low, decks.BANDS - 1, decks.DAC_TOP] / 1e9:.3f} GHz",
                          low, seen)
    kept = {key: value for key, value in seen.items() if key[0] <= high}
    low_band = kept[high, 0, 0] = _checked(measure(high, 0, 0), high, 0, 0)
    if low_band > bottom:
        raise TuningError(f"setting {high} reaches {kept[high, decks.BANDS - 1, decks.DAC_TOP] / 1e9:.3f} GHz but its band 0 starts at "
                          f"{low_band / 1e9:.3f} GHz, above {bottom / 1e9:.3f} GHz", high, kept)
    return high, kept


def middle_code():
    return (decks.COARSE_UNITS // 2) * decks.FINE_PER_COARSE + decks.FINE_UNITS // 2


def choose_band(measure, target, setting=decks.NOMINAL_SETTING, mapper=map):
    """The band whose mid-code frequency lies nearest `target`: a bisection, then its neighbours.

    mapper runs the neighbours' measurements (pass a pool's map to run them at once)."""
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise TuningError(f"no usable target frequency: {target!r}")
    code = middle_code()
    seen = {}

    def frequency(band):
        if band not in seen:
            seen[band] = _checked(measure(setting, band, code), setting, band, code)
        return seen[band]

    low, high = 0, decks.BANDS - 1
    while high - low > 1:
        band = (low + high) // 2
        if frequency(band) < target:
            low = band
        else:
            high = band
    neighbours = [band for band in (low - 1, low, high, high + 1) if 0 <= band < decks.BANDS and band not in seen]
    for band, value in zip(neighbours, mapper(lambda band: measure(setting, band, code), neighbours)):
        seen[band] = _checked(value, setting, band, code)
    return min(seen, key=lambda band: abs(seen[band] - target)), seen
