"""Device noise of the ring and of its control path, and the ring's sensitivity to its control voltages.

ngspice has no periodic noise analysis, so the ring's devices are frozen at bias points of one steady
cycle and each copy's drain current noise is found by .noise. The kit's model cards set no noise
parameters, so every flicker figure here is at the BSIM-CMG model's default coefficients."""

import importlib.util
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from onadcclock import decks, measure, spice

BOLTZMANN = 1.380649e-23
STEPS_A_CYCLE = 200
SENSITIVITY_STEPS_A_CYCLE = 100
CONTROL_STEP = 0.005
# ring runs side by side, each on one thread
WORKERS = 2
STEP_RETRIES = (1.0, 0.8, 0.64)
FIT_FROM, FIT_TO = 1e3, 1e9
FIT_TOLERANCE = 0.2
GRID_POINTS = 20
SUMS_TOLERANCE = 0.01
# the forced runs start from held phases and plates, and their frequency is read after this
FORCED_SETTLE = 1.5e-9
FORCED_STOP = 3e-9
VECTORS_A_FILE = 40

RING_DEVICE = re.compile(r"N[pn](inv|starve)[123]")
MIRROR_DEVICES = ("Ndiode", "Nmirror", "Npdiode")
STANDING = re.compile(r"n(copy|copyswitch|feed|feedswitch|diode|diodeswitch|standing)\d+")
SINKS = re.compile(r"[nr][cf]sink\d+(switch)?")

_osc = []
simulators = threading.Semaphore(WORKERS)


def simulate(deck, name, where, corner):
    with simulators:
        return spice.run(deck, name, where, corner)


def osc_bench():
    """benches/osc.py as a module, loaded once."""
    if not _osc:
        specification = importlib.util.spec_from_file_location("osc_bench", spice.ROOT / "benches" / "osc.py")
        module = importlib.util.module_from_spec(specification)
        specification.loader.exec_module(module)
        _osc.append(module)
    return _osc[0]


def thermal_current_psd(resistance, temp_celsius):
    """Single-sided current noise of a resistor, 4kT/R, in A^2/Hz."""
    return 4 * BOLTZMANN * (temp_celsius + 273.15) / resistance


def frequency_noise(current_psd, hz_per_amp):
    """Frequency noise in Hz^2/Hz of a current noise that moves the frequency by hz_per_amp."""
    return hz_per_amp ** 2 * np.asarray(current_psd, dtype=float)


def phase_noise(frequency_psd, offsets):
    """Single-sided phase noise in rad^2/Hz of a frequency noise in Hz^2/Hz.

    The phase is 2 pi times the integral of the frequency deviation, and the 2 pi cancels against
    the integral's 1 / (2 pi f), so no 2 pi is left."""
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets <= 0):
        raise ValueError("phase noise needs positive offset frequencies")
    return np.asarray(frequency_psd, dtype=float) / offsets ** 2


def fit_white_flicker(frequencies, spectrum, low=FIT_FROM, high=FIT_TO):
    """(white, flicker, worst relative error) of S(f) = white + flicker / f by least squares on the
    relative error, over the points from low to high."""
    frequencies, spectrum = np.asarray(frequencies, dtype=float), np.asarray(spectrum, dtype=float)
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    if inside.sum() < 3:
        raise ValueError(f"{int(inside.sum())} points from {low:g} to {high:g} Hz, 3 or more needed")
    f, s = frequencies[inside], spectrum[inside]
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise ValueError("the spectrum to fit has a point that is not positive and finite")
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)[0]

    # a term that comes out negative is dropped and the other refitted alone
    if white < 0 or flicker < 0:
        keep = 1 if white < 0 else 0
        value = np.linalg.lstsq(basis[:, [keep]], np.ones_like(f), rcond=None)[0][0]
        white, flicker = (0.0, value) if keep else (value, 0.0)
    worst = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return float(white), float(flicker), worst


def noise_grid(frequencies):
    """Start, stop and points a decade of the .noise sweep that covers the fit range and `frequencies`."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise ValueError("noise frequencies must be positive and finite")
    start = 10 ** np.floor(np.log10(min(frequencies.min(), FIT_FROM)) + 1e-9)
    stop = 10 ** np.ceil(np.log10(max(frequencies.max(), FIT_TO)) - 1e-9)
    return start, stop, GRID_POINTS


def grid_frequencies(start, stop, points):
    decades = int(round(np.log10(stop / start)))
    return start * 10 ** (np.arange(decades * points + 1) / points)


def at_frequencies(grid, spectrum, frequencies):
    """A spectrum on the sweep's grid read at other frequencies, by straight lines in log-log."""
    return np.exp(np.interp(np.log(frequencies), np.log(grid), np.log(np.maximum(spectrum, 1e-300))))


def noise_vector(element):
    """ngspice's name for an element's output noise density, from its flattened name
    (xdac.Ncopy1 gives onoise_n.xdac.ncopy1)."""
    *path, name = element.lower().split(".")
    return f"onoise_{name}" if not path else f"onoise_{name[0]}.{'.'.join(path)}.{name}"


def read_spectra(path, vectors, grid):
    """{vector: V^2/Hz on the grid} from one wrdata file of output noise densities in V/sqrt(Hz).

    A missing file, a column too many or too few, a frequency off the grid or a value that is
    not finite and non-negative raises SimulationError."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimulationError(f"no noise file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable noise table ({error})") from None
    if data.shape != (len(grid), 2 * len(vectors)):
        raise spice.SimulationError(f"{path}: a table of {data.shape[0]} by {data.shape[1]}, expected {len(grid)} by {2 * len(vectors)}")
    if not np.allclose(data[:, 0::2], np.asarray(grid)[:, None], rtol=1e-6):
        raise spice.SimulationError(f"{path}: frequencies off the sweep's grid")
    densities = data[:, 1::2]
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise spice.SimulationError(f"{path}: a noise density that is not finite and non-negative")
    return {vector: densities[:, index] ** 2 for index, vector in enumerate(vectors)}


def run_noise(lines, output, elements, name, where, corner, frequencies):
    """.noise of v(output) over a grid covering `frequencies`: (grid, {element: V^2/Hz}, total V^2/Hz).

    The deck runs the default sparse solver, since KLU breaks .noise."""
    start, stop, points = noise_grid(frequencies)
    grid = grid_frequencies(start, stop, points)
    vectors = [noise_vector(element) for element in elements]
    chunks = [vectors[index:index + VECTORS_A_FILE] for index in range(0, len(vectors), VECTORS_A_FILE)]
    control = [f"noise v({output}) vnoiseinput dec {points} {start:g} {stop:g} 1", "setplot noise1",
               f"wrdata {name}_total.txt onoise_spectrum"]
    control += [f"wrdata {name}_{index}.txt {' '.join(chunk)}" for index, chunk in enumerate(chunks)]
    deck = "\n".join([f"{name} noise", *lines, "vnoiseinput noiseinput 0 dc 0 ac 1", ".control", *control, ".endc"])
    where = Path(where)
    simulate(deck, name, where, corner)
    found = {}
    for index, chunk in enumerate(chunks):
        found.update(read_spectra(where / f"{name}_{index}.txt", chunk, grid))
    total = read_spectra(where / f"{name}_total.txt", ["onoise_spectrum"], grid)["onoise_spectrum"]
    return grid, {element: found[noise_vector(element)] for element in elements}, total


def held_copy(name, element, voltages, tail=""):
    """Lines of a copy of a two- or four-terminal element with every terminal held at its voltage
    and the current into its first terminal sensed by a 0 V source and a 1 V/A transresistance
    into the chain `tail`; returns (lines, the chain's new end)."""
    tag = name.lower()
    nets = [f"{tag}_{index}" for index in range(len(voltages))]
    lines = [f"v{tag}_hold0 {tag}_held 0 dc {voltages[0]:.9g}", f"v{tag}_sense {tag}_held {nets[0]} dc 0"]
    lines += [f"v{tag}_hold{index} {net} 0 dc {voltage:.9g}" for index, (net, voltage) in enumerate(zip(nets, voltages)) if index]
    lines.append(f"{name} {' '.join(nets)} {element}")
    end = f"{tag}_chain"
    lines.append(f"h{tag}_sense {end} {tail or 0} v{tag}_sense 1")
    return lines, end


def sensed_noise(copies, name, where, corner, frequencies):
    """Drain (first terminal) current noise of held copies, [(name, element, voltages)], in A^2/Hz on
    the grid: (grid, {name: spectrum}, total).

    Every copy's sensed current adds into one output, and ngspice's own spectrum of each device
    keeps them apart, since no copy's noise reaches another's terminals."""
    lines, tail = [], ""
    for copy, element, voltages in copies:
        more, tail = held_copy(copy, element, voltages, tail)
        lines += more
    return run_noise(lines, tail, [copy for copy, _, _ in copies], name, where, corner, frequencies)


def oscillator_devices():
    """{device: (drain, gate, source, bulk, model and size)} of the ring's inverter and starving devices."""
    _, lines = decks.subcircuit("oscillator")
    found = {}
    for line in lines:
        words = line.split("$")[0].split()
        if words and RING_DEVICE.fullmatch(words[0]):
            found[words[0]] = (*words[1:5], " ".join(words[5:]))
    if len(found) != 12:
        raise spice.SimulationError(f"blocks/oscillator.sp has {len(found)} inverter and starving devices, not 12")
    return found


def top_net(net):
    """The bench's name of an oscillator net."""
    if net == "vss":
        return "0"
    if net in ("vdd", "ctrl") or re.fullmatch(r"phase\d", net):
        return net
    return f"xoscillator.{net}"


def ring_nodes():
    return sorted({net for device in oscillator_devices().values() for net in device[:4]} - {"vss"})


def steady_ring(corner, setting, band, code, where, steps=STEPS_A_CYCLE, nodes=(), edit=None, stop=None):
    """A ring run of the osc bench at `steps` steps a cycle or more: (wave, rising edges of phase1, step).

    The step follows from a guessed frequency, and a run whose measured cycle has fewer steps is
    repeated at the measured frequency's step."""
    osc = osc_bench()
    where, guess = Path(where), osc.FIRST_GUESS
    save = ["phase1", *[node for node in nodes if node != "phase1"]]
    for attempt in range(3):
        step = 1 / guess / steps
        finish = stop or decks.RING_SETTLE + 3 / guess
        for index, factor in enumerate(STEP_RETRIES):
            deck = osc.ring_deck(setting, band, code, step * factor, finish, corner.vdd)
            deck = deck.replace("wrdata ring_wave.txt v(phase1) v(ctrl)",
                                f"wrdata ring_wave.txt {' '.join(f'v({top_net(node)})' for node in save)}")
            if edit:
                deck = edit(deck)
            folder = where / f"attempt{attempt}" / f"step{index}"
            try:
                simulate(deck, "ring", folder, corner)
                break
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error) or index == len(STEP_RETRIES) - 1:
                    raise
        table = spice.read_table(folder / "ring_wave.txt", save)
        if table["time"][-1] < finish * (1 - 1e-6):
            raise spice.SimulationError(f"the ring run in {folder} ended at {table['time'][-1]:.4g} s of {finish:.4g} s")
        rising = measure.edges(table["time"], table["phase1"], corner.vdd / 2)
        if rising.size < 4:
            raise spice.SimulationError(f"the ring run in {folder} has {rising.size} rising edges of phase1")
        period = rising[-1] - rising[-2]
        if period / (step * factor) >= steps * (1 - 1e-6):
            return table, rising, step * factor
        guess = 1.02 / period
    raise spice.SimulationError(f"no ring run at {steps} steps a cycle at setting {setting}, band {band}, code {code}")


def ring_bias_points(corner, setting, band, code, where, points=16):
    """Voltages of the ring's device terminals at `points` even fractions of its last steady cycle,
    counted from a rising crossing of phase1 at vdd/2, and the cycle's frequency."""
    nodes = ring_nodes()
    table, rising, _ = steady_ring(corner, setting, band, code, where, nodes=nodes)
    start, period = rising[-2], rising[-1] - rising[-2]
    fraction = np.arange(points) / points
    times = start + fraction * period
    voltages = {node: np.interp(times, table["time"], table[node]).tolist() for node in nodes}
    voltages["vss"] = [0.0] * points
    return {"frequency": float(1 / period), "fraction": fraction.tolist(), "voltages": voltages,
            "previous_frequency": float(1 / (rising[-2] - rising[-3]))}


def ring_device_noise(corner, bias_points, where, frequencies):
    """Drain current noise of each ring device frozen at each bias point, with its white and flicker
    fit over 1 kHz to 1 GHz. A point whose spectrum misses the fit by more than 20% keeps nan for
    both coefficients, and its worst error is in fit_error."""
    devices = oscillator_devices()
    voltages = bias_points["voltages"]
    count = len(bias_points["fraction"])
    copies = []
    for device, (*nets, element) in devices.items():
        for point in range(count):
            copies.append((f"{device}_{point}", element, [voltages[net][point] for net in nets]))
    grid, spectra, _ = sensed_noise(copies, "ringdevices", where, corner, frequencies)
    frequencies = np.asarray(frequencies, dtype=float)
    result = {}
    for device, (drain, _, source, _, _) in devices.items():
        entry = {"drain": drain, "source": source, "fraction": list(bias_points["fraction"]),
                 "white": [], "flicker": [], "spectra": [], "fit_error": []}
        for point in range(count):
            spectrum = spectra[f"{device}_{point}"]
            white, flicker, worst = fit_white_flicker(grid, spectrum)
            fits = worst <= FIT_TOLERANCE
            entry["white"].append(white if fits else float("nan"))
            entry["flicker"].append(flicker if fits else float("nan"))
            entry["fit_error"].append(worst)
            entry["spectra"].append(at_frequencies(grid, spectrum, frequencies).tolist())
        result[device] = entry
    return result


def block_elements(block, instance):
    """Flattened names of a block's noisy elements (transistors and resistors)."""
    _, lines = decks.subcircuit(block)
    names = []
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0][0].lower() in "nr":
            names.append(f"{instance}.{words[0]}")
    return names


def control_group(element):
    """The group of a control-path element's noise."""
    path, _, name = element.lower().rpartition(".")
    if not path:
        return "control_mirror" if element in MIRROR_DEVICES else "other"
    if path == "xbias":
        return "bias"
    if path == "xproportional":
        return "proportional"
    if path == "xfilter":
        return "filter"
    if path == "xdac":
        if STANDING.fullmatch(name):
            return "standing"
        if SINKS.fullmatch(name):
            return "dac"
    return "other"


def grouped(spectra, total, group_of, tolerance=SUMS_TOLERANCE):
    """{group: summed spectrum}; the groups must add up to the total within `tolerance`."""
    groups = {}
    for element, spectrum in spectra.items():
        name = group_of(element)
        groups[name] = groups.get(name, 0.0) + spectrum
    summed = sum(groups.values())
    worst = float(np.max(np.abs(summed / total - 1)))
    if worst > tolerance:
        raise spice.SimulationError(f"the noise groups add up to within {100 * worst:.2f}% of the total, not {100 * tolerance:g}%")
    return groups


def control_lines(setting, code, trim, q, hz_per_volt):
    """The control path at DC with the proportional path held in one state and the frequency deviation
    at fout. The ring's starving gates are left out, since at DC they draw no current."""
    _, oscillator = decks.subcircuit("oscillator")
    mirror = []
    for line in oscillator:
        words = line.split("$")[0].split()
        if words and (words[0] in MIRROR_DEVICES or words[0] == "cpgate"):
            mirror.append(" ".join("0" if word == "vss" else word for word in words))
    if len(mirror) != 4:
        raise spice.SimulationError("blocks/oscillator.sp lacks a control mirror device")
    ctrl_gain, pgate_gain = hz_per_volt
    return [
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} ctrl middle sinkgate dac",
        "xproportional vdd 0 q qb enable trim0 trim1 trim2 trim3 trim4 trim5 sinkgate pout proportional",
        "xfilter pout middle ctrl 0 filter",
        *mirror,
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl", "middle", "pout", "sinkgate")],
        f"vq q 0 {'{vdd}' if q else 0}",
        f"vqb qb 0 {0 if q else '{vdd}'}",
        *decks.coarse_lines(setting),
        *decks.code_lines(code),
        *decks.trim_lines(trim, enable=1),
        f"efrequency fout 0 poly(2) ctrl 0 pgate 0 0 {ctrl_gain:.9g} {pgate_gain:.9g}",
    ]


def control_elements():
    return [*MIRROR_DEVICES, *block_elements("bias", "xbias"), *block_elements("dac", "xdac"),
            *block_elements("proportional", "xproportional"), *block_elements("filter", "xfilter")]


def control_noise(corner, setting, band, code, trim, where, frequencies, ctrl_hz_per_volt, pgate_hz_per_volt):
    """The ring's frequency noise in Hz^2/Hz from its control path, by group.

    The proportional path switches at 250 MHz, far above these offsets, so its two states (q high
    with qb low, and the reverse) are solved at DC each and their spectra averaged. The band does not
    enter, because the ring's starving gates, the only band-dependent load on ctrl and pgate, are left out."""
    where = Path(where)
    elements = control_elements()
    frequencies = np.asarray(frequencies, dtype=float)

    def state(q):
        lines = control_lines(setting, code, trim, q, (ctrl_hz_per_volt, pgate_hz_per_volt))
        grid, spectra, total = run_noise(lines, "fout", elements, f"control_q{q}", where, corner, frequencies)
        return grid, grouped(spectra, total, control_group), total

    with ThreadPoolExecutor(WORKERS) as pool:
        states = list(pool.map(state, (1, 0)))
    grid = states[0][0]
    names = sorted(set(states[0][1]) | set(states[1][1]))
    result = {name: at_frequencies(grid, sum(found[1].get(name, 0.0) for found in states) / 2, frequencies).tolist()
              for name in names}
    grouped({name: np.asarray(values) for name, values in result.items()},
            at_frequencies(grid, (states[0][2] + states[1][2]) / 2, frequencies), lambda name: name)
    return result


def forced_edit(ctrl, pgate):
    """An edit of the ring deck that holds ctrl and pgate at ideal sources and takes the control
    mirror out of the oscillator, so only the sources set the starving gates."""
    ports, lines = decks.subcircuit("oscillator")
    body = [line for line in lines if not (line.split() and line.split()[0] in MIRROR_DEVICES)]
    subcircuit = "\n".join([f".subckt oscillator_forced {' '.join(ports)} pgate", *body, ".ends oscillator_forced"])

    def edit(deck):
        found = re.search(r"(?m)^(xoscillator .*) oscillator$", deck)
        if not found:
            raise spice.SimulationError("the ring deck has no oscillator instance")
        return deck.replace(found[0], "\n".join([subcircuit, f"{found[1]} pgate oscillator_forced",
                                                 f"vforcectrl ctrl 0 dc {ctrl:.9g}", f"vforcepgate pgate 0 dc {pgate:.9g}"]))

    return edit


def window_frequency(rising, start):
    inside = rising[rising >= start]
    if inside.size < 4:
        raise spice.SimulationError(f"{inside.size} rising edges after {start:.3g} s, 4 or more needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def ring_sensitivities(corner, setting, band, code, where, step=CONTROL_STEP):
    """The ring's frequency sensitivity to ctrl and to pgate in Hz/V, each from runs with both held
    by ideal sources at their mean over the free ring's last cycle and one moved by +-step.

    The held voltages carry none of the free ring's ripple, so the held run's frequency can sit a few
    percent from the free ring's; both are returned, with each slope's upward and downward halves."""
    where = Path(where)
    table, rising, _ = steady_ring(corner, setting, band, code, where / "free", nodes=["ctrl", "pgate"])
    last = (table["time"] >= rising[-2]) & (table["time"] <= rising[-1])
    ctrl, pgate = float(table["ctrl"][last].mean()), float(table["pgate"][last].mean())
    cases = {"held": (ctrl, pgate), "ctrl_up": (ctrl + step, pgate), "ctrl_down": (ctrl - step, pgate),
             "pgate_up": (ctrl, pgate + step), "pgate_down": (ctrl, pgate - step)}

    def frequency(name):
        _, edges, _ = steady_ring(corner, setting, band, code, where / name, steps=SENSITIVITY_STEPS_A_CYCLE,
                                  edit=forced_edit(*cases[name]), stop=FORCED_STOP)
        return window_frequency(edges, FORCED_SETTLE)

    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(cases, pool.map(frequency, cases)))
    slopes = {}
    for voltage in ("ctrl", "pgate"):
        up = (found[f"{voltage}_up"] - found["held"]) / step
        down = (found["held"] - found[f"{voltage}_down"]) / step
        slopes[voltage] = (up, down)
    return {"ctrl_hz_per_volt": (found["ctrl_up"] - found["ctrl_down"]) / (2 * step),
            "pgate_hz_per_volt": (found["pgate_up"] - found["pgate_down"]) / (2 * step),
            "frequency": found["held"],
            "free_frequency": float(1 / (rising[-1] - rising[-2])),
            "ctrl_up_down": list(slopes["ctrl"]), "pgate_up_down": list(slopes["pgate"]),
            "ctrl": ctrl, "pgate": pgate}


def cpu_seconds(where):
    """ngspice cpu seconds of the runs under a folder."""
    return sum(float(path.read_text()) for path in Path(where).rglob("*.cpu"))
