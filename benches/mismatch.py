"""Mismatch bench: the decision point, the integral DAC's steps, the bias start-up and the range over fixed seeds."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import detector  # noqa: E402
import osc  # noqa: E402
from onadcclock import biascheck, decks, measure, spice, tuning  # noqa: E402

SEEDS = range(1, 31)
SIGMA = 0.015

# devices that set the fb and mid edges, and the ring's control mirrors
RETIMING = ("Nringinv", "Ndelay", "Ncatch", "Nretime", "Nfbout", "Nmidout")
CONTROL = ("Ndiode", "Nmirror", "Npdiode", "Npstarve", "Nnstarve")
# bias first, so that its offsets are those that the bias start-up check draws for the same seed
BLOCKS = (("bias", None), ("detector", None), ("sampler", None), ("divider", RETIMING), ("dac", None),
          ("oscillator", CONTROL))

GUESS = 0.0
SEARCH_STEP = 0.5e-12
SEARCH_RESOLUTION = 0.2e-12
SEARCH_REACH = 32e-12

# seeds restart from the nominal first pass LEAD before fb and before mid: 0.15 ns put fb within 4 fs of a
# restart 0.33 ns before it (seeds 1 and 5, tt)
FIRST_STOP = 4.6e-9
LEAD = 0.15e-9
FB_TAIL = 20e-12
# probes restart FORK before mid from the seed's own run to RECORD after mid, with mid and fb played back
# from it and held after that, so they carry the reference path, detector and sampler only. nothing that
# mid or fb drive moves with the decision before it is made, and seeds 1, 5, 6, 13, 16, 21, 22 and 28 at tt
# took the same branches as on the whole path
FORK = 40e-12
RECORD = 30e-12
TAIL = 80e-12
OUTPUTS = ("Nfbout", "Nmidout")
PROBE_CELLS = ("xdetector.", "xsampler.", "xrefdriver.", "xproportional.", "held_")
PROBE_NODES = ("vdd", "refsource", "ref", "fb", "mid", "q", "qb", "early", "earlyb")

RANGE_POINTS = ((decks.BANDS - 1, decks.DAC_TOP), (0, 0))
# a seed's control paths at tt, each stop (setting, end) with end 1 at the full code. every setting is
# visited, since the seeds chose settings 0 to 7. a step on coarse2 fell back on gmin stepping at 12 of 25
# seeds even in 40 steps, so each path keeps coarse2 still and starts from an operating point of its own
TOURS = (((3, 0), (3, 1), (2, 1), (0, 1), (1, 1), (1, 0), (0, 0), (2, 0)),
         ((4, 0), (5, 0), (7, 0), (6, 0), (6, 1), (7, 1), (5, 1), (4, 1)))
# code lines from code 0 to the full code in this many steps; the trim lines switch at once
RAMP_STEPS = 10
CURRENTS = (("stagen", "-i(vstagen)"), ("stagep", "i(vstagep)"), ("standing", "i(vstanding)"), ("sinks", "i(vunits)"))
RING_GUESSES = (8e9, 3.5e9)


def block_text(name):
    """A block's subcircuit from signoff's netlist, or from blocks/ by hand, continuation lines joined."""
    source = Path(os.environ["SIGNOFF_NETLIST"]) if spice.under_signoff() else ROOT / "blocks" / f"{name}.sp"
    text = re.sub(r"\n\+", " ", source.read_text())
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise spice.SimulationError(f"{source} holds no .subckt {name}")
    return found[0]


def devices(text, prefixes=None):
    names = [line.split()[0] for line in text.splitlines() if line[:1] in "Nn" and line.split()]
    return [name for name in names if prefixes is None or name.startswith(prefixes)]


def mismatch_copies(seed, sigma=SIGMA, texts=None):
    """Copies of the blocks, each renamed NAME_seedK, with delvtrand on each chosen device.

    Returns {block: subcircuit text} and {block: {device: offset in volts}}."""
    texts = texts or {name: block_text(name) for name, _ in BLOCKS}
    chosen = {name: devices(texts[name], prefixes) for name, prefixes in BLOCKS}
    shifts = np.random.default_rng(seed).normal(0.0, sigma, sum(len(names) for names in chosen.values()))
    copies, offsets, index = {}, {}, 0
    for name, _ in BLOCKS:
        offsets[name] = dict(zip(chosen[name], shifts[index:index + len(chosen[name])]))
        index += len(chosen[name])
        lines = []
        for line in texts[name].splitlines():
            words = line.split("$")[0].split()
            if words and words[0].lower() == ".subckt":
                line = " ".join([words[0], f"{name}_seed{seed}", *words[2:]])
            elif words and words[0] in offsets[name]:
                line = " ".join(words) + f" delvtrand={offsets[name][words[0]]:.6f}"
            lines.append(line)
        copies[name] = "\n".join(lines)
    return copies, offsets


def three_sigma(points):
    """3 sigma about the mean; every seed must have its point."""
    values = list(points)
    if len(values) < 2:
        raise measure.MeasureError(f"3 sigma needs two or more points, got {len(values)}")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise measure.MeasureError("a seed has no decision point")
    return 3 * float(np.std(values, ddof=1))


def worst_seed(figures, key):
    """(seed, value) of the seed whose key is largest; every figure must be a number."""
    if not figures:
        raise measure.MeasureError("no seeds to pick the worst of")
    for seed, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasureError(f"seed {seed} has no figure")
    seed = max(figures, key=lambda seed: key(figures[seed]))
    return seed, figures[seed]


def control_load(text, suffix):
    """The oscillator's control mirrors from a copy of the block, the stage sources' drains held at mid-rail.

    The sources' currents are read through vstagen and vstagep, so one operating point gives the
    ring's stage current without solving the ring at its balance point."""
    kept = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() != "n" or not words[0].startswith(CONTROL):
            continue
        if words[0].startswith("Nnstarve"):
            words[1] = "stagen"
        elif words[0].startswith("Npstarve"):
            words[1] = "stagep"
        kept.append(" ".join(words))
    if not any(word.startswith("Nnstarve") for word in kept) or not any(word.startswith("Npstarve") for word in kept):
        raise spice.SimulationError("the oscillator has no stage current sources on ctrl and pgate")
    return "\n".join([f".subckt control_load{suffix} vdd vss ctrl stagen stagep", *kept, f".ends control_load{suffix}"])


def sensed(text, name):
    """A DAC subcircuit with an ammeter between each sink unit's source resistor (Rcsink and Rfsink) and
    vss, and the ammeters' names by segment in port order, coarse then fine."""
    rows = [line.split("$")[0].split() for line in text.splitlines()]
    sources = {}
    for words in rows:
        device = re.fullmatch(r"N([cf]sink\d+)(_\d+)?", words[0]) if words else None
        if device:
            sources.setdefault(device[1], set()).add(words[3] if len(words) > 3 else None)

    lines, ammeters = [], {}
    for line, words in zip(text.splitlines(), rows):
        resistor = re.fullmatch(r"R([cf]sink\d+)", words[0]) if words else None
        if resistor:
            unit, ends = resistor[1], words[1:3]
            if len(words) < 4 or ends.count("vss") != 1:
                raise spice.SimulationError(f"the DAC's {words[0]} does not run from its unit's source to vss")
            if unit in ammeters:
                raise spice.SimulationError(f"the DAC has {words[0]} twice")
            if sources.get(unit) != {ends[1 - ends.index("vss")]}:
                raise spice.SimulationError(f"the DAC's {words[0]} is not on the source of N{unit} and its fingers")
            ammeters[unit] = f"v{unit}"
            lines.append(f"v{unit} {unit}return vss 0")
            lines.append(" ".join([words[0], *(f"{unit}return" if end == "vss" else end for end in ends), *words[3:]]))
        elif words and words[0].lower() == ".subckt":
            lines.append(" ".join([words[0], name, *words[2:]]))
        else:
            lines.append(line)

    if unsensed := sorted(set(sources) - set(ammeters)):
        raise spice.SimulationError(f"the DAC has sinks without a source resistor: {', '.join(unsensed)}")
    found = {}
    for segment, count in (("coarse", decks.COARSE_UNITS), ("fine", decks.FINE_UNITS)):
        units = [f"{segment[0]}sink{index}" for index in range(count)]
        seen = sorted(unit for unit in ammeters if unit[0] == segment[0])
        if seen != sorted(units):
            raise spice.SimulationError(f"the DAC has {len(seen)} {segment} sink units, not {units[0]} to {units[-1]}")
        found[segment] = [ammeters[unit] for unit in units]
    return "\n".join(lines), found


def tour_points(stops):
    """Waypoints (full, coarse0, coarse1, coarse2) of a path through the stops, each (setting, end) with end
    0 for code 0 and 1 for the full code, and each stop's index along the path.

    Between stops the code lines move in RAMP_STEPS steps and the trim lines at once, so that each point
    starts from its neighbour's solution."""
    setting, end = stops[0]
    points, index = [(float(end), *map(float, decks.bits(setting, 3)))], {stops[0]: 0}
    for setting, end in stops[1:]:
        full, *trim = points[-1]
        if end != full:
            points += [(full + (end - full) * step / RAMP_STEPS, *trim) for step in range(1, RAMP_STEPS + 1)]
        if list(map(float, decks.bits(setting, 3))) != trim:
            points.append((float(end), *map(float, decks.bits(setting, 3))))
        index[setting, end] = len(points) - 1
    return points, index


def path_source(name, values, vdd):
    """A line driven from the swept path node, vdd times a piecewise-linear function of the point index."""
    if len(set(values)) == 1:
        return f"b{name} {name} 0 v={vdd * values[0]:g}"
    pairs = ", ".join(f"{index},{value:g}" for index, value in enumerate(values))
    return f"b{name} {name} 0 v={vdd:g}*pwl(v(path), {pairs})"


def control_deck(corner, seed, copies, stops, start=None):
    """The DAC at code 0, every sink on, into the ring's control mirrors at the first stop's setting, then along
    a path through the other stops, each (setting, end) with end 1 at the full code: the stage, standing and
    sinks' currents at every stop, and at the nominal setting each sink unit's current. start gives node
    voltages to set the first operating point's search out from."""
    suffix = f"_seed{seed}" if seed is not None else "_nominal"
    bias = copies["bias"] if seed is not None else block_text("bias").replace(".subckt bias ", f".subckt bias{suffix} ", 1)
    dac, ammeters = sensed(copies["dac"] if seed is not None else block_text("dac"), f"dac_sensed{suffix}")
    oscillator = copies["oscillator"] if seed is not None else block_text("oscillator")
    if stops[0][1]:
        raise ValueError(f"a control path starts at code 0, not at {stops[0]}")
    units = unit_names(ammeters) if stops[0][0] == decks.NOMINAL_SETTING else {}
    points, index = tour_points(stops)
    names = {stop: f"{'_full' if stop[1] else ''}_s{stop[0]}" for stop in stops}
    lines = [
        f"control path, seed {seed}, from setting {stops[0][0]}",
        bias,
        dac,
        control_load(oscillator, suffix),
        "vsupply vdd 0 {vdd}",
        f"xbias vdd 0 nbias pbias {bias.split(None, 2)[1]}",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} standingsense unitsense sinkgate dac_sensed{suffix}",
        "vstanding standingsense ctrl 0",
        "vunits unitsense middle 0",
        "xfilter pout middle ctrl 0 filter",
        f"xcontrol vdd 0 ctrl stagen stagep control_load{suffix}",
        "vstagen stagen 0 {vdd/2}",
        "vstagep stagep 0 {vdd/2}",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl", "middle", "pout")],
        # the code and trim lines follow the path node, one point a step: a direct operating point at the full
        # code, every sink's drain afloat, failed to converge at one seed and setting of 240, and a sweep in
        # steps of a quarter of the swing fell back on gmin stepping at every seed
        "vpath path 0 0",
        path_source("full", [point[0] for point in points], 1.0),
        *[path_source(f"coarse{bit}", [point[1 + bit] for point in points], corner.vdd) for bit in range(3)],
        *[f"b{line} {line} 0 v={corner.vdd:g}*(1 - v(full))" for line in decks.code_levels(0)],
        # a seed's operating point at ff failed to converge without a shunt on every node. at reltol=1e-5
        # Newton did not converge even from the nominal's voltages, and gmin stepping then passed or failed
        # on rounding. 1 Tohm got the operating points through, but seed 15's sweep to the full code at ff
        # (-40 C) failed there, where a sink's switch turns off and leaves its drain to femtoamperes; 100 Gohm
        # got it through and carries about 1 pA at a sink's source against fine units of 9 nA or more
        ".options reltol=1e-4 abstol=1e-13 rshunt=1e11",
        *nodeset_lines(start or {}),
        ".control",
        "op",
        *[f"let {unit} = i(v.xdac.{ammeter})" for unit, ammeter in units.items()],
        *[f"let {name}{names[stops[0]]} = {value}" for name, value in CURRENTS],
        *([f"dc vpath 0 {len(points) - 1} 1",
           *[f"let {name}{names[stop]} = ({value})[{point}]" for stop, point in index.items() if point
             for name, value in CURRENTS],
           "setplot op1"] if len(points) > 1 else []),
        # ngspice's notes go to stderr unbuffered and landed inside a buffered print, which lost a unit's
        # current (nominal, setting 3, tt), so every analysis runs before the first print
        *(["print all"] if seed is None else []),
        *[f"print {unit}" for unit in units],
        *[f"print {name}{names[stops[0]]}" for name, _ in CURRENTS],
        *(["setplot dc1", *[f"print {name}{names[stop]}" for stop, point in index.items() if point for name, _ in CURRENTS]]
          if len(points) > 1 else []),
        ".endc",
    ]
    return "\n".join(lines)


def unit_names(ammeters=None):
    """{printed name: ammeter} of the sink units, coarse then fine; without ammeters, the printed names only."""
    names = {}
    for segment, count in (("coarse", decks.COARSE_UNITS), ("fine", decks.FINE_UNITS)):
        found = (ammeters or {}).get(segment, [None] * count)
        names |= {f"{segment}unit{index}": ammeter for index, ammeter in enumerate(found)}
    return names


def nodeset_lines(state):
    return spice.ic_lines(state, card=".nodeset")


def node_state(text):
    """The node voltages that an ngspice 'print all' after the first operating point wrote; the devices'
    internal nodes and the branch currents are left out."""
    state = {node: value for node, value in spice.printed_values(text, first=True).items() if not re.fullmatch(r"(coarse|fine)unit\d+|(stagen|stagep|standing|sinks)(_full)?_s\d+", node)}
    if not state or not all(math.isfinite(value) for value in state.values()):
        raise measure.MeasureError("the nominal control path printed no node voltages")
    return state


def stage_current(n_current, p_current):
    """The ring's stage current: the harmonic mean of its pull-down and pull-up sources, which share each period."""
    if not all(math.isfinite(value) for value in (n_current, p_current)) or min(n_current, p_current) <= 0:
        raise measure.MeasureError(f"a stage current is not positive: {n_current!r}, {p_current!r}")
    return 2 / (1 / n_current + 1 / p_current)


def control_path(corner, where, seed, copies, stops, start=None):
    """The values that a control deck printed, checked for every stop, and for the nominal deck (seed None)
    its node voltages at the first stop."""
    units = list(unit_names()) if stops[0] == (decks.NOMINAL_SETTING, 0) else []
    want = [*units, *(f"{name}{'_full' if end else ''}_s{setting}" for setting, end in stops for name, _ in CURRENTS)]
    text = spice.run(control_deck(corner, seed, copies, stops, start), "control", where, corner, want=want)
    return spice.values(text), node_state(text) if seed is None else None


def control_figures(corner, where, seed, copies, tours, starts=None):
    """Each sink unit's step (unit_steps), the stage current by (setting, code) at every stop of the tours, and
    for the nominal (seed None) its node voltages at each tour's first stop."""
    found, states = {}, {}
    for tour in tours:
        values, state = control_path(corner, Path(where) / f"setting{tour[0][0]}", seed, copies, tour,
                                     (starts or {}).get(tour[0]))
        found |= values
        states[tour[0]] = state
    stops = [stop for tour in tours for stop in tour]
    return unit_steps(*unit_currents(found)), stop_currents(found, stops, seed), states


def stop_currents(found, stops, seed=None):
    """{(setting, code): stage current} at each stop, code 0 or the full code, with the sinks' current checked
    to be negative out of the middle node and under the standing current at code 0, and the full code's stage
    current checked to lie above code 0's at the same setting."""
    currents = {}
    for setting, end in stops:
        suffix = f"{'_full' if end else ''}_s{setting}"
        try:
            n_current, p_current, standing, sinks = (found[f"{name}{suffix}"] for name in ("stagen", "stagep", "standing", "sinks"))
        except KeyError as missing:
            raise measure.MeasureError(f"seed {seed}, setting {setting}: no {missing.args[0]}") from None
        currents[setting, decks.DAC_TOP if end else 0] = stage_current(n_current, p_current)
        if not end and not (math.isfinite(standing) and math.isfinite(sinks) and sinks < 0 < standing + sinks):
            raise measure.MeasureError(f"seed {seed}, setting {setting}: the sinks' current {sinks!r} is not negative "
                                       f"and under the standing current {standing!r}")
    for setting in {setting for setting, _ in stops}:
        bottom, top = currents.get((setting, 0)), currents.get((setting, decks.DAC_TOP))
        if bottom is not None and top is not None and not top > bottom:
            raise measure.MeasureError(f"seed {seed}, setting {setting}: the stage current at the full code {top!r} "
                                       f"does not exceed code 0's {bottom!r}")
    return currents


def unit_currents(found):
    """The coarse and the fine sink units' currents from a control deck's values."""
    segments = {"coarse": [], "fine": []}
    for name in unit_names():
        if name not in found:
            raise measure.MeasureError(f"the control deck printed no {name}")
        segments["fine" if name.startswith("fine") else "coarse"].append(found[name])
    return segments["coarse"], segments["fine"]


def unit_steps(coarse, fine):
    """Each unit's current in units of its segment's mean, and the weight of a coarse unit in fine units.

    A fine unit is one step of the fine code and a coarse unit one of the coarse code; the coarse code
    moves only at the fine range's ends, where the fine code is moved back, so no step sets a coarse
    unit against fine ones."""
    steps, means = {}, {}
    for segment, currents, count in (("coarse", coarse, decks.COARSE_UNITS), ("fine", fine, decks.FINE_UNITS)):
        currents = np.asarray(currents, dtype=float)
        if currents.shape != (count,) or not np.all(np.isfinite(currents)):
            raise measure.MeasureError(f"the DAC needs {count} finite {segment} unit currents, got {currents.size}")
        means[segment] = float(currents.mean())
        if means[segment] <= 0:
            raise measure.MeasureError(f"the DAC's {segment} units carry no current")
        steps[segment] = currents / means[segment]
    return {**steps, "weight": means["coarse"] / means["fine"]}


def step_extremes(steps):
    """(step, segment, unit) of the smallest and of the largest step."""
    units = [(float(value), segment, index) for segment in ("coarse", "fine") for index, value in enumerate(steps[segment])]
    return min(units, key=lambda unit: unit[0]), max(units, key=lambda unit: unit[0])


def ring_frequencies(corner, where):
    """The nominal ring's frequency at the range's two ends at the nominal setting, measured as the osc bench does."""
    return {(band, code): osc.ring_frequency(corner, decks.NOMINAL_SETTING, band, code,
                                             Path(where) / f"ring_band{band}_code{code}", guess)[0]
            for (band, code), guess in zip(RANGE_POINTS, RING_GUESSES)}


def range_check(per_current, currents):
    """The coarse-trim search on frequencies estimated from stage current; (setting or None, margin)."""
    def estimate(setting, band, code):
        return per_current[band, code] * currents[setting, code]

    try:
        setting, seen = tuning.choose_setting(estimate)
    except tuning.TuningError:
        top = max(estimate(setting, decks.BANDS - 1, decks.DAC_TOP) for setting in range(decks.SETTINGS))
        return None, min(top / tuning.TOP_TARGET - 1, tuning.BOTTOM_TARGET / estimate(0, 0, 0) - 1)
    high, low = seen[setting, decks.BANDS - 1, decks.DAC_TOP], seen[setting, 0, 0]
    return setting, min(high / tuning.TOP_TARGET - 1, tuning.BOTTOM_TARGET / low - 1)


def first_pass(corner, where):
    """The nominal decision path from the supply ramp through the divider's first whole fb to mid interval,
    as the detector bench's first pass, with the node voltages LEAD before fb and before mid."""
    stop = FIRST_STOP
    names, values = detector.transient(corner, detector.netlist(corner, [detector.FIRST_REFERENCE], 0.0, stop,
                                                                load="switches"), stop, "first_pass", where)
    (Path(where) / "first_pass.raw").unlink()
    wave = detector.waves(names, values, ["ref", "fb", "mid"])
    time, half = wave["time"], corner.vdd / 2
    fb = measure.edges(time, wave["fb"], half)
    fb = fb[fb > detector.FIRST_FB_AFTER]
    mid = measure.edges(time, wave["mid"], half)
    if fb.size == 0 or not np.any(mid > fb[0]):
        raise spice.SimulationError(f"the divider gave no fb edge followed by mid within {stop * 1e9:g} ns")
    fb_edge, mid_edge = float(fb[0]), float(mid[mid > fb[0]][0])
    interval = (mid_edge - fb_edge) / detector.PERIOD
    if abs(interval - detector.MIDDLE) > detector.INTERVAL_TOLERANCE:
        raise spice.SimulationError(f"mid follows fb by {interval:.3f} ring periods, not {detector.MIDDLE}")
    ref = measure.edges(time, wave["ref"], half)
    if ref.size != 1:
        raise spice.SimulationError(f"{ref.size} reference edges in the first pass, one expected")
    return {"fb": fb_edge, "mid": mid_edge, "driver": float(ref[0] - detector.FIRST_REFERENCE),
            "fb_state": detector.state_at(names, values, fb_edge - LEAD),
            "state": detector.state_at(names, values, mid_edge - LEAD)}


def restart(corner, where, name, copies, start, stop, state, edges=()):
    """The names and values of a run of a seed's decision path from a state at `start` for `stop` seconds,
    with reference edges at `edges` after the first pass's own."""
    lines = detector.netlist(corner, [detector.FIRST_REFERENCE, *edges], start, stop, copies, load="switches")
    names, values = detector.transient(corner, lines, stop, name, where, state)
    (Path(where) / f"{name}.raw").unlink()
    return names, values


def seed_fb(corner, where, first, copies):
    """A seed's fb edge, from the nominal state LEAD before the nominal fb."""
    start = first["fb"] - LEAD
    names, values = restart(corner, where, "fb", copies, start, LEAD + FB_TAIL, first["fb_state"])
    wave = detector.waves(names, values, ["fb"])
    edges = measure.edges(wave["time"] + start, wave["fb"], corner.vdd / 2)
    if edges.size != 1:
        raise measure.MeasureError(f"{edges.size} fb edges in the restart before fb, one expected")
    return float(edges[0])


def seed_fork(corner, where, first, copies):
    """A seed's node voltages FORK before the nominal mid, and the inputs of its fb and mid output inverters
    from then to RECORD after mid, from the nominal state LEAD before mid."""
    start = first["mid"] - LEAD
    names, values = restart(corner, where, "fork", copies, start, LEAD + RECORD, first["state"])
    fork = first["mid"] - FORK
    inside = values[:, 0] >= fork - start
    wave = detector.waves(names, values[inside], ["xdivider.fbq", "xdivider.midq"])
    return {"start": fork, "state": detector.state_at(names, values, fork - start),
            "fbq": (wave["time"] + start, wave["xdivider.fbq"]), "midq": (wave["time"] + start, wave["xdivider.midq"])}


def playback(name, times, levels, start):
    """A source that plays a recorded node back from `start` and holds its last level.

    A behavioural source, since a pwl voltage source makes a breakpoint of every point and took the probe
    to 416 time points against 75 (seed 5, tt)."""
    points = [(0.0, float(np.interp(start, times, levels)))]
    points += [(time - start, level) for time, level in zip(times, levels) if time > start]
    return f"b{name} {name} 0 v=pwl(time, " + ", ".join(f"{time:.6e},{level:.6g}" for time, level in points) + ")"


def output_stage(text, name):
    """The divider's fb and mid output inverters with their wire loads, as the subcircuit `name` with ports
    vdd vss fbq midq fb mid."""
    kept = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and (words[0].startswith(OUTPUTS) or (words[0][0] in "cC" and words[1] in ("fb", "mid"))):
            kept.append(" ".join(words))
    for output in OUTPUTS:
        if not any(line.startswith(output) for line in kept):
            raise spice.SimulationError(f"the divider has no {output} devices")
    return "\n".join([f".subckt {name} vdd vss fbq midq fb mid", *kept, f".ends {name}"])


def probe_lines(corner, copies, fork, edge, stop):
    """The reference path, detector, sampler, the proportional path's switches and the divider's output
    inverters, with the inverters' inputs played back from the seed's own run."""
    start, vdd = fork["start"], corner.vdd
    outputs = copies["divider"].split(None, 2)[1].replace("divider", "outputs", 1)
    reference = detector.clock_pwl([edge_time - decks.EDGE / 2 for edge_time in (detector.FIRST_REFERENCE, edge)],
                                   1 / detector.REFERENCE / 2, decks.EDGE, start, stop, vdd)
    return [
        copies["detector"],
        copies["sampler"],
        output_stage(copies["divider"], outputs),
        f"vsupply vdd 0 {vdd:g}",
        playback("fbq", *fork["fbq"], start),
        playback("midq", *fork["midq"], start),
        f"xoutputs vdd 0 fbq midq fb mid {outputs}",
        decks.REFERENCE_DRIVER,
        f"vrefsource refsource 0 pwl({reference})",
        "xrefdriver vdd 0 refsource ref refdriver",
        f"xdetector vdd 0 ref fb q qb {copies['detector'].split(None, 2)[1]}",
        f"xsampler vdd 0 mid q qb early earlyb {copies['sampler'].split(None, 2)[1]}",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("ref", "fb", "mid", "q", "qb", "early", "earlyb")],
        *detector.switch_load(),
    ]


def played(corner, lines, stop, name, where, state):
    """The names and values of a probe with mid and fb played back, at the detector bench's step."""
    body = [name, *lines, *spice.ic_lines(state), ".options method=trap cshunt=1e-17",
            f".tran {detector.STEP:g} {stop:.6e} 0 {detector.STEP:g}", ".control", "run", f"write {name}.raw", ".endc"]
    spice.run("\n".join(body), name, where, corner)
    names, values = detector.read_raw(Path(where) / f"{name}.raw")
    (Path(where) / f"{name}.raw").unlink()
    if values[-1, 0] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the transient stopped at {values[-1, 0]:.4g} s of {stop:.4g} s")
    return names, values


def probe(corner, where, first, copies, fb, fork, source_offset, tag):
    """One decision with the reference source's edge set so that ref lands near mid + source_offset, as
    detector.probe: from the seed's fork with mid and fb played back, to TAIL after mid or, where the sampler
    or its output latch has not settled by then, to the detector bench's end; on the whole path from LEAD
    before mid where the reference edge comes before the fork."""
    edge = first["mid"] + source_offset - first["driver"]
    name = f"probe{tag}"
    if edge - decks.EDGE / 2 < fork["start"] + FORK / 4:
        start = first["mid"] - LEAD
        names, values = restart(corner, where, name, copies, start, first["mid"] + detector.PROBE_AFTER - start,
                                first["state"], [edge])
        found = decided(corner, names, values, start, fb)
    else:
        state = {node: value for node, value in fork["state"].items() if node in PROBE_NODES or node.startswith(PROBE_CELLS)}
        for tail in (TAIL, detector.PROBE_AFTER):
            stop = first["mid"] + tail - fork["start"]
            names, values = played(corner, probe_lines(corner, copies, fork, edge, stop), stop, name, where, state)
            if found := decided(corner, names, values, fork["start"], fb):
                break
    if not found:
        raise measure.MeasureError("the sampler's output latch disagrees with its decision")
    return found


def decided(corner, names, values, start, fb):
    """The probe's offset and decision, or None where the sampler or its output latch has not settled."""
    wave = detector.waves(names, values, detector.PROBES)
    time, half = wave["time"] + start, corner.vdd / 2
    ref = measure.edges(time, wave["ref"], half)
    mid = measure.edges(time, wave["mid"], half)
    if ref.size != 1 or mid.size != 1:
        raise measure.MeasureError(f"a probe holds {ref.size} reference and {mid.size} mid edges, one of each expected")
    try:
        early, took = detector.decision(time, wave, corner.vdd, float(mid[0]))
    except measure.MeasureError:
        return None
    if (wave["early"][-1] > half) != early or (wave["earlyb"][-1] > half) == early:
        return None
    return {"offset": detector.offset(float(ref[0]), fb, detector.PERIOD), "early": early, "decision": took}


def decision_search(corner, where, first, copies):
    """A seed's decision point: its fb edge, its state before mid, then probes stepping out from GUESS
    until the decision changes and a bisection to SEARCH_RESOLUTION."""
    where = Path(where)
    fb = seed_fb(corner, where, first, copies)
    fork = seed_fork(corner, where, first, copies)
    probes = []

    def test(source_offset):
        found = probe(corner, where, first, copies, fb, fork, source_offset, len(probes))
        probes.append(found)
        return found["early"], found["offset"]

    lower, upper = detector.expanding_search(test, GUESS, SEARCH_STEP, SEARCH_RESOLUTION, SEARCH_REACH)
    return {"point": (lower[1] + upper[1]) / 2, "probes": probes, "fb": fb}


def run_seed(corner, where, first, starts, seed, typical):
    """One seed's decision point and DAC steps, and at tt its stage currents and bias start-up."""
    where = Path(where) / f"seed{seed}"
    copies, _ = mismatch_copies(seed)
    cells = {block: copies[block] for block in ("detector", "sampler", "divider")}
    try:
        found = decision_search(corner, where / "decision", first, cells)
        point, probes = found["point"], len(found["probes"])
    except detector.SearchError as error:
        print(f"seed {seed}: {error}", file=sys.stderr)
        point, probes = None, 0
    steps, currents, _ = control_figures(corner, where / "control", seed, copies, TOURS if typical else (TOURS[0][:1],),
                                         starts)
    smallest, largest = step_extremes(steps)
    result = {"point": point, "probes": probes, "dac_min": smallest, "dac_max": largest, "dac_weight": steps["weight"],
              "currents": currents}
    if typical:
        result["bias"] = biascheck.bias_start(corner, where / "bias", seed, SIGMA)
    return result


def per_stage_current(nominal_currents, rings):
    """The nominal ring's frequency per stage current at the range's two ends."""
    return {(band, code): rings[band, code] / nominal_currents[decks.NOMINAL_SETTING, code] for band, code in RANGE_POINTS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="seeds run at a time")
    arguments = parser.parse_args()
    corner, where = spice.corner(), spice.folder() / "mismatch"
    typical = corner.name == "tt"

    # each seed's control paths start from the nominal's node voltages. from zero, seed 16 at tt found no
    # operating point at setting 6 by gmin, source or transient stepping
    tours = ((TOURS[0][:2], TOURS[1][:1]) if typical else (TOURS[0][:1],))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        nominal = pool.submit(control_figures, corner, where / "nominal", None, {}, tours)
        first = pool.submit(first_pass, corner, where / "first_pass").result()
        steps, nominal_currents, starts = nominal.result()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = {seed: pool.submit(run_seed, corner, where, first, starts, seed, typical) for seed in SEEDS}
        if typical:
            frequencies = pool.submit(ring_frequencies, corner, where / "nominal")
        results = {seed: job.result() for seed, job in jobs.items()}

    points = {seed: result["point"] for seed, result in results.items() if result["point"] is not None}
    missing = [seed for seed in SEEDS if results[seed]["point"] is None]
    mean = float(np.mean(list(points.values())))
    spread = three_sigma(points.values())
    phase_seed, phase_point = worst_seed(points, key=lambda value: abs(value - mean))

    print(f"# schematic, mismatch bench at {corner.name}: {len(SEEDS)} fixed seeds (numpy default_rng(k), k = 1 to "
          f"{len(SEEDS)}), delvtrand of {SIGMA * 1e3:g} mV sigma on every device of the detector, the sampler with its "
          "clock path, the divider's retiming flops, the DAC, the bias and the ring's control mirrors")
    print(f"# decision point of each seed by bisection to {SEARCH_RESOLUTION * 1e12:g} ps from the first pass of the "
          "detector bench's deck, with the proportional path's switches as the load on q and qb; each probe restarts "
          f"from the seed's own state {FORK * 1e12:g} ps before mid")
    if missing:
        print(f"# no decision point within {SEARCH_REACH * 1e12:g} ps at seeds {', '.join(map(str, missing))}, "
              f"so the bench fails; the phase figures are over the other {len(points)} seeds")
    print(f"phase_3sigma_ps = {spread * 1e12:.3f}")
    print(f"phase_mean_ps = {mean * 1e12:.3f}")
    print(f"# worst decision point at seed {phase_seed}")
    print(f"phase_worst_seed = {phase_seed}")
    print(f"phase_worst_ps = {phase_point * 1e12:.3f}")
    print(f"sigma_mv = {SIGMA * 1e3:g}")
    print(f"seeds = {len(points)}")
    print(f"missing_seeds = {len(missing)}")
    dac_rows(results, steps["weight"])
    print(f"mismatch_probes = {sum(result['probes'] for result in results.values())}")
    if typical:
        typical_rows(results, nominal_currents, frequencies.result())
    return 1 if missing else 0


def dac_rows(results, nominal_weight):
    smallest = worst_seed({seed: result["dac_min"][0] for seed, result in results.items()}, key=lambda value: -value)
    largest = worst_seed({seed: result["dac_max"][0] for seed, result in results.items()}, key=lambda value: value)
    weight_seed, weight = worst_seed({seed: result["dac_weight"] for seed, result in results.items()},
                                     key=lambda value: abs(value - decks.FINE_PER_COARSE))
    if (isinstance(nominal_weight, bool) or not isinstance(nominal_weight, (int, float))
            or not (math.isfinite(nominal_weight) and nominal_weight > 0)):
        raise measure.MeasureError(f"the nominal DAC has no fine-to-coarse weight: {nominal_weight!r}")
    (low_seed, _), (high_seed, _) = smallest, largest
    _, low_segment, low_unit = results[low_seed]["dac_min"]
    _, high_segment, high_unit = results[high_seed]["dac_max"]

    print(f"# DAC steps at setting {decks.NOMINAL_SETTING}: each sink unit's current at code 0, where every sink is on and "
          "the middle node sits lowest, through Rsecond into the ring's control mirrors, in units of the seed's mean unit "
          "of its segment, since a fine unit is one step of the fine code and a coarse unit one of the coarse code; "
          "a step's _fine row is 1 for a fine unit and 0 for a coarse one")
    print(f"# smallest at seed {low_seed}, {low_segment} unit {low_unit} (line {low_segment[0]}{low_unit}); largest at "
          f"seed {high_seed}, {high_segment} unit {high_unit} (line {high_segment[0]}{high_unit})")
    for name, (seed, value), segment, unit in (("min", smallest, low_segment, low_unit),
                                               ("max", largest, high_segment, high_unit)):
        print(f"dac_{name}_step_lsb = {value:.4f}")
        print(f"dac_{name}_step_seed = {seed}")
        print(f"dac_{name}_step_fine = {int(segment == 'fine')}")
        print(f"dac_{name}_step_unit = {unit}")
    print(f"# fine-to-coarse weight: the mean coarse unit over the mean fine unit, {decks.FINE_PER_COARSE} by design; a "
          f"coarse transfer, which moves the fine code back by {decks.FINE_PER_COARSE}, is off by the weight's difference "
          f"from {decks.FINE_PER_COARSE} in fine units; farthest from it at seed {weight_seed}")
    print(f"dac_weight_nominal = {nominal_weight:.4f}")
    print(f"dac_weight_worst = {weight:.4f}")
    print(f"dac_weight_worst_seed = {weight_seed}")


def typical_rows(results, nominal_currents, rings):

    starts = {seed: result["bias"] for seed, result in results.items()}
    failures = sum(not start["started"] for start in starts.values())
    bias_seed, _ = worst_seed({seed: start["resistor_voltage"] for seed, start in starts.items()}, key=lambda value: -value)
    print("# bias start-up from a 1 ns supply ramp at each seed: the start-up lets go and the resistor holds its voltage")
    print(f"bias_start_failures = {failures}")
    print(f"# lowest resistor voltage at seed {bias_seed}")
    print(f"bias_worst_seed = {bias_seed}")
    print(f"bias_worst_resistor_mv = {starts[bias_seed]['resistor_voltage'] * 1e3:.1f}")

    per_current = per_stage_current(nominal_currents, rings)
    checked = {seed: range_check(per_current, result["currents"]) for seed, result in results.items()}
    range_failures = sum(setting is None for setting, _ in checked.values())
    range_seed, range_margin = worst_seed({seed: margin for seed, (_, margin) in checked.items()}, key=lambda value: -value)
    print("# range at each seed with the coarse-trim setting that the search chooses, on frequencies estimated as the "
          "seed's ring stage current from an operating point times the nominal ring's measured frequency per stage "
          f"current at band 31, full code and band 0, code 0, setting {decks.NOMINAL_SETTING}, from the osc bench's ring runs "
          "made in this run; the stage current at the full code, every sink off, from a sweep of the code lines from "
          "code 0")
    print(f"range_failures = {range_failures}")
    print(f"# smallest margin to the search's targets at seed {range_seed}, setting {checked[range_seed][0]}")
    print(f"range_worst_seed = {range_seed}")
    print(f"range_worst_margin_pct = {range_margin * 100:.2f}")
    print(f"range_nominal_low_ghz = {rings[0, 0] / 1e9:.4f}")
    print(f"range_nominal_high_ghz = {rings[decks.BANDS - 1, decks.DAC_TOP] / 1e9:.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, detector.SearchError, tuning.TuningError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
