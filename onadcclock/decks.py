"""Pieces of the bench decks: code lines, the reference driver, the forward path."""

import re
from pathlib import Path

import numpy as np

from onadcclock import spice

DAC_UNITS = 127
BANDS = 32
SETTINGS = 8
# the setting that the trim rule chooses at tt
NOMINAL_SETTING = 3
EDGE = 20e-12
# the ring's frequency still rises by 2% over the first 5 ns after its start from the operating point
RING_SETTLE = 5e-9

REFERENCE_DRIVER = """.subckt refdriver vdd vss in out
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
cmid mid vss {cwire}
.ends refdriver
"""


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def level_sources(names, levels, supply="vdd"):
    """Static code lines held at a rail by the bench."""
    lines = []
    for name, level in zip(names, levels):
        lines.append(f"v{name} {name} 0 {{{supply}}}" if level else f"v{name} {name} 0 0")
    return lines


def band_lines(band):
    return level_sources([f"band{index}" for index in range(5)], bits(band, 5))


def divide_lines(ratio):
    if ratio % 2 or not 16 <= ratio <= 30:
        raise ValueError(f"N = {ratio} is not an even ratio from 16 to 30")
    return level_sources(["m0", "m1", "m2"], bits(ratio // 2 - 8, 3))


def trim_lines(trim, enable=1):
    return level_sources([f"trim{index}" for index in range(6)] + ["enable"], bits(trim, 6) + [enable])


def coarse_lines(setting):
    if not 0 <= setting < SETTINGS:
        raise ValueError(f"coarse-trim setting {setting} outside 0 to {SETTINGS - 1}")
    return level_sources([f"coarse{index}" for index in range(3)], bits(setting, 3))


def code_lines(code):
    if not 0 <= code <= DAC_UNITS:
        raise ValueError(f"DAC code {code} outside 0 to {DAC_UNITS}")
    return level_sources([f"t{index}" for index in range(DAC_UNITS)], [int(code > index) for index in range(DAC_UNITS)])


def code_ports():
    return " ".join(f"t{index}" for index in range(DAC_UNITS))


def pwl_clock(rising, period, stop, vdd, name="refsource"):
    """A clock with 20 ps edges from a list of rising-edge times, high for half of each period."""
    points = [(0.0, 0.0)]
    for edge in rising:
        fall = edge + period / 2
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
    points = [(time, level) for time, level in points if time <= stop]
    text = " ".join(f"{time:.12e} {vdd * level:g}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


def reference_edges(start, period, count, step_at=None, stepped_period=None):
    """Rising edges of the reference, with an optional change of period at a given edge."""
    times, now = [], start
    for index in range(count):
        times.append(now)
        now += stepped_period if step_at is not None and index >= step_at else period
    return np.asarray(times)


def forward_netlist(band, code, ratio=30, dividers=True, setting=NOMINAL_SETTING, merged=False):
    """Bias, DAC, filter, ring, prescaler, divider and buffer, with the DAC as the ring's control.

    The standing current enters ctrl and the DAC's units the filter's middle node, as in the loop;
    the filter's input has no proportional path on it. With `merged` the bias and the DAC, whose
    code and coarse lines the run holds, are merged into one device for each set of alike units
    (onadcclock/merge.py), which is exact and leaves no single unit to probe."""
    from onadcclock import merge

    blocks = []
    if merged:
        ties = merge.line_ties(setting, held_codes={unit: int(code > unit) for unit in range(DAC_UNITS)})
        blocks = [merge.merged_subcircuit("bias"), merge.merged_subcircuit("dac", ties["dac"])]
    suffix = "_merged" if merged else ""
    lines = [
        *blocks,
        "vsupply vdd 0 {vdd}",
        f"xbias vdd 0 nbias pbias bias{suffix}",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {code_ports()} ctrl middle dac{suffix}",
        "xfilter pout middle ctrl 0 filter",
        "xoscillator vdd 0 ctrl band0 band1 band2 band3 band4 phase1 phase2 phase3 oscillator",
        "xbuffer vdd 0 phase3 clk_out buffer",
        "cload clk_out 0 20f",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl", "middle", "pout", "phase1", "phase2", "phase3")],
        *band_lines(band),
        *coarse_lines(setting),
        *divide_lines(ratio),
        *code_lines(code),
    ]
    if dividers:
        lines += [
            "xprescaler vdd 0 phase1 prescaled prescaledb prescaler",
            "xdivider vdd 0 prescaled phase2 m0 m1 m2 fb mid divider",
            "cfb fb 0 2f",
            "cmid mid 0 2f",
            *[f"c{net} {net} 0 {{cwire}}" for net in ("prescaled", "prescaledb")],
        ]
    return lines


def run_forward(corner, band, code, stop, save, where, step=1e-12, name="forward", setting=NOMINAL_SETTING):
    """A transient of the forward path started from its operating point, its bias and DAC merged.

    The dividers' dynamic nodes have no operating point, so the rest of the path is
    solved without them and the transient starts from that state with uic, the
    dividers' nodes at 0 V and the ring kicked."""
    where = Path(where)
    state = spice.operating_point("\n".join([f"{name} operating point", *forward_netlist(band, code, dividers=False, setting=setting, merged=True)]),
                                  f"{name}_op", where, corner)
    kick = {"phase1": 0.0, "phase2": corner.vdd, "phase3": 0.0}
    lines = [
        f"{name} band {band} code {code} setting {setting}",
        *forward_netlist(band, code, setting=setting, merged=True),
        *spice.ic_lines({**{node: value for node, value in state.items() if node not in kick}, **kick}),
        ".options method=trap",
        f".tran {step:g} {stop:g} 0 {step:g} uic",
        ".control",
        "run",
        f"wrdata {name}_wave.txt {' '.join(f'v({net})' for net in save)}",
        ".endc",
    ]
    spice.run("\n".join(lines), name, where, corner)
    return spice.read_table(where / f"{name}_wave.txt", save)


def subcircuit(name):
    text = (spice.ROOT / "blocks" / f"{name}.sp").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not body:
        raise spice.SimulationError(f"blocks/{name}.sp holds no .subckt {name}")
    lines = re.sub(r"\n\+", " ", body[1]).split("\n")
    return lines[0].split(), lines[1:]


def inner_nets(name):
    """The nets of a block's transistors that are not its ports."""
    ports, lines = subcircuit(name)
    inner = {word for line in lines if line[:1].lower() == "n" for word in line.split("$")[0].split()[1:4]}
    return sorted(inner - set(ports))


def control_standin():
    """The oscillator's devices on ctrl, whose gates load it, with the ring side held at mid-rail.

    The behavioural oscillator stands in for the ring, so these keep the control node's
    transistor load (the diode sets the node's voltage, the mirrors its capacitance)."""
    ports, lines = subcircuit("oscillator")
    kept = []
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() not in "nc":
            continue
        if words[0][0].lower() == "n" and len(words) >= 6 and words[2] == "ctrl":
            drain, source, bulk = (net if net in ("ctrl", "vdd", "vss") else "standin_drain" if index == 0 else "vss"
                                   for index, net in enumerate((words[1], words[3], words[4])))
            kept.append(" ".join([words[0], drain, "ctrl", source, bulk, *words[5:]]))
        elif words[0][0].lower() == "c" and "ctrl" in words[1:3]:
            kept.append(" ".join(words))
    if not any(line.split()[1] == "ctrl" and line.split()[0][0].lower() == "n" for line in kept):
        raise spice.SimulationError("blocks/oscillator.sp has no diode-connected device on ctrl")
    return "\n".join([".subckt control_standin vdd vss ctrl standin_drain", *kept, ".ends control_standin"])


def headroom_from(found):
    try:
        vsd, vdssat = found["unit_vsd"], found["unit_vdssat"]
    except KeyError as missing:
        raise spice.SimulationError(f"the headroom run printed no {missing.args[0]}") from None
    if not (np.isfinite(vsd) and np.isfinite(vdssat)) or vdssat <= 0:
        raise spice.SimulationError(f"the headroom run printed unusable values: vsd {vsd}, vdssat {vdssat}")
    return float(vsd - vdssat)
