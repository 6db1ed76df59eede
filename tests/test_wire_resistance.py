import pytest

from layout.doors_core import above, anode_side
from layout.wire_resistance import Path, WireError, edge_shares

# d3 as drawn: three 10 um fingers at a 1.53 um pitch, two anode strips each of 0.30 um Metal1
# under 0.30 um Metal2 joined by 24 Via1, 0.3 um straps down to the ground landing (Metal1 and
# Metal2, 5.7 um tall), 29 contacts a strip
D3 = {"anodes": [0.66, 1.17, 2.19, 2.70, 3.72, 4.23], "strip": (10.0, 0.3), "strip_contacts": 29,
      "anode_cuts": 24, "layers": {"anode": {"Metal1": 0.3, "Metal2": 0.3}}, "bus": {"height": 5.7}}


def test_ground_path_to_the_reverse_string_by_hand():
    path = Path("ground_reverse", "esdg label", "anode strips of d3")
    anode_side(path, D3, lambda x: abs(x - 0.2))

    # landing from x = 0.2, each step carrying what the strips beyond it draw
    stacked = 1 / (1 / 0.110 + 1 / 0.088)
    bus = stacked / 5.7 * (0.46 + 0.51 * (5 / 6) ** 2 + 1.02 * (4 / 6) ** 2 + 0.51 * (3 / 6) ** 2
                           + 1.02 * (2 / 6) ** 2 + 0.51 * (1 / 6) ** 2)
    per_um = 0.3 / 0.110 + 0.3 / 0.088
    straps = 0.3 / per_um / 6
    strips = 10.0 / per_um / 3 / 6
    metal2 = (0.3 / 0.088) / per_um
    column = 9.0 / 24 * metal2 ** 2 / 6
    contacts = 17.0 / 29 / 6
    assert bus == pytest.approx(0.013058, abs=1e-6)
    assert path.ohm == pytest.approx(bus + straps + strips + column + contacts, rel=1e-9)
    assert path.ohm == pytest.approx(0.228732, abs=1e-6)


def test_stacked_layers_share_by_conductance():
    assert above({"Metal1": 0.3, "Metal2": 0.3}, "Metal2") == pytest.approx(0.110 / (0.110 + 0.088))
    assert above(("Metal5", "TopMetal1"), "TopMetal1") == pytest.approx(0.088 / (0.088 + 0.018))
    path = Path("bus", "fed end", "far end")
    path.strap("bus", ("Metal1", "Metal2"), 2.0, 1.0)
    assert path.ohm == pytest.approx(2.0 / (1 / 0.110 + 1 / 0.088))


def test_many_equal_taps_give_a_third():
    path = Path("bar", "fed end", "taps")
    taps = 1000
    path.feed("bar", "Metal2", 1.0, [((index + 1) / taps, 1 / taps) for index in range(taps)])
    assert path.ohm == pytest.approx(0.088 / 3, rel=2e-3)


def test_parallel_sheets_and_cuts():
    path = Path("strip", "strap", "diffusion")
    path.stack("strip", 9.9, {"Metal1": 0.28, "Metal2": 0.2})
    path.cuts("contacts", "Cont", 29)
    sheets = 1 / (0.28 / (0.110 * 9.9) + 0.2 / (0.088 * 9.9))
    assert path.ohm == pytest.approx(sheets + 17.0 / 29, rel=1e-9)


def test_edge_strips_serve_one_finger_side():
    assert edge_shares(3) == pytest.approx([1 / 6, 2 / 6, 2 / 6, 1 / 6])


@pytest.mark.parametrize("call", [
    lambda path: path.strap("strap", "Metal9", 1.0, 0.4),
    lambda path: path.strap("strap", "Metal1", 1.0, 0.0),
    lambda path: path.strap("strap", "Metal1", -1.0, 0.4),
    lambda path: path.cuts("via", "Via1", 0),
    lambda path: path.cuts("via", "Via7", 2),
    lambda path: path.stack("strip", 1.0, {"Metal1": 0.2, "Metal2": -0.2}),
    lambda path: path.feed("bar", "Metal1", 0.4, []),
    lambda path: path.feed("bar", "Metal9", 0.4, [(1.0, 1.0)]),
    lambda path: path.feed("bar", ("Metal1", "Metal9"), 0.4, [(1.0, 1.0)]),
    lambda path: path.strap("strap", (), 1.0, 0.4),
    lambda path: path.feed("bar", "Metal1", lambda distance: 0.0, [(1.0, 1.0)]),
    lambda path: path.strap("strap", "Metal1", 1.0, 0.4, shares=(1.5,)),
])
def test_bad_geometry_fails(call):
    with pytest.raises(WireError):
        call(Path("bad", "here", "there"))
