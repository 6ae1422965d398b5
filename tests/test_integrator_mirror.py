import random
import re
import shutil
import subprocess
import sys
from operator import attrgetter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from onadcclock.integrator import CODE_TOP, SWING_LIMIT, TOP, Integrator  # noqa: E402

BENCH = ROOT / "tests" / "rtl" / "integrator_trace.sv"
RTL = ROOT / "rtl" / "integrator.sv"
FIELDS = ("accumulator", "residue", "rising", "have_peak", "have_trough", "was_fine", "waiting", "quiet", "peak",
          "trough", "stage", "stretch", "early_count", "dac_code", "coarse_code", "fine_code", "coarse_sink",
          "fine_sink", "pending", "locking")
INDEX = {name: index for index, name in enumerate(FIELDS)}
STATE = attrgetter(*FIELDS)
ROW = re.compile(r"\d+( [0-9a-f]+){%d}" % len(FIELDS))

# dac_code after each of 10 early acquiring cycles from preset 48 (accumulator 784 + k/2, residue carried)
RAMP_CODES = [784, 784, 785, 786, 786, 786, 787, 788, 788, 788]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the mirror cannot be checked against the RTL")
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Run a stimulus through the testbench; returns vvp's result and the trace's lines."""
    folder = tmp_path_factory.mktemp("integrator_trace")
    images = {}

    def run(name, stimulus, preset, acquire_step=512, lock_step=1, text=None):
        key = preset, acquire_step, lock_step
        if key not in images:
            image = folder / f"trace_{preset}_{acquire_step}_{lock_step}.vvp"
            command = [tool("iverilog"), "-g2012", "-s", "integrator_trace", "-o", str(image),
                       f"-Pintegrator_trace.PRESET={preset}", f"-Pintegrator_trace.ACQUIRE_STEP={acquire_step}",
                       f"-Pintegrator_trace.LOCK_STEP={lock_step}", str(BENCH), str(RTL)]
            built = subprocess.run(command, capture_output=True, text=True, cwd=folder)
            assert built.returncode == 0, f"iverilog failed:\n{built.stdout}{built.stderr}"
            images[key] = image
        stimulus_file = folder / f"{name}.txt"
        trace_file = folder / f"{name}.trace"
        stimulus_file.write_text(text if text is not None
                                 else "".join(" ".join(map(str, row)) + "\n" for row in stimulus))
        trace_file.unlink(missing_ok=True)
        result = subprocess.run([tool("vvp"), "-n", str(images[key]), f"+stimulus={stimulus_file}",
                                 f"+trace={trace_file}"], capture_output=True, text=True, cwd=folder)
        lines = trace_file.read_text().splitlines() if trace_file.exists() else []
        return result, lines
    return run


def compare(lines, stimulus, preset, acquire_step=512, lock_step=1):
    """Check every row of an RTL trace against the mirror; returns the rows as tuples of ints. A stimulus
    row is (early, fine) or (early, fine, hold, load, load_code, raise)."""
    if not lines or lines[0].split() != ["cycle", *FIELDS]:
        raise AssertionError("trace header missing or not the expected fields")
    if lines[-1] != f"end {len(stimulus)}":
        raise AssertionError(f"trace ends with {lines[-1]!r}, not 'end {len(stimulus)}'")
    body = lines[1:-1]
    if len(body) != len(stimulus) + 1:
        raise AssertionError(f"trace has {len(body)} rows for {len(stimulus)} cycles and the reset")

    model = Integrator(preset, acquire_step, lock_step)
    rows = []
    for cycle, line in enumerate(body):
        if cycle:
            model.clock(*stimulus[cycle - 1])
        if not ROW.fullmatch(line) or not line.startswith(f"{cycle} "):
            raise AssertionError(f"cycle {cycle}: unreadable trace row {line!r}")
        rtl = tuple(int(field, 16) for field in line.split()[1:])
        mirror = STATE(model)
        if rtl != mirror:
            name, got, want = next((name, got, want) for name, got, want in zip(FIELDS, rtl, mirror) if got != want)
            raise AssertionError(f"cycle {cycle}: {name} is {got:#x} in the RTL and {int(want):#x} in the mirror")
        rows.append(rtl)
    return rows


def check(bench, name, stimulus, preset, acquire_step=512, lock_step=1):
    result, lines = bench(name, stimulus, preset, acquire_step, lock_step)
    assert result.returncode == 0, f"vvp failed on {name}:\n{result.stdout}{result.stderr}"
    return compare(lines, stimulus, preset, acquire_step, lock_step)


def events(rows, stimulus, acquire_step=512, lock_step=1):
    """Names of the behaviours a traced run went through."""
    accumulator, rising, have_peak, have_trough, was_fine, waiting, quiet, peak, trough, stage, stretch, \
        early_count, coarse, locking = (INDEX[name] for name in (
            "accumulator", "rising", "have_peak", "have_trough", "was_fine", "waiting", "quiet", "peak", "trough",
            "stage", "stretch", "early_count", "coarse_code", "locking"))
    last_stage = next(stage for stage in range(16) if acquire_step >> 2 * stage <= lock_step)
    seen = set()
    for cycle in range(1, len(rows)):
        before, after = rows[cycle - 1], rows[cycle]
        early, fine = stimulus[cycle - 1]
        moved = after[accumulator] - before[accumulator]
        if after[accumulator] == 0:
            seen.add("bottom rail")
        if after[accumulator] == TOP:
            seen.add("top rail")
        if after[coarse] > before[coarse]:
            seen.add("coarse up")
        if after[coarse] < before[coarse]:
            seen.add("coarse down")
        if after[waiting]:
            seen.add("wait")
        if before[waiting] and before[quiet] == 64 and fine:
            seen.add("wait ended at the quiet limit")
        if before[waiting] and not fine:
            seen.add("request dropped in a wait")

        # entry at a turning point: a move to the middle that no step makes
        entry = fine and not after[have_peak] and not after[have_trough] and abs(moved) != acquire_step
        if entry and before[rising] and not early and before[have_trough] \
                and after[accumulator] == (before[accumulator] + before[trough]) >> 1:
            seen.add("entry at a peak")
        if entry and not before[rising] and early and before[have_peak] \
                and after[accumulator] == (before[peak] + before[accumulator]) >> 1:
            seen.add("entry at a trough")
        if fine and not before[was_fine] and before[have_peak] and before[have_trough] \
                and before[peak] - before[trough] > SWING_LIMIT and after[locking]:
            seen.add("wide swing refused")

        if before[locking] and after[locking]:
            seen.add(f"stage {before[stage]}")
            if before[stage] == last_stage and abs(moved) == lock_step:
                seen.add("lock step")
            if before[stretch] == 63:
                total = before[early_count] + early
                if after[stage] == before[stage] + 1:
                    seen.add("stage shift")
                elif before[stage] == last_stage:
                    seen.add("last stage kept")
                elif not 16 <= total <= 48:
                    seen.add("unbalanced stretch kept")
    return seen


def limit_cycle(rng, count, shortest=2, longest=6, first=1):
    """Decisions in runs of a few cycles each way, as a bang-bang loop makes them."""
    decisions = []
    way = first
    while len(decisions) < count:
        decisions += [way] * rng.randint(shortest, longest)
        way = 1 - way
    return decisions[:count]


def scenario(seed, preset=48, acquire_step=512, lock_step=1, rails=(1, 0)):
    """Both gears, entries at both kinds of turning point, swings and waits at their limits, stretches
    at the balance limits, transfers both ways and random requests, as (early, fine) pairs. `rails`
    lists the rails to visit in both gears, in order, 1 for the top and 0 for the bottom."""
    rng = random.Random(seed)
    edge = min(64, SWING_LIMIT // acquire_step)
    short = min(3, edge)
    stimulus = [(1, 0)] * 10

    # stretches with set early counts, from a start with no turning points kept
    stimulus += [(1, 0)] * 10 + [(0, 0)] * 70
    for count in (16, 15, 48, 49, 32, 0, 64, 17, 47, 32, 16, 48):
        stimulus += [(1, 1)] * count + [(0, 1)] * (64 - count)

    # two runs at the swing limit, and at the quiet limit when that comes first, asked for in the second
    pairs = {(edge, edge), (edge, edge + 1), (edge + 1, edge), (edge - 1, edge - 1)}
    if edge == 64:
        pairs |= {(63, 63), (65, 65)}
    for first_run, second_run in sorted(pairs):
        for first in (1, 0):
            stimulus += [(1 - first, 0)] * 3 + [(first, 0)] * first_run + [(1 - first, 0)] * (second_run // 2)
            stimulus += [(1 - first, 1)] * (second_run - second_run // 2)
            stimulus += [(early, 1) for early in limit_cycle(rng, 40, 1, 1, first)]

    # a request during a limit cycle, held long enough to reach the last stage
    stimulus += [(early, 0) for early in limit_cycle(rng, 200, short, 2 * short)]
    stimulus += [(early, 1) for early in limit_cycle(rng, 540, short, 2 * short)]

    # a request during a long run one way, up and then down
    for way in (1, 0):
        stimulus += [(early, 0) for early in limit_cycle(rng, 100, short, short)]
        stimulus += [(way, 0)] * 10 + [(way, 1)] * 150
        stimulus += [(early, 1) for early in limit_cycle(rng, 100, 1, 1)]

    # a request dropped before the wait ends
    for way in (1, 0):
        stimulus += [(early, 0) for early in limit_cycle(rng, 100, short, short)]
        stimulus += [(way, 0)] * 5 + [(way, 1)] * 20 + [(way, 0)] * 10

    # rails in the acquiring gear, reached as the mirror finds them, then in the lock gear down to its last stage
    model = Integrator(preset, acquire_step, lock_step)
    for early, fine in stimulus:
        model.clock(early, fine)
    for way in rails:
        for _ in range(TOP // acquire_step + 1):
            model.clock(way, 0)
            stimulus.append((way, 0))
            if model.accumulator == (TOP if way else 0):
                break
        hold = [(way, 0)] * 40 + [(way, 1)] * 100 + [(early, 1) for early in limit_cycle(rng, 460, 1, 1)]
        hold += [(way, 1)] * 60 + [(1 - way, 0)] * 40
        for early, fine in hold:
            model.clock(early, fine)
        stimulus += hold

    # swings wider than the entry takes, where the step allows them
    if edge < 64:
        for _ in range(2):
            stimulus += [(early, 0) for early in limit_cycle(rng, rng.randint(200, 300), edge + 1, edge + 30)]
            stimulus += [(early, 1) for early in limit_cycle(rng, 200, edge + 1, edge + 30)]

    # random requests over runs of random length
    fine = 0
    for _ in range(6):
        fine = 1 - fine if rng.random() < 0.7 else fine
        stimulus += [(early, fine) for early in limit_cycle(rng, rng.randint(20, 200), 1, 9, rng.randint(0, 1))]
    return stimulus


def entry_due(state, early, fine):
    """Whether the lock gear entry's move falls on this edge, from the state before it and with hold low."""
    pending = fine and (state["waiting"] or (not state["was_fine"] and state["have_peak"] and state["have_trough"]
                                             and 0 <= state["peak"] - state["trough"] <= SWING_LIMIT))
    turn_peak = state["rising"] and not early
    turn_trough = early and not state["rising"]
    return bool(pending and ((turn_peak and state["have_trough"]
                              and 0 <= state["accumulator"] - state["trough"] <= SWING_LIMIT)
                             or (turn_trough and state["have_peak"]
                                 and 0 <= state["peak"] - state["accumulator"] <= SWING_LIMIT)))


def control_events(rows, stimulus):
    """Names of the hold, load and raise cases that a traced run went through."""
    seen = set()
    held = 0
    for cycle in range(1, len(rows)):
        before, after = dict(zip(FIELDS, rows[cycle - 1])), dict(zip(FIELDS, rows[cycle]))
        early, fine, hold, load, code, raise_ = (*stimulus[cycle - 1], 0, 0, 0, 0)[:6]
        waiting = before["waiting"] and fine
        entry = entry_due(before, early, fine)
        locking = fine and not hold and not entry and not waiting and (
            before["was_fine"] or not (before["have_peak"] and before["have_trough"]
                                       and 0 <= before["peak"] - before["trough"] <= SWING_LIMIT))
        if hold and not load:
            seen.add("hold")
            if before["stage"] or before["stretch"]:
                seen.add("hold in the lock gear")
            if waiting:
                seen.add("hold in a wait")
            if entry:
                seen.add("hold over an entry")
        if held and not hold and fine:
            seen.add("hold released with the lock gear asked for")
        if load:
            seen.add("load while held" if hold else "load")
            if code > CODE_TOP:
                seen.add("load clamped")
            if code in (0, CODE_TOP):
                seen.add(f"load at {code}")
            if abs(after["coarse_code"] - before["coarse_code"]) > 1:
                seen.add("load moves the coarse code by more than one unit")
            if locking and before["stage"] and not raise_:
                seen.add("load in the lock gear")
            if locking and before["stretch"] == 63:
                seen.add("load at a stretch's end")
            if entry and not hold:
                seen.add("load over an entry")
            if waiting and not entry and not hold:
                seen.add("load in a wait")
        if raise_:
            if not fine:
                seen.add("raise while acquiring")
            elif hold:
                seen.add("raise while held")
            elif not locking:
                seen.add("raise in a wait")
            elif not before["stage"]:
                seen.add("raise at stage 0")
            else:
                seen.add(f"raise from stage {before['stage']}")
                if load:
                    seen.add("raise with a load")
        held = hold
    return seen


class Drive:
    """Stimulus rows of six fields, clocked into a mirror as they are made so that cases can be placed on
    the states they need."""

    def __init__(self, preset, acquire_step, lock_step):
        self.model = Integrator(preset, acquire_step, lock_step)
        self.stimulus = []

    def __call__(self, early, fine, hold=0, load=0, load_code=0, raise_=0):
        row = (int(early), int(fine), int(hold), int(load), load_code, int(raise_))
        self.model.clock(*row)
        self.stimulus.append(row)

    def state(self):
        return dict(zip(FIELDS, STATE(self.model)))


def control_scenario(seed, preset, acquire_step, lock_step, random_cycles):
    """Hold, load and raise in set cases on both gears, followed by random ones over `random_cycles`."""
    rng = random.Random(seed)
    drive = Drive(preset, acquire_step, lock_step)
    last_stage = next(stage for stage in range(16) if acquire_step >> 2 * stage <= lock_step)
    short = min(3, SWING_LIMIT // acquire_step)

    # loads at set codes in the acquiring gear, some with the hold at the same edge, each then held
    for index, code in enumerate((1488, 0, 1489, 2047, 736, 1000, 353, 352, 336, 335, 17, 1472, 0, 1488)):
        drive(rng.randint(0, 1), 0, hold=index % 3 == 2, load=1, load_code=code)
        for _ in range(20):
            drive(rng.randint(0, 1), 0, hold=1, load_code=rng.randint(0, 2047))
        for early in limit_cycle(rng, 30, 1, short):
            drive(early, 0)

    # the lock gear down to its last stage, loaded 20 cycles into every stretch and at one stretch's end
    for early in limit_cycle(rng, 40, 1, short):
        drive(early, 0)
    loaded = set()
    for cycle in range(64 * (last_stage + 4)):
        if drive.model.stage == last_stage:
            break
        place = drive.model.stage, drive.model.stretch
        load = place[1] == 20 or place == (1, 63)
        drive(cycle % 2, 1, load=load and place not in loaded, load_code=rng.randint(0, 2047))
        loaded.add(place)

    # raises back to stage 0 and one more there, then a raise with a load, a raise while held and a hold
    for _ in range(last_stage + 1):
        for cycle in range(10):
            drive(cycle % 2, 1)
        drive(1, 1, raise_=1)
    for cycle in range(130):
        drive(cycle % 2, 1)
    drive(0, 1, load=1, load_code=rng.randint(0, 1488), raise_=1)
    for cycle in range(20):
        drive(cycle % 2, 1, hold=1, raise_=cycle == 10)
    for cycle in range(70):
        drive(cycle % 2, 1)
    for early in limit_cycle(rng, 30, 1, short):
        drive(early, 0, raise_=1)

    # a request in a limit cycle, at a turning point with a load or a hold, or on a run one way and
    # then a load, a hold or a raise in the wait
    for action in ("load over an entry", "hold over an entry", "load", "hold", "raise"):
        for _ in range(20):
            for early in limit_cycle(rng, 60, 1, short):
                drive(early, 0)
            way = drive.model.rising
            state = drive.state()
            if action.endswith("entry"):
                if entry_due(state, 1 - way, 1):
                    drive(1 - way, 1, hold=action.startswith("hold"), load=action.startswith("load"),
                          load_code=rng.randint(0, 1488))
                    break
            else:
                drive(way, 1)
                if drive.model.waiting:
                    drive(way, 1, hold=action == "hold", load=action == "load", load_code=rng.randint(0, 1488),
                          raise_=action == "raise")
                    break
            for early in limit_cycle(rng, 20, 1, short):
                drive(early, 0)
        for early in limit_cycle(rng, 100, 1, short):
            drive(early, 1)

    # random runs in both gears with random rates of holds, loads and raises, and a random load code always
    fine = hold = 0
    end = len(drive.stimulus) + random_cycles
    while len(drive.stimulus) < end:
        fine = 1 - fine if rng.random() < 0.6 else fine
        hold_rate, load_rate, raise_rate = (rng.choice((0, 0.005, 0.03)) for _ in range(3))
        for early in limit_cycle(rng, rng.randint(100, 1500), 1, rng.randint(1, 8), rng.randint(0, 1)):
            hold = rng.random() > 0.15 if hold else rng.random() < hold_rate
            code = rng.choice((rng.randint(0, 2047), rng.randint(0, CODE_TOP), rng.randint(1400, 2047), 0, 1488))
            drive(early, fine, hold=hold, load=rng.random() < load_rate, load_code=code,
                  raise_=rng.random() < raise_rate)
    return drive.stimulus


CONTROL_EVENTS = {
    "hold", "hold in the lock gear", "hold in a wait", "hold over an entry",
    "hold released with the lock gear asked for", "load", "load while held", "load clamped", "load at 0",
    "load at 1488", "load moves the coarse code by more than one unit", "load in the lock gear",
    "load at a stretch's end", "load over an entry", "load in a wait", "raise while acquiring", "raise while held",
    "raise in a wait", "raise at stage 0", "raise with a load"}


def test_mirror_known_answer_ramp():
    model = Integrator(48)
    codes = []
    for _ in range(10):
        model.clock(1, 0)
        codes.append(model.dac_code)
    assert codes == RAMP_CODES
    assert model.accumulator == 789 * 1024 and model.residue == 512
    assert (model.coarse_code, model.fine_code) == (48, 20)
    assert model.coarse_sink == ((1 << 91) - 1) >> 48 << 48 and model.fine_sink == 0xFFF00000
    assert not model.pending and not model.locking

    model.clock(0, 0)
    assert model.accumulator == 789 * 1024 - 512 and model.dac_code == 789


def test_mirror_known_answer_reset_and_clamp():
    for preset, coarse in ((0, 0), (48, 48), (91, 91), (92, 91), (127, 91)):
        model = Integrator(preset)
        assert model.accumulator == (16 * coarse + 16) * 1024 and model.dac_code == 16 * coarse + 16
        assert (model.coarse_code, model.fine_code, model.was_fine) == (coarse, 16, 1)
        assert model.coarse_sink == ((1 << 91) - 1) >> coarse << coarse and model.fine_sink == 0xFFFF0000
    for preset in (-1, 128, 48.0):
        with pytest.raises(ValueError):
            Integrator(preset)


def test_mirror_known_answer_stages():
    # a request held from reset locks at once; each balanced stretch divides the step by 4, down to 1
    model = Integrator(48)
    for stage, step in enumerate((512, 128, 32, 8, 2, 1, 1)):
        assert model.stage == min(stage, 5)
        start = model.accumulator
        model.clock(1, 1)
        assert model.locking and model.accumulator - start == step
        for k in range(63):
            model.clock(k % 2, 1)
        assert model.stretch == 0 and model.early_count == 0

    # an unbalanced stretch keeps the step, a dropped request restarts at the first stage
    model = Integrator(48)
    for _ in range(64):
        model.clock(1, 1)
    assert model.stage == 0 and model.accumulator == (784 + 32) * 1024
    model.clock(1, 0)
    assert model.stage == 0 and model.stretch == 0 and not model.locking


def test_mirror_known_answer_rails():
    model = Integrator(91)
    for _ in range(40):
        model.clock(1, 0)
    assert model.accumulator == TOP
    model.clock(1, 0)
    assert model.accumulator == TOP and model.dac_code == 1488 and model.coarse_code == 91
    assert model.fine_code == 32 and model.coarse_sink == 0 and model.fine_sink == 0
    model.clock(0, 0)
    assert model.accumulator == TOP - 512

    model = Integrator(0)
    for _ in range(40):
        model.clock(0, 0)
    assert model.accumulator == 0 and model.dac_code == 0
    assert model.coarse_sink == (1 << 91) - 1 and model.fine_sink == (1 << 32) - 1


def test_mirror_reset_restores_the_constructor_state():
    model = Integrator(120, 1024, 0)
    fresh = STATE(model)
    for early, fine in scenario(5)[:3000]:
        model.clock(early, fine)
    assert STATE(model) != fresh
    model.reset()
    assert STATE(model) == fresh and (model.early, model.fine) == (0, 0)


def test_random_decisions_match_the_rtl(bench):
    rng = random.Random(20240)
    stimulus = [(rng.randint(0, 1), int(cycle >= 4000)) for cycle in range(20000)]
    seen = events(check(bench, "random", stimulus, 48), stimulus)
    assert {"entry at a peak", "entry at a trough"} & seen
    assert {f"stage {stage}" for stage in range(6)} | {"lock step", "last stage kept"} <= seen


# Presets 0 and 120 start next to a rail and go only to that one. The odd steps put the middle of a
# swing on half an LSB of the accumulator: 10923 makes three steps one over the swing limit and has
# a last stage that holds the accumulator, and 17409 jumps the code by 17 fine LSBs a cycle, past
# the fine range on every coarse move.
@pytest.mark.parametrize("preset, acquire_step, lock_step, seed, rails", [
    (48, 512, 1, 1, (1, 0)),
    (0, 512, 1, 2, (0,)),
    (120, 512, 1, 3, (1,)),
    (20, 10923, 0, 4, (0, 1)),
    (100, 17409, 3, 5, (1, 0))])
def test_scenarios_match_the_rtl(bench, preset, acquire_step, lock_step, seed, rails):
    stimulus = scenario(seed, preset, acquire_step, lock_step, rails)
    rows = check(bench, f"scenario_{preset}_{acquire_step}_{lock_step}", stimulus, preset, acquire_step, lock_step)
    seen = events(rows, stimulus, acquire_step, lock_step)
    last_stage = next(stage for stage in range(16) if acquire_step >> 2 * stage <= lock_step)
    expected = {"coarse up", "coarse down", "wait", "wait ended at the quiet limit", "request dropped in a wait",
                "entry at a peak", "entry at a trough", "stage shift", "last stage kept", "unbalanced stretch kept",
                "lock step"}
    expected |= {("bottom rail", "top rail")[way] for way in rails}
    expected |= {f"stage {stage}" for stage in range(last_stage + 1)}
    if acquire_step > SWING_LIMIT // 64:
        expected.add("wide swing refused")
    assert expected - seen == set()
    if preset == 48:
        assert [row[INDEX["dac_code"]] for row in rows[1:11]] == RAMP_CODES


def test_mirror_known_answer_controls():
    # a hold keeps the accumulator at 785.5 and the code alternates on it
    model = Integrator(48)
    for _ in range(3):
        model.clock(1, 0)
    held = model.accumulator
    codes = []
    for early in (1, 0, 1, 1, 0, 0, 1, 0):
        model.clock(early, 1, hold=1)
        codes.append(model.dac_code)
        assert model.accumulator == held and not model.locking and model.stage == 0
    assert held == 785 * 1024 + 512 and sorted(codes) == [785] * 4 + [786] * 4

    # loads clamp to 1488 and move the coarse code as far as the fine range needs
    for code, coarse, fine in ((2047, 91, 32), (0, 0, 0), (1000, 61, 24), (353, 22, 1), (335, 20, 15)):
        model.clock(1, 0, load=1, load_code=code)
        assert model.accumulator == min(code, 1488) << 10 and model.residue == 0
        assert (model.dac_code, model.coarse_code, model.fine_code) == (min(code, 1488), coarse, fine)

    # from stage 2 a raise brings back stage 1's step, and a load keeps the stage and the stretch
    model = Integrator(48)
    for _ in range(2 * 64):
        model.clock(model.stretch % 2, 1)
    assert model.stage == 2
    model.clock(1, 1, raise_=1)
    assert (model.stage, model.stretch, model.early_count) == (1, 0, 0)
    start = model.accumulator
    model.clock(1, 1)
    assert model.accumulator - start == 128
    model.clock(1, 1, load=1, load_code=700)
    assert (model.stage, model.stretch, model.early_count, model.accumulator) == (1, 1, 1, 700 << 10)
    model.clock(1, 1)
    assert model.accumulator == (700 << 10) + 128 and model.stretch == 2

    # a raise at stage 0 or while acquiring does nothing
    model = Integrator(48)
    model.clock(1, 1, raise_=1)
    assert (model.stage, model.stretch, model.accumulator) == (0, 1, 784 * 1024 + 512)
    model.clock(1, 0, raise_=1)
    assert (model.stage, model.stretch, model.accumulator) == (0, 0, 785 * 1024)


# The second pair's large step makes every load and entry a jump of many coarse units, and its
# last stage is 7.
@pytest.mark.parametrize("preset, acquire_step, lock_step, seed, random_cycles", [
    (48, 512, 1, 7, 24000),
    (100, 17409, 3, 8, 6000)])
def test_hold_load_and_raise_match_the_rtl(bench, preset, acquire_step, lock_step, seed, random_cycles):
    stimulus = control_scenario(seed, preset, acquire_step, lock_step, random_cycles)
    rows = check(bench, f"controls_{preset}_{acquire_step}_{lock_step}", stimulus, preset, acquire_step, lock_step)
    last_stage = next(stage for stage in range(16) if acquire_step >> 2 * stage <= lock_step)
    seen = control_events(rows, stimulus)
    expected = CONTROL_EVENTS | {f"raise from stage {stage}" for stage in range(1, last_stage + 1)}
    assert expected - seen == set()
    seen = events(rows, [row[:2] for row in stimulus], acquire_step, lock_step)
    assert {"entry at a peak", "entry at a trough"} & seen
    assert {"top rail", "bottom rail", "stage shift", "lock step"} <= seen


def test_garbled_control_trace_fails(bench):
    stimulus = control_scenario(9, 48, 512, 1, 0)[:3000]
    result, lines = bench("garbled_controls", stimulus, 48)
    assert result.returncode == 0
    compare(lines, stimulus, 48)

    # a hold, a load or a raise left out of the stimulus must fail at the edge that it changed
    for column in (2, 3, 5):
        model = Integrator(48)
        for index, row in enumerate(stimulus):
            if row[column]:
                changed = Integrator(48)
                for before in stimulus[:index]:
                    changed.clock(*before)
                model_state = STATE(model)
                assert STATE(changed) == model_state
                model.clock(*row)
                changed.clock(*row[:column], 0, *row[column + 1:])
                if STATE(changed) != STATE(model):
                    break
            else:
                model.clock(*row)
        else:
            raise AssertionError(f"no row of column {column} changes the state")
        garbled = stimulus[:index] + [row[:column] + (0,) + row[column + 1:]] + stimulus[index + 1:]
        with pytest.raises(AssertionError, match=f"cycle {index + 1}: "):
            compare(lines, garbled, 48)


def test_garbled_trace_fails(bench):
    stimulus = scenario(6)[:400]
    result, lines = bench("garbled", stimulus, 48)
    assert result.returncode == 0
    compare(lines, stimulus, 48)

    # an unknown digit, a lost row, a lost end, a changed value and a wrong preset
    garbled = list(lines)
    garbled[101] = garbled[101].replace(" ", " x", 1)
    with pytest.raises(AssertionError, match="cycle 100: unreadable"):
        compare(garbled, stimulus, 48)
    with pytest.raises(AssertionError, match="rows"):
        compare(lines[:200] + lines[201:], stimulus, 48)
    with pytest.raises(AssertionError, match="ends with"):
        compare(lines[:-1], stimulus, 48)
    fields = lines[51].split()
    fields[1 + INDEX["residue"]] = f"{int(fields[1 + INDEX['residue']], 16) ^ 1:03x}"
    with pytest.raises(AssertionError, match="cycle 50: residue"):
        compare(lines[:51] + [" ".join(fields)] + lines[52:], stimulus, 48)
    with pytest.raises(AssertionError, match="cycle 0: accumulator"):
        compare(lines, stimulus, 47)
    with pytest.raises(AssertionError, match="header"):
        compare([], stimulus, 48)


@pytest.mark.parametrize("text, message", [
    ("1 0\n0 1\nx 1\n1 1\n", "cycle 3: unknown bits"),
    ("1 0\nz 0\n", "cycle 2: unknown bits"),
    ("1 0\n0 1 1\n", "line 2 is not two or six fields"),
    ("1 0\n2 1\n", "field '2'"),
    ("1 0\n\n1 1\n", "line 2 is not two or six fields"),
    ("1 0\n1 1 0 0 0 0 0\n", "line 2 is not two or six fields"),
    ("1 0 0 0 0 0\n1 1 x 0 0 0\n", "cycle 2: unknown bits"),
    ("1 0 0 z 0 0\n", "cycle 1: unknown bits"),
    ("1 0 0 1 2048 0\n", "field '2048' is not a code"),
    ("1 0 0 1 12a 0\n", "field '12a' is not a code")])
def test_testbench_fails_on_unknowns_and_bad_stimulus(bench, text, message):
    result, lines = bench("bad_stimulus", [], 48, text=text)
    assert result.returncode != 0 and message in result.stdout + result.stderr
    assert not lines or not lines[-1].startswith("end")
