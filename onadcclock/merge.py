"""Exact reduction of a block's netlist for the loop's long runs: devices that the run holds identical
are merged into one device of their summed fins.

A settling deck spends about 90% of its CPU evaluating devices, and most of the loop's devices are
repeated units whose terminals the run holds alike: the DAC's units that the code never switches,
the bias's parallel units, the trim units that the static trim lines select. Two rules merge them,
and both are exact for identical devices, because a transistor's currents and charges scale with
its fin count:

- parallel: devices of one model and length on the same four nets become one device whose fins are
  the sum of theirs;
- units: devices and resistors joined by inner nets, nets of the block that exactly two of their
  drains, sources and resistor ends use, with nothing else on them but their own wire capacitance (a
  sink, its switch and its source resistor, or a unit and its resistor on a drain net that its group
  shares, which becomes inner once the group is one unit). Units alike in models, lengths, fins, resistors, other nets
  and capacitance become one unit with k times the fins, 1/k times the resistance and k times the
  capacitance, since every copy's inner nets sit at the same voltages.

Static control ports (a DAC line that the run holds, a trim bit) are tied inside the block to a
supply port first, so the units that they select become alike. Nothing else is changed: every other
line of the block is kept as it stands, and mismatch runs never use this."""

import re
from collections import defaultdict
from dataclasses import dataclass, replace

from onadcclock import decks, spice


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple  # drain, gate, source, bulk
    model: str
    length: str
    fins: int


@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple
    value: str


@dataclass(frozen=True)
class Resistor:
    name: str
    nets: tuple
    value: str


def parse_device(line):
    words = line.split("$")[0].split()
    params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if len(words) < 6 or set(params) != {"l", "nfin"} or len(params) != len(words) - 6:
        raise spice.SimulationError(f"merge reads devices as 'Nname d g s b model l=.. nfin=..', not: {line.strip()}")
    fins = params["nfin"]
    if not fins.isdigit() or int(fins) < 1:
        raise spice.SimulationError(f"merge needs a whole fin count: {line.strip()}")
    return Device(words[0], tuple(words[1:5]), words[5], params["l"], int(fins))


def parse_capacitor(line):
    words = line.split("$")[0].split()
    if len(words) != 4 or not re.fullmatch(r"\{[^{}]+\}", words[3]):
        raise spice.SimulationError(f"merge reads capacitors as 'Cname a b {{value}}', not: {line.strip()}")
    return Capacitor(words[0], (words[1], words[2]), words[3])


def parse_resistor(line):
    """A resistor whose value is an expression in braces, or None for any other resistor line."""
    words = line.split("$")[0].split()
    if len(words) != 4 or not re.fullmatch(r"\{[^{}]+\}", words[3]):
        return None
    return Resistor(words[0], (words[1], words[2]), words[3])


def divided(value, factor):
    return value if factor == 1 else f"{{({value[1:-1]})/{factor}}}"


def scaled(value, factor):
    return value if factor == 1 else f"{{{factor}*({value[1:-1]})}}"


def device_line(device):
    return f"{device.name} {' '.join(device.nets)} {device.model} l={device.length} nfin={device.fins}"


def reduce(ports, devices, capacitors, others, resistors=()):
    """Merged devices, capacitors and resistors of one block; `others` are the nets that its other lines use."""
    devices, capacitors, resistors = list(devices), list(capacitors), list(resistors)
    while True:
        before = len(devices) + len(resistors)
        devices = merge_parallel(devices)
        devices, capacitors, resistors = merge_units(ports, devices, capacitors, resistors, others)
        if len(devices) + len(resistors) == before:
            return devices, capacitors, resistors


def merge_parallel(devices):
    groups = defaultdict(list)
    for device in devices:
        groups[device.nets, device.model, device.length].append(device)
    merged = []
    for device in devices:
        group = groups[device.nets, device.model, device.length]
        if group[0] is device:
            merged.append(replace(device, fins=sum(member.fins for member in group)))
    return merged


def merge_units(ports, devices, capacitors, resistors, others):
    """Units of devices and resistors joined by inner nets of their own, merged k to one."""
    elements = [*devices, *resistors]
    touches = defaultdict(list)
    for element in elements:
        for index, net in enumerate(element.nets):
            touches[net].append((element, index))
    on_net = defaultdict(list)
    for capacitor in capacitors:
        for net in capacitor.nets:
            on_net[net].append(capacitor)

    def inner(net):
        users = touches[net]
        if net in ports or net in others or len(users) != 2:
            return False
        if any(isinstance(element, Device) and index not in (0, 2) for element, index in users):
            return False
        return all(len(set(capacitor.nets)) == 2 and set(capacitor.nets) - {net} <= ports for capacitor in on_net[net])

    inner_nets = {net for net in touches if inner(net)}

    # units: elements joined through inner nets
    parent = {element.name: element.name for element in elements}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for net in inner_nets:
        first = touches[net][0][0].name
        for element, _ in touches[net][1:]:
            parent[root(element.name)] = root(first)
    members = defaultdict(list)
    for element in elements:
        members[root(element.name)].append(element)

    # a unit's signature, with its inner nets numbered in a fixed order; equal signatures are equal units
    def signature(unit):
        def key(element):
            size = element.fins if isinstance(element, Device) else element.value
            outer = tuple("*" if net in inner_nets else net for net in element.nets)
            return (type(element).__name__, getattr(element, "model", ""), getattr(element, "length", ""), str(size), outer)

        labels = {}
        shape = []
        for element in sorted(unit, key=key):
            for net in element.nets:
                if net in inner_nets and net not in labels:
                    labels[net] = f"#{len(labels)}"
            shape.append(key(element)[:4] + (tuple(labels.get(net, net) for net in element.nets),))
        loads = sorted((labels[net], next(other for other in capacitor.nets if other != net), capacitor.value)
                       for net in labels for capacitor in on_net[net])
        return tuple(shape), tuple(loads), tuple(labels)

    groups = defaultdict(list)
    for unit in members.values():
        if len(unit) < 2:
            continue
        shape, loads, nets = signature(unit)
        groups[shape, loads].append((unit, nets))
    drop, grown, drop_caps, grown_caps = set(), {}, set(), {}
    for found in groups.values():
        if len(found) < 2:
            continue
        (keep, keep_nets), *rest = found
        count = len(found)
        for unit, nets in rest:
            drop.update(element.name for element in unit)
            drop_caps.update(capacitor.name for net in nets for capacitor in on_net[net])
        for element in keep:
            grown[element.name] = (replace(element, fins=element.fins * count) if isinstance(element, Device)
                                   else replace(element, value=divided(element.value, count)))
        for net in keep_nets:
            for capacitor in on_net[net]:
                grown_caps[capacitor.name] = replace(capacitor, value=scaled(capacitor.value, count))
    devices = [grown.get(device.name, device) for device in devices if device.name not in drop]
    resistors = [grown.get(resistor.name, resistor) for resistor in resistors if resistor.name not in drop]
    capacitors = [grown_caps.get(capacitor.name, capacitor) for capacitor in capacitors if capacitor.name not in drop_caps]
    return devices, capacitors, resistors


def line_ties(setting, trim=None, held_lines=None):
    """Ties of the static lines inside the blocks ({block: {port: rail}}): the DAC's coarse-trim bits at
    `setting`, its sink lines in `held_lines` ({line: level}) on or off, and with `trim` the
    proportional path's trim bits."""
    rail = {1: "vdd", 0: "vss"}
    dac = {f"coarse{index}": rail[bit] for index, bit in enumerate(decks.bits(setting, 3))}
    dac.update({line: rail[on] for line, on in (held_lines or {}).items()})
    ties = {"dac": dac}
    if trim is not None:
        ties["proportional"] = {f"trim{index}": rail[bit] for index, bit in enumerate(decks.bits(trim, 6))}
    return ties


def merged_subcircuit(name, ties=None, new_name=None):
    """Block `name` of blocks/ reduced, as a subcircuit `new_name` with the original's ports; each port in
    `ties` is joined inside to the port it names, which the run must hold at the same level."""
    ports, lines = decks.subcircuit(name)
    return merged_text(name, ports, lines, ties, new_name)


def merged_text(name, ports, lines, ties=None, new_name=None):
    ties = dict(ties or {})
    for port, target in ties.items():
        if port not in ports or target not in ports or port == target:
            raise spice.SimulationError(f"merge: cannot tie {port} to {target} in {name}")
    new_name = new_name or f"{name}_merged"

    def tied(net):
        return ties.get(net, net)

    devices, capacitors, resistors, kept = [], [], [], []
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "n":
            device = parse_device(line)
            devices.append(replace(device, nets=tuple(tied(net) for net in device.nets)))
        elif kind == "c":
            capacitor = parse_capacitor(line)
            capacitors.append(replace(capacitor, nets=tuple(tied(net) for net in capacitor.nets)))
        elif kind == "r" and (resistor := parse_resistor(line)):
            resistors.append(replace(resistor, nets=tuple(tied(net) for net in resistor.nets)))
        else:
            kept.append(" ".join(tied(word) for word in words))
    others = {word for line in kept for word in line.split()[1:]}
    inner = set(ports) - set(ties)
    devices, capacitors, resistors = reduce(inner, devices, capacitors, others, resistors)
    body = ([device_line(device) for device in devices] + [f"{c.name} {' '.join(c.nets)} {c.value}" for c in capacitors]
            + [f"{r.name} {' '.join(r.nets)} {r.value}" for r in resistors] + kept)
    return "\n".join([f".subckt {new_name} {' '.join(ports)}",
                      f"* {name} merged by onadcclock/merge.py: {len(devices)} devices", *body, f".ends {new_name}"])


def device_count(text):
    return sum(1 for line in text.split("\n") if line[:1] in "Nn")


PLL_BLOCKS = ("bias", "detector", "sampler", "proportional", "dac", "oscillator", "prescaler", "divider", "buffer")


def merged_pll(ties=None):
    """The loop of blocks/pll.sp as subcircuit pll_merged, each block merged with its own ties
    ({block: {port: port}}), and the merged blocks' subcircuits before it."""
    ties = ties or {}
    unknown = set(ties) - set(PLL_BLOCKS)
    if unknown:
        raise spice.SimulationError(f"merge: no block {sorted(unknown)} in the loop")
    text = (spice.ROOT / "blocks" / "pll.sp").read_text()
    body = re.search(r"(?ims)^\.subckt\s+pll\s+(.*?)^\.ends", text)
    if not body:
        raise spice.SimulationError("blocks/pll.sp holds no .subckt pll")
    lines = re.sub(r"\n\+", " ", body[1]).split("\n")
    out = [f".subckt pll_merged {lines[0]}"]
    used = set()
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1] in PLL_BLOCKS:
            used.add(words[-1])
            words[-1] = f"{words[-1]}_merged"
            line = " ".join(words)
        out.append(line)
    if used != set(PLL_BLOCKS):
        raise spice.SimulationError(f"merge: blocks/pll.sp instantiates {sorted(used)}, not {sorted(PLL_BLOCKS)}")
    blocks = [merged_subcircuit(block, ties.get(block)) for block in PLL_BLOCKS]
    return "\n".join([*blocks, *out, ".ends pll_merged"])


def nets_of(text):
    """Nets of the devices and capacitors in subcircuit text, with subcircuit names as a prefix path
    left to the caller."""
    nets = set()
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0][0] in "NnCc" and not words[0].startswith("."):
            nets.update(words[1:5] if words[0][0] in "Nn" else words[1:3])
    return nets
