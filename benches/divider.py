"""Prescaler and divider on transistors, clocked from two ring phases, over divide ratio and ring frequency."""

import argparse
import concurrent.futures
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import detector  # noqa: E402
from onadcclock import decks, measure, spice  # noqa: E402

REFERENCE_HZ = 250e6
RATIOS = range(8, 16)
# the coarse-trim search visits up to 9.5 GHz, and the sweep runs 20% beyond it
TOP_HZ = 11.5e9
BETWEEN_HZ = (8.5e9, 9.5e9, 10.5e9)

STEPS = 30
# ngspice stops with a time step too small once the step reaches a few gate delays, so a
# point's step is capped by its corner: at ff 11 of 12 points on steps over 3 ps stopped in one
# run, and at tt 5 of 6 on steps over 5 ps. A point that still stops runs once more on steps of
# 2.5 ps at most.
STEP_CAP = {"ff": 2.9e-12, "tt": 4.4e-12}
FINER_STEP = 2.5e-12
RAMP = 50e-12
# the divider starts from its all-zero state and its first fb edge comes 15 to 16.2 ring
# cycles after the supply ramp for even m, and one prescaler cycle later for odd m, whose first
# half is the long one; a run lasts until then, the fb periods after it and two more cycles, in
# which the late copy of mid for odd m falls
FIRST_EDGE_CYCLES = 16
FB_PERIODS = 1
# Only the seed point runs from the supply ramp. The others restart from its node voltages
# after the settling cycles with their own ratio and frequency: the count runs from zero to
# its first wrap whatever the ratio, and its first wrap comes about 14 ring cycles after the
# ramp, so the restarted point's own select lines set every fb period that it measures.
SETTLE_CYCLES = 12
SEED = (8, TOP_HZ)
RESTART_SETTLE = 2
SELECT_LINES = ("m0", "m1", "m2")

# phase2 rises two thirds of a ring period after phase1, as in the three-stage ring
LAG = 2 / 3
LAG_TOLERANCE = 0.02
# the ring's phases take about a fifth of a period from 20 to 80%; the drivers and their
# load shape that edge, and the sources' own edges are short
SOURCE_EDGE = 0.1
# the band capacitance on a ring phase grows with the period, so the bench load does too
LOAD_PER_PERIOD = 0.09e-15 / 1e-12

INTERVAL_TOLERANCE = 0.05
HIGH_MIN = 100e-12
# the retiming flops resolve within 9 ps of their clock edge at every corner
MARGIN_MIN = 15e-12

# retiming stages inside the divider, each with its clock and data inputs
STAGES = (("catch", "xdivider.catchclock", ("xdivider.fbd", "xdivider.midd")),
          ("retime", "xdivider.retimeclock", ("xdivider.fbc", "xdivider.midc")))
PROBES = ("phase1", "phase2", "fb", "mid", "xdivider.catchclock", "xdivider.retimeclock", "xdivider.fbd",
          "xdivider.midd", "xdivider.fbc", "xdivider.midc")
MARGINS = [f"{stage}_{side}_ps" for stage, _, _ in STAGES for side in ("setup", "hold")]


def points():
    """(ratio, ring frequency): each ratio at its own frequency and at the top, the odd and even ratio in between."""
    own = [(ratio, 2 * ratio * REFERENCE_HZ) for ratio in RATIOS]
    between = [(15, frequency) for frequency in BETWEEN_HZ] + [(14, 9.5e9)]
    top = [(ratio, TOP_HZ) for ratio in RATIOS]
    return own + between + top


def point_name(ratio, frequency):
    return f"m{ratio}_{round(frequency / 1e6)}mhz"


def first_edge_cycles(ratio):
    """Ring cycles from the supply ramp to the latest first fb edge of a ratio."""
    return FIRST_EDGE_CYCLES + 2 * (ratio % 2)


def window(ratio, frequency, restarted=False):
    """Start of the measured stretch and end of the run, in seconds."""
    period = 1 / frequency
    cycles = first_edge_cycles(ratio) + FB_PERIODS * 2 * ratio + 2
    if restarted:
        return RESTART_SETTLE * period, (cycles - SETTLE_CYCLES) * period
    return 2 * RAMP + SETTLE_CYCLES * period, 2 * RAMP + cycles * period


def resumed(period):
    """The time of a run from the supply ramp at which a restarted run begins."""
    return 2 * RAMP + SETTLE_CYCLES * period


def phase_source(name, lag, period, start=0.0):
    return f"""{decks.trapezoid_clock(f"{name}source", 2 * RAMP + lag * period, period, SOURCE_EDGE, "{vdd}", start)}
N{name}invp {name}n {name}source vdd vdd pmos_lvt l=20n nfin=3 $ fanout near 3 into the driver
N{name}invn {name}n {name}source 0 0 nmos_lvt l=20n nfin=3 $ fanout near 3 into the driver
N{name}drivep {name} {name}n vdd vdd pmos_lvt l=20n nfin=8 $ sets the edge with the load, the block's own load small beside it
N{name}driven {name} {name}n 0 0 nmos_lvt l=20n nfin=8 $ sets the edge with the load, the block's own load small beside it
c{name}n {name}n 0 {{cwire}}
c{name} {name} 0 {{cwire}}
c{name}band {name} 0 {LOAD_PER_PERIOD * period:.4e}
"""


def step(frequency, process=None, finer=False):
    """The point's maximum step: a share of the ring period, capped by the corner's process."""
    found = min(1 / frequency / STEPS, STEP_CAP.get(process, math.inf))
    return min(found, FINER_STEP) if finer else found


def deck(ratio, frequency, finer=False, state=None, keep=None, process=None):
    """The point's deck, from the supply ramp, or restarted from a state when one is given; with
    keep, the run also writes every node to that raw file."""
    period = 1 / frequency
    start, stop = window(ratio, frequency, state is not None)
    code = ratio - 8
    bits = [(code >> k) & 1 for k in range(3)]
    supply = "{vdd}" if state else f"pwl(0 0 {RAMP} {{vdd}})"
    begin = resumed(period) if state else 0.0
    # dynamic flop nodes float at dc, so a run starts from a supply ramp or from a state, never
    # from an operating point of its own
    if state:
        initial = "\n".join(spice.ic_lines({node: value for node, value in state.items() if node not in SELECT_LINES}))
        analysis = f".tran {step(frequency, process, finer):.4e} {stop:.6e} 0 {step(frequency, process, finer):.4e}"
    else:
        initial = ""
        analysis = f".tran {step(frequency, process, finer):.4e} {stop:.6e} 0 {step(frequency, process, finer):.4e} uic"
    return f"""divider bench, m = {ratio}, ring at {frequency / 1e9:.3f} ghz
* 0.1 ff on every node makes the ff runs stop less often, and moves the tt margins by under
* 3 ps against 0.01 ff
.options method=trap cshunt=1e-16
vsupply vdd 0 {supply}
vdivider vdd_divider 0 {supply}

* ring phases, each through two inverters into a ring-like load
{phase_source("phase1", 0, period, begin)}
{phase_source("phase2", LAG, period, begin)}
xprescaler vdd 0 phase1 prescaled prescaledb prescaler
xdivider vdd_divider 0 prescaled phase2 m0 m1 m2 fb mid divider
cprescaled prescaled 0 {{cwire}}
cprescaledb prescaledb 0 {{cwire}}
vm0 m0 0 {{{bits[0]}*vdd}}
vm1 m1 0 {{{bits[1]}*vdd}}
vm2 m2 0 {{{bits[2]}*vdd}}

* the edge-pulse generators' input inverters
Nfbloadp fbload fb vdd vdd pmos_lvt l=20n nfin=2
Nfbloadn fbload fb 0 0 nmos_lvt l=20n nfin=2
Nmidloadp midload mid vdd vdd pmos_lvt l=20n nfin=2
Nmidloadn midload mid 0 0 nmos_lvt l=20n nfin=2

{initial}
{analysis}
.meas tran supply_current avg i(vdivider) from={start:.6e} to={stop:.6e}
.control
run
wrdata waveforms.txt {" ".join(f"v({node})" for node in PROBES)}
{f"write {keep}" if keep else ""}
.endc
"""


def transitions(time, wave, level):
    return np.sort(np.concatenate([measure.edges(time, wave, level, "rise"), measure.edges(time, wave, level, "fall")]))


def setup_hold(clock, data, start, stop):
    """Shortest setup and hold of the data transitions in [start, stop] against the sampling clock edges."""
    clock, data = np.sort(np.asarray(clock, float)), np.asarray(data, float)
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(data))):
        raise measure.MeasureError("a clock edge or data transition is not a number")
    inside = data[(data >= start) & (data <= stop)]
    if inside.size == 0:
        raise measure.MeasureError("no data transition inside the window")
    if clock.size < 3 or clock[0] > start or clock[-1] < stop:
        raise measure.MeasureError("the clock edges do not cover the window")
    first = np.searchsorted(clock, start, side="right") - 1
    last = np.searchsorted(clock, stop, side="left")
    gaps = np.diff(clock[first:last + 1])
    if gaps.size == 0 or gaps.max() > 1.5 * np.median(gaps):
        raise measure.MeasureError("a clock edge is missing inside the window")
    after = np.searchsorted(clock, inside, side="right")
    return float(np.min(clock[after] - inside)), float(np.min(inside - clock[after - 1]))


def count_and_interval(ring, fb, mid):
    """Ring edges in each fb period, and each mid edge's distance after fb in mean ring periods."""
    ring, fb, mid = (np.asarray(edges, float) for edges in (ring, fb, mid))
    if not all(np.all(np.isfinite(edges)) for edges in (ring, fb, mid)):
        raise measure.MeasureError("an edge time is not a number")
    if fb.size < 2:
        raise measure.MeasureError(f"{fb.size} fb edges, two or more are needed")
    counts = measure.counts(ring, fb)
    inside = ring[(ring >= fb[0]) & (ring <= fb[-1])]
    if inside.size < 3:
        raise measure.MeasureError("too few ring edges between the fb edges")
    period = np.mean(np.diff(inside))
    intervals = []
    for begin, end in zip(fb[:-1], fb[1:]):
        found = mid[(mid > begin) & (mid < end)]
        if found.size != 1:
            raise measure.MeasureError(f"{found.size} mid edges in one fb period")
        intervals.append((found[0] - begin) / period)
    return counts, np.asarray(intervals)


def passes(ratio, counts, intervals):
    return bool(np.all(counts == 2 * ratio) and np.all(np.abs(intervals - ratio) <= INTERVAL_TOLERANCE))


def worst_point(results, keys):
    """(value, point, key) of the smallest figure among keys over every point."""
    found = [(results[name][key], name, key) for name in results for key in keys]
    if not found:
        raise measure.MeasureError("no figures to pick the worst of")
    if any(not isinstance(value, (int, float)) or math.isnan(value) for value, _, _ in found):
        raise measure.MeasureError("a figure to pick the worst of is not a number")
    return min(found, key=lambda item: item[0])


def high_times(time, wave, level, start):
    """Width of each whole pulse that rises after start; a wave with none fails."""
    up = measure.edges(time, wave, level, "rise")
    down = measure.edges(time, wave, level, "fall")
    found = [down[down > edge][0] - edge for edge in up[up > start] if np.any(down > edge)]
    if not found:
        raise measure.MeasureError(f"no whole pulse after {start * 1e12:.1f} ps")
    return found


def simulate(ratio, frequency, corner, where, state=None, seed=False):
    """One point's figures, restarted from a state when one is given; a seed's also carry its state
    after the settling cycles."""
    name = point_name(ratio, frequency)
    where = Path(where) / name
    start, stop = window(ratio, frequency, state is not None)
    keep = f"{name}.raw" if seed else None
    for finer in (False, True):
        try:
            text = spice.run(deck(ratio, frequency, finer, state, keep, corner.process), name, where, corner,
                             want=["supply_current"])
            break
        except spice.SimulationError as error:
            if finer or "Timestep too small" not in str(error):
                raise
    found = spice.values(text)
    if seed:
        names, values = detector.read_raw(where / keep)
        (where / keep).unlink()
        settled = detector.state_at(names, values, resumed(1 / frequency))
    table = spice.read_table(where / "waveforms.txt", list(PROBES))
    time = table["time"]
    if time[-1] < stop - 1e-12:
        raise spice.SimulationError(f"{name}: the transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
    level = corner.vdd / 2

    low = measure.edges(time, table["phase1"], 0.2 * corner.vdd, "rise")
    high = measure.edges(time, table["phase1"], 0.8 * corner.vdd, "rise")
    low = low[low > start]
    edge_share = np.median([high[high > moment][0] - moment for moment in low if np.any(high > moment)]) * frequency
    phase1 = measure.edges(time, table["phase1"], level, "rise")
    ring = measure.edges(time, table["phase2"], level, "rise")
    lag = np.median([(edge - phase1[phase1 < edge][-1]) * frequency for edge in ring if np.any(phase1 < edge)])
    fb = measure.edges(time, table["fb"], level, "rise")
    fb = fb[fb > start][:FB_PERIODS + 1]
    mid = measure.edges(time, table["mid"], level, "rise")
    if fb.size < FB_PERIODS + 1:
        raise spice.SimulationError(f"{name}: {fb.size} fb edges between {SETTLE_CYCLES} ring cycles and the end of the run, "
                                    f"{FB_PERIODS + 1} needed")
    counts, intervals = count_and_interval(ring, fb, mid)

    margins = {}
    for stage, clock, inputs in STAGES:
        edges = measure.edges(time, table[clock], level, "rise")
        pairs = [setup_hold(edges, transitions(time, table[wave], level), start, fb[-1]) for wave in inputs]
        margins[f"{stage}_setup_ps"] = min(setup for setup, _ in pairs) * 1e12
        margins[f"{stage}_hold_ps"] = min(hold for _, hold in pairs) * 1e12

    highs = high_times(time, table["fb"], level, start) + high_times(time, table["mid"], level, start)
    if not highs:
        raise spice.SimulationError(f"{name}: no whole fb or mid pulse after the settling cycles")
    return {
        "ratio": ratio,
        "frequency": frequency,
        "finer": finer,
        "lag": lag,
        "edge_share": edge_share,
        "count": int(max(counts, key=lambda value: abs(value - 2 * ratio))),
        "periods": float(max(intervals, key=lambda value: abs(value - ratio))),
        "passed": passes(ratio, counts, intervals),
        **margins,
        "high_ps": min(highs) * 1e12,
        "power_uw": -found["supply_current"] * corner.vdd * 1e6,
        "restarted": state is not None,
        **({"state": settled} if seed else {}),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    arguments = parser.parse_args()

    corner = spice.corner()
    where = spice.folder() / "divider"
    try:
        seed = simulate(*SEED, corner, where, seed=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            jobs = {point_name(*point): pool.submit(simulate, *point, corner, where, seed["state"])
                    for point in points() if point != SEED}
            results = {name: job.result() for name, job in jobs.items()}
        results = {point_name(*point): seed if point == SEED else results[point_name(*point)] for point in points()}
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1

    print(f"# schematic: prescaler and divider on transistors at {corner.name}, ring phases from two sources "
          f"through inverters, {STEPS} steps a ring cycle, {FB_PERIODS} fb period after the first fb edge")
    print(f"# {point_name(*SEED)} runs from the supply ramp, the others restart from its state after {SETTLE_CYCLES} ring cycles")
    finer = [name for name, result in results.items() if result["finer"]]
    cap = STEP_CAP.get(corner.process)
    limit = f"at most {cap * 1e12:g} ps" if cap else "not capped"
    print(f"# maximum step {limit} at {corner.process}, and once more on steps of {FINER_STEP * 1e12:g} ps at most "
          f"after a stop: {', '.join(finer) or 'none'}")
    failures = 0
    for name, result in results.items():
        print(f"ring_lag_periods_{name} = {result['lag']:.3f}")
        print(f"count_{name} = {result['count']}")
        print(f"mid_interval_periods_{name} = {result['periods']:.3f}")
        for key in MARGINS:
            print(f"{key}_{name} = {result[key]:.1f}")
        print(f"high_time_ps_{name} = {result['high_ps']:.1f}")
        print(f"divider_power_uw_{name} = {result['power_uw']:.1f}")
        failed = (not result["passed"] or abs(result["lag"] - LAG) > LAG_TOLERANCE
                  or result["high_ps"] < HIGH_MIN * 1e12
                  or min(result[key] for key in MARGINS) < MARGIN_MIN * 1e12)
        failures += failed

    shares = [result["edge_share"] for result in results.values()]
    print(f"ring_edge_share_min = {min(shares):.3f}")
    print(f"ring_edge_share_max = {max(shares):.3f}")
    for key in MARGINS:
        value, name, _ = worst_point(results, [key])
        print(f"# {key} worst at {name}")
        print(f"{key} = {value:.1f}")
    value, name, key = worst_point(results, MARGINS)
    print(f"# retime margin worst at {name}, {key[:-3].replace('_', ' ')}")
    print(f"retime_margin_worst_ratio = {results[name]['ratio']}")
    print(f"retime_margin_worst_ghz = {results[name]['frequency'] / 1e9:.3f}")
    print(f"retime_margin_ps = {value:.1f}")
    print(f"divider_points = {len(results)}")
    print(f"divider_finer_runs = {len(finer)}")
    print(f"divider_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
