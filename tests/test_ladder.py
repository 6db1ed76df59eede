import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from doors import ladder, spice, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOP = ROOT / "blocks" / "doors_spdt.spice"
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

# residuals of tests/cases/ladder_wiring.spice, worked by hand (fF)
WIRING = {"cwj": 2.0, "cwa1n1": 1.0, "cwa1n2": 1.2, "cwa1n3": 0.7, "cwa2n1": 1.5, "cwa2n2": 0.0,
          "cwa2n3": 0.0, "cwrfc": 1.5, "cwesdc": 1.0, "cwesd1": 0.5, "cwesd2": 0.5}


# THE TOP
def test_top_values():
    text = TOP.read_text()
    assert ladder.inductor_values(text) == pytest.approx(dict(INDUCTORS, lc=270e-12, lo=100e-12, lsh=0.55e-9, lp=0.6e-9))
    assert ladder.path_resistances(text) == pytest.approx({"rj": 0.71, "rn1": 0.8, "rn2": 0.8})
    assert ladder.core_nets(text)[:8] == ["j", "a1n1", "a1n2", "a1n3", "a2n1", "a2n2", "a2n3", "rfc"]


def test_pad_elements_are_the_tops_renamed():
    lines = ladder.pad_elements(TOP.read_text(), "1")
    assert sorted(lines) == sorted(["xwf1 fmid 0 doors_nwell w=19.96u l=5.62u",
                                    "xwr1 rmid 0 doors_nwell w=13.93u l=5.12u",
                                    "xwp1 esd 0 doors_nwell w=13.93u l=5.12u",
                                    "xrp1 pad esd rparasitic r=0.21", "xrg1 esdg 0 rparasitic r=0.47"])
    assert "xrpc pad esd rparasitic r=0.21" in ladder.pad_elements(TOP.read_text(), "c")


def test_probe_deck_carries_both_states_and_the_pads():
    text, ports, order = ladder.probe_deck("header.spice", "cells.spice", TOP.read_text(), 2)
    assert "xrseries_on series_on_g gon 0 rhigh w=0.5u l=3.6u b=0" in text
    assert "xrshunt_off shunt_off_g goff 0 rhigh w=0.5u l=12.3u b=0" in text
    assert "vtrim1 trim_t1 0 dc {1*vdd}" in text and "vtrim0 trim_t0 0 dc {0*vdd}" in text
    assert "xrp2_esd2 esd2_pad esd2_esd rparasitic r=0.21" in text
    assert ports["series_off"] == ["series_off_d", "series_off_s"] and len(order) == 10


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
        ladder.inductor_values(top)
        ladder.path_resistances(top)
        ladder.pad_elements(top, "1")


def test_garbled_top_fails():
    with pytest.raises(ladder.LadderError):
        ladder.inductor_values("+ continuation first\n.subckt doors_spdt rfc\n.ends\n")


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


# WIRING FROM THE EXTRACTION
def test_node_wiring_known_answer():
    values = ladder.node_wiring((CASES / "ladder_wiring.spice").read_text())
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
        ladder.node_wiring(text.replace(old, new))


def test_missing_netlist_fails():
    with pytest.raises(ladder.LadderError, match="0 subcircuits doors_core"):
        ladder.node_wiring("")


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
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    out = tmp_path_factory.mktemp("model") / "doors_spdt.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "doors_spdt.va"), "-o", str(out)], check=True,
                   capture_output=True)
    return out


@pytest.mark.parametrize("state", ["rf1", "rf2"])
def test_model_matches_its_spice_twin(tmp_path, compiled, state):
    values = dict(TWIN, **INDUCTORS, sel=1 if state == "rf1" else 2)
    model = ladder.model_loss(tmp_path, values, compiled, state)
    spice.run((CASES / f"ladder_twin_{state}.sp").read_text(), tmp_path / "twin", "twin")
    scale, data = wrdata.read(tmp_path / "twin" / "out.txt", ["re_rf1", "im_rf1", "re_rf2", "im_rf2"])
    assert np.allclose(scale, ladder.BAND_HZ, rtol=1e-9)
    twin = -20 * np.log10(np.abs(2 * (data[f"re_{state}"] + 1j * data[f"im_{state}"])))
    assert np.max(np.abs(model - twin)) < 1e-4
    assert 1 < model[0] < 10
