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

RANGE_POINTS = ((decks.BANDS - 1, decks.DAC_TOP), (0, 0))
FULL_STEPS = 4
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


def control_deck(corner, seed, copies, setting, start=None, full=True):
    """The DAC at code 0, every sink on, into the ring's control mirrors at one coarse-trim setting: each sink
    unit's current at the nominal setting, and the stage and standing currents and the sinks' current out of
    the middle node; start gives node voltages to set the search out from."""
    suffix = f"_seed{seed}" if seed is not None else "_nominal"
    bias = copies["bias"] if seed is not None else block_text("bias").replace(".subckt bias ", f".subckt bias{suffix} ", 1)
    dac, ammeters = sensed(copies["dac"] if seed is not None else block_text("dac"), f"dac_sensed{suffix}")
    oscillator = copies["oscillator"] if seed is not None else block_text("oscillator")
    units = unit_names(ammeters) if setting == decks.NOMINAL_SETTING else {}
    lines = [
        f"control path, seed {seed}, setting {setting}",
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
        *decks.coarse_lines(setting),
        # every line follows vfull from on (code 0) to off (full code), so the full code is reached by a
        # sweep from code 0's solution: a direct operating point there, every sink's drain afloat, failed
        # to converge at one seed and setting of 240
        "vfull full 0 0",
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
        *(["print all"] if seed is None else []),
        *[f"let {unit} = i(v.xdac.{ammeter})" for unit, ammeter in units.items()],
        *[f"print {unit}" for unit in units],
        *[f"let {name}_s{setting} = {value}" for name, value in CURRENTS],
        *[f"print {name}_s{setting}" for name, _ in CURRENTS],
        *([f"dc vfull 0 1 {1 / FULL_STEPS:g}",
           *[f"let {name}_full_s{setting} = ({value})[{FULL_STEPS}]" for name, value in CURRENTS],
           *[f"print {name}_full_s{setting}" for name, _ in CURRENTS]] if full else []),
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


def control_path(corner, where, seed, copies, settings, starts=None):
    """Each sink unit's step (unit_steps), the stage current at each setting and end code, and for the
    nominal decks (seed None) their node voltages, by setting."""
    found, states = {}, {}
    for setting in dict.fromkeys([decks.NOMINAL_SETTING, *settings]):
        # the full code is solved only where the range is judged: at ff and -40 C a seed's sweep there failed
        # with trouble at nbias, every sink off
        full = setting in settings
        want = [f"{name}{end}_s{setting}" for name, _ in CURRENTS for end in (("", "_full") if full else ("",))]
        want += list(unit_names()) if setting == decks.NOMINAL_SETTING else []
        deck = control_deck(corner, seed, copies, setting, (starts or {}).get(setting), full)
        text = spice.run(deck, "control", Path(where) / f"setting{setting}", corner, want=want)
        found |= spice.values(text)
        if seed is None:
            states[setting] = node_state(text)
    currents = {}
    for setting in settings:
        currents |= {(setting, code): value for code, value in end_currents(found, setting, seed).items()}
    return unit_steps(*unit_currents(found)), currents, states


def end_currents(found, setting, seed=None):
    """{code: stage current} at code 0 and at the full code for one setting, with the sinks' current
    checked to be negative out of the middle node and under the standing current at code 0, and the
    full code's stage current checked to lie above code 0's."""
    try:
        n_current, p_current, standing, sinks, n_full, p_full = (
            found[f"{name}_s{setting}"] for name in ("stagen", "stagep", "standing", "sinks", "stagen_full", "stagep_full"))
    except KeyError as missing:
        raise measure.MeasureError(f"seed {seed}, setting {setting}: no {missing.args[0]}") from None
    bottom, top = stage_current(n_current, p_current), stage_current(n_full, p_full)
    if not (math.isfinite(standing) and math.isfinite(sinks) and sinks < 0 < standing + sinks):
        raise measure.MeasureError(f"seed {seed}, setting {setting}: the sinks' current {sinks!r} is not negative "
                                   f"and under the standing current {standing!r}")
    if not top > bottom:
        raise measure.MeasureError(f"seed {seed}, setting {setting}: the stage current at the full code {top!r} "
                                   f"does not exceed code 0's {bottom!r}")
    return {0: bottom, decks.DAC_TOP: top}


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


def run_seed(corner, where, first, starts, seed, typical):
    where = Path(where) / f"seed{seed}"
    copies, _ = mismatch_copies(seed)
    cells = {block: copies[block] for block in ("detector", "sampler", "divider")}
    try:
        found = detector.search(corner, where / "decision", first, cells, guess=GUESS, step=SEARCH_STEP,
                                window=SEARCH_REACH, resolution=SEARCH_RESOLUTION)
        point, probes = found["point"], len(found["probes"])
    except detector.SearchError as error:
        print(f"seed {seed}: {error}", file=sys.stderr)
        point, probes = None, 0
    settings = range(decks.SETTINGS) if typical else ()
    steps, currents, _ = control_path(corner, where / "control", seed, copies, settings, starts)
    smallest, largest = step_extremes(steps)
    result = {"point": point, "probes": probes, "dac_min": smallest, "dac_max": largest, "dac_weight": steps["weight"],
              "currents": currents}
    if typical:
        result["bias"] = biascheck.bias_start(corner, where / "bias", seed, SIGMA)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="seeds run at a time")
    arguments = parser.parse_args()
    corner, where = spice.corner(), spice.folder() / "mismatch"
    typical = corner.name == "tt"

    # each seed's control path starts from the nominal's node voltages at the same setting. from zero,
    # seed 16 at tt found no operating point at setting 6 by gmin, source or transient stepping
    with ThreadPoolExecutor(arguments.jobs) as pool:
        nominal = pool.submit(control_path, corner, where / "nominal", None, {}, range(decks.SETTINGS) if typical else ())
        first = pool.submit(detector.first_pass, corner, where / "first_pass", load="switches").result()
        starts = nominal.result()[2]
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
          "detector bench's deck, with the proportional path's switches as the load on q and qb")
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
    dac_rows(results, nominal.result()[0]["weight"])
    print(f"mismatch_probes = {sum(result['probes'] for result in results.values())}")
    if typical:
        typical_rows(results, nominal.result()[1], frequencies.result())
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

    per_current = {(band, code): rings[band, code] / nominal_currents[decks.NOMINAL_SETTING, code]
                   for band, code in RANGE_POINTS}
    checked = {seed: range_check(per_current, result["currents"]) for seed, result in results.items()}
    range_failures = sum(setting is None for setting, _ in checked.values())
    range_seed, range_margin = worst_seed({seed: margin for seed, (_, margin) in checked.items()}, key=lambda value: -value)
    print("# range at each seed with the coarse-trim setting that the search chooses, on frequencies estimated as the "
          "seed's ring stage current from an operating point times the nominal ring's measured frequency per stage "
          f"current at band 31, full code and band 0, code 0, setting {decks.NOMINAL_SETTING}, from the osc bench's ring runs "
          "made in this run; the stage current at full code, every sink off, is code 0's scaled by the control current's "
          "rise to the standing current")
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
