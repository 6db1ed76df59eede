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
KEYS = ["rfc", "rfc_esd", "j", "a1n1", "a1n2", "a1n3", "rf1", "a2n1", "a2n2", "a2n3", "rf2"]
INDUCTORS = {"lc": 240e-12, "la": 35e-12, "lb": 73e-12, "lo": 84e-12, "lsh": 1.2e-9, "lp": 1.2e-9}

# values of tests/cases/ladder_twin_*.sp
TWIN = {"ron": 10, "coff": 28e-15, "goff": -0.2e-3,
        "c1": 38e-15, "g1": 1e-3, "c2": 15e-15, "g2": 0.1e-3, "c3": 15e-15, "g3": 0.1e-3,
        "ron1": 30, "ron2": 29, "ron3": 31, "con1": 37e-15, "con2": 17e-15, "con3": 18e-15,
        "cj": 46e-15, "gj": 1.7e-3, "cesdc": 80e-15, "gesdc": 0.24e-3, "cesd1": 80e-15, "gesd1": 0.24e-3,
        "cesd2": 79e-15, "gesd2": 0.23e-3, "ctrim": 22e-15, "gtrim": 0.1e-3}


# BODY OF THE TOP
def test_body_drops_the_inductors_and_splits_the_common_pad():
    text, ports, inductors = ladder.body(TOP.read_text())
    assert "doors_ind" not in text
    assert list(ports) == KEYS
    assert ports["j"] == "jl" and ports["a1n1"] == "a1n1l"
    assert "xrpc rfc_esd esdc" in text and "xcore j" in text
    assert inductors == pytest.approx(dict(INDUCTORS, lc=250e-12, lsh=0.7e-9))


def test_top_without_an_inductor_fails():
    text = "\n".join(line for line in TOP.read_text().splitlines() if not line.startswith("xlb2"))
    with pytest.raises(ladder.LadderError, match="xlb2"):
        ladder.body(text)


def test_top_with_the_shunt_inductor_elsewhere_fails():
    text = TOP.read_text().replace("xlsh rfc vss", "xlsh jl vss")
    with pytest.raises(ladder.LadderError, match="lsh"):
        ladder.body(text)


def test_top_with_a_port_shunt_elsewhere_fails():
    text = TOP.read_text().replace("xlp2 rf2 vss", "xlp2 a2n3 vss")
    with pytest.raises(ladder.LadderError, match="arm 2: the port shunt"):
        ladder.body(text)


def test_top_with_a_broken_arm_fails():
    text = TOP.read_text().replace("xlo1 a1n3 rf1", "xlo1 a1n2 rf1")
    with pytest.raises(ladder.LadderError, match="arm 1"):
        ladder.body(text)


def test_garbled_top_fails():
    with pytest.raises(ladder.LadderError):
        ladder.body("+ continuation first\n.subckt doors_spdt rfc\n.ends\n")


# PARAMETERS FROM AN ADMITTANCE MATRIX
def stamp(y, first, second, admittance):
    i, k = KEYS.index(first), KEYS.index(second)
    y[i, i] += admittance
    y[k, k] += admittance
    y[i, k] -= admittance
    y[k, i] -= admittance


def shunt(y, key, admittance):
    y[KEYS.index(key), KEYS.index(key)] += admittance


def test_parameters_of_a_known_ladder():
    omega = 2 * math.pi * ladder.FREQ_HZ
    y = np.zeros((len(KEYS), len(KEYS)), dtype=complex)
    stamp(y, "j", "a1n1", 1 / TWIN["ron"])
    stamp(y, "j", "a2n1", TWIN["goff"] + 1j * omega * TWIN["coff"])
    for node in "123":
        shunt(y, f"a1n{node}", TWIN[f"g{node}"] + 1j * omega * TWIN[f"c{node}"])
        shunt(y, f"a2n{node}", 1 / TWIN[f"ron{node}"] + 1j * omega * TWIN[f"con{node}"])
    for key, name in (("j", "j"), ("rfc_esd", "esdc"), ("rf1", "esd1"), ("rf2", "esd2"), ("rfc", "trim")):
        shunt(y, key, TWIN[f"g{name}"] + 1j * omega * TWIN[f"c{name}"])
    stamp(y, "a1n2", "a1n3", 1j * omega * 1e-15)       # a coupling the ladder leaves out
    values = ladder.parameters(y, KEYS, "rf1")
    assert values.pop("sel") == 1
    assert values == pytest.approx(TWIN, rel=1e-9)


def test_unphysical_admittance_fails():
    y = np.zeros((len(KEYS), len(KEYS)), dtype=complex)
    with pytest.raises(ladder.LadderError, match="unphysical"):
        ladder.parameters(y, KEYS, "rf1")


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
    values = dict(TWIN, sel=1 if state == "rf1" else 2)
    model = ladder.model_loss(tmp_path, values, INDUCTORS, compiled, state)
    spice.run((CASES / f"ladder_twin_{state}.sp").read_text(), tmp_path / "twin", "twin")
    scale, data = wrdata.read(tmp_path / "twin" / "out.txt", ["re_rf1", "im_rf1", "re_rf2", "im_rf2"])
    assert np.allclose(scale, ladder.BAND_HZ, rtol=1e-9)
    twin = -20 * np.log10(np.abs(2 * (data[f"re_{state}"] + 1j * data[f"im_{state}"])))
    assert np.max(np.abs(model - twin)) < 1e-4
    assert 1 < model[0] < 10
