from pathlib import Path

import pytest

from layout import current_density
from layout.current_density import DensityError, density, failure_density, limit, read
from layout.wire_resistance import Path as WirePath

CASES = Path(__file__).parent / "cases"
DRAWING = CASES / "density_drawing.txt"


def sections(path):
    return {section.layer: section for piece in path.pieces for section in piece.sections}


def test_thin_strip_at_a_fifth_of_the_peak():
    path = WirePath("taps", "strip", "bus")
    path.stack("tap strips", 10.0, {"Metal1": 0.16}, [0.2] * 4 + [0.1] * 2, even=True)
    # 0.2 x 0.667 A through 0.16 x 0.42 um
    assert density(sections(path)["Metal1"]) == pytest.approx(198.4, rel=0.01)


def test_stack_splits_by_conductance_in_either_order():
    metal1 = 0.3 / 0.110 / (0.3 / 0.110 + 0.5 / 0.088)
    for widths in ({"Metal1": 0.3, "Metal2": 0.5}, {"Metal2": 0.5, "Metal1": 0.3}):
        path = WirePath("strip", "here", "there")
        path.stack("strip", 5.0, widths, [0.4])
        found = sections(path)
        assert found["Metal1"].share == pytest.approx(0.4 * metal1)
        assert found["Metal2"].share == pytest.approx(0.4 * (1 - metal1))
        assert found["Metal2"].area == pytest.approx(0.5 * 0.49)


def test_cuts_share_their_group_and_feeds_peak_at_the_fed_end():
    path = WirePath("bus", "label", "strips")
    path.cuts("contacts", "Cont", 20, [0.25, 0.5])
    path.feed("bus", ("Metal1", "Metal2"), 2.0, [(1.0, 0.5), (3.0, 0.5)])
    cut, metal1 = path.pieces[0].sections[0], path.pieces[1].sections[0]
    assert (cut.share, cut.area) == pytest.approx((0.5 / 20, 0.16 ** 2))
    assert metal1.share == pytest.approx(2.0 / 0.110 / (2.0 / 0.110 + 2.0 / 0.088))


def test_metal1_melts_at_the_hand_figure():
    # 0.110 ohm/sq x 0.42 um, 85 to 660 C in 75 ns
    assert failure_density("Metal1") == pytest.approx(42.19, abs=0.01)
    assert limit("Metal1") == pytest.approx(42.19 / 2, abs=0.01)
    assert limit("Cont") == limit("Metal1")
    assert limit("TopVia2") == limit("TopMetal2")
    with pytest.raises(DensityError):
        limit("Metal9")


def test_table_of_the_drawing_reads():
    found, diodes = read(CASES / "density_table.txt", DRAWING)
    assert {row.path for row in found} == set(current_density.ESD_PATHS)
    worst = max(found, key=lambda row: row.ratio)
    assert (worst.path, worst.layer, worst.ratio) == ("rmid", "Metal1", 12.5399)
    assert diodes == {"d3": (3, 10.0), "d4": (1, 10.0), "d1": (5, 10.0), "d2": (10, 10.0)}


def test_table_written_reads_back(tmp_path):
    rows, diodes = read(CASES / "density_table.txt", DRAWING)
    table = tmp_path / "table.txt"
    table.write_text(current_density.text(rows, current_density.sha256(DRAWING), diodes))
    assert read(table, DRAWING) == (rows, diodes)


@pytest.mark.parametrize("name, message", [
    ("density_missing.txt", "cannot read"),
    ("density_garbled.txt", "not a number"),
    ("density_truncated.txt", "truncated"),
    ("density_stale.txt", "another"),
])
def test_reader_refuses(name, message):
    with pytest.raises(DensityError, match=message):
        read(CASES / name, DRAWING)


def test_reader_refuses_without_the_drawing(tmp_path):
    with pytest.raises(DensityError, match="cannot read"):
        read(CASES / "density_table.txt", tmp_path / "doors_core.gds")


def test_extracted_diodes_of_one_cell():
    found = current_density.extracted_diodes(CASES / "density_netlist.spice")
    assert found == {"d1": (5, 10.0), "d2": (10, 10.0), "d3": (3, 10.0), "d4": (1, 10.0)}


def bench(monkeypatch, table, netlist):
    monkeypatch.setattr(current_density, "files", lambda core: (str(DRAWING), str(CASES / table)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    return current_density.main()


def test_bench_prints_the_largest_ratio(monkeypatch, capsys):
    assert bench(monkeypatch, "density_table.txt", "density_netlist.spice") == 0
    assert "ratio = 12.5399" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("table, netlist", [
    ("density_garbled.txt", "density_netlist.spice"),
    ("density_table.txt", "own_one_diode.spice"),
    ("density_table.txt", "density_no_netlist.spice"),
])
def test_bench_fails_on_a_refused_table_or_netlist(monkeypatch, capsys, table, netlist):
    assert bench(monkeypatch, table, netlist) == 1
    assert "ratio =" not in capsys.readouterr().out
