import shutil

import pytest

from benches import idle, route
from doors import product

CASES = product.ROOT / "tests" / "cases" / "products"


def variant(tmp_path, old, new, name="doors_spdt"):
    text = (CASES / "doors_spdt.toml").read_text()
    assert old in text
    path = tmp_path / f"{name}.toml"
    path.write_text(text.replace(old, new))
    return path


def test_spdt_description():
    switch = product.load(product.SPDT)
    assert switch.common == "rfc" and switch.throws == ("rf1", "rf2")
    assert switch.controls == ("sel",)
    assert switch.dut() == "xdut rfc rf1 rf2 sel trim0 trim1 vdd vss doors_spdt"
    assert not switch.has_all_off
    assert switch.top.is_absolute() and switch.trim_table.is_absolute()


def test_case_reads_as_the_product():
    assert product.load(CASES / "doors_spdt.toml") == product.load(product.SPDT)


@pytest.mark.parametrize("old, new, message", [
    ('pins = ["rfc", "rf1", "rf2", "sel"', 'pins = ["rfc", "rf2", "rf1", "sel"', "the top's .subckt has"),
    ("rf1 = {sel = 1}", "rf1 = {sel = 2}", "state rf1 must set each of"),
    ("rf1 = {sel = 1}", "rf1 = {sel = 0}", "two states share"),
    ("rf1 = {sel = 1}\n", "", "no state for"),
    ('rf2 = {sel = 0}', 'rf3 = {sel = 0}', "state rf3 is neither"),
    ('[["rf2", "rf1"]', '[["rf2", "off"]', "must join two different states"),
    ('p1db_state = "rf1"', 'p1db_state = "rfc"', "is not a throw"),
    ('top = "blocks/doors_spdt.spice"', 'top = "blocks/nokit.spice"', "missing top"),
    ('trim_table = "trim/codes.csv"\n', '', "missing keys"),
    ('[states]', 'states = [', "cannot read"),
])
def test_bad_descriptions_are_refused(tmp_path, old, new, message):
    with pytest.raises(product.ProductError, match=message):
        product.load(variant(tmp_path, old, new))


def test_subcircuit_is_named_as_the_file(tmp_path):
    path = tmp_path / "doors_other.toml"
    shutil.copyfile(CASES / "doors_spdt.toml", path)
    with pytest.raises(product.ProductError, match="no .subckt doors_other"):
        product.load(path)


def test_missing_description_and_argument():
    with pytest.raises(product.ProductError, match="cannot read"):
        product.load(CASES / "missing.toml")
    with pytest.raises(product.ProductError, match="name the product"):
        product.from_argv([])


def test_idle_sequence_sees_every_edge():
    switch = product.load(product.SPDT)
    slots = idle.sequence(switch)
    assert slots == [("rf2", 0), ("rf2", 1), ("rf2", 2), ("rf2", 3),
                     ("rf1", 3), ("rf1", 2), ("rf1", 1), ("rf1", 0), ("rf2", 0)]
    pins = idle.levels(switch, slots)
    assert idle.pwl(pins["sel"]) == "pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0)"
    assert idle.pwl(pins["trim1"]) == "pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0)"


def test_route_edges():
    switch = product.load(product.SPDT)
    assert [route.name(edge) for edge in switch.edges] == ["rf1", "rf2"]
    assert route.kind(("rf1", "off")) == "into_all_off" and route.watched(("rf1", "off")) == "rf1"
    assert route.kind(("off", "rf1")) == "out_of_all_off" and route.name(("off", "rf1")) == "out_of_all_off"
    text = route.deck(switch, "header.spice", "cells.spice", 1, ("rf2", "rf1"))
    assert "vsel selsrc 0 pwl(0 {0*vdd} 1.0n {0*vdd} 1.1n {1*vdd})" in text
    assert "rsel selsrc sel 1000" in text and "rload2 rf2 0 50" in text
    assert f".option {route.SOLVER.options}" in text.splitlines()
    assert f"tran {route.SOLVER.step_ps:g}p 11.0n 0 {route.SOLVER.step_ps:g}p" in text.splitlines()
    text = route.deck(switch, "header.spice", "cells.spice", 1, ("rf2", "rf1"), route.REFERENCE)
    assert ".option method=gear reltol=1e-4 klu" in text.splitlines() and "tran 1p 11.0n 0 1p" in text.splitlines()
