import pytest

from layout.doors_core import above, anode_side, switch_strips
from layout.wire_resistance import Path, WireError, edge_shares

# A reverse-string diode as drawn: five 4.5 um fingers at a 2.51 um pitch, each finger's two
# anode strips of 0.30 um Metal1 under one 0.80 um Metal2 bar over the lower 0.62 of the finger
# and the 0.3 um strap below it, joined by 14 Via1; 13 contacts a strip
BAR = [(0.0, 0.62, {"Metal1": 0.6, "Metal2": 0.8}), (0.62, 1.0, {"Metal1": 0.6})]
D3 = {"fingers": 5, "width": 4.5, "strip_contacts": 13, "bus": {"height": 2.0},
      "pairs": [{"x": 1.5 + 2.51 * index, "segments": BAR, "strap": {"Metal1": 0.8, "Metal2": 0.8},
                 "cuts": {"Via1": 14}} for index in range(5)]}


def test_ground_path_to_the_reverse_string_by_hand():
    path = Path("ground_reverse", "esdg label", "anode strips of d3")
    anode_side(path, D3, lambda x: ("", abs(x - 0.5)))

    # bus from x = 0.5, each step carrying what the pairs beyond it draw
    stacked = 1 / (1 / 0.110 + 1 / 0.088)
    bus = stacked / 2.0 * (1.0 + 2.51 * (0.8 ** 2 + 0.6 ** 2 + 0.4 ** 2 + 0.2 ** 2))
    straps = 0.3 / (0.8 / 0.110 + 0.8 / 0.088) * 5 * 0.2 ** 2
    lower, upper = 1 / (0.6 / 0.110 + 0.8 / 0.088), 0.110 / 0.6
    bars = 4.5 / 3 * (lower * (1 - 0.38 ** 3) + upper * 0.38 ** 3) * 5 * 0.2 ** 2
    metal2 = (0.8 / 0.088) / (0.6 / 0.110 + 0.8 / 0.088)
    column = 9.0 / 14 * 5 * (metal2 * 0.2) ** 2
    contacts = 17.0 / 13 * 10 * 0.1 ** 2
    assert path.ohm == pytest.approx(bus + straps + bars + column + contacts, rel=1e-9)
    assert path.ohm == pytest.approx(0.305, abs=1e-3)


# The series switch's drain strips as drawn: 9.9 um of 0.28 um Metal1, its own 0.28 um Metal2
# over the half next to the J bar with 12 Via1, and 29 contacts; the strips at the edge of the
# device serve one finger
def series_strip(**changes):
    strip = {"left": 1.19, "right": 11.09, "reach": 0.5, "widths": {"Metal1": 0.28, "Metal2": 0.28},
             "cuts": {"Via1": 12, "Cont": 29}}
    return {**strip, **changes}


DRAINS = [4 / 14, 4 / 14, 4 / 14, 2 / 14]


def test_series_strips_with_half_metal2_by_hand():
    path = Path("rf_j", "j label", "drain strips")
    switch_strips(path, [(series_strip(), share) for share in DRAINS], "drain")

    squares = sum(share ** 2 for share in DRAINS)
    lower, upper = 1 / (0.28 / 0.110 + 0.28 / 0.088), 0.110 / 0.28
    strips = 9.9 / 3 * (lower * (1 - 0.5 ** 3) + upper * 0.5 ** 3) * squares
    assert path.ohm == pytest.approx(strips + (9.0 / 12 + 17.0 / 29) * squares, rel=1e-9)
    assert path.ohm == pytest.approx(0.532, abs=1e-3)


def test_series_strips_under_the_kit_stubs_are_drawn_evenly():
    path = Path("rf_j", "j label", "drain strips")
    whole = series_strip(reach=1.0, widths={"Metal1": 0.28, "Metal2": 0.20}, cuts={"Via1": 21, "Cont": 29})
    switch_strips(path, [(whole, share) for share in DRAINS], "drain")
    stacked = 9.9 / (0.28 / 0.110 + 0.20 / 0.088) / 3
    squares = sum(share ** 2 for share in DRAINS)
    assert path.ohm == pytest.approx((stacked + 9.0 / 21 + 17.0 / 29) * squares, rel=1e-9)
    assert path.pieces[0].ohm == pytest.approx(0.182, abs=1e-3)


def test_series_strips_must_match():
    side = [(series_strip(), 0.5), (series_strip(reach=0.4), 0.5)]
    with pytest.raises(ValueError):
        switch_strips(Path("rf_j", "j label", "drain strips"), side, "drain")
    with pytest.raises(WireError):
        switch_strips(Path("rf_j", "j label", "drain strips"), [(series_strip(reach=0.0), 1.0)], "drain")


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


def test_strip_drained_in_segments():
    path = Path("strip", "bus", "diffusion")
    path.drained("strip", 5.0, [(0.0, 0.4, {"Metal1": 0.3, "Metal2": 0.3}), (0.4, 1.0, {"Metal1": 0.3})], [0.5, 0.5])
    lower, upper = 1 / (0.3 / 0.110 + 0.3 / 0.088), 0.110 / 0.3
    whole = 5.0 / 3 * (lower * (1 - 0.6 ** 3) + upper * 0.6 ** 3) * 2 * 0.5 ** 2
    assert path.ohm == pytest.approx(whole, rel=1e-9)
    # the upper segment carries what the strip has left at its start
    assert path.pieces[1].sections[0].share == pytest.approx(0.5 * 0.6)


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
    lambda path: path.drained("strip", 1.0, [(0.5, 0.2, {"Metal1": 0.3})]),
    lambda path: path.drained("strip", 1.0, [(0.0, 1.0, {"Metal9": 0.3})]),
])
def test_bad_geometry_fails(call):
    with pytest.raises(WireError):
        call(Path("bad", "here", "there"))
