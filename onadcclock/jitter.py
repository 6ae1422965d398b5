"""Jitter by source: device noise through the ring's impulse sensitivity and the loop's linear form.

Every spectrum here is single-sided. A phase spectrum is in rad^2/Hz at the ring's output, a timing
spectrum in s^2/Hz, a frequency spectrum in Hz^2/Hz and a current spectrum in A^2/Hz. The figures
are estimates from simulated sensitivities and device noise, because ngspice's devices are silent in
transient and it has no periodic noise analysis."""

import math

import numpy as np

from onadcclock import devicenoise, model

BAND = (1e6, 125e6)
FREQUENCIES = np.logspace(5, math.log10(125e6), 161)
REPORTED = (1e5, 1e6, 1e7)
LABELS = {"ring_thermal": "ring devices, white", "ring_flicker": "ring devices, flicker",
          "control_mirror": "control diode, mirror and PMOS reference", "standing": "standing chain",
          "bias": "bias (nbias)", "dac": "DAC units", "proportional": "proportional path", "filter": "filter resistors",
          "other": "DAC sink-gate reference", "delta_sigma": "delta-sigma of the fine segment",
          "limit_cycle": "bang-bang limit cycle (deterministic)"}


class JitterError(ValueError):
    pass


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise JitterError(f"{what} is empty or not finite")
    return values


def phase_from_timing(timing_psd, carrier):
    """A timing spectrum into phase at the carrier: phi = 2 pi f0 tau."""
    return (2 * math.pi * carrier) ** 2 * _finite(timing_psd, "the timing spectrum")


def periodic_interpolation(fractions, values, at):
    """Values on a cycle, fractions in [0, 1), linearly interpolated at `at` with wrap-around."""
    fractions, values = _finite(fractions, "the fractions"), _finite(values, "the values")
    if fractions.size != values.size or fractions.size < 3:
        raise JitterError("a cycle needs three or more points with a value each")
    order = np.argsort(fractions % 1.0)
    fractions, values = fractions[order] % 1.0, values[order]
    return np.interp(np.asarray(at, float) % 1.0, fractions, values, period=1.0)


def device_timing(isf_nodes, device, frequencies):
    """A device's channel noise into the ring's timing, without the loop: (white, flicker) spectra in s^2/Hz.

    The channel current flows from drain to source, so its sensitivity is the drain node's less the
    source node's (a supply rail's is zero). White noise, cyclostationary with the bias, enters through
    the cycle's mean of h^2 times its density, and flicker through the square of the cycle's mean of h
    times the square root of its coefficient, since a slow noise sees only the sensitivity's mean."""
    fractions = _finite(device["fraction"], "the bias points")
    sensitivity = np.zeros(fractions.size)
    for node, sign in ((device["drain"], 1.0), (device["source"], -1.0)):
        if node in isf_nodes:
            entry = isf_nodes[node]
            sensitivity += sign * periodic_interpolation(entry["fraction"], entry["seconds_per_coulomb"], fractions)
    white = _finite(device["white"], "a white density")
    flicker = _finite(device["flicker"], "a flicker coefficient")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("a noise density is negative")
    frequencies = _finite(frequencies, "the offsets")
    omega = 2 * math.pi * frequencies
    white_part = np.mean(sensitivity ** 2 * white) / omega ** 2
    flicker_part = np.mean(sensitivity * np.sqrt(flicker)) ** 2 / frequencies / omega ** 2
    return white_part, flicker_part


def quantisation_current(fine_amps, frequencies, clock=model.REFERENCE):
    """First-order delta-sigma noise of the fine segment as a current at the middle node: a uniform error
    of one code (variance 1/12, single-sided density 2/(12 clock)), shaped by |1 - z^-1|^2 and held
    over each period."""
    frequencies = _finite(frequencies, "the offsets")
    shaping = (2 * np.sin(np.pi * frequencies / clock)) ** 2
    hold = np.sinc(frequencies / clock) ** 2
    return fine_amps ** 2 * 2 / (12 * clock) * shaping * hold


def rejection(loop, frequencies, jitter=model.SAMPLER_JITTER, delay=model.DETECTOR_DELAY):
    """|1 / (1 + L)|^2: how the closed loop passes a noise that enters ahead of the ring's integration."""
    return np.array([abs(1 / (1 + model.open_loop(loop, f, jitter, delay))) ** 2 for f in frequencies])


def integrate(frequencies, psd, band=BAND):
    """The integral of a spectrum over `band`, trapezoids on its log grid, the band's ends interpolated."""
    frequencies, psd = _finite(frequencies, "the offsets"), _finite(psd, "the spectrum")
    if frequencies.size != psd.size or np.any(np.diff(frequencies) <= 0):
        raise JitterError("offsets must rise, one a density")
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise JitterError(f"the spectrum covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    grid = np.unique(np.concatenate([[low, high], frequencies[(frequencies > low) & (frequencies < high)]]))
    logs = np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(psd, 1e-300)))
    values = np.exp(logs)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def rms_jitter(frequencies, phase_psd, carrier, band=BAND):
    """rms jitter in seconds from a phase spectrum over `band`."""
    return math.sqrt(integrate(frequencies, phase_psd, band)) / (2 * math.pi * carrier)


def level_dbc(phase_psd_at):
    """Single-sideband phase noise in dBc/Hz from a single-sided phase density: L = S_phi / 2."""
    return 10 * math.log10(phase_psd_at / 2) if phase_psd_at > 0 else -math.inf


def sources(loop, isf, device_noise, control, frequencies=FREQUENCIES, limit_cycle=0.0):
    """Every source's phase spectrum at the output, through the loop, and its rms jitter over BAND.

    `control` is {group: frequency spectrum in Hz^2/Hz at `frequencies`} from the control path's own
    .noise, whose transfer to the ring already holds the filter and the diode. `limit_cycle` is the
    bang-bang path's deterministic rms in seconds over BAND, from the noiseless event form."""
    carrier = isf["frequency"]
    passed = rejection(loop, frequencies)
    spectra = {}
    thermal = np.zeros(frequencies.size)
    flicker = np.zeros(frequencies.size)
    for name, device in device_noise.items():
        white_part, flicker_part = device_timing(isf["nodes"], device, frequencies)
        thermal += white_part
        flicker += flicker_part
    spectra["ring_thermal"] = phase_from_timing(thermal, carrier) * passed
    spectra["ring_flicker"] = phase_from_timing(flicker, carrier) * passed
    for group, psd in control.items():
        spectra[group] = devicenoise.phase_noise(psd, frequencies) * passed
    _, into_middle = zip(*(loop.filter.transfer(f) for f in frequencies))
    current = quantisation_current(loop.dac.fine, frequencies) * np.abs(np.asarray(into_middle)) ** 2
    spectra["delta_sigma"] = devicenoise.phase_noise(loop.gain_at_lock() ** 2 * current, frequencies) * passed
    shares = {name: rms_jitter(frequencies, psd, carrier) for name, psd in spectra.items()}
    shares["limit_cycle"] = float(limit_cycle)
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return {"carrier": carrier, "frequencies": frequencies, "spectra": spectra, "rms": shares, "total": total}


def limit_cycle_rms(errors, clock=model.REFERENCE, band=BAND):
    """rms in seconds, over `band`, of a phase error sampled once a reference cycle (fb less ref edges), from
    its spectrum: the bang-bang path's limit cycle in the noiseless event form is deterministic jitter."""
    errors = _finite(errors, "the phase errors")
    if errors.size < 64:
        raise JitterError(f"{errors.size} phase errors are too few for a spectrum")
    coefficients = np.fft.rfft(errors - errors.mean())
    offsets = np.fft.rfftfreq(errors.size, 1 / clock)
    power = np.abs(coefficients) ** 2 * 2 / errors.size ** 2
    if errors.size % 2 == 0:
        power[-1] /= 2
    inside = (offsets >= band[0]) & (offsets <= band[1])
    return math.sqrt(float(np.sum(power[inside])))
