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

RANGE_POINTS = ((decks.BANDS - 1, decks.DAC_UNITS), (0, 0))
CURRENTS = (("stagen", "-i(vstagen)"), ("stagep", "i(vstagep)"), ("standing", "i(vstanding)"), ("switched", "i(vunits)"))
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
    """A DAC subcircuit with an ammeter in the supply lead of each switched unit's sources (NsourceK and
    its fingers NsourceK_J), and the ammeters' names."""
    lines, units, fingers = [], [], set()
    for line in text.splitlines():
        words = line.split()
        unit = re.fullmatch(r"Nsource(\d+)(_\d+)?", words[0]) if words else None
        if unit and words[3] == "vdd":
            if unit[2]:
                fingers.add(f"vsource{unit[1]}")
            else:
                units.append(f"vsource{unit[1]}")
                lines.append(f"vsource{unit[1]} vdd feed{unit[1]} 0")
            lines.append(" ".join([*words[:3], f"feed{unit[1]}", *words[4:]]))
        elif words and words[0].lower() == ".subckt":
            lines.append(" ".join([words[0], name, *words[2:]]))
        else:
            lines.append(line)
    if len(units) != decks.DAC_UNITS:
        raise spice.SimulationError(f"the DAC has {len(units)} switched unit sources named Nsource, not {decks.DAC_UNITS}")
    if fingers - set(units):
        raise spice.SimulationError(f"the DAC has fingers without their unit: {', '.join(sorted(fingers - set(units)))}")
    return "\n".join(lines), units


def control_deck(corner, seed, copies, setting, start=None):
    """The DAC at full code into the ring's control mirrors at one coarse-trim setting: each unit's current
    at the nominal setting, and the stage, standing and unit currents; start gives node voltages to set the
    search out from."""
    suffix = f"_seed{seed}" if seed is not None else "_nominal"
    bias = copies["bias"] if seed is not None else block_text("bias").replace(".subckt bias ", f".subckt bias{suffix} ", 1)
    dac, ammeters = sensed(copies["dac"] if seed is not None else block_text("dac"), f"dac_sensed{suffix}")
    oscillator = copies["oscillator"] if seed is not None else block_text("oscillator")
    units = ammeters if setting == decks.NOMINAL_SETTING else []
    lines = [
        f"control path, seed {seed}, setting {setting}",
        bias,
        dac,
        control_load(oscillator, suffix),
        "vsupply vdd 0 {vdd}",
        f"xbias vdd 0 nbias pbias {bias.split(None, 2)[1]}",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} standingsense unitsense dac_sensed{suffix}",
        "vstanding standingsense ctrl 0",
        "vunits unitsense middle 0",
        "xfilter pout middle ctrl 0 filter",
        f"xcontrol vdd 0 ctrl stagen stagep control_load{suffix}",
        "vstagen stagen 0 {vdd/2}",
        "vstagep stagep 0 {vdd/2}",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl", "middle", "pout")],
        *decks.coarse_lines(setting),
        *decks.code_lines(decks.DAC_UNITS),
        # a seed's operating point at ff failed to converge without a shunt on every node, which at
        # 1 Tohm carries under a picoampere against units of about 100 nA. at reltol=1e-5 Newton did not
        # converge even from the nominal's voltages, and gmin stepping then passed or failed on rounding
        ".options reltol=1e-4 abstol=1e-13 rshunt=1e12",
        *nodeset_lines(start or {}),
        ".control",
        "op",
        *(["print all"] if seed is None else []),
        *[f"let unit{index} = i(v.xdac.{name})" for index, name in enumerate(units)],
        *[f"print unit{index}" for index in range(len(units))],
        *[f"let {name}_s{setting} = {value}" for name, value in CURRENTS],
        *[f"print {name}_s{setting}" for name, _ in CURRENTS],
        ".endc",
    ]
    return "\n".join(lines)


def nodeset_lines(state):
    return spice.ic_lines(state, card=".nodeset")


def node_state(text):
    """The node voltages that an ngspice 'print all' after the first operating point wrote; the devices'
    internal nodes and the branch currents are left out."""
    state = {node: value for node, value in spice.printed_values(text, first=True).items() if not re.fullmatch(r"unit\d+|(stagen|stagep|standing|switched)_s\d+", node)}
    if not state or not all(math.isfinite(value) for value in state.values()):
        raise measure.MeasureError("the nominal control path printed no node voltages")
    return state


def stage_current(n_current, p_current):
    """The ring's stage current: the harmonic mean of its pull-down and pull-up sources, which share each period."""
    if not all(math.isfinite(value) for value in (n_current, p_current)) or min(n_current, p_current) <= 0:
        raise measure.MeasureError(f"a stage current is not positive: {n_current!r}, {p_current!r}")
    return 2 / (1 / n_current + 1 / p_current)


def control_path(corner, where, seed, copies, settings, starts=None):
    """Each unit's current in units of the seed's mean, the stage current at each setting and end code,
    and for the nominal decks (seed None) their node voltages, by setting.

    Operating points at code 0 with every unit's drain afloat did not converge under mismatch, so
    the stage current at code 0 is the one at full code scaled by the standing current's share of
    the control current."""
    found, states = {}, {}
    for setting in dict.fromkeys([decks.NOMINAL_SETTING, *settings]):
        want = [f"{name}_s{setting}" for name, _ in CURRENTS]
        want += [f"unit{index}" for index in range(decks.DAC_UNITS)] if setting == decks.NOMINAL_SETTING else []
        deck = control_deck(corner, seed, copies, setting, (starts or {}).get(setting))
        text = spice.run(deck, "control", Path(where) / f"setting{setting}", corner, want=want)
        found |= spice.values(text)
        if seed is None:
            states[setting] = node_state(text)
    currents = {}
    for setting in settings:
        full = stage_current(found[f"stagen_s{setting}"], found[f"stagep_s{setting}"])
        standing, switched = found[f"standing_s{setting}"], found[f"switched_s{setting}"]
        if standing <= 0 or switched <= 0:
            raise measure.MeasureError(f"seed {seed}, setting {setting}: standing {standing!r} or unit current {switched!r} is not positive")
        currents[setting, decks.DAC_UNITS] = full
        currents[setting, 0] = full * standing / (standing + switched)
    return unit_steps([found[f"unit{index}"] for index in range(decks.DAC_UNITS)]), currents, states


def unit_steps(currents):
    """Each unit's current in units of the mean; a unit's current is its step, since one switch adds one unit."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or not np.all(np.isfinite(currents)):
        raise measure.MeasureError("the DAC needs two or more finite unit currents")
    mean = currents.mean()
    if mean <= 0:
        raise measure.MeasureError("the DAC's units carry no current")
    return currents / mean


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
        top = max(estimate(setting, decks.BANDS - 1, decks.DAC_UNITS) for setting in range(decks.SETTINGS))
        return None, min(top / tuning.TOP_TARGET - 1, tuning.BOTTOM_TARGET / estimate(0, 0, 0) - 1)
    high, low = seen[setting, decks.BANDS - 1, decks.DAC_UNITS], seen[setting, 0, 0]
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
    relative, currents, _ = control_path(corner, where / "control", seed, copies, settings, starts)
    result = {"point": point, "probes": probes, "dac_min": float(relative.min()),
              "dac_min_code": int(np.argmin(relative)) + 1, "currents": currents}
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
    dac = {seed: result["dac_min"] for seed, result in results.items()}
    dac_seed, dac_min = worst_seed(dac, key=lambda value: -value)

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
    print(f"# DAC steps at setting {decks.NOMINAL_SETTING}: each unit's current at full code, where the units' drains sit "
          "lowest, through Rsecond into the ring's control mirrors, in units of the seed's mean unit current; smallest at "
          f"seed {dac_seed}, the unit that code {results[dac_seed]['dac_min_code']} switches on")
    print(f"dac_min_step_lsb = {dac_min:.4f}")
    print(f"dac_min_step_seed = {dac_seed}")
    print(f"dac_min_step_code = {results[dac_seed]['dac_min_code']}")
    print(f"mismatch_probes = {sum(result['probes'] for result in results.values())}")
    if typical:
        typical_rows(results, nominal.result()[1], frequencies.result())
    return 1 if missing else 0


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
          "made in this run; the stage current at code 0 is the full-code one scaled by the standing current's share")
    print(f"range_failures = {range_failures}")
    print(f"# smallest margin to the search's targets at seed {range_seed}, setting {checked[range_seed][0]}")
    print(f"range_worst_seed = {range_seed}")
    print(f"range_worst_margin_pct = {range_margin * 100:.2f}")
    print(f"range_nominal_low_ghz = {rings[0, 0] / 1e9:.4f}")
    print(f"range_nominal_high_ghz = {rings[decks.BANDS - 1, decks.DAC_UNITS] / 1e9:.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, detector.SearchError, tuning.TuningError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
