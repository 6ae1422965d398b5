import math

import numpy as np
import pytest

from onadcclock import biascheck, spice

SMALL = """.subckt bias vdd vss nbias pbias
Nreference1 nbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit diode
Nfeed1 nbias core vdd vdd pmos_slvt l=100n nfin=8 $ feed
Rtail tail vss {6k*rfactor} $ resistor
Nkick core kick nbias vss nmos_lvt l=40n nfin=2 $ start-up
Cdecapn nbias vss {200f*cfactor}
cnbias nbias vss {cwire}
.ends
"""

RUNNING = {"unit_current": -9.6e-6, "pbias_current": 8.5e-6, "resistor_voltage": 0.235, "injection": -2e-12,
           "kick": 0.004, "supply_current": -160e-6, "ripple": 1e-6}


def device_offsets(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if line.startswith("N")]


def test_offsets_are_fixed_by_the_seed():
    first = biascheck.offsets(7, count=50)
    assert np.array_equal(first, biascheck.offsets(7, count=50))
    assert not np.allclose(first, biascheck.offsets(8, count=50))
    assert np.std(biascheck.offsets(7, sigma=0.015, count=4000)) == pytest.approx(0.015, rel=0.05)


def test_every_device_line_gets_its_offset_in_file_order():
    text = biascheck.bias_subckt("bias_seed3", seed=3, text=SMALL)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 3 and all("delvtrand=" in line for line in devices)
    assert device_offsets(text) == pytest.approx(biascheck.offsets(3, count=3), abs=1e-6)
    assert text.startswith(".subckt bias_seed3 vdd vss nbias pbias")
    assert "Rtail tail vss {6k*rfactor} $ resistor" in text.splitlines()


def test_the_block_gets_an_offset_on_every_device():
    text = biascheck.bias_subckt("bias_seed0", seed=0)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == biascheck.device_count() > 50
    assert all(" delvtrand=" in line for line in devices)
    assert device_offsets(text) == pytest.approx(biascheck.offsets(0), abs=1e-6)


def test_without_a_seed_every_offset_is_zero():
    assert device_offsets(biascheck.bias_subckt("bias_nominal", text=SMALL)) == [0.0, 0.0, 0.0]


def test_the_probe_puts_an_ammeter_in_the_kick_drain():
    text = biascheck.bias_subckt("bias_probe", probe=True, text=SMALL)
    assert "vinject core injected 0" in text
    assert any(line.startswith("Nkick injected kick nbias vss") for line in text.splitlines())


def test_a_missing_kick_device_raises():
    text = SMALL.replace("Nkick core kick nbias vss nmos_lvt l=40n nfin=2 $ start-up\n", "")
    with pytest.raises(spice.SimulationError, match="Nkick"):
        biascheck.bias_subckt("bias_probe", probe=True, text=text)


@pytest.mark.parametrize("text", [
    "",
    SMALL.replace(".subckt bias vdd vss nbias pbias", ".subckt bias vdd vss nbias"),
    SMALL.replace(".ends\n", ""),
    SMALL.replace("Nfeed1 nbias core vdd vdd pmos_slvt", "Nfeed1 nbias core vdd pmos_slvt"),
    SMALL.replace("nmos_lvt l=100n", "l=100n nmos_lvt"),
    "\n".join(line for line in SMALL.splitlines() if not line.startswith("N")),
])
def test_a_garbled_netlist_raises(text):
    with pytest.raises(spice.SimulationError):
        biascheck.bias_subckt("bias_seed1", seed=1, text=text)


def test_a_running_bias_is_started_with_positive_currents():
    result = biascheck.judged(dict(RUNNING))
    assert result["started"]
    assert result["unit_current"] == pytest.approx(9.6e-6)
    assert result["pbias_current"] == pytest.approx(8.5e-6)
    assert result["injection"] == pytest.approx(2e-12)
    assert result["bias_current"] == pytest.approx(151.5e-6)


@pytest.mark.parametrize("key, value", [
    ("injection", -20e-9),
    ("injection", 20e-9),
    ("resistor_voltage", 0.05),
    ("resistor_voltage", -0.2),
    ("ripple", 5e-3),
])
def test_a_stuck_or_ringing_bias_is_not_started(key, value):
    assert not biascheck.judged(RUNNING | {key: value})["started"]


def test_the_limits_sit_between_running_and_stuck():
    assert biascheck.judged(RUNNING | {"injection": 9e-9})["started"]
    assert not biascheck.judged(RUNNING | {"injection": 11e-9})["started"]
    assert biascheck.judged(RUNNING | {"resistor_voltage": 0.11})["started"]
    assert not biascheck.judged(RUNNING | {"resistor_voltage": 0.09})["started"]


@pytest.mark.parametrize("figures", [
    RUNNING | {"unit_current": math.nan},
    RUNNING | {"ripple": math.inf},
    {key: value for key, value in RUNNING.items() if key != "injection"},
    {},
])
def test_missing_or_not_finite_figures_raise(figures):
    with pytest.raises(spice.SimulationError):
        biascheck.judged(figures)


def test_the_start_up_run_caps_its_step_at_the_maximum_step_not_the_print_step():
    deck = biascheck.start_deck(spice.corner("tt"), seed=3)
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert tran == f".tran 1e-10 {1e-9 + biascheck.SETTLE:.4g} 0 {biascheck.MAX_STEP:g} uic"
