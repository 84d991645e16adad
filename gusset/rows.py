"""Row arrays for DRC"""

import dataclasses
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

from . import kit
from . import rules as rule_table
from .cells import CELLS

KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"


class RowError(RuntimeError):
    """A row array that could not be laid or checked."""


def pdk_file(relative):
    return kit.pdk_file(relative, RowError)


def library_cells(names, kit_names):
    """gdstk cells of the named gusset cells, built afresh, and of the named kit cells with their children."""
    found = {}
    table = rule_table.load()
    for name in names:
        found[name] = CELLS[name].make(rules=table).gds()
    if kit_names:
        kit = gdstk.read_gds(str(pdk_file(KIT_GDS)))
        by_name = {cell.name: cell for cell in kit.cells}
        for name in kit_names:
            if name not in by_name:
                raise RowError(f"the kit has no cell {name}")
            found[name] = by_name[name]
    return found


@dataclasses.dataclass(frozen=True)
class Gap:
    """Room left empty in a row, in um; the upper row of a pair leaves one over a double-height cell."""

    width: float


def marker_of(cell):
    """A cell's areaid.sc marker (81/4) as (left, bottom, right, top) in um; it spans the site exactly."""
    markers = cell.get_polygons(layer=81, datatype=4, depth=None)
    if not markers:
        raise RowError(f"{cell.name} has no areaid.sc marker to size it by")
    (left, bottom), (right, top) = markers[0].bounding_box()
    return left, bottom, right, top


def width_of(cell):
    left, _, right, _ = marker_of(cell)
    return round(right - left, 3)


def height_of(cell):
    _, bottom, _, top = marker_of(cell)
    return round(top - bottom, 3)


def row_of(layout, row):
    """A row as (bottom, flipped, entries), refusing anything else."""
    if not isinstance(layout, tuple) or len(layout) != 3:
        raise RowError(f"row {row}: a row is (bottom, flipped, [entries]), not {layout!r}")
    bottom, flipped, entries = layout
    if isinstance(bottom, bool) or not isinstance(bottom, (int, float)) or not isinstance(flipped, bool) or not isinstance(entries, list):
        raise RowError(f"row {row}: a row is (bottom, flipped, [entries]), not {layout!r}")
    return layout


def entry_of(entry, row):
    """A row entry as a Gap or a (cell name, mirrored) pair, refusing anything else."""
    if isinstance(entry, Gap):
        if not isinstance(entry.width, (int, float)) or isinstance(entry.width, bool) or entry.width <= 0:
            raise RowError(f"row {row}: a gap needs a positive width in um, not {entry.width!r}")
        return entry
    if (not isinstance(entry, tuple) or len(entry) != 2 or not isinstance(entry[0], str)
            or not isinstance(entry[1], bool)):
        raise RowError(f"row {row}: an entry is a Gap or a (cell name, mirrored) pair, not {entry!r}")
    return entry


def lay(rows, cells, height=2.72):
    """A top cell holding each row's cells left to right from x = 0.

    rows is a list of (y of the row's lower edge, flipped, entries), where an entry is a (cell name, mirrored)
    pair or a Gap. A flipped cell is mirrored about its own middle, so a flipped row has its VPWR rail at the
    bottom; a mirrored cell is turned left for right. A cell taller than the row, such as a switch, rises
    across the rows above it, which leave a Gap there. Cells that overlap are refused.
    """
    half_turn = 3.141592653589793
    top = gdstk.Cell("rows")
    placed = []  # (left, bottom, right, top) in nm, with a name for the message
    for row, layout in enumerate(rows):
        bottom, flipped, entries = row_of(layout, row)
        x = 0.0
        for entry in entries:
            entry = entry_of(entry, row)
            if isinstance(entry, Gap):
                x += entry.width
                continue
            name, mirrored = entry
            if name not in cells:
                raise RowError(f"no layout for {name}")
            width, tall = width_of(cells[name]), height_of(cells[name])
            rows_spanned = round(tall / height)
            if rows_spanned < 1 or abs(rows_spanned * height - tall) > 0.001:
                raise RowError(f"{name} is {tall} um high, not a whole number of {height} um rows")

            # Mirror about y, about x, or both (a half turn)
            rotation = half_turn if mirrored else 0.0
            reflection = flipped != mirrored
            origin = (x + width if mirrored else x, bottom + tall if flipped else bottom)
            top.add(gdstk.Reference(cells[name], origin, rotation=rotation, x_reflection=reflection))
            placed.append((round(x * 1000), round(bottom * 1000), round((x + width) * 1000),
                           round((bottom + tall) * 1000), f"{name} at ({x:.3f}, {bottom:.3f})"))
            x += width
    check_overlaps(placed)
    return top


def check_overlaps(placed):
    """Refuse two placed cells whose markers share an area; cells that only abut pass."""
    placed = sorted(placed)
    for index, (left, bottom, right, top, name) in enumerate(placed):
        for other_left, other_bottom, other_right, other_top, other in placed[index + 1:]:
            if other_left >= right:
                break
            if other_bottom < top and bottom < other_top:
                raise RowError(f"{name} overlaps {other}")


def write(top, cells, path):
    library = gdstk.Library("rows", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(path))
    return path


def violations(gds, folder, wanted=None):
    """Run the kit's KLayout deck on a GDS and count its markers by rule, keeping only the rules in `wanted`."""
    report = Path(folder) / "rows.lyrdb"
    command = ["klayout", "-b", "-r", str(pdk_file(DECK)), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", "feol=true", "-rd", "beol=true", "-rd", "thr=1"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise RowError("klayout is not on PATH") from error
    if result.returncode != 0 or not report.exists():
        raise RowError(f"the KLayout deck failed ({result.returncode}): {result.stderr[-400:]}")
    return count(report, wanted)


def count(report, wanted=None):
    """Markers per rule in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise RowError(f"{report} is not a report database: {error}") from error
    items = root.find("items")
    categories = root.find("categories")
    if items is None or categories is None:
        raise RowError(f"{report} has no categories or items")
    found = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise RowError(f"{report} holds an item with no category")
        if wanted is None or rule in wanted:
            found[rule] = found.get(rule, 0) + 1
    return found
