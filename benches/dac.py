"""DAC bench: every code of each segment into the filter's Rsecond and the oscillator's control devices, at two coarse-trim settings."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, measure, spice  # noqa: E402

SETTINGS = (decks.NOMINAL_SETTING, decks.SETTINGS - 1)
WORKERS = int(os.environ.get("ONADCCLOCK_WORKERS", "4"))
# share of the supply by which a swept line has fallen at each sweep point of its code. while its switch
# turns off, steps of 0.2 diverged in Newton at ff, setting 3 (a fallback on gmin stepping at every code);
# once it is off, the last 0.4 converges in one point at every corner.
FALLS = (0.15, 0.3, 0.45, 0.6, 1.0)
# a sweep that fails to converge is repeated once in finer points
RETRY_FALLS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
# each segment is swept with the other held at a middle code
SEGMENTS = {"fine": ("f", decks.FINE_UNITS, "c", decks.COARSE_UNITS // 2),
            "coarse": ("c", decks.COARSE_UNITS, "f", decks.FINE_UNITS // 2)}


def deck(corner, setting, segment, headroom=False, falls=FALLS):
    """One segment's sweep, or with headroom every sink on."""
    # the ring's devices on ctrl load the DAC with the ring side held at mid-rail, because the ring's
    # balance point fails to converge at some codes. the swept lines follow one level, so each code
    # starts from the last code's solution.
    swept, units, held, held_code = SEGMENTS[segment]
    held_code = 0 if headroom else held_code
    coarse, fine = (held_code, 0) if segment == "fine" else (0, held_code)
    levels = {line: level for line, level in decks.sink_levels(coarse, fine).items() if line.startswith(held)}
    lines = [
        f"dac {segment} segment, setting {setting}",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} ctrl unitsense sinkgate dac",
        "vsense unitsense middle 0",
        "xfilter pout middle ctrl 0 filter",
        decks.control_standin(),
        "vdrain standin_drain 0 {vdd/2}",
        "xcontrol vdd 0 ctrl standin_drain control_standin",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl", "middle", "pout")],
        *decks.coarse_lines(setting),
        *decks.level_sources(list(levels), list(levels.values())),
        "vcode code 0 0",
        *[f"b{swept}{index} {swept}{index} 0 v = {corner.vdd} * (1 - {rise(index, falls)})" for index in range(units)],
        # itl2 cuts a diverging point short, and noopiter sends its fallback and the first point straight to
        # gmin stepping, since Newton from the initial guess never converges here. gshunt (1e-14 S) keeps that
        # gmin stepping off a singular matrix at ff. At ff, -40 C and setting 7 a sink whose switch turns off
        # leaves its drain to currents of femtoamperes, and both sweeps failed every fallback there; 100 Gohm on
        # every node (about 1e-4 of a fine unit at a sink's source) and reltol 1e-5 got them through.
        ".options reltol=1e-5 abstol=1e-13 itl1=500 itl2=50 noopiter gshunt=1e-14 rshunt=1e11",
        ".control",
        *(["op", *decks.sink_headroom_lines()] if headroom else
          [f"dc vcode 0 {units * len(falls)} 1", f"wrdata dac_{segment}_setting{setting}.txt i(vsense) v(ctrl) v(middle)"]),
        ".endc",
    ]
    return "\n".join(lines)


def rise(index, falls=FALLS):
    """Share of the supply by which line `index` has fallen, in steps of `falls` over the sweep points
    of its code (v(code) counts the points)."""
    start = index * len(falls)
    steps = [round(fall - last, 6) for last, fall in zip((0, *falls), falls)]
    return "(" + " + ".join(f"{step} * min(max(v(code) - {start + point}, 0), 1)" for point, step in enumerate(steps)) + ")"


def steps(currents):
    """Steps between neighbouring codes, in units of the mean step."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 3 or not np.all(np.isfinite(currents)):
        raise measure.MeasureError("the DAC sweep needs three or more finite currents")
    step = np.diff(currents)
    mean = (currents[-1] - currents[0]) / (currents.size - 1)
    if mean <= 0:
        raise measure.MeasureError("the DAC's full scale does not exceed its zero code")
    return step / mean, mean


def sweep(corner, setting, segment, where):
    """One segment's sweep; a sweep that ngspice cannot finish, or whose points fall back on gmin
    stepping, is repeated once in RETRY_FALLS in a folder of its own."""
    name = f"dac_{segment}_setting{setting}"
    falls = FALLS
    try:
        check_fallbacks(spice.run(deck(corner, setting, segment), name, where, corner), name)
    except spice.SimulationError:
        where, falls = Path(where) / f"retry_{segment}_setting{setting}", RETRY_FALLS
        check_fallbacks(spice.run(deck(corner, setting, segment, falls=falls), name, where, corner), name)
    table = spice.read_table(Path(where) / f"{name}.txt", ["units", "ctrl", "middle"])
    table["time"] = table["time"] / len(falls)
    return every_code(table, setting, SEGMENTS[segment][1])


def check_fallbacks(text, name):
    """Raise if a sweep point after the first fell back on gmin stepping.

    Such a point can land on another solution: at ff, setting 3, the fine sweep with lines falling by 0.2
    of the supply fell back at every code and gave a step of -1.5 LSB."""
    count = text.count("Starting dynamic gmin stepping")
    if count == 0:
        raise spice.SimulationError(f"{name}: the log shows no operating point before the sweep")
    if count > 1:
        raise spice.SimulationError(f"{name}: {count - 1} sweep points fell back on gmin stepping")


def headroom(corner, setting, where):
    # every sink on (code 0), where the middle node sits lowest
    text = spice.run(deck(corner, setting, "coarse", headroom=True), f"headroom_setting{setting}", where, corner)
    return decks.sink_headroom(spice.values(text))


def every_code(table, setting, units):
    """The sweep's rows at whole codes, checked to hold each code from 0 to `units` once with finite values."""
    codes = np.asarray(table["time"], dtype=float)
    if not all(np.all(np.isfinite(table[name])) for name in ("units", "ctrl", "middle")):
        raise measure.MeasureError(f"the DAC sweep at setting {setting} holds a value that is not finite")
    whole = np.abs(codes - np.round(codes)) < 1e-6
    codes = codes[whole]
    if codes.size != units + 1 or not np.allclose(codes, np.arange(units + 1)):
        raise measure.MeasureError(f"the DAC sweep at setting {setting} did not reach every code")
    return {name: np.asarray(values, dtype=float)[whole] for name, values in table.items()}


def main():
    corner, where = spice.corner(), spice.folder() / "dac"
    jobs = [(setting, segment) for setting in SETTINGS for segment in SEGMENTS]
    with ThreadPoolExecutor(WORKERS) as pool:
        tables = dict(zip(jobs, pool.map(lambda job: sweep(corner, *job, where), jobs)))
        margins = dict(zip(SETTINGS, pool.map(lambda setting: headroom(corner, setting, where), SETTINGS)))
    print(f"# schematic, DAC bench at {corner.name}: each segment at every code through Rsecond into the oscillator's "
          f"control devices, the other segment at its middle, coarse-trim settings {SETTINGS[0]} and {SETTINGS[1]}; "
          "sink headroom with every unit on")
    smallest, largest = [], []
    for setting in SETTINGS:
        lsbs = {}
        for segment in SEGMENTS:
            table = tables[setting, segment]
            relative, lsbs[segment] = steps(table["units"])
            smallest.append(relative.min())
            largest.append(relative.max())
            print(f"dac_{segment}_span_ua_setting{setting} = {(table['units'][-1] - table['units'][0]) * 1e6:.3f}")
            print(f"dac_{segment}_lsb_na_setting{setting} = {lsbs[segment] * 1e9:.3f}")
            print(f"dac_{segment}_smallest_step_lsb_setting{setting} = {relative.min():.4f}")
            print(f"dac_{segment}_largest_step_lsb_setting{setting} = {relative.max():.4f}")
        print(f"dac_fine_per_coarse_setting{setting} = {lsbs['coarse'] / lsbs['fine']:.3f}")
        print(f"dac_ctrl_v_setting{setting} = {tables[setting, 'coarse']['ctrl'][0]:.4f}")
        print(f"dac_middle_v_code0_setting{setting} = {tables[setting, 'coarse']['middle'][0]:.4f}")
        print(f"dac_unit_headroom_mv_setting{setting} = {margins[setting] * 1e3:.1f}")
    print(f"dac_smallest_step_lsb = {min(smallest):.4f}")
    print(f"# sweeps repeated in {len(RETRY_FALLS)} points a code after ngspice could not finish them in {len(FALLS)}, "
          "or a point fell back on gmin stepping")
    print(f"dac_sweeps_repeated = {len(list(where.glob('retry_*')))}")
    print(f"dac_largest_step_lsb = {max(largest):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
