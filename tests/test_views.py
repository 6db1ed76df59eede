import numpy as np
import pytest

from doors import product, sparam, touchstone, views

CORNER = "tt"


def networks(switch):
    """Each state's S: its throw passes half the wave to the common port, all-off reflects 0.9."""
    count = len(switch.ports)
    found = {}
    for state in switch.states:
        s = np.zeros((sparam.sweep().size, count, count), dtype=complex)
        if state == product.ALL_OFF:
            s[:, 0, 0] = 0.9
        else:
            s[:, switch.index(state), 0] = s[:, 0, switch.index(state)] = 0.5
        found[state] = s
    return found


def run(runs, view, code=2, left_out=()):
    switch = product.load(view.description)
    folder = runs / view.config / "spec" / "sparam" / CORNER / "trimmed"
    for state, s in networks(switch).items():
        if state not in left_out:
            touchstone.write(folder / f"{state}_code{code}", sparam.sweep(), s, switch.ports)
    return switch


def build(root):
    """Every file that make views copies, as stand-ins, and the blocks of both tops."""
    for view in views.VIEWS:
        for path in views.inputs(view) + [views.Path("blocks") / f"{block}.spice" for block in view.blocks]:
            (root / path).parent.mkdir(parents=True, exist_ok=True)
            (root / path).write_text(f"* {path.name}\n")


def test_sp4t_touchstone_of_every_state(tmp_path):
    switch = run(tmp_path / "runs", views.SP4T)
    written = views.touchstones(views.SP4T, tmp_path / "runs", tmp_path / "out", [CORNER])
    assert sorted(path.name for path in written) == sorted(f"doors_sp4t_tt_{state}.s5p"
                                                           for state in ("rf1", "rf2", "rf3", "rf4", "off"))

    third = touchstone.read(tmp_path / "out" / "doors_sp4t_tt_rf3.s5p", switch.ports, sparam.sweep())
    assert np.allclose(abs(third.s[:, 3, 0]), 0.5) and np.allclose(third.s[:, 1, 0], 0)
    off = (tmp_path / "out" / "doors_sp4t_tt_off.s5p").read_text()
    assert off.startswith("! DOORS SP4T, all off, corner tt, trim code 2\n")
    assert np.allclose(touchstone.read(tmp_path / "out" / "doors_sp4t_tt_off.s5p", switch.ports,
                                       sparam.sweep()).s[:, 0, 0], 0.9)


def test_missing_all_off_fails(tmp_path):
    run(tmp_path / "runs", views.SP4T, left_out=("off",))
    with pytest.raises(touchstone.TouchstoneError, match="expected one off_code\\*.s5p, found 0"):
        views.touchstones(views.SP4T, tmp_path / "runs", tmp_path / "out", [CORNER])


def test_two_codes_of_one_state_fail(tmp_path):
    run(tmp_path / "runs", views.SPDT, code=2)
    run(tmp_path / "runs", views.SPDT, code=3)
    with pytest.raises(touchstone.TouchstoneError, match="expected one rf1_code\\*.s3p, found 2"):
        views.touchstones(views.SPDT, tmp_path / "runs", tmp_path / "out", [CORNER])


def test_both_products_written(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    build(tmp_path)
    for view in views.VIEWS:
        run(tmp_path / "runs", view)
    views.main("runs", "out", [CORNER])

    names = {path.name for path in (tmp_path / "out").iterdir()}
    assert {"doors_core.gds", "doors_core.lef", "doors_sp4t_core.gds", "doors_sp4t_core.lef",
            "doors_sp4t_driver.gds", "doors_spdt.osdi", "doors_sp4t.osdi", "doors_spdt_tt_rf2.s3p",
            "doors_sp4t_tt_off.s5p"} <= names
    text = (tmp_path / "out" / "doors_sp4t_extracted.spice").read_text()
    parts = [line for line in text.splitlines() if line.startswith("* from ")]
    assert parts == ["* from build/extracted/doors_sp4t_core_own.spice", "* from build/extracted/doors_sp4t_driver.spice",
                     "* from blocks/doors_ind.spice", "* from blocks/doors_nwell.spice", "* from blocks/doors_sp4t.spice"]


@pytest.mark.parametrize("absent", ["build/gds/doors_sp4t_driver.gds", "build/gds/doors_sp4t_core.lef",
                                    "build/extracted/doors_sp4t_driver.spice", "build/model/doors_sp4t.osdi"])
def test_missing_file_fails(tmp_path, monkeypatch, absent):
    monkeypatch.chdir(tmp_path)
    build(tmp_path)
    for view in views.VIEWS:
        run(tmp_path / "runs", view)
    (tmp_path / absent).unlink()
    with pytest.raises(FileNotFoundError, match=f"^missing {absent}; make views builds them$"):
        views.main("runs", "out", [CORNER])
    assert not (tmp_path / "out").exists()
