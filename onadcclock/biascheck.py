"""Start-up and unit current of the bias, with a threshold offset on each of its devices."""

import re

import numpy as np

from onadcclock import spice

BIAS = spice.ROOT / "blocks" / "bias.sp"
# the start-up has let go once its kick device passes less than this and the resistor holds this much,
# and the bias has settled once nbias moves less than this over the last 20 ns. a high-current seed
# at fast and hot takes 300 ns to settle, so the run lasts 400 ns after the ramp
RELEASED_A = 10e-9
RUNNING_V = 0.1
SETTLED_V = 2e-3
SETTLE = 400e-9
# the print step, which ngspice also takes as the largest step without this, held the run to 0.1 ns; 1 ns gave
# the same figures to 0.1 uV and 0.01 pA at seeds 1 and 27, tt, for a twelfth of the time, and 5 ns failed
# on a time step too small in the start-up
MAX_STEP = 1e-9


def device_count(text=None):
    text = BIAS.read_text() if text is None else text
    return sum(1 for line in text.splitlines() if line.startswith("N"))


def offsets(seed, sigma=0.015, count=None):
    """Threshold offsets in volts, one a device in file order, from a fixed seed."""
    count = device_count() if count is None else count
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def bias_subckt(name, seed=None, sigma=0.015, probe=False, text=None):
    """The bias under another name, with delvtrand on every device (none without a seed).
    With probe, the start-up's kick device feeds its drain through the ammeter vinject."""
    text = BIAS.read_text() if text is None else text
    if not re.search(r"(?m)^\.subckt bias vdd vss nbias pbias\s*$", text) or not re.search(r"(?m)^\.ends\b", text):
        raise spice.SimulationError(f"{BIAS.name} holds no .subckt bias vdd vss nbias pbias ... .ends")
    if device_count(text) == 0:
        raise spice.SimulationError(f"{BIAS.name} holds no device")
    shifts = offsets(seed, sigma, device_count(text)) if seed is not None else np.zeros(device_count(text))
    lines, index = [], 0
    for line in text.splitlines():
        if line.startswith(".subckt bias "):
            line = f".subckt {name} " + line.split(None, 2)[2]
        elif line.startswith("N"):
            words = line.partition("$")[0].split()
            if len(words) < 6 or not re.fullmatch(r"[np]mos_\w+", words[5]):
                raise spice.SimulationError(f"{BIAS.name}: not a device line: {line!r}")
            if probe and words[0] == "Nkick":
                lines.append(f"vinject {words[1]} injected 0")
                words[1] = "injected"
            line = " ".join(words) + f" delvtrand={shifts[index]:.6f}"
            index += 1
        lines.append(line)
    if probe and not any(line.startswith("vinject") for line in lines):
        raise spice.SimulationError(f"{BIAS.name} has no start-up device Nkick to probe")
    return "\n".join(lines) + "\n"


def start_deck(corner, seed=None, sigma=0.015, ramp=1e-9):
    name = "bias_nominal" if seed is None else f"bias_seed{seed}"
    stop = ramp + SETTLE
    window = f"from={stop - 20e-9:.4g} to={stop:.4g}"
    half = corner.vdd / 2
    lines = [
        f"bias start-up, {ramp:g} s supply ramp",
        bias_subckt(name, seed, sigma, probe=True),
        f"vsupply vdd 0 pwl(0 0 {ramp:g} {corner.vdd})",
        f"vhalf half 0 pwl(0 0 {ramp:g} {half})",
        f"xbias vdd 0 nbias pbias {name}",

        # one unit on each output, drains at mid-supply
        "Nnload nloaddrain nbias 0 0 nmos_lvt l=100n nfin=2",
        "vnload half nloaddrain 0",
        "Npload ploaddrain pbias vdd vdd pmos_lvt l=100n nfin=2",
        "vpload ploaddrain half 0",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "nloaddrain", "ploaddrain")],

        ".options cshunt=1e-17",
        f".tran {min(max(ramp / 10, 0.1e-9), 0.5e-9):.3g} {stop:.4g} 0 {MAX_STEP:g} uic",
        f".meas tran unit_current avg i(vnload) {window}",
        f".meas tran pbias_current avg i(vpload) {window}",
        f".meas tran resistor_voltage avg v(xbias.tail) {window}",
        f".meas tran injection avg i(v.xbias.vinject) {window}",
        f".meas tran kick avg v(xbias.kick) {window}",
        f".meas tran ripple pp v(nbias) {window}",
        f".meas tran supply_current avg i(vsupply) {window}",
    ]
    return "\n".join(lines)


def bias_start(corner, where, seed=None, sigma=0.015, ramp=1e-9):
    """Ramp the supply from 0 V and report whether the bias runs with its start-up let go.
    corner: a spice.Corner or a name of spice.corners(); seed None gives the bias without offsets.
    Currents in A (unit_current from nbias, pbias_current from pbias, bias_current drawn by the bias alone)."""
    if isinstance(corner, str):
        corner = spice.corner(corner)
    tag = "nominal" if seed is None else f"seed{seed}"
    name = f"start_{corner.name}_{tag}_{ramp:g}".replace("-", "m")
    want = ("unit_current", "pbias_current", "resistor_voltage", "injection", "kick", "supply_current", "ripple")
    found = spice.values(spice.run(start_deck(corner, seed, sigma, ramp), name, where, corner, want=want))
    return judged({key: found[key] for key in want}, name)


def judged(figures, name="start-up"):
    """The start-up decision and the currents from the measured figures of one start-up run."""
    missing = {"unit_current", "pbias_current", "resistor_voltage", "injection", "kick", "supply_current", "ripple"} - set(figures)
    if missing:
        raise spice.SimulationError(f"{name}: start-up figures missing: {', '.join(sorted(missing))}")
    if not all(np.isfinite(value) for value in figures.values()):
        raise spice.SimulationError(f"{name}: a start-up figure is not finite: {figures}")
    injection = abs(figures["injection"])
    started = injection < RELEASED_A and figures["resistor_voltage"] > RUNNING_V and figures["ripple"] < SETTLED_V
    return {
        "started": bool(started),
        "unit_current": abs(figures["unit_current"]),
        "pbias_current": abs(figures["pbias_current"]),
        "resistor_voltage": figures["resistor_voltage"],
        "injection": injection,
        "kick": figures["kick"],
        "ripple": figures["ripple"],
        "bias_current": abs(figures["supply_current"]) - abs(figures["pbias_current"]),
    }
