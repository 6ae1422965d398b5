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
import osc  # noqa: E402
from onadcclock import decks, measure, spice, tuning  # noqa: E402

WAVES = ["ref", "fb", "mid", "ctrl", "ring", "code", "supply", "early"]


def device_count(name):
    """Transistors under one subcircuit of blocks/, instances expanded."""
    _, lines = decks.subcircuit(name)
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


def full_deck(corner, setting, band, trim, held, edges_ref, stop, tmax, vvp, fine):
    """The pll on transistors with the integrator in Icarus, from reset, in one gear throughout."""
    vdd = corner.vdd
    vectors = "v(ref) v(fb) v(mid) v(ctrl) v(xpll.phase2) v(dac_code) i(vsupply) v(early)"
    lines = [
        "whole loop on transistors",
        *loop.transistor_netlist(corner, setting, band, trim, edges_ref, stop),
        f"vfine fine 0 {vdd if fine else 0:g}",
        f"vreset reset 0 pwl(0 0 {loop.PERIOD * 1.5:.4e} 0 {loop.PERIOD * 1.5 + 20e-12:.4e} {vdd:g})",
        f".model fbbits adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        "afbbits [fb] [fb_d] fbbits",
        *loop.integrator_lines(vvp, "fb_d", "early", "reset", "fine", vdd),
        *spice.ic_lines(held),
        ".options method=trap acct",
        loop.SHUNT,
        f".save {vectors}",
        f".tran {tmax:g} {stop:g} 0 {tmax:g}",
        ".control",
        "run",
        f"wrdata full_wave.txt {vectors}",
        ".endc",
    ]
    return "\n".join(lines)


def full_figures(corner, wave, text):
    """Phase error at every reference edge, its last stretch, the DAC code and the solver's step count."""
    half = corner.vdd / 2
    ref = measure.edges(wave["time"], wave["ref"], half)
    fb = measure.edges(wave["time"], wave["fb"], half)
    at, errors = measure.phase_errors(ref, fb)
    if errors.size < 20:
        raise measure.MeasureError(f"{errors.size} phase errors, fewer than the 20 of the last stretch")
    accepted = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    if not accepted:
        raise spice.SimulationError("the whole-loop log reports no accepted time points")
    return {"at": at, "errors": errors, "accepted_steps": int(accepted[1]),
            "phase_error_first_ps": float(errors[0] * 1e12), "phase_error_last_ps": float(errors[-1] * 1e12),
            "phase_error_last20_mean_ps": float(np.mean(errors[-20:]) * 1e12),
            "phase_error_last20_spread_ps": float(np.ptp(errors[-20:]) * 1e12),
            "code_first": float(wave["code"][0]), "code_last": float(wave["code"][-1])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=150, help="reference cycles to simulate")
    parser.add_argument("--steps", type=int, default=50, help="time steps a ring cycle at most")
    parser.add_argument("--gear", choices=["acquire", "lock"], default="acquire", help="the integrator's gear throughout")
    arguments = parser.parse_args()
    corner = spice.corner(arguments.corner)
    where = spice.ROOT / "build" / "loop_full" / corner.name
    where.mkdir(parents=True, exist_ok=True)
    target = loop.RATIO * loop.REFERENCE
    ring = osc.Case(corner, where / "ring")

    setting, _ = tuning.choose_setting(ring.frequency)
    band, _ = tuning.choose_band(ring.frequency, target, setting)
    points = [(ring.frequency(setting, band, code), ring.seen[setting, band, code][1]) for code in loop.CODES]
    table = loop.standin_currents(corner, where, setting, loop.CODES)
    fit, gain = loop.ring_fit(points, table, loop.CODES)
    fitted_code = float(np.interp(target, [hertz for _, hertz in fit], loop.CODES))
    preset, preset_code = loop.coarse_preset(fitted_code)
    ctrl0 = float(np.interp(preset_code, loop.CODES, [volts for _, volts in points]))
    frequencies = [hertz for _, hertz in fit]
    trim = loop.gain_trim((frequencies[-1] - frequencies[0]) / decks.DAC_TOP)

    vvp = loop.compile_integrator(where, preset)
    middle0 = ctrl0 + float(np.interp(preset_code, loop.CODES, [table[code][2] for code in loop.CODES])) * loop.filter_values(corner)["rsecond"]
    held = loop.held_at_start(corner, band, {"ctrl": ctrl0, "pout": middle0, "middle": middle0})
    tmax = 1 / target / arguments.steps
    first = full_deck(corner, setting, band, trim, held, [], loop.WARMUP, tmax, vvp, arguments.gear == "lock")
    spice.run(first, "first_pass", where / "first_pass", corner, minutes=30)
    wave = spice.read_table(where / "first_pass" / "full_wave.txt", WAVES)
    mid = measure.edges(wave["time"], wave["mid"], corner.vdd / 2)
    if mid.size < 2:
        raise measure.MeasureError("fewer than two mid edges in the first pass on transistors")
    start = mid[-1] - np.floor((mid[-1] - 0.3e-9) / loop.PERIOD) * loop.PERIOD
    edges_ref = decks.reference_edges(start - loop.DISPLACEMENT, loop.PERIOD, arguments.cycles + 1)
    stop = float(edges_ref[-1] + loop.PERIOD / 2)
    deck = full_deck(corner, setting, band, trim, held, edges_ref, stop, tmax, vvp, arguments.gear == "lock")

    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
    text = spice.run(deck, "loop_full", where, corner, minutes=600)
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.time() - started
    wave = spice.read_table(where / "full_wave.txt", WAVES)
    found = full_figures(corner, wave, text)
    summary = {
        "corner": corner.name, "setting": setting, "band": band, "preset": preset, "trim": trim, "gear": arguments.gear,
        "simulated_ns": stop * 1e9, "reference_cycles": arguments.cycles, "max_step_ps": tmax * 1e12, "devices": device_count("pll"),
        "cpu_minutes": (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60, "wall_minutes": wall / 60,
        **{key: value for key, value in found.items() if key not in ("at", "errors")},
    }
    (where / "summary.json").write_text(json.dumps(summary, indent=1))
    np.savetxt(where / "phase_error.txt", np.column_stack([found["at"], found["errors"]]))
    print(json.dumps(summary, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError) as error:
        print(f"loop-full failed: {error}", file=sys.stderr)
        sys.exit(1)
