import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from doors import ladder, product, spice, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOP = ROOT / "blocks" / "doors_spdt.spice"
SPDT = ladder.Topology("doors_spdt", ("1", "2"), "doors_core")
SP4T_PRODUCT = product.load(ROOT / "benches" / "products" / "doors_sp4t.toml")
SP4T_TOP = CASES / "ladder_sp4t_top.spice"     # the schematic core's top, with estimated wire loads
OMEGA = 2 * math.pi * ladder.FREQ_HZ
INDUCTORS = {"lc": 240e-12, "la": 35e-12, "lb": 73e-12, "lo": 84e-12, "lsh": 1.2e-9, "lp": 1.2e-9}

# values of tests/cases/ladder_twin_*.sp
TWIN = {"rj": 0.66, "rn1": 0.75, "rn2": 0.8,
        "ron": 8.5, "cdon": 22e-15, "gdon": 0.86e-3, "cson": 23e-15, "gson": 0.9e-3,
        "coff": 30e-15, "cdoff": 21e-15, "gdoff": 0.47e-3, "csoff": 22e-15, "gsoff": 0.5e-3,
        "coffsh": 15e-15, "goffsh": 0.1e-3, "ronsh": 30, "consh": 17e-15,
        "cwj": 1e-15, "cwa1n1": 2e-15, "cwa1n2": 3e-15, "cwa1n3": 4e-15,
        "cwa2n1": 5e-15, "cwa2n2": 6e-15, "cwa2n3": 7e-15,
        "cwrfc": 8e-15, "cwesdc": 9e-15, "cwesd1": 10e-15, "cwesd2": 11e-15,
        "cesdc": 90e-15, "gesdc": 0.12e-3, "cesd1": 91e-15, "gesd1": 0.13e-3,
        "cesd2": 92e-15, "gesd2": 0.14e-3, "ctrim": 31e-15, "gtrim": 0.36e-3}

# values of tests/cases/ladder_sp4t_twin_*.sp
TWIN4 = {"rj": 0.66, "rn1": 0.75, "rn2": 0.8, "rn3": 0.85, "rn4": 0.9,
         "ron": 8.5, "cdon": 22e-15, "gdon": 0.86e-3, "cson": 23e-15, "gson": 0.9e-3,
         "coff": 30e-15, "cdoff": 21e-15, "gdoff": 0.47e-3, "csoff": 22e-15, "gsoff": 0.5e-3,
         "coffsh1": 24e-15, "goffsh1": 0.25e-3, "ronsh1": 20, "consh1": 27e-15,
         "coffsh": 15e-15, "goffsh": 0.1e-3, "ronsh": 30, "consh": 17e-15,
         "cwj": 1e-15, "cws1": 5e-15, "cws2": 5.5e-15, "cws3": 6e-15, "cws4": 6.5e-15,
         "cwa1n1": 2e-15, "cwa1n2": 3e-15, "cwa1n3": 4e-15, "cwa2n1": 5e-15, "cwa2n2": 6e-15, "cwa2n3": 7e-15,
         "cwa3n1": 2.5e-15, "cwa3n2": 3.5e-15, "cwa3n3": 4.5e-15,
         "cwa4n1": 5.5e-15, "cwa4n2": 6.5e-15, "cwa4n3": 7.5e-15,
         "cwrfc": 8e-15, "cwesdc": 9e-15, "cwesd1": 10e-15, "cwesd2": 11e-15, "cwesd3": 12e-15, "cwesd4": 13e-15,
         "cesdc": 90e-15, "gesdc": 0.12e-3, "cesd1": 91e-15, "gesd1": 0.13e-3, "cesd2": 92e-15, "gesd2": 0.14e-3,
         "cesd3": 93e-15, "gesd3": 0.15e-3, "cesd4": 94e-15, "gesd4": 0.16e-3, "ctrim": 31e-15, "gtrim": 0.36e-3,
         "lc": 190e-12, "lj": 0.33e-9, "la": 45e-12, "lb": 73e-12, "lo": 75e-12, "lsh": 0.5e-9, "lp": 0.6e-9}

# residuals of tests/cases/ladder_wiring.spice, worked by hand (fF)
WIRING = {"cwj": 2.0, "cwa1n1": 1.0, "cwa1n2": 1.2, "cwa1n3": 0.7, "cwa2n1": 1.5, "cwa2n2": 0.0,
          "cwa2n3": 0.0, "cwrfc": 1.5, "cwesdc": 1.0, "cwesd1": 0.5, "cwesd2": 0.5}


# THE TOP
def test_top_values():
    text = TOP.read_text()
    assert ladder.topology(product.load(product.SPDT), text) == SPDT
    assert ladder.inductor_values(text, SPDT) == pytest.approx(dict(INDUCTORS, lc=270e-12, lo=100e-12, lsh=0.55e-9, lp=0.6e-9))
    assert ladder.path_resistances(text, SPDT) == pytest.approx({"rj": 0.71, "rn1": 0.8, "rn2": 0.8})
    assert ladder.wires(text, SPDT) == []
    assert ladder.core_nets(text, SPDT)[:8] == ["j", "a1n1", "a1n2", "a1n3", "a2n1", "a2n2", "a2n3", "rfc"]


def test_pad_elements_are_the_tops_renamed():
    lines = ladder.pad_elements(TOP.read_text(), "1", SPDT)
    assert sorted(lines) == sorted(["xwf1 fmid 0 doors_nwell w=19.96u l=5.62u",
                                    "xwr1 rmid 0 doors_nwell w=13.93u l=5.12u",
                                    "xwp1 esd 0 doors_nwell w=13.93u l=5.12u",
                                    "xrp1 pad esd rparasitic r=0.21", "xrg1 esdg 0 rparasitic r=0.47"])
    assert "xrpc pad esd rparasitic r=0.21" in ladder.pad_elements(TOP.read_text(), "c", SPDT)


def test_probe_deck_carries_both_states_and_the_pads():
    text, ports, order = ladder.probe_deck("header.spice", "cells.spice", TOP.read_text(), 2, SPDT)
    assert "xrseries_on series_on_g gon 0 rhigh w=0.5u l=3.6u b=0" in text
    assert "xrshunt_off shunt_off_g goff 0 rhigh w=0.5u l=12.3u b=0" in text
    assert "vtrim1 trim_t1 0 dc {1*vdd}" in text and "vtrim0 trim_t0 0 dc {0*vdd}" in text
    assert "xrp2_esd2 esd2_pad esd2_esd rparasitic r=0.21" in text
    assert ports["series_off"] == ["series_off_d", "series_off_s"] and len(order) == 10
    assert "first_shunt" not in text and "wire" not in text


@pytest.mark.parametrize("old, new, match", [
    ("xlb2 a2n2", "* xlb2 a2n2", "xlb2"),
    ("xlsh rfc vss", "xlsh jl vss", "lsh"),
    ("xlp2 rf2 vss", "xlp2 a2n3 vss", "arm 2: the port shunt"),
    ("xlo1 a1n3 rf1", "xlo1 a1n2 rf1", "arm 1"),
    ("xrj jl j", "* xrj jl j", "xrj"),
    ("xrn1 a1n1 a1n1l", "xrn1 a1n1 a1n2", "xrn1 joins"),
    ("xrn2 a2n1 a2n1l rparasitic r=0.80", "xrn2 a2n1 a2n1l rparasitic r=-1", "xrn2"),
    ("xrg1 esdg1 vss", "xrg1 esdg1 rf2", "ESD cell 1"),
])
def test_broken_top_fails(old, new, match):
    text = TOP.read_text()
    assert old in text
    with pytest.raises(ladder.LadderError, match=match):
        top = text.replace(old, new)
        ladder.inductor_values(top, SPDT)
        ladder.path_resistances(top, SPDT)
        ladder.pad_elements(top, "1", SPDT)


def test_garbled_top_fails():
    with pytest.raises(ladder.LadderError):
        ladder.inductor_values("+ continuation first\n.subckt doors_spdt rfc\n.ends\n", SPDT)


# THE SP4T'S TOP
def sp4t(text=None):
    return ladder.topology(SP4T_PRODUCT, SP4T_TOP.read_text() if text is None else text)


def test_sp4t_shape():
    shape = sp4t()
    assert shape == ladder.Topology("doors_sp4t", ("1", "2", "3", "4"), "doors_sp4t_core", "lj",
                                    "doors_probe_first_shunt")
    assert shape.pads == {"c": "rfc", "1": "rf1", "2": "rf2", "3": "rf3", "4": "rf4"}
    assert shape.placed["j"] == [(ladder.SERIES, "d")] * 4
    assert shape.placed["a3n1"] == [(ladder.SERIES, "s"), ("doors_probe_first_shunt", "d")]
    assert shape.placed["a3n2"] == [(ladder.SHUNT, "d")] and "esd4" in shape.placed
    assert [shape.selection(state) for state in ("off", "rf1", "rf4")] == [0, 1, 4]


def test_sp4t_top_values():
    text, shape = SP4T_TOP.read_text(), sp4t()
    assert ladder.inductor_values(text, shape) == pytest.approx(
        {"lc": 190e-12, "la": 45e-12, "lb": 73e-12, "lo": 75e-12, "lsh": 0.5e-9, "lp": 0.6e-9, "lj": 0.33e-9})
    assert ladder.path_resistances(text, shape) == pytest.approx(
        {"rj": 0.71, "rn1": 0.8, "rn2": 0.8, "rn3": 0.8, "rn4": 0.8})
    assert ladder.core_nets(text, shape)[:14] == ["j", "a1n1", "a1n2", "a1n3", "a2n1", "a2n2", "a2n3",
                                                  "a3n1", "a3n2", "a3n3", "a4n1", "a4n2", "a4n3", "rfc"]


def test_sp4t_wire_loads_are_placed_on_their_nodes():
    found = {tokens[0]: parameter for tokens, parameter in ladder.wires(SP4T_TOP.read_text(), sp4t())}
    assert len(found) == 18
    assert found["xcj"] == "cwj" and found["xcrfc"] == "cwrfc"
    assert [found[f"xcs{arm}"] for arm in "1234"] == ["cws1", "cws2", "cws3", "cws4"]
    assert (found["xca3"], found["xcb3"], found["xcc3"]) == ("cwa3n1", "cwa3n2", "cwa3n3")
    # the pad's own loads travel with its ESD cell
    assert "xcfc" not in found
    assert "xcfc esd fmid cparasitic c=13.1f" in ladder.pad_elements(SP4T_TOP.read_text(), "c", sp4t())


def test_sp4t_probe_deck_holds_the_first_shunt_and_the_wires():
    text, ports, order = ladder.probe_deck("header.spice", "cells.spice", SP4T_TOP.read_text(), 2, sp4t())
    assert "xfirst_shunt_on first_shunt_on_d first_shunt_on_g 0 doors_probe_first_shunt" in text
    assert "xrfirst_shunt_off first_shunt_off_g goff 0 rhigh w=0.5u l=8.2u b=0" in text
    assert "xcs2_wire wire_xcs2 0 cparasitic c=5.2f" in text
    assert "xesd4 esd4_esd esd4_fmid esd4_rmid esd4_esdg doors_probe_esd" in text
    assert ports["wire_xcj"] == ["wire_xcj"] and len(order) == 8 + 1 + 5 + 18


def test_live_tops_parse():
    for switch in (product.load(product.SPDT), SP4T_PRODUCT):
        text = switch.top.read_text()
        shape = ladder.topology(switch, text)
        assert set(ladder.path_resistances(text, shape)) == {"rj", *(f"rn{arm}" for arm in shape.arms)}
        ladder.wires(text, shape)


@pytest.mark.parametrize("old, new, match", [
    ("xlj j vss doors_ind l={lj}", "", "no inductor xlj"),
    ("lj=0.33n ", "", "no parameter lj"),
    ("xlj j vss", "xlj jl vss", "lj joins"),
    ("xlp4 rf4 vss", "xlp4 a4n3 vss", "arm 4: the port shunt"),
    ("xrn3 a3n1 a3n1l", "xrn3 a3n1 a2n1l", "xrn3 joins"),
    ("xcs3 j a3n1 cparasitic", "xcs3 a1n2 a3n1 cparasitic", "no wiring between a1n2 and a3n1"),
    ("xcb2 a2n2 vss cparasitic", "xcb2 a2n2 a3n2 cparasitic", "no wiring between a2n2 and a3n2"),
    ("xcrfc rfc vss cparasitic c=2.6f", "xcrfc rf1 vss cparasitic c=2.6f", "no wiring between rf1 and vss"),
    ("xcj j vss cparasitic c=3f", "xcj j vss rparasitic r=3", "xcj on j, vss is not an element"),
    ("xcj j vss cparasitic c=3f", "xcj j vss cap_cmim w=5u l=5u", "xcj on j, vss is not an element"),
])
def test_broken_sp4t_top_fails(old, new, match):
    text = SP4T_TOP.read_text()
    assert old in text
    top = text.replace(old, new, 1)
    with pytest.raises(ladder.LadderError, match=match):
        shape = sp4t(top)
        ladder.inductor_values(top, shape)
        ladder.path_resistances(top, shape)
        ladder.wires(top, shape)


def test_product_without_lj_is_refused_on_the_sp4t_top(tmp_path):
    shape = ladder.Topology("doors_sp4t", ("1", "2", "3", "4"), "doors_sp4t_core")
    # without j_shunt the top's xlj is an element on J that the model would leave out
    with pytest.raises(ladder.LadderError, match="xlj on j, vss is not an element"):
        ladder.wires(SP4T_TOP.read_text(), shape)


def test_unknown_probe_and_model_keys_are_refused(tmp_path):
    switch = dataclasses.replace(SP4T_PRODUCT, model={"first_shunt": "doors_probe_nokit"})
    with pytest.raises(ladder.LadderError, match="doors_probe_nokit is not a shunt probe"):
        ladder.topology(switch, SP4T_TOP.read_text())
    text = (CASES / "products" / "doors_spdt.toml").read_text()
    for extra, message in (("\n[model]\ncore = \"doors_core\"\n", "may name only"),
                           ("\n[model]\nj_shunt = 1\n", "each as a string")):
        path = tmp_path / "doors_spdt.toml"
        path.write_text(text.replace('top = "blocks/', f'top = "{ROOT}/blocks/') + extra)
        with pytest.raises(product.ProductError, match=message):
            product.load(path)


# ELEMENTS FROM BLOCK ADMITTANCES
def pi(series, first, second):
    """Two-port admittance of a series admittance with a shunt at each port."""
    return np.array([[first + series, -series], [-series, second + series]])


def test_on_switch_known_answer_in_both_port_orders():
    drain, source = 0.86e-3 + 1j * OMEGA * 22e-15, 0.9e-3 + 1j * OMEGA * 23e-15
    y = pi(1 / 8.5, drain, source)
    expected = {"ron": 8.5, "cdon": 22e-15, "gdon": 0.86e-3, "cson": 23e-15, "gson": 0.9e-3}
    assert ladder.series_on(y) == pytest.approx(expected, rel=1e-9)
    swapped = ladder.series_on(y[::-1, ::-1])
    assert swapped["cdon"] == pytest.approx(23e-15) and swapped["gson"] == pytest.approx(0.86e-3)


def test_off_switch_known_answer():
    y = pi(1j * OMEGA * 30e-15, 0.47e-3 + 1j * OMEGA * 21e-15, 0.5e-3 + 1j * OMEGA * 22e-15)
    expected = {"coff": 30e-15, "cdoff": 21e-15, "gdoff": 0.47e-3, "csoff": 22e-15, "gsoff": 0.5e-3}
    assert ladder.series_off(y) == pytest.approx(expected, rel=1e-9)


def test_off_switch_with_a_bulk_node_gives_no_negative_element():
    # drain and source junctions of 25 fF to a bulk node with 400 ohm to ground, 20 fF across
    junction, bulk, across = 1j * OMEGA * 25e-15, 1 / 400, 1j * OMEGA * 20e-15
    total = 2 * junction + bulk
    y = np.array([[junction - junction ** 2 / total + across, -junction ** 2 / total - across],
                  [-junction ** 2 / total - across, junction - junction ** 2 / total + across]])
    assert (-y[0, 1]).real < 0                       # a pi reduction would show gain
    values = ladder.series_off(y)
    assert min(values.values()) > 0
    assert values["gdoff"] + 1j * OMEGA * (values["cdoff"] + values["coff"]) == pytest.approx(y[0, 0])
    assert values["coff"] == pytest.approx((20e-15 * OMEGA - (junction ** 2 / total).imag) / OMEGA)


def test_one_ports_known_answer():
    y = np.array([[1 / 30 + 1j * OMEGA * 17e-15]])
    assert ladder.shunt_on(y) == pytest.approx({"ronsh": 30, "consh": 17e-15}, rel=1e-9)
    assert ladder.one_port(0.12e-3 + 1j * OMEGA * 90e-15, "esd1") == pytest.approx(
        {"cesd1": 90e-15, "gesd1": 0.12e-3}, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda: ladder.series_on(pi(1 / 8.5, -0.1e-3 + 1j * OMEGA * 22e-15, 1j * OMEGA * 22e-15)),
    lambda: ladder.series_off(pi(-1j * OMEGA * 5e-15, 1j * OMEGA * 22e-15, 1j * OMEGA * 22e-15)),
    lambda: ladder.shunt_on(np.array([[-1 / 30]])),
    lambda: ladder.one_port(-0.1e-3 + 1j * OMEGA * 90e-15, "esd1"),
    lambda: ladder.one_port(complex("nan+nanj"), "trim"),
])
def test_active_or_broken_block_fails(call):
    with pytest.raises(ladder.LadderError, match="unphysical"):
        call()


def test_first_shunt_elements_known_answer():
    y = {"series_on": pi(1 / 8.5, 1e-3, 1e-3), "series_off": pi(1j * OMEGA * 30e-15, 1e-4, 1e-4),
         "shunt_on": 1 / 30 + 1j * OMEGA * 17e-15, "shunt_off": 0.1e-3 + 1j * OMEGA * 15e-15,
         "first_shunt_on": 1 / 20 + 1j * OMEGA * 27e-15, "first_shunt_off": 0.25e-3 + 1j * OMEGA * 24e-15,
         "trim": 1j * OMEGA * 31e-15, **{f"esd{suffix}": 1j * OMEGA * 90e-15 for suffix in "c1234"}}
    values = ladder.elements(y, sp4t())
    assert {name: values[name] for name in ("ronsh", "ronsh1", "consh1", "coffsh1", "goffsh1")} == pytest.approx(
        {"ronsh": 30, "ronsh1": 20, "consh1": 27e-15, "coffsh1": 24e-15, "goffsh1": 0.25e-3}, rel=1e-9)
    assert "cesd4" in values and "ronsh1" not in ladder.elements({**y, "esd3": 0, "esd4": 0}, SPDT)


def test_wire_loads_known_answer():
    found = [(["xcj"], "cwj"), (["xcx"], "cwj"), (["xcs2"], "cws2")]
    y = {"wire_xcj": 1j * OMEGA * 3e-15, "wire_xcx": 1j * OMEGA * 1.5e-15, "wire_xcs2": 1j * OMEGA * 5.2e-15}
    assert ladder.wire_loads(y, found) == pytest.approx({"cwj": 4.5e-15, "cws2": 5.2e-15}, rel=1e-9)
    with pytest.raises(ladder.LadderError, match="not a capacitance"):
        ladder.wire_loads({**y, "wire_xcs2": 1e-3 + 1j * OMEGA * 5.2e-15}, found)
    with pytest.raises(ladder.LadderError, match="unphysical"):
        ladder.wire_loads({**y, "wire_xcs2": -1j * OMEGA * 5.2e-15}, found)


# WIRING FROM THE EXTRACTION
def test_node_wiring_known_answer():
    values = ladder.node_wiring((CASES / "ladder_wiring.spice").read_text(), SPDT)
    assert {name: value * 1e15 for name, value in values.items()} == pytest.approx(WIRING, abs=1e-9)


@pytest.mark.parametrize("old, new, match", [
    (".subckt doors_probe_shunt d g b", ".subckt other_cell d g b", "doors_probe_shunt"),
    ("Cw13 esd1 vss 2.5f", "Cw13 esd1 vss 2.5q!", "cannot read"),
    ("Cw13 esd1 vss 2.5f", "Cw13 esd1 vss", "cannot read"),
    ("Cw13 esd1 vss 2.5f", "", "no port esd1"),
    ("Cw0 b d 6f", "Cw0 b d 9f", "more than the core"),
    ("Cw0 rf vss 2.5f", "Cw0 x vss 2.5f", "no port rf"),
    (".ends doors_probe_trim", "", "truncated"),
])
def test_garbled_wiring_fails(old, new, match):
    text = (CASES / "ladder_wiring.spice").read_text()
    assert old in text
    with pytest.raises(ladder.LadderError, match=match):
        ladder.node_wiring(text.replace(old, new), SPDT)


def test_missing_netlist_fails():
    with pytest.raises(ladder.LadderError, match="0 subcircuits doors_core"):
        ladder.node_wiring("", SPDT)


def test_schematic_core_has_no_wiring_of_its_own():
    text = (CASES / "ladder_wiring.spice").read_text().replace("* doors_core, extracted by the project\n", "")
    assert ladder.node_wiring(text, SPDT) == {f"cw{node}": 0.0 for node in SPDT.placed}
    with pytest.raises(ladder.LadderError, match="no port a2n3"):
        ladder.node_wiring(text.replace(" a2n3 rfc esdc", " rfc esdc"), SPDT)


def test_probes_must_be_extracted():
    text = (CASES / "ladder_wiring.spice").read_text()
    ladder.check_probes(text, SPDT)
    with pytest.raises(ladder.LadderError, match="doors_probe_shunt not extracted"):
        ladder.check_probes(text.replace("* doors_probe_shunt, extracted by Magic", "* doors_probe_shunt"), SPDT)
    with pytest.raises(ladder.LadderError, match="doors_probe_first_shunt not extracted"):
        ladder.check_probes(text, dataclasses.replace(SPDT, first_shunt="doors_probe_first_shunt"))


def test_compiled_model_is_the_configurations(tmp_path, monkeypatch):
    spdt, sp4t_model = tmp_path / "doors_spdt.osdi", tmp_path / "doors_sp4t.osdi"
    spdt.write_text("")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi /kit/psp103.osdi\nosdi '{spdt}'\n"
                                         f"osdi '{sp4t_model}'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert bench.compiled_model("doors_spdt") == spdt
    with pytest.raises(spice.SimulationError, match="run make model"):
        bench.compiled_model("doors_sp4t")
    with pytest.raises(spice.SimulationError, match="does not list the compiled doors_other model"):
        bench.compiled_model("doors_other")
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(spice.SimulationError, match="run through signoff"):
        bench.compiled_model("doors_spdt")


# AGREEMENT
def test_agreement_takes_the_worst_state_in_both_orders():
    transistors = {"rf1": np.full(8, 2.5), "rf2": np.full(8, 2.5)}
    small, large = np.full(8, 2.6), np.full(8, 2.5)
    large[5], large[0] = 3.0, 3.2                    # 28 GHz is the sixth point
    for model in ({"rf1": small, "rf2": large}, {"rf1": large, "rf2": small}):
        at_freq, band = ladder.agreement(model, transistors)
        assert at_freq == pytest.approx(0.5) and band == pytest.approx(0.7)


def test_agreement_without_28_ghz_fails():
    losses = {"rf1": np.zeros(3)}
    with pytest.raises(ladder.LadderError):
        ladder.agreement(losses, losses, freq_hz=np.array([24e9, 25e9, 26e9]))


# COMPILED MODEL AGAINST ITS SPICE TWIN
def compile_model(folder, name):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    out = folder / f"{name}.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(out)], check=True, capture_output=True)
    return out


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), "doors_spdt")


@pytest.fixture(scope="module")
def compiled_sp4t(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), "doors_sp4t")


def twin_losses(folder, deck, throws):
    spice.run(deck.read_text(), folder, "twin")
    scale, data = wrdata.read(folder / "out.txt", [f"{part}_{port}" for port in throws for part in ("re", "im")])
    assert np.allclose(scale, ladder.BAND_HZ, rtol=1e-9)
    return {port: -20 * np.log10(np.abs(2 * (data[f"re_{port}"] + 1j * data[f"im_{port}"]))) for port in throws}


@pytest.mark.parametrize("state", ["rf1", "rf2"])
def test_model_matches_its_spice_twin(tmp_path, compiled, state):
    model = ladder.model_losses(tmp_path, SPDT, dict(TWIN, **INDUCTORS), compiled, state)
    twin = twin_losses(tmp_path / "twin", CASES / f"ladder_twin_{state}.sp", ["rf1", "rf2"])
    assert np.max(np.abs(model[state] - twin[state])) < 1e-4
    assert 1 < model[state][0] < 10


@pytest.mark.parametrize("state", ["rf2", "off"])
def test_sp4t_model_matches_its_spice_twin(tmp_path, compiled_sp4t, state):
    shape = ladder.Topology("doors_sp4t", ("1", "2", "3", "4"), "doors_sp4t_core", "lj", "doors_probe_first_shunt")
    model = ladder.model_losses(tmp_path, shape, TWIN4, compiled_sp4t, state)
    twin = twin_losses(tmp_path / "twin", CASES / f"ladder_sp4t_twin_{state}.sp", ["rf1", "rf2", "rf3", "rf4"])
    for port in twin:
        assert np.max(np.abs(model[port] - twin[port])) < 1e-4
    if state == "rf2":
        assert 1 < model["rf2"][0] < 10 and min(model["rf1"].min(), model["rf4"].min()) > 20
    else:
        assert min(loss.min() for loss in model.values()) > 20
