import cmath
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, measure, model  # noqa: E402

# closed forms of the Loop model document, section Closed forms

# the ripple filter at tt (blocks/filter.sp) with a diode of 460 ohm
TT = dict(rfirst=12.5e3, cfirst=600e-15, rsecond=750.0, csecond=6.1e-12, control_ohms=460.0)


def two_poles(rfirst, cfirst, rsecond, csecond, control_ohms):
    """Poles of 1 / (s^2 C1 C2 R1 R3 + s (C1 R1 + C1 R3 + C2 R3) + 1), R3 = Rsecond + 1/gm (Loop model, Closed forms)."""
    r3 = rsecond + control_ohms
    a, b = cfirst * csecond * rfirst * r3, cfirst * rfirst + cfirst * r3 + csecond * r3
    root = math.sqrt(b * b - 4 * a)
    return (-b + root) / (2 * a), (-b - root) / (2 * a)


def flat_loop(ratio=30, ip=5e-6, kf=50e12, filter_values=None, lock_step=1, fine=13e-9):
    values = filter_values or dict(rfirst=1.0, cfirst=1e-15, rsecond=1.0, csecond=1e-15, control_ohms=1.0)
    target = ratio * model.REFERENCE
    ring = model.Ring([(1e-6, target - kf * 1e-7), (1.2e-6, target + kf * 1e-7)])
    return model.Loop(ratio, model.Filter(**values), ring, model.Dac(2e-6, 16 * fine, fine), ip, ip, lock_step=lock_step)


def test_filter_step_response_matches_the_two_pole_closed_form():
    filt = model.Filter(**TT)
    p1, p2 = two_poles(**TT)
    assert sorted(filt.poles) == pytest.approx(sorted([p1, p2]), rel=1e-9)
    state = filt.settled(0.0, 0.0)
    step, elapsed = 1e-6, 0.0
    for span in (0.5e-9, 2e-9, 5e-9, 20e-9, 60e-9):
        state, integral = filt.advance(state, step, 0.0, span - elapsed)
        expected = 1 - (p2 * math.exp(p1 * span) - p1 * math.exp(p2 * span)) / (p2 - p1)
        assert filt.diode(state) / step == pytest.approx(expected, rel=1e-9, abs=1e-12)
        elapsed = span
    # the integral over one span from rest
    state, integral = filt.advance(filt.settled(0.0, 0.0), step, 0.0, 10e-9)
    t = 10e-9
    expected = t - (p2 * math.expm1(p1 * t) / p1 - p1 * math.expm1(p2 * t) / p2) / (p2 - p1)
    assert integral / step == pytest.approx(expected, rel=1e-9)


def test_filter_settles_to_the_input_currents_and_its_transfer_is_one_at_dc():
    filt = model.Filter(**TT)
    assert filt.diode(filt.settled(2e-6, -3e-6)) == pytest.approx(-1e-6, rel=1e-12)
    into_in, into_middle = filt.transfer(1.0)
    assert abs(into_in) == pytest.approx(1, rel=1e-6) and abs(into_middle) == pytest.approx(1, rel=1e-6)
    # the middle node's path has the first section's zero, so it passes more at the poles than the input's
    into_in, into_middle = filt.transfer(20e6)
    assert abs(into_middle) > abs(into_in)
    p1, p2 = two_poles(**TT)
    s = 2j * math.pi * 20e6
    assert into_in == pytest.approx(1 / ((1 - s / p1) * (1 - s / p2)), rel=1e-9)


def test_proportional_crossover_follows_the_hand_formula():
    for ip in (2.5e-6, 5e-6):
        loop = flat_loop(ip=ip)
        fu = ip * 50e12 / (math.pi * 30)
        found = model.figures(loop, delay=0.0, integral=False)
        assert found["crossover"] == pytest.approx(fu, rel=5e-3)
        assert found["fu"] == pytest.approx(fu, rel=1e-9)
        # a first-order loop: bandwidth equals the crossover and the margin is 90 degrees
        assert found["bandwidth"] == pytest.approx(fu, rel=1e-2)


def test_the_ring_is_a_pure_integrator_and_the_integral_path_adds_its_zero():
    loop = flat_loop()
    for frequency in (1e5, 1e6, 1e7):
        gain = model.open_loop(loop, frequency, delay=0.0, integral=False)
        assert math.degrees(cmath.phase(gain)) == pytest.approx(-90, abs=0.1)
        ratio = model.open_loop(loop, frequency, delay=0.0) / gain
        zero = model.integral_zero(loop)
        assert math.degrees(cmath.phase(ratio)) == pytest.approx(-math.degrees(math.atan(zero / frequency)), abs=0.05)
        assert abs(ratio) == pytest.approx(math.hypot(1, zero / frequency), rel=1e-6)
    assert model.figures(loop, delay=0.0, integral=False)["phase_margin"] == pytest.approx(90, abs=0.2)


def test_integral_zero_follows_the_bang_bang_gain():
    # ramp = lsb step / 1024 sqrt(2/pi) / (2 pi jitter); zero = ramp pi / Ip / 2 pi
    loop = flat_loop(ip=4.6e-6, fine=13.2e-9)
    lsb = loop.dac.lsb()
    expected = lsb / 1024 * math.sqrt(2 / math.pi) / (2 * math.pi * 1e-12) * math.pi / 4.6e-6 / (2 * math.pi)
    assert model.integral_zero(loop) == pytest.approx(expected, rel=1e-12)
    assert model.integral_zero(loop, jitter=2e-12) == pytest.approx(expected / 2, rel=1e-12)
    assert model.integral_zero(flat_loop(ip=4.6e-6, fine=13.2e-9, lock_step=2)) == pytest.approx(2 * expected, rel=1e-12)


def h1_loop():
    """ss of the design review (H1): fu 3.05 MHz, poles at 10 and 21 MHz, the zero at fu / 4."""
    w1, w2 = 2 * math.pi * 10e6, 2 * math.pi * 21e6
    total, product = 1 / w1 + 1 / w2, 1 / (w1 * w2)
    rfirst, r3 = 15e3, 1474.0
    a = rfirst + r3
    cfirst = (total + math.sqrt(total * total - 4 * a * product / rfirst)) / (2 * a)
    csecond = product / (cfirst * rfirst * r3)
    values = dict(rfirst=rfirst, cfirst=cfirst, rsecond=r3 - 574.0, csecond=csecond, control_ohms=574.0)
    ip = 3.05e6 * math.pi * 30 / 50e12
    loop = flat_loop(ip=ip, filter_values=values)
    # the jitter that puts the zero at fu / 4
    ramp = 3.05e6 / 4 * 2 * math.pi * ip / math.pi
    jitter = loop.dac.lsb() / 1024 * math.sqrt(2 / math.pi) / (2 * math.pi * ramp)
    return loop, jitter


def test_h1_case_phase_margin():
    loop, jitter = h1_loop()
    assert [round(pole / 1e6, 3) for pole in sorted(loop.filter.pole_hz())] == [10.0, 21.0]
    found = model.figures(loop, jitter=jitter, delay=2e-9)
    assert found["zero_ratio"] == pytest.approx(0.25, rel=1e-6)
    assert 48 <= found["phase_margin"] <= 51
    alone = model.figures(loop, jitter=jitter, delay=2e-9, integral=False)
    assert 63 <= alone["phase_margin"] <= 66
    # the delay takes margin, it does not add it
    assert model.figures(loop, jitter=jitter, delay=0.0)["phase_margin"] > found["phase_margin"]


def test_gain_trim_rule():
    assert model.gain_trim(0.725e6, 30) == 22
    assert model.gain_trim(0.725e6, 16) == 12
    assert model.gain_trim(1.45e6, 30) == 11
    assert model.gain_trim(1e3, 30) == decks.TRIM_TOP
    with pytest.raises(model.ModelError):
        model.gain_trim(0.0, 30)
    with pytest.raises(model.ModelError):
        model.gain_trim(-0.7e6, 30)


def test_sideband_at_one_half_is_the_held_square_wave():
    loop = flat_loop(filter_values=TT)
    level, offset = model.sideband(loop, 512)
    assert offset == pytest.approx(model.REFERENCE / 2)
    # a fine unit toggled every cycle: fundamental (4 / pi)(I / 2) held over a period
    amplitude = 4 / math.pi * loop.dac.fine / 2
    _, into_middle = loop.filter.transfer(offset)
    deviation = 50e12 * amplitude * abs(into_middle) / abs(1 + model.open_loop(loop, offset))
    assert level == pytest.approx(20 * math.log10(deviation / (2 * offset)), abs=1e-6)
    # a pattern of one pulse in 256 cycles puts its worst tone far lower than one unit's full swing would
    low, where = model.sideband(loop, 4)
    assert where == pytest.approx(model.REFERENCE / 256) or where > model.REFERENCE / 256
    with pytest.raises(model.ModelError):
        model.sideband(loop, 0)


def test_ring_and_dac_tables():
    ring = model.Ring([(2e-6, 7.6e9), (1e-6, 7.4e9), (1.5e-6, 7.52e9)])
    assert ring.frequency(1.25e-6) == pytest.approx(7.46e9)
    assert ring.gain(1.9e-6) == pytest.approx(0.08e9 / 0.5e-6)
    assert ring.gain(0.5e-6) == pytest.approx(0.12e9 / 0.5e-6)
    assert ring.current(7.46e9) == pytest.approx(1.25e-6)
    with pytest.raises(model.ModelError):
        model.Ring([(1e-6, 7.4e9), (2e-6, 7.3e9)])
    with pytest.raises(model.ModelError):
        model.Ring([(1e-6, 7.4e9)])
    dac = model.Dac(10e-6, 160e-9, 10e-9)
    assert dac.current(decks.COARSE_UNITS, decks.FINE_UNITS) == pytest.approx(10e-6)
    assert dac.current(decks.COARSE_UNITS - 1, decks.FINE_UNITS) == pytest.approx(10e-6 - 160e-9)
    assert dac.current(0, 0) == pytest.approx(10e-6 - 91 * 160e-9 - 32 * 10e-9)
    assert dac.code(dac.current(48, 16)) == pytest.approx(48 * 16 + 16)
    with pytest.raises(model.ModelError):
        model.Dac(10e-6, -1e-9, 10e-9)


def corner_parameters():
    """A small parameter set of the model bench's form: one band a ratio at setting 3."""
    top, middle = decks.DAC_TOP, 744
    parameters = {
        "corner": "tt", "reference_hz": 250e6,
        "filter": {"rfirst": 12.5e3, "cfirst": 600e-15, "rsecond": 750.0, "csecond": 6.1e-12},
        "chosen_setting": 3,
        "settings": {str(s): {"dc": [[0, 0.40, 20e-6, -20e-6 + 4.0e-6], [middle, 0.41, 20e-6, -20e-6 + 14e-6],
                                     [top, 0.42, 20e-6, -0.0]],
                              "coarse_unit_a": 211e-9, "fine_unit_a": 13.2e-9, "ip_up_a": 211e-9, "ip_down_a": 211e-9,
                              "dac_lsb_a": 13.2e-9} for s in range(decks.SETTINGS)},
        "ring": [], "bands": {}, "trim_ip": {},
        "divider": {"fb_delay_s": 30e-12, "mid_delay_s": 30e-12, "edge_s": 20e-12, "interval_periods": 15, "ratio": 30},
        "decision_point_s": 0.5e-12,
    }
    for ratio in range(16, 31, 2):
        band = decks.BANDS - 1 if ratio == 30 else ratio
        centre = ratio * 250e6
        for code, amps, volts in ((0, 4.0e-6, 0.40), (middle, 14e-6, 0.41), (top, 20e-6, 0.42)):
            parameters["ring"].append({"setting": 3, "band": band, "code": code, "amps": amps, "ctrl_v": volts,
                                       "hz": centre + (amps - 14e-6) * 0.725e6 * top / 16e-6})
        parameters["bands"][str(ratio)] = band
        trim = model.gain_trim(0.725e6, ratio)
        parameters["trim_ip"][str(trim)] = [trim * 211e-9, trim * 211e-9]
    return parameters


def test_corner_loop_builds_the_trimmed_loop():
    loop, trim, points = model.corner_loop(corner_parameters(), 30)
    assert trim == 22 and loop.ratio == 30 and loop.notes["band"] == 31
    assert loop.ip == pytest.approx(22 * 211e-9)
    assert loop.gain_at_lock() == pytest.approx(0.725e6 * decks.DAC_TOP / 16e-6)
    assert loop.filter.rout == pytest.approx(750 + 0.02 / 16e-6)
    ends = model.code_ends(loop, points)
    assert ends["code0"] == pytest.approx(ends["full"])


@pytest.mark.parametrize("garble", ["no_band", "no_trim", "negative_current", "falling_ring", "no_setting", "no_top"])
def test_garbled_parameters_fail(garble):
    parameters = copy.deepcopy(corner_parameters())
    if garble == "no_band":
        del parameters["bands"]["30"]
    elif garble == "no_trim":
        parameters["trim_ip"].pop("22")
    elif garble == "negative_current":
        parameters["trim_ip"]["22"] = [-1e-6, 4e-6]
    elif garble == "falling_ring":
        for entry in parameters["ring"]:
            if entry["band"] == 31 and entry["code"] == decks.DAC_TOP:
                entry["hz"] = 7.0e9
    elif garble == "no_setting":
        del parameters["settings"]["3"]
    elif garble == "no_top":
        parameters["ring"] = [entry for entry in parameters["ring"] if not (entry["band"] == 31 and entry["code"] == decks.DAC_TOP)]
    with pytest.raises((model.ModelError, KeyError)):
        model.corner_loop(parameters, 30)


def held_loop(ratio, ring_hz, ip=1e-15, kf=1e9, fb_delay=0.0):
    values = dict(rfirst=1.0, cfirst=1e-16, rsecond=1.0, csecond=1e-16, control_ohms=1.0)
    ring = model.Ring([(1e-6, ring_hz - kf * 1e-7), (1.2e-6, ring_hz + kf * 1e-7)])
    dac = model.Dac(1.1e-6, 160e-9, 10e-9)
    return model.Loop(ratio, model.Filter(**values), ring, dac, ip, ip, fb_delay=fb_delay, code_delay=0.0)


def test_latch_duty_is_the_sawtooth_and_holds_at_a_wrong_multiple():
    period = model.PERIOD
    # fb at twice the reference: the latch is set at each reference edge and reset by the first fb edge after it
    for offset in (0.3, 0.1, 0.45):
        loop = held_loop(30, 2 * 30 * model.REFERENCE)
        edges = offset * period + period * np.arange(400)
        run = model.simulate(loop, edges, 48, edges[-1] + offset * period, reset_until=math.inf, start_code=(91, 32))
        expected = (0.5 - offset % 0.5) % 0.5
        steady = model.latch_duty(run.ref, run.fb, edges[1], edges[-1])
        assert steady == pytest.approx(expected, abs=2e-3)
        assert abs(2 * steady - 1) > 0.05
    # at the right multiple the duty follows the phase: 1 - offset
    loop = held_loop(30, 30 * model.REFERENCE)
    edges = 0.3 * period + period * np.arange(400)
    run = model.simulate(loop, edges, 48, edges[-1], reset_until=math.inf, start_code=(91, 32))
    assert model.latch_duty(run.ref, run.fb, edges[1], edges[-1]) == pytest.approx(0.7, abs=2e-3)


def test_latch_duty_of_given_edges():
    period = 4e-9
    ref = period * np.arange(10)
    fb = ref + 1e-9
    assert model.latch_duty(ref, fb, ref[1], ref[-1]) == pytest.approx(0.25)
    assert model.latch_duty(fb, ref + period, ref[1], ref[-1]) == pytest.approx(0.75)


def test_proportional_loop_pulls_a_phase_step_in_at_its_crossover():
    fu = 1e6
    kf = 50e12
    ip = fu * math.pi * 30 / kf
    loop = held_loop(30, 30 * model.REFERENCE, ip=ip, kf=kf)
    period = model.PERIOD
    first_mid = 15 / (30 * model.REFERENCE)
    edges = first_mid - 100e-12 + period * np.arange(60)
    # the ring starts at the target, so only the phase step remains
    start = loop.ring.current(30 * model.REFERENCE)
    loop.dac = model.Dac(start, 1e-15, 1e-15)
    run = model.simulate(loop, edges, 48, edges[-1], reset_until=math.inf, start_code=(91, 32))
    at, errors = measure.phase_errors(run.ref, run.fb)
    assert errors[2] < 0
    ratio = errors[20] / errors[5]
    assert ratio == pytest.approx((1 - 2 * math.pi * fu * period) ** 15, rel=0.1)


def test_integrator_in_the_event_form_pulls_a_frequency_error_in():
    loop, _, _ = model.corner_loop(corner_parameters(), 30)
    balance = model.gear_balance(loop, after=4e-6)
    assert balance["locked_before"]
    assert balance["returns"] == 0
    assert all(0.25 <= share <= 0.75 for share in balance["shares"])
    # the lock point lies half a period from the reference edges, and the phase errors must not wrap there
    errors = balance["errors"]
    assert errors.size > 1000
    assert np.abs(errors).max() < model.PERIOD / 4 and np.abs(np.diff(errors)).max() < 50e-12


def test_corner_report_prints_every_row_for_every_ratio():
    rows = model.corner_report(corner_parameters())
    named = [name for name, _, _ in rows if name]
    assert named.count("bandwidth_mhz") == 8 * 3 and named.count("phase_margin_deg") == 8 * 3
    assert named.count("integral_zero_ratio") == 8 and named.count("gear_returns") == 8
    assert named.count("ds_sideband_dbc") == 1
    values = {name: value for name, value, _ in rows if name}
    assert 3 < values["bandwidth_mhz"] < 6 and values["phase_margin_deg"] > 55
    assert values["ds_sideband_dbc"] < -45 and 1 / 256 <= values["ds_sideband_fraction"] <= 0.5
    # the fourfold proportional current of a mirror slip takes the bandwidth out of its row
    slipped = copy.deepcopy(corner_parameters())
    slipped["trim_ip"] = {code: [4 * up, 4 * down] for code, (up, down) in slipped["trim_ip"].items()}
    bandwidths = [value for name, value, _ in model.corner_report(slipped) if name == "bandwidth_mhz"]
    assert min(bandwidths) > 6


def test_corner_report_needs_every_ratio():
    parameters = copy.deepcopy(corner_parameters())
    del parameters["bands"]["24"]
    with pytest.raises(model.ModelError):
        model.corner_report(parameters)
