from pathlib import Path

import numpy as np
import pytest

from doors import hbm

CASES = Path(__file__).parent / "cases"
TOP = "xdut in out sel vdd vss chip"


def netlist(name="hbm_netlist.spice"):
    return (CASES / name).read_text()


def table(name):
    lines = (CASES / name).read_text().splitlines()
    names = lines[1].lstrip("#").split()[1:]
    data = np.loadtxt(CASES / name, comments="#")
    return data[:, 0], {node: data[:, index + 1] for index, node in enumerate(names)}


def test_devices_are_flattened_with_paths_and_nodes():
    found = hbm.devices(netlist(), TOP)
    assert [device.path for device in found] == [
        "xdut.xinv.xmn", "xdut.xinv.xmp", "xdut.xsw", "xdut.xesd.xd1", "xdut.xesd.xd2"]
    assert found[2].nodes == {"d": "xdut.mid", "g": "sel", "s": "out", "b": "vss"}
    assert found[3].nodes == {"d": "in", "g": "in", "s": "in", "b": "xdut.xesd.mid"}
    assert hbm.device_count(found) == 8
    assert hbm.terminal_nodes(found) == ["xdut.mid", "in", "vss", "vdd", "sel", "out", "xdut.xesd.mid"]


def test_known_largest_pair():
    found = hbm.devices(netlist(), TOP)
    time, waves = table("hbm_waves.txt")
    worst = hbm.largest_pair(found, time, waves)
    assert worst.volts == pytest.approx(4.8, abs=1e-6)
    assert worst.device == "xdut.xsw"
    assert worst.terminals == ("g", "s")
    assert worst.nodes == ("sel", "out")
    assert worst.time == pytest.approx(6.5e-9, abs=1e-15)


def test_worst_in_an_earlier_device_and_time():
    found = hbm.devices(netlist(), TOP)
    time, waves = table("hbm_waves.txt")
    waves["in"] = waves["in"] * 1.5          # 6.0 V on the gate of the first device at 2 ns
    worst = hbm.largest_pair(found, time, waves)
    assert worst.volts == pytest.approx(6.0 + 1.34e-4, abs=1e-6)     # drain sits at -0.13 mV
    assert (worst.device, worst.terminals) == ("xdut.xinv.xmn", ("d", "g"))
    assert worst.time == pytest.approx(2e-9, abs=1e-15)


def test_ground_needs_no_waveform():
    found = hbm.devices(netlist().replace("vss", "0"), "xdut in out sel vdd 0 chip")
    time, waves = table("hbm_waves.txt")
    del waves["vss"]
    assert hbm.largest_pair(found, time, waves).volts == pytest.approx(4.8, abs=1e-6)


def test_count_matches_the_block_files():
    found = hbm.devices(netlist(), TOP)
    hbm.check_count(found, hbm.expected_count([CASES / "hbm_netlist.spice"], TOP))


def test_dropped_device_fails_the_count():
    found = hbm.devices(netlist("hbm_dropped_device.spice"), TOP)
    with pytest.raises(hbm.NetlistError, match="5 sg13_lv devices in the simulated netlist, 8 in the block"):
        hbm.check_count(found, hbm.expected_count([CASES / "hbm_netlist.spice"], TOP))


@pytest.mark.parametrize("name, message", [
    ("hbm_garbled.spice", "cannot read instance line"),
    ("hbm_wrong_nodes.spice", "3 nodes for sg13_lv_nmos, which has 4 ports"),
    ("hbm_missing_block.spice", "unknown subcircuit clamp"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(hbm.NetlistError, match=message):
        hbm.devices(netlist(name), TOP)


def test_unclosed_subcircuit_fails():
    with pytest.raises(hbm.NetlistError, match="has no .ends"):
        hbm.devices(netlist().replace(".ends chip", ""), TOP)


def test_missing_waveform_fails():
    found = hbm.devices(netlist(), TOP)
    time, waves = table("hbm_waves_missing.txt")
    with pytest.raises(hbm.WaveformError, match=r"no waveform for node xdut.xesd.mid \(xdut.xesd.xd1, terminal b\)"):
        hbm.largest_pair(found, time, waves)


def test_waveform_that_is_not_finite_fails():
    found = hbm.devices(netlist(), TOP)
    time, waves = table("hbm_waves.txt")
    waves["out"][50] = np.nan
    with pytest.raises(hbm.WaveformError, match="not finite"):
        hbm.largest_pair(found, time, waves)


def test_numbers():
    assert hbm.number("10u") == pytest.approx(10e-6)
    assert hbm.number("1.5meg") == pytest.approx(1.5e6)
    assert hbm.number("3") == 3
    assert hbm.number("{wser/1u}") is None


ESD_CELL = """\
.subckt doors_esd pad fmid rmid vss
xd1 pad pad pad fmid sg13_lv_pmos w=10u l=0.13u ng=1 m=4
xd2 fmid fmid fmid vss sg13_lv_pmos w=10u l=0.13u ng=1 m=16
xd3 vss vss vss rmid sg13_lv_pmos w=10u l=0.13u ng=1 m=10
xd4 rmid rmid rmid pad sg13_lv_pmos w=5u l=0.13u ng=1 m=2
.ends doors_esd
"""


def test_string_widths_follow_each_polarity_from_the_pad():
    from benches import esd
    netlist = hbm.parse(ESD_CELL)
    assert esd.string_widths(netlist, +1) == pytest.approx([40, 160])
    assert esd.string_widths(netlist, -1) == pytest.approx([10, 100])


def test_broken_string_fails():
    from benches import esd
    looped = hbm.parse(ESD_CELL.replace("xd2 fmid fmid fmid vss", "xd2 fmid fmid fmid rmid"))
    with pytest.raises(hbm.NetlistError, match="loops back to pad"):
        esd.string_widths(looped, +1)
    cut = hbm.parse(ESD_CELL.replace("xd3 vss vss vss rmid", "xd3 vss vss vss fmid"))
    with pytest.raises(hbm.NetlistError, match="0 gated diodes lead on from rmid"):
        esd.string_widths(cut, -1)
