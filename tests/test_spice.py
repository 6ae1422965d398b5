import math
import os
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


# one ngspice run's own cpu

def test_ngspice_gives_the_output_the_exit_code_and_the_run_own_cpu(tmp_path):
    deck = tmp_path / "busy.sp"
    deck.write_text("busy\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.tran 1p 200n\n.control\nrun\nprint v(a)[1]\n.endc\n.end\n")
    text, code, seconds = spice.ngspice(deck, dict(os.environ), minutes=5)
    assert code == 0 and "v(a)[1]" in text.lower()
    assert seconds > 0.05
    assert not any(tmp_path.glob("busy.std*"))



def test_ngspice_keeps_printed_values_whole_beside_its_notes(tmp_path):
    # a note on stderr between two prints must not land inside a printed line
    deck = tmp_path / "notes.sp"
    deck.write_text("notes\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\nop\nlet iv = i(v1)\nprint iv\n.endc\n.end\n")
    text, code, _ = spice.ngspice(deck, dict(os.environ), minutes=1)
    assert code == 0
    assert spice.values(text)["va"] == pytest.approx(1.0) and spice.values(text)["iv"] == pytest.approx(-1e-3)


def test_ngspice_past_its_time_gives_no_exit_code(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text("long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.tran 0.01p 1m\n.control\nrun\n.endc\n.end\n")
    _, code, _ = spice.ngspice(deck, dict(os.environ), minutes=0.02)
    assert code is None


def test_ngspice_failing_gives_its_exit_code(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nr1 a 0 1k\n.control\nquit 3\n.endc\n.end\n")
    _, code, _ = spice.ngspice(deck, dict(os.environ), minutes=1)
    assert code == 3


# DAC lines and codes

def off_count(levels, prefix):
    return sum(1 for line, level in levels.items() if line[0] == prefix and level == 0)


@pytest.mark.parametrize("code, split", [(0, (0, 0)), (7, (0, 7)), (8, (0, 8)), (23, (0, 23)), (24, (1, 8)), (736, (45, 16)),
                                         (743, (45, 23)), (744, (46, 8)), (1463, (90, 23)), (1464, (91, 8)), (1487, (91, 31)),
                                         (1488, (91, 32))])
def test_segments_known_answers(code, split):
    assert decks.DAC_TOP == 1488
    assert decks.segments(code) == split


def test_segments_split_every_code_canonically():
    for code in range(decks.DAC_TOP + 1):
        coarse, fine = decks.segments(code)
        assert decks.FINE_PER_COARSE * coarse + fine == code
        assert 0 <= coarse <= decks.COARSE_UNITS and 0 <= fine <= decks.FINE_UNITS
        # the fine code stays in the middle of its range but where the coarse code is at an end
        if 0 < coarse < decks.COARSE_UNITS:
            assert 8 <= fine <= 23
        if code:
            before = decks.segments(code - 1)
            assert (coarse, fine) in ((before[0], before[1] + 1), (before[0] + 1, 8))


@pytest.mark.parametrize("code", [-1, decks.DAC_TOP + 1, 10 ** 6])
def test_segments_outside_the_range_fail(code):
    with pytest.raises(ValueError):
        decks.segments(code)


def test_sink_levels_polarity():
    every_on = decks.sink_levels(0, 0)
    assert len(every_on) == decks.COARSE_UNITS + decks.FINE_UNITS == 123
    assert set(every_on.values()) == {1}
    assert set(decks.sink_levels(decks.COARSE_UNITS, decks.FINE_UNITS).values()) == {0}
    middle = decks.sink_levels(45, 16)
    assert [middle[f"c{index}"] for index in (0, 44, 45, 90)] == [0, 0, 1, 1]
    assert [middle[f"f{index}"] for index in (0, 15, 16, 31)] == [0, 0, 1, 1]
    assert (off_count(middle, "c"), off_count(middle, "f")) == (45, 16)


def test_sink_levels_one_step_turns_one_fine_line_off():
    before, after = decks.sink_levels(45, 16), decks.sink_levels(45, 17)
    assert {line: (before[line], after[line]) for line in before if before[line] != after[line]} == {"f16": (1, 0)}


@pytest.mark.parametrize("coarse, fine", [(-1, 0), (decks.COARSE_UNITS + 1, 0), (0, -1), (0, decks.FINE_UNITS + 1)])
def test_sink_levels_outside_the_range_fail(coarse, fine):
    with pytest.raises(ValueError):
        decks.sink_levels(coarse, fine)


def test_code_levels_count_the_lines_that_are_off():
    assert set(decks.code_levels(0).values()) == {1}
    assert set(decks.code_levels(decks.DAC_TOP).values()) == {0}
    for code in range(decks.DAC_TOP + 1):
        levels = decks.code_levels(code)
        assert decks.FINE_PER_COARSE * off_count(levels, "c") + off_count(levels, "f") == code
    assert decks.code_levels((45, 0)) == decks.sink_levels(45, 0)
    with pytest.raises(ValueError):
        decks.code_levels(decks.DAC_TOP + 1)


def test_code_levels_one_step_inside_a_coarse_code():
    before, after = decks.code_levels(100), decks.code_levels(101)
    assert decks.segments(100) == (5, 20)
    assert {line: (before[line], after[line]) for line in before if before[line] != after[line]} == {"f20": (1, 0)}


def test_code_names_and_lines():
    assert decks.code_name(736) == "736"
    assert decks.code_name((45, 32)) == "45_32"
    lines = decks.code_lines(736)
    assert len(lines) == 123
    assert {"vc44 c44 0 0", "vc45 c45 0 {vdd}", "vf15 f15 0 0", "vf16 f16 0 {vdd}"} <= set(lines)
    assert "vf31 f31 0 0" in decks.code_lines((45, 32))


def test_code_ports_follow_the_dac():
    ports, _ = decks.subcircuit("dac")
    lines = decks.code_ports().split()
    assert lines == [f"c{index}" for index in range(91)] + [f"f{index}" for index in range(32)]
    assert ports[:6] == ["vdd", "vss", "nbias", "coarse0", "coarse1", "coarse2"]
    assert ports[6:-3] == lines and ports[-3:] == ["standing", "units", "sinkgate"]


def test_sink_units_switch_on_their_own_lines():
    _, lines = decks.subcircuit("dac")
    devices = {words[0].lower(): words[1:5] for words in (line.split("$")[0].split() for line in lines) if words and words[0][0] == "N"}
    units = decks.sink_units()
    assert len(units) == 123 and units[0] == ("ncsink0", "c0") and units[-1] == ("nfsink31", "f31")
    for device, line in units:
        unit = device[1:]
        assert devices[f"{device}switch"][:3] == [f"{unit}drain", line, "units"]
        assert devices[device][0] == f"{unit}drain" and devices[device][2] == f"{unit}source"


def test_sink_headroom_lines_print_what_sink_headroom_reads():
    lines = decks.sink_headroom_lines()
    assert len(lines) == 3 * 123
    assert lines[:3] == ["let vds_c0 = v(xdac.csink0drain) - v(xdac.csink0source)", "let vdsat_c0 = @n.xdac.ncsink0[vdssat]",
                         "print vds_c0 vdsat_c0"]
    assert "let vdsat_f31 = @n.xdac.nfsink31[vdssat]" in lines
    printed = {name for line in lines if line.startswith("print ") for name in line.split()[1:]}
    assert printed == {f"{kind}_{line}" for _, line in decks.sink_units() for kind in ("vds", "vdsat")}


def sink_prints(vds=0.20, vdsat=0.09, **changes):
    found = {}
    for _, line in decks.sink_units():
        found[f"vds_{line}"], found[f"vdsat_{line}"] = vds, vdsat
    found.update(changes)
    return found


def test_sink_headroom_known_answer_and_sign():
    assert decks.sink_headroom(sink_prints()) == pytest.approx(0.11)
    assert decks.sink_headroom(sink_prints(vds_c7=0.13)) == pytest.approx(0.04)
    assert decks.sink_headroom(sink_prints(vds_f5=0.05, vdsat_f5=0.0597)) == pytest.approx(-0.0097)


def test_sink_headroom_takes_the_worst_sink_in_either_order():
    assert decks.sink_headroom(sink_prints(vds_c0=0.12, vds_f31=0.14)) == pytest.approx(0.03)
    assert decks.sink_headroom(sink_prints(vds_c0=0.14, vds_f31=0.12)) == pytest.approx(0.03)


def test_sink_headroom_from_an_ngspice_print():
    text = "".join(f"vds_{line} = 1.840778e-01\nvdsat_{line} = 8.841010e-02\n" for _, line in decks.sink_units())
    text = text.replace("vds_f30 = 1.840778e-01", "vds_f30 = 1.700000e-01")
    assert decks.sink_headroom(spice.values(text)) == pytest.approx(0.1700000 - 0.0884101)


@pytest.mark.parametrize("missing", ["vds_c0", "vdsat_c90", "vds_f0", "vdsat_f31"])
def test_sink_headroom_names_a_missing_figure(missing):
    found = sink_prints()
    del found[missing]
    with pytest.raises(spice.SimulationError, match=missing):
        decks.sink_headroom(found)
    with pytest.raises(spice.SimulationError):
        decks.sink_headroom({})


@pytest.mark.parametrize("change", [{"vds_c3": math.nan}, {"vdsat_f9": math.inf}, {"vdsat_c90": 0.0}, {"vdsat_f0": -0.09}])
def test_sink_headroom_rejects_unusable_values(change):
    with pytest.raises(spice.SimulationError):
        decks.sink_headroom(sink_prints(**change))


def test_sink_headroom_of_a_failed_measure_fails():
    text = "".join(f"vds_{line} = 2.0e-01\nvdsat_{line} = 9.0e-02\n" for _, line in decks.sink_units())
    text += "Error: measure  vdsat_f12 failed\n"
    with pytest.raises(spice.SimulationError, match="vdsat_f12"):
        decks.sink_headroom(spice.values(text))
