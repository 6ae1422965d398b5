import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import devicenoise, spice  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
FREQUENCIES = np.logspace(3, 9, 13)


# sensing chain

@needs_ngspice
def test_resistor_current_noise_is_4kt_over_r_single_sided_at_the_corner_temperature(tmp_path):
    # the hot corner, so that noise at 25 C would miss by a third
    corner = spice.corner("ss")
    resistance = 10e3
    grid, spectra, total = devicenoise.sensed_noise([("Rheld", "10k", [0.3, 0.0])], "resistor", tmp_path, corner, FREQUENCIES)
    expected = 4 * 1.380649e-23 * (corner.temp + 273.15) / resistance
    assert corner.temp == pytest.approx(125)
    assert spectra["Rheld"] == pytest.approx(np.full(grid.size, expected), rel=0.005)
    assert total == pytest.approx(spectra["Rheld"], rel=1e-6)
    assert devicenoise.thermal_current_psd(resistance, corner.temp) == pytest.approx(expected, rel=1e-9)


@needs_ngspice
def test_held_copies_stay_apart_in_one_run(tmp_path):
    corner = spice.corner("tt")
    copies = [("Rlow", "1k", [0.2, 0.0]), ("Rhigh", "100k", [0.7, 0.1])]
    _, spectra, total = devicenoise.sensed_noise(copies, "pair", tmp_path, corner, FREQUENCIES)
    assert spectra["Rlow"] == pytest.approx(devicenoise.thermal_current_psd(1e3, corner.temp), rel=0.005)
    assert spectra["Rhigh"] == pytest.approx(devicenoise.thermal_current_psd(100e3, corner.temp), rel=0.005)
    assert total == pytest.approx(spectra["Rlow"] + spectra["Rhigh"], rel=1e-6)


# white and flicker fit

def test_fit_returns_known_white_and_flicker():
    frequencies = np.logspace(3, 9, 61)
    white, flicker = 3e-22, 2e-17
    found = devicenoise.fit_white_flicker(frequencies, white + flicker / frequencies)
    assert found[0] == pytest.approx(white, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-6)
    assert found[2] < 1e-6


def test_fit_keeps_to_its_range_and_reports_a_misfit():
    frequencies = np.logspace(2, 10, 81)
    spectrum = 1e-22 + 1e-18 / frequencies
    spectrum[frequencies > 1.5e9] *= 100
    white, flicker, worst = devicenoise.fit_white_flicker(frequencies, spectrum)
    assert (white, flicker) == pytest.approx((1e-22, 1e-18), rel=1e-6)
    assert worst < 1e-6
    steep = 1e-22 + 1e-10 / frequencies ** 2
    assert devicenoise.fit_white_flicker(frequencies, steep)[2] > devicenoise.FIT_TOLERANCE


def test_fit_refuses_a_spectrum_that_is_not_positive():
    frequencies = np.logspace(3, 9, 13)
    spectrum = np.full(frequencies.size, 1e-22)
    spectrum[4] = np.nan
    with pytest.raises(ValueError):
        devicenoise.fit_white_flicker(frequencies, spectrum)


# grouping

@needs_ngspice
def test_two_resistors_group_into_their_known_noise(tmp_path):
    corner = spice.corner("tt")
    first, second = 1e3, 4e3
    lines = ["Rfirst out 0 1k", "Rsecond out 0 4k"]
    grid, spectra, total = devicenoise.run_noise(lines, "out", ["Rfirst", "Rsecond"], "two", tmp_path, corner, FREQUENCIES)
    groups = devicenoise.grouped(spectra, total, {"Rfirst": "one", "Rsecond": "two"}.get)
    kt4 = 4 * 1.380649e-23 * (corner.temp + 273.15)
    share = second / (first + second)
    assert groups["one"] == pytest.approx(np.full(grid.size, kt4 * first * share ** 2), rel=0.005)
    assert groups["two"] == pytest.approx(np.full(grid.size, kt4 * second * (1 - share) ** 2), rel=0.005)
    with pytest.raises(spice.SimulationError, match="add up"):
        devicenoise.grouped({"Rfirst": spectra["Rfirst"]}, total, lambda name: "one")


def test_control_path_elements_fall_into_their_groups():
    cases = {"Ndiode": "control_mirror", "Npdiode": "control_mirror", "xbias.Rtail": "bias", "xbias.Nreference3": "bias",
             "xdac.Ncopy2": "standing", "xdac.Nfeedswitch12": "standing", "xdac.Ndiodeswitch15": "standing",
             "xdac.Nstanding27": "standing", "xdac.Ncsink40": "dac", "xdac.Ncsink40switch": "dac", "xdac.Rfsink3": "dac",
             "xdac.Nreference1": "other", "xproportional.Nsink1": "proportional", "xfilter.Rfirst": "filter"}
    assert {name: devicenoise.control_group(name) for name in cases} == cases


def test_every_control_element_has_an_own_noise_vector():
    elements = devicenoise.control_elements()
    assert len(elements) == len(set(elements))
    assert devicenoise.noise_vector("xdac.Ncopy1") == "onoise_n.xdac.ncopy1"
    assert devicenoise.noise_vector("Ndiode") == "onoise_ndiode"


# conversion to frequency and phase noise

@needs_ngspice
def test_current_noise_into_a_known_sensitivity_gives_k_squared_s_i(tmp_path):
    corner = spice.corner("tt")
    hz_per_amp = 3e12
    lines, chain = devicenoise.held_copy("Rsource", "20k", [0.35, 0.0])
    lines.append(f"efrequency fout 0 {chain} 0 {hz_per_amp:g}")
    grid, _, total = devicenoise.run_noise(lines, "fout", ["Rsource"], "converted", tmp_path, corner, FREQUENCIES)
    expected = devicenoise.frequency_noise(devicenoise.thermal_current_psd(20e3, corner.temp), hz_per_amp)
    assert expected == pytest.approx(hz_per_amp ** 2 * 4 * 1.380649e-23 * (corner.temp + 273.15) / 20e3, rel=1e-9)
    assert total == pytest.approx(np.full(grid.size, expected), rel=0.005)


def test_phase_noise_of_a_frequency_tone_is_s_f_over_f_squared():
    # a frequency deviation of amplitude A at fm carries A^2 / 2 single-sided, and its phase, 2 pi times
    # the integral, a tone of amplitude A / fm
    rate, offset, amplitude = 1e9, 1e6, 2e5
    time = np.arange(200000) / rate
    deviation = amplitude * np.cos(2 * np.pi * offset * time)
    phase = 2 * np.pi * np.cumsum(deviation) / rate
    phase -= phase.mean()
    measured = 2 * np.mean(phase * np.sin(2 * np.pi * offset * time))
    assert measured ** 2 / 2 == pytest.approx(devicenoise.phase_noise(amplitude ** 2 / 2, offset), rel=0.01)


def test_phase_noise_refuses_zero_offset():
    with pytest.raises(ValueError):
        devicenoise.phase_noise([1.0], [0.0])


# broken output

def test_a_missing_noise_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="no noise file"):
        devicenoise.read_spectra(tmp_path / "absent.txt", ["onoise_r1"], FREQUENCIES)


@pytest.mark.parametrize("garble", ["nan", "negative", "columns", "grid", "text"])
def test_a_garbled_noise_file_raises(tmp_path, garble):
    rows = np.column_stack([FREQUENCIES, np.full(FREQUENCIES.size, 1e-12)])
    if garble == "nan":
        rows[3, 1] = np.nan
    elif garble == "negative":
        rows[3, 1] = -1e-12
    elif garble == "columns":
        rows = rows[:, :1]
    elif garble == "grid":
        rows[3, 0] *= 1.1
    path = tmp_path / "noise.txt"
    np.savetxt(path, rows)
    if garble == "text":
        lines = path.read_text().split("\n")
        lines[3] = lines[3].split()[0] + " garbled"
        path.write_text("\n".join(lines))
    with pytest.raises(spice.SimulationError):
        devicenoise.read_spectra(path, ["onoise_r1"], FREQUENCIES)
