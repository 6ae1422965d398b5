"""Loop bench, split form: the settling run with a fitted behavioural oscillator and dividers,
then reference cycles on transistors alone from its final state."""

import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import detector  # noqa: E402
import osc  # noqa: E402
from onadcclock import decks, measure, spice, tuning  # noqa: E402

ROOT = spice.ROOT
RATIO = 30
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
WORKERS = int(os.environ.get("ONADCCLOCK_WORKERS", 3))

CODES = [0, 32, 64, 96, decks.DAC_UNITS]

# divider timing on transistors, steps a ring cycle
DIVIDER_STEPS = 100

# settling run, in reference cycles
DISPLACEMENT = 150e-12
STEP_AT = 60
STEP_PPM = 500
CYCLES = 290
LOCK_WINDOW = 100
QUALIFY_WINDOW = 40
# The lock gear is asked for at FINE_AT and entered at the next turning point of the acquiring limit
# cycle, whose half period ran 18 to 42 cycles; the lock window starts ENTRY_WAIT cycles later.
ENTRY_WAIT = 50
FINE_AT = CYCLES - LOCK_WINDOW - ENTRY_WAIT
LOCK_SPREAD = 20e-12
EARLY_SHARE = (0.25, 0.75)
SETTLING_STEP = 3.5e-12
# The ff settling run stopped with "Timestep too small" 36 ps after a reference edge at 74 ns even
# with cshunt, so a run that stops is repeated once at a smaller maximum step, and the bench says so.
SETTLING_RETRY_STEP = 3.0e-12

# A 0.01 fF shunt on every node gets the ASAP7 decks through "Timestep too small" at the
# sampler's decision (seen at ff, -40 C), where no maximum step alone was reliable.
SHUNT = ".options cshunt=1e-17"

# The current into the stand-in is sensed across 1 ohm (0.25 mV, about 0.1 LSB). A 0 V source between
# the two capacitive nodes rang at +-1.3 A under trap integration and ran the phase away.
SENSE = 1.0
FREQUENCY_RAMP = 1e-9

# lock point against the detector bench's decision point: limit-cycle mean, divider fit and bisection
LOCK_POINT_BOUND = 3e-12

# transistor cycles
WARMUP = 6e-9
CYCLES_IN_LOCK = 9
NUDGE = 100e-12
CYCLES_AFTER_NUDGE = 5
STEPS_A_RING_CYCLE = 100
# The twins sit a little late of the lock point, so their decisions are late and the nudge must flip them.
PLACE_LATE = 10e-12
DUTY_START_BOUND = 0.0125
DUTY_STEP_BAND = (0.8, 1.2)
CORRECTION_BAND = (0.7, 1.3)
# sidebands on a grid of a quarter of the reference, fitted together over whole periods
SIDEBAND_GRID = REFERENCE / 4
SIDEBAND_LIMIT = -45.0

BANDWIDTH = 2.7e6


class Stages:
    """CPU and wall time of the bench's stages, ngspice children included."""

    def __init__(self):
        self.rows, self.lock = [], threading.Lock()

    def __call__(self, name):
        stages = self

        class Stage:
            def __enter__(self):
                self.start = (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF), os.times().elapsed)

            def __exit__(self, *_):
                children, own, wall = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF), os.times().elapsed
                cpu = sum(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
                          for after, before in ((children, self.start[0]), (own, self.start[1])))
                with stages.lock:
                    stages.rows.append((name, cpu / 60, (wall - self.start[2]) / 60))

        return Stage()


def divider_timing(corner, setting, band, code, ring_hz, where):
    """fb and mid against the ring edges that retime them, the count and the edge rate, from a transistor run.

    Each delay is taken from the ring edge just before the output edge, so the ring's slow start
    does not enter the fitted interval from fb to mid."""
    stop = 3.5 * PERIOD
    save = ["phase2", "fb", "mid"]
    step = 1 / ring_hz / DIVIDER_STEPS
    wave = decks.run_forward(corner, band, code, stop, save, Path(where) / "divider_timing", step=step, name="divider", setting=setting)
    return timing_figures(corner, wave)


def timing_figures(corner, wave):
    """Delays of fb and mid from the ring edges that retime them, the count, the fb-to-mid interval and fb's edge.

    The divider starts from an arbitrary state while the ring is still settling, so its first
    period is skipped, and the interval is counted between the retiming ring edges of the last
    fb and the mid after it."""
    time, half = wave["time"], corner.vdd / 2
    ring = measure.edges(time, wave["phase2"], half)
    fb = measure.edges(time, wave["fb"], half)
    mid = measure.edges(time, wave["mid"], half)
    fb, mid = fb[fb > PERIOD], mid[mid > PERIOD]
    paired = [edge for edge in fb if np.any(mid > edge)]
    if fb.size < 2 or not paired or ring.size == 0 or ring[0] >= min(fb[0], mid[0] if mid.size else fb[0]):
        raise measure.MeasureError("the transistor divider made fewer than two fb edges and a mid edge after them past its first period")
    count = measure.counts(ring, fb)

    def retiming(edge):
        return ring[ring < edge][-1]

    fb_delay = float(np.mean([edge - retiming(edge) for edge in fb]))
    mid_delay = float(np.mean([edge - retiming(edge) for edge in mid]))
    last = paired[-1]
    after = mid[mid > last][0]
    periods = int(np.sum((ring > retiming(last)) & (ring <= retiming(after))))
    low, high = 0.1 * corner.vdd, 0.9 * corner.vdd
    rise = measure.edges(time, wave["fb"], high)[-1] - measure.edges(time, wave["fb"], low)[-1]
    return {"count": [int(value) for value in count], "fb_delay": fb_delay, "mid_delay": mid_delay,
            "interval_periods": periods, "edge": abs(rise) / 0.8}


def standin_currents(corner, where, setting, codes):
    """The DAC into the control stand-in at each code: the node's voltage, the standing current and the units' current.

    The stand-in's devices sit at their balance point, and its control node runs about 12 mV above the
    oscillating ring's at one current, which moves the standing current by several LSB; the settling
    run's stand-in therefore gets its currents from these operating points, not from the ring's."""
    lines = [
        "dac into the control stand-in",
        "vsupply vdd 0 {vdd}",
        "vdrain standin_drain 0 {vdd/2}",
        decks.control_standin(),
        "xbias vdd 0 nbias pbias bias",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} standing units dac",
        "vstanding standing ctrl 0",
        "vunits units ctrl 0",
        "xcontrol vdd 0 ctrl standin_drain control_standin",
        *decks.coarse_lines(setting),
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl")],
        *decks.code_lines(0),
        ".control",
    ]
    reached = 0
    for code in sorted(codes):
        lines += [f"alter vt{index} dc={corner.vdd}" for index in range(reached, code)]
        reached = max(reached, code)
        lines += ["op", f"let ctrl_{code} = v(ctrl)", f"let standing_{code} = i(vstanding)", f"let units_{code} = i(vunits)",
                  f"print ctrl_{code}", f"print standing_{code}", f"print units_{code}"]
    lines.append(".endc")
    want = [f"{name}_{code}" for code in codes for name in ("ctrl", "standing", "units")]
    found = spice.values(spice.run("\n".join(lines), "standin", Path(where) / "currents", corner, want=want))
    table = {code: (found[f"ctrl_{code}"], found[f"standing_{code}"], found[f"units_{code}"]) for code in codes}
    if any(standing <= 0 or units < -1e-9 for _, standing, units in table.values()):
        raise measure.MeasureError(f"a DAC current into the stand-in has the wrong sign: {table}")
    return table


def dc_currents(corner, where, setting, trim, volts):
    """DAC unit step and proportional current per trim unit, from operating points at the control node's voltage."""
    lines = [
        "dac and proportional currents",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} standing units dac",
        f"vstanding standing 0 {volts:.5f}",
        f"vunits units 0 {volts:.5f}",
        "xproportional vdd 0 q qb enable trim0 trim1 trim2 trim3 trim4 trim5 nbias pbias pout proportional",
        f"vpout pout 0 {volts:.5f}",
        "vq q 0 {vdd}",
        "vqb qb 0 0",
        *decks.trim_lines(trim),
        *decks.coarse_lines(setting),
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias")],
        *decks.code_lines(0),
        ".control",
        "op",
        "let dac_standing = i(vstanding)",
        "let dac_zero = i(vunits)",
        "let up = i(vpout)",
        "print dac_standing",
        "print dac_zero",
        "print up",
        "alter vq dc=0",
        f"alter vqb dc={corner.vdd}",
        "op",
        "let down = i(vpout)",
        "print down",
        *[f"alter vt{index} dc={corner.vdd}" for index in range(decks.DAC_UNITS)],
        "op",
        "let dac_full = i(vunits)",
        "print dac_full",
        ".endc",
    ]
    text = spice.run("\n".join(lines), "currents", Path(where) / "currents", corner, want=["dac_standing", "dac_zero", "dac_full", "up", "down"])
    return current_figures(spice.values(text), trim)


def current_figures(found, trim):
    """Currents into the loop's nodes, positive when they raise the ring's frequency.

    A source's current in ngspice is positive flowing into its positive node from the circuit, so
    a DAC or an up current that charges the node reads positive and a down current negative."""
    lsb = (found["dac_full"] - found["dac_zero"]) / decks.DAC_UNITS
    currents = {"dac_lsb": lsb, "standing": found["dac_standing"], "ip_up": found["up"] / trim, "ip_down": -found["down"] / trim}
    for name, value in currents.items():
        if not value > 0:
            raise measure.MeasureError(f"{name} is {value:.4g} A, not a current into the control node of the right sign")
    return currents


def ring_fit(points, table, codes):
    """Fitted points (current into the stand-in at DC, ring frequency) at each code, and the gain.

    The ring runs start from the running charge and hold their frequency from the first cycles on,
    so each code's frequency pairs with the stand-in's currents at that code."""
    fit = []
    for (hertz, _), code in zip(points, codes):
        _, standing, units = table[code]
        fit.append((standing + units, hertz))
    if any(later[0] <= earlier[0] or later[1] <= earlier[1] for earlier, later in zip(fit, fit[1:])):
        raise measure.MeasureError(f"the fitted current or frequency does not rise with the code: {fit}")
    gain = (fit[-1][1] - fit[0][1]) / (fit[-1][0] - fit[0][0])
    return fit, gain


def compile_integrator(where, preset):
    """The integrator with its own gears, preset to `preset`."""
    vvp = Path(where) / "integrator.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), f"-Pintegrator_cosim.PRESET={preset}",
               str(ROOT / "rtl" / "integrator_cosim.sv"), str(ROOT / "rtl" / "integrator.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return vvp.name


def integrator_lines(vvp, fb_digital, early_analog, reset_source, fine_source, vdd):
    """The integrator in Icarus through d_cosim, with explicit bridge delays.

    d_cosim fills a Verilog vector from its most significant bit, so both lists run from the top bit down."""
    codes = " ".join(f"t{index}" for index in range(decks.DAC_UNITS))
    digital = " ".join(f"code{index}" for index in range(decks.DAC_UNITS))
    msb_first = " ".join(f"code{index}" for index in reversed(range(decks.DAC_UNITS)))
    return [
        f".model tobits adc_bridge in_low={vdd * 0.45:g} in_high={vdd * 0.55:g} rise_delay=1p fall_delay=1p",
        f".model tolevels dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p",
        f'.model integrator d_cosim delay=10p simulation="ivlng" sim_args=["{vvp}"]',
        f"atobits [{early_analog} {reset_source} {fine_source}] [early_d reset_d fine_d] tobits",
        f"aintegrator [fine_d early_d reset_d {fb_digital}] [{msb_first}] integrator",
        f"atolevels [{digital}] [{codes}] tolevels",
        *[f"ct{index} t{index} 0 {{cwire}}" for index in range(decks.DAC_UNITS)],
        "bcode dac_code 0 v=(" + "+".join(f"v(t{index})" for index in range(decks.DAC_UNITS)) + f")/{vdd:g}",
    ]


def half_code_lines(code, fb_digital, vdd):
    """The DAC held at code + 1/2: units below code on, unit `code` toggled on every fb edge.

    This is the integrator's first-order delta-sigma output at a code fraction of one half, which
    over the few cycles of the run the lock gear (1/4096 LSB a cycle) does not move."""
    if not 0 <= code < decks.DAC_UNITS:
        raise ValueError(f"a half code needs a unit above code {code}")
    levels = [int(code > index) for index in range(decks.DAC_UNITS)]
    held = [index for index in range(decks.DAC_UNITS) if index != code]
    return [
        *decks.level_sources([f"t{index}" for index in held], [levels[index] for index in held]),
        ".model toggle d_tff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p",
        ".model constant d_pullup load=0",
        "aone one_d constant",
        f"atoggle one_d {fb_digital} NULL NULL toggle_d NULL toggle",
        f".model tolevels dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p",
        f"atolevels [toggle_d] [t{code}] tolevels",
        f"ct{code} t{code} 0 {{cwire}}",
    ]


def control_sense_fit(fit):
    """The fitted frequency table against control current, widened beyond its ends along the end slopes."""
    points = sorted(fit)
    slope_low = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    slope_high = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    reach = points[-1][0] - points[0][0]
    return [(points[0][0] - reach, points[0][1] - reach * slope_low), *points,
            (points[-1][0] + reach, points[-1][1] + reach * slope_high)]


def phase_lines(fit, timing, edges_ref, vdd):
    """Behavioural ring and dividers: the ring's phase against a nominal ramp, and fb and mid from it.

    The node phase holds only the ring's phase less N times the reference's, in ring cycles,
    so it stays small and keeps its precision over the whole run. The fitted frequency is
    a straight-line interpolation of the transistor ring's measured points against the current
    into the control node, which sets the ring's current. A fit against the node's voltage
    would turn a millivolt of difference between the stand-in and the ring into 100 MHz."""
    step_time = edges_ref[STEP_AT]
    first, second = RATIO / PERIOD, RATIO / (edges_ref[STEP_AT + 1] - edges_ref[STEP_AT])
    table = ", ".join(f"{amps * 1e6:.5f}, {hertz / 1e9:.6f}" for amps, hertz in control_sense_fit(fit))
    # the nominal frequency moves to the stepped one over 1 ns, so no source jumps at the step
    change, later = second - first, step_time + FREQUENCY_RAMP
    nominal = (f"({first / 1e9:.9f} + {change / 1e9:.9f}*min(max((time - {step_time:.6e})/{FREQUENCY_RAMP:g}, 0), 1))")
    into = f"(time - {step_time:.6e})"
    ramp = (f"({first:.9e}*time + {change:.9e}*(time < {step_time:.6e} ? 0 : (time < {later:.6e} ? "
            f"{into}*{into}/{2 * FREQUENCY_RAMP:g} : time - {step_time + FREQUENCY_RAMP / 2:.6e})))")
    steep = 2.2 / (2 * math.pi * REFERENCE * timing["edge"])
    fb_cycles = timing["fb_delay"] * first
    mid_cycles = RATIO // 2 + timing["mid_delay"] * first
    return [
        f"bphase 0 phase i=pwl((v(ctrl) - v(ctrlsense))*{1e6 / SENSE:g}, {table}) - {nominal}",
        "cphase phase 0 1e-9",
        "rphase phase 0 1e15",
        f"bfb fb 0 v={vdd:g}/2*(1 + tanh({steep:.3f}*sin(2*pi*({ramp} + v(phase) - {fb_cycles:.6f})/{RATIO})))",
        f"bmid mid 0 v={vdd:g}/2*(1 + tanh({steep:.3f}*sin(2*pi*({ramp} + v(phase) - {mid_cycles:.6f})/{RATIO})))",
        f".model fbbits adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        "afbbits [fb] [fb_d] fbbits",
    ]


STATE_NODES = ["ctrl", "pout", "middle"]


def settling_deck(corner, setting, fit, preset, trim, start, timing, vvp, edges_ref, stop, tmax):
    vdd = corner.vdd
    waves = ["ref", "fb", "mid", "ctrl", "dac_code", "early", "phase"]
    lines = [
        "loop settling run, behavioural oscillator and dividers",
        "vsupply vdd 0 {vdd}",
        "vdrain standin_drain 0 {vdd/2}",
        decks.REFERENCE_DRIVER,
        decks.control_standin(),
        decks.pwl_clock(edges_ref, PERIOD, stop, vdd),
        "xrefdriver vdd 0 refsource ref refdriver",
        "xbias vdd 0 nbias pbias bias",
        "xdetector vdd 0 ref fb q qb detector",
        "xsampler vdd 0 mid q qb early earlyb sampler",
        "xproportional vdd 0 q qb enable trim0 trim1 trim2 trim3 trim4 trim5 nbias pbias pout proportional",
        "xfilter pout middle ctrl 0 filter",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} ctrl middle dac",
        f"rsense ctrl ctrlsense {SENSE:g}",
        "xcontrol vdd 0 ctrlsense standin_drain control_standin",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "q", "qb", "pout", "middle", "ctrl", "early", "earlyb", "ref", "fb", "mid")],
        *decks.trim_lines(trim),
        *decks.coarse_lines(setting),
        *phase_lines(fit, timing, edges_ref, vdd),
        f"vreset reset 0 pwl(0 0 {PERIOD * 1.5:.4e} 0 {PERIOD * 1.5 + 20e-12:.4e} {vdd:g})",
        f"vfine fine 0 pwl(0 0 {edges_ref[FINE_AT] - PERIOD / 4:.4e} 0 {edges_ref[FINE_AT] - PERIOD / 4 + 20e-12:.4e} {vdd:g})",
        *integrator_lines(vvp, "fb_d", "early", "reset", "fine", vdd),
        f".nodeset v(q)=0 v(qb)={vdd:g} v(early)=0 v(earlyb)={vdd:g}",
        f".ic v(phase)=0 v(ctrlsense)={start['ctrl']:.5f} " + " ".join(f"v({net})={start[net]:.5f}" for net in STATE_NODES),
        ".options method=trap",
        SHUNT,
        ".save " + " ".join(f"v({net})" for net in dict.fromkeys(waves + STATE_NODES)),
        f".tran {tmax:g} {stop:g} 0 {tmax:g}",
        ".control",
        "run",
        "wrdata settling_wave.txt " + " ".join(f"v({net})" for net in waves),
        "wrdata settling_end.txt " + " ".join(f"v({net})" for net in STATE_NODES),
        ".endc",
    ]
    return "\n".join(lines)


def settling_run(corner, where, setting, fit, preset, trim, start, timing, tmax=SETTLING_STEP, name="settling"):
    """The settling run from the preset, with the filter's nodes at their values for the preset's currents."""
    where = Path(where) / name
    where.mkdir(parents=True, exist_ok=True)
    vvp = compile_integrator(where, preset)
    f_nominal = RATIO / PERIOD
    first_mid = (RATIO // 2) / f_nominal + timing["mid_delay"]
    stepped = PERIOD / (1 + STEP_PPM * 1e-6)
    edges_ref = decks.reference_edges(first_mid - DISPLACEMENT, PERIOD, CYCLES + 2, STEP_AT, stepped)
    stop = float(edges_ref[CYCLES] + PERIOD / 2)
    deck = settling_deck(corner, setting, fit, preset, trim, start, timing, vvp, edges_ref, stop, tmax=tmax)
    spice.run(deck, "settling", where, corner, minutes=100)
    wave = spice.read_table(where / "settling_wave.txt", ["ref", "fb", "mid", "ctrl", "code", "early", "phase"])
    end = np.loadtxt(where / "settling_end.txt", ndmin=2)[-1, 1::2]
    if end.size != len(STATE_NODES) or not np.all(np.isfinite(end)):
        raise measure.MeasureError("the settling run's end state is incomplete")
    return wave, dict(zip(STATE_NODES, end)), edges_ref, stepped


def decisions(time, early, fb, level):
    """The sampler's decision in force at each fb edge, 1 for an early reference."""
    return (np.interp(fb, time, early) > level).astype(int)


def limit_cycle_span(decided):
    """First and last index of the whole limit cycles in a run of decisions, or None.

    A limit cycle runs from one turn from late to early to the next."""
    turns = np.nonzero((np.asarray(decided[:-1]) == 0) & (np.asarray(decided[1:]) == 1))[0] + 1
    if turns.size < 2:
        return None
    return int(turns[0]), int(turns[-1])


def lock_figures(corner, wave, stepped):
    """Phase error at the detector's inputs, the lock point and the lock windows.

    Lock needs, as the lock detector has it, the count and an early share of 25 to 75% in both the
    qualifying window before the request for the lock gear and the lock window, which starts
    ENTRY_WAIT cycles after it; the integrator must have entered the lock gear, at a change of
    decision, before the lock window, and the lock window must also hold the frequency and a small
    spread. The lock point is the mean phase error
    over the whole limit cycles of the acquiring gear in the qualifying window, where the loop
    is at balance by construction, or over the lock window when that is at balance."""
    half = corner.vdd / 2
    time = wave["time"]
    ref = measure.edges(time, wave["ref"], half)
    fb = measure.edges(time, wave["fb"], half)
    at, errors = measure.phase_errors(ref, fb)
    if errors.size < LOCK_WINDOW + ENTRY_WAIT + QUALIFY_WINDOW:
        raise measure.MeasureError(f"{errors.size} phase errors, fewer than the {LOCK_WINDOW + ENTRY_WAIT + QUALIFY_WINDOW} "
                                   "cycles of the two windows and the wait between them")
    window = errors[-LOCK_WINDOW:]
    window_start = at[-LOCK_WINDOW]
    asked = at[-(LOCK_WINDOW + ENTRY_WAIT)]
    qualify_start = at[-(LOCK_WINDOW + ENTRY_WAIT + QUALIFY_WINDOW)]

    def counted(edges, start, stop):
        return int(np.sum((edges >= start) & (edges < stop)))

    def share(start, stop):
        chosen = fb[(fb >= start) & (fb < stop)]
        if chosen.size == 0:
            raise measure.MeasureError("no fb edge in a lock window")
        return float(np.mean(decisions(time, wave["early"], chosen, half)))

    end = time[-1] + 1.0
    qualify_counts = abs(counted(fb, qualify_start, asked) - counted(ref, qualify_start, asked)) <= 1
    window_counts = abs(counted(fb, window_start, end) - counted(ref, window_start, end)) <= 1
    spread = float(window.max() - window.min())
    frequency_error = measure.frequency(fb[fb >= window_start]) / (1 / stepped) - 1
    early_share = share(qualify_start, asked)
    early_share_in_lock = share(window_start, end)
    balanced = EARLY_SHARE[0] <= early_share_in_lock <= EARLY_SHARE[1]
    qualified = qualify_counts and EARLY_SHARE[0] <= early_share <= EARLY_SHARE[1]
    # the integrator enters the lock gear at the first turning point, a change of decision, after the request
    waiting = fb[(fb >= fb[fb < asked][-1]) & (fb < window_start)] if ENTRY_WAIT and np.any(fb < asked) else np.array([])
    turned = np.flatnonzero(np.diff(decisions(time, wave["early"], waiting, half))) if waiting.size > 1 else np.array([])
    entry_cycles = int(turned[0]) + 1 if turned.size else (0 if not ENTRY_WAIT else -1)
    held = window_counts and spread <= LOCK_SPREAD and abs(frequency_error) < 1e-4 and balanced and entry_cycles >= 0

    # one decision and one phase error a reference edge, the decision at the fb edge just before it
    qualifying = (at >= qualify_start) & (at < asked)
    before = [fb[fb < edge][-1] for edge in at[qualifying]]
    span = limit_cycle_span(decisions(time, wave["early"], np.asarray(before), half))
    if span is not None:
        lock_point, source = float(np.mean(errors[qualifying][span[0]:span[1]])), "limit_cycles"
    elif balanced:
        lock_point, source = float(np.mean(window)), "lock_window"
    else:
        lock_point, source = float("nan"), "none"
    return {"at": at, "errors": errors, "systematic": lock_point, "source": source,
            "cycles_in_mean": (span[1] - span[0]) if span else (LOCK_WINDOW if balanced else 0),
            "lock_window_mean": float(np.mean(window)), "spread": spread,
            "locked": bool(qualified and held and source != "none"), "qualified": qualified, "held": held,
            "frequency_error": frequency_error, "early_share": early_share, "early_share_in_lock": early_share_in_lock,
            "entry_cycles": entry_cycles}


def filter_values(corner):
    """Cfirst, Rfirst, Csecond and Rsecond of blocks/filter.sp at this corner."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    factors = {"rfactor": corner.rfactor, "cfactor": corner.cfactor}
    _, lines = decks.subcircuit("filter")
    found = {}
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) < 4 or words[0].lower() not in ("cfirst", "rfirst", "csecond", "rsecond"):
            continue
        value = re.fullmatch(r"\{?\s*([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\s*(?:\*\s*(rfactor|cfactor))?\s*\}?", words[3].lower())
        if not value:
            raise measure.MeasureError(f"blocks/filter.sp: cannot read the value of {words[0]}: {words[3]}")
        found[words[0].lower()] = float(value[1]) * scale.get(value[2] or "", 1.0) * factors.get(value[3], 1.0)
    if len(found) != 4:
        raise measure.MeasureError(f"blocks/filter.sp: found {sorted(found)}, not the four filter elements")
    return found


def expected_correction(corner, duty_steps, cycle_starts, drive, gain_hz_per_amp, control_ohms, chosen):
    """Ring frequency change the proportional path should make from measured duty steps.

    Each cycle's duty step drives 2 Ip times that step into the filter's input; the current
    reaching the control node, through Rfirst, Csecond and Rsecond into the diode's resistance,
    is integrated exactly and turned into frequency with the fitted gain, then averaged over the
    chosen cycles."""
    values = filter_values(corner)
    cfirst, rfirst, csecond = values["cfirst"], values["rfirst"], values["csecond"]
    rout = values["rsecond"] + control_ohms
    matrix = np.array([[-1 / (rfirst * cfirst), 1 / (rfirst * cfirst)],
                       [1 / (rfirst * csecond), -1 / (rfirst * csecond) - 1 / (rout * csecond)]])
    step = PERIOD / 400
    propagate = np.eye(2) + matrix * step
    state, means = np.zeros(2), []
    for index, start in enumerate(cycle_starts):
        current = 2 * drive * duty_steps[index]
        inflow = np.array([current / cfirst, 0.0]) * step
        total = 0.0
        for _ in range(400):
            state = propagate @ state + inflow
            total += state[1] / rout
        means.append(gain_hz_per_amp * total / 400)
    return float(np.mean([means[index] for index in chosen]))


def transistor_netlist(corner, setting, band, trim, ref_edges, stop, enable=1, enable_at=None):
    vdd = corner.vdd
    lines = [
        "vsupply vdd 0 {vdd}",
        "vreference vrefdd 0 {vdd}",
        decks.REFERENCE_DRIVER,
        decks.pwl_clock(ref_edges, PERIOD, stop, vdd) if len(ref_edges) else "vrefsource refsource 0 0",
        "xrefdriver vrefdd 0 refsource ref refdriver",
        (ROOT / "blocks" / "pll.sp").read_text(),
        "xpll vdd 0 ref band0 band1 band2 band3 band4 coarse0 coarse1 coarse2 m0 m1 m2 enable trim0 trim1 trim2 trim3 trim4 trim5",
        f"+ {decks.code_ports()}",
        "+ early earlyb fb mid ctrl clk_out pll",
        "cload clk_out 0 20f",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("ref", "early", "earlyb", "fb", "mid")],
        *decks.band_lines(band),
        *decks.coarse_lines(setting),
        *decks.divide_lines(RATIO),
        *enable_lines(trim, enable, vdd, enable_at),
        f".nodeset v(xpll.q)=0 v(xpll.qb)={vdd:g} v(early)=0 v(earlyb)={vdd:g}",
    ]
    return lines


def enable_lines(trim, enable, vdd, enable_at=None):
    """Trim lines with the proportional path's enable held at 0 or 1, or switched on at enable_at seconds."""
    if enable_at is None:
        return decks.trim_lines(trim, enable)
    lines = decks.trim_lines(trim, 0)
    ramp = f"venable enable 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {vdd:g})"
    return [ramp if line.startswith("venable ") else line for line in lines]


def held_at_start(corner, band, filter_state):
    """Nodes held for the operating point that starts a transistor run, released at its first step.

    The filter and control node take the given state, the ring's phases sit at the rails with
    its band plates at their running charge, as in the osc bench, and the prescaler's and
    divider's flops, which have no operating point of their own, sit at 0 V."""
    held = {name if name == "ctrl" else f"xpll.{name}": float(value) for name, value in filter_state.items()}
    held.update({f"xpll.{node}": level * corner.vdd for node, level in osc.KICK.items()})
    held.update({f"xpll.{node}": value for node, value in osc.plate_levels(band, corner.vdd).items()})
    for block, instance in (("prescaler", "xprescaler"), ("divider", "xdivider")):
        held.update({f"xpll.{instance}.{net}": 0.0 for net in decks.inner_nets(block)})
    held.update({"xpll.prescaled": 0.0, "xpll.prescaledb": 0.0, "fb": 0.0, "mid": 0.0})
    return held


TRANSISTOR_WAVES = ["ref", "fb", "mid", "ctrl", "ring", "out", "supply", "q", "early"]


def transistor_deck(corner, setting, band, trim, code, held, ref_edges, stop, tmax, enable=1, enable_at=None):
    vdd = corner.vdd
    vectors = "v(ref) v(fb) v(mid) v(ctrl) v(xpll.phase2) v(clk_out) i(vsupply) v(xpll.q) v(early)"
    lines = [
        "loop on transistors alone",
        *transistor_netlist(corner, setting, band, trim, ref_edges, stop, enable, enable_at),
        f".model fbbits adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        "afbbits [fb] [fb_d] fbbits",
        *half_code_lines(code, "fb_d", vdd),
        *spice.ic_lines(held),
        ".options method=trap",
        SHUNT,
        f".save {vectors}",
        f".tran {tmax:g} {stop:g} 0 {tmax:g}",
        ".control",
        "run",
        f"wrdata transistor_wave.txt {vectors}",
        ".endc",
    ]
    return "\n".join(lines)


def twin_period(stepped, code_mean, code, lsb_hz):
    """The reference period at which the fitted ring balances with the DAC at code + 1/2.

    The settling run balanced at code_mean with its reference stepped, so the period moves by
    the DAC's step between the two codes, over N."""
    if not (stepped > 0 and lsb_hz > 0 and math.isfinite(code_mean)):
        raise measure.MeasureError(f"no twin period from a period of {stepped}, a code of {code_mean} and a step of {lsb_hz} Hz")
    return stepped / (1 + lsb_hz * (code + 0.5 - code_mean) * stepped / RATIO)


def proportional_pull(fitted_hz, fit, codes, code):
    """The proportional path's mean pull on the ring at lock in the settling run, in Hz: the ring
    frequency at which the fitted loop balances with the DAC at code + 1/2, less the fitted ring's
    own frequency at that code. The integrator holds it there; the twins' DAC is fixed, so their
    reference takes it over."""
    hertz = [value for _, value in fit]
    if len(hertz) != len(codes) or not (math.isfinite(fitted_hz) and all(map(math.isfinite, hertz))) or not codes[0] <= code + 0.5 <= codes[-1]:
        raise measure.MeasureError(f"no pull from a balance of {fitted_hz} Hz at code {code} + 1/2 on the fit {fit}")
    return float(fitted_hz - np.interp(code + 0.5, codes, hertz))


def first_pass_frequency(corner, wave, settle=1e-9):
    """The ring's frequency in the first pass from `settle` on."""
    ring = measure.edges(wave["time"], wave["ring"], corner.vdd / 2)
    return measure.frequency(measure.edge_run(ring[ring >= settle], least=10))


def balanced_frequency(cycles, duty, rate, duty_gain_hz, first=3, late_from=6):
    """The ring frequency at which the transistor loop balances at its starting duty, from a run
    whose reference was near it: the late cycles' mean ring frequency, moved by the proportional
    path's gain times the duty's change from the first `first` cycles to the late ones.

    cycles, duty and rate are cycle_figures' lists; duty_gain_hz is 2 Ip times the fitted gain."""
    cycles, duty, rate = (np.asarray(values, dtype=float) for values in (cycles, duty, rate))
    late = cycles >= late_from
    if not (cycles.size == duty.size == rate.size and cycles.size >= first + 2 and late.sum() >= 2 and duty_gain_hz > 0
            and np.all(np.isfinite(duty)) and np.all(np.isfinite(rate))):
        raise measure.MeasureError(f"no balance from {cycles.size} cycles with a gain of {duty_gain_hz} Hz a unit of duty")
    return float(np.mean(rate[late]) + duty_gain_hz * (np.mean(duty[:first]) - np.mean(duty[late])))


def transistor_run(corner, where, setting, band, trim, code, end_state, lock_point, timing, pull_hz, duty_gain_hz, steps=STEPS_A_RING_CYCLE):
    """Two runs on transistors from one state, one with the reference nudged early, one without.

    Every run starts from the operating point with the nodes of held_at_start held, the filter at
    the settling run's end. A first pass without a reference shows the ring's frequency with
    the DAC at code + 1/2 and where mid falls. A calibration run, a plain twin whose reference
    runs at that frequency with the proportional path's pull from the settling run added, gives
    the frequency at which the transistor loop balances at its starting duty (balanced_frequency).
    The twins' reference runs at that frequency over N, so that they start at balance whatever
    the fitted ring's error there. Each reference is placed against the first pass's last mid
    edge, at the lock point less the fitted mid skew, a little late."""
    where = Path(where) / "transistors"
    held = held_at_start(corner, band, end_state)
    tmax = 1 / (RATIO * REFERENCE) / steps
    # the first pass has no reference, so its proportional path is off and the ring keeps its frequency
    spice.run(transistor_deck(corner, setting, band, trim, code, held, [], WARMUP, tmax, enable=0), "first_pass", where / "first_pass", corner, minutes=30)
    wave = spice.read_table(where / "first_pass" / "transistor_wave.txt", TRANSISTOR_WAVES)
    mid = measure.edges(wave["time"], wave["mid"], corner.vdd / 2)
    if mid.size < 2:
        raise measure.MeasureError("fewer than two mid edges in the first pass on transistors")
    skew = timing["mid_delay"] - timing["fb_delay"]
    count = CYCLES_IN_LOCK + CYCLES_AFTER_NUDGE + 1

    def placed(ring_hz):
        period = RATIO / ring_hz
        start = mid[-1] - math.floor((mid[-1] - 0.3e-9) / period) * period + lock_point - skew + PLACE_LATE
        return start + period * np.arange(count)

    # the proportional path closes at the first reference edge, as the sequencer closes the loop,
    # so that it does not pull the ring down while the detector waits for a reference
    def run(name, edges_ref):
        folder = where / name
        stop = float(edges_ref[-1] + PERIOD / 2)
        deck = transistor_deck(corner, setting, band, trim, code, held, edges_ref, stop, tmax, enable_at=float(edges_ref[0]))
        text = spice.run(deck, "transistors", folder, corner, minutes=60)
        return spice.read_table(folder / "transistor_wave.txt", TRANSISTOR_WAVES), text

    estimate = first_pass_frequency(corner, wave) + pull_hz
    calibration = placed(estimate)
    calibration_wave, _ = run("calibration", calibration)
    cycles, duty, rate, _ = cycle_figures(corner, calibration_wave, calibration)
    ring_hz = balanced_frequency(cycles, duty, rate, duty_gain_hz)
    plain = placed(ring_hz)
    nudged = plain - np.where(np.arange(count) >= CYCLES_IN_LOCK, NUDGE, 0.0)
    with ThreadPoolExecutor(2) as pool:
        (nudged_wave, _), (plain_wave, _) = pool.map(lambda job: run(*job), [("nudged", nudged), ("plain", plain)])
    return nudged_wave, nudged, plain_wave, plain, ring_hz, estimate


def cycle_figures(corner, wave, edges_ref):
    """Duty of q, ring frequency and the sampler's decision in each reference cycle from the third on."""
    half, time = corner.vdd / 2, wave["time"]
    ring = measure.edges(time, wave["ring"], half)
    mid = measure.edges(time, wave["mid"], half)
    cycles = list(range(3, len(edges_ref) - 1))
    duty = [measure.duty(time, wave["q"], half, edges_ref[k], edges_ref[k + 1]) for k in cycles]
    rate = [measure.frequency(ring[(ring >= edges_ref[k]) & (ring < edges_ref[k + 1])]) for k in cycles]
    decided = []
    # in lock each mid edge meets a reference edge, so it is looked for within half a period of it
    for k in cycles:
        inside = mid[(mid >= edges_ref[k] - PERIOD / 2) & (mid < edges_ref[k] + PERIOD / 2)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} mid edges within half a period of reference edge {k}, not one")
        decided.append(int(np.interp(inside[0] + PERIOD / 2, time, wave["early"]) > half))
    return cycles, np.asarray(duty), np.asarray(rate), np.asarray(decided)


def transistor_figures(corner, nudged_wave, nudged_ref, plain_wave, plain_ref):
    """Count, spur, sidebands and power from the plain run; duty, correction and the decision from the difference.

    The plain run's reference holds its phase, so all it shares with the nudged run (the ring's
    start, the half-code drift) drops out of the difference."""
    half = corner.vdd / 2
    counts = []
    for wave, edges_ref in ((nudged_wave, nudged_ref), (plain_wave, plain_ref)):
        ring = measure.edges(wave["time"], wave["ring"], half)
        fb = measure.edges(wave["time"], wave["fb"], half)
        counts += [int(value) for value in measure.counts(ring, fb[(fb > edges_ref[1]) & (fb < edges_ref[-1])])]
    time = plain_wave["time"]
    out = measure.edges(time, plain_wave["out"], half)
    steady = (plain_ref[3], plain_ref[-1])
    out = out[(out >= steady[0]) & (out <= steady[1])]
    offsets = [SIDEBAND_GRID * multiple for multiple in range(1, 5)]
    found = measure.sidebands_dbc(out, offsets, SIDEBAND_GRID)
    spur = found[-1]
    sideband = measure.worst(found[:-1], key=lambda value: value)
    worst_offset = offsets[found.index(sideband)]
    power = measure.power_mw(time, plain_wave["supply"], corner.vdd, *steady)

    cycles, duty_nudged, rate_nudged, early_nudged = cycle_figures(corner, nudged_wave, nudged_ref)
    _, duty_plain, rate_plain, early_plain = cycle_figures(corner, plain_wave, plain_ref)
    before = [index for index, k in enumerate(cycles) if k < CYCLES_IN_LOCK]
    after = [index for index, k in enumerate(cycles) if k >= CYCLES_IN_LOCK]
    settle = [index for index, k in enumerate(cycles) if k >= CYCLES_IN_LOCK + 2]
    duty_steps = np.where(np.asarray(cycles) >= CYCLES_IN_LOCK, duty_nudged - duty_plain, 0.0)
    ring = measure.edges(time, plain_wave["ring"], half)
    return {"count": counts, "spur": spur, "sideband": sideband, "sideband_offset": worst_offset, "power": power,
            "cycles": cycles, "duty_steps": duty_steps,
            "duty_start": float(np.mean(duty_plain[before])),
            "duty_step": float(duty_steps[after[0]]),
            "correction": float(np.mean((rate_nudged - rate_plain)[settle])),
            "settle": settle, "early_nudged": early_nudged.tolist(), "early_plain": early_plain.tolist(),
            "early_flips": bool(np.all(early_nudged[after]) and not np.any(early_plain[after])),
            "frequency": measure.frequency(ring[(ring >= steady[0]) & (ring <= steady[1])])}


def worst_count(counts):
    """The count farthest from N, so a single wrong period shows."""
    return measure.worst([int(value) for value in counts], key=lambda value: abs(value - RATIO))


def main():
    corner, where = spice.corner(), spice.folder()
    target = RATIO * REFERENCE
    stages = Stages()
    ring = osc.Case(corner, where / "ring")

    with stages("coarse trim and band"), ThreadPoolExecutor(WORKERS) as pool:
        setting, settings_seen = tuning.choose_setting(ring.frequency)
        band, bands_seen = tuning.choose_band(ring.frequency, target, setting, mapper=pool.map)
    with stages("band's codes"), ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda code: ring.frequency(setting, band, code), CODES))
    points = [ring.seen[setting, band, code] for code in CODES]
    with stages("stand-in currents"):
        table = standin_currents(corner, where, setting, CODES)
    fit, gain_hz_per_amp = ring_fit(points, table, CODES)
    frequencies = [hertz for _, hertz in fit]
    if not frequencies[0] <= target <= frequencies[-1]:
        raise SystemExit(f"band {band} spans {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz, which misses the target")
    preset = int(round(np.interp(target, frequencies, CODES)))
    lsb_hz = (frequencies[-1] - frequencies[0]) / decks.DAC_UNITS

    with stages("divider timing"):
        timing = divider_timing(corner, setting, band, preset, target, where)
    if timing["interval_periods"] != RATIO // 2:
        raise SystemExit(f"the transistor divider puts mid {timing['interval_periods']} ring periods after fb, not {RATIO // 2}")

    standin_ctrl = float(np.interp(preset, CODES, [table[code][0] for code in CODES]))
    with stages("currents"):
        currents = dc_currents(corner, where, setting, 16, standin_ctrl)
    control_ohms = (points[-1][1] - points[0][1]) / (fit[-1][0] - fit[0][0])
    ip_unit = (currents["ip_up"] + currents["ip_down"]) / 2
    middle0 = standin_ctrl + float(np.interp(preset, CODES, [table[code][2] for code in CODES])) * filter_values(corner)["rsecond"]
    start = {"ctrl": standin_ctrl, "pout": middle0, "middle": middle0}
    wanted = BANDWIDTH * math.pi * RATIO / gain_hz_per_amp
    trim = max(1, min(63, int(round(wanted / ip_unit))))

    with stages("settling run and decision point, side by side"), ThreadPoolExecutor(2) as pool:
        decided = pool.submit(detector.decision_point, corner, where / "decision")
        settling_step = SETTLING_STEP
        try:
            wave, end, edges_ref, stepped = settling_run(corner, where, setting, fit, preset, trim, start, timing)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            settling_step = SETTLING_RETRY_STEP
            wave, end, edges_ref, stepped = settling_run(corner, where, setting, fit, preset, trim, start, timing,
                                                         tmax=settling_step, name="settling_retry")
        decision = decided.result()
    settled = lock_figures(corner, wave, stepped)
    if settled["source"] == "none":
        raise measure.MeasureError("the settling run shows neither a whole limit cycle before the lock gear nor a balanced lock window")
    fine = wave["time"] >= edges_ref[CYCLES - LOCK_WINDOW]
    code_mean = float(np.mean(wave["code"][fine]))
    half_code = min(decks.DAC_UNITS - 1, int(math.floor(code_mean + 0.5)))

    # the oscillating ring's control node sits below the stand-in's at one current, so the filter's
    # nodes move with it, or Csecond would pour its difference into the ring for tens of ns
    shift = float(np.interp(half_code + 0.5, CODES, [volts for _, volts in points])) - end["ctrl"]
    twin_start = {name: value + shift for name, value in end.items()}
    fitted_hz = RATIO / twin_period(stepped, code_mean, half_code, lsb_hz)
    pull = proportional_pull(fitted_hz, fit, CODES, half_code)
    with stages("transistor runs"):
        nudged_wave, nudged_ref, plain_wave, plain_ref, twin_hz, estimate_hz = transistor_run(
            corner, where, setting, band, trim, half_code, twin_start, settled["systematic"], timing, pull,
            2 * trim * ip_unit * gain_hz_per_amp)
    cycles = transistor_figures(corner, nudged_wave, nudged_ref, plain_wave, plain_ref)
    expected = expected_correction(corner, cycles["duty_steps"], [plain_ref[k] for k in cycles["cycles"]], trim * ip_unit,
                                   gain_hz_per_amp, control_ohms, cycles["settle"])
    duty_expected = NUDGE / PERIOD

    n = worst_count(cycles["count"])
    count_ok = len(cycles["count"]) >= 6 and n == RATIO
    start_ok = abs(cycles["duty_start"] - 0.5) <= DUTY_START_BOUND
    duty_ok = DUTY_STEP_BAND[0] <= cycles["duty_step"] / duty_expected <= DUTY_STEP_BAND[1]
    correction_ok = expected > 0 and CORRECTION_BAND[0] <= cycles["correction"] / expected <= CORRECTION_BAND[1]
    locked = settled["locked"] and count_ok and start_ok and duty_ok and correction_ok and cycles["early_flips"]

    summary = {"corner": corner.name, "setting": setting, "band": band, "preset": preset, "trim": trim, "fit": fit, "timing": timing,
               "currents": currents, "lsb_hz": lsb_hz, "gain_hz_per_amp": gain_hz_per_amp, "control_ohms": control_ohms,
               "ring_points": {f"{key}": value for key, value in ring.seen.items()},
               "settling": {key: value for key, value in settled.items() if key not in ("at", "errors")}, "settling_step": settling_step,
               "code_mean": code_mean, "half_code": half_code, "decision_point": decision, "start": start, "ip_unit": ip_unit,
               "end_state": end, "twin_start": twin_start, "standin": {str(code): value for code, value in table.items()},
               "cycles": {key: value for key, value in cycles.items() if key != "duty_steps"}, "duty_steps": cycles["duty_steps"].tolist(),
               "expected_correction": expected, "twin_hz": twin_hz, "fitted_hz": fitted_hz, "pull_hz": pull, "estimate_hz": estimate_hz, "stages": stages.rows}
    (where / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    np.savetxt(where / "phase_error.txt", np.column_stack([settled["at"], settled["errors"]]))

    print(f"# loop bench at {corner.name}, N = {RATIO}, coarse setting {setting}, band {band}, DAC preset {preset}, trim {trim}")
    print("# settling run: schematic detector, sampler, proportional path, filter, DAC and bias; "
          "behavioural oscillator and dividers fitted at this corner; integrator in Icarus through d_cosim")
    print("# transistor runs: every analog block as schematic transistors, started from the settling run's end, "
          f"the DAC at code {half_code} + 1/2 and the reference at {twin_hz / RATIO / 1e6:.4f} MHz, the transistor loop's balance from the calibration run over N; "
          f"a twin nudged {NUDGE * 1e12:g} ps early and a plain one")
    print("# n from both transistor runs, the count of ring cycles a feedback period farthest from N")
    print(f"n = {n}")
    print("# locked: the settling run qualified and held lock with the early share in both windows; the transistor runs counted N,"
          " started within the duty bound, stepped the duty and corrected within their bands, and the decision flipped")
    print(f"locked = {int(locked)}")
    print(f"# systematic_phase_error_ps from the settling run, mean over {settled['cycles_in_mean']} cycles "
          f"({settled['source'].replace('_', ' ')}), as a magnitude")
    print(f"systematic_phase_error_ps = {abs(settled['systematic']) * 1e12:.3f}")
    print(f"# lock point against the detector bench's decision point (detector, sampler and dividers on transistors), bound {LOCK_POINT_BOUND * 1e12:g} ps")
    print(f"decision_point_ps = {decision * 1e12:.3f}")
    print(f"lock_point_vs_decision_ps = {abs(settled['systematic'] - decision) * 1e12:.3f}")
    print("# spur_dbc from the plain transistor run, reference sideband of the buffer output")
    print(f"spur_dbc = {cycles['spur']:.2f}")
    print(f"# largest other sideband from the same run, DAC at a code fraction of one half through the real filter, "
          f"at {cycles['sideband_offset'] / 1e6:g} MHz, limit {SIDEBAND_LIMIT:g} dBc")
    print(f"dac_sideband_dbc = {cycles['sideband']:.2f}")
    print("# power_mw from the plain transistor run, whole supply in lock at 7.5 GHz with the 20 fF load, logic excluded")
    print(f"power_mw = {cycles['power']:.3f}")
    print("# further figures from the same runs")
    print(f"# maximum step of the settling run that finished; {SETTLING_STEP * 1e12:g} ps first, {SETTLING_RETRY_STEP * 1e12:g} ps once after a timestep stop")
    print(f"settling_step_ps = {settling_step * 1e12:g}")
    print(f"settling_spread_ps = {settled['spread'] * 1e12:.3f}")
    print(f"lock_window_mean_ps = {settled['lock_window_mean'] * 1e12:.3f}")
    print(f"early_share_before_lock_gear = {settled['early_share']:.3f}")
    print(f"early_share_in_lock_gear = {settled['early_share_in_lock']:.3f}")
    print(f"# cycles from the request for the lock gear to the integrator's entry at a turning point, -1 for none within {ENTRY_WAIT}")
    print(f"lock_gear_entry_cycles = {settled['entry_cycles']}")
    print(f"# transistor runs: duty at the start bound {DUTY_START_BOUND:g}, duty step against {duty_expected:g} "
          f"within {DUTY_STEP_BAND}, correction against the filter model within {CORRECTION_BAND}")
    print(f"duty_offset_at_start = {abs(cycles['duty_start'] - 0.5):.4f}")
    print(f"duty_step = {cycles['duty_step']:.4f}")
    print(f"correction_mhz = {cycles['correction'] / 1e6:.3f}")
    print(f"correction_expected_mhz = {expected / 1e6:.3f}")
    print(f"duty_step_ratio = {cycles['duty_step'] / duty_expected:.3f}")
    print(f"correction_ratio = {cycles['correction'] / expected if expected > 0 else 0.0:.3f}")
    print(f"early_flips = {int(cycles['early_flips'])}")
    print(f"ring_ghz = {cycles['frequency'] / 1e9:.4f}")
    print("# the transistor loop's balance against the fitted loop's at the twins' code, in DAC steps")
    print(f"twin_ring_vs_fit_lsb = {(twin_hz - fitted_hz) / lsb_hz:.3f}")
    print("# the proportional path's mean pull on the ring at lock in the settling run, added to the first pass's ring for the calibration run")
    print(f"proportional_pull_mhz = {pull / 1e6:.3f}")
    print("# the calibration run's balance against that estimate")
    print(f"calibration_shift_mhz = {(twin_hz - estimate_hz) / 1e6:.3f}")
    print(f"mid_interval_periods = {timing['interval_periods']}")
    print(f"dac_lsb_mhz = {lsb_hz / 1e6:.3f}")
    for name, cpu, wall in stages.rows:
        print(f"# {name}: {cpu:.2f} cpu minutes, {wall:.2f} wall minutes", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, detector.SearchError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
