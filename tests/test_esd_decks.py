import pytest

from benches import esd
from doors import product

SPDT = product.load(product.SPDT)


def deck(against):
    return esd.zap_deck(SPDT, "header.spice", "cells.spice", "rf1", 500.0, ["xdut.j", "vss"], esd.SOLVER,
                        against)


def test_zap_against_vss_holds_vss_at_ground_and_leaves_the_other_ports_open():
    text = deck("vss")
    assert "vvss vss 0 dc 0" in text
    assert "vtie" not in text
    assert "lhbm coil rf1" in text


def test_pin_to_pin_zap_ties_the_other_rf_ports_and_floats_the_supplies():
    text = deck("pin")
    lines = text.splitlines()
    assert "vtie_rfc rfc 0 dc 0" in lines and "vtie_rf2 rf2 0 dc 0" in lines
    assert not any(line.startswith("vtie_rf1") for line in lines)
    assert "vvss" not in text
    for pin in ("vss", "vdd", "sel", "trim0", "trim1"):
        assert f"r{pin} {pin} 0 1g" in lines
    assert "against the other RF ports" in lines[0]


def test_drop_against_the_other_ports_uses_the_same_pins():
    text = esd.drop_deck(SPDT, "header.spice", "cells.spice", "rfc", 1, esd.DROP_SOLVER, "pin")
    assert "vtie_rf1 rf1 0 dc 0" in text and "vtie_rf2 rf2 0 dc 0" in text
    assert "vvss" not in text


def test_unknown_return_is_refused():
    with pytest.raises(ValueError, match="unknown return vdd"):
        deck("vdd")


def test_level_names():
    assert esd.level_name("500v", "vss") == "500v"
    assert esd.level_name("1kv", "pin") == "1kv_pin"


@pytest.mark.parametrize("kwargs, message", [
    ({"tripled": "some"}, "tripled is some"),
    ({"bounds": ("plain",), "returns": ("pin",)}, "card bounds rerun the worst zap against vss"),
])
def test_bad_bench_arguments_are_refused(kwargs, message):
    with pytest.raises(ValueError, match=message):
        esd.bench(SPDT, "500v", **kwargs)


def test_zap_deck_carries_its_solver():
    lines = deck("vss").splitlines()
    assert f".option {esd.SOLVER.options}" in lines
    assert f"tran 0.2n 1e-07 0 {esd.SOLVER.step_ps:g}p" in lines
    reference = esd.zap_deck(SPDT, "header.spice", "cells.spice", "rf1", 500.0, ["vss"], esd.REFERENCE).splitlines()
    assert ".option reltol=1e-3 klu" in reference and "tran 0.2n 4e-07 0 200p" in reference
