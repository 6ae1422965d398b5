"""Model bench: the blocks measured at the corner, as the loop model's parameter set, then the model."""

import json
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import detector  # noqa: E402
import loop  # noqa: E402
import osc  # noqa: E402
from onadcclock import decks, devicenoise, isf, jitter, measure, model, spice, tuning  # noqa: E402

WORKERS = 4
RATIOS = tuple(range(tuning.RATIO_LOW, tuning.RATIO_HIGH + 1, 2))
TIMING_RATIO = tuning.RATIO_HIGH
# every setting's proportional current a code is read at DC at this trim code, which the gain trim picks
# for the middle ratios at tt
REFERENCE_TRIM = 21
PARAMETERS = "model_parameters.json"
KEYS = ("corner", "reference_hz", "filter", "chosen_setting", "search", "settings", "ring", "bands", "trim_ip", "divider",
        "decision_point_s")
SETTING_KEYS = ("coarse_unit_a", "fine_unit_a", "ip_up_a", "ip_down_a", "dac_lsb_a")
RING_KEYS = ("setting", "band", "code", "hz", "ctrl_v", "amps")
FILTER_KEYS = ("rfirst", "cfirst", "rsecond", "csecond")
DIVIDER_KEYS = ("fb_delay_s", "mid_delay_s", "edge_s", "interval_periods", "ratio")
# ring amps are copied from the dc table, so they must agree to rounding
AMPS_TOLERANCE = 1e-9
# the jitter estimate runs at the top ratio, in its band at the lock code
NOISE_RATIO = tuning.RATIO_HIGH
SPECTRA = "jitter_spectra.txt"


def dc_codes():
    """The dc table's codes: the ends, the middle, and one fine and one coarse step above the middle."""
    middle = tuning.middle_code()
    return sorted({0, middle, middle + 1, middle + decks.FINE_PER_COARSE, decks.DAC_TOP})


def ring_codes(setting, chosen):
    if setting == chosen:
        return (0, tuning.middle_code(), decks.DAC_TOP)
    return (0, decks.DAC_TOP)


def ring_settings(chosen):
    return sorted({0, chosen, decks.SETTINGS - 1})


def ring_points(chosen):
    """(setting, band, code) of the ring list, in waves: the top band, whose operating point the lower
    bands start from, below full code and then at it, then band 0, which sets the period guess of the
    bands between, then the rest.

    The top band at full code waits for the lower codes because its step follows the guessed period,
    and at the highest setting only a measured point of that setting guesses it within the slack."""
    points = [(setting, band, code) for setting in ring_settings(chosen) for code in ring_codes(setting, chosen)
              for band in range(decks.BANDS)]
    top = [point for point in points if point[1] == decks.BANDS - 1]
    bottom = [point for point in points if point[1] == 0]
    return [[point for point in top if point[2] != decks.DAC_TOP], [point for point in top if point[2] == decks.DAC_TOP],
            bottom, [point for point in points if 0 < point[1] < decks.BANDS - 1]]


def setting_entry(table, currents):
    """One setting's parameters from its stand-in table ({code: (ctrl, standing, units)}) and its dc currents."""
    middle = tuning.middle_code()
    units = {code: value[2] for code, value in table.items()}
    return {"dc": [[code, *(float(value) for value in table[code])] for code in sorted(table)],
            "coarse_unit_a": float(units[middle + decks.FINE_PER_COARSE] - units[middle]),
            "fine_unit_a": float(units[middle + 1] - units[middle]),
            "ip_up_a": float(currents["ip_up"]), "ip_down_a": float(currents["ip_down"]),
            "dac_lsb_a": float(currents["dac_lsb"])}


def middle_control(table):
    return float(table[tuning.middle_code()][0])


def middle_node(table, rsecond):
    """The filter's middle node at the middle code: the control node less the units' drop across Rsecond."""
    ctrl, _, units = table[tuning.middle_code()]
    return float(ctrl + units * rsecond)


def switched_entry(found):
    """[up, down] total proportional current at a trim code, from loop.switching_currents."""
    return [float(found["up"]), float(found["down"])]


def setting_currents(corner, where, setting):
    """The DAC into the control stand-in at the dc table's codes, then the DAC's and the proportional
    path's currents at the stand-in's middle-code voltage."""
    where = Path(where) / f"setting{setting}"
    table = loop.standin_currents(corner, where, setting, dc_codes())
    currents = loop.dc_currents(corner, where, setting, REFERENCE_TRIM, middle_control(table))
    return table, currents


def ring_entries(seen, points, settings):
    """The ring list from a case's runs ({(setting, band, code): (hz, ctrl, ...)}), amps from each setting's dc table."""
    entries = []
    for setting, band, code in points:
        hz, ctrl = seen[setting, band, code][:2]
        dc = {row[0]: row for row in settings[str(setting)]["dc"]}
        if code not in dc:
            raise measure.MeasureError(f"the dc table of setting {setting} has no code {code}")
        entries.append({"setting": setting, "band": band, "code": code, "hz": float(hz), "ctrl_v": float(ctrl),
                        "amps": float(dc[code][2] + dc[code][3])})
    return entries


def ring_table(ring):
    """{(setting, band, code): hz} of a ring list."""
    return {(entry["setting"], entry["band"], entry["code"]): entry["hz"] for entry in ring}


def band_lsb(ring, setting, band):
    """The band's counted step: (f(DAC_TOP) - f(0)) / DAC_TOP, in Hz a code."""
    table = ring_table(ring)
    try:
        low, high = table[setting, band, 0], table[setting, band, decks.DAC_TOP]
    except KeyError:
        raise measure.MeasureError(f"the ring list lacks band {band} at code 0 or {decks.DAC_TOP} in setting {setting}") from None
    return (high - low) / decks.DAC_TOP


def trim_codes(ring, bands, setting):
    """{N: trim code} by the gain trim rule, from each N's band at the chosen setting."""
    return {ratio: loop.gain_trim(band_lsb(ring, setting, bands[str(ratio)]), ratio=ratio) for ratio in RATIOS}


def fitted_code(ring, setting, band, target):
    """The DAC code at which the band's measured frequencies reach the target, by straight lines between its codes."""
    table = ring_table(ring)
    codes = sorted(code for (other, row, code) in table if (other, row) == (setting, band))
    frequencies = [table[setting, band, code] for code in codes]
    if len(codes) < 2 or not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasureError(f"band {band} of setting {setting} does not reach {target / 1e9:.3f} GHz over its codes")
    return float(np.interp(target, frequencies, codes))


def divider_entry(timing, ratio):
    """The divider's parameters from loop.divider_timing; a wrong count or mid interval fails."""
    count = measure.worst(timing["count"], key=lambda value: abs(value - ratio))
    if count != ratio:
        raise measure.MeasureError(f"the transistor divider counted {count} ring periods an fb period, not {ratio}")
    if timing["interval_periods"] != ratio // 2:
        raise measure.MeasureError(f"the transistor divider puts mid {timing['interval_periods']} ring periods after fb, not {ratio // 2}")
    return {"fb_delay_s": float(timing["fb_delay"]), "mid_delay_s": float(timing["mid_delay"]), "edge_s": float(timing["edge"]),
            "interval_periods": int(timing["interval_periods"]), "ratio": ratio}


def corner_entry(corner):
    return {"name": corner.name, "process": corner.process, "vdd": float(corner.vdd), "temp": float(corner.temp),
            "rfactor": corner.rfactor, "cfactor": corner.cfactor, "cwire": float(corner.params.get("cwire", 0.0))}


def measure_blocks(corner, where, pool):
    """Every block at the corner, as the loop model's parameter set; written to where/model_parameters.json."""
    where = Path(where)
    case = osc.Case(corner, where / "ring", sweep=True)
    # the decision point as the detector bench finds it, ring phases from sources
    decision = pool.submit(detector.decision_point, corner, where / "decision", behavioural=True)
    dc_runs = {setting: pool.submit(setting_currents, corner, where / "dc", setting) for setting in range(decks.SETTINGS)}

    chosen, visited = pool.submit(tuning.choose_setting, case.frequency).result()
    for wave in ring_points(chosen):
        list(pool.map(lambda point: case.frequency(*point), wave))

    tables, settings = {}, {}
    for setting, future in dc_runs.items():
        tables[setting], currents = future.result()
        settings[str(setting)] = setting_entry(tables[setting], currents)
    points = sorted(point for wave in ring_points(chosen) for point in wave)
    ring = ring_entries(case.seen, points, settings)

    bands = {}
    for ratio in RATIOS:
        band, _ = tuning.choose_band(case.frequency, ratio * tuning.REFERENCE, chosen, mapper=pool.map)
        bands[str(ratio)] = band

    # the proportional path switched at the reference rate, as the loop runs it, with its output on the
    # filter's middle node at the middle code whichever band locks
    volts = middle_node(tables[chosen], loop.filter_values(corner)["rsecond"])
    picked = sorted(set(trim_codes(ring, bands, chosen).values()))
    trims = {trim: pool.submit(loop.switching_currents, corner, where / "trim" / f"trim{trim}", chosen, trim, tuning.middle_code(), volts)
             for trim in picked}
    band = bands[str(TIMING_RATIO)]
    target = TIMING_RATIO * tuning.REFERENCE
    _, code = loop.coarse_preset(fitted_code(ring, chosen, band, target))
    timing = pool.submit(loop.divider_timing, corner, chosen, band, code, target, where / "divider")

    parameters = {
        "corner": corner_entry(corner),
        "reference_hz": tuning.REFERENCE,
        "filter": {key: float(value) for key, value in loop.filter_values(corner).items()},
        "chosen_setting": chosen,
        "search": [[setting, row, code, float(hz)] for (setting, row, code), hz in visited.items()],
        "settings": settings,
        "ring": ring,
        "bands": bands,
        "trim_ip": {str(trim): switched_entry(trims[trim].result()) for trim in picked},
        "divider": divider_entry(timing.result(), TIMING_RATIO),
        "decision_point_s": float(decision.result()),
    }
    try:
        check_parameters(parameters)
    except ValueError:
        (where / "model_parameters.rejected.json").write_text(json.dumps(parameters, indent=1))
        raise
    (where / PARAMETERS).write_text(json.dumps(parameters, indent=1))
    return parameters


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return float(value)


def _positive(value, name):
    if _number(value, name) <= 0:
        raise ValueError(f"{name} is {value!r}, not positive")
    return float(value)


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} is {value!r}, not a whole number from {low} to {high}")
    return value


def _keys(mapping, keys, name):
    if not isinstance(mapping, dict):
        raise ValueError(f"{name} is {type(mapping).__name__}, not a mapping")
    missing = [key for key in keys if key not in mapping]
    if missing:
        raise ValueError(f"{name} has no {', '.join(missing)}")
    return mapping


def _rising(values, name):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{name} does not rise: {values}")


def check_parameters(parameters):
    """Raise ValueError naming what is missing or wrong in a parameter set."""
    _keys(parameters, KEYS, "the parameter set")
    corner = _keys(parameters["corner"], ("name", "process", "vdd", "temp", "rfactor", "cfactor", "cwire"), "corner")
    for key in ("name", "process"):
        if not isinstance(corner[key], str) or not corner[key]:
            raise ValueError(f"corner {key} is {corner[key]!r}, not a name")
    for key in ("vdd", "rfactor", "cfactor"):
        _positive(corner[key], f"corner {key}")
    _number(corner["temp"], "corner temp")
    if _number(corner["cwire"], "corner cwire") < 0:
        raise ValueError(f"corner cwire is {corner['cwire']!r}, below 0")
    if _positive(parameters["reference_hz"], "reference_hz") != tuning.REFERENCE:
        raise ValueError(f"reference_hz is {parameters['reference_hz']!r}, not {tuning.REFERENCE:g}")
    passives = _keys(parameters["filter"], FILTER_KEYS, "filter")
    for key in FILTER_KEYS:
        _positive(passives[key], f"filter {key}")
    chosen = _integer(parameters["chosen_setting"], "chosen_setting", 0, decks.SETTINGS - 1)

    search = parameters["search"]
    if not isinstance(search, list) or not search:
        raise ValueError("search holds no visited point")
    for index, point in enumerate(search):
        if not isinstance(point, list) or len(point) != 4:
            raise ValueError(f"search point {index} is {point!r}, not [setting, band, code, hz]")
        _integer(point[0], f"search point {index} setting", 0, decks.SETTINGS - 1)
        _integer(point[1], f"search point {index} band", 0, decks.BANDS - 1)
        _integer(point[2], f"search point {index} code", 0, decks.DAC_TOP)
        _positive(point[3], f"search point {index} hz")
    if [chosen, decks.BANDS - 1, decks.DAC_TOP] not in [point[:3] for point in search]:
        raise ValueError(f"search did not visit band {decks.BANDS - 1} at full code in the chosen setting {chosen}")

    settings = _keys(parameters["settings"], [str(setting) for setting in range(decks.SETTINGS)], "settings")
    dc_tables = {}
    for setting in range(decks.SETTINGS):
        name = f"setting {setting}"
        entry = _keys(settings[str(setting)], ("dc", *SETTING_KEYS), name)
        for key in SETTING_KEYS:
            _positive(entry[key], f"{name} {key}")
        rows = entry["dc"]
        if not isinstance(rows, list) or any(not isinstance(row, list) or len(row) != 4 for row in rows):
            raise ValueError(f"{name} dc is not a list of [code, ctrl_v, standing_a, units_a]")
        table = {}
        for row in rows:
            code = _integer(row[0], f"{name} dc code", 0, decks.DAC_TOP)
            if code in table:
                raise ValueError(f"{name} dc holds code {code} twice")
            _positive(row[1], f"{name} dc ctrl_v at code {code}")
            _positive(row[2], f"{name} dc standing_a at code {code}")
            if _number(row[3], f"{name} dc units_a at code {code}") > 0:
                raise ValueError(f"{name} dc units_a at code {code} is {row[3]!r}, a current out of the control node")
            _positive(row[2] + row[3], f"{name} dc current into the control node at code {code}")
            table[code] = row
        missing = [code for code in (0, tuning.middle_code(), decks.DAC_TOP) if code not in table]
        if missing:
            raise ValueError(f"{name} dc has no code {', '.join(map(str, missing))}")
        _rising([table[code][2] + table[code][3] for code in sorted(table)], f"{name} dc current into the control node over the codes")
        dc_tables[setting] = table

    ring = parameters["ring"]
    if not isinstance(ring, list):
        raise ValueError("ring is not a list")
    found = {}
    for index, entry in enumerate(ring):
        _keys(entry, RING_KEYS, f"ring entry {index}")
        setting = _integer(entry["setting"], f"ring entry {index} setting", 0, decks.SETTINGS - 1)
        band = _integer(entry["band"], f"ring entry {index} band", 0, decks.BANDS - 1)
        code = _integer(entry["code"], f"ring entry {index} code", 0, decks.DAC_TOP)
        name = f"ring at setting {setting}, band {band}, code {code}"
        if (setting, band, code) in found:
            raise ValueError(f"{name} is listed twice")
        found[setting, band, code] = _positive(entry["hz"], f"{name} hz")
        _positive(entry["ctrl_v"], f"{name} ctrl_v")
        amps = _positive(entry["amps"], f"{name} amps")
        row = dc_tables[setting].get(code)
        if row is None or abs(amps - (row[2] + row[3])) > AMPS_TOLERANCE * abs(amps):
            raise ValueError(f"{name} amps {amps!r} is not the dc table's current at that code")
    for setting in ring_settings(chosen):
        codes = ring_codes(setting, chosen)
        missing = [(band, code) for band in range(decks.BANDS) for code in codes if (setting, band, code) not in found]
        if missing:
            raise ValueError(f"ring lacks setting {setting} at (band, code) {', '.join(map(str, missing[:4]))}"
                             + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
        for band in range(decks.BANDS):
            _rising([found[setting, band, code] for code in codes], f"ring frequency of setting {setting}, band {band} over codes {codes}")
        for code in codes:
            _rising([found[setting, band, code] for band in range(decks.BANDS)], f"ring frequency of setting {setting}, code {code} over the bands")

    bands = _keys(parameters["bands"], [str(ratio) for ratio in RATIOS], "bands")
    for ratio in RATIOS:
        band = _integer(bands[str(ratio)], f"band for N = {ratio}", 0, decks.BANDS - 1)
        target = ratio * tuning.REFERENCE
        if not found[chosen, band, 0] <= target <= found[chosen, band, decks.DAC_TOP]:
            raise ValueError(f"band {band} for N = {ratio} spans {found[chosen, band, 0] / 1e9:.3f} to "
                             f"{found[chosen, band, decks.DAC_TOP] / 1e9:.3f} GHz, which misses {target / 1e9:g} GHz")

    picked = {}
    for ratio in RATIOS:
        lsb = (found[chosen, bands[str(ratio)], decks.DAC_TOP] - found[chosen, bands[str(ratio)], 0]) / decks.DAC_TOP
        picked.setdefault(str(loop.gain_trim(lsb, ratio=ratio)), []).append(ratio)
    trim_ip = _keys(parameters["trim_ip"], sorted(picked, key=int), "trim_ip")
    extra = sorted(set(trim_ip) - set(picked))
    if extra:
        raise ValueError(f"trim_ip holds trim codes {', '.join(extra)}, which the gain trim picks for no N")
    for trim in sorted(trim_ip, key=int):
        pair = trim_ip[trim]
        if not isinstance(pair, list) or len(pair) != 2:
            raise ValueError(f"trim_ip at trim code {trim} is {pair!r}, not [up_a, down_a]")
        _positive(pair[0], f"trim_ip up at trim code {trim}")
        _positive(pair[1], f"trim_ip down at trim code {trim}")
    for side, name in enumerate(("up", "down")):
        _rising([trim_ip[trim][side] for trim in sorted(trim_ip, key=int)], f"trim_ip {name} over the trim codes")

    divider = _keys(parameters["divider"], DIVIDER_KEYS, "divider")
    for key in ("fb_delay_s", "mid_delay_s", "edge_s"):
        _positive(divider[key], f"divider {key}")
    ratio = _integer(divider["ratio"], "divider ratio", tuning.RATIO_LOW, tuning.RATIO_HIGH)
    if ratio % 2 or divider["interval_periods"] != ratio // 2 or isinstance(divider["interval_periods"], bool):
        raise ValueError(f"divider interval_periods is {divider['interval_periods']!r} at ratio {ratio}, not half an even ratio")
    _number(parameters["decision_point_s"], "decision_point_s")


def report_parameters(parameters):
    """A few figures of the parameter set, as name = number lines."""
    corner = parameters["corner"]
    chosen = parameters["chosen_setting"]
    ring = parameters["ring"]
    print(f"# schematic, model bench at {corner['name']} ({corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V, "
          f"rfactor {corner['rfactor']:g}, cfactor {corner['cfactor']:g}): blocks measured for the loop model")
    print(f"# coarse-trim setting by the start-up rule, {len(parameters['search'])} points visited")
    print(f"trim_setting = {chosen}")
    print(f"# DAC into the control stand-in at dc, a coarse and a fine step at code {tuning.middle_code()}, the "
          f"proportional current a trim code at trim code {REFERENCE_TRIM} (up and down), at every setting")
    for setting in range(decks.SETTINGS):
        entry = parameters["settings"][str(setting)]
        standing = {row[0]: row[2] for row in entry["dc"]}[tuning.middle_code()]
        print(f"standing_ua_setting{setting} = {standing * 1e6:.4f}")
        print(f"coarse_unit_na_setting{setting} = {entry['coarse_unit_a'] * 1e9:.3f}")
        print(f"fine_unit_na_setting{setting} = {entry['fine_unit_a'] * 1e9:.3f}")
        print(f"ip_up_na_setting{setting} = {entry['ip_up_a'] * 1e9:.3f}")
        print(f"ip_down_na_setting{setting} = {entry['ip_down_a'] * 1e9:.3f}")
    print(f"# band by the start-up rule, its counted step and the gain trim for each N, setting {chosen}")
    for ratio in RATIOS:
        band = parameters["bands"][str(ratio)]
        lsb = band_lsb(ring, chosen, band)
        print(f"band_n{ratio} = {band}")
        print(f"lsb_mhz_n{ratio} = {lsb / 1e6:.4f}")
        print(f"trim_n{ratio} = {loop.gain_trim(lsb, ratio=ratio)}")
    print(f"# proportional current at each trim code the gain trim picks, switched at 250 MHz with duties of one half "
          f"less and more {loop.SWITCHING_DUTY:g} (up and down), setting {chosen}")
    for trim, (up, down) in sorted(parameters["trim_ip"].items(), key=lambda item: int(item[0])):
        print(f"ip_up_ua_trim{trim} = {up * 1e6:.4f}")
        print(f"ip_down_ua_trim{trim} = {down * 1e6:.4f}")
    divider = parameters["divider"]
    print(f"# transistor divider at N = {divider['ratio']} in its band, delays from the retiming ring edge")
    print(f"fb_delay_ps = {divider['fb_delay_s'] * 1e12:.2f}")
    print(f"mid_delay_ps = {divider['mid_delay_s'] * 1e12:.2f}")
    print(f"# decision point of the detector and sampler, {detector.SHUNT * 1e15:g} fF on every node")
    print(f"decision_point_ps = {parameters['decision_point_s'] * 1e12:.2f}")


def report_cost(where):
    """CPU minutes by stage on stderr: each stage's ngspice runs from their own cpu files, and the bench's own Python."""
    stages = {"ring": "ring runs", "dc": "dc currents", "trim": "trim currents", "divider": "divider timing",
              "decision": "decision point"}
    for folder, seconds in loop.run_cpu(where).items():
        runs = len(list((Path(where) / folder).rglob("*.cpu")))
        print(f"# model bench {stages.get(folder, folder)}: {runs} ngspice runs, {seconds / 60:.2f} cpu minutes", file=sys.stderr)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# model bench python: {(own.ru_utime + own.ru_stime) / 60:.2f} cpu minutes", file=sys.stderr)


def noise_point(parameters, ratio=NOISE_RATIO):
    """(loop, setting, band, lock code, trim) where the jitter is estimated."""
    loop, trim, _ = model.corner_loop(parameters, ratio)
    code = int(round(model.lock_code(loop)))
    return loop, loop.notes["setting"], loop.notes["band"], min(decks.DAC_TOP, max(0, code)), trim


def measure_noise(corner, where, parameters, pool):
    """The ring's impulse sensitivity, its devices' noise at bias points over a cycle, its sensitivity to
    the control voltages and the control path's noise, at the jitter estimate's point."""
    where = Path(where) / "noise"
    _, setting, band, code, trim = noise_point(parameters)
    kicks = pool.submit(isf.ring_isf, corner, setting, band, code, where / "isf")
    points = pool.submit(devicenoise.ring_bias_points, corner, setting, band, code, where / "bias")
    sensitivities = devicenoise.ring_sensitivities(corner, setting, band, code, where / "sensitivity")
    devices = devicenoise.ring_device_noise(corner, points.result(), where / "devices", jitter.FREQUENCIES)
    control = devicenoise.control_noise(corner, setting, band, code, trim, where / "control", jitter.FREQUENCIES,
                                        sensitivities["ctrl_hz_per_volt"], sensitivities["pgate_hz_per_volt"])
    return {"isf": kicks.result(), "devices": devices, "control": control, "sensitivities": sensitivities}


def report_jitter(parameters, noise, balance, where):
    """Jitter by source at the noise point, through the model's linear form at N = NOISE_RATIO."""
    loop, setting, band, code, trim = noise_point(parameters)
    kicks = noise["isf"]
    found = jitter.sources(loop, kicks, noise["devices"], noise["control"],
                           limit_cycle=jitter.limit_cycle_rms(balance["errors"]))
    sensitivities = noise["sensitivities"]
    print(f"# jitter: an estimate from simulated sensitivities and device noise (the kit's BSIM-CMG default noise "
          f"coefficients, flicker included), N = {NOISE_RATIO}, setting {setting}, band {band}, code {code}, trim {trim}, "
          f"ring at {kicks['frequency'] / 1e9:.4f} GHz; ring sensitivities {sensitivities['ctrl_hz_per_volt'] / 1e9:.2f} GHz/V "
          f"to ctrl and {sensitivities['pgate_hz_per_volt'] / 1e9:.2f} GHz/V to pgate; reference ideal; divider, detector "
          f"and sampler not counted; phase noise at the output through 1 / (1 + L), rms over 1 to 125 MHz")
    for node, entry in kicks["nodes"].items():
        values = np.asarray(entry["seconds_per_coulomb"], float)
        print(f"# isf {node}: rms {np.sqrt(np.mean(values ** 2)):.4g} s/C, mean {values.mean():.4g} s/C")
    print(f"isf_linearity_error = {isf.linearity_error(kicks):.4g}")
    total = found["total"]
    for name, rms in sorted(found["rms"].items(), key=lambda item: -item[1]):
        spectrum = found["spectra"].get(name)
        levels = ", ".join(f"{jitter.level_dbc(float(np.interp(f, found['frequencies'], spectrum))):.1f}"
                           for f in jitter.REPORTED) if spectrum is not None else "deterministic"
        print(f"# {jitter.LABELS.get(name, name)}: L(100 kHz, 1 MHz, 10 MHz) {levels} dBc/Hz, "
              f"{rms * 1e12:.3f} ps rms, {100 * rms ** 2 / total ** 2:.1f}% of the power")
        print(f"jitter_{name}_ps = {rms * 1e12:.4g}")
    print(f"jitter_rms_ps = {total * 1e12:.4g}")
    columns = ["frequency", *found["spectra"]]
    table = np.column_stack([found["frequencies"], *found["spectra"].values()])
    np.savetxt(Path(where) / SPECTRA, table, header=" ".join(columns))


def report_model(parameters, balances=None):
    """The loop model on the measured parameters: bandwidth and phase margin for each N, the integral zero,
    the delta-sigma's sidebands and the lock gear's balance after its entry."""
    print(f"# model: onadcclock/model.py on the parameters above, gain trim by the logic's rule (aimed at "
          f"{model.TRIM_CROSSOVER / 1e6:g} MHz), linear form with the bang-bang path at {model.SAMPLER_JITTER * 1e12:g} ps "
          f"of sampler jitter and {model.DETECTOR_DELAY * 1e9:g} ns of detector delay; for every N the bandwidth and the "
          "phase margin at the lock code, at code 0 and at full code of the band")
    for name, value, comment in model.corner_report(parameters, balances):
        if name is None:
            print(f"# {comment}")
        else:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    corner, where = spice.corner(), spice.folder()
    start = os.times().elapsed
    with ThreadPoolExecutor(WORKERS) as pool:
        try:
            parameters = measure_blocks(corner, where, pool)
            noise = measure_noise(corner, where, parameters, pool)
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    report_parameters(parameters)
    report_cost(where)
    print(f"# model bench measurements: {(os.times().elapsed - start) / 60:.2f} wall minutes", file=sys.stderr)
    balances = {}
    report_model(parameters, balances)
    report_jitter(parameters, noise, balances[NOISE_RATIO], where)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, detector.SearchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
