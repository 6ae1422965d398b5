import re

import pytest

from onadcclock import merge, spice

PORTS = ["vdd", "vss", "bias", "out", "a", "b"]


def merged(lines, ties=None):
    return merge.merged_text("unit", PORTS, lines, ties).split("\n")


def devices(text):
    return {line.split()[0]: line for line in text if line[:1] == "N"}


def fins(line):
    return int(re.search(r"nfin=(\d+)", line)[1])


def test_parallel_devices_sum_their_fins():
    found = devices(merged(["N1 out bias vss vss nmos_lvt l=100n nfin=2 $ one",
                            "N2 out bias vss vss nmos_lvt l=100n nfin=3 $ two",
                            "N3 out bias vss vss nmos_lvt l=40n nfin=3 $ other length"]))
    assert sorted(found) == ["N1", "N3"]
    assert fins(found["N1"]) == 5 and fins(found["N3"]) == 3


def unit(index, gate):
    return [f"Nsource{index} drain{index} bias vdd vdd pmos_lvt l=200n nfin=2",
            f"Nswitch{index} drain{index} {gate} out vss nmos_slvt l=20n nfin=2",
            f"cdrain{index} drain{index} vss {{cwire}}"]


def test_alike_units_merge_with_their_capacitance():
    text = merged([*unit(0, "a"), *unit(1, "a"), *unit(2, "a"), *unit(3, "b")])
    found = devices(text)
    assert sorted(found) == ["Nsource0", "Nsource3", "Nswitch0", "Nswitch3"]
    assert fins(found["Nsource0"]) == 6 and fins(found["Nswitch0"]) == 6
    assert fins(found["Nsource3"]) == 2
    caps = [line for line in text if line.startswith("cdrain")]
    assert sorted(caps) == ["cdrain0 drain0 vss {3*(cwire)}", "cdrain3 drain3 vss {cwire}"]


def test_tied_lines_make_units_alike():
    found = devices(merged([*unit(0, "a"), *unit(1, "b")], ties={"a": "vdd", "b": "vdd"}))
    assert sorted(found) == ["Nsource0", "Nswitch0"]
    assert found["Nswitch0"].split()[2] == "vdd" and fins(found["Nswitch0"]) == 4


def test_units_of_other_fins_or_shared_inner_nets_stay():
    other = [line.replace("nfin=2", "nfin=4") for line in unit(1, "a")]
    assert len(devices(merged([*unit(0, "a"), *other]))) == 4
    # an inner net that a resistor also uses is not a unit's own
    lines = [*unit(0, "a"), *unit(1, "a"), "r1 drain1 vss 1k"]
    assert len(devices(merged(lines))) == 4
    # a net that is a port is never an inner net
    ported = [line.replace("drain0", "out") for line in unit(0, "a")] + [line.replace("drain1", "out") for line in unit(1, "a")]
    assert len(devices(merged(ported))) == 2


def test_gate_nets_do_not_make_units():
    lines = ["N1 x bias vss vss nmos_lvt l=100n nfin=1", "N2 out x vss vss nmos_lvt l=100n nfin=1",
             "N3 y bias vss vss nmos_lvt l=100n nfin=1", "N4 out y vss vss nmos_lvt l=100n nfin=1"]
    assert len(devices(merged(lines))) == 4


@pytest.mark.parametrize("line", ["N1 out bias vss vss nmos_lvt l=100n",
                                  "N1 out bias vss vss nmos_lvt l=100n nfin=2 m=2",
                                  "N1 out bias vss nmos_lvt l=100n nfin=2",
                                  "N1 out bias vss vss nmos_lvt l=100n nfin=1.5",
                                  "c1 out vss 1f"])
def test_garbled_lines_fail(line):
    with pytest.raises(spice.SimulationError):
        merged([line])


def test_unknown_tie_fails():
    with pytest.raises(spice.SimulationError):
        merged(unit(0, "a"), ties={"nothere": "vdd"})
    with pytest.raises(spice.SimulationError):
        merged(unit(0, "a"), ties={"a": "nothere"})


def test_dac_window_keeps_its_units_and_sums_the_rest():
    held = {index: int(index < 40) for index in range(127) if not 40 <= index < 50}
    text = merge.merged_subcircuit("dac", {f"t{index}": "vdd" if on else "vss" for index, on in held.items()})
    found = devices(text.split("\n"))
    switches = {name: line for name, line in found.items() if name.startswith("Nswitch")}
    assert len(switches) == 12
    on = [line for line in switches.values() if line.split()[2] == "vdd"]
    off = [line for line in switches.values() if line.split()[2] == "vss"]
    assert [fins(line) for line in on] == [2 * 40] and [fins(line) for line in off] == [2 * 77]
    assert sorted(line.split()[2] for line in switches.values() if line.split()[2] not in ("vdd", "vss")) == sorted(f"t{i}" for i in range(40, 50))
    assert merge.device_count(text) < 60


def test_merged_loop_holds_every_block():
    text = merge.merged_pll()
    assert text.count(".subckt") == len(merge.PLL_BLOCKS) + 1
    assert "xdac" in text and " dac_merged" in text
    with pytest.raises(spice.SimulationError):
        merge.merged_pll({"nokit": {}})


def test_line_ties_hold_coarse_code_and_trim():
    ties = merge.line_ties(5, trim=6, held_codes={0: 1, 3: 0})
    assert ties["dac"] == {"coarse0": "vdd", "coarse1": "vss", "coarse2": "vdd", "t0": "vdd", "t3": "vss"}
    assert ties["proportional"] == {"trim0": "vss", "trim1": "vdd", "trim2": "vdd", "trim3": "vss", "trim4": "vss", "trim5": "vss"}
    assert set(merge.line_ties(0)) == {"dac"}
