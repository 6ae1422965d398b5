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
from onadcclock import decks, measure, merge, model, spice, tuning  # noqa: E402

ROOT = spice.ROOT
RATIO = 30
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
WORKERS = int(os.environ.get("ONADCCLOCK_WORKERS", 3))

CODES = [decks.DAC_TOP * quarter // 4 for quarter in range(5)]

# divider timing on transistors, steps a ring cycle
DIVIDER_STEPS = 100

# settling run, in reference cycles
DISPLACEMENT = 150e-12
STEP_AT = 40
STEP_PPM = 500
CYCLES = 335
# lock in the acquiring gear: two windows of whole limit cycles after the frequency step has settled
SETTLE_AFTER_STEP = 10
WINDOW_LEAST = 32
# then the lock gear, asked for half a period after reference edge FINE_AT and taken on the next fb edge, as
# the lock detector asks for it on declaring lock; each of its stages lasts a balanced stretch of STRETCH cycles (rtl/integrator.sv), the
# first at the acquiring step and the second at a quarter of it, whose shift from the acquiring limit cycle
# fills that stretch (loop bench by hand, tt and ss); the spread is held from half way through that second
# stage (LOCK_FROM stretches after the entry) to the end of the run. At tt on commit 6ecfc4e the spread was
# 18.5 ps from the second stage's start, 8.4 ps from half way and 4.4 ps from the third stage's start.
# The entry falls within half an acquiring limit cycle (20 to 28 cycles) of FINE_AT, so CYCLES leaves a
# window of WINDOW_LEAST or more after an entry as late as cycle 206.
FINE_AT = 175
STRETCH = 64
LOCK_FROM = 1.5
LOCK_SPREAD = 20e-12
EARLY_SHARE = (0.25, 0.75)
# Every step of the settling run sits at the maximum step, so that sets its cost. With 0.01 fF on every node
# a step over 3 ps stopped with "Timestep too small" in most runs (the sampler's nodes at tt, the reference
# driver's at ff); with 0.1 fF a 6 ps step finished at tt, and its phase errors matched 3 ps with the same
# shunt (systematic error 3.296 ps at both), while the shunt itself moved the lock point by +1.09 ps against
# 0.01 fF (settling decks by hand, 2026-12-24). At ff 6 ps stopped even with 0.1 and 0.2 fF, within 7 ns,
# while 4 ps with 0.1 fF ran 100 ns. So the run starts at 6 ps with 0.1 fF, a stop repeats it at 4 ps with
# the same shunt, then at 3 ps with 0.01 fF and at 2.5 ps, and the decision point it is held against is
# found with the shunt of the run that finished.
SETTLING_ATTEMPTS = [(6e-12, 1e-16), (4e-12, 1e-16), (3e-12, 1e-17), (2.5e-12, 1e-17)]


def shunt_card(cshunt, rshunt=False):
    return f".options cshunt={cshunt:g}" + (" rshunt=1e10" if rshunt else "")


# A 0.01 fF shunt on every node gets the ASAP7 decks through "Timestep too small" at the
# sampler's decision (seen at ff, -40 C), where no maximum step alone was reliable.
SHUNT = shunt_card(1e-17)
# The settling run's operating point at ff once failed every fallback (gmin and source stepping, transient op)
# after a change of which DAC units were merged, and so did the merged transistor runs' at ff. With the sink
# DAC at ff and -40 C, 1 Tohm on every node no longer got either through, and 10 Gohm did (under 0.1% of a
# fine unit at a sink's source). The transistor runs always have it, and a settling run whose operating point
# fails is repeated once with it; the bench says so.
SHUNT_OP = shunt_card(1e-17, rshunt=True)

# The current into the stand-in is sensed across 1 ohm (0.25 mV, about 0.1 LSB). A 0 V source between
# the two capacitive nodes rang at +-1.3 A under trap integration and ran the phase away.
SENSE = 1.0
FREQUENCY_RAMP = 1e-9
# The behavioural mid would stand high at time 0, half a period before its first rise, with the sampler
# deciding in the operating point; it is held low until then.
MID_FROM = 0.5e-9
# The settling run's DAC keeps as single units every fine unit and the CODE_WINDOW coarse units each side of the
# preset; the coarse units below are held off and those above held on, each set merged into one device of their
# summed fins (onadcclock/merge.py). The run fails if its coarse code leaves the window.
CODE_WINDOW = 3
FIRST_OUTPUT = 0.2e-9

# lock point against the detector bench's decision point: limit-cycle mean, divider fit and bisection
LOCK_POINT_BOUND = 3e-12

# transistor cycles
WARMUP = 6e-9
# the calibration run lasts FORK_CYCLES reference cycles, and the twins fork FORK_AT of a period after its
# last edge, where the reference is low and no detector or sampler edge is near
FORK_CYCLES = 10
FORK_AT = 0.75
FORK_LATE_CYCLES = 4
CYCLES_BEFORE_NUDGE = 3
NUDGE = 100e-12
CYCLES_AFTER_NUDGE = 6
# 50 steps a ring cycle, as for any frequency figure; the twins' figures at 50 and 100 are compared in
# Design failures (loop). At ff the first pass and the calibration run stopped with "Timestep too small" at
# 50 (at 5.8 and 4.4 ns), and the calibration run finished at 70, so a part that stops is repeated at 70 and
# then at 100, and the bench says so.
TRANSISTOR_STEPS = (50, 70, 100)
# at ff both parts stopped at 50 in every run (the clean-clone CI runs of 0cbdb78, 9e79881 and 1a3473f and
# two by hand), so there they start at 70
TRANSISTOR_FIRST_STEPS = {"ff": 70}
# The twins sit a little late of the lock point, so their decisions are late and the nudge must flip them.
PLACE_LATE = 10e-12
DUTY_START_BOUND = 0.0125
DUTY_STEP_BAND = (0.8, 1.2)
CORRECTION_BAND = (0.7, 1.3)
# sidebands on a grid of a quarter of the reference, fitted together over whole periods
SIDEBAND_GRID = REFERENCE / 4
SIDEBAND_LIMIT = -45.0

BANDWIDTH = model.TRIM_CROSSOVER

# the model's agreement with the settling run: responses averaged over AVERAGE cycles, the frequency step's
# over FREQUENCY_STEP_CYCLES after it, against its 8 cycles before
AVERAGE = 8
FREQUENCY_STEP_CYCLES = 40
# The model's sampler threshold is the settling run's own: with the run's behavioural mid edge its sampler
# decides 1.9 ps from the detector bench's decision point, found with transistor dividers (loop bench at tt,
# 2026-12-25: early up to 3.206 ps, late from 3.309 ps, against 1.404 ps).
SAMPLER_BRACKET = 0.5e-12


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
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} standing units sinkgate dac",
        "vstanding standing ctrl 0",
        "vunits units ctrl 0",
        "xcontrol vdd 0 ctrl standin_drain control_standin",
        *decks.coarse_lines(setting),
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl")],
        *decks.code_lines(0),
        ".control",
    ]
    levels = decks.code_levels(0)
    for code in sorted(codes):
        lines += code_alters(levels, decks.code_levels(code), corner.vdd)
        levels = decks.code_levels(code)
        lines += ["op", f"let ctrl_{code} = v(ctrl)", f"let standing_{code} = i(vstanding)", f"let units_{code} = i(vunits)",
                  f"print ctrl_{code}", f"print standing_{code}", f"print units_{code}"]
    lines.append(".endc")
    want = [f"{name}_{code}" for code in codes for name in ("ctrl", "standing", "units")]
    found = spice.values(spice.run("\n".join(lines), "standin", Path(where) / "currents", corner, want=want))
    table = {code: (found[f"ctrl_{code}"], found[f"standing_{code}"], found[f"units_{code}"]) for code in codes}
    if any(standing <= 0 or units > 1e-9 or standing + units <= 0 for _, standing, units in table.values()):
        raise measure.MeasureError(f"a DAC current into the stand-in has the wrong sign: {table}")
    return table


def code_alters(before, after, vdd):
    """Control lines that move the DAC's line sources from one set of levels to another."""
    return [f"alter v{line} dc={vdd if level else 0}" for line, level in after.items() if before[line] != level]


def dc_currents(corner, where, setting, trim, volts):
    """DAC unit step and proportional current per trim unit, from operating points at the control node's voltage."""
    lines = [
        "dac and proportional currents",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} standing units sinkgate dac",
        f"vstanding standing 0 {volts:.5f}",
        f"vunits units 0 {volts:.5f}",
        "xproportional vdd 0 q qb enable trim0 trim1 trim2 trim3 trim4 trim5 sinkgate pout proportional",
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
        *code_alters(decks.code_levels(0), decks.code_levels(decks.DAC_TOP), corner.vdd),
        "op",
        "let dac_full = i(vunits)",
        "print dac_full",
        ".endc",
    ]
    text = spice.run("\n".join(lines), "currents", Path(where) / "currents", corner, want=["dac_standing", "dac_zero", "dac_full", "up", "down"])
    return current_figures(spice.values(text), trim)


# the proportional path under switching: duty steps of SWITCHING_DUTY about one half, SWITCHING_CYCLES
# reference cycles each after SWITCHING_SETTLE at one half, the mean current over the last SWITCHING_MEAN of each
SWITCHING_DUTY = 0.05
SWITCHING_SETTLE = 3
SWITCHING_CYCLES = 4
SWITCHING_MEAN = 3
SWITCHING_STEP = 5e-12


def switching_lines(vdd, duties, period=PERIOD, edge=decks.EDGE):
    """Complementary q and qb from PWL sources, one reference period at each duty in turn, q rising at each
    period's start with `edge` ramps."""
    points, start = [(0.0, 0.0)], period / 4
    for index, duty in enumerate(duties):
        rise = start + index * period
        fall = rise + duty * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0), (fall - edge / 2, 1.0), (fall + edge / 2, 0.0)]
    q = " ".join(f"{time:.12e} {vdd * level:g}" for time, level in points)
    qb = " ".join(f"{time:.12e} {vdd * (1 - level):g}" for time, level in points)
    return [f"vq q 0 pwl({q})", f"vqb qb 0 pwl({qb})"], start


def switching_currents(corner, where, setting, trim, code, volts):
    """The proportional current into the filter's input averaged over reference cycles of the latch's duty at
    one half less and more SWITCHING_DUTY, at `volts`: its gain per unit duty and its mean at one half, as the
    up and down currents a model of the latch's duty would use (up + down the gain, (up - down) / 2 the mean).

    At DC the up and down currents differ by 86 nA at tt (trim 22), which the model turned into a 2.4 MHz
    pull at one half; switched at 250 MHz the mean at one half is 22 to 25 nA (by hand, 2026-12-25), and the
    settling run's lock code and phase recovery follow the switched figure."""
    levels = decks.code_levels(code)
    ties = merge.line_ties(setting, trim, levels)
    blocks = [merge.merged_subcircuit(block, ties.get(block)) for block in ("bias", "dac", "proportional")]
    duties = [0.5] * SWITCHING_SETTLE + [0.5 - SWITCHING_DUTY] * SWITCHING_CYCLES + [0.5 + SWITCHING_DUTY] * SWITCHING_CYCLES
    sources, start = switching_lines(corner.vdd, duties)
    windows = []
    for index in (SWITCHING_SETTLE + SWITCHING_CYCLES, SWITCHING_SETTLE + 2 * SWITCHING_CYCLES):
        windows.append((start + (index - SWITCHING_MEAN) * PERIOD, start + index * PERIOD))
    lines = [
        "proportional path under switching",
        "vsupply vdd 0 {vdd}",
        *blocks,
        "xbias vdd 0 nbias pbias bias_merged",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} standing units sinkgate dac_merged",
        f"vstanding standing 0 {volts:.5f}",
        f"vunits units 0 {volts:.5f}",
        "xproportional vdd 0 q qb enable trim0 trim1 trim2 trim3 trim4 trim5 sinkgate pout proportional_merged",
        f"vpout pout 0 {volts:.5f}",
        *sources,
        "venable enable 0 {vdd}",
        *[f"v{line} {line} 0 0" for line in decks.code_ports().split()],
        *[f"vcoarse{index} coarse{index} 0 0" for index in range(3)],
        *[f"vtrim{index} trim{index} 0 0" for index in range(6)],
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "q", "qb")],
        ".options method=trap",
        f".tran {SWITCHING_STEP:g} {windows[-1][1]:.12e} 0 {SWITCHING_STEP:g}",
        ".control",
        "run",
        f"meas tran low avg i(vpout) from={windows[0][0]:.12e} to={windows[0][1]:.12e}",
        f"meas tran high avg i(vpout) from={windows[1][0]:.12e} to={windows[1][1]:.12e}",
        "print low high",
        ".endc",
    ]
    found = spice.values(spice.run("\n".join(lines), "switching", Path(where) / "switching", corner, want=["low", "high"]))
    return switching_figures(found["low"], found["high"])


def switching_figures(low, high, duty=SWITCHING_DUTY):
    """Up and down currents from the mean currents at duties one half less and more `duty`."""
    gain = (high - low) / (2 * duty)
    middle = (high + low) / 2
    if not gain > 0:
        raise measure.MeasureError(f"the proportional current falls with the duty: {low:.4g} A at {0.5 - duty:g}, {high:.4g} A at {0.5 + duty:g}")
    up, down = gain / 2 + middle, gain / 2 - middle
    if not (up > 0 and down > 0):
        raise measure.MeasureError(f"the switched proportional currents are not both positive: up {up:.4g} A, down {down:.4g} A")
    return {"up": up, "down": down}


def gain_trim(lsb_hz, ratio=RATIO):
    """Trim code for the proportional path by the logic's rule (onadcclock/model.py)."""
    try:
        return model.gain_trim(lsb_hz, ratio)
    except model.ModelError as error:
        raise measure.MeasureError(str(error)) from error


def gain_trim_error(trim, ip_unit, gain_hz_per_amp, ratio=RATIO):
    """Ip Kf / (pi N) against BANDWIDTH, from the measured current a trim code and the ring's fitted gain."""
    return trim * ip_unit * gain_hz_per_amp / (math.pi * ratio * BANDWIDTH) - 1


def current_figures(found, trim):
    """Currents into the loop's nodes, positive when they raise the ring's frequency.

    A source's current in ngspice is positive flowing into its positive node from the circuit, so
    a DAC or an up current that charges the node reads positive and a down current negative."""
    lsb = (found["dac_full"] - found["dac_zero"]) / decks.DAC_TOP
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


def integrator_lines(vvp, fb_digital, early_analog, reset_source, fine_source, vdd, window=None, preset=None):
    """The integrator in Icarus through d_cosim, with explicit bridge delays.

    d_cosim fills a Verilog vector from its most significant bit, so the output list runs f31 to f0, then
    c90 to c0 (rtl/integrator_cosim.sv). Every fine line reaches the analog side, and with a coarse window
    (low, high) only coarse lines low - 1 to high: the merged sinks below the window are off from time 0
    and those above it on, and the two lines just outside it show whether the coarse code left it. The
    nodes coarse_code and dac_code count the bridged lines that are off. d_cosim's outputs first change
    one model delay after time 0, so the bridged lines stand at 0 V, their sinks off, until then, and the
    lines that the preset turns on rise 10 ps after time 0, over 100 ps. With `preset` (a coarse code, the fine
    code at the middle of its range), each bridged line is held at the preset's level until FIRST_OUTPUT and
    follows its bridge from then on, so the operating point already has the preset's sinks on."""
    low, high = window or (0, decks.COARSE_UNITS)
    coarse = list(range(max(low - 1, 0), min(high + 1, decks.COARSE_UNITS)))
    fine = list(range(decks.FINE_UNITS))
    msb_first = [*(f"dfine{index}" for index in reversed(fine)), *(f"dcoarse{index}" for index in reversed(range(decks.COARSE_UNITS)))]
    digital = [*(f"dcoarse{index}" for index in coarse), *(f"dfine{index}" for index in fine)]
    analog = [*(f"c{index}" for index in coarse), *(f"f{index}" for index in fine)]
    off = lambda lines: "+".join(f"(1 - v({line})/{vdd:g})" for line in lines)
    return [
        # one threshold, so that no input is ever unknown
        f".model tobits adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        f".model tolevels dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p",
        f'.model integrator d_cosim delay=10p simulation="ivlng" sim_args=["{vvp}"]',
        f"atobits [{early_analog} {reset_source} {fine_source}] [early_d reset_d request_d] tobits",
        # the lock gear's request changes just after an fb edge, as from a flop on fb; unsynchronised, its edge
        # once met an fb edge at ff and the integrator's state went unknown
        ".model onfb d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p",
        f"arequest request_d {fb_digital} NULL NULL fine_d NULL onfb",
        f"aintegrator [fine_d early_d reset_d {fb_digital}] [{' '.join(msb_first)}] integrator",
        f"atolevels [{' '.join(digital)}] [{' '.join(held_bridges(analog, preset))}] tolevels",
        *preset_holds(analog, preset, vdd),
        *[f"c{line} {line} 0 {{cwire}}" for line in analog],
        f"bcoarse coarse_code 0 v={coarse[0]} + {off(f'c{index}' for index in coarse)}",
        f"bcode dac_code 0 v={decks.FINE_PER_COARSE}*v(coarse_code) + {off(f'f{index}' for index in fine)}",
    ]


def held_bridges(analog, preset):
    """The nodes the line bridges drive: the lines themselves, or with a preset the nodes its holds follow."""
    return analog if preset is None else [f"{line}_bridge" for line in analog]


def preset_holds(analog, preset, vdd):
    """Sources that hold each bridged line at the preset's level through the operating point and until
    FIRST_OUTPUT, when the bridge already drives that level, and then follow the bridge.

    The bridges stand at 0 V in the operating point, and a sink unit turned on 10 ps later draws its
    source node's charge from the middle node: 0.42 mV there and a ring 19 ps behind at 16 ns at tt
    (settling deck by hand, 2026-12-25)."""
    if preset is None:
        return []
    levels = decks.sink_levels(preset, decks.FINE_UNITS // 2)
    return [f"b{line}hold {line} 0 v=(time < {FIRST_OUTPUT:g} ? {vdd * levels[line]:g} : v({line}_bridge))" for line in analog]


def half_code_lines(code, fb_digital, vdd, toggled=0):
    """The DAC held at code + 1/2: every line held at the code's levels but the fine line of its next
    step, which a flop toggles on every fb edge.

    This is the integrator's first-order delta-sigma output at a code fraction of one half, which
    over the few cycles of the run the lock gear (1/16384 of a coarse step a cycle) does not move.
    toggled 1 starts the line off, at code + 1."""
    held, line = half_code_levels(code)
    return [
        *decks.level_sources(list(held), list(held.values())),
        f".model toggle d_tff clk_delay=10p set_delay=10p reset_delay=10p ic={int(toggled)} rise_delay=10p fall_delay=10p",
        ".model constant d_pullup load=0",
        "aone one_d constant",
        # the line is the flop's inverted output: on (sinking) at code, off at code + 1
        f"atoggle one_d {fb_digital} NULL NULL toggle_d toggle_line_d toggle",
        f".model tolevels dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p",
        f"atolevels [toggle_line_d] [{line}] tolevels",
        f"c{line} {line} 0 {{cwire}}",
    ]


def half_code_levels(code):
    """The held line levels of code + 1/2 ({line: level}) and the fine line that toggles."""
    coarse, fine = decks.segments(code)
    if fine >= decks.FINE_UNITS:
        raise ValueError(f"a half code needs a fine unit above code {code}")
    levels = decks.sink_levels(coarse, fine)
    line = f"f{fine}"
    return {name: level for name, level in levels.items() if name != line}, line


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
        f"bmid mid 0 v=(time < {MID_FROM:g} ? 0 : {vdd:g}/2*(1 + tanh({steep:.3f}*sin(2*pi*({ramp} + v(phase) - {mid_cycles:.6f})/{RATIO}))))",
        f".model fbbits adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        "afbbits [fb] [fb_d] fbbits",
    ]


STATE_NODES = ["ctrl", "pout", "middle"]


def latches_at_rest(vdd):
    """The detector's latch reset and the sampler's output latch late, held for the operating point only,
    so that neither starts at its metastable point."""
    return {"q": 0.0, "qb": vdd, "early": 0.0, "earlyb": vdd}


def fine_request(edges_ref):
    """The time at which the settling run asks for the lock gear, half a period after reference edge FINE_AT."""
    return float(edges_ref[FINE_AT] + PERIOD / 2)


def coarse_preset(code):
    """The integrator's coarse preset nearest a DAC code, and the code it starts from, the fine code at
    the middle of its range."""
    preset = min(decks.COARSE_UNITS, max(0, int(round((code - decks.FINE_UNITS // 2) / decks.FINE_PER_COARSE))))
    return preset, preset * decks.FINE_PER_COARSE + decks.FINE_UNITS // 2


def code_window(preset):
    """The coarse codes that the settling run keeps switched: CODE_WINDOW each side of the coarse preset."""
    return max(0, preset - CODE_WINDOW), min(decks.COARSE_UNITS, preset + CODE_WINDOW)


def settling_blocks(setting, trim, preset):
    """The settling run's transistor blocks, merged, with the coarse lines outside the window held."""
    low, high = code_window(preset)
    held = {f"c{unit}": int(unit >= high) for unit in [*range(low - 1), *range(high + 1, decks.COARSE_UNITS)]}
    ties = merge.line_ties(setting, trim, held)
    return [merge.merged_subcircuit(block, ties.get(block)) for block in ("bias", "detector", "sampler", "proportional", "dac")]


def settling_deck(corner, setting, fit, preset, trim, start, timing, vvp, edges_ref, stop, tmax, shunt=SHUNT):
    vdd = corner.vdd
    waves = ["ref", "fb", "mid", "ctrl", "dac_code", "early", "phase", "coarse_code"]
    lines = [
        "loop settling run, behavioural oscillator and dividers",
        "vsupply vdd 0 {vdd}",
        "vdrain standin_drain 0 {vdd/2}",
        decks.REFERENCE_DRIVER,
        decks.control_standin(),
        decks.pwl_clock(edges_ref, PERIOD, stop, vdd),
        "xrefdriver vdd 0 refsource ref refdriver",
        *settling_blocks(setting, trim, preset),
        "xbias vdd 0 nbias pbias bias_merged",
        "xdetector vdd 0 ref fb q qb detector_merged",
        "xsampler vdd 0 mid q qb early earlyb sampler_merged",
        "xproportional vdd 0 q qb enable trim0 trim1 trim2 trim3 trim4 trim5 sinkgate pout proportional_merged",
        "xfilter pout middle ctrl 0 filter",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} ctrl middle sinkgate dac_merged",
        f"rsense ctrl ctrlsense {SENSE:g}",
        "xcontrol vdd 0 ctrlsense standin_drain control_standin",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "q", "qb", "pout", "middle", "ctrl", "early", "earlyb", "ref", "fb", "mid")],
        *decks.trim_lines(trim),
        *decks.coarse_lines(setting),
        *phase_lines(fit, timing, edges_ref, vdd),
        f"vreset reset 0 pwl(0 0 {PERIOD * 1.5:.4e} 0 {PERIOD * 1.5 + 20e-12:.4e} {vdd:g})",
        f"vfine fine 0 pwl(0 0 {fine_request(edges_ref):.12e} 0 {fine_request(edges_ref) + 20e-12:.12e} {vdd:g})",
        *integrator_lines(vvp, "fb_d", "early", "reset", "fine", vdd, window=code_window(preset), preset=preset),
        *spice.ic_lines({**latches_at_rest(vdd), "phase": 0.0, "ctrlsense": start["ctrl"], **{net: start[net] for net in STATE_NODES}}),
        ".options method=trap",
        shunt,
        ".save " + " ".join(f"v({net})" for net in dict.fromkeys(waves + STATE_NODES)),
        f".tran {tmax:g} {stop:.12e} 0 {tmax:g}",
        ".control",
        "run",
        "wrdata settling_wave.txt " + " ".join(f"v({net})" for net in waves),
        "wrdata settling_end.txt " + " ".join(f"v({net})" for net in STATE_NODES),
        ".endc",
    ]
    return "\n".join(lines)


def check_code_window(wave, preset):
    """Fail unless the settling run's coarse code stayed within the coarse units it kept switched from the
    integrator's first output on."""
    low, high = code_window(preset)
    # the bridged lines first follow the integrator 10 ps after time 0, over 100 ps
    if "coarse" not in wave:
        raise measure.MeasureError("the settling run's wave holds no coarse code")
    coarse = np.asarray(wave["coarse"])[np.asarray(wave["time"]) >= FIRST_OUTPUT]
    if coarse.size == 0 or not (low - 1e-3 <= coarse.min() and coarse.max() <= high + 1e-3):
        raise measure.MeasureError(f"the settling run's coarse code ran outside the units it kept switched ({low} to {high})"
                                   + (f": {coarse.min():.2f} to {coarse.max():.2f}" if coarse.size else ""))


def settling_retry(message, level, rshunt):
    """The settling run's next attempt after an ngspice stop in one at SETTLING_ATTEMPTS[level]: (level, rshunt),
    or None. An operating point that fails gets 10 Gohm on every node, once; a later stop goes to the next
    attempt's step and shunt."""
    if re.search(r"initial timepoint|Transient op failed|operating point could not", message) and not rshunt:
        return level, True
    if "Timestep too small" in message and "initial timepoint" not in message and level + 1 < len(SETTLING_ATTEMPTS):
        return level + 1, rshunt
    return None


def settling_name(level, rshunt):
    """The settling attempt's folder."""
    tmax, _ = SETTLING_ATTEMPTS[level]
    return "settling" + (f"_{tmax * 1e12:g}ps" if level else "") + ("_rshunt" if rshunt else "")


def settling_run(corner, where, setting, fit, preset, trim, start, timing, tmax=SETTLING_ATTEMPTS[0][0], name="settling",
                 shunt=shunt_card(SETTLING_ATTEMPTS[0][1])):
    """The settling run from the preset, with the filter's nodes at their values for the preset's currents."""
    where = Path(where) / name
    where.mkdir(parents=True, exist_ok=True)
    vvp = compile_integrator(where, preset)
    f_nominal = RATIO / PERIOD
    first_mid = (RATIO // 2) / f_nominal + timing["mid_delay"]
    stepped = PERIOD / (1 + STEP_PPM * 1e-6)
    edges_ref = decks.reference_edges(first_mid - DISPLACEMENT, PERIOD, CYCLES + 2, STEP_AT, stepped)
    stop = float(edges_ref[CYCLES] + PERIOD / 2)
    deck = settling_deck(corner, setting, fit, preset, trim, start, timing, vvp, edges_ref, stop, tmax=tmax, shunt=shunt)
    spice.run(deck, "settling", where, corner, minutes=100)
    wave = spice.read_table(where / "settling_wave.txt", ["ref", "fb", "mid", "ctrl", "code", "early", "phase", "coarse"])
    check_code_window(wave, preset)
    end = np.loadtxt(where / "settling_end.txt", ndmin=2)[-1, 1::2]
    if end.size != len(STATE_NODES) or not np.all(np.isfinite(end)):
        raise measure.MeasureError("the settling run's end state is incomplete")
    return wave, dict(zip(STATE_NODES, end)), edges_ref, stepped


def decisions(time, early, fb, level):
    """The sampler's decision in force at each fb edge, 1 for an early reference."""
    return (np.interp(fb, time, early) > level).astype(int)


def limit_cycle_windows(decided, start, least, count=2):
    """Index ranges of `count` consecutive windows of whole limit cycles, each at least `least` decisions
    long, from the first turn of the decision at or after `start` to later turns the same way; None when
    the run holds fewer."""
    decided = np.asarray(decided)
    changes = np.nonzero(decided[1:] != decided[:-1])[0] + 1
    changes = changes[changes >= start]
    if changes.size == 0:
        return None
    # turns the same way as the first: to early if the first turn is to early, to late otherwise
    turns = changes[decided[changes] == decided[changes[0]]]
    windows, begin = [], int(turns[0])
    for turn in turns[1:]:
        if turn - begin >= least:
            windows.append((begin, int(turn)))
            begin = int(turn)
            if len(windows) == count:
                return windows
    return None


def lock_figures(corner, wave, stepped, fine_at):
    """Phase error at the detector's inputs, lock and the lock point.

    Lock needs, as the lock detector has it, the count within one and an early share of 25 to 75% in
    each of two windows in a row, each of whole limit cycles and at least WINDOW_LEAST cycles long,
    from SETTLE_AFTER_STEP cycles after the reference's frequency step and in the acquiring gear, which
    lasts until the integrator's entry at the first turn of the decision after the request at `fine_at`
    seconds. The lock point is the mean phase error over both windows. Lock also needs, in the lock gear
    from LOCK_FROM stretches after the entry to the run's end, at least
    WINDOW_LEAST cycles with the count within one and a phase spread of LOCK_SPREAD or less, which rules out
    a slipping loop, and in all three windows the stepped frequency. The lock gear's early share is
    reported, not held: over a short stretch of its slow swing it need not lie within the lock detector's
    bounds, which apply to its own windows of the acquiring gear."""
    half = corner.vdd / 2
    time = wave["time"]
    ref = measure.edges(time, wave["ref"], half)
    fb = measure.edges(time, wave["fb"], half)
    at, errors = measure.phase_errors(ref, fb)
    if not np.any(fb < at[0]):
        at, errors = at[1:], errors[1:]
    # one decision a reference edge, the one in force at the fb edge just before it
    before = np.array([fb[fb < edge][-1] for edge in at])
    decided = decisions(time, wave["early"], before, half)
    requested = int(np.searchsorted(at, fine_at))
    turns = np.nonzero(decided[requested + 1:] != decided[requested:-1])[0]
    entry = requested + 1 + int(turns[0]) if turns.size else decided.size
    acquiring = limit_cycle_windows(decided[:entry + 1], STEP_AT + SETTLE_AFTER_STEP, WINDOW_LEAST)
    # with one window the lock point is still taken over whole limit cycles, and lock is not claimed
    acquiring = acquiring or limit_cycle_windows(decided[:entry + 1], STEP_AT + SETTLE_AFTER_STEP, WINDOW_LEAST, count=1) or []
    # the lock gear's window: from LOCK_FROM stretches after the entry to the run's last reference edge
    begin = entry + int(LOCK_FROM * STRETCH) + 2
    geared = [(begin, decided.size - 1)] if decided.size - 1 - begin >= WINDOW_LEAST else []
    result = {"at": at, "errors": errors, "entry": entry, "windows": acquiring, "lock_window": geared[0] if geared else None}
    if not acquiring:
        return {**result, "systematic": float("nan"), "source": "none", "cycles_in_mean": 0, "spread": float("nan"),
                "locked": False, "early_shares": [], "counts_ok": False, "frequency_error": float("nan"),
                "lock_gear_share": float("nan"), "lock_gear_mean": float("nan"), "lock_gear_offset": float("nan"),
                "acquiring_spread": float("nan")}

    def counted(edges, first, last):
        return int(np.sum((edges >= at[first]) & (edges < at[last])))

    def frequency_error(first, last):
        # end to end between the fb edges before the window's first and last reference edges, which sit at
        # one phase of the limit cycle; a straight-line fit through a cycle's swing would tilt with its shape
        return (last - first) / (before[last] - before[first]) * stepped - 1

    every = acquiring + geared
    counts_ok = all(abs(counted(fb, *window) - counted(ref, *window)) <= 1 for window in every)
    shares = [float(np.mean(decided[first:last])) for first, last in every]
    balanced = all(EARLY_SHARE[0] <= share <= EARLY_SHARE[1] for share in shares[:len(acquiring)])
    chosen = errors[acquiring[0][0]:acquiring[-1][1]]
    errors_geared = errors[slice(*geared[0])] if geared else np.array([np.nan])
    spread = float(errors_geared.max() - errors_geared.min())
    worst_frequency = measure.worst([frequency_error(*window) for window in every], key=abs)
    # the lock gear's mean must stay near the lock point: the proportional path alone can hold a small spread far
    # from it once the integral path stops moving (ff in the clean-clone CI run of 0cbdb78, -347 ps for 140 cycles)
    offset = float(np.mean(errors_geared) - np.mean(chosen))
    locked = (len(acquiring) == 2 and len(geared) == 1 and counts_ok and balanced and spread <= LOCK_SPREAD
              and abs(offset) <= LOCK_SPREAD and abs(worst_frequency) < 1e-4)
    return {**result, "systematic": float(np.mean(chosen)), "source": "limit_cycles", "cycles_in_mean": int(chosen.size),
            "spread": spread, "locked": bool(locked), "early_shares": shares[:len(acquiring)], "counts_ok": bool(counts_ok),
            "frequency_error": float(worst_frequency), "lock_gear_share": shares[-1] if geared else float("nan"),
            "lock_gear_mean": float(np.mean(errors_geared)), "lock_gear_offset": offset, "acquiring_spread": float(chosen.max() - chosen.min())}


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


def model_loop(corner, fit, timing, switched, table, preset_code, control_ohms, decision):
    """The loop model from this bench's own fitted parameters: the fitted ring, the stand-in's DAC currents
    about the preset, the proportional currents measured under switching at the trim, the filter at this
    corner and the divider's and the decision point's delays."""
    values = filter_values(corner)
    codes = sorted(table)
    amps = [table[code][1] + table[code][2] for code in codes]
    segment = max(0, min(len(codes) - 2, int(np.searchsorted(codes, preset_code, side="right")) - 1))
    lsb = (amps[segment + 1] - amps[segment]) / (codes[segment + 1] - codes[segment])
    at_preset = float(np.interp(preset_code, codes, amps))
    dac = model.Dac(at_preset + (decks.DAC_TOP - preset_code) * lsb, decks.FINE_PER_COARSE * lsb, lsb)
    return model.Loop(RATIO, model.Filter(values["rfirst"], values["cfirst"], values["rsecond"], values["csecond"], control_ohms),
                      model.Ring(fit), dac, switched["up"], switched["down"],
                      timing["fb_delay"], timing["mid_delay"], decision)


def sampler_threshold(time, early, ref, mid, fb, level, bound=SAMPLER_BRACKET):
    """The settling run's own sampler threshold: the midpoint between the largest offset of a reference edge
    from its mid edge that the sampler took as early and the smallest it took as late, with the bracket's
    width. Each mid edge pairs with the reference edge within a quarter period of it, and its decision is the
    one in force at the next fb edge. Decisions that overlap by more than `bound` fail."""
    ref, mid, fb = (np.asarray(edges, float) for edges in (ref, mid, fb))
    offsets, decided = [], []
    for edge in mid:
        k = int(np.argmin(np.abs(ref - edge)))
        after = fb[fb > edge]
        if abs(ref[k] - edge) < PERIOD / 4 and after.size:
            offsets.append(ref[k] - edge)
            decided.append(float(np.interp(after[0] - 1e-12, time, early)) > level)
    offsets, decided = np.asarray(offsets), np.asarray(decided)
    if not (decided.any() and (~decided).any()):
        raise measure.MeasureError("the settling run's sampler decided only one way, so its threshold is not bracketed")
    low, high = float(offsets[decided].max()), float(offsets[~decided].min())
    if low - high > bound:
        raise measure.MeasureError(f"the settling run's sampler took {low * 1e12:.3f} ps as early and {high * 1e12:.3f} ps as late")
    return (low + high) / 2, high - low


def sliding_mean(values, count=AVERAGE):
    values = np.asarray(values, float)
    if values.size < count:
        raise measure.MeasureError(f"{values.size} phase errors cannot be averaged over {count} cycles")
    return np.convolve(values, np.ones(count) / count, mode="valid")


def agreement(bench_at, bench_errors, model_at, model_errors, edges_ref, displacement=DISPLACEMENT, step_at=STEP_AT,
              after=FREQUENCY_STEP_CYCLES, count=AVERAGE):
    """The model's phase-error responses against the bench's, one value a reference edge, each averaged over
    `count` cycles: the phase step's from the first edge to the frequency step, in share of the displacement,
    and the frequency step's over `after` cycles from it, each against its own mean over the `count` cycles
    before the step, in share of the bench's peak. Edges are paired by reference edge; both runs must hold
    every edge of both windows."""

    edges_ref = np.asarray(edges_ref, float)

    def by_edge(at, errors):
        found = {}
        for time, value in zip(at, errors):
            k = int(np.argmin(np.abs(edges_ref - time)))
            if abs(time - edges_ref[k]) < PERIOD / 4:
                found[k] = float(value)
        return found

    bench, fitted = by_edge(bench_at, bench_errors), by_edge(model_at, model_errors)
    first = min(bench)
    needed = range(first, step_at + after)
    missing = [k for k in needed if k not in bench or k not in fitted]
    if missing:
        raise measure.MeasureError(f"the bench or the model has no phase error at reference edges {missing[:5]}")
    phase_bench = sliding_mean([bench[k] for k in range(first, step_at)], count)
    phase_model = sliding_mean([fitted[k] for k in range(first, step_at)], count)
    phase_pct = 100 * float(np.max(np.abs(phase_bench - phase_model))) / displacement
    before = range(step_at - count, step_at)
    base_bench, base_model = np.mean([bench[k] for k in before]), np.mean([fitted[k] for k in before])
    step_bench = sliding_mean([bench[k] - base_bench for k in range(step_at, step_at + after)], count)
    step_model = sliding_mean([fitted[k] - base_model for k in range(step_at, step_at + after)], count)
    peak = float(np.max(np.abs(step_bench)))
    if not peak > 0:
        raise measure.MeasureError("the bench's frequency-step response has no peak")
    frequency_pct = 100 * float(np.max(np.abs(step_bench - step_model))) / peak
    return {"phase_step_error_pct": phase_pct, "frequency_step_error_pct": frequency_pct, "frequency_step_peak": peak,
            "first_edge": first}


def model_response(loop, preset, edges_ref, stop):
    """The model through the settling run's start, displacement and frequency step, on the reference edges at
    the detector's input: its phase errors."""
    run = model.simulate(loop, edges_ref, preset, stop, fine_at=fine_request(edges_ref), reset_until=1.5 * PERIOD + 10e-12)
    return measure.phase_errors(run.ref, run.fb)


def transistor_netlist(corner, setting, band, trim, ref_edges, stop, enable=1, enable_at=None, held_lines=None):
    """The loop on transistors; with held_lines ({line: level}) its blocks are merged (onadcclock/merge.py)
    with those DAC lines and the coarse and trim bits held."""
    vdd = corner.vdd
    if held_lines is None:
        loop, name = (ROOT / "blocks" / "pll.sp").read_text(), "pll"
    else:
        loop, name = merge.merged_pll(merge.line_ties(setting, trim, held_lines)), "pll_merged"
    lines = [
        "vsupply vdd 0 {vdd}",
        "vreference vrefdd 0 {vdd}",
        decks.REFERENCE_DRIVER,
        decks.pwl_clock(ref_edges, PERIOD, stop, vdd) if len(ref_edges) else "vrefsource refsource 0 0",
        "xrefdriver vrefdd 0 refsource ref refdriver",
        loop,
        "xpll vdd 0 ref band0 band1 band2 band3 band4 coarse0 coarse1 coarse2 m0 m1 m2 enable trim0 trim1 trim2 trim3 trim4 trim5",
        f"+ {decks.code_ports()}",
        f"+ early earlyb fb mid ctrl clk_out {name}",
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


def transistor_deck(corner, setting, band, trim, code, held, ref_edges, stop, tmax, enable=1, enable_at=None, toggled=0, every_node=False):
    """A transistor run from held nodes. With every_node the run writes every node voltage to a raw file,
    from which the twins fork; otherwise it writes TRANSISTOR_WAVES to transistor_wave.txt."""
    vdd = corner.vdd
    vectors = "v(ref) v(fb) v(mid) v(ctrl) v(xpll.phase2) v(clk_out) i(vsupply) v(xpll.q) v(early)"
    lines = [
        "loop on transistors alone",
        *transistor_netlist(corner, setting, band, trim, ref_edges, stop, enable, enable_at,
                            held_lines=half_code_levels(code)[0]),
        f".model fbbits adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        "afbbits [fb] [fb_d] fbbits",
        *half_code_lines(code, "fb_d", vdd, toggled),
        *spice.ic_lines(held),
        ".options method=trap",
        SHUNT_OP,
        *([] if every_node else [f".save {vectors}"]),
        f".tran {tmax:g} {stop:.12e} 0 {tmax:g}",
        ".control",
        "run",
        "write every_node.raw" if every_node else f"wrdata transistor_wave.txt {vectors}",
        ".endc",
    ]
    return "\n".join(lines)


def twin_start(corner, code, points, table):
    """The filter's state for the twins with the DAC at code + 1/2: the oscillating ring's control node
    from the ring runs, and Rsecond's drop from the units' current into the stand-in.

    The ring's control node sits below the stand-in's at one current, so the filter's nodes take the
    ring's, or Csecond would pour the difference into the ring for tens of ns."""
    codes = sorted(table)
    if len(points) != len(codes) or not codes[0] <= code + 0.5 <= codes[-1]:
        raise measure.MeasureError(f"no twin start at code {code} + 1/2 from points at codes {codes}")
    ctrl = float(np.interp(code + 0.5, codes, [volts for _, volts in points]))
    units = float(np.interp(code + 0.5, codes, [table[entry][2] for entry in codes]))
    middle = ctrl + units * filter_values(corner)["rsecond"]
    return {"ctrl": ctrl, "pout": middle, "middle": middle}


def first_pass_frequency(corner, wave, settle=1e-9):
    """The ring's frequency in the first pass from `settle` on."""
    ring = measure.edges(wave["time"], wave["ring"], corner.vdd / 2)
    return measure.frequency(measure.edge_run(ring[ring >= settle], least=10))


def driven_nodes():
    """Nodes that a bench source or bridge drives, which a forked start must not hold."""
    return {"vdd", "vrefdd", "refsource", "enable", "m0", "m1", "m2", *(f"trim{index}" for index in range(6)),
            *(f"band{index}" for index in range(5)), *(f"coarse{index}" for index in range(3)),
            *decks.code_levels(0)}


def fork_state(corner, names, values, time, code):
    """Every node voltage of a run at `time` for the twins' start, and whether the toggled line stands at
    code + 1 (its sink off)."""
    state = detector.state_at(names, values, time)
    line = half_code_levels(code)[1]
    if line not in state:
        raise measure.MeasureError(f"the calibration run holds no DAC line {line}")
    toggled = int(state[line] < corner.vdd / 2)
    skip = driven_nodes()
    return {node: value for node, value in state.items() if node not in skip}, toggled


def mid_offsets(corner, wave, edges_ref, cycles):
    """Reference edge less the mid edge within half a period of it, for each cycle; positive is late."""
    mid = measure.edges(wave["time"], wave["mid"], corner.vdd / 2)
    return np.asarray([edges_ref[k] - mid_near(mid, edges_ref, k) for k in cycles]), mid


def mid_near(mid, edges_ref, k):
    """The one mid edge within half a period of reference edge k; in lock each mid edge meets a reference edge."""
    inside = mid[(mid >= edges_ref[k] - PERIOD / 2) & (mid < edges_ref[k] + PERIOD / 2)]
    if inside.size != 1:
        raise measure.MeasureError(f"{inside.size} mid edges within half a period of reference edge {k}, not one")
    return inside[0]


def twin_reference(duty, rate, offsets, duty_gain_hz, late=PLACE_LATE, last=FORK_LATE_CYCLES):
    """Ring frequency at which the transistor loop holds its reference `late` after mid, from the
    calibration run's last cycles: their mean ring frequency, moved by the proportional path's gain
    times the duty change that brings the reference from their mean offset to `late`.

    A later reference shortens the detector's set time, so the duty falls by the extra lateness over the period."""
    duty, rate, offsets = (np.asarray(values, dtype=float)[-last:] for values in (duty, rate, offsets))
    if not (duty.size == rate.size == offsets.size == last and duty_gain_hz > 0
            and np.all(np.isfinite(duty)) and np.all(np.isfinite(rate)) and np.all(np.isfinite(offsets))):
        raise measure.MeasureError(f"no twin reference from {duty.size} cycles with a gain of {duty_gain_hz} Hz a unit of duty")
    target = np.mean(duty) - (late - np.mean(offsets)) / PERIOD
    return float(np.mean(rate) + duty_gain_hz * (target - np.mean(duty))), float(target)


def stepped(job, name, first=TRANSISTOR_STEPS[0]):
    """job(steps, name) at each of TRANSISTOR_STEPS from `first` on in turn until one finishes without a timestep
    stop, the later ones under name_STEPS: (result, steps)."""
    ladder = [steps for steps in TRANSISTOR_STEPS if steps >= first]
    if not ladder:
        raise ValueError(f"no transistor step from {first} a ring cycle on")
    for steps in ladder:
        try:
            return job(steps, name if steps == ladder[0] else f"{name}_{steps}"), steps
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or steps == ladder[-1]:
                raise


def transistor_start(corner):
    """The steps a ring cycle at which the transistor parts start at this corner."""
    return TRANSISTOR_FIRST_STEPS.get(corner.process, TRANSISTOR_STEPS[0])


def transistor_runs(corner, where, setting, band, trim, code, start_state, timing, pull_hz, duty_gain_hz):
    """The first pass, then the calibration run and its twins, each part stepped on its own (stepped)."""
    where = Path(where) / "transistors"
    held = held_at_start(corner, band, start_state)
    start = transistor_start(corner)
    wave, first_steps = stepped(lambda steps, name: first_pass(corner, where / name, setting, band, trim, code, held, steps), "first_pass", start)
    found, steps = stepped(lambda steps, name: transistor_run(corner, where, setting, band, trim, code, held, wave, timing, pull_hz,
                                                             duty_gain_hz, steps=steps, name=name), "calibrated", start)
    return {**found, "steps": steps, "first_pass_steps": first_steps}


def first_pass(corner, where, setting, band, trim, code, held, steps):
    """The ring with the DAC at code + 1/2, the proportional path open and no reference."""
    tmax = 1 / (RATIO * REFERENCE) / steps
    spice.run(transistor_deck(corner, setting, band, trim, code, held, [], WARMUP, tmax, enable=0), "first_pass", where, corner, minutes=30)
    return spice.read_table(Path(where) / "transistor_wave.txt", TRANSISTOR_WAVES)


def transistor_run(corner, where, setting, band, trim, code, held, wave, timing, pull_hz, duty_gain_hz, steps=TRANSISTOR_STEPS[0],
                   name="calibrated"):
    """The calibration run on transistors, then two twins forked from its end, one nudged early.

    The first pass's wave shows the ring's frequency with the DAC at code + 1/2 and where mid falls.
    The calibration run's reference runs at that frequency plus the proportional path's expected pull,
    placed a little late of mid, and the path closes at its first edge; it lasts long enough for the
    start to settle and keeps every node. Both twins start from its state at the fork, with their
    reference at the frequency that holds the calibrated lateness (twin_reference) and their first edge
    that much after the next mid, so they start in lock."""
    where = Path(where) / name
    tmax = 1 / (RATIO * REFERENCE) / steps
    mid = measure.edges(wave["time"], wave["mid"], corner.vdd / 2)
    if mid.size < 2:
        raise measure.MeasureError("fewer than two mid edges in the first pass on transistors")
    skew = timing["mid_delay"] - timing["fb_delay"]

    # calibration run from the first pass's last mid edge, closing the proportional path at its first edge
    estimate = first_pass_frequency(corner, wave) + pull_hz
    period = RATIO / estimate
    first = mid[-1] - math.floor((mid[-1] - 0.3e-9) / period) * period - skew + PLACE_LATE
    calibration = first + period * np.arange(FORK_CYCLES + 1)
    fork_time = float(calibration[-1] + FORK_AT * PERIOD)
    folder = where / "calibration"
    deck = transistor_deck(corner, setting, band, trim, code, held, calibration, fork_time, tmax, enable_at=float(calibration[0]), every_node=True)
    spice.run(deck, "transistors", folder, corner, minutes=60)
    names, values = detector.read_raw(folder / "every_node.raw")
    (folder / "every_node.raw").unlink()
    if values[-1, 0] < fork_time * (1 - 1e-6):
        raise spice.SimulationError(f"the calibration run stopped at {values[-1, 0]:.4g} s of {fork_time:.4g} s")
    calibration_wave = detector.waves(names, values, ["ref", "fb", "mid", "ctrl", "xpll.phase2", "clk_out", "xpll.q", "early"])
    calibration_wave["ring"], calibration_wave["q"] = calibration_wave.pop("xpll.phase2"), calibration_wave.pop("xpll.q")
    cycles, duty, rate, _ = cycle_figures(corner, calibration_wave, calibration, first=2)
    offsets, mids = mid_offsets(corner, calibration_wave, calibration, cycles)
    ring_hz, target_duty = twin_reference(duty, rate, offsets, duty_gain_hz)
    # the raw file may end a few fs short of the stop time, within the check above
    state, toggled = fork_state(corner, names, values, min(fork_time, float(values[-1, 0])), code)

    # twins from the fork, the first edge PLACE_LATE after the next mid
    next_mid = mids[mids < fork_time][-1] + RATIO / rate[-1]
    twin_period = RATIO / ring_hz
    count = CYCLES_BEFORE_NUDGE + CYCLES_AFTER_NUDGE + 1
    plain = next_mid + PLACE_LATE - fork_time + twin_period * np.arange(count)
    nudged = plain - np.where(np.arange(count) >= CYCLES_BEFORE_NUDGE, NUDGE, 0.0)

    def run(name, edges_ref):
        folder = where / name
        stop = float(edges_ref[-1] + PERIOD / 2)
        deck = transistor_deck(corner, setting, band, trim, code, state, edges_ref, stop, tmax, toggled=toggled)
        spice.run(deck, "transistors", folder, corner, minutes=60)
        return spice.read_table(folder / "transistor_wave.txt", TRANSISTOR_WAVES)

    with ThreadPoolExecutor(2) as pool:
        nudged_wave, plain_wave = pool.map(lambda job: run(*job), [("nudged", nudged), ("plain", plain)])
    return {"nudged_wave": nudged_wave, "nudged": nudged, "plain_wave": plain_wave, "plain": plain, "twin_hz": ring_hz,
            "estimate_hz": estimate, "target_duty": target_duty, "calibration_duty": duty.tolist(), "calibration_rate": rate.tolist(),
            "calibration_offsets": offsets.tolist(), "toggled": toggled, "fork_time": fork_time}


def cycle_figures(corner, wave, edges_ref, first=0):
    """Duty of q, ring frequency and the sampler's decision in each reference cycle from `first` on."""
    half, time = corner.vdd / 2, wave["time"]
    ring = measure.edges(time, wave["ring"], half)
    mid = measure.edges(time, wave["mid"], half)
    cycles = list(range(first, len(edges_ref) - 1))
    duty = [measure.duty(time, wave["q"], half, edges_ref[k], edges_ref[k + 1]) for k in cycles]
    rate = [measure.frequency(ring[(ring >= edges_ref[k]) & (ring < edges_ref[k + 1])]) for k in cycles]
    decided = [int(np.interp(mid_near(mid, edges_ref, k) + PERIOD / 2, time, wave["early"]) > half) for k in cycles]
    return cycles, np.asarray(duty), np.asarray(rate), np.asarray(decided)


def transistor_figures(corner, nudged_wave, nudged_ref, plain_wave, plain_ref):
    """Count, spur, sidebands and power from the plain twin; duty, correction and the decision from the difference.

    Both twins start from one state, so all they share (the ring's phase, the half-code toggle) drops out of the difference."""
    half = corner.vdd / 2
    counts = []
    for wave, edges_ref in ((nudged_wave, nudged_ref), (plain_wave, plain_ref)):
        ring = measure.edges(wave["time"], wave["ring"], half)
        fb = measure.edges(wave["time"], wave["fb"], half)
        counts += [int(value) for value in measure.counts(ring, fb[(fb > edges_ref[0]) & (fb < edges_ref[-1])])]
    time = plain_wave["time"]
    out = measure.edges(time, plain_wave["out"], half)
    steady = (plain_ref[0], plain_ref[-1])
    out = out[(out >= steady[0]) & (out <= steady[1])]
    offsets = [SIDEBAND_GRID * multiple for multiple in range(1, 5)]
    found = measure.sidebands_dbc(out, offsets, SIDEBAND_GRID)
    spur = found[-1]
    sideband = measure.worst(found[:-1], key=lambda value: value)
    worst_offset = offsets[found.index(sideband)]
    power = measure.power_mw(time, plain_wave["supply"], corner.vdd, *steady)

    cycles, duty_nudged, rate_nudged, early_nudged = cycle_figures(corner, nudged_wave, nudged_ref)
    _, duty_plain, rate_plain, early_plain = cycle_figures(corner, plain_wave, plain_ref)
    before = [index for index, k in enumerate(cycles) if k < CYCLES_BEFORE_NUDGE]
    after = [index for index, k in enumerate(cycles) if k >= CYCLES_BEFORE_NUDGE]
    settle = [index for index, k in enumerate(cycles) if k >= CYCLES_BEFORE_NUDGE + 2]
    duty_steps = np.where(np.asarray(cycles) >= CYCLES_BEFORE_NUDGE, duty_nudged - duty_plain, 0.0)
    ring = measure.edges(time, plain_wave["ring"], half)
    return {"count": counts, "spur": spur, "sideband": sideband, "sideband_offset": worst_offset, "power": power,
            "cycles": cycles, "duty_steps": duty_steps, "duty_plain": duty_plain.tolist(),
            "duty_start": float(np.mean(duty_plain[before])),
            "duty_step": float(duty_steps[after[0]]),
            "correction": float(np.mean((rate_nudged - rate_plain)[settle])),
            "settle": settle, "early_nudged": early_nudged.tolist(), "early_plain": early_plain.tolist(),
            "early_flips": bool(np.all(early_nudged[after]) and not np.any(early_plain[after])),
            "frequency": measure.frequency(ring[(ring >= steady[0]) & (ring <= steady[1])])}


def plain_value(value):
    """JSON for the summary's NumPy values."""
    return value.tolist() if isinstance(value, np.ndarray) else float(value)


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
    fitted_code = float(np.interp(target, frequencies, CODES))
    preset, preset_code = coarse_preset(fitted_code)
    lsb_hz = (frequencies[-1] - frequencies[0]) / decks.DAC_TOP

    with stages("divider timing"):
        timing = divider_timing(corner, setting, band, preset_code, target, where)
    if timing["interval_periods"] != RATIO // 2:
        raise SystemExit(f"the transistor divider puts mid {timing['interval_periods']} ring periods after fb, not {RATIO // 2}")

    standin_ctrl = float(np.interp(preset_code, CODES, [table[code][0] for code in CODES]))
    trim = gain_trim(lsb_hz)
    with stages("currents"):
        currents = dc_currents(corner, where, setting, trim, standin_ctrl)
    control_ohms = (points[-1][1] - points[0][1]) / (fit[-1][0] - fit[0][0])
    ip_unit = (currents["ip_up"] + currents["ip_down"]) / 2
    middle0 = standin_ctrl + float(np.interp(preset_code, CODES, [table[code][2] for code in CODES])) * filter_values(corner)["rsecond"]
    start = {"ctrl": standin_ctrl, "pout": middle0, "middle": middle0}
    with stages("proportional path under switching"):
        switched = switching_currents(corner, where, setting, trim, preset_code, middle0)

    # the twins hold the DAC at the fitted code's half step below the target, and the proportional
    # path's up and down currents differ, which pulls the ring at a duty of one half
    half_code = min(decks.DAC_TOP - 1, int(math.floor(fitted_code)))
    twin_state = twin_start(corner, half_code, points, table)
    pull = gain_hz_per_amp * trim * (currents["ip_up"] - currents["ip_down"]) / 2
    duty_gain_hz = 2 * trim * ip_unit * gain_hz_per_amp

    with stages("settling run, decision point and transistor runs, side by side"), ThreadPoolExecutor(3) as pool:
        # the decision point with each shunt that a settling attempt uses, started with that attempt
        decided = {SETTLING_ATTEMPTS[0][1]: pool.submit(detector.decision_point, corner, where / "decision", SETTLING_ATTEMPTS[0][1])}
        twins = pool.submit(transistor_runs, corner, where, setting, band, trim, half_code, twin_state, timing, pull, duty_gain_hz)
        level, rshunt = 0, False
        while True:
            settling_step, cshunt = SETTLING_ATTEMPTS[level]
            try:
                wave, end, edges_ref, stepped = settling_run(corner, where, setting, fit, preset, trim, start, timing,
                                                             tmax=settling_step, name=settling_name(level, rshunt),
                                                             shunt=shunt_card(cshunt, rshunt))
                break
            except spice.SimulationError as error:
                retry = settling_retry(str(error), level, rshunt)
                if retry is None:
                    raise
                level, rshunt = retry
                shunt = SETTLING_ATTEMPTS[level][1]
                if shunt not in decided:
                    decided[shunt] = pool.submit(detector.decision_point, corner, where / f"decision_{shunt * 1e15:g}ff", shunt)
        decision = decided[cshunt].result()
        run = twins.result()
    settled = lock_figures(corner, wave, stepped, fine_request(edges_ref))
    if settled["source"] == "none":
        raise measure.MeasureError(f"the settling run shows no window of whole limit cycles of {WINDOW_LEAST} "
                                   f"cycles or more from cycle {STEP_AT + SETTLE_AFTER_STEP} on")
    first, last = settled["windows"][0][0], settled["windows"][-1][1]
    inside = (wave["time"] >= settled["at"][first]) & (wave["time"] < settled["at"][last])
    code_mean = float(np.mean(wave["code"][inside]))

    with stages("model through the settling run's steps"):
        # the model's reference is the detector's input, after the reference driver
        half = corner.vdd / 2
        ref_in = measure.edges(wave["time"], wave["ref"], half)
        threshold, bracket = sampler_threshold(wave["time"], wave["early"], ref_in, measure.edges(wave["time"], wave["mid"], half),
                                               measure.edges(wave["time"], wave["fb"], half), half)
        fitted = model_loop(corner, fit, timing, switched, table, preset_code, control_ohms, threshold)
        model_at, model_errors = model_response(fitted, preset, ref_in, float(wave["time"][-1]))
        agreed = agreement(settled["at"], settled["errors"], model_at, model_errors, ref_in)
    np.savetxt(where / "model_phase_error.txt", np.column_stack([model_at, model_errors]))

    cycles = transistor_figures(corner, run["nudged_wave"], run["nudged"], run["plain_wave"], run["plain"])
    expected = expected_correction(corner, cycles["duty_steps"], [run["plain"][k] for k in cycles["cycles"]], trim * ip_unit,
                                   gain_hz_per_amp, control_ohms, cycles["settle"])
    duty_expected = NUDGE / PERIOD
    fitted_hz = float(np.interp(half_code + 0.5, CODES, frequencies))

    n = worst_count(cycles["count"])
    count_ok = len(cycles["count"]) >= 6 and n == RATIO
    start_ok = abs(cycles["duty_start"] - 0.5) <= DUTY_START_BOUND
    duty_ok = DUTY_STEP_BAND[0] <= cycles["duty_step"] / duty_expected <= DUTY_STEP_BAND[1]
    correction_ok = expected > 0 and CORRECTION_BAND[0] <= cycles["correction"] / expected <= CORRECTION_BAND[1]
    locked = settled["locked"] and count_ok and start_ok and duty_ok and correction_ok and cycles["early_flips"]

    summary = {"corner": corner.name, "setting": setting, "band": band, "preset": preset, "trim": trim, "fit": fit, "timing": timing,
               "currents": currents, "lsb_hz": lsb_hz, "gain_hz_per_amp": gain_hz_per_amp, "control_ohms": control_ohms,
               "ring_points": {f"{key}": value for key, value in ring.seen.items()},
               "settling": {key: value for key, value in settled.items() if key not in ("at", "errors")}, "settling_step": settling_step, "settling_shunt": cshunt, "settling_name": settling_name(level, rshunt),
               "code_mean": code_mean, "half_code": half_code, "decision_point": decision, "start": start, "ip_unit": ip_unit,
               "end_state": end, "twin_start": twin_state, "standin": {str(code): value for code, value in table.items()},
               "twins": {key: value for key, value in run.items() if not key.endswith("wave")},
               "cycles": {key: value for key, value in cycles.items() if key != "duty_steps"}, "duty_steps": cycles["duty_steps"].tolist(),
               "expected_correction": expected, "fitted_hz": fitted_hz, "pull_hz": pull, "stages": stages.rows,
               "agreement": agreed, "edges_ref": list(map(float, edges_ref)), "switched": switched,
               "sampler_threshold": threshold}
    (where / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=plain_value))
    np.savetxt(where / "phase_error.txt", np.column_stack([settled["at"], settled["errors"]]))

    print(f"# loop bench at {corner.name}, N = {RATIO}, coarse setting {setting}, band {band}, DAC preset coarse {preset} fine {decks.FINE_UNITS // 2} (code {preset_code}), trim {trim}")
    print("# settling run: schematic detector, sampler, proportional path, filter, DAC and bias, each set of alike units that the run holds "
          f"merged into one device (the DAC's coarse units beyond {CODE_WINDOW} of the preset); behavioural oscillator and dividers fitted at this corner; "
          f"integrator in Icarus through d_cosim, acquiring gear, then the lock gear asked for after cycle {FINE_AT}")
    print("# transistor runs: every analog block as schematic transistors (alike units whose lines the run holds merged), run beside the settling run from the fitted code, "
          f"the DAC at code {half_code} + 1/2 (one fine unit toggled on every fb edge); a calibration run of {FORK_CYCLES} cycles, "
          f"then a plain twin and a twin nudged {NUDGE * 1e12:g} ps early, both forked from the calibration run's end state "
          f"with the reference at {run['twin_hz'] / RATIO / 1e6:.4f} MHz")
    print("# n from both transistor runs, the count of ring cycles a feedback period farthest from N")
    print(f"n = {n}")
    print("# locked: the settling run held lock in two windows of whole limit cycles in the acquiring gear (count, early share,"
          f" frequency) and in one of the lock gear from {LOCK_FROM:g} stretches after its entry (the same, a spread of {LOCK_SPREAD * 1e12:g} ps or less and a mean within that of the lock point),"
          " and the transistor twins counted N, started within the duty bound, stepped the duty and corrected within their bands,"
          " and their decision flipped")
    print(f"locked = {int(locked)}")
    print(f"# systematic_phase_error_ps from the settling run, mean over {settled['cycles_in_mean']} cycles of whole limit cycles, as a magnitude")
    print(f"systematic_phase_error_ps = {abs(settled['systematic']) * 1e12:.3f}")
    print(f"# lock point against the detector bench's decision point (detector, sampler and dividers on transistors), bound {LOCK_POINT_BOUND * 1e12:g} ps")
    print(f"decision_point_ps = {decision * 1e12:.3f}")
    print(f"lock_point_vs_decision_ps = {abs(settled['systematic'] - decision) * 1e12:.3f}")
    print(f"# model against the settling run: the loop model (onadcclock/model.py) from this bench's fitted ring, DAC, currents, filter "
          f"and divider delays and the settling run's own sampler threshold, through the same preset start, {DISPLACEMENT * 1e12:g} ps displacement and "
          f"{STEP_PPM:g} ppm reference step at cycle {STEP_AT}; phase errors averaged over {AVERAGE} cycles, the phase step's from the first "
          f"edge to the step against the displacement, the frequency step's over {FREQUENCY_STEP_CYCLES} cycles against the bench's peak "
          f"of {agreed['frequency_step_peak'] * 1e12:.2f} ps")
    print(f"# the model's proportional currents, measured under switching at 250 MHz: up {switched['up'] * 1e6:.4f} uA, "
          f"down {switched['down'] * 1e6:.4f} uA (at DC {currents['ip_up'] * trim * 1e6:.4f} and {currents['ip_down'] * trim * 1e6:.4f} uA)")
    print(f"# the model's sampler threshold, the settling run's own from its decisions (reference less mid), bracket "
          f"{bracket * 1e12:.3f} ps wide")
    print(f"sampler_threshold_ps = {threshold * 1e12:.3f}")
    print(f"phase_step_error_pct = {agreed['phase_step_error_pct']:.2f}")
    print(f"frequency_step_error_pct = {agreed['frequency_step_error_pct']:.2f}")
    print("# spur_dbc from the plain twin, reference sideband of the buffer output")
    print(f"spur_dbc = {cycles['spur']:.2f}")
    print(f"# largest other sideband from the same run, DAC at a code fraction of one half through the real filter, "
          f"at {cycles['sideband_offset'] / 1e6:g} MHz, limit {SIDEBAND_LIMIT:g} dBc")
    print(f"dac_sideband_dbc = {cycles['sideband']:.2f}")
    print("# power_mw from the plain twin, whole supply in lock at 7.5 GHz with the 20 fF load, logic excluded")
    print(f"power_mw = {cycles['power']:.3f}")
    print("# further figures from the same runs")
    print(f"# steps a ring cycle of the transistor runs that finished, the first pass and the calibration run with its twins each "
          f"{', '.join(map(str, TRANSISTOR_STEPS))} in turn after timestep stops, from {transistor_start(corner)} at {corner.name}")
    print(f"first_pass_steps = {run['first_pass_steps']}")
    print(f"transistor_steps = {run['steps']}")
    attempts = ", ".join(f"{tmax * 1e12:g} ps with {shunt * 1e15:g} fF" for tmax, shunt in SETTLING_ATTEMPTS)
    print(f"# maximum step and shunt on every node of the settling run that finished, of {attempts} in turn after timestep stops; "
          "the decision point above is found with the same shunt")
    print(f"settling_step_ps = {settling_step * 1e12:g}")
    print(f"settling_shunt_ff = {cshunt * 1e15:g}")
    print(f"# the settling run that finished: {settling_name(level, rshunt)}" + (" (with 10 Gohm on every node after an operating point failed)"
                                                                               if rshunt else ""))
    print(f"settling_repeated = {int(level > 0 or rshunt)}")
    print(f"# phase error spread over the lock gear's window, cycles {settled['lock_window']}, after the entry at cycle {settled['entry']} "
          f"(lock gear asked for after cycle {FINE_AT})")
    print(f"settling_spread_ps = {settled['spread'] * 1e12:.3f}")
    print(f"lock_gear_early_share = {settled['lock_gear_share']:.3f}")
    print(f"lock_gear_mean_ps = {settled['lock_gear_mean'] * 1e12:.3f}")
    print(f"# the lock gear's mean against the lock point, held to {LOCK_SPREAD * 1e12:g} ps for lock")
    print(f"lock_gear_offset_ps = {settled['lock_gear_offset'] * 1e12:.3f}")
    print(f"# acquiring windows: cycles {settled['windows']} of the settling run, two needed; their spread is the acquiring limit cycle's")
    print(f"lock_windows = {len(settled['windows'])}")
    for index, share in enumerate(settled["early_shares"], 1):
        print(f"early_share_window{index} = {share:.3f}")
    print(f"acquiring_spread_ps = {settled['acquiring_spread'] * 1e12:.3f}")
    after_first = wave["code"][wave["time"] >= FIRST_OUTPUT]
    print(f"settling_code_range = {after_first.max() - after_first.min():.0f}")
    print(f"settling_code_mean = {code_mean:.3f}")
    print(f"# transistor twins: duty at the start bound {DUTY_START_BOUND:g}, duty step against {duty_expected:g} "
          f"within {DUTY_STEP_BAND}, correction against the filter model within {CORRECTION_BAND}")
    print(f"duty_offset_at_start = {abs(cycles['duty_start'] - 0.5):.4f}")
    print(f"duty_step = {cycles['duty_step']:.4f}")
    print(f"correction_mhz = {cycles['correction'] / 1e6:.3f}")
    print(f"correction_expected_mhz = {expected / 1e6:.3f}")
    print(f"duty_step_ratio = {cycles['duty_step'] / duty_expected:.3f}")
    print(f"correction_ratio = {cycles['correction'] / expected if expected > 0 else 0.0:.3f}")
    print(f"early_flips = {int(cycles['early_flips'])}")
    print(f"ring_ghz = {cycles['frequency'] / 1e9:.4f}")
    print("# the transistor loop's balance at the twins' code against the fitted ring's frequency there, in DAC steps")
    print(f"twin_ring_vs_fit_lsb = {(run['twin_hz'] - fitted_hz) / lsb_hz:.3f}")
    print("# the proportional path's pull at a duty of one half from its up and down currents, added to the first pass's ring for the calibration run")
    print(f"proportional_pull_mhz = {pull / 1e6:.3f}")
    print("# the calibration run's balance against that estimate")
    print(f"calibration_shift_mhz = {(run['twin_hz'] - run['estimate_hz']) / 1e6:.3f}")
    print(f"# the gain trim from the band's counted step alone: Ip Kf / (pi N) from the measured Ip ({trim} codes of "
          f"{ip_unit * 1e9:.1f} nA) and the ring's fitted gain, against {BANDWIDTH / 1e6:g} MHz")
    print(f"proportional_unit_lsb = {ip_unit / currents['dac_lsb']:.3f}")
    print(f"gain_trim_error_pct = {100 * gain_trim_error(trim, ip_unit, gain_hz_per_amp):.2f}")
    print(f"mid_interval_periods = {timing['interval_periods']}")
    print(f"dac_lsb_mhz = {lsb_hz / 1e6:.4f}")
    for name, cpu, wall in stages.rows:
        print(f"# {name}: {cpu:.2f} cpu minutes, {wall:.2f} wall minutes", file=sys.stderr)
    for name, seconds in run_cpu(where).items():
        print(f"# ngspice runs in {name}: {seconds / 60:.2f} cpu minutes", file=sys.stderr)


def run_cpu(where):
    """Each ngspice run's own cpu seconds, summed by the bench's top folder that holds it."""
    found = {}
    for path in sorted(Path(where).rglob("*.cpu")):
        top = path.relative_to(where).parts[0] if len(path.relative_to(where).parts) > 1 else path.stem
        found[top] = found.get(top, 0.0) + float(path.read_text())
    return found


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, detector.SearchError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
