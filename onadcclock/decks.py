"""Pieces of the bench decks: code lines, the reference driver, the forward path."""

import re
from pathlib import Path

import numpy as np

from onadcclock import spice

# segmented integral DAC: a code counts fine units, 16 to a coarse unit
COARSE_UNITS = 91
FINE_UNITS = 32
FINE_PER_COARSE = 16
DAC_TOP = COARSE_UNITS * FINE_PER_COARSE + FINE_UNITS
BANDS = 32
SETTINGS = 8
TRIM_TOP = 63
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


def segments(code):
    """Coarse and fine codes of a DAC code, with the fine code near the middle of its range."""
    if not 0 <= code <= DAC_TOP:
        raise ValueError(f"DAC code {code} outside 0 to {DAC_TOP}")
    coarse = min(COARSE_UNITS, max(0, (code - FINE_PER_COARSE // 2) // FINE_PER_COARSE))
    return coarse, code - coarse * FINE_PER_COARSE


def sink_levels(coarse, fine):
    """Levels of the DAC's lines ({line: 0 or 1}); a line at 1 turns its sink unit on, which lowers the code."""
    if not (0 <= coarse <= COARSE_UNITS and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"DAC segments {coarse}, {fine} outside 0 to {COARSE_UNITS} and 0 to {FINE_UNITS}")
    levels = {f"c{index}": int(coarse <= index) for index in range(COARSE_UNITS)}
    levels.update({f"f{index}": int(fine <= index) for index in range(FINE_UNITS)})
    return levels


def code_levels(code):
    """Line levels of a DAC code, or of a (coarse, fine) pair."""
    return sink_levels(*code) if isinstance(code, tuple) else sink_levels(*segments(code))


def code_name(code):
    """A DAC code, or a (coarse, fine) pair, as a word for folder and deck names."""
    return f"{code[0]}_{code[1]}" if isinstance(code, tuple) else str(code)


def code_lines(code):
    levels = code_levels(code)
    return level_sources(list(levels), list(levels.values()))


def code_ports():
    return " ".join([*(f"c{index}" for index in range(COARSE_UNITS)), *(f"f{index}" for index in range(FINE_UNITS))])


def pwl_clock(rising, period, stop, vdd, name="refsource"):
    """A clock with 20 ps edges from a list of rising-edge times, high for half of each period."""
    points = [(0.0, 0.0)]
    for edge in rising:
        fall = edge + period / 2
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
    points = [(time, level) for time, level in points if time <= stop]
    text = " ".join(f"{time:.12e} {vdd * level:g}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


def trapezoid_clock(name, delay, period, edge, level, start=0.0):
    """A periodic clock from a behavioural source: rising at delay + k period over `edge` (a share of
    the period), high until half a period after the rise and falling over `edge`, low before delay.
    Seen from `start`, so that a restarted run continues the clock.

    A pulse or PWL source sets a breakpoint at every corner, and ngspice cuts its step to a tenth
    after each one; this source sets none, and the run keeps to its maximum step."""
    if not period > 0 or not 0 < edge < 0.5:
        raise ValueError("the period must be positive and the edge a share of the period under one half")
    since = f"(time{start - delay:+.12e})"
    share = f"({since}/{period:.12e}-floor({since}/{period:.12e}))"
    shape = f"max(0,min(1,min({share}/{edge:.6g},({0.5 + edge:.6g}-{share})/{edge:.6g})))"
    return f"b{name} {name} 0 v={level}*u{since}*{shape}"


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
        ties = merge.line_ties(setting, held_lines=code_levels(code))
        blocks = [merge.merged_subcircuit("bias"), merge.merged_subcircuit("dac", ties["dac"])]
    suffix = "_merged" if merged else ""
    lines = [
        *blocks,
        "vsupply vdd 0 {vdd}",
        f"xbias vdd 0 nbias pbias bias{suffix}",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {code_ports()} ctrl middle sinkgate dac{suffix}",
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


def sink_units():
    """The DAC's sink devices in port order, coarse first, as (device, line)."""
    return [*((f"ncsink{index}", f"c{index}") for index in range(COARSE_UNITS)),
            *((f"nfsink{index}", f"f{index}") for index in range(FINE_UNITS))]


def sink_headroom_lines(instance="xdac"):
    """Control lines that print each sink's drain-source voltage and saturation voltage."""
    lines = []
    for device, line in sink_units():
        unit = device[1:]
        lines += [f"let vds_{line} = v({instance}.{unit}drain) - v({instance}.{unit}source)",
                  f"let vdsat_{line} = @n.{instance}.{device}[vdssat]",
                  f"print vds_{line} vdsat_{line}"]
    return lines


def sink_headroom(found):
    """The smallest margin of a sink's drain-source voltage over its saturation voltage, in V."""
    margins = []
    for _, line in sink_units():
        try:
            vds, vdsat = found[f"vds_{line}"], found[f"vdsat_{line}"]
        except KeyError as missing:
            raise spice.SimulationError(f"the headroom run printed no {missing.args[0]}") from None
        if not (np.isfinite(vds) and np.isfinite(vdsat)) or vdsat <= 0:
            raise spice.SimulationError(f"the headroom run printed unusable values for {line}: vds {vds}, vdsat {vdsat}")
        margins.append(vds - vdsat)
    return float(min(margins))
