import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CLEAN = "\n".join([*(f"{port} unknown bits: 0" for port in logic.PORTS), "checks = 2002", "reset_unknowns = 0"])


def test_clean_log():
    ports, total = logic.reset_unknowns(CLEAN)
    assert total == 0 and set(ports) == set(logic.PORTS)


def test_counts_add_up():
    log = CLEAN.replace("band unknown bits: 0", "band unknown bits: 5").replace("locked unknown bits: 0",
                                                                                 "locked unknown bits: 1")
    ports, total = logic.reset_unknowns(log.replace("reset_unknowns = 0", "reset_unknowns = 6"))
    assert total == 6 and ports["band"] == 5 and ports["locked"] == 1


@pytest.mark.parametrize("log", [
    "",
    CLEAN.replace("reset_unknowns = 0\n", "").rsplit("\n", 1)[0],
    CLEAN.replace("reset_unknowns = 0", "reset_unknowns = 1"),
    CLEAN.replace("trim unknown bits: 0\n", ""),
    CLEAN.replace("checks = 2002", "checks = 12"),
    CLEAN.replace("checks = 2002", "checks = 2002\nERROR: something"),
    CLEAN.replace("m unknown bits: 0", "m unknown bits: x"),
    CLEAN + "\nband unknown bits: 0",
])
def test_garbled_log_fails(log):
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(log)


@pytest.fixture
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH, so the reset test cannot run")


def test_stand_in_with_undriven_lines(tmp_path, icarus):
    log = logic.run_reset_test(tmp_path, sources=[ROOT / "tests" / "cases" / "pll_control_unknown.sv"])
    ports, total = logic.reset_unknowns(log)
    assert ports["band"] == 5 and ports["fine_sink"] == 1 and total == 6


def test_missing_source_fails(tmp_path, icarus):
    with pytest.raises(logic.LogicError):
        logic.run_reset_test(tmp_path, sources=[tmp_path / "absent.sv"])
