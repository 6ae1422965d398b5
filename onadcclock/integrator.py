"""Bit-exact model of the integrator module, clocked once a posedge of fb."""

FRACTION = 10
WIDTH = 11 + FRACTION
COARSE_TOP = 91
FINE_SPAN = 32
COARSE_WEIGHT = 16
FINE_MIDDLE = FINE_SPAN // 2
CODE_TOP = COARSE_WEIGHT * COARSE_TOP + FINE_SPAN
TOP = CODE_TOP << FRACTION
SWING_LIMIT = 2 * COARSE_WEIGHT << FRACTION
QUIET_LIMIT = 64
STRETCH = 64
BALANCE_LOW = 16
BALANCE_HIGH = 48

_WIDE = (1 << WIDTH + 1) - 1
_FRACTION_MASK = (1 << FRACTION) - 1

# sink lines by code, bit i for line i
COARSE_SINKS = tuple(((1 << COARSE_TOP) - 1) >> code << code for code in range(128))
FINE_SINKS = tuple(((1 << FINE_SPAN) - 1) >> code << code for code in range(64))


class Integrator:
    """The integrator with its parameters, in the state rst_n leaves it in.

    Every register of the module is an attribute of the same name and holds a plain int. `early`,
    `fine` and `hold` hold the inputs of the last clock() (all low after a reset), so that `pending`
    and `locking` read as the module's nets do between two edges with those inputs still applied."""

    __slots__ = ("preset", "acquire_step", "lock_step", "_acquire", "_steps", "_last",
                 "accumulator", "residue", "rising", "have_peak", "have_trough", "was_fine", "waiting",
                 "quiet", "peak", "trough", "stage", "stretch", "early_count", "dac_code", "coarse_code",
                 "fine_code", "early", "fine", "hold")

    def __init__(self, preset, acquire_step=512, lock_step=1):
        if not isinstance(preset, int) or not 0 <= preset < 128:
            raise ValueError(f"preset {preset!r} is not a 7-bit code")
        for name, value in (("acquire_step", acquire_step), ("lock_step", lock_step)):
            if not isinstance(value, int) or not 0 <= value < 1 << 32:
                raise ValueError(f"{name} {value!r} is not an unsigned 32-bit parameter")
        self.preset = preset
        self.acquire_step = acquire_step
        self.lock_step = lock_step

        # steps of the lock gear by stage, cut to WIDTH + 1 bits as the module casts them
        acquire = acquire_step & _WIDE
        lock = lock_step & _WIDE
        stage_steps = [acquire >> 2 * stage for stage in range(16)]
        self._acquire = acquire
        self._last = tuple(step <= lock for step in stage_steps)
        self._steps = tuple(lock if step <= lock else step for step in stage_steps)
        self.reset()

    def reset(self):
        """Load the state of rst_n low."""
        coarse = min(self.preset, COARSE_TOP)
        code = COARSE_WEIGHT * coarse + FINE_MIDDLE
        self.accumulator = code << FRACTION
        self.residue = 0
        self.rising = 0
        self.have_peak = 0
        self.have_trough = 0
        self.was_fine = 1
        self.waiting = 0
        self.quiet = 0
        self.peak = 0
        self.trough = 0
        self.stage = 0
        self.stretch = 0
        self.early_count = 0
        self.dac_code = code
        self.coarse_code = coarse
        self.fine_code = FINE_MIDDLE
        self.early = 0
        self.fine = 0
        self.hold = 0

    def clock(self, early, fine, hold=0, load=0, load_code=0, raise_=0):
        """Apply one posedge of fb with rst_n high. `raise_` is the module's input raise, and
        `load_code` is cut to its 11 bits."""
        early = 1 if early else 0
        fine = 1 if fine else 0
        accumulator = self.accumulator
        quiet = self.quiet
        stage = self.stage
        turn_peak = self.rising and not early
        turn_trough = early and not self.rising

        # lock gear entry, none while held
        if hold:
            hold = 1
            pending = centre = locking = 0
        else:
            pending = fine and (self.waiting or (not self.was_fine and self.have_peak and self.have_trough
                                                 and 0 <= self.peak - self.trough <= SWING_LIMIT))
            centre = pending and ((turn_peak and self.have_trough and 0 <= accumulator - self.trough <= SWING_LIMIT)
                                  or (turn_trough and self.have_peak and 0 <= self.peak - accumulator <= SWING_LIMIT))
            locking = fine and not pending

        # accumulator step with saturation
        if centre:
            entry = (accumulator + self.trough if turn_peak else self.peak + accumulator) >> 1
        elif hold:
            entry = accumulator
        else:
            step = self._steps[stage] if locking else self._acquire
            if early:
                entry = (accumulator + step) & _WIDE
                if entry > TOP:
                    entry = TOP
            else:
                entry = (accumulator - step) & _WIDE
                if entry >> WIDTH:
                    entry = 0
        self.waiting = 1 if pending and not centre and not load and quiet != QUIET_LIMIT else 0

        # turning points
        if locking or hold or load or centre or quiet == QUIET_LIMIT:
            self.have_peak = 0
            self.have_trough = 0
            self.quiet = 0
        elif turn_peak:
            self.peak = accumulator
            self.have_peak = 1
            self.quiet = 0
        elif turn_trough:
            self.trough = accumulator
            self.have_trough = 1
            self.quiet = 0
        else:
            self.quiet = quiet + 1 & 0x7F

        # lock gear stages, kept at a load
        if not locking:
            self.stage = 0
            self.stretch = 0
            self.early_count = 0
        elif raise_ and stage:
            self.stage = stage - 1
            self.stretch = 0
            self.early_count = 0
        elif load:
            pass
        elif self.stretch == STRETCH - 1:
            if BALANCE_LOW <= self.early_count + early <= BALANCE_HIGH and not self._last[stage]:
                self.stage = stage + 1 & 0xF
            self.stretch = 0
            self.early_count = 0
        else:
            self.stretch += 1
            self.early_count = self.early_count + early & 0x7F

        # first-order delta-sigma on the accumulator before this edge
        total = self.residue + (accumulator & _FRACTION_MASK)
        code = (accumulator >> FRACTION) + (total >> FRACTION)
        if code > CODE_TOP:
            code = CODE_TOP
        self.residue = total & _FRACTION_MASK

        # a load replaces the step, the entry's move and the modulated code
        if load:
            code = min(load_code & 0x7FF, CODE_TOP)
            entry = code << FRACTION
            self.residue = 0

        # segments with hysteresis
        coarse = self.coarse_code
        if code > COARSE_WEIGHT * coarse + FINE_SPAN:
            coarse = (code - (FINE_SPAN - COARSE_WEIGHT + 1)) // COARSE_WEIGHT
        elif code < COARSE_WEIGHT * coarse:
            coarse = code // COARSE_WEIGHT
        self.dac_code = code
        self.coarse_code = coarse
        self.fine_code = code - COARSE_WEIGHT * coarse & 0x3F

        self.accumulator = entry
        self.rising = early
        self.was_fine = fine
        self.early = early
        self.fine = fine
        self.hold = hold or 0

    @property
    def pending(self):
        """Lock gear asked for and its entry not yet made."""
        return bool(self.fine and not self.hold
                    and (self.waiting or (not self.was_fine and self.have_peak and self.have_trough
                                          and 0 <= self.peak - self.trough <= SWING_LIMIT)))

    @property
    def locking(self):
        """Lock gear steps in use."""
        return bool(self.fine) and not self.hold and not self.pending

    @property
    def coarse_sink(self):
        """The 91 coarse sink lines as an int, bit i for line i (on when coarse_code <= i)."""
        return COARSE_SINKS[self.coarse_code]

    @property
    def fine_sink(self):
        """The 32 fine sink lines as an int, bit j for line j (on when fine_code <= j)."""
        return FINE_SINKS[self.fine_code]
