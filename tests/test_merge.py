import re

import pytest

from onadcclock import decks, merge, spice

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


def sink(index, gate, ohms="{562.5k*rfactor}"):
    return [f"Nsink{index}switch drain{index} {gate} out vss nmos_rvt l=20n nfin=2",
            f"Nsink{index} drain{index} bias source{index} vss nmos_lvt l=100n nfin=16",
            f"Rsink{index} source{index} vss {ohms}",
            f"cdrain{index} drain{index} vss {{cwire}}",
            f"csource{index} source{index} vss {{cwire}}"]


def parsed(lines):
    devices = [merge.parse_device(line) for line in lines if line[0] == "N"]
    capacitors = [merge.parse_capacitor(line) for line in lines if line[0] == "c"]
    resistors = [merge.parse_resistor(line) for line in lines if line[0] == "R"]
    return devices, capacitors, resistors


def test_alike_sink_units_merge_with_their_resistors():
    devices, capacitors, resistors = merge.merge_units(set(PORTS), *parsed([*sink(0, "a"), *sink(1, "a"), *sink(2, "a"), *sink(3, "b")]),
                                                       others=set())
    assert {device.name: device.fins for device in devices} == {"Nsink0switch": 6, "Nsink0": 48, "Nsink3switch": 2, "Nsink3": 16}
    assert {resistor.name: resistor.value for resistor in resistors} == {"Rsink0": "{(562.5k*rfactor)/3}", "Rsink3": "{562.5k*rfactor}"}
    assert {capacitor.name: capacitor.value for capacitor in capacitors} == {
        "cdrain0": "{3*(cwire)}", "csource0": "{3*(cwire)}", "cdrain3": "{cwire}", "csource3": "{cwire}"}
    assert [resistor.nets for resistor in resistors] == [("source0", "vss"), ("source3", "vss")]



def group(size, gate, index=0):
    """Trim units of one group on a shared drain, each over its own resistor, and the group's switch."""
    lines = [f"Ngroup{index}switch out {gate} group{index} vss nmos_lvt l=20n nfin=1", f"cgroup{index} group{index} vss {{cwire}}"]
    for unit in range(size):
        lines += [f"Ngroup{index}unit{unit} group{index} bias source{index}x{unit} vss nmos_lvt l=100n nfin=16",
                  f"Rgroup{index}unit{unit} source{index}x{unit} vss {{562.5k*rfactor}}",
                  f"csource{index}x{unit} source{index}x{unit} vss {{cwire}}"]
    return lines


def test_units_on_a_shared_drain_merge_into_one_a_group():
    text = merged([*group(4, "a"), *group(2, "b", 1)])
    found = devices(text)
    assert sorted(found) == ["Ngroup0switch", "Ngroup0unit0", "Ngroup1switch", "Ngroup1unit0"]
    assert fins(found["Ngroup0unit0"]) == 64 and fins(found["Ngroup1unit0"]) == 32
    assert fins(found["Ngroup0switch"]) == 1
    assert "Rgroup0unit0 source0x0 vss {(562.5k*rfactor)/4}" in text
    assert "csource0x0 source0x0 vss {4*(cwire)}" in text and "cgroup0 group0 vss {cwire}" in text


def test_a_unit_of_another_size_on_a_shared_drain_stays():
    lines = group(3, "a")
    lines[-3] = lines[-3].replace("nfin=16", "nfin=8")
    found = devices(merged(lines))
    assert fins(found["Ngroup0unit0"]) == 32 and fins(found["Ngroup0unit2"]) == 8


def test_sink_units_merge_in_the_block_text():
    text = merged([*sink(0, "a"), *sink(1, "b")], ties={"a": "vdd", "b": "vdd"})
    assert sorted(devices(text)) == ["Nsink0", "Nsink0switch"]
    assert fins(devices(text)["Nsink0"]) == 32
    assert "Rsink0 source0 vss {(562.5k*rfactor)/2}" in text and not any(line.startswith("Rsink1") for line in text)


def test_sink_unit_of_another_resistor_stays():
    lines = [*sink(0, "a"), *sink(1, "a", "{600k*rfactor}")]
    devices, capacitors, resistors = merge.merge_units(set(PORTS), *parsed(lines), others=set())
    assert sorted(device.name for device in devices) == ["Nsink0", "Nsink0switch", "Nsink1", "Nsink1switch"]
    assert all(device.fins in (2, 16) for device in devices)
    assert {resistor.name: resistor.value for resistor in resistors} == {"Rsink0": "{562.5k*rfactor}", "Rsink1": "{600k*rfactor}"}
    assert {capacitor.value for capacitor in capacitors} == {"{cwire}"}


def test_unbraced_resistor_is_kept_and_blocks_its_unit():
    assert merge.parse_resistor("Rsink2 source2 vss 562.5k") is None
    text = merged([*sink(0, "a"), *sink(1, "a"), *sink(2, "a", "562.5k")])
    found = devices(text)
    assert sorted(found) == ["Nsink0", "Nsink0switch", "Nsink2", "Nsink2switch"]
    assert fins(found["Nsink0"]) == 32 and fins(found["Nsink2"]) == 16
    assert "Rsink2 source2 vss 562.5k" in text
    assert "Rsink0 source0 vss {(562.5k*rfactor)/2}" in text
    assert "csource2 source2 vss {cwire}" in text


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
    # coarse lines 31 to 48 and every fine line switch; those below are held off and those above on
    held = {f"c{index}": int(index > 48) for index in range(91) if not 31 <= index <= 48}
    text = merge.merged_subcircuit("dac", merge.line_ties(3, held_lines=held)["dac"]).split("\n")
    found = devices(text)
    switches = {name: line for name, line in found.items() if name.startswith(("Ncsink", "Nfsink")) and name.endswith("switch")}
    assert len(switches) == 18 + 32 + 2
    gates = {name: line.split()[2] for name, line in switches.items()}
    assert sorted(gate for gate in gates.values() if gate not in ("vdd", "vss")) == sorted(
        [f"c{index}" for index in range(31, 49)] + [f"f{index}" for index in range(32)])
    assert all(fins(switches[name]) == (2 if gate[0] == "c" else 1) for name, gate in gates.items() if gate not in ("vdd", "vss"))
    _, original = decks.subcircuit("dac")
    coarse_ohms = next(line.split()[3] for line in original if line.startswith("Rcsink0 "))
    for rail, count in (("vss", 31), ("vdd", 42)):
        switch = next(name for name, gate in gates.items() if gate == rail)
        unit = switch[1:-len("switch")]
        assert fins(switches[switch]) == 2 * count
        assert fins(found[f"N{unit}"]) == 16 * count
        assert f"R{unit} {unit}source vss {{({coarse_ohms[1:-1]})/{count}}}" in text
        assert {f"c{unit}drain {unit}drain vss {{{count}*(cwire)}}", f"c{unit}source {unit}source vss {{{count}*(cwire)}}"} <= set(text)
    sinks = [line for line in text if line.startswith(("Ncsink", "Nfsink", "Rcsink", "Rfsink"))]
    assert len(sinks) == 3 * (18 + 32 + 2)
    assert merge.device_count("\n".join(text)) < 120


def test_merged_loop_holds_every_block():
    text = merge.merged_pll()
    assert text.count(".subckt") == len(merge.PLL_BLOCKS) + 1
    assert "xdac" in text and " dac_merged" in text
    with pytest.raises(spice.SimulationError):
        merge.merged_pll({"nokit": {}})


def test_line_ties_hold_coarse_code_and_trim():
    ties = merge.line_ties(5, trim=6, held_lines={"c0": 1, "f3": 0})
    assert ties["dac"] == {"coarse0": "vdd", "coarse1": "vss", "coarse2": "vdd", "c0": "vdd", "f3": "vss"}
    assert ties["proportional"] == {"trim0": "vss", "trim1": "vdd", "trim2": "vdd", "trim3": "vss", "trim4": "vss", "trim5": "vss"}
    assert set(merge.line_ties(0)) == {"dac"}
