"""Detector bench: the reference offset from the mid-period point at which the sampler's decision flips."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, measure, merge, spice  # noqa: E402

RATIO = 30
MIDDLE = RATIO // 2
REFERENCE = 250e6
RING = RATIO * REFERENCE
PERIOD = 1 / RING
# phase2 rises two thirds of a ring period after phase1, as in the three-stage ring
LAG = 2 / 3
RAMP = 50e-12
RAMP_SHARE = 0.25
LOAD_PER_PERIOD = 0.045e-15 / 1e-12
# the proportional path at about the loop's trim at tt, its sink gate from a stand-in for the dac's
# reference diode fed the coarse unit's current at setting 3
PROPORTIONAL_TRIM = 21
PROPORTIONAL_UNIT = 213e-9
PROPORTIONAL_REFERENCE_UNITS = 12
STEP = 2e-12
# farads on every node
SHUNT = 1e-17

# first pass from the supply ramp, long enough for the divider's first whole fb to mid interval
FIRST_STOP = 5.2e-9
FIRST_REFERENCE = 0.5e-9
FIRST_FB_AFTER = 1.0e-9
INTERVAL_TOLERANCE = 0.05

# Each probe restarts from the first pass's state a little over one ring period before mid, so the
# retiming flop of mid acts inside the probe, and stops once the sampler has decided.
PROBE_BEFORE = 0.2e-9
PROBE_AFTER = 0.15e-9
FB_AFTER = 0.06e-9

WINDOW = 64e-12
GUESS_STEP = 4e-12
RESOLUTION = 0.1e-12
# the bench's own search steps out from 0 ps, where the point lay within 0.7 ps at tt, ss and ff, and three
# halvings of the step reach the resolution
SEARCH_STEP = 0.7e-12
# mid came at 4.41 to 4.46 ns at tt, ss and ff, so the bench's own first pass ends at 4.8 ns, and
# its probes start a little over one ring period before mid
BENCH_STOP = 4.8e-9
BENCH_BEFORE = 0.15e-9

PROBES = ("ref", "fb", "mid", "q", "qb", "early", "earlyb", "xsampler.outd", "xsampler.outdb", "xsampler.sample",
          "xdetector.setb", "xdetector.resetb")


class SearchError(RuntimeError):
    pass


def clock_pwl(rising, high, rise, start, stop, level):
    """PWL points of a clock with the given rising edges, each high for `high`, seen from start for stop seconds."""
    points = []
    for edge in sorted(rising):
        points += [(edge, 0.0), (edge + rise, level), (edge + high, level), (edge + high + rise, 0.0)]
    if not points:
        return "0 0"
    times = np.array([time for time, _ in points]) - start
    levels = np.array([value for _, value in points])
    keep = (times > 0) & (times <= stop + high)
    text = [(0.0, float(np.interp(0.0, times, levels, left=0.0, right=0.0)))] + list(zip(times[keep], levels[keep]))
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in text)


def periodic(delay, period, start, stop):
    """Rising edges at delay + k period that reach into [start - period, start + stop + period]."""
    first = max(0, math.floor((start - delay) / period) - 1)
    last = math.ceil((start + stop - delay) / period) + 1
    return [delay + k * period for k in range(first, last + 1)]


def phase_source(name, delay, start, stop, vdd, behavioural=False):
    rise = RAMP_SHARE * PERIOD
    if behavioural:
        source = decks.trapezoid_clock(f"{name}source", delay, PERIOD, RAMP_SHARE, f"{vdd:g}", start)
    else:
        source = f"v{name}source {name}source 0 pwl({clock_pwl(periodic(delay, PERIOD, start, stop), PERIOD / 2, rise, start, stop, vdd)})"
    return [
        source,
        f"N{name}invp {name}n {name}source vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, light stage",
        f"N{name}invn {name}n {name}source 0 0 nmos_lvt l=20n nfin=2 $ 2 fins, light stage",
        f"N{name}drivep {name} {name}n vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, sets the edge with the load",
        f"N{name}driven {name} {name}n 0 0 nmos_lvt l=20n nfin=4 $ 4 fins, sets the edge with the load",
        f"c{name}n {name}n 0 {{cwire}}",
        f"c{name} {name} 0 {{cwire}}",
        f"c{name}band {name} 0 {LOAD_PER_PERIOD * PERIOD:.4e}",
    ]


def switch_load():
    """The proportional path's switches on q and qb, their other nets held by the bench.

    A load for the mismatch seeds, which are many: the gates load q and qb as in the loop while the
    path's trim units, which only carry dc, are left out."""
    _, lines = decks.subcircuit("proportional")
    kept, held = [], set()
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) < 6 or words[0][0].lower() != "n" or words[2] not in ("q", "qb"):
            continue
        nets = [net if net in ("q", "qb", "vdd", "vss") else f"held_{net}" for net in (words[1], words[3])]
        held.update(net for net in nets if net.startswith("held_"))
        kept.append(" ".join([words[0], nets[0], words[2], nets[1], words[4], *words[5:]]))
    if not kept:
        raise spice.SimulationError("blocks/proportional.sp has no device with its gate on q or qb")
    ports = " ".join(sorted(held))
    return [f".subckt switch_load vdd vss q qb {ports}", *kept, ".ends switch_load",
            f"xproportional vdd 0 q qb {ports} switch_load", *[f"v{net} {net} 0 {{vdd/2}}" for net in sorted(held)]]


def sink_gate_standin():
    """The DAC's sink gate for the proportional path, as its reference diode fed a fixed current."""
    units = PROPORTIONAL_REFERENCE_UNITS
    return [f"isinkgate vdd sinkgate {units * PROPORTIONAL_UNIT:.4e}",
            f"nsinkreference sinkgate sinkgate sinkreference 0 nmos_lvt l=100n nfin={16 * units}",
            f"rsinkreference sinkreference 0 {{{562.5 / units:.6g}k*rfactor}}",
            "csinkgate sinkgate 0 {cwire}"]


def netlist(corner, ref_edges, start, stop, copies=None, load="proportional", behavioural=False):
    """The decision path as in the loop, seen from `start` of the first pass for `stop` seconds.

    copies maps a block to a copy of its subcircuit under another name (a mismatch seed's), and
    behavioural draws the ring phases from behavioural sources instead of PWL ones. The load is
    the proportional path, the same with its trim units merged (onadcclock/merge.py, exact for
    the static trim), or its switches alone."""
    copies = copies or {}
    cells = {name: copies[name].split(None, 2)[1] if name in copies else name
             for name in ("prescaler", "divider", "detector", "sampler")}
    vdd = corner.vdd
    supply = f"pwl(0 0 {RAMP:g} {vdd:g})" if start == 0 else f"{vdd:g}"
    reference = clock_pwl([edge - decks.EDGE / 2 for edge in ref_edges], 1 / REFERENCE / 2, decks.EDGE, start, stop, vdd)
    lines = [
        *copies.values(),
        f"vsupply vdd 0 {supply}",
        *phase_source("phase1", 2 * RAMP, start, stop, vdd, behavioural),
        *phase_source("phase2", 2 * RAMP + LAG * PERIOD, start, stop, vdd, behavioural),
        f"xprescaler vdd 0 phase1 prescaled prescaledb {cells['prescaler']}",
        f"xdivider vdd 0 prescaled phase2 m0 m1 m2 fb mid {cells['divider']}",
        *decks.divide_lines(RATIO),
        decks.REFERENCE_DRIVER,
        f"vrefsource refsource 0 pwl({reference})",
        "xrefdriver vdd 0 refsource ref refdriver",
        f"xdetector vdd 0 ref fb q qb {cells['detector']}",
        f"xsampler vdd 0 mid q qb early earlyb {cells['sampler']}",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("prescaled", "prescaledb", "ref", "fb", "mid", "q", "qb", "early",
                                                   "earlyb")],
    ]
    if load in ("proportional", "merged"):
        block = "proportional"
        if load == "merged":
            ties = merge.line_ties(decks.NOMINAL_SETTING, PROPORTIONAL_TRIM)["proportional"]
            lines.insert(0, merge.merged_subcircuit(block, ties))
            block = "proportional_merged"
        lines += [
            *sink_gate_standin(),
            f"xproportional vdd 0 q qb enable trim0 trim1 trim2 trim3 trim4 trim5 sinkgate pout {block}",
            "vpout pout 0 {vdd/2}",
            *decks.trim_lines(PROPORTIONAL_TRIM),
        ]
    elif load == "switches":
        lines += switch_load()
    else:
        raise ValueError(f"no load {load!r}")
    return lines


def read_raw(path):
    """Names and values of an ngspice binary raw file of real vectors."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise spice.SimulationError(f"{path} is not a binary raw file")
    text = head.decode("latin-1")
    count = int(re.search(r"No\. Variables:\s*(\d+)", text)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", text)[1])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", text.split("\nVariables:", 1)[-1])
    if len(names) != count or len(body) < 8 * count * points:
        raise spice.SimulationError(f"{path} holds {len(names)} names of {count} and {len(body)} bytes for {points} points")
    values = np.frombuffer(body[:8 * count * points], dtype=np.float64).reshape(points, count)
    return [name.lower() for name in names], values


def state_at(names, values, time):
    """Node voltages at a time inside a run, for .ic cards; branch currents and device nodes are left out."""
    times = values[:, 0]
    if not times[0] <= time <= times[-1]:
        raise spice.SimulationError(f"the state at {time:.4g} s lies outside the run")
    state = {}
    for index, name in enumerate(names):
        node = name[2:-1] if name.startswith("v(") else name
        if index == 0 or "#" in node or node.startswith("i(") or node in ("0", "gnd"):
            continue
        state[node] = float(np.interp(time, times, values[:, index]))
    return state


def waves(names, values, wanted):
    columns = {}
    for net in wanted:
        for name in (net, f"v({net})"):
            if name in names:
                columns[net] = values[:, names.index(name)]
                break
        else:
            raise spice.SimulationError(f"the raw file holds no node {net}")
    keep = np.concatenate([np.diff(values[:, 0]) > 0, [True]])
    return {"time": values[keep, 0], **{net: column[keep] for net, column in columns.items()}}


def transient(corner, lines, stop, name, where, state=None, shunt=SHUNT):
    body = [f"{name}", *lines]
    if state:
        body += spice.ic_lines(state)
    body += [
        f".options method=trap cshunt={shunt:g}",
        f".tran {STEP:g} {stop:.6e} 0 {STEP:g}" + ("" if state else " uic"),
        ".control",
        "run",
        f"write {name}.raw",
        ".endc",
    ]
    spice.run("\n".join(body), name, where, corner)
    names, values = read_raw(Path(where) / f"{name}.raw")
    if values[-1, 0] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the transient stopped at {values[-1, 0]:.4g} s of {stop:.4g} s")
    return names, values


def aligned(time):
    """The last ring source period start at or before a time, so that a restart's sources continue the first pass's."""
    return 2 * RAMP + math.floor((time - 2 * RAMP) / PERIOD) * PERIOD


def first_pass(corner, where, load="proportional", behavioural=False, stop=FIRST_STOP, before=PROBE_BEFORE, shunt=SHUNT):
    """The path from the supply ramp: the divider's first whole fb to mid interval and the states before fb and mid.

    The run lasts `stop`, and the probes restart `before` mid, a little more to align with the ring."""
    names, values = transient(corner, netlist(corner, [FIRST_REFERENCE], 0.0, stop, load=load,
                                              behavioural=behavioural), stop, "first_pass", where, shunt=shunt)
    (Path(where) / "first_pass.raw").unlink()
    wave = waves(names, values, PROBES)
    time, half = wave["time"], corner.vdd / 2
    fb = measure.edges(time, wave["fb"], half)
    fb = fb[fb > FIRST_FB_AFTER]
    mid = measure.edges(time, wave["mid"], half)
    if fb.size == 0 or not np.any(mid > fb[0]):
        raise spice.SimulationError(f"the divider gave no fb edge followed by mid within {stop * 1e9:g} ns")
    fb_edge, mid_edge = float(fb[0]), float(mid[mid > fb[0]][0])
    interval = (mid_edge - fb_edge) / PERIOD
    if abs(interval - MIDDLE) > INTERVAL_TOLERANCE:
        raise spice.SimulationError(f"mid follows fb by {interval:.3f} ring periods, not {MIDDLE}")
    if mid_edge + PROBE_AFTER > stop:
        raise spice.SimulationError("the first pass ends before the probes would")
    ref = measure.edges(time, wave["ref"], half)
    if ref.size != 1:
        raise spice.SimulationError(f"{ref.size} reference edges in the first pass, one expected")
    start, fb_start = aligned(mid_edge - before), aligned(fb_edge - before)
    return {"fb": fb_edge, "mid": mid_edge, "start": start, "fb_start": fb_start, "load": load, "behavioural": behavioural, "shunt": shunt,
            "driver": float(ref[0] - FIRST_REFERENCE), "state": state_at(names, values, start),
            "fb_state": state_at(names, values, fb_start),
            "set_pulse": pulse_width(time, wave["xdetector.setb"], half, ref[0]),
            "reset_pulse": pulse_width(time, wave["xdetector.resetb"], half, fb_edge)}


def fb_edge(corner, where, first, copies, tag=""):
    """The fb edge of a mismatch copy, restarted from the first pass's state before fb."""
    start = first["fb_start"]
    stop = first["fb"] + FB_AFTER - start
    name = f"fb{tag}"
    names, values = transient(corner, netlist(corner, [FIRST_REFERENCE], start, stop, copies, first["load"],
                                              first["behavioural"]), stop, name, where, first["fb_state"], first["shunt"])
    (Path(where) / f"{name}.raw").unlink()
    wave = waves(names, values, ["fb"])
    edges = measure.edges(wave["time"] + start, wave["fb"], corner.vdd / 2)
    if edges.size != 1:
        raise measure.MeasureError(f"{edges.size} fb edges in the restart before fb, one expected")
    return float(edges[0])


def pulse_width(time, wave, level, after):
    """Width of the first low pulse after a time."""
    down = measure.edges(time, wave, level, "fall")
    down = down[down > after]
    if down.size == 0:
        raise measure.MeasureError("no pulse after the edge")
    up = measure.edges(time, wave, level, "rise")
    up = up[up > down[0]]
    if up.size == 0:
        raise measure.MeasureError("the pulse does not end")
    return float(up[0] - down[0])


def offset(ref_edge, fb_edge, period, middle=MIDDLE):
    """Reference edge minus feedback edge minus M ring periods, as the loop bench's phase error."""
    values = (ref_edge, fb_edge, period)
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise measure.MeasureError("an edge time or the ring period is not a finite number")
    if period <= 0:
        raise measure.MeasureError("the ring period must be positive")
    if not fb_edge < ref_edge < fb_edge + 2 * middle * period:
        raise measure.MeasureError("the reference edge lies outside the feedback period that it is measured in")
    return ref_edge - fb_edge - middle * period


def decision(time, wave, vdd, clock_edge):
    """The sampler's decision after a clock edge: (early, decision time), early when outd is the one pulled low.

    Near a tie both outputs fall together and the first past half supply can still lose, so
    the winner is the first to reach a fifth of the supply, and its time is its last fall through
    half supply before that."""
    resolved = {}
    for net in ("xsampler.outd", "xsampler.outdb"):
        deep = measure.edges(time, wave[net], 0.2 * vdd, "fall")
        deep = deep[deep > clock_edge]
        if deep.size:
            resolved[net] = float(deep[0])
    if not resolved:
        raise measure.MeasureError("the sampler made no decision after its clock edge")
    net = min(resolved, key=resolved.get)
    half = measure.edges(time, wave[net], vdd / 2, "fall")
    half = half[(half > clock_edge) & (half <= resolved[net])]
    if half.size == 0:
        raise measure.MeasureError("the winning output reached a fifth of the supply without passing half of it")
    return net == "xsampler.outd", float(half[-1]) - clock_edge


def probe(corner, where, first, source_offset, copies=None, fb=None, tag=""):
    """One decision, with the reference source's edge set so that ref lands near mid + offset."""
    start = first["start"]
    stop = first["mid"] + PROBE_AFTER - start
    edge = first["mid"] + source_offset - first["driver"]
    name = f"probe{tag}"
    names, values = transient(corner, netlist(corner, [FIRST_REFERENCE, edge], start, stop, copies, first["load"],
                                              first["behavioural"]), stop, name, where, first["state"], first["shunt"])
    (Path(where) / f"{name}.raw").unlink()
    wave = waves(names, values, PROBES)
    time, half = wave["time"] + start, corner.vdd / 2
    ref = measure.edges(time, wave["ref"], half)
    mid = measure.edges(time, wave["mid"], half)
    if ref.size != 1 or mid.size != 1:
        raise measure.MeasureError(f"a probe holds {ref.size} reference and {mid.size} mid edges, one of each expected")
    early, took = decision(time, wave, corner.vdd, float(mid[0]))
    if (wave["early"][-1] > half) != early or (wave["earlyb"][-1] > half) == early:
        raise measure.MeasureError("the sampler's output latch disagrees with its decision")
    return {"offset": offset(float(ref[0]), first["fb"] if fb is None else fb, PERIOD), "early": early,
            "decision": took}


def narrow(test, low, high, lower, upper, resolution, limit=40):
    """Bisection between a probe that decided early at low and one that decided late at high."""
    for _ in range(limit):
        if upper[1] - lower[1] <= resolution:
            return lower, upper
        middle = (low + high) / 2
        found = test(middle)
        if found[0]:
            low, lower = middle, found
        else:
            high, upper = middle, found
    raise SearchError("the search did not narrow to its resolution")


def bracket_search(test, low, high, resolution):
    """The flip of a decision that is early below it and late above it, inside [low, high].

    test(x) returns (early, measured offset). Returns the two probes that bracket the flip,
    within resolution of each other, or raises SearchError when the window holds no flip."""
    if not low < high or resolution <= 0:
        raise SearchError("the search window or resolution is empty")
    lower, upper = test(low), test(high)
    if not lower[0] or upper[0]:
        raise SearchError(f"the decision does not flip between {low * 1e12:.1f} and {high * 1e12:.1f} ps")
    return narrow(test, low, high, lower, upper, resolution)


def expanding_search(test, guess, step, resolution, reach):
    """The flip near a guess: steps outward, doubling, until the decision changes, then bisects."""
    if step <= 0 or resolution <= 0 or reach < step:
        raise SearchError("the step and resolution must be positive and the step within the reach")
    here, found = guess, test(guess)
    direction = 1 if found[0] else -1
    span = step
    while abs(here + direction * span - guess) <= reach:
        there = here + direction * span
        other = test(there)
        if other[0] != found[0]:
            if direction > 0:
                return narrow(test, here, there, found, other, resolution)
            return narrow(test, there, here, other, found, resolution)
        here, found, span = there, other, 2 * span
    raise SearchError(f"the decision does not flip within {reach * 1e12:.1f} ps of {guess * 1e12:.1f} ps")


def search(corner, where, first=None, copies=None, guess=None, step=GUESS_STEP, window=WINDOW, resolution=RESOLUTION):
    """The decision point and its probes: a first pass, then a bisection of probes restarted from it.

    With a guess the search steps outward from it until the decision changes; with copies, the
    mismatch copies, fb is measured again from the state before it."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    first = first or first_pass(corner, where)
    fb = fb_edge(corner, where, first, copies) if copies else None
    probes = []

    def test(source_offset):
        found = probe(corner, where, first, source_offset, copies, fb, tag=str(len(probes)))
        probes.append(found)
        return found["early"], found["offset"]

    if guess is None:
        lower, upper = bracket_search(test, -window, window, resolution)
    else:
        lower, upper = expanding_search(test, guess, step, resolution, window)
    return {"point": (lower[1] + upper[1]) / 2, "first": first, "probes": probes, "bracket": (lower[1], upper[1]),
            "fb": first["fb"] if fb is None else fb}


def decision_point(corner, where, shunt=SHUNT, behavioural=False):
    """The decision point in seconds: the reference offset from the mid-period point at which the sampler flips,
    with the proportional path's trim units merged as its load and `shunt` farads on every node, stepping out
    from 0 ps as the bench does; with `behavioural`, the first pass has the bench's own ring phases from sources."""
    Path(where).mkdir(parents=True, exist_ok=True)
    options = {"behavioural": True, "stop": BENCH_STOP, "before": BENCH_BEFORE} if behavioural else {}
    first = first_pass(corner, where, load="merged", shunt=shunt, **options)
    return search(corner, where, first=first, guess=0.0, step=SEARCH_STEP)["point"]


def main():
    corner, where = spice.corner(), spice.folder() / "detector"
    first = first_pass(corner, where, load="merged", behavioural=True, stop=BENCH_STOP, before=BENCH_BEFORE)
    found = search(corner, where, first, guess=0.0, step=SEARCH_STEP)
    probes = found["probes"]
    print(f"# schematic, detector bench at {corner.name}: reference driver, detector, sampler with its replica clock path, "
          f"prescaler and divider on transistors at N = {RATIO}, ring phases from sources through inverters")
    print(f"# proportional path at trim {PROPORTIONAL_TRIM} as its load, its trim units merged (onadcclock/merge.py)")
    print(f"# first pass: fb at {first['fb'] * 1e9:.3f} ns and mid at {first['mid'] * 1e9:.3f} ns of {BENCH_STOP * 1e9:g} ns")
    print(f"# decision point by {len(probes)} probes stepping out from 0 ps by {SEARCH_STEP * 1e12:g} ps and then bisecting, "
          f"each restarted from the first pass before mid")
    print(f"decision_point_ps = {found['point'] * 1e12:.2f}")
    print(f"decision_bracket_ps = {(found['bracket'][1] - found['bracket'][0]) * 1e12:.3f}")
    print(f"detector_set_pulse_ps = {first['set_pulse'] * 1e12:.1f}")
    print(f"detector_reset_pulse_ps = {first['reset_pulse'] * 1e12:.1f}")
    print("# sampler decision time from the mid edge at the probe closest to the decision point")
    print(f"sampler_decision_near_ps = {max(item['decision'] for item in probes) * 1e12:.1f}")
    print(f"mid_interval_periods = {(first['mid'] - first['fb']) / PERIOD:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, SearchError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
