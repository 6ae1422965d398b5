"""The ring's impulse sensitivity function, from small charge kicks in one transient a band."""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from onadcclock import measure, spice

# the first stage's nodes are kicked; the other stages' are the same functions a third of a cycle on
# (phase2 lags phase1 by 2/3 of a cycle, phase3 by 1/3, at band 31 and tt within 2.5% for the phases and
# 5% for top and foot, from a run that kicked all nine nodes)
NODES = ("phase1", "top1", "foot1")
DERIVED = {"phase2": ("phase1", 2 / 3), "phase3": ("phase1", 1 / 3), "top2": ("top1", 2 / 3), "top3": ("top1", 1 / 3),
           "foot2": ("foot1", 2 / 3), "foot3": ("foot1", 1 / 3)}
LINEARITY_NODE = "phase1"
STEPS_A_CYCLE = 200
SETTLE_CYCLES = 20
# one kick every SPACING cycles. The first rising edge after a kick is left out of its fit, because it
# has taken only part of the step when the kick comes late in the cycle; the edges from the second on
# lie within 1 fs of their lines (band 31 at tt). SPAN settled edges on each side set the two lines.
SPACING = 4
SKIP = 1
SPAN = 3
WIDTH = 4e-12
# The nominal charge is this current over one period, 0.1 fC at band 31 and 0.25 fC at band 7. Twice it
# on phase1 just after its falling edge came out 10% off linear at band 31 and tt, and a kick of zero
# charge still moved the edges by up to 14 fs just after the rising edge, the solver's own error where the
# kick's corners break up the step. That error depends on the kick's phase alone, so zero-charge kicks at
# the same fractions are run beside the others and taken off every response.
CHARGE_CURRENT = 0.75e-6
LINEARITY_SHARES = (2.0, 0.5)
RESPONSE_FLOOR = 0.2
ZERO_LIMIT = 0.02


def kick_schedule(first_edge, period, fractions, spacing=SPACING):
    """Kick centres, one every `spacing` cycles from the cycle that starts at `first_edge`."""
    fractions = np.asarray(fractions, dtype=float)
    return first_edge + (spacing * np.arange(fractions.size) + fractions) * period


def kick_source(name, node, centres, charges, width=None):
    """A PWL current source that pushes each charge into `node` as a triangle of base `width`.

    A zero charge still places its corners, so its run takes the same breakpoints as a real kick."""
    width = WIDTH if width is None else width
    centres, charges = np.asarray(centres, dtype=float), np.asarray(charges, dtype=float)
    if centres.shape != charges.shape or centres.size == 0:
        raise measure.MeasureError("every kick needs one centre and one charge")
    if np.any(np.diff(centres) <= width) or centres[0] <= width:
        raise measure.MeasureError(f"kicks closer than their width of {width:g} s")
    points = ["0 0"]
    for centre, charge in zip(centres, charges):
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {2 * charge / width:.6e}", f"{centre + width / 2:.6e} 0"]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return f"i{name} 0 {node} pwl(\n+ " + "\n+ ".join(rows) + " )"


def kick_delays(rising, centres, skip=SKIP, span=SPAN, width=None):
    """(fraction, delay in s, period in s) of each kick from the rising edges around it.

    Up to `span` edges before the kick and after its first `skip` are fitted together with one slope,
    one term alternating from edge to edge (the prescaler's load) and an offset each side; the delay
    is the after offset minus the before offset. Edges that a previous kick's settling covers are left out.
    An edge that the kick's own pulse overlaps counts as after the kick, so a kick on an edge reads
    from the edge before, with a fraction near 1."""
    width = WIDTH if width is None else width
    rising = np.asarray(rising, dtype=float)
    centres = np.asarray(centres, dtype=float)
    measure.edge_run(rising, least=2 * span + skip + 1)
    if centres.size == 0 or np.any(np.diff(centres) <= 0):
        raise measure.MeasureError("kick centres must rise")
    cycles = np.searchsorted(rising, centres - width / 2, side="right") - 1
    if cycles[0] < 1:
        raise measure.MeasureError(f"the first kick at {centres[0]:.4g} s comes before the first edge")
    found = []
    for index, cycle in enumerate(cycles):
        lowest = cycles[index - 1] + 1 + skip if index else 0
        highest = cycles[index + 1] if index + 1 < cycles.size else rising.size - 1
        before = np.arange(max(lowest, cycle - span + 1), cycle + 1)
        after = np.arange(cycle + 1 + skip, min(highest, cycle + skip + span) + 1)
        if before.size < 2 or after.size < 2 or before.size + after.size < 5:
            raise measure.MeasureError(f"kick {index} at {centres[index]:.4g} s has {before.size} settled edges before "
                                       f"and {after.size} after it; two or more on each side and five in all are needed")
        count = np.concatenate([before, after])
        basis = np.column_stack([np.r_[np.ones(before.size), np.zeros(after.size)],
                                 np.r_[np.zeros(before.size), np.ones(after.size)],
                                 count - cycle, (-1.0) ** count])
        solution, *_ = np.linalg.lstsq(basis, rising[count], rcond=None)
        period = solution[2]
        if not period > 0:
            raise measure.MeasureError(f"kick {index}: the edges around it give no period")
        found.append(((centres[index] - rising[cycle]) / period, solution[1] - solution[0], period))
    return np.asarray(found)


def tank_amplitude(wave, node, start, stop):
    """Half the peak-to-peak swing of `node` from `start` to `stop`."""
    value = wave[node][(wave["time"] >= start) & (wave["time"] <= stop)]
    if value.size < 10:
        raise measure.MeasureError(f"no waveform of {node} from {start:g} to {stop:g} s")
    return float(np.ptp(value) / 2)


def deck_node(node):
    """The node's name at the top of the ring deck: a port by its outer net, an inner node by its path."""
    from onadcclock import decks

    ports, _ = decks.subcircuit("oscillator")
    instance = next(line.split() for line in decks.forward_netlist(0, 0, dividers=False) if line.startswith("xoscillator "))
    outer = dict(zip(ports, instance[1:]))
    return outer.get(node, f"xoscillator.{node}")


def ring_module():
    root = Path(__file__).resolve().parents[1]
    if str(root / "benches") not in sys.path:
        sys.path.insert(0, str(root / "benches"))
    import osc

    return osc


def kicked_run(osc, corner, setting, band, code, step, stop, where, sources):
    deck = osc.ring_deck(setting, band, code, step, stop, corner.vdd)
    lines = deck.split("\n")
    place = next(index for index, line in enumerate(lines) if line.startswith(".options"))
    wave = osc.simulate("\n".join(lines[:place] + sources + lines[place:]), where, corner)
    return osc.ring_edges(corner, wave)


def ring_isf(corner, setting, band, code, where, kicks=12, charge=None, nodes=NODES):
    """ISF of the first stage's nodes, and by a third of a cycle the other stages', at one trim setting,
    band and DAC code, in seconds of phase1 delay per coulomb pushed into the node; with zero-charge kicks
    taken off every response, and half and double charge at phase1 for the linearity, all in one run."""
    osc = ring_module()
    where = Path(where)
    guess, _ = osc.ring_frequency(corner, setting, band, code, where / "frequency", osc.FIRST_GUESS)

    # settled edges at the kicked run's own step, set a little under the target so that a period
    # shorter than the guess still gets its full count of steps
    step = 1 / guess / STEPS_A_CYCLE / 1.01
    step = math.floor(step / 10 ** math.floor(math.log10(step) - 2)) * 10 ** math.floor(math.log10(step) - 2)
    stop = (SETTLE_CYCLES + 6) / guess
    wave = osc.simulate(osc.ring_deck(setting, band, code, step, stop, corner.vdd), where / "settle", corner)
    rising = osc.ring_edges(corner, wave)
    settled = measure.edge_run(rising[rising > SETTLE_CYCLES / guess / 2], least=6)
    period = 1 / measure.frequency(settled)
    first = settled[-1] + period
    charge = CHARGE_CURRENT * period if charge is None else float(charge)

    # The linearity node's kicks go fraction by fraction: the nominal charge, zero charge and, at every
    # other fraction, double and half, so that the ring's slow drift over the run cannot set them apart in
    # the cycle. The other nodes follow, one kick a fraction each.
    fractions = (np.arange(kicks) + 0.5) / kicks
    slots = []
    for index, fraction in enumerate(fractions):
        slots += [(LINEARITY_NODE, fraction, 1.0, index), (LINEARITY_NODE, fraction, 0.0, index)]
        if index % 2 == 0:
            slots += [(LINEARITY_NODE, fraction, share, index) for share in LINEARITY_SHARES]
    slots += [(node, fraction, 1.0, index) for node in nodes if node != LINEARITY_NODE
              for index, fraction in enumerate(fractions)]
    # two runs side by side, the linearity node's kicks in one and the other nodes' in the other, each
    # from the same settled start, so that the zero-charge kicks of the first serve both
    runs = [[number for number, slot in enumerate(slots) if (slot[0] == LINEARITY_NODE) == first_run]
            for first_run in (True, False)]
    runs = [picked for picked in runs if picked]
    centres = np.empty(len(slots))
    jobs = []
    for index, picked in enumerate(runs):
        centres[picked] = kick_schedule(first, period, [slots[number][1] for number in picked])
        sources = []
        for node in dict.fromkeys(slots[number][0] for number in picked):
            chosen = [number for number in picked if slots[number][0] == node]
            sources.append(kick_source(f"kick{len(sources)}", deck_node(node), centres[chosen],
                                       np.array([slots[number][2] * charge for number in chosen])))
        jobs.append((where / f"kicked{index}", centres[picked], sources))
    with ThreadPoolExecutor(len(jobs)) as pool:
        edges = list(pool.map(lambda job: kicked_run(osc, corner, setting, band, code, step,
                                                     job[1][-1] + (SPACING + 1) * period, job[0], job[2]), jobs))
    found = np.empty((len(slots), 3))
    for picked, (_, placed, _), found_edges in zip(runs, jobs, edges):
        found[picked] = kick_delays(found_edges[found_edges > first - SETTLE_CYCLES / 2 * period], placed)

    def response(node, share):
        """(fraction, delay) of each kick of one node and charge, by fraction index."""
        rows = [number for number, slot in enumerate(slots) if slot[0] == node and slot[2] == share]
        return found[rows, 0] % 1, found[rows, 1], [slots[number][3] for number in rows]

    # zero-charge kicks take the solver's own timing error off each response, read at the kick's fraction
    zero_fraction, zero_delay, _ = response(LINEARITY_NODE, 0.0)
    zero_order = np.argsort(zero_fraction)
    zero_at = lambda at: np.interp(np.asarray(at) % 1, zero_fraction[zero_order], zero_delay[zero_order], period=1.0)
    result = {"frequency": float(1 / period), "period": float(period), "nodes": {}, "charge": charge,
              "steps_a_cycle": int(np.median(found[:, 2]) / step)}
    for node in nodes:
        at, delay, _ = response(node, 1.0)
        order = np.argsort(at)
        result["nodes"][node] = {"fraction": [float(value) for value in at[order]],
                                 "seconds_per_coulomb": [float(value) for value in ((delay - zero_at(at)) / charge)[order]]}
    for node, (source, shift) in DERIVED.items():
        if source in result["nodes"]:
            entry = result["nodes"][source]
            moved = (np.asarray(entry["fraction"]) + shift) % 1
            order = np.argsort(moved)
            result["nodes"][node] = {"fraction": [float(value) for value in moved[order]],
                                     "seconds_per_coulomb": [float(value) for value in np.asarray(entry["seconds_per_coulomb"])[order]],
                                     "derived_from": source}

    at, nominal, indices = response(LINEARITY_NODE, 1.0)
    nominal = dict(zip(indices, nominal - zero_delay))
    ratios = {}
    for share in LINEARITY_SHARES:
        checked_at, delay, checked = response(LINEARITY_NODE, share)
        ratios[share] = np.array([(value - zero_delay[index]) / share / nominal[index] for value, index in zip(delay, checked)])
    largest = max(abs(value) for value in nominal.values())
    result["linearity"] = {
        "node": LINEARITY_NODE,
        "fraction": [float(value) for value in checked_at],
        "half": [float(value) for value in ratios[0.5]],
        "double": [float(value) for value in ratios[2.0]],
        "nominal": [float(nominal[index] / charge) for index in checked],
        "zero": [float(value) for value in zero_delay[zero_order] / largest],
        "zero_fraction": [float(value) for value in zero_fraction[zero_order]],
    }
    return result


def linearity_error(result):
    """Largest |ratio - 1| of the half- and double-charge responses where the nominal response is above
    RESPONSE_FLOOR of its largest."""
    linearity = result["linearity"]
    ratios = np.asarray([linearity["half"], linearity["double"]], dtype=float)
    node = result.get("nodes", {}).get(linearity["node"])
    if "nominal" in linearity:
        nominal = np.abs(np.asarray(linearity["nominal"], dtype=float))
    elif node:
        # without its own nominal run the node's ISF is read at the linearity fractions
        nominal = np.abs(np.interp(linearity["fraction"], node["fraction"], node["seconds_per_coulomb"], period=1.0))
    else:
        raise measure.MeasureError(f"no nominal response of {linearity['node']} for the linearity points")
    largest = max(nominal.max(initial=0.0), np.abs(node["seconds_per_coulomb"]).max() if node else 0.0)
    if ratios.ndim != 2 or ratios.shape[1] != nominal.size or nominal.size == 0:
        raise measure.MeasureError("the linearity points and the nominal response differ in number")
    if not (np.all(np.isfinite(ratios)) and np.all(np.isfinite(nominal)) and largest > 0):
        raise measure.MeasureError("a linearity ratio or nominal response is not a finite number")
    strong = nominal > RESPONSE_FLOOR * largest
    if not strong.any():
        raise measure.MeasureError("no linearity point has a nominal response above the floor")
    return float(np.abs(ratios[:, strong] - 1).max())


def main():
    corner = spice.corner(sys.argv[1] if len(sys.argv) > 1 else "tt")
    where = spice.ROOT / "build" / "runs" / "isf"
    points = [(3, 31, 1030), (3, 7, 736)]
    for setting, band, code in points:
        folder = where / f"setting{setting}_band{band}_code{code}"
        result = ring_isf(corner, setting, band, code, folder)
        (folder / "isf.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"# ring ISF at {corner.name}, setting {setting}, band {band}, code {code}, "
              f"{result['steps_a_cycle']} steps a cycle, kick {result['charge'] * 1e15:.3f} fC")
        print(f"frequency_ghz = {result['frequency'] / 1e9:.4f}")
        for node, values in result["nodes"].items():
            sensitivity = np.asarray(values["seconds_per_coulomb"])
            print(f"{node}: rms {np.sqrt(np.mean(sensitivity ** 2)):.4g} s/C, mean {sensitivity.mean():.4g} s/C, "
                  f"min {sensitivity.min():.4g} at {values['fraction'][int(sensitivity.argmin())]:.3f}, "
                  f"max {sensitivity.max():.4g} at {values['fraction'][int(sensitivity.argmax())]:.3f}")
        print(f"linearity_error = {linearity_error(result):.4f}")
        zero = np.abs(result["linearity"]["zero"]).max()
        print(f"zero_kick_share = {zero:.4f}" + ("" if zero < ZERO_LIMIT else f" # above the limit of {ZERO_LIMIT:g}"))
        for run in ("frequency", "settle", "nodes", "linearity"):
            for path in sorted((folder / run).rglob("*.cpu")):
                print(f"cpu {run} {path.parent.relative_to(folder)}: {float(path.read_text()):.1f} s")


if __name__ == "__main__":
    main()
