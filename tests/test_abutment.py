"""Rows that a block can hold, through the kit's KLayout deck"""

import pytest

from gusset import rows
from gusset.cells import CELLS

GUSSET = [name for name, entry in CELLS.items() if not entry.always_on]
ALWAYS_ON = [name for name, entry in CELLS.items() if entry.always_on]
KIT = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]
HVTP = {"hvtp.1", "hvtp.2"}
HEIGHT = 2.72


@pytest.fixture(scope="module")
def cells():
    return rows.library_cells(GUSSET + ALWAYS_ON, KIT)


def every_pair():
    """Each gusset cell beside each, in all four mirror pairings."""
    entries = []
    for left in GUSSET:
        for right in GUSSET:
            for left_mirrored in (False, True):
                for right_mirrored in (False, True):
                    entries += [(left, left_mirrored), (right, right_mirrored)]
    return entries


def check(cells, tmp_path, layout, wanted=HVTP):
    path = rows.write(rows.lay(layout, cells), cells, tmp_path / "rows.gds")
    found = rows.violations(path, tmp_path, wanted)
    print(f"  {path.name}: {found or 'no marker'} of {sorted(wanted) if wanted else 'every rule'}")
    return found


def test_gated_row_pairs_are_clean(cells, tmp_path):
    print("gusset cells in a gated row with flipped gated rows across both rails, at shifted offsets")
    pairs = every_pair()
    tap = ("gusset__tap_vgnd", False)
    layout = [
        (0.0, False, pairs),
        (HEIGHT, True, [tap] + pairs[1:] + pairs[:1]),
        (-HEIGHT, True, [tap, tap] + pairs[3:] + pairs[:3]),
    ]
    assert check(cells, tmp_path, layout) == {}


def test_region_boundary_under_kit_row_is_clean(cells, tmp_path):
    print("a gated row under a full always-on row of kit cells and gusset always-on cells across the VPWR rail")
    pairs = every_pair()
    length = sum(rows.width_of(cells[name]) for name, _ in pairs)
    kit, laid = [], 0.0
    while laid < length + 2:
        for name in KIT + ALWAYS_ON:
            kit.append((name, False))
            laid += rows.width_of(cells[name])
    layout = [(0.0, False, pairs), (HEIGHT, True, kit)]
    assert check(cells, tmp_path, layout) == {}


def test_always_on_rows_are_clean(cells, tmp_path):
    print("gusset always-on cells between kit cells, in both mirrors, with flipped always-on rows across both rails: no marker of any rule")
    kit = [(name, False) for name in KIT]
    row = []
    for name in ALWAYS_ON:
        for mirrored in (False, True):
            row += kit + [(name, mirrored)]
    row += kit
    layout = [(0.0, False, row), (HEIGHT, True, row[2:] + row[:2]), (-HEIGHT, True, row[1:] + row[:1])]
    assert check(cells, tmp_path, layout, wanted=None) == {}


def test_kit_checkerboard_is_caught(cells, tmp_path):
    print("two kit fill cells meeting at one corner across a VPWR rail, with gusset inverters beside them")
    fill, inverter = ("sky130_fd_sc_hd__fill_1", False), ("gusset__inv_1", False)
    layout = [(0.0, False, [fill] * 4 + [inverter]), (HEIGHT, True, [inverter] + [fill] * 4)]
    assert "hvtp.1" in check(cells, tmp_path, layout)


def test_kit_fills_sharing_an_edge_are_clean(cells, tmp_path):
    print("the same fills one site over, so that they share an edge across the rail")
    fill, inverter = ("sky130_fd_sc_hd__fill_1", False), ("gusset__inv_1", False)
    layout = [(0.0, False, [fill] * 4 + [inverter]), (HEIGHT, True, [fill] + [inverter] + [fill] * 3)]
    assert check(cells, tmp_path, layout) == {}


def test_missing_kit_fails(monkeypatch):
    print("no PDK_ROOT: the check fails")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rows.RowError, match="PDK_ROOT"):
        rows.library_cells([], ["sky130_fd_sc_hd__fill_1"])


def test_unknown_kit_cell_fails():
    print("a cell the kit lacks: the check fails")
    with pytest.raises(rows.RowError, match="no cell"):
        rows.library_cells([], ["nokit__fill_1"])


def test_garbled_report_fails(tmp_path):
    print("a report that is not XML, one without items, and an item without a rule: each fails")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories>")
    with pytest.raises(rows.RowError, match="not a report"):
        rows.count(garbled)
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("<report-database><categories/></report-database>")
    with pytest.raises(rows.RowError, match="no categories or items"):
        rows.count(empty)
    nameless = tmp_path / "nameless.lyrdb"
    nameless.write_text("<report-database><categories/><items><item><category></category></item></items></report-database>")
    with pytest.raises(rows.RowError, match="no category"):
        rows.count(nameless)


def test_report_counts_by_rule(tmp_path):
    print("two markers of one rule and one of another are counted apart")
    report = tmp_path / "two.lyrdb"
    report.write_text("<report-database><categories/><items>"
                      "<item><category>'hvtp.1'</category></item><item><category>'hvtp.1'</category></item>"
                      "<item><category>'m1.2'</category></item></items></report-database>")
    assert rows.count(report) == {"hvtp.1": 2, "m1.2": 1}
    assert rows.count(report, {"m1.2"}) == {"m1.2": 1}
