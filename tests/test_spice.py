import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, spice  # noqa: E402


# wrdata tables

def write_table(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


def test_read_table_keeps_each_column_under_its_name(tmp_path):
    rows = [(time, 0.1 + time * 1e9, time, -0.5 + time * 2e9) for time in (0.0, 1e-9, 2e-9)]
    table = spice.read_table(write_table(tmp_path / "wave.txt", rows), ["ctrl", "middle"])
    assert set(table) == {"time", "ctrl", "middle"}
    assert table["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert table["ctrl"] == pytest.approx([0.1, 1.1, 2.1])
    assert table["middle"] == pytest.approx([-0.5, 1.5, 3.5])


def test_read_table_keeps_the_later_of_two_rows_at_one_time(tmp_path):
    rows = [(0.0, 0.0), (1e-9, 10.0), (1e-9, 11.0), (2e-9, 20.0)]
    table = spice.read_table(write_table(tmp_path / "wave.txt", rows), ["phase1"])
    assert table["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert table["phase1"] == pytest.approx([0.0, 11.0, 20.0])


def test_read_table_of_a_single_row(tmp_path):
    table = spice.read_table(write_table(tmp_path / "wave.txt", [(5e-9, 0.35)]), ["ctrl"])
    assert table["time"] == pytest.approx([5e-9]) and table["ctrl"] == pytest.approx([0.35])


@pytest.mark.parametrize("columns", [["ctrl"], ["ctrl", "middle", "units"]])
def test_read_table_rejects_a_column_count_that_differs(tmp_path, columns):
    rows = [(0.0, 0.1, 0.0, 0.2), (1e-9, 0.1, 1e-9, 0.2)]
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(write_table(tmp_path / "wave.txt", rows), columns)


def test_read_table_rejects_a_missing_or_empty_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="no waveform file"):
        spice.read_table(tmp_path / "absent.txt", ["ctrl"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SimulationError, match="no waveform file"):
        spice.read_table(tmp_path / "empty.txt", ["ctrl"])


@pytest.mark.parametrize("text", ["0.0 0.1\n1e-9 x\n", "0.0 0.1\n1e-9\n", "Error: no such vector v(ctrl)\n"])
def test_read_table_rejects_a_garbled_file(tmp_path, text):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(tmp_path / "wave.txt", ["ctrl"])


# process kit

@pytest.fixture
def by_hand(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def fake_kit(folder):
    (folder / "asap7" / "models" / "ngspice").mkdir(parents=True)
    return folder


def test_header_loads_the_models_from_pdk_root(by_hand, tmp_path):
    kit = fake_kit(tmp_path / "kit")
    by_hand.setenv("PDK_ROOT", str(kit))
    text = spice.header(spice.corner("ss"), tmp_path)
    assert text.splitlines()[0] == f".include {kit}/asap7/models/ngspice/7nm_SS.pm"
    assert f"osdi {kit}/asap7/models/osdi/bsimcmg.osdi" in (tmp_path / ".spiceinit").read_text().splitlines()


@pytest.mark.parametrize("value", [None, ""])
def test_header_without_pdk_root_names_the_variable(by_hand, tmp_path, value):
    if value is None:
        by_hand.delenv("PDK_ROOT", raising=False)
    else:
        by_hand.setenv("PDK_ROOT", value)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.header(spice.corner("tt"), tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_header_with_pdk_root_missing_the_kit_fails(by_hand, tmp_path):
    by_hand.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(spice.SimulationError, match="PDK_ROOT=.*nowhere"):
        spice.header(spice.corner("tt"), tmp_path)


def test_a_crossing_under_signoff_needs_pdk_root_too(by_hand, tmp_path):
    by_hand.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    by_hand.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    by_hand.setenv("SIGNOFF_CORNER", "ss")
    by_hand.delenv("PDK_ROOT", raising=False)
    assert spice.header(spice.Corner("ss", "ss", 0.7, 125), tmp_path).startswith('.include "')
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.header(spice.CROSSINGS["slow_cold"], tmp_path)


def test_run_without_pdk_root_fails_before_ngspice(by_hand, tmp_path):
    by_hand.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.run("title\nr1 a 0 1k\n.op", "nokit", tmp_path, spice.corner("tt"))
    assert not (tmp_path / "nokit.log").exists()


# DAC unit headroom from the dac bench's print

def test_headroom_from_known_answer_and_sign():
    assert decks.headroom_from({"unit_vsd": 0.30, "unit_vdssat": 0.12}) == pytest.approx(0.18)
    assert decks.headroom_from({"unit_vsd": 0.25, "unit_vdssat": 0.2597}) == pytest.approx(-0.0097)


def test_headroom_from_an_ngspice_print():
    text = "unit_vsd = 3.412000e-01\nunit_vdssat = 2.001000e-01\n"
    assert decks.headroom_from(spice.values(text)) == pytest.approx(0.1411)


@pytest.mark.parametrize("found, missing", [({"unit_vdssat": 0.12}, "unit_vsd"), ({"unit_vsd": 0.3}, "unit_vdssat"),
                                            ({}, "unit_vsd")])
def test_headroom_from_names_a_missing_figure(found, missing):
    with pytest.raises(spice.SimulationError, match=missing):
        decks.headroom_from(found)


@pytest.mark.parametrize("found", [{"unit_vsd": math.nan, "unit_vdssat": 0.12}, {"unit_vsd": 0.3, "unit_vdssat": math.inf},
                                   {"unit_vsd": 0.3, "unit_vdssat": 0.0}, {"unit_vsd": 0.3, "unit_vdssat": -0.12}])
def test_headroom_from_rejects_unusable_values(found):
    with pytest.raises(spice.SimulationError):
        decks.headroom_from(found)


def test_headroom_from_a_failed_measure_fails():
    text = "unit_vsd = 3.4e-01\nunit_vdssat = 2.0e-01\nError: measure  unit_vdssat failed\n"
    assert np.isfinite(spice.values(text)["unit_vsd"])
    with pytest.raises(spice.SimulationError, match="unit_vdssat"):
        decks.headroom_from(spice.values(text))
