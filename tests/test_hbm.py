from pathlib import Path

import numpy as np
import pytest

from doors import cards, hbm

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
    assert hbm.device_count(found) == 9          # xsw counts its two gate fingers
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


def test_worst_pair_is_described_as_the_bench_prints_it():
    found = hbm.devices(netlist(), TOP)
    worst = hbm.largest_pair(found, *table("hbm_waves.txt"))
    assert hbm.describe(worst) == "xdut.xsw g-s (sel, out) at 6.5 ns"
    assert hbm.zap_name("rf1", 500.0) == "rf1_pos_500v"
    assert hbm.zap_name("rfc", -1000.0) == "rfc_neg_1000v"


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
    with pytest.raises(hbm.NetlistError, match="6 sg13_lv devices in the simulated netlist, 9 in the block"):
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


# GATED DIODES AND THEIR WELLS

CORE = "xdut in out ctl pad fmid rmid esdg vss core"
SCHEMATIC = CASES / "hbm_esd.spice"

# (fingers, width in um, well resistance in ohm) from each anode to each well net
STRINGS = {("pad", "fmid"): (2, 20, 12), ("fmid", "esdg"): (3, 30, 8),
           ("esdg", "rmid"): (2, 20, 12), ("rmid", "pad"): (1, 10, 24)}


def strings(text):
    return {key: (group.fingers, round(group.width_um, 9), round(group.well_ohm, 9))
            for key, group in hbm.groups(hbm.diodes(text, CORE)).items()}


def test_schematic_diodes_reach_their_wells_through_ntap1():
    found = hbm.diodes(netlist("hbm_esd.spice"), CORE)
    assert [diode.path for diode in found] == ["xdut.xesd.xd1", "xdut.xesd.xd2", "xdut.xesd.xd3", "xdut.xesd.xd4"]
    assert (found[0].anode, found[0].body, found[0].well) == ("pad", "xdut.xesd.wd1", "fmid")
    assert found[0].resistors == {"xdut.xesd.xt1": 12}
    assert found[2].fingers == 2                    # one device of two gate fingers
    assert strings(netlist("hbm_esd.spice")) == STRINGS


def test_extraction_matches_the_schematic():
    text = netlist("hbm_flat.spice")
    assert strings(text) == STRINGS
    hbm.check_groups(hbm.groups(hbm.diodes(text, CORE)), hbm.expected_groups([SCHEMATIC], CORE))
    found = hbm.devices(text, CORE)
    assert hbm.device_count(found) == 10
    hbm.check_count(found, hbm.expected_count([SCHEMATIC], CORE))


def test_extraction_without_well_resistors_is_refused():
    with pytest.raises(hbm.NetlistError, match="xdut.x3: bulk sits directly on well net fmid, "
                                               "with no well resistance between them"):
        hbm.diodes(netlist("hbm_flat_no_well.spice"), CORE)


@pytest.mark.parametrize("old, new, message", [
    ("Rw12 b12 pad 24\n", "", "xdut.x12: bulk net xdut.b12 reaches no well net"),
    ("Rw4 b4 fmid 24", "Rw4 b4 fmid 24\nRw5 b4 rmid 24", r"lead to 2 nets \(fmid, rmid\)"),
    ("Rw3 b3 fmid 24", "Rw3 b3 fmid 0", "well resistance 0 is not a positive number"),
    ("X12 rmid xesd_gd4 rmid b12", "X12 rmid xesd_gd4 rmid 0", "xdut.x12: bulk sits directly on 0"),
    ("Rw10 b10 rmid 12", "Rw10 b10 b12 12", "ends on xdut.b12, another diode bulk"),
])
def test_bad_well_resistance_fails(old, new, message):
    text = netlist("hbm_flat.spice")
    assert text.count(old) == 1
    with pytest.raises(hbm.NetlistError, match=message):
        hbm.diodes(text.replace(old, new), CORE)


@pytest.mark.parametrize("old, new, message", [
    ("xt2 wd2 vss ntap1", "xt2 wd2 rmid ntap1",
     "from fmid to well esdg: 0 fingers in the simulated netlist, 3 in the block files"),
    ("xt3 wd3 rmid ntap1", "xt3 wd3 fmid ntap1",
     "from esdg to well fmid: 2 fingers in the simulated netlist, 0 in the block files"),
])
def test_broken_string_fails(old, new, message):
    text = netlist("hbm_esd.spice")
    assert text.count(old) == 1
    with pytest.raises(hbm.NetlistError, match=message):
        hbm.check_groups(hbm.groups(hbm.diodes(text.replace(old, new), CORE)),
                         hbm.expected_groups([SCHEMATIC], CORE))


def test_lost_finger_fails():
    text = "".join(line for line in netlist("hbm_flat.spice").splitlines(keepends=True)
                   if not line.startswith(("X8 ", "Rw8 ")))
    with pytest.raises(hbm.NetlistError, match="from fmid to well esdg: 2 fingers in the simulated netlist, 3"):
        hbm.check_groups(hbm.groups(hbm.diodes(text, CORE)), hbm.expected_groups([SCHEMATIC], CORE))


# CARDS

def test_plain_card_removes_the_well_resistance_only():
    text = netlist("hbm_flat.spice")
    plain = cards.variant(text, "plain")
    changed = [(old, new) for old, new in zip(text.splitlines(), plain.splitlines()) if old != new]
    assert len(changed) == 7 and all(old.startswith("Rw") for old, _ in changed)
    assert changed[0][1] == "Rw3 b3 fmid 1m"
    assert strings(plain)[("pad", "fmid")] == (2, 20, 0.5e-3)


def test_rf_card_sets_rfmode_on_the_diodes():
    text = netlist("hbm_esd.spice").replace("xd1 pad gd1 pad wd1 sg13_lv_pmos w=10u l=0.13u ng=1 m=2\n",
                                            "xd1 pad gd1 pad wd1 sg13_lv_pmos w=10u\n+ l=0.13u ng=1 m=2 ; d1\n")
    rfcard = cards.variant(text, "rfcard")
    lines = rfcard.splitlines()
    assert "xd1 pad gd1 pad wd1 sg13_lv_pmos w=10u l=0.13u ng=1 m=2 rfmode=1" in lines
    assert "xd3 vss gd3 vss wd3 sg13_lv_pmos w=20u l=0.13u ng=2 rfmode=1" in lines
    assert "xt4 wd4 pad ntap1 r=1m" in lines
    assert "xsw in g out vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2 rfmode=1" in lines
    assert "xg1 pad gd1 fmid rhigh w=0.5u l=6.1u b=0" in lines
    assert {diode.path: diode.resistors for diode in hbm.diodes(rfcard, CORE)} == {
        f"xdut.xesd.xd{index}": {f"xdut.xesd.xt{index}": 1e-3} for index in range(1, 5)}


def test_tripled_law_scales_every_well_resistance_and_keeps_the_diodes():
    text = netlist("hbm_flat.spice")
    tripled = cards.variant(text, cards.WELL_TRIPLED)
    changed = [(old, new) for old, new in zip(text.splitlines(), tripled.splitlines()) if old != new]
    assert len(changed) == 7 and all(old.startswith("Rw") for old, _ in changed)
    assert ("Rw3 b3 fmid 24", "Rw3 b3 fmid 72") in changed
    assert ("Rw10 b10 rmid 12", "Rw10 b10 rmid 36") in changed
    schematic = cards.variant(netlist("hbm_esd.spice"), cards.WELL_TRIPLED).splitlines()
    assert "xt2 wd2 vss ntap1 r=24" in schematic and "xt4 wd4 pad ntap1 r=72" in schematic
    assert "xd1 pad gd1 pad wd1 sg13_lv_pmos w=10u l=0.13u ng=1 m=2" in schematic


def test_tripled_law_refuses_a_well_resistance_it_cannot_read():
    text = netlist("hbm_esd.spice").replace("xt3 wd3 rmid ntap1 r=12", "xt3 wd3 rmid ntap1 r={rw}")
    with pytest.raises(hbm.NetlistError, match=r"xt3: well resistance '\{rw\}' is not a number"):
        cards.variant(text, cards.WELL_TRIPLED)


def test_card_needs_the_well_resistance():
    with pytest.raises(hbm.NetlistError, match="core.X3: no well resistance beside the diode's bulk fmid"):
        cards.variant(netlist("hbm_flat_no_well.spice"), "rfcard")


def test_a_second_equal_definition_is_read_as_ngspice_reads_it():
    text = netlist()
    clamp = text[text.index(".subckt clamp"):text.index(".subckt chip")]
    assert hbm.device_count(hbm.devices(clamp + text, TOP)) == 9
    changed = clamp.replace("m=3", "m=4")
    with pytest.raises(hbm.NetlistError, match="subcircuit clamp defined twice, differently"):
        hbm.devices(text + changed, TOP)
