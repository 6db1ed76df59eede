import re

import klayout.db as db
import pytest

from layout import lef

METAL1, METAL2, METAL3 = 8, 10, 30


def read(path):
    """Pins, obstructions, SIZE and ORIGIN of a written abstract; rectangles in um."""
    text = path.read_text()
    found = {"pins": {}, "obs": {}}
    for block, name, body in re.findall(r"^  (PIN (\w+)|OBS)\n(.*?)^  END", text, re.M | re.S):
        shapes = found["pins"].setdefault(name, {}) if name else found["obs"]
        for layer, rects in re.findall(r"LAYER (\w+) ;\n((?:\s+RECT .*\n)+)", body):
            shapes[layer] = [tuple(map(float, rect.split())) for rect in re.findall(r"RECT (.*) ;", rects)]
    found["size"] = tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()))
    found["origin"] = tuple(map(float, re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()))
    return found


def area(rects):
    return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in rects)


def drawing():
    """Two labelled Metal2 shapes, one of them an L, over a Metal1 strip and beside a Metal3 one."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    metal = {number: cell.shapes(layout.layer(number, 0)) for number in (METAL1, METAL2, METAL3)}
    metal[METAL1].insert(db.DBox(-1.0, -2.0, 5.0, 0.5))
    metal[METAL2].insert(db.DBox(0.0, 0.0, 2.0, 1.0))
    metal[METAL2].insert(db.DBox(3.0, 0.0, 4.0, 3.0))
    metal[METAL2].insert(db.DBox(3.0, 2.0, 6.0, 3.0))
    metal[METAL3].insert(db.DBox(0.0, 2.0, 2.0, 4.0))
    cell.shapes(layout.layer(METAL2, 25)).insert(db.DText("a", 1.0, 0.5))
    cell.shapes(layout.layer(METAL2, 25)).insert(db.DText("vss", 3.5, 1.0))
    return layout, cell


def test_pins_on_their_own_metal_and_the_rest_obstructed(tmp_path):
    layout, cell = drawing()
    found = read(lef.write(layout, cell, tmp_path / "pair.lef"))

    assert found["size"] == (7.0, 6.0)
    assert found["origin"] == (1.0, 2.0)
    assert found["pins"]["a"] == {"Metal2": [(0.0, 0.0, 2.0, 1.0)]}
    assert list(found["pins"]["vss"]) == ["Metal2"]
    assert area(found["pins"]["vss"]["Metal2"]) == pytest.approx(3.0 + 2.0)
    assert "USE GROUND" in (tmp_path / "pair.lef").read_text().split("PIN vss")[1].split("END vss")[0]

    # the labelled shapes are pins only, every other shape is obstruction
    assert set(found["obs"]) == {"Metal1", "Metal3"}
    assert found["obs"]["Metal1"] == [(-1.0, -2.0, 5.0, 0.5)]
    assert found["obs"]["Metal3"] == [(0.0, 2.0, 2.0, 4.0)]


def test_unlabelled_metal2_is_obstruction(tmp_path):
    layout, cell = drawing()
    cell.shapes(layout.layer(METAL2, 0)).insert(db.DBox(-1.0, 4.0, 0.0, 5.0))
    found = read(lef.write(layout, cell, tmp_path / "pair.lef"))
    assert found["obs"]["Metal2"] == [(-1.0, 4.0, 0.0, 5.0)]
    assert found["size"] == (7.0, 7.0)


@pytest.mark.parametrize("layer, text, x, y, message", [
    (METAL2, "b", 2.5, 0.5, "label b at \\(2.5, 0.5\\) is on no Metal2 of cell pair"),
    (METAL1, "b", 1.0, 1.5, "label b at \\(1, 1.5\\) is on no Metal1"),
    (METAL3, "b", 1.0, 0.5, "label b at \\(1, 0.5\\) is on no Metal3"),
    (METAL2, "c", 1.5, 0.5, "labels a and c are on one Metal2 shape"),
])
def test_bad_labels_fail(tmp_path, layer, text, x, y, message):
    layout, cell = drawing()
    cell.shapes(layout.layer(layer, 25)).insert(db.DText(text, x, y))
    with pytest.raises(lef.LefError, match=message):
        lef.write(layout, cell, tmp_path / "pair.lef")
    assert not (tmp_path / "pair.lef").exists()


def test_no_labels_fail(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(METAL1, 0)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    with pytest.raises(lef.LefError, match="cell bare has no port labelled on metal"):
        lef.write(layout, cell, tmp_path / "bare.lef")


def test_main_writes_beside_the_gds(tmp_path):
    layout, _ = drawing()
    layout.write(str(tmp_path / "pair.gds"))
    lef.main(tmp_path / "pair.gds")
    assert read(tmp_path / "pair.lef")["pins"]["a"] == {"Metal2": [(0.0, 0.0, 2.0, 1.0)]}

    with pytest.raises(lef.LefError, match="missing .*absent.gds"):
        lef.main(tmp_path / "absent.gds")
    (tmp_path / "other.gds").write_bytes((tmp_path / "pair.gds").read_bytes())
    with pytest.raises(lef.LefError, match="has no cell other"):
        lef.main(tmp_path / "other.gds")
