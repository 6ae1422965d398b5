import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_full  # noqa: E402
from onadcclock import decks  # noqa: E402
from onadcclock.measure import MeasureError  # noqa: E402
from onadcclock.spice import Corner, SimulationError  # noqa: E402

CORNER = Corner("tt", "tt", 0.7, 25, {})
LOG = "Total analysis time (seconds) = 1\nAccepted timepoints = 12345\n"


def test_device_count_expands_the_pll():
    oscillator = loop_full.device_count("oscillator")
    dac = loop_full.device_count("dac")
    assert oscillator > 0 and dac >= 2 * (decks.COARSE_UNITS + decks.FINE_UNITS)
    assert loop_full.device_count("pll") > oscillator + dac


@pytest.mark.parametrize("fine, level", [(False, "0"), (True, "0.7")])
def test_full_deck_of_a_tiny_case(fine, level):
    state = {"ctrl": 0.36, "xpll.pout": 0.36, "xpll.phase2": 0.7}
    edges = decks.reference_edges(1e-9, 4e-9, 3)
    deck = loop_full.full_deck(CORNER, 3, 20, 12, state, edges, 12e-9, 1e-12, "integrator.vvp", fine)
    lines = deck.split("\n")
    assert lines[0] == "whole loop on transistors"
    assert f"vfine fine 0 {level}" in lines
    assert any(line.startswith("aintegrator ") for line in lines)
    assert any(line.startswith("xpll vdd 0 ref band0") and "coarse0 coarse1 coarse2" in line for line in lines)
    assert ".options cshunt=1e-17" in lines
    assert ".tran 1e-12 1.2e-08 0 1e-12" in lines
    assert any(line.startswith(".ic ") and "v(ctrl)=0.36" in line for line in lines)
    assert any(line.startswith("wrdata full_wave.txt") for line in lines)
    assert len([line for line in lines if line.startswith("vband")]) == 5
    # the integrator drives every sink line, and nothing else does
    bridge = next(line for line in lines if line.startswith("atolevels "))
    assert bridge.split("] [")[1].split("]")[0].split() == decks.code_ports().split()
    assert not any(re.match(r"[vb][cf]\d+ ", line) for line in lines)
    assert any(line.startswith("bcode dac_code 0 v=16*v(coarse_code) + ") for line in lines)


def wave(cycles=30, offset=3e-12):
    time = np.arange(0, cycles * 4e-9, 2e-12)
    fb = np.arange(cycles) * 4e-9 + 0.3e-9
    ref = fb + 2e-9 + offset

    def clock(rising):
        value = np.zeros(time.size)
        for edge in rising:
            value += np.clip((time - edge) / 4e-12 + 0.5, 0, 1) - np.clip((time - edge - 1.5e-9) / 4e-12 + 0.5, 0, 1)
        return 0.7 * np.clip(value, 0, 1)

    return {"time": time, "ref": clock(ref), "fb": clock(fb), "code": np.linspace(736, 740, time.size)}


def test_full_figures_of_a_known_offset():
    found = loop_full.full_figures(CORNER, wave(), LOG)
    assert found["phase_error_last20_mean_ps"] == pytest.approx(3.0, abs=0.05)
    assert found["phase_error_last20_spread_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["accepted_steps"] == 12345
    assert found["code_first"] == pytest.approx(736)
    assert found["code_last"] == pytest.approx(740)


def test_full_figures_need_the_log_and_enough_cycles():
    with pytest.raises(SimulationError):
        loop_full.full_figures(CORNER, wave(), "no counts here")
    with pytest.raises(MeasureError):
        loop_full.full_figures(CORNER, wave(cycles=10), LOG)
