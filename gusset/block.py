"""Placed block readers"""

import dataclasses
import re
from pathlib import Path

from .cells import CELLS

KIT_PREFIX = "sky130_fd_sc_hd__"


class BlockError(ValueError):
    """A block file that can't be read."""


@dataclasses.dataclass(frozen=True)
class Component:
    name: str
    master: str
    status: str
    x: int
    y: int
    orient: str


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    units: int
    rows: dict  # row name: (site, x, y, orient, count, step)
    regions: dict  # region name: list of (x1, y1, x2, y2)
    components: list


ROW = re.compile(r"ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;")
COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)(?:\s+\+\s+SOURCE\s+\S+)?\s+\+\s+(PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)"
                       r"(?:\s+\+\s+[^;]*)?\s*;")
BOX = re.compile(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)")


def section(text, keyword, path):
    """The statements between KEYWORD n ; and END KEYWORD, with the count that the header gives."""
    match = re.search(rf"^\s*{keyword}\s+(\d+)\s*;(.*?)^\s*END\s+{keyword}\b", text, re.M | re.S)
    if not match:
        raise BlockError(f"{path}: no {keyword} section")
    statements = [part.strip() + " ;" for part in match.group(2).split(";") if part.strip()]
    if len(statements) != int(match.group(1)):
        raise BlockError(f"{path}: {keyword} declares {match.group(1)} entries and holds {len(statements)}")
    return statements


def read_def(path):
    """The rows, regions and placed components of a DEF file."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is not there; make counter writes it")
    text = path.read_text()

    # Read the header
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not design or not units:
        raise BlockError(f"{path}: no DESIGN or UNITS statement")

    # Read the rows
    rows = {}
    for line in re.findall(r"^\s*ROW\s.*$", text, re.M):
        match = ROW.fullmatch(line.strip())
        if not match:
            raise BlockError(f"{path}: unreadable row '{line.strip()}'")
        name, site, x, y, orient, count, step = match.groups()
        rows[name] = (site, int(x), int(y), orient, int(count), int(step))
    if not rows:
        raise BlockError(f"{path}: no ROW statement")

    # Read the regions
    regions = {}
    for statement in section(text, "REGIONS", path):
        name = re.match(r"-\s+(\S+)", statement)
        boxes = [tuple(int(value) for value in box) for box in BOX.findall(statement)]
        if not name or not boxes:
            raise BlockError(f"{path}: unreadable region '{statement}'")
        regions[name.group(1)] = boxes

    # Read the components
    components = []
    for statement in section(text, "COMPONENTS", path):
        match = COMPONENT.fullmatch(" ".join(statement.split()))
        if not match:
            raise BlockError(f"{path}: unplaced or unreadable component '{statement}'")
        name, master, status, x, y, orient = match.groups()
        components.append(Component(name, master, status, int(x), int(y), orient))
    return Design(design.group(1), int(units.group(1)), rows, regions, components)


def region_span(design, region):
    """The lowest and highest y of a region made of boxes that stack into one band. A gap between them fails."""
    if region not in design.regions:
        raise BlockError(f"{design.name}: no region {region}")
    boxes = design.regions[region]
    bottom, top = min(box[1] for box in boxes), max(box[3] for box in boxes)

    # Find a gap in the band
    reached = bottom
    for box in sorted(boxes, key=lambda box: box[1]):
        if box[1] > reached:
            raise BlockError(f"{design.name}: region {region} has a gap from y {reached} to {box[1]}")
        reached = max(reached, box[3])
    return bottom, top


def misplaced(design, region="GATED"):
    """Cells on the wrong side of the gated region's edge: any kit cell, kit fill included, or clamp inside it, and
    any low-Vt cell, gusset fill, tap_vgnd or footer outside it."""
    bottom, top = region_span(design, region)
    found = []
    for component in design.components:
        inside = bottom <= component.y < top
        if component.master.startswith(KIT_PREFIX):
            gated_cell = False
        elif component.master in CELLS:
            gated_cell = not CELLS[component.master].always_on
        else:
            found.append(f"{component.name}: {component.master} is neither a kit cell nor a gusset cell")
            continue
        if inside != gated_cell:
            side = "inside" if inside else "outside"
            found.append(f"{component.name}: {component.master} stands {side} region {region} at y {component.y}")
    return found


def read_figures(path):
    """The name and value lines that route.tcl writes, as numbers."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is not there; make counter writes it")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            figures[parts[0]] = float(parts[1])
        except ValueError:
            raise BlockError(f"{path}:{number}: unreadable figure '{line}'") from None
    if not figures:
        raise BlockError(f"{path} holds no figure")
    return figures
