"""Row arrays for DRC"""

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


def width_of(cell):
    """A cell's width from its areaid.sc marker (81/4), which spans the site exactly."""
    markers = cell.get_polygons(layer=81, datatype=4, depth=None)
    if not markers:
        raise RowError(f"{cell.name} has no areaid.sc marker to size it by")
    (left, _), (right, _) = markers[0].bounding_box()
    return round(right - left, 3)


def lay(rows, cells, height=2.72):
    """A top cell holding each row's cells left to right from x = 0.

    rows is a list of (y of the row's lower edge, flipped, [(cell name, mirrored)]). A flipped row is
    mirrored about its middle, so its VPWR rail lies at the bottom; a mirrored cell is turned left for right.
    """
    half_turn = 3.141592653589793
    top = gdstk.Cell("rows")
    for bottom, flipped, entries in rows:
        x = 0.0
        for name, mirrored in entries:
            if name not in cells:
                raise RowError(f"no layout for {name}")
            width = width_of(cells[name])

            # Mirror about y, about x, or both (a half turn)
            rotation = half_turn if mirrored else 0.0
            reflection = flipped != mirrored
            origin = (x + width if mirrored else x, bottom + height if flipped else bottom)
            top.add(gdstk.Reference(cells[name], origin, rotation=rotation, x_reflection=reflection))
            x += width
    return top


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
