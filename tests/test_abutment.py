"""Rows that a block can hold, through the kit's KLayout deck"""

import gdstk
import pytest

from gusset import rows
from gusset.cells import CELLS
from gusset.rows import Gap
from rule_edits import with_values

GUSSET = [name for name, entry in CELLS.items() if not entry.always_on and not entry.switch]
ALWAYS_ON = [name for name, entry in CELLS.items() if entry.always_on]
SWITCHES = [name for name, entry in CELLS.items() if entry.switch]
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


def row_length(cells, entries):
    return sum(entry.width if isinstance(entry, Gap) else rows.width_of(cells[entry[0]]) for entry in entries)


def filled(cells, least):
    """Gated cell pairs, repeated until the row is at least `least` um long."""
    entries = []
    while row_length(cells, entries) < least:
        entries += every_pair()
    return entries


def check(cells, tmp_path, layout, wanted=HVTP, extra=()):
    top = rows.lay(layout, cells)
    for shape in extra:
        top.add(shape)
    path = rows.write(top, cells, tmp_path / "rows.gds")
    found = rows.violations(path, tmp_path, wanted)
    print(f"  {path.name}: {found or 'no marker'} of {sorted(wanted) if wanted else 'every rule'}")
    return found


def test_gated_row_pairs_are_clean(cells, tmp_path):
    print(f"{', '.join(GUSSET)} in every pair and mirror in a gated row, with flipped gated rows across both rails "
          "at shifted offsets: no marker of any rule")
    pairs = every_pair()
    tap = ("gusset__tap_vgnd", False)
    layout = [
        (0.0, False, pairs),
        (HEIGHT, True, [tap] + pairs[1:] + pairs[:1]),
        (-HEIGHT, True, [tap, tap] + pairs[3:] + pairs[:3]),
    ]
    assert check(cells, tmp_path, layout, wanted=None) == {}


def test_every_rule_run_reports_a_planted_fault(cells, tmp_path):
    print("a met1 square of 0.10 um planted beside a gated row pair: the every-rule run reports m1.1")
    tap, fill = ("gusset__tap_vgnd", False), ("gusset__fill_8", False)
    layout = [(0.0, False, [tap, fill, tap]), (HEIGHT, True, [tap, fill, tap])]
    square = gdstk.rectangle((-2.0, 1.0), (-1.9, 1.1), layer=68, datatype=20)
    assert "m1.1" in check(cells, tmp_path, layout, wanted=None, extra=[square])


def test_region_boundary_under_kit_row_is_clean(cells, tmp_path):
    print("a gated row under a full always-on row of kit cells and gusset always-on cells across the VPWR rail: "
          "no marker of any rule")
    pairs = every_pair()
    length = sum(rows.width_of(cells[name]) for name, _ in pairs)
    kit, laid = [], 0.0
    while laid < length + 2:
        for name in KIT + ALWAYS_ON:
            kit.append((name, False))
            laid += rows.width_of(cells[name])
    layout = [(0.0, False, pairs), (HEIGHT, True, kit)]
    assert check(cells, tmp_path, layout, wanted=None) == {}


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


def test_always_on_cell_across_a_gated_row_is_caught(cells, tmp_path):
    print("two clamp0_1 meeting at one corner across a VPWR rail, with gusset fills in the other two places")
    clamp, fill_8, fill_1 = ("gusset__clamp0_1", False), ("gusset__fill_8", False), ("gusset__fill_1", False)
    layout = [(0.0, False, [clamp, fill_8, fill_1]), (HEIGHT, True, [fill_8, fill_1, clamp])]
    assert "hvtp.1" in check(cells, tmp_path, layout)


def test_kit_fills_sharing_an_edge_are_clean(cells, tmp_path):
    print("the same fills one site over, so that they share an edge across the rail")
    fill, inverter = ("sky130_fd_sc_hd__fill_1", False), ("gusset__inv_1", False)
    layout = [(0.0, False, [fill] * 4 + [inverter]), (HEIGHT, True, [fill] + [inverter] + [fill] * 3)]
    assert check(cells, tmp_path, layout) == {}


@pytest.mark.parametrize("least, found", [(0.84, {}), (0.83, {"nwell.1": 1})])
def test_fill_alone(tmp_path, least, found):
    print(f"gusset__fill_1 laid alone, its nwell widened to an nwell.1 of {least} um: {found or 'no marker'}")
    fill = CELLS["gusset__fill_1"].make(rules=with_values(nwell_1=least))
    layout = [(0.0, False, [("gusset__fill_1", False)])]
    assert check({"gusset__fill_1": fill.gds()}, tmp_path, layout, wanted=None) == found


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


# Laying rows

@pytest.fixture(scope="module")
def own():
    return rows.library_cells(GUSSET + SWITCHES, [])


def origins(top):
    return [(reference.cell.name, tuple(round(value, 3) for value in reference.origin), reference.x_reflection,
             round(reference.rotation, 3)) for reference in top.references]


def test_gap_leaves_room(own):
    print("a 1.38 um gap between two taps moves the second tap along by that much")
    top = rows.lay([(0.0, False, [("gusset__tap_vgnd", False), Gap(1.38), ("gusset__tap_vgnd", False)])], own)
    assert [origin for _, origin, _, _ in origins(top)] == [(0.0, 0.0), (1.84, 0.0)]


def test_tall_cell_spans_a_row_pair(own):
    print("a switch flips about its own middle and mirrors about its own width, and the row above leaves a gap for it")
    switch = SWITCHES[0]
    wide, tall = rows.width_of(own[switch]), rows.height_of(own[switch])
    assert tall == 2 * HEIGHT
    top = rows.lay([(0.0, False, [(switch, False), (switch, True)]), (HEIGHT, True, [Gap(2 * wide)]),
                    (2 * HEIGHT, True, [(switch, False)])], own)
    half_turn = round(3.141592653589793, 3)
    assert origins(top) == [(switch, (0.0, 0.0), False, 0.0), (switch, (round(2 * wide, 3), 0.0), True, half_turn),
                            (switch, (0.0, round(2 * HEIGHT + tall, 3)), True, 0.0)]


def test_cell_under_a_switch_fails(own):
    print("a tap laid in the row above a switch, where the switch reaches: refused")
    layout = [(0.0, False, [(SWITCHES[0], False)]), (HEIGHT, True, [("gusset__tap_vgnd", False)])]
    with pytest.raises(rows.RowError, match="overlaps"):
        rows.lay(layout, own)


def test_cells_that_abut_pass(own):
    print("cells that meet at an edge or a corner are not an overlap")
    tap = ("gusset__tap_vgnd", False)
    layout = [(0.0, False, [(SWITCHES[0], False), tap]), (2 * HEIGHT, False, [Gap(rows.width_of(own[SWITCHES[0]])), tap])]
    assert len(rows.lay(layout, own).references) == 3


@pytest.mark.parametrize("layout, message", [
    ([(0.0, False, [("gusset__nokit", False)])], "no layout"),
    ([(0.0, False, [("gusset__tap_vgnd",)])], "entry"),
    ([(0.0, False, [("gusset__tap_vgnd", "yes")])], "entry"),
    ([(0.0, False, ["gusset__tap_vgnd"])], "entry"),
    ([(0.0, False, [Gap(0)])], "positive width"),
    ([(0.0, False, [Gap(-0.46)])], "positive width"),
    ([(0.0, False, [Gap("0.46")])], "positive width"),
    ([(0.0, False)], "a row is"),
    ([[0.0, False, [("gusset__tap_vgnd", False)]]], "a row is"),
    ([(0.0, "flipped", [("gusset__tap_vgnd", False)])], "a row is"),
    ([("0", False, [("gusset__tap_vgnd", False)])], "a row is"),
    ([(0.0, False, ("gusset__tap_vgnd", False))], "a row is"),
])
def test_garbled_layout_fails(own, layout, message):
    print(f"{layout!r}: refused")
    with pytest.raises(rows.RowError, match=message):
        rows.lay(layout, own)


def test_cell_without_a_marker_fails():
    print("a cell with no areaid.sc marker can't be sized")
    bare = gdstk.Cell("bare")
    bare.add(gdstk.rectangle((0, 0), (0.46, 2.72), layer=68, datatype=20))
    with pytest.raises(rows.RowError, match="no areaid.sc marker"):
        rows.lay([(0.0, False, [("bare", False)])], {"bare": bare})


def test_cell_off_the_row_height_fails():
    print("a cell 4.00 um high, not a whole number of rows, is refused")
    odd = gdstk.Cell("odd")
    odd.add(gdstk.rectangle((0, 0), (0.46, 4.0), layer=81, datatype=4))
    with pytest.raises(rows.RowError, match="whole number"):
        rows.lay([(0.0, False, [("odd", False)])], {"odd": odd})
