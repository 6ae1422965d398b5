"""The whole loop on transistors from the settling run's preset start, with its cost."""

import argparse
import json
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop  # noqa: E402
from onadcclock import decks, measure, spice  # noqa: E402


def device_count(name, seen=None):
    """Transistors under one subcircuit of blocks/, instances expanded."""
    ports, lines = loop.subcircuit(name)
    total = 0
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0][0].lower() == "n":
            total += 1
        elif words[0][0].lower() == "x":
            total += device_count(words[-1])
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=150, help="reference cycles to simulate")
    parser.add_argument("--steps", type=int, default=50, help="time steps a ring cycle at most")
    arguments = parser.parse_args()
    corner = spice.corner(arguments.corner)
    where = spice.ROOT / "build" / "loop_full" / corner.name
    where.mkdir(parents=True, exist_ok=True)
    target = loop.RATIO * loop.REFERENCE

    band, _ = loop.choose_band(corner, where, target)
    codes = [0, 64, decks.DAC_UNITS]
    points = [loop.ring_point(corner, band, code, where) for code in codes]
    frequencies = [hertz for hertz, _ in points]
    preset = int(round(np.interp(target, frequencies, codes)))
    ctrl0 = float(np.interp(preset, codes, [volts for _, volts in points]))
    currents = loop.dc_currents(corner, where, 16, ctrl0)
    gain = (frequencies[-1] - frequencies[0]) / decks.DAC_UNITS / currents["dac_lsb"]
    trim = max(1, min(63, int(round(loop.BANDWIDTH * np.pi * loop.RATIO / gain / ((currents["ip_up"] + currents["ip_down"]) / 2)))))

    vvp = loop.compile_integrator(where, preset, 128, 1)
    state = spice.operating_point("\n".join(["loop operating point", *loop.transistor_netlist(corner, band, trim, preset, [], 1e-9, partial=True)]),
                                  "operating_point", where, corner)
    names = ["ctrl", "xpll.pout", *[f"xpll.xfilter.{net}" for net in loop.filter_nodes()]]
    state.update({name: ctrl0 for name in names})
    state.update({"xpll.phase1": 0.0, "xpll.phase2": corner.vdd, "xpll.phase3": 0.0})
    ring_period = 1 / target
    tmax = ring_period / arguments.steps
    first = loop.transistor_deck(corner, band, trim, preset, state, [], loop.WARMUP, tmax, vvp)
    spice.run(first, "first_pass", where, corner, minutes=30)
    wave = spice.read_table(where / "transistor_wave.txt", ["ref", "fb", "mid", "ctrl", "ring", "out", "supply", "q"])
    mid = measure.edges(wave["time"], wave["mid"], corner.vdd / 2)
    if mid.size < 2:
        raise measure.MeasureError("fewer than two mid edges in the first pass on transistors")
    start = mid[-1] - np.floor((mid[-1] - 0.3e-9) / loop.PERIOD) * loop.PERIOD
    edges_ref = decks.reference_edges(start - loop.DISPLACEMENT, loop.PERIOD, arguments.cycles + 1)
    stop = float(edges_ref[-1] + loop.PERIOD / 2)
    deck = loop.transistor_deck(corner, band, trim, preset, state, edges_ref, stop, tmax, vvp)
    deck = deck.replace(".options method=trap", ".options method=trap acct")

    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
    text = spice.run(deck, "loop_full", where, corner, minutes=600)
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.time() - started
    cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    accepted = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    wave = spice.read_table(where / "transistor_wave.txt", ["ref", "fb", "mid", "ctrl", "ring", "out", "supply", "q"])
    half = corner.vdd / 2
    ref = measure.edges(wave["time"], wave["ref"], half)
    fb = measure.edges(wave["time"], wave["fb"], half)
    at, errors = measure.phase_errors(ref, fb)
    summary = {
        "corner": corner.name, "band": band, "preset": preset, "trim": trim,
        "simulated_ns": stop * 1e9, "reference_cycles": arguments.cycles, "max_step_ps": tmax * 1e12,
        "accepted_steps": int(accepted[1]) if accepted else None, "devices": device_count("pll"),
        "cpu_minutes": cpu_minutes, "wall_minutes": wall / 60,
        "phase_error_first_ps": float(errors[0] * 1e12), "phase_error_last_ps": float(errors[-1] * 1e12),
        "phase_error_last20_spread_ps": float(np.ptp(errors[-20:]) * 1e12),
    }
    (where / "summary.json").write_text(json.dumps(summary, indent=1))
    np.savetxt(where / "phase_error.txt", np.column_stack([at, errors]))
    print(json.dumps(summary, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop-full failed: {error}", file=sys.stderr)
        sys.exit(1)
