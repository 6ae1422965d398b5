"""Oscillator bench: coarse-trim search, tuning range, drift, supply pushing and DAC headroom."""

import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, measure, spice, tuning  # noqa: E402

WORKERS = int(os.environ.get("ONADCCLOCK_WORKERS", "3"))
STEPS_A_CYCLE = 50
# Ring runs with a maximum step above about 3 ps stop with "Timestep too small" near nbias at ff,
# with the old bias too, under every solver option tried and with cshunt (four of six low-band runs
# at 3 ps), while 2 ps runs through, so the step is capped there. A run that still stops is repeated
# at a smaller step.
MAX_STEP = 2e-12
STEP_RETRIES = (1.0, 0.8, 0.64, 0.5, 0.4)
SKIP_CYCLES = 2
MEASURE_CYCLES = 3
# The pushing is a small difference of two frequencies, which moved by up to 0.8% between windows
# of 3 and 5 cycles, so its runs keep the longer window.
PUSHING_CYCLES = 5
# bands below the top feed only the range and overlap rows, so they read one period after one
# skipped, at up to 2.5 ps, with three stages of the ring-input stand-in; each moved a frequency by
# 550 ppm or less, and no overlap moved by more than 0.42 points (osc bench at tt, ss and ff)
SHORT_SKIP_CYCLES = 1
SHORT_CYCLES = 1
SHORT_STAGES = 3
SHORT_MAX_STEP = 2.5e-12
# a ring run stops at its window's last rising edge, so the stop time only bounds a wrong guess
STOP_LIMIT = 2.0
GUESS_SLACK = 0.1
FIRST_GUESS = 8e9
LAST_EDGE = "last_edge"

DRIFT_STEPS_A_CYCLE = 20
DRIFT_FROM, DRIFT_TO = 20e-9, 40e-9
# the drift run keeps the whole stand-in, since three stages moved the drift at ff from -0.156 to
# -0.756 MHz (osc bench at ff)
SUPPLY_STEP = 0.005
# the fine segment's ends in band 31, for the step that the modulator toggles
FINE_ENDS = ((decks.COARSE_UNITS // 2, 0), (decks.COARSE_UNITS // 2, decks.FINE_UNITS))
SUPPLIES = ("vdd", "vss")

simulators = threading.Semaphore(WORKERS)


class Case:
    """One set of conditions the bench measures: its corner or a crossing, with its own folder.

    With `sweep`, the bands below the top are measured over the short window, every run solves its
    operating point by source stepping or from a nodeset, and the top band's runs merge the stand-in's
    twin stages."""

    def __init__(self, corner, where, suffix="", sweep=False):
        self.corner, self.where, self.suffix, self.sweep = corner, Path(where), suffix, sweep
        self.seen, self.states = {}, {}
        self.lock = threading.Lock()

    def name(self, figure):
        return f"{figure}{self.suffix}"

    def frequency(self, setting, band, code, guess=None):
        """Ring frequency in Hz at one setting, band and code; each point is simulated once per case."""
        key = (setting, band, code)
        with self.lock:
            if key in self.seen:
                return self.seen[key][0]
        where = self.where / f"setting{setting}_band{band}_code{decks.code_name(code)}"
        if self.sweep and band < decks.BANDS - 1:
            value = ring_frequency(self.corner, setting, band, code, where, guess or self.guess(setting, band, code),
                                   cycles=SHORT_CYCLES, skip=SHORT_SKIP_CYCLES, limit=SHORT_MAX_STEP, source_stepping=True,
                                   stages=SHORT_STAGES, nodeset=self.start(setting, band, code))
        else:
            value = ring_frequency(self.corner, setting, band, code, where, guess or self.guess(setting, band, code),
                                   **({"source_stepping": True, "twins": True} if self.sweep else {}))
        if self.sweep and band == decks.BANDS - 1:
            state = last_state(where)
            with self.lock:
                self.states[setting, code] = state
        with self.lock:
            self.seen[key] = value
        return value[0]

    def start(self, setting, band, code):
        """The top band's solved operating point at the same setting and code, with this band's lines, or None."""
        with self.lock:
            state = self.states.get((setting, code))
        return {**state, **band_line_levels(band, self.corner.vdd)} if state else None

    def guess(self, setting, band, code):
        """A period estimate from the points already measured: the period is linear in the band code."""
        with self.lock:
            known = {key: value[0] for key, value in self.seen.items()}
        ends = [known.get((setting, 0, code)), known.get((setting, decks.BANDS - 1, code))]
        if all(ends):
            low, high = 1 / ends[0], 1 / ends[1]
            return 1 / (low + (high - low) * band / (decks.BANDS - 1))
        same = [value for (other, _, _), value in known.items() if other == setting]
        if not same:
            below = [value for (other, _, _), value in known.items() if other < setting]
            return max(below) * 1.1 if below else FIRST_GUESS
        # rough shares of the top band until both end bands are known
        top = max(same)
        return top * (0.35 + 0.65 * band / (decks.BANDS - 1)) * (1.0 if code else 0.93)


def ring_input_standin(name="divider", port="ring", stages=None, twins=False):
    """The devices of a block that its ring input reaches: the gates on the port, the stages that
    share their channels, and the stages those drive. Data from the block's other inputs are held at vss.
    With `stages`, only the first that many stages from the port are kept; with `twins`, stages that
    the stand-in holds alike are merged (merge_twins).

    The divider's own count runs on the prescaler's output and never reaches the ring but through these."""
    _, lines = decks.subcircuit(name)
    devices, capacitors = [], []
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0].lower() == "n":
            devices.append(words)
        elif len(words) >= 4 and words[0][0].lower() == "c":
            capacitors.append(words)
    domain, kept, grown = {port}, [], True
    while grown:
        grown = False
        channels = {net for words in kept for net in (words[1], words[3])} - set(SUPPLIES)
        for words in devices:
            if words in kept:
                continue
            channel = {words[1], words[3]} - set(SUPPLIES)
            if words[2] in domain or channel & channels:
                kept.append(words)
                domain |= channel
                channels |= channel
                grown = True
    if not kept:
        raise spice.SimulationError(f"blocks/{name}.sp has no device on its {port} input")
    if stages is not None:
        depth = stage_numbers(kept, port)
        kept = [words for index, words in enumerate(kept) if depth[index] <= stages]
        domain = {port} | {net for words in kept for net in (words[1], words[3])} - set(SUPPLIES)
    held = {net for words in kept for net in words[1:4]} - domain - set(SUPPLIES)
    devices = [["vss" if net in held else net for net in words[:5]] + words[5:] for words in kept]
    capacitors = [words for words in capacitors if set(words[1:3]) <= domain | set(SUPPLIES)]
    if twins:
        devices, capacitors = merge_twins(devices, capacitors, {port, *SUPPLIES})
        domain = {port} | {net for words in devices for net in (words[1], words[3])} - set(SUPPLIES)
    body = [" ".join(words) for words in devices + capacitors]
    inner = sorted(domain - {port})
    return f".subckt ring_input vdd vss {port}\n" + "\n".join(body) + "\n.ends ring_input", inner


def initial_state(text):
    """{node: volts} of the initial transient solution that an ngspice log prints."""
    if "Initial Transient Solution" not in text:
        raise spice.SimulationError("the ring run's log holds no initial transient solution")
    table = text.split("Initial Transient Solution", 1)[1].split("No. of Data Rows", 1)[0]
    state = {node: float(value) for node, value in re.findall(r"(?m)^(\S+)\s+([-+]?[0-9][0-9.eE+-]*)\s*$", table)
             if "#" not in node}
    if not state:
        raise spice.SimulationError("the ring run's initial transient solution has no node")
    return state


def last_state(where):
    """The initial solution of the last ring run under a folder, the one whose wave was kept."""
    logs = sorted(Path(where).glob("**/ring.log"))
    if not logs:
        raise spice.SimulationError(f"no ring run under {where}")
    return initial_state(logs[-1].read_text(errors="replace"))


def band_line_levels(band, vdd):
    """Levels of the oscillator's nets that its band lines drive through an inverter, for a nodeset."""
    _, lines = decks.subcircuit("oscillator")
    bits, levels = decks.bits(band, 5), {}
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0].lower() == "n" and re.fullmatch(r"band\d", words[2]):
            output = ({words[1], words[3]} - set(SUPPLIES)).pop()
            levels[f"xoscillator.{output}"] = 0.0 if bits[int(words[2][4:])] else vdd
    if len(levels) != 5:
        raise spice.SimulationError(f"blocks/oscillator.sp: {len(levels)} band-line inverters, not 5")
    return levels


def merge_twins(devices, capacitors, fixed):
    """Devices and capacitors with alike stages merged into one of summed fins and capacitance.

    Nets start alike unless `fixed`, and are told apart by the devices on them until nothing changes;
    every net of a class then carries the same waveform, since the stand-in's inner nodes all start
    at 0 V, so one net of each class and one device of each class with k times the fins stand for
    them all (a transistor's currents and charges scale with its fin count). When a class does not
    map one to one onto the nets it touches, nothing is merged."""
    nets = sorted({net for words in devices for net in words[1:5]} | {net for words in capacitors for net in words[1:3]})
    colour = {net: net if net in fixed else "" for net in nets}

    def device_key(words):
        return (words[5], *sorted(words[6:]), *(colour[net] for net in words[1:5]))

    while True:
        touching = {net: [] for net in nets}
        for words in devices:
            for terminal, net in enumerate(words[1:5]):
                touching[net].append(("n", terminal, device_key(words)))
        for words in capacitors:
            for terminal, net in enumerate(words[1:3]):
                touching[net].append(("c", terminal, words[3], colour[words[2 - terminal]]))
        refined = {net: net if net in fixed else repr((colour[net], sorted(touching[net]))) for net in nets}
        if len(set(refined.values())) == len(set(colour.values())):
            break
        colour = refined
    classes = {}
    for net in nets:
        classes.setdefault(colour[net], []).append(net)
    groups = {}
    for words in devices:
        groups.setdefault(device_key(words), []).append(words)
    for members in groups.values():
        for terminal in range(1, 5):
            touched = [words[terminal] for words in members]
            size = len(classes[colour[touched[0]]])
            if size != 1 and (size != len(members) or len(set(touched)) != size):
                return devices, capacitors
    represent = {net: classes[colour[net]][0] for net in nets}
    merged = []
    for members in groups.values():
        first = members[0]
        fins = [word for word in first[6:] if word.startswith("nfin=")]
        if len(fins) != 1 or not fins[0][5:].isdigit():
            return devices, capacitors
        total = int(fins[0][5:]) * len(members)
        merged.append([first[0], *(represent[net] for net in first[1:5]), first[5],
                       *(f"nfin={total}" if word.startswith("nfin=") else word for word in first[6:])])
    loads = {}
    for words in capacitors:
        loads.setdefault((represent[words[1]], represent[words[2]], words[3]), []).append(words[0])
    merged_capacitors = [[names[0], one, two, value if len(names) == 1 else f"{{{len(names)}*{value[1:-1]}}}"]
                         for (one, two, value), names in loads.items()]
    return merged, merged_capacitors


def stage_numbers(devices, port):
    """Each device's stage from the port: 1 for a gate on the port, one more for each gate further
    on, and the stage of any device whose channel it shares."""
    reached, depth, changed = {port: 0}, [None] * len(devices), True
    while changed:
        changed = False
        for index, words in enumerate(devices):
            channel = {words[1], words[3]} - set(SUPPLIES)
            found = [reached[words[2]] + 1] if words[2] in reached and words[2] not in channel else []
            found += [reached[net] for net in channel if net in reached]
            if found and (depth[index] is None or min(found) < depth[index]):
                depth[index] = min(found)
                changed = True
            if depth[index] is not None:
                for net in channel:
                    if reached.get(net, depth[index] + 1) > depth[index]:
                        reached[net] = depth[index]
                        changed = True
    if None in depth:
        raise spice.SimulationError("a device of the ring input stand-in is not reached from its port")
    return depth


KICK = {"phase1": 0.0, "phase2": 1.0, "phase3": 0.0}
LOAD_PREFIXES = ("xprescaler.", "xringinput.")


def load_nodes(stages=None, twins=False):
    """The loads' inner nodes, held at 0 V for the operating point only, because their flops have
    no operating point of their own."""
    _, ring_inner = ring_input_standin(stages=stages, twins=twins)
    return (["prescaled", "prescaledb"] + [f"xprescaler.{net}" for net in decks.inner_nets("prescaler")]
            + [f"xringinput.{net}" for net in ring_inner])


def plate_levels(band, vdd):
    """Starting voltages of the band capacitors' plates, so that each capacitor holds the charge it
    holds while the ring runs, its phase averaging vdd/2.

    A plate's resistor goes to its band line, whose level the plate keeps: at vdd an off plate rides
    the phase around vdd and takes the kick with it; at 0 V the switch holds it there."""
    _, lines = decks.subcircuit("oscillator")
    phases, lines_of = {}, {}
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) < 4:
            continue
        kind, nets = words[0][0].lower(), words[1:3]
        if kind == "c":
            for phase in set(nets) & set(KICK):
                other = nets[1 - nets.index(phase)]
                if other not in SUPPLIES:
                    phases[other] = phase
        elif kind == "r":
            for net in nets:
                other = nets[1 - nets.index(net)]
                if other.startswith("band") and other[4:].isdigit():
                    lines_of[net] = int(other[4:])
    if not phases or set(phases) - set(lines_of):
        raise spice.SimulationError("blocks/oscillator.sp: every band capacitor's plate needs a resistor to its band line")
    bits = decks.bits(band, 5)
    return {f"xoscillator.{plate}": (KICK[phase] * vdd + vdd / 2) if bits[lines_of[plate]] else 0.0
            for plate, phase in phases.items()}


def ring_deck(setting, band, code, step, stop, vdd, supply=0.0, edges=None, *, source_stepping=False, stages=None, twins=False,
              nodeset=None):
    """The ring run's deck; with `edges`, the run stops at that rising edge of phase1.

    gmin stepping fails on every ring deck before source stepping solves it, so `source_stepping`
    goes to source stepping at once: 200 to 390 iterations against 800 to 3000 (by hand at tt, ff and
    slow-cold). A `nodeset` ({node: volts}, from a run of the same code) starts Newton from there instead,
    which took 5 to 12 iterations in every band; the loads' nodes, the held nodes and the nodes that a
    source drives are left out of it."""
    path = decks.forward_netlist(band, code, dividers=False, setting=setting, merged=True)
    if supply:
        path = [line.replace("{vdd}", f"{{vdd+{supply:g}}}") for line in path]
    standin, _ = ring_input_standin(stages=stages, twins=twins)
    supplied = vdd + supply
    held = {**{phase: level * supplied for phase, level in KICK.items()}, **plate_levels(band, supplied),
            **{node: 0.0 for node in load_nodes(stages, twins)}}
    driven = {line.split()[1] for line in path if line[:1].lower() == "v"}
    start = {node: value for node, value in (nodeset or {}).items()
             if node not in held and node not in driven and not node.startswith(LOAD_PREFIXES)}
    options = ["method=trap", "cshunt=1e-17"] + ([] if start else ["noopiter"]) + (["gminsteps=0"] if source_stepping else [])
    return "\n".join([
        f"osc ring band {band} code {decks.code_name(code)} setting {setting} supply {supply:+g}",
        *path,
        "xprescaler vdd 0 phase1 prescaled prescaledb prescaler",
        standin,
        "xringinput vdd 0 phase2 ring_input",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("prescaled", "prescaledb")],
        # the operating point holds the ring's phases at the rails, the plates at their running charge
        # and the loads' flops at 0 V; bias, DAC and filter are solved around them
        *spice.ic_lines(held),
        *spice.ic_lines(start, card=".nodeset"),
        ".options " + " ".join(options + (["autostop"] if edges else [])),
        *([f".meas tran {LAST_EDGE} when v(phase1)={supplied / 2:g} rise={edges}"] if edges else []),
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "run",
        "rusage time totiter traniter tranpoints",
        "wrdata ring_wave.txt v(phase1) v(ctrl)",
        ".endc",
    ])


def simulate(deck, where, corner):
    log = Path(where) / "ring.log"
    with simulators:
        try:
            spice.run(deck, "ring", where, corner)
        except spice.SimulationError:
            # a run that ends before its last edge fails only that measure; the caller counts the edges
            text = log.read_text(errors="replace") if log.exists() else ""
            others = "\n".join(line for line in text.split("\n") if LAST_EDGE not in line.split())
            if "Total analysis time" not in text or spice.ERROR.search(others):
                raise
    return spice.read_table(Path(where) / "ring_wave.txt", ["phase1", "ctrl"])


def simulate_ring(setting, band, code, step, stop, where, corner, supply=0.0, edges=None, **options):
    """A ring run, repeated at a smaller step after a timestep stop; `options` go to ring_deck."""
    for index, factor in enumerate(STEP_RETRIES):
        try:
            return simulate(ring_deck(setting, band, code, step * factor, stop, corner.vdd, supply, edges, **options),
                            Path(where) / f"step{index}", corner)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or index == len(STEP_RETRIES) - 1:
                raise


def ring_edges(corner, wave, supply=0.0):
    return measure.edges(wave["time"], wave["phase1"], (corner.vdd + supply) / 2)


def window_frequency(rising, skip=SKIP_CYCLES, cycles=MEASURE_CYCLES):
    """Frequency over `cycles` whole cycles after the first `skip`, which hold the start."""
    rising = np.asarray(rising, dtype=float)
    if cycles < 1 or skip < (1 if cycles == 1 else 0):
        raise measure.MeasureError(f"a window of {cycles} cycles after {skip} is not measured")
    if rising.size < skip + cycles + 1:
        raise measure.MeasureError(f"{rising.size} rising edges, {skip + cycles + 1} needed")
    if cycles > 1:
        return measure.frequency(measure.edge_run(rising[skip:skip + cycles + 1], least=cycles + 1))
    # a single period is checked against the skipped cycle before it, which shows a missing edge
    intervals = np.diff(measure.edge_run(rising[skip - 1:skip + 2], least=3))
    if intervals.max() > 1.5 * intervals.min():
        raise measure.MeasureError(f"intervals of {intervals[0]:.4g} and {intervals[1]:.4g} s: an edge is missing")
    return float(1 / intervals[1])


def window_control(wave, rising, skip=SKIP_CYCLES, cycles=MEASURE_CYCLES):
    """Mean ctrl in V over the window that window_frequency reads."""
    inside = (wave["time"] >= rising[skip]) & (wave["time"] <= rising[skip + cycles])
    return float(wave["ctrl"][inside].mean())


def ring_step(hz, limit=MAX_STEP):
    return min(1 / hz / STEPS_A_CYCLE, limit)


def ring_frequency(corner, setting, band, code, where, guess, supply=0.0, cycles=MEASURE_CYCLES, skip=SKIP_CYCLES,
                   limit=MAX_STEP, **options):
    """(Hz, mean ctrl in V) over `cycles` cycles after `skip`, at STEPS_A_CYCLE steps a cycle of the
    guessed frequency up to `limit`; a guess whose step is off by more than GUESS_SLACK from the measured
    frequency's is replaced by the measured one and the run repeated."""
    edges = skip + cycles + 1
    for attempt in range(4):
        step = ring_step(guess, limit)
        wave = simulate_ring(setting, band, code, step, STOP_LIMIT * edges / guess,
                             Path(where) / f"attempt{attempt}", corner, supply, edges, **options)
        rising = ring_edges(corner, wave, supply)
        if rising.size < edges:
            guess = 1 / np.median(np.diff(rising[1:])) if rising.size >= 3 else guess / 3
            continue
        found = window_frequency(rising, skip, cycles)
        if abs(ring_step(found, limit) / step - 1) <= GUESS_SLACK:
            return found, window_control(wave, rising, skip, cycles)
        guess = found
    raise measure.MeasureError(f"no steady step at setting {setting}, band {band}, code {code}")


def search(case):
    """The coarse-trim setting by the start-up rule, with the highest frequency the rule visits on
    its way up from setting 0, which is the top band's at that setting. The bench finds it by bisection.

    A search that fails leaves the last setting the rule reaches, so the range rows judge that setting."""
    try:
        setting, visited = tuning.bisect_setting(lambda setting, band, code: case.frequency(setting, band, code))
        failure = None
    except tuning.TuningError as error:
        if error.setting is None:
            raise
        setting, visited, failure = error.setting, error.seen, str(error)
    return setting, max(visited.values()), failure


def band_figures(low, high):
    """Range ends and the overlap of each band with the next, as a share of the wider band's span.

    low and high are each band's frequency at DAC code 0 and full scale, in band order."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.size != high.size or low.size < 2 or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("band figures need two or more bands with finite frequencies at both codes")
    if np.any(high <= low):
        raise measure.MeasureError(f"the DAC does not raise the frequency in band {int(np.argmax(high <= low))}")
    span = high - low
    overlaps = [100 * (high[band] - low[band + 1]) / max(span[band], span[band + 1]) for band in range(low.size - 1)]
    return float(low.min()), float(high.max()), overlaps


def top_step(low, high, units=decks.FINE_UNITS):
    """The fine segment's mean step, the one that the modulator toggles, in Hz, from the frequencies
    at the ends of its range."""
    values = np.asarray([low, high], dtype=float)
    if not np.all(np.isfinite(values)) or min(low, high) <= 0:
        raise measure.MeasureError(f"the DAC step needs two positive finite frequencies, got {low!r} and {high!r}")
    if high <= low:
        raise measure.MeasureError("the fine segment does not raise the frequency")
    return float((high - low) / units)


def drift(rising, start=DRIFT_FROM, stop=DRIFT_TO):
    """Frequency change from start to stop, by a straight-line fit of each cycle's frequency against time."""
    rising = measure.edge_run(rising, least=3)
    middle = (rising[:-1] + rising[1:]) / 2
    inside = (middle >= start) & (middle <= stop)
    if inside.sum() < 10 or rising[-1] < stop:
        raise measure.MeasureError(f"the drift run ends at {rising[-1] * 1e9:.2f} ns with {int(inside.sum())} cycles "
                                   f"from {start * 1e9:g} to {stop * 1e9:g} ns")
    slope = np.polyfit(middle[inside] - start, 1 / np.diff(rising)[inside], 1)[0]
    return float(slope * (stop - start))


def pushing(low, high, supply_step):
    """Supply pushing in Hz/V from the frequencies at vdd - step and vdd + step."""
    values = np.asarray([low, high, supply_step], dtype=float)
    if not np.all(np.isfinite(values)) or low <= 0 or high <= 0 or supply_step <= 0:
        raise measure.MeasureError(f"pushing needs two positive frequencies and a positive supply step, got {low}, {high}, {supply_step}")
    return float((high - low) / (2 * supply_step))


def ripple_spur_dbc(hz_per_volt, ripple=1e-3, offset=tuning.REFERENCE):
    """Sideband of narrow-band FM from a supply ripple of `ripple` volts at `offset` Hz."""
    if not (np.isfinite(hz_per_volt) and hz_per_volt != 0 and ripple > 0 and offset > 0):
        raise measure.MeasureError(f"no spur from a pushing of {hz_per_volt} Hz/V")
    return float(20 * np.log10(abs(hz_per_volt) * ripple / (2 * offset)))


def unit_headroom(corner, where, setting=decks.SETTINGS - 1):
    """Headroom of the DAC's sinks at code 0, every sink on, and the highest trim, on the filter's middle
    node as in the loop."""
    lines = [
        "osc dac headroom",
        *decks.forward_netlist(decks.BANDS - 1, 0, dividers=False, setting=setting),
        ".control",
        "op",
        *decks.sink_headroom_lines(),
        ".endc",
    ]
    with simulators:
        text = spice.run("\n".join(lines), "headroom", where, corner)
    return decks.sink_headroom(spice.values(text))


def case_figures(case, pool, searched=lambda setting: None):
    """Search, then every band at codes 0 and full scale in the chosen setting."""
    setting, top, failure = search(case)
    searched(setting)
    ends = [(0, 0), (decks.BANDS - 1, decks.DAC_TOP), (0, decks.DAC_TOP), (decks.BANDS - 1, 0)]
    # the top band at code 0 goes first, because the bands below start from its operating point
    case.frequency(setting, decks.BANDS - 1, 0)
    list(pool.map(lambda point: case.frequency(setting, *point), ends))
    jobs = [(band, code) for band in range(1, decks.BANDS - 1) for code in (0, decks.DAC_TOP)]
    jobs += [(decks.BANDS - 1, code) for code in FINE_ENDS]
    list(pool.map(lambda point: case.frequency(setting, *point), jobs))
    low = [case.frequency(setting, band, 0) for band in range(decks.BANDS)]
    high = [case.frequency(setting, band, decks.DAC_TOP) for band in range(decks.BANDS)]
    control = {(band, code): case.seen[setting, band, code][1] for band in range(decks.BANDS) for code in (0, decks.DAC_TOP)}
    (case.where / "osc_table.csv").write_text("band,f_code0_ghz,f_full_ghz,ctrl_code0_v,ctrl_full_v\n" + "".join(
        f"{band},{low[band] / 1e9:.4f},{high[band] / 1e9:.4f},{control[band, 0]:.4f},{control[band, decks.DAC_TOP]:.4f}\n"
        for band in range(decks.BANDS)))
    bottom, highest, overlaps = band_figures(low, high)
    step = top_step(*(case.frequency(setting, decks.BANDS - 1, code) for code in FINE_ENDS))
    return {"setting": setting, "top": top, "failure": failure, "low": bottom, "high": highest, "overlaps": overlaps,
            "step": step, "headroom": unit_headroom(case.corner, case.where / "headroom")}


def drift_figures(case, setting):
    """One long run of the top band at mid code: drift from 20 to 40 ns, and the short runs' window
    against the settled frequency, both in Hz, and the run's operating point."""
    band, code = decks.BANDS - 1, tuning.middle_code()
    period = 1 / case.guess(setting, band, code)
    wave = simulate_ring(setting, band, code, min(period / DRIFT_STEPS_A_CYCLE, MAX_STEP), DRIFT_TO + 2 * period,
                         case.where / "drift", case.corner, **({"source_stepping": True, "twins": True} if case.sweep else {}))
    rising = ring_edges(case.corner, wave)
    settled = measure.frequency(rising[(rising >= DRIFT_FROM) & (rising <= DRIFT_TO)])
    return drift(rising), window_frequency(rising) - settled, last_state(case.where / "drift")


def pushing_figure(case, setting, start=None):
    """Supply pushing in Hz/V at the top band and mid code; `start` is an operating point at that
    code for Newton to start from."""
    band, code = decks.BANDS - 1, tuning.middle_code()
    guess = case.guess(setting, band, code)
    # source stepping alone left one run at ss 350 ppm off (-0.59 against -0.840 MHz/mV at reltol 1e-5),
    # and newton from the drift run's operating point gave -0.842 in 5 iterations (by hand)
    options = {"source_stepping": True, "twins": True, "nodeset": start} if start else {}
    found = [ring_frequency(case.corner, setting, band, code, case.where / f"supply{sign:+d}", guess, sign * SUPPLY_STEP,
                            PUSHING_CYCLES, **options)[0] for sign in (-1, 1)]
    return pushing(*found, SUPPLY_STEP)


def drift_and_pushing(case, setting):
    """The drift run's figures, then the pushing from its operating point."""
    drifted, start_error, state = drift_figures(case, setting)
    return drifted, start_error, pushing_figure(case, setting, state)


def cost(where):
    """Runs, repeats and ngspice analysis seconds under a case's folder, from the run logs."""
    logs = sorted(Path(where).rglob("*.log"))
    seconds = sum(float(found[-1]) for log in logs
                  if (found := re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"))))
    repeated = sum(1 for log in logs if log.parent.name.startswith("step") and log.parent.name != "step0")
    return len(logs), repeated, seconds


def report(case, figures):
    print(f"# schematic, osc bench at {case.corner.name} ({case.corner.process}, {case.corner.temp:g} C, {case.corner.vdd:g} V, "
          f"rfactor {case.corner.rfactor:g}, cfactor {case.corner.cfactor:g}): coarse-trim setting by the start-up rule, "
          "ring with prescaler, divider ring input and buffer loads, DAC and filter as control")
    if figures["failure"]:
        print(f"# the search found no setting ({figures['failure']}); the figures below are at the last setting it reached")
    print(f"{case.name('trim_setting')} = {figures['setting']}")
    print(f"{case.name('search_top_ghz')} = {figures['top'] / 1e9:.4f}")
    print(f"{case.name('f_low_ghz')} = {figures['low'] / 1e9:.4f}")
    print(f"{case.name('f_high_ghz')} = {figures['high'] / 1e9:.4f}")
    for overlap in figures["overlaps"]:
        print(f"{case.name('overlap_pct')} = {overlap:.2f}")
    print(f"{case.name('dac_lsb_mhz')} = {figures['step'] / 1e6:.3f}")
    print(f"# schematic, osc bench at {case.corner.name}: DAC sinks at code 0 and trim setting {decks.SETTINGS - 1}, operating point")
    print(f"{case.name('dac_headroom_mv')} = {figures['headroom'] * 1e3:.1f}")
    runs, repeated, seconds = cost(case.where)
    print(f"# osc bench at {case.corner.name}: {runs} ngspice runs, {repeated} of them repeats after a timestep stop, "
          f"{seconds:.0f} s of ngspice analysis time")


def main():
    corner, where = spice.corner(), spice.folder()
    cases = [Case(corner, where / "osc", sweep=True)]
    cases += [Case(spice.CROSSINGS[name], where / f"osc_{name}", f"_{name}", sweep=True) for name in spice.CROSSED_AT.get(corner.name, ())]
    home, extra = cases[0], []
    with ThreadPoolExecutor(4 * WORKERS) as pool, ThreadPoolExecutor(len(cases) + 2) as outer:

        def searched(setting):
            extra.append(outer.submit(drift_and_pushing, home, setting))

        running = [outer.submit(case_figures, home, pool, searched)]
        running += [outer.submit(case_figures, case, pool) for case in cases[1:]]
        try:
            for future in as_completed(running):
                future.result()
            found = [future.result() for future in running]
            drifted, start, push = extra[0].result()
        except Exception:
            for executor in (pool, outer):
                executor.shutdown(wait=False, cancel_futures=True)
            raise
    (where / "osc_table.csv").write_text((home.where / "osc_table.csv").read_text())
    for case, figures in zip(cases, found):
        report(case, figures)
    # the drift row counts coarse steps, as it did when the DAC had one segment of that step
    step = found[0]["step"] * decks.FINE_PER_COARSE
    print(f"# schematic, osc bench at {corner.name}: band {decks.BANDS - 1}, code {tuning.middle_code()}, one run of "
          f"{DRIFT_TO * 1e9:g} ns at {DRIFT_STEPS_A_CYCLE} steps a cycle")
    print(f"drift_mhz = {drifted / 1e6:.4f}")
    print(f"drift_lsb = {abs(drifted) / step:.4f}")
    print(f"drift_fine_lsb = {abs(drifted) / found[0]['step']:.4f}")
    print(f"start_error_lsb = {abs(start) / step:.4f}")
    print(f"# schematic, osc bench at {corner.name}: band {decks.BANDS - 1}, code {tuning.middle_code()}, "
          f"supply {corner.vdd:g} V +- {SUPPLY_STEP * 1e3:g} mV")
    print(f"pushing_mhz_per_mv = {push / 1e9:.3f}")
    print(f"supply_spur_dbc_per_mv = {ripple_spur_dbc(push):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
