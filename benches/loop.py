"""Loop bench, split form: the settling run with a fitted behavioural oscillator and dividers,
then reference cycles on transistors alone from its final state."""

import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, measure, spice  # noqa: E402

ROOT = spice.ROOT
RATIO = 30
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
WORKERS = 3

# settling run, in reference cycles
DISPLACEMENT = 150e-12
STEP_AT = 60
STEP_PPM = 500
CYCLES = 240
LOCK_WINDOW = 100
QUALIFY_WINDOW = 40
# the lock gear starts with the lock window
FINE_AT = CYCLES - LOCK_WINDOW
LOCK_SPREAD = 20e-12
EARLY_SHARE = (0.25, 0.75)

# The current into the stand-in is sensed across 1 ohm (0.25 mV, about 0.1 LSB). A 0 V source between
# the two capacitive nodes rang at +-1.3 A under trap integration and ran the phase away.
SENSE = 1.0
FREQUENCY_RAMP = 1e-9

# ngspice can stop with a time step too small at a fast edge (the sampler's decision at ff); the run is repeated at the next maximum step
SETTLING_STEPS = (3.5e-12, 3.0e-12, 2.5e-12, 2.0e-12)

# transistor cycles
WARMUP = 6e-9
CYCLES_IN_LOCK = 9
NUDGE = 100e-12
CYCLES_AFTER_NUDGE = 5
STEPS_A_RING_CYCLE = 200

BANDWIDTH = 2.7e6


def ring_point(corner, band, code, where, stop=7e-9):
    wave = decks.run_forward(corner, band, code, stop, ["phase2", "ctrl"], Path(where) / f"band{band}_code{code}", name="ring")
    late = wave["time"] >= decks.RING_SETTLE
    rising = measure.edges(wave["time"][late], wave["phase2"][late], corner.vdd / 2)
    return measure.frequency(rising), float(wave["ctrl"][late].mean())


def choose_band(corner, where, target):
    """Band whose mid-code frequency lies nearest the target: bisection, then its neighbours."""
    middle = decks.DAC_UNITS // 2 + 1
    seen = {}

    def frequency(band):
        if band not in seen:
            seen[band] = ring_point(corner, band, middle, where)[0]
        return seen[band]

    low, high = 0, decks.BANDS - 1
    while high - low > 1:
        band = (low + high) // 2
        if frequency(band) < target:
            low = band
        else:
            high = band
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(frequency, [band for band in (low - 1, low, high, high + 1) if 0 <= band < decks.BANDS]))
    return min(seen, key=lambda band: abs(seen[band] - target)), seen


def divider_timing(corner, band, code, where):
    """fb and mid against the ring edges that retime them, the count and the edge rate, from a transistor run.

    Each delay is taken from the ring edge just before the output edge, so the ring's slow start
    does not enter the fitted interval from fb to mid."""
    stop = 3.5 * PERIOD
    save = ["phase2", "fb", "mid", "clk_out"]
    wave = decks.run_forward(corner, band, code, stop, save, Path(where) / "divider_timing", step=0.5e-12, name="divider")
    time, half = wave["time"], corner.vdd / 2
    ring = measure.edges(time, wave["phase2"], half)
    fb = measure.edges(time, wave["fb"], half)
    mid = measure.edges(time, wave["mid"], half)
    fb, mid = fb[fb > PERIOD / 2], mid[mid > PERIOD / 2]
    if fb.size < 2 or mid.size < 1:
        raise measure.MeasureError("the transistor divider made fewer than two fb edges and one mid edge")
    count = measure.counts(ring, fb)
    fb_delay = float(np.mean([edge - ring[ring < edge][-1] for edge in fb]))
    mid_delay = float(np.mean([edge - ring[ring < edge][-1] for edge in mid]))
    first_mid = mid[mid > fb[0]][0]
    periods = int(np.sum((ring > fb[0] - fb_delay + 1e-13) & (ring < first_mid - mid_delay + 1e-13)))
    low, high = 0.1 * corner.vdd, 0.9 * corner.vdd
    rise = measure.edges(time, wave["fb"], high)[0] - measure.edges(time, wave["fb"], low)[0]
    return {"count": [int(value) for value in count], "fb_delay": fb_delay, "mid_delay": mid_delay,
            "interval_periods": periods, "edge": abs(rise) / 0.8}


def dc_currents(corner, where, trim, volts):
    """DAC step and proportional current per trim unit, from operating points, into the control node's voltage.

    At tt the DAC's standing current is 2.9 uA higher at 0.362 V than at 0.4 V, which is about
    70 MHz of ring frequency, so it is taken at the voltage the ring's control node sits at."""
    lines = [
        "dac and proportional currents",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        f"xdac vdd 0 nbias {decks.code_ports()} sense dac",
        f"vsense sense 0 {volts:.5f}",
        "xproportional vdd 0 q qb enable trim0 trim1 trim2 trim3 trim4 trim5 nbias pbias pout proportional",
        f"vpout pout 0 {volts:.5f}",
        "vq q 0 {vdd}",
        "vqb qb 0 0",
        *decks.trim_lines(trim),
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias")],
        *decks.code_lines(0),
        ".control",
        "op",
        "let dac_zero = i(vsense)",
        "let up = i(vpout)",
        "print dac_zero",
        "print up",
        "alter vq dc=0",
        f"alter vqb dc={corner.vdd}",
        "op",
        "let down = i(vpout)",
        "print down",
        *[f"alter vt{index} dc={corner.vdd}" for index in range(decks.DAC_UNITS)],
        "op",
        "let dac_full = i(vsense)",
        "print dac_full",
        ".endc",
    ]
    text = spice.run("\n".join(lines), "currents", Path(where) / "currents", corner, want=["dac_zero", "dac_full", "up", "down"])
    found = spice.values(text)
    lsb = (found["dac_full"] - found["dac_zero"]) / decks.DAC_UNITS
    return {"dac_lsb": lsb, "standing": found["dac_zero"], "ip_up": found["up"] / trim, "ip_down": -found["down"] / trim}


def filter_nodes():
    ports, lines = decks.subcircuit("filter")
    nets = {word for line in lines for word in line.split("$")[0].split()[1:3] if line[:1].lower() in "rc"}
    return sorted(nets - {"vss", "0", *ports})


def compile_integrator(where, preset, acquire, lock):
    vvp = Path(where) / "integrator.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), f"-Pintegrator_cosim.PRESET={preset}",
               f"-Pintegrator_cosim.ACQUIRE_STEP={acquire}", f"-Pintegrator_cosim.LOCK_STEP={lock}",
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


def phase_lines(fit, timing, edges_ref, vdd):
    """Behavioural ring and dividers: the ring's phase against a nominal ramp, and fb and mid from it.

    The node phase holds only the ring's phase less N times the reference's, in ring cycles,
    so it stays small and keeps its precision over the whole run. The fitted frequency is
    a straight-line interpolation of the transistor ring's measured points against the current
    into the control node, which sets the ring's current. A fit against the node's voltage
    would turn a millivolt of difference between the stand-in and the ring into 100 MHz."""
    step_time = edges_ref[STEP_AT]
    first, second = RATIO / PERIOD, RATIO / (edges_ref[STEP_AT + 1] - edges_ref[STEP_AT])
    points = sorted(fit)
    slope_low = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    slope_high = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    reach = points[-1][0] - points[0][0]
    wide = [(points[0][0] - reach, points[0][1] - reach * slope_low), *points,
            (points[-1][0] + reach, points[-1][1] + reach * slope_high)]
    table = ", ".join(f"{amps * 1e6:.5f}, {hertz / 1e9:.6f}" for amps, hertz in wide)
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


def settling_deck(corner, fit, preset, trim, ctrl0, timing, vvp, edges_ref, stop, tmax):
    vdd = corner.vdd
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
        "xfilter pout ctrl 0 filter",
        f"xdac vdd 0 nbias {decks.code_ports()} ctrl dac",
        f"rsense ctrl ctrlsense {SENSE:g}",
        "xcontrol vdd 0 ctrlsense standin_drain control_standin",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "q", "qb", "pout", "ctrl", "early", "earlyb", "ref", "fb", "mid")],
        *decks.trim_lines(trim),
        *phase_lines(fit, timing, edges_ref, vdd),
        f"vreset reset 0 pwl(0 0 {PERIOD * 1.5:.4e} 0 {PERIOD * 1.5 + 20e-12:.4e} {vdd:g})",
        f"vfine fine 0 pwl(0 0 {edges_ref[FINE_AT] - PERIOD / 4:.4e} 0 {edges_ref[FINE_AT] - PERIOD / 4 + 20e-12:.4e} {vdd:g})",
        *integrator_lines(vvp, "fb_d", "early", "reset", "fine", vdd),
        f".nodeset v(q)=0 v(qb)={vdd:g} v(early)=0 v(earlyb)={vdd:g}",
        f".ic v(phase)=0 v(ctrl)={ctrl0:.5f} v(ctrlsense)={ctrl0:.5f} v(pout)={ctrl0:.5f} " + " ".join(f"v(xfilter.{net})={ctrl0:.5f}" for net in filter_nodes()),
        ".options method=trap",
        f".tran {tmax:g} {stop:g} 0 {tmax:g}",
        ".control",
        "run",
        "wrdata settling_wave.txt v(ref) v(fb) v(mid) v(ctrl) v(dac_code) v(early) v(phase)",
        "wrdata settling_end.txt " + " ".join(f"v({net})" for net in ["ctrl", "pout", *[f"xfilter.{n}" for n in filter_nodes()]]),
        ".endc",
    ]
    return "\n".join(lines)


def settling_run(corner, where, fit, preset, trim, ctrl0, timing, acquire, lock):
    where = Path(where) / "settling"
    where.mkdir(parents=True, exist_ok=True)
    vvp = compile_integrator(where, preset, acquire, lock)
    f_nominal = RATIO / PERIOD
    first_mid = (RATIO // 2) / f_nominal + timing["mid_delay"]
    stepped = PERIOD / (1 + STEP_PPM * 1e-6)
    edges_ref = decks.reference_edges(first_mid - DISPLACEMENT, PERIOD, CYCLES + 2, STEP_AT, stepped)
    stop = float(edges_ref[CYCLES] + PERIOD / 2)
    for attempt, tmax in enumerate(SETTLING_STEPS):
        deck = settling_deck(corner, fit, preset, trim, ctrl0, timing, vvp, edges_ref, stop, tmax=tmax)
        try:
            spice.run(deck, "settling", where, corner, minutes=100)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(SETTLING_STEPS) - 1:
                raise
            print(f"settling run stopped with a time step too small at a {tmax * 1e12:g} ps maximum step; running it again at a smaller one", file=sys.stderr)
    wave = spice.read_table(where / "settling_wave.txt", ["ref", "fb", "mid", "ctrl", "code", "early", "phase"])
    end = np.loadtxt(where / "settling_end.txt", ndmin=2)[-1, 1::2]
    return wave, end, edges_ref, stepped


def lock_figures(corner, wave, stepped):
    """Phase error at the detector's inputs, its settling and the lock window.

    Lock is qualified as the lock detector of the plan does it, on the count and on the
    early share over the cycles before the change to the lock gear. The lock window
    after the change must then hold the count, the frequency and a small spread."""
    half = corner.vdd / 2
    time = wave["time"]
    ref = measure.edges(time, wave["ref"], half)
    fb = measure.edges(time, wave["fb"], half)
    at, errors = measure.phase_errors(ref, fb)
    if errors.size < LOCK_WINDOW + QUALIFY_WINDOW:
        raise measure.MeasureError(f"{errors.size} phase errors, fewer than the {LOCK_WINDOW + QUALIFY_WINDOW} cycles of the two windows")
    window = errors[-LOCK_WINDOW:]
    window_start = at[-LOCK_WINDOW]
    qualify_start = at[-(LOCK_WINDOW + QUALIFY_WINDOW)]

    def counted(edges, start, stop):
        return int(np.sum((edges >= start) & (edges < stop)))

    def share(start, stop):
        chosen = fb[(fb >= start) & (fb < stop)]
        return float(np.mean(np.interp(chosen, time, wave["early"]) > half))

    end = time[-1] + 1.0
    qualify_counts = abs(counted(fb, qualify_start, window_start) - counted(ref, qualify_start, window_start)) <= 1
    window_counts = abs(counted(fb, window_start, end) - counted(ref, window_start, end)) <= 1
    spread = float(window.max() - window.min())
    frequency_error = measure.frequency(fb[fb >= window_start]) / (1 / stepped) - 1
    early_share = share(qualify_start, window_start)
    qualified = qualify_counts and EARLY_SHARE[0] <= early_share <= EARLY_SHARE[1]
    held = window_counts and spread <= LOCK_SPREAD and abs(frequency_error) < 1e-4
    return {"at": at, "errors": errors, "systematic": float(np.mean(window)), "spread": spread,
            "locked": qualified and held, "qualified": qualified, "held": held, "frequency_error": frequency_error,
            "early_share": early_share, "early_share_in_lock": share(window_start, end)}


def transistor_netlist(corner, band, trim, code, ref_edges, stop, partial=False):
    vdd = corner.vdd
    pll = (ROOT / "blocks" / "pll.sp").read_text()
    if partial:
        pll = pll.replace(".subckt pll ", ".subckt pll_partial ").replace(".ends pll", ".ends pll_partial")
        pll = "\n".join(line for line in pll.split("\n") if not re.match(r"(?i)(xprescaler|xdivider|cprescaled)", line))
    lines = [
        "vsupply vdd 0 {vdd}",
        "vreference vrefdd 0 {vdd}",
        decks.REFERENCE_DRIVER,
        decks.pwl_clock(ref_edges, PERIOD, stop, vdd) if len(ref_edges) else "vrefsource refsource 0 0",
        "xrefdriver vrefdd 0 refsource ref refdriver",
        pll,
        "xpll vdd 0 ref band0 band1 band2 band3 band4 m0 m1 m2 enable trim0 trim1 trim2 trim3 trim4 trim5",
        f"+ {decks.code_ports()}",
        "+ early earlyb fb mid ctrl clk_out " + ("pll_partial" if partial else "pll"),
        "cload clk_out 0 20f",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("ref", "early", "earlyb", "fb", "mid")],
        *decks.band_lines(band),
        *decks.divide_lines(RATIO),
        *decks.trim_lines(trim),
    ]
    if partial:
        lines += ["vfbhold fb 0 0", "vmidhold mid 0 0", *decks.code_lines(code),
                  f".nodeset v(xpll.q)=0 v(xpll.qb)={vdd:g} v(early)=0 v(earlyb)={vdd:g}"]
    return lines


def transistor_deck(corner, band, trim, code, state, ref_edges, stop, tmax, vvp):
    vdd = corner.vdd
    lines = [
        "loop on transistors alone",
        *transistor_netlist(corner, band, trim, code, ref_edges, stop),
        f"vfine fine 0 {vdd:g}",
        f"vreset reset 0 {vdd:g}",
        f".model fbbits adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        "afbbits [fb] [fb_d] fbbits",
        *integrator_lines(vvp, "fb_d", "early", "reset", "fine", vdd),
        *spice.ic_lines(state),
        ".options method=trap",
        f".tran {tmax:g} {stop:g} 0 {tmax:g} uic",
        ".control",
        "run",
        "wrdata transistor_wave.txt v(ref) v(fb) v(mid) v(ctrl) v(xpll.phase2) v(clk_out) i(vsupply) v(xpll.q)",
        ".endc",
    ]
    return "\n".join(lines)


def transistor_run(corner, where, band, trim, code, end_state, end_names, systematic):
    """Ten or more reference cycles on transistors, placed at the lock point found by a short first pass.

    The dividers' dynamic nodes have no operating point, so the rest of the loop is solved
    without them, the filter and control node take the settling run's end, and the run
    starts from there with uic and the ring kicked."""
    where = Path(where) / "transistors"
    where.mkdir(parents=True, exist_ok=True)
    vvp = compile_integrator(where, code, 128, 1)
    names = [name if name == "ctrl" else f"xpll.{name}" for name in end_names]
    held = {name.lower(): float(value) for name, value in zip(names, end_state)}
    # the control node and filter are held at the settling run's end while the rest of the loop is solved;
    # the ring still drifts by about 1.5% over its first 5 ns, so figures are taken from the fourth cycle on
    state = spice.operating_point("\n".join(["loop operating point", *transistor_netlist(corner, band, trim, code, [], 1e-9, partial=True),
                                             *spice.ic_lines(held)]), "operating_point", where, corner)
    state.update(held)
    state.update({"xpll.phase1": 0.0, "xpll.phase2": corner.vdd, "xpll.phase3": 0.0})
    tmax = 1 / (RATIO * REFERENCE) / STEPS_A_RING_CYCLE
    spice.run(transistor_deck(corner, band, trim, code, state, [], WARMUP, tmax, vvp), "first_pass", where, corner, minutes=30)
    wave = spice.read_table(where / "transistor_wave.txt", ["ref", "fb", "mid", "ctrl", "ring", "out", "supply", "q"])
    mid = measure.edges(wave["time"], wave["mid"], corner.vdd / 2)
    if mid.size < 2:
        raise measure.MeasureError("fewer than two mid edges in the first pass on transistors")
    # the divider starts from an arbitrary state, so its last mid edge fixes the reference's phase
    start = mid[-1] - math.floor((mid[-1] - 0.3e-9) / PERIOD) * PERIOD + systematic
    edges_ref = np.array([start + index * PERIOD - (NUDGE if index >= CYCLES_IN_LOCK else 0.0)
                          for index in range(CYCLES_IN_LOCK + CYCLES_AFTER_NUDGE + 1)])
    stop = float(edges_ref[-1] + PERIOD / 2)
    text = spice.run(transistor_deck(corner, band, trim, code, state, edges_ref, stop, tmax, vvp), "transistors", where, corner, minutes=60)
    wave = spice.read_table(where / "transistor_wave.txt", ["ref", "fb", "mid", "ctrl", "ring", "out", "supply", "q"])
    return wave, edges_ref, text


def transistor_figures(corner, wave, edges_ref):
    half, time = corner.vdd / 2, wave["time"]
    ring = measure.edges(time, wave["ring"], half)
    fb = measure.edges(time, wave["fb"], half)
    out = measure.edges(time, wave["out"], half)
    fb_inside = fb[(fb > edges_ref[1]) & (fb < edges_ref[-1])]
    count = measure.counts(ring, fb_inside)
    steady = (edges_ref[3], edges_ref[CYCLES_IN_LOCK])
    spur = measure.spur_dbc(out[(out >= steady[0]) & (out <= steady[1])], REFERENCE)
    power = measure.power_mw(time, wave["supply"], corner.vdd, *steady)
    # a trend left by the start is fitted over the cycles before the step and taken out of those after it
    cycles = range(3, len(edges_ref) - 1)
    duty = [measure.duty(time, wave["q"], half, edges_ref[k], edges_ref[k + 1]) for k in cycles]
    rate = [measure.frequency(ring[(ring >= edges_ref[k]) & (ring < edges_ref[k + 1])]) for k in cycles]
    before = [index for index, k in enumerate(cycles) if k < CYCLES_IN_LOCK]
    after = [index for index, k in enumerate(cycles) if k >= CYCLES_IN_LOCK + 1]
    settle = [index for index, k in enumerate(cycles) if k >= CYCLES_IN_LOCK + 2]

    def beyond_trend(values, chosen):
        slope, offset = np.polyfit(before, [values[index] for index in before], 1)
        return float(np.mean([values[index] - (slope * index + offset) for index in chosen]))

    correction = beyond_trend(rate, settle)
    duty_step = beyond_trend(duty, after)
    duty_before = float(np.mean([duty[index] for index in before]))
    duty_after = duty_before + duty_step
    frequency = measure.frequency(ring[(ring >= steady[0]) & (ring <= steady[1])])
    return {"count": [int(value) for value in count], "spur": spur, "power": power, "correction": correction,
            "duty_before": duty_before, "duty_after": duty_after, "frequency": frequency}


def main():
    corner, where = spice.corner(), spice.folder()
    target = RATIO * REFERENCE

    band, seen = choose_band(corner, where, target)
    codes = [0, 32, 64, 96, decks.DAC_UNITS]
    with ThreadPoolExecutor(WORKERS) as pool:
        points = list(pool.map(lambda code: ring_point(corner, band, code, where), codes))
    frequencies = [hertz for hertz, _ in points]
    if not frequencies[0] <= target <= frequencies[-1]:
        raise SystemExit(f"band {band} spans {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz, which misses the target")
    preset = int(round(np.interp(target, frequencies, codes)))
    ctrl0 = float(np.interp(preset, codes, [volts for _, volts in points]))
    lsb_hz = (frequencies[-1] - frequencies[0]) / decks.DAC_UNITS

    timing = divider_timing(corner, band, preset, where)
    if timing["interval_periods"] != RATIO // 2:
        raise SystemExit(f"the transistor divider puts mid {timing['interval_periods']} ring periods after fb, not {RATIO // 2}")

    trim = 16
    currents = dc_currents(corner, where, trim, ctrl0)
    fit = [(currents["standing"] + code * currents["dac_lsb"], hertz) for code, hertz in zip(codes, frequencies)]
    gain_hz_per_amp = lsb_hz / currents["dac_lsb"]
    ip_unit = (currents["ip_up"] + currents["ip_down"]) / 2
    wanted = BANDWIDTH * math.pi * RATIO / gain_hz_per_amp
    trim = max(1, min(63, int(round(wanted / ip_unit))))

    acquire = 128
    lock = 1
    wave, end, edges_ref, stepped = settling_run(corner, where, fit, preset, trim, ctrl0, timing, acquire, lock)
    settled = lock_figures(corner, wave, stepped)
    code_end = int(round(float(wave["code"][-1])))
    end_names = ["ctrl", "pout", *[f"xfilter.{net}" for net in filter_nodes()]]

    twave, tref, _ = transistor_run(corner, where, band, trim, code_end, end, end_names, settled["systematic"])
    cycles = transistor_figures(corner, twave, tref)
    count_ok = len(cycles["count"]) >= 3 and all(value == RATIO for value in cycles["count"])
    sign_ok = cycles["correction"] > 0 and cycles["duty_after"] > cycles["duty_before"]
    locked = settled["locked"] and count_ok and sign_ok

    summary = {"corner": corner.name, "band": band, "preset": preset, "trim": trim, "fit": fit, "timing": timing,
               "currents": currents, "lsb_hz": lsb_hz, "gain_hz_per_amp": gain_hz_per_amp, "bands_seen": seen,
               "settling": {key: value for key, value in settled.items() if key not in ("at", "errors")},
               "code_end": code_end, "cycles": cycles, "count_ok": count_ok, "sign_ok": sign_ok}
    (where / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    np.savetxt(where / "phase_error.txt", np.column_stack([settled["at"], settled["errors"]]))

    print(f"# loop bench at {corner.name}, N = {RATIO}, band {band}, DAC preset {preset}, trim {trim}")
    print("# settling run: schematic detector, sampler, proportional path, filter, DAC and bias; "
          "behavioural oscillator and dividers fitted at this corner; integrator in Icarus through d_cosim")
    print("# transistor run: every analog block as schematic transistors, started from the settling run's end")
    print("# n from the transistor run, counted ring cycles a feedback period")
    print(f"n = {RATIO if count_ok else (cycles['count'][0] if cycles['count'] else 0)}")
    print("# locked from both runs: settling run held lock, transistor run counted N and corrected with the right sign")
    print(f"locked = {int(locked)}")
    print("# systematic_phase_error_ps from the settling run, mean over its last 100 cycles, as a magnitude")
    print(f"systematic_phase_error_ps = {abs(settled['systematic']) * 1e12:.3f}")
    print("# spur_dbc from the transistor run, reference sideband of the buffer output in lock")
    print(f"spur_dbc = {cycles['spur']:.2f}")
    print("# power_mw from the transistor run, whole supply in lock at 7.5 GHz with the 20 fF load, logic excluded")
    print(f"power_mw = {cycles['power']:.3f}")
    print("# further figures from the same runs")
    print(f"settling_spread_ps = {settled['spread'] * 1e12:.3f}")
    print(f"early_share_before_lock_gear = {settled['early_share']:.3f}")
    print(f"early_share_in_lock_gear = {settled['early_share_in_lock']:.3f}")
    print(f"correction_mhz = {cycles['correction'] / 1e6:.3f}")
    print(f"ring_ghz = {cycles['frequency'] / 1e9:.4f}")
    print(f"mid_interval_periods = {timing['interval_periods']}")
    print(f"dac_lsb_mhz = {lsb_hz / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
