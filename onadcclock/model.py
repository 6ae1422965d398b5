"""Sampled model of the loop: an event form at the edges of both clocks, and its linear form."""

import cmath
import math
from dataclasses import dataclass, field

import numpy as np

from onadcclock import decks
from onadcclock.integrator import Integrator

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
# the lock step (rtl/integrator.sv), in 1/1024 of a fine LSB
FRACTION_BITS = 10
ACQUIRE_STEP = 512
LOCK_STEP = 1
# bang-bang gain and the detector's delay of the linear form
SAMPLER_JITTER = 1e-12
DETECTOR_DELAY = PERIOD / 2


class ModelError(ValueError):
    pass


class Filter:
    """The ripple filter into the control diode: Cfirst at in, Rfirst to middle, Csecond at middle, and
    Rsecond in series with the diode's 1/gm to the control node's ac ground.

    The proportional current enters in and the DAC's units middle, and the diode's current leaves
    through Rsecond. The state is kept in the two modes of the network, so a step of any length with
    constant inputs is exact."""

    def __init__(self, rfirst, cfirst, rsecond, csecond, control_ohms):
        for name, value in (("rfirst", rfirst), ("cfirst", cfirst), ("rsecond", rsecond), ("csecond", csecond),
                            ("control_ohms", control_ohms)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"filter {name} is {value!r}, not a positive value")
        self.rfirst, self.cfirst, self.csecond = rfirst, cfirst, csecond
        self.rout = rsecond + control_ohms
        matrix = np.array([[-1 / (rfirst * cfirst), 1 / (rfirst * cfirst)],
                           [1 / (rfirst * csecond), -1 / (rfirst * csecond) - 1 / (self.rout * csecond)]])
        poles, vectors = np.linalg.eig(matrix)
        order = np.argsort(-poles.real)
        self.poles = [float(poles[index].real) for index in order]
        vectors = vectors[:, order].real
        inverse = np.linalg.inv(vectors)
        # modal inputs of a unit current at in and at middle, and the diode current of each mode
        self.into = inverse @ np.diag([1 / cfirst, 1 / csecond])
        self.out = [float(vectors[1, mode] / self.rout) for mode in range(2)]
        self.into = [[float(self.into[mode, port]) for port in range(2)] for mode in range(2)]

    def pole_hz(self):
        return [-pole / (2 * math.pi) for pole in self.poles]

    def settled(self, current_in, current_middle):
        """The modal state at rest with constant input currents."""
        return [-(self.into[mode][0] * current_in + self.into[mode][1] * current_middle) / self.poles[mode] for mode in range(2)]

    def diode(self, state):
        return self.out[0] * state[0] + self.out[1] * state[1]

    def advance(self, state, current_in, current_middle, span):
        """The state after `span` seconds, and the diode current's integral over them."""
        after, integral = [0.0, 0.0], 0.0
        for mode in range(2):
            pole = self.poles[mode]
            drive = self.into[mode][0] * current_in + self.into[mode][1] * current_middle
            decay = math.exp(pole * span)
            grown = math.expm1(pole * span) / pole
            after[mode] = decay * state[mode] + grown * drive
            integral += self.out[mode] * (grown * state[mode] + (grown - span) / pole * drive)
        return after, integral

    def transfer(self, frequency):
        """Diode current over the current into in, and over the current into middle, at `frequency` Hz."""
        s = 2j * math.pi * frequency
        first = s * self.cfirst + 1 / self.rfirst
        determinant = s * self.csecond + 1 / self.rfirst + 1 / self.rout - 1 / (self.rfirst ** 2 * first)
        middle = 1 / (self.rout * determinant)
        return middle / (self.rfirst * first), middle


class Ring:
    """Ring frequency against the current into the control diode: straight lines through the measured
    points, carried on along the end slopes."""

    def __init__(self, points):
        points = sorted((float(amps), float(hertz)) for amps, hertz in points)
        if len(points) < 2:
            raise ModelError("the ring needs two or more measured points")
        if any(not (math.isfinite(a) and math.isfinite(f) and f > 0) for a, f in points):
            raise ModelError(f"a ring point is not a finite positive frequency: {points}")
        if any(later[0] <= earlier[0] or later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
            raise ModelError(f"the ring's frequency does not rise with its current: {points}")
        self.amps = [amps for amps, _ in points]
        self.hertz = [hertz for _, hertz in points]
        self.slopes = [(self.hertz[k + 1] - self.hertz[k]) / (self.amps[k + 1] - self.amps[k]) for k in range(len(points) - 1)]

    def segment(self, amps):
        for k in range(len(self.slopes) - 1):
            if amps < self.amps[k + 1]:
                return k
        return len(self.slopes) - 1

    def frequency(self, amps):
        k = self.segment(amps)
        return self.hertz[k] + self.slopes[k] * (amps - self.amps[k])

    def gain(self, amps):
        """Hz per A at `amps`."""
        return self.slopes[self.segment(amps)]

    def current(self, hertz):
        """The current at which the ring runs at `hertz`."""
        for k, slope in enumerate(self.slopes):
            if hertz < self.hertz[k + 1] or k == len(self.slopes) - 1:
                return self.amps[k] + (hertz - self.hertz[k]) / slope


class Dac:
    """The current into the control diode that a DAC code sets at DC: the current at full code less the
    sink units that the code leaves on."""

    def __init__(self, full_amps, coarse_amps, fine_amps):
        for name, value in (("full", full_amps), ("coarse unit", coarse_amps), ("fine unit", fine_amps)):
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"the DAC's {name} current is {value!r}, not a positive current")
        self.full, self.coarse, self.fine = full_amps, coarse_amps, fine_amps

    def current(self, coarse, fine):
        return self.full - (decks.COARSE_UNITS - coarse) * self.coarse - (decks.FINE_UNITS - fine) * self.fine

    def lsb(self):
        """The mean step a fine code, over the whole range."""
        return (decks.COARSE_UNITS * self.coarse + decks.FINE_UNITS * self.fine) / decks.DAC_TOP

    def code(self, amps):
        """The DAC code, as a fraction, at which the units give `amps`."""
        return decks.DAC_TOP - (self.full - amps) / self.lsb()


@dataclass
class Loop:
    """One loop at one corner, band and N: the blocks' measured parameters."""
    ratio: int
    filter: Filter
    ring: Ring
    dac: Dac
    ip_up: float
    ip_down: float
    fb_delay: float = 0.0
    mid_delay: float = 0.0
    decision_point: float = 0.0
    # the integrator's output reaches the sinks about 60 ps after fb (cosim delay and line edges)
    code_delay: float = 60e-12
    acquire_step: int = ACQUIRE_STEP
    lock_step: int = LOCK_STEP
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.ratio % 2 or not 16 <= self.ratio <= 30:
            raise ModelError(f"N = {self.ratio} is not an even ratio from 16 to 30")
        for name in ("ip_up", "ip_down"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} is {value!r}, not a positive current")
        if self.mid_delay + self.decision_point < 0:
            raise ModelError("the decision point lies before the ring edge that retimes mid")

    @property
    def ip(self):
        return (self.ip_up + self.ip_down) / 2

    def gain_at_lock(self):
        return self.ring.gain(self.ring.current(self.ratio * REFERENCE))


# event form

@dataclass
class Run:
    ref: np.ndarray
    fb: np.ndarray
    early: np.ndarray
    locking: np.ndarray
    code: np.ndarray
    diode: np.ndarray


def simulate(loop, ref_edges, preset, stop, fine_at=math.inf, reset_until=1.5 * PERIOD, start_code=None):
    """The loop from its preset start: the integrator preset and in reset until `reset_until`, the filter
    at rest with the preset code's currents and no proportional current, the latch reset, the ring at phase 0.

    The latch is set at each reference edge and reset at each fb edge, so its duty is a sawtooth of phase
    over 2 pi. The integrator is clocked on fb with the decision the sampler took at the mid edge before,
    and the lock gear's request reaches it one fb edge after it is made, as through a flop on fb.
    Returns the reference and fb edges and, at each fb edge, the decision, the gear and the code."""
    ref_edges = [float(edge) for edge in ref_edges if edge < stop]
    integrator = Integrator(preset, loop.acquire_step, loop.lock_step)
    code = (integrator.coarse_code, integrator.fine_code) if start_code is None else start_code
    middle = loop.dac.current(*code)
    state = loop.filter.settled(0.0, middle)
    m = loop.ratio // 2

    now, phase, latch, early, request = 0.0, 0.0, False, 0, 0
    ref_index, fb_count, mid_count = 0, 0, 0
    # thresholds of ring phase at which the divider's retiming edges fall, and the edges they schedule
    next_fb, next_mid = 0.0, float(m)
    scheduled = []  # (time, kind)
    fb_edges, decisions, gears, codes, diodes = [], [], [], [], []

    def proportional():
        return loop.ip_up if latch else -loop.ip_down

    while True:
        upcoming = ref_edges[ref_index] if ref_index < len(ref_edges) else stop
        if scheduled:
            upcoming = min(upcoming, scheduled[0][0])
        upcoming = min(upcoming, stop)
        span = upcoming - now
        current_in = proportional()
        amps = loop.filter.diode(state)
        hertz, gain = loop.ring.frequency(amps), loop.ring.gain(amps)
        after, integral = loop.filter.advance(state, current_in, middle, span)
        gained = hertz * span + gain * (integral - amps * span)
        threshold = min(next_fb, next_mid)
        if phase + gained >= threshold:
            # the ring reaches a retiming edge inside this span: find it by Newton's method
            guess = (threshold - phase) / hertz
            for _ in range(8):
                moved, integral = loop.filter.advance(state, current_in, middle, guess)
                value = phase + hertz * guess + gain * (integral - amps * guess) - threshold
                rate = loop.ring.frequency(loop.filter.diode(moved))
                correction = value / rate
                guess -= correction
                if abs(correction) < 1e-18:
                    break
            guess = min(max(guess, 0.0), span)
            state, _ = loop.filter.advance(state, current_in, middle, guess)
            now, phase = now + guess, threshold
            if next_fb <= next_mid:
                scheduled.append((now + loop.fb_delay, "fb"))
                fb_count += 1
                next_fb = fb_count * loop.ratio
            else:
                scheduled.append((now + loop.mid_delay + loop.decision_point, "sample"))
                mid_count += 1
                next_mid = mid_count * loop.ratio + m
            scheduled.sort()
            continue
        state, phase, now = after, phase + gained, upcoming
        if now >= stop:
            break
        if scheduled and scheduled[0][0] <= now:
            _, kind = scheduled.pop(0)
            if kind == "fb":
                latch = False
                fb_edges.append(now)
                if now > reset_until:
                    integrator.clock(early, request)
                request = int(now >= fine_at)
                decisions.append(early)
                gears.append(int(integrator.locking))
                codes.append(integrator.dac_code)
                diodes.append(loop.filter.diode(state))
                scheduled.append((now + loop.code_delay, "code"))
                scheduled.sort()
            elif kind == "sample":
                early = int(latch)
            else:
                middle = loop.dac.current(integrator.coarse_code, integrator.fine_code)
        else:
            latch = True
            ref_index += 1
    return Run(np.asarray(ref_edges[:ref_index]), np.asarray(fb_edges), np.asarray(decisions), np.asarray(gears),
               np.asarray(codes), np.asarray(diodes))


def latch_duty(ref_edges, fb_edges, start, stop):
    """The latch's duty over [start, stop) for edge lists: set by a reference edge, reset by an fb edge."""
    events = sorted([(float(t), 1) for t in ref_edges] + [(float(t), 0) for t in fb_edges])
    high, state, last = 0.0, 0, start
    for time, kind in events:
        if time < start:
            state = kind
            continue
        if time >= stop:
            break
        if state:
            high += time - last
        state, last = kind, time
    if state:
        high += stop - last
    return high / (stop - start)


# linear form

def open_loop(loop, frequency, jitter=SAMPLER_JITTER, delay=DETECTOR_DELAY, gain=None, integral=True):
    """Open-loop gain at `frequency` Hz: the proportional path's Ip/pi a radian into the filter's input,
    the bang-bang integral path linearised at `jitter` rms into its middle node, the ring's gain and 1/N.

    The integral path moves the code by lock_step/1024 of a fine LSB a cycle times the mean decision,
    which for a timing error dt is sqrt(2/pi) dt/jitter, so in current it is a ramp of
    lsb lock_step/1024 sqrt(2/pi) / (2 pi jitter) A/s a radian."""
    kf = loop.gain_at_lock() if gain is None else gain
    s = 2j * math.pi * frequency
    into_in, into_middle = loop.filter.transfer(frequency)
    proportional = loop.ip / math.pi * into_in
    ramp = bang_bang_ramp(loop, jitter) if integral else 0.0
    return 2 * math.pi * kf / (loop.ratio * s) * cmath.exp(-s * delay) * (proportional + ramp / s * into_middle)


def bang_bang_ramp(loop, jitter=SAMPLER_JITTER):
    """The integral path's current ramp in A/s a radian of phase error, linearised at `jitter`."""
    step = loop.dac.lsb() * loop.lock_step / 2 ** FRACTION_BITS
    return step * math.sqrt(2 / math.pi) / (2 * math.pi * jitter)


def integral_zero(loop, jitter=SAMPLER_JITTER):
    """The integral path's zero in Hz: where its gain equals the proportional path's."""
    return bang_bang_ramp(loop, jitter) * math.pi / loop.ip / (2 * math.pi)


def proportional_crossover(loop, gain=None):
    """fu = Ip Kf / (pi N), the proportional loop's crossover without the filter's poles."""
    kf = loop.gain_at_lock() if gain is None else gain
    return loop.ip * kf / (math.pi * loop.ratio)


def _bisect(function, low, high, count=80):
    f_low = function(low)
    for _ in range(count):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(gain_at, low=1e4, high=1e9):
    """The frequency where |gain_at(f)| falls through 1, on a log grid and then by bisection."""
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    values = [abs(gain_at(f)) for f in grid]
    for k in range(len(grid) - 1):
        if values[k] >= 1 > values[k + 1]:
            return _bisect(lambda f: abs(gain_at(f)) - 1, grid[k], grid[k + 1])
    raise ModelError("the open-loop gain does not cross unity between 10 kHz and 1 GHz")


def figures(loop, gain=None, jitter=SAMPLER_JITTER, delay=DETECTOR_DELAY, integral=True):
    """Crossover, phase margin, closed-loop bandwidth (-3 dB of the phase transfer) and the integral zero."""
    at = lambda f: open_loop(loop, f, jitter, delay, gain, integral)
    fc = crossover(at)
    margin = 180 + math.degrees(cmath.phase(at(fc)))
    margin = (margin + 180) % 360 - 180
    closed = lambda f: abs(at(f) / (1 + at(f)))
    grid = np.logspace(4, 9, 500)
    values = [closed(f) for f in grid]
    bandwidth = None
    for k in range(len(grid) - 1):
        if values[k] >= 1 / math.sqrt(2) > values[k + 1]:
            bandwidth = _bisect(lambda f: closed(f) - 1 / math.sqrt(2), grid[k], grid[k + 1])
    if bandwidth is None:
        raise ModelError("the closed loop has no -3 dB point between 10 kHz and 1 GHz")
    peaking = 20 * math.log10(max(values))
    zero = integral_zero(loop, jitter)
    fu = proportional_crossover(loop, gain)
    return {"crossover": fc, "phase_margin": margin, "bandwidth": bandwidth, "integral_zero": zero, "fu": fu,
            "zero_ratio": zero / fu, "peaking_db": peaking}


def sideband(loop, fraction_bits, gain=None, jitter=SAMPLER_JITTER, delay=DETECTOR_DELAY):
    """The largest sideband in dBc of the delta-sigma's fine-unit pattern at a code fraction of
    fraction_bits/1024, and its offset in Hz, through the filter's middle node and the closed loop.

    The pattern is the integrator's first-order modulator held at that fraction; a fine unit of current
    held over each period gives a frequency of kf times the unit through the filter, and a tone of
    frequency deviation df at offset fm has sidebands of df / (2 fm) under the loop's rejection 1/(1 + L).
    Tones at multiples of the reference are the reference spur's and are left out."""
    if not 0 < fraction_bits < 2 ** FRACTION_BITS:
        raise ModelError(f"a code fraction of {fraction_bits}/1024 is outside the modulator's range")
    kf = loop.gain_at_lock() if gain is None else gain
    length = 2 ** FRACTION_BITS // math.gcd(fraction_bits, 2 ** FRACTION_BITS)
    residue, pattern = 0, []
    for _ in range(length):
        total = residue + fraction_bits
        pattern.append(total >> FRACTION_BITS)
        residue = total & (2 ** FRACTION_BITS - 1)
    pattern = np.asarray(pattern, float)
    coefficients = np.fft.rfft(pattern) / length
    worst, where = -math.inf, 0.0
    for k in range(1, coefficients.size):
        if k % length == 0:
            continue
        fm = k * REFERENCE / length
        # hold over each period
        hold = abs(np.sinc(k / length))
        amplitude = 2 * abs(coefficients[k]) * hold * loop.dac.fine
        _, into_middle = loop.filter.transfer(fm)
        l = open_loop(loop, fm, jitter, delay, gain)
        deviation = kf * amplitude * abs(into_middle) / abs(1 + l)
        level = 20 * math.log10(deviation / (2 * fm)) if deviation > 0 else -math.inf
        if level > worst:
            worst, where = level, fm
    return worst, where


# the model bench: parameters measured at one corner

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} is {value!r}, not a positive number")
    return float(value)


def gain_trim(lsb_hz, ratio):
    """The proportional trim code the logic sets from the band's counted step and N: a code is one DAC
    coarse unit, FINE_PER_COARSE fine codes of lsb_hz each, so Ip Kf is near the code times
    FINE_PER_COARSE lsb_hz and the trim aims Ip Kf / (pi N) at TRIM_CROSSOVER."""
    _positive(lsb_hz, "the band's counted step")
    wanted = TRIM_CROSSOVER * math.pi * ratio / (decks.FINE_PER_COARSE * lsb_hz)
    return max(1, min(decks.TRIM_TOP, int(round(wanted))))


# the crossover the gain trim aims at; the filter's poles and the integral zero lift the closed-loop
# bandwidth to about 1.36 fu at ff and 1.69 fu at ss (design review, G1)
TRIM_CROSSOVER = 2.7e6


def band_points(parameters, setting, band):
    """The ring's runs at one setting and band: [(code, amps, hz, ctrl_v)] by code."""
    found = sorted((entry["code"], entry["amps"], entry["hz"], entry["ctrl_v"]) for entry in parameters["ring"]
                   if entry["setting"] == setting and entry["band"] == band)
    if len({code for code, *_ in found}) < 2 or found[0][0] != 0 or found[-1][0] != decks.DAC_TOP:
        raise ModelError(f"setting {setting}, band {band}: the ring was not measured at codes 0 and {decks.DAC_TOP}")
    return found


def setting_dac(parameters, setting):
    """The DAC at one setting from its DC table: the current at full code and the measured units."""
    units = parameters["settings"].get(str(setting))
    if units is None:
        raise ModelError(f"no DC measurement at coarse-trim setting {setting}")
    table = {int(code): standing + current for code, _, standing, current in units["dc"]}
    if decks.DAC_TOP not in table:
        raise ModelError(f"setting {setting}: no DC point at full code")
    return Dac(table[decks.DAC_TOP], _positive(units["coarse_unit_a"], "the coarse unit"), _positive(units["fine_unit_a"], "the fine unit"))


def corner_loop(parameters, ratio, band=None):
    """The loop at N = ratio in its chosen band and the chosen setting, with the gain trim the logic
    applies; returns (loop, trim, band points)."""
    setting = int(parameters["chosen_setting"])
    band = int(parameters["bands"][str(ratio)]) if band is None else band
    points = band_points(parameters, setting, band)
    lsb_hz = (points[-1][2] - points[0][2]) / decks.DAC_TOP
    trim = gain_trim(lsb_hz, ratio)
    if str(trim) not in parameters["trim_ip"]:
        raise ModelError(f"N = {ratio}: trim code {trim} was not measured")
    up, down = (_positive(value, f"the proportional current at trim {trim}") for value in parameters["trim_ip"][str(trim)])
    control_ohms = (points[-1][3] - points[0][3]) / (points[-1][1] - points[0][1])
    values = parameters["filter"]
    divider = parameters["divider"]
    loop = Loop(ratio, Filter(values["rfirst"], values["cfirst"], values["rsecond"], values["csecond"], _positive(control_ohms, "the diode's 1/gm")),
                Ring([(amps, hertz) for _, amps, hertz, _ in points]), setting_dac(parameters, setting), up, down,
                divider["fb_delay_s"], divider["mid_delay_s"], parameters["decision_point_s"],
                notes={"band": band, "trim": trim, "lsb_hz": lsb_hz, "setting": setting})
    return loop, trim, points


def code_ends(loop, points):
    """The ring's gain at the lock code and at both ends of the band's DAC range."""
    return {"lock": loop.gain_at_lock(), "code0": loop.ring.gain(points[0][1]), "full": loop.ring.gain(points[-1][1])}


# lock gear after its entry (design review, G4): the lock detector's window and share rule
WINDOW = 256
SHARE_BOUNDS = (0.1, 0.9)
LOCK_SHARE = (0.25, 0.75)
AFTER_ENTRY = 20e-6
LIMIT_WINDOWS = 8
DISPLACEMENT = 150e-12


def lock_code(loop):
    """The DAC code, in fine LSBs and not rounded, at which the ring runs at N times the reference."""
    return loop.dac.code(loop.ring.current(loop.ratio * REFERENCE))


def preset_for(loop):
    """The integrator's coarse preset nearest the lock code, as the search leaves it."""
    code = lock_code(loop)
    return min(decks.COARSE_UNITS, max(0, int(round((code - decks.FINE_UNITS // 2) / decks.FINE_PER_COARSE))))


def gear_balance(loop, windows_before=2, after=AFTER_ENTRY):
    """The loop from its preset start with the reference displaced, the lock gear asked for once two
    windows of WINDOW cycles have counted N within one with an early share of 25 to 75%, then `after`
    seconds in the lock gear: the early share of each window after the entry, and the returns to the fast
    gear under the rule of two windows in a row outside SHARE_BOUNDS."""
    first_mid = (loop.ratio // 2) / (loop.ratio * REFERENCE) + loop.mid_delay
    cycles = windows_before * WINDOW + int(after / PERIOD) + 2 * WINDOW
    edges = first_mid - DISPLACEMENT + PERIOD * np.arange(cycles)
    fine_at = float(edges[windows_before * WINDOW])
    run = simulate(loop, edges, preset_for(loop), float(edges[-1]), fine_at=fine_at)
    counted = []
    for window in range(windows_before):
        start, stop = edges[window * WINDOW], edges[(window + 1) * WINDOW]
        fb = int(np.sum((run.fb >= start) & (run.fb < stop)))
        share = float(np.mean(run.early[(run.fb >= start) & (run.fb < stop)]))
        counted.append(abs(fb - WINDOW) <= 1 and LOCK_SHARE[0] <= share <= LOCK_SHARE[1])
    geared = np.nonzero(run.locking)[0]
    if geared.size == 0:
        raise ModelError(f"N = {loop.ratio}: the integrator never entered the lock gear")
    entry = int(geared[0])
    shares, returns, outside = [], 0, 0
    for start in range(entry, entry + int(after / PERIOD) - WINDOW + 1, WINDOW):
        share = float(np.mean(run.early[start:start + WINDOW]))
        shares.append(share)
        outside = outside + 1 if not SHARE_BOUNDS[0] <= share <= SHARE_BOUNDS[1] else 0
        if outside == 2:
            returns, outside = returns + 1, 0
    # fb's phase against the reference over the run's last LIMIT_WINDOWS windows, for the limit cycle, taken
    # about its median so that a lock point half a period from the reference edges does not wrap
    phase = np.mod(run.fb[-LIMIT_WINDOWS * WINDOW:] - run.ref[0], PERIOD)
    errors = np.mod(phase - np.median(phase) + PERIOD / 2, PERIOD) - PERIOD / 2
    return {"locked_before": all(counted), "entry_cycle": entry, "shares": shares, "returns": returns,
            "entry_time": float(run.fb[entry]), "errors": errors}


def sideband_sweep(loop, gain=None):
    """The largest delta-sigma sideband over code fractions from 1/256 to 1/2, and where it falls."""
    worst = (-math.inf, 0, 0.0)
    for numerator in range(1, 129):
        level, offset = sideband(loop, numerator * 2 ** FRACTION_BITS // 256, gain)
        if level > worst[0]:
            worst = (level, numerator, offset)
    return {"dbc": worst[0], "fraction": worst[1] / 256, "offset": worst[2]}


def corner_report(parameters, balances=None):
    """The model bench's figures at its corner, as (name, value, comment) rows in print order: bandwidth and
    phase margin for every N at the lock code and at both ends of the band's DAC range, the integral zero over
    the crossover, the delta-sigma sideband at the top band, and the lock gear's balance after its entry."""
    rows = []
    ratios = sorted(int(ratio) for ratio in parameters["bands"])
    if ratios != list(range(16, 31, 2)):
        raise ModelError(f"the parameters hold bands for N = {ratios}, not every even N from 16 to 30")
    loops = {ratio: corner_loop(parameters, ratio) for ratio in ratios}
    for ratio in ratios:
        loop, trim, points = loops[ratio]
        notes = loop.notes
        rows.append((None, None, f"N = {ratio}: band {notes['band']}, setting {notes['setting']}, counted step "
                     f"{notes['lsb_hz'] / 1e6:.4f} MHz a code, trim {trim}, Ip {loop.ip * 1e6:.3f} uA, "
                     f"poles {', '.join(f'{pole / 1e6:.1f}' for pole in sorted(loop.filter.pole_hz()))} MHz"))
        worst_ratio = 0.0
        for where, gain in code_ends(loop, points).items():
            found = figures(loop, gain)
            worst_ratio = max(worst_ratio, found["zero_ratio"])
            rows.append((None, None, f"N = {ratio} at {where}: Kf {gain / 1e12:.2f} MHz/uA, fu {found['fu'] / 1e6:.3f} MHz, "
                         f"crossover {found['crossover'] / 1e6:.3f} MHz, zero {found['integral_zero'] / 1e3:.1f} kHz, "
                         f"peaking {found['peaking_db']:.2f} dB"))
            rows.append((f"bandwidth_mhz", found["bandwidth"] / 1e6, None))
            rows.append((f"phase_margin_deg", found["phase_margin"], None))
        rows.append(("integral_zero_ratio", worst_ratio, None))
    top, _, _ = corner_loop(parameters, 30, band=decks.BANDS - 1)
    swept = sideband_sweep(top)
    rows.append((None, None, f"delta-sigma at band {decks.BANDS - 1}, N = 30, fine unit {top.dac.fine * 1e9:.2f} nA: worst at a code "
                 f"fraction of {swept['fraction']:.6g}, offset {swept['offset'] / 1e6:.4g} MHz"))
    rows.append(("ds_sideband_dbc", swept["dbc"], None))
    rows.append(("ds_sideband_fraction", swept["fraction"], None))
    for ratio in ratios:
        balance = gear_balance(loops[ratio][0])
        if balances is not None:
            balances[ratio] = balance
        shares = " ".join(f"{share:.2f}" for share in balance["shares"])
        rows.append((None, None, f"N = {ratio}: lock gear entered at cycle {balance['entry_cycle']}, early share of each "
                     f"{WINDOW}-cycle window over {AFTER_ENTRY * 1e6:g} us after it: {shares}"))
        rows.append(("lock_windows_before_entry", int(balance["locked_before"]), None))
        rows.append(("gear_returns", balance["returns"], None))
    return rows
