"""Routed block floorplan checks"""

import dataclasses
import functools
import os
import re
import subprocess
from pathlib import Path

from . import block
from .block import BlockError
from .cells import CELLS
from .views.lef import read_lef

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "block" / "counter" / "config.tcl"

# Tap cells: tap pin and block pin
TAPS = {"gusset__tap_vgnd": ("VNB", "VSS")}

# Row orientations by VGND rail edge
BOTTOM_RAIL = {"N", "FN"}
TOP_RAIL = {"S", "FS"}


@dataclasses.dataclass(frozen=True)
class Shape:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    owner: str  # what drew the shape, for messages


@dataclasses.dataclass(frozen=True)
class Technology:
    units: int  # database units a micrometre
    stack: tuple  # (layer, ROUTING or CUT), bottom up
    sites: dict  # site name: (width, height) in nm
    vias: dict  # via name: list of (layer, x1, y1, x2, y2) in nm


@dataclasses.dataclass(frozen=True)
class Layout:
    design: block.Design
    technology: Technology
    macros: dict  # master name: Abstract, in DEF units
    pins: dict  # block pin name: (net, list of Shape)
    wiring: dict  # special net name: (list of (component, pin), list of Shape)
    vias: dict  # via name: list of (layer, x1, y1, x2, y2) in DEF units


@dataclasses.dataclass(frozen=True)
class FooterGroup:
    footers: tuple  # instance names
    rows: tuple  # row names that their VGND rails feed
    cells: tuple  # instance names of the counted cells on those rows

    @property
    def per_footer(self):
        return len(self.cells) / len(self.footers)


# Technology and cell LEF

def kit_paths():
    """The kit's technology LEF and cell LEF."""
    if not os.environ.get("PDK_ROOT"):
        raise BlockError("PDK_ROOT is not set, so the kit's LEF can't be found")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    return kit / "techlef" / "sky130_fd_sc_hd__nom.tlef", kit / "lef" / "sky130_fd_sc_hd.lef"


def default_lefs():
    """The cell LEF that the counter's floorplan reads: the kit's cells, the switch site and gusset's row cells."""
    technology, kit_cells = kit_paths()
    gusset = sorted(path for path in (ROOT / "lef").glob("gusset__*.lef") if "slice" not in path.name)
    return technology, [kit_cells, ROOT / "lef" / "gusset_switch.lef", *gusset]


def text_of(path, what):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{what} {path} is not there")
    return path.read_text()


def nanometres(text):
    return round(float(text) * 1000)


def read_sites(text):
    return {match[1]: (nanometres(match[2]), nanometres(match[3]))
            for match in re.finditer(r"^SITE (\S+)\s*\n.*?^\s*SIZE (\S+) BY (\S+) ;.*?^END \1\s*$", text, re.M | re.S)}


def read_technology(path):
    """Layer stack, sites and fixed vias of a technology LEF."""
    text = text_of(path, "technology LEF")
    units = re.search(r"^\s*DATABASE MICRONS (\d+) ;", text, re.M)
    if not units:
        raise BlockError(f"{path}: no DATABASE MICRONS statement")

    # Read the routing and cut layers in order
    stack = []
    for match in re.finditer(r"^LAYER (\S+)\s*\n(.*?)^END \1\s*$", text, re.M | re.S):
        kind = re.search(r"^\s*TYPE (\S+) ;", match[2], re.M)
        if not kind:
            raise BlockError(f"{path}: layer {match[1]} has no TYPE")
        if kind[1] in ("ROUTING", "CUT"):
            stack.append((match[1], kind[1]))
    if not stack:
        raise BlockError(f"{path}: no routing layer")

    # Read the fixed vias
    vias = {}
    for match in re.finditer(r"^VIA (\S+)(?: DEFAULT| GENERATED)?\s*\n(.*?)^END \1\s*$", text, re.M | re.S):
        vias[match[1]] = via_shapes(match[1], match[2].splitlines(), path)
    return Technology(int(units[1]), tuple(stack), read_sites(text), vias)


def via_shapes(name, lines, source):
    """The (layer, x1, y1, x2, y2) in nm of a via's LAYER and RECT lines. Any other line but RESISTANCE fails."""
    shapes, layer = [], None
    for line in lines:
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 3 and words[2] == ";":
            layer = words[1]
        elif words[0] == "RECT" and len(words) == 6 and words[5] == ";" and layer:
            shapes.append((layer, *(nanometres(word) for word in words[1:5])))
        elif words[0] != "RESISTANCE":
            raise BlockError(f"{source}: via {name}: unread line '{line.strip()}'")
    if not shapes:
        raise BlockError(f"{source}: via {name} has no shape")
    return shapes


# Cache by path, because the kit's cell LEF takes about half a second to read. A LEF file rewritten under the same
# path in one process is not read again.
@functools.lru_cache(maxsize=4)
def read_library(technology_lef, lefs):
    """The technology, with the sites of every LEF file, and every MACRO of the cell LEF files by name. A macro
    with an ORIGIN off zero or a POLYGON fails, since this reader places neither."""
    technology = read_technology(technology_lef)
    sites, macros = dict(technology.sites), {}
    for path in lefs:
        text = text_of(path, "cell LEF")
        sites.update(read_sites(text))
        if not re.search(r"^MACRO ", text, re.M):
            continue
        if re.search(r"^\s*POLYGON\b", text, re.M):
            raise BlockError(f"{path}: a POLYGON, which this reader does not place")
        for origin in re.findall(r"^\s*ORIGIN (\S+) (\S+) ;", text, re.M):
            if any(float(value) for value in origin):
                raise BlockError(f"{path}: ORIGIN {' '.join(origin)}, which this reader does not place")
        try:
            for macro in read_lef(text):
                macros[macro.name] = macro
        except ValueError as error:
            raise BlockError(f"{path}: {error}") from None
    return dataclasses.replace(technology, sites=sites), macros


# Placement

def place(box, orient, width, height, x, y):
    """A cell's box, drawn with its origin at the lower left, placed at (x, y) in one of the row orientations."""
    if orient not in ("N", "FN", "FS", "S"):
        raise BlockError(f"orientation {orient} is not a row orientation")
    x1, y1, x2, y2 = box
    if orient in ("FN", "S"):
        x1, x2 = width - x2, width - x1
    if orient in ("FS", "S"):
        y1, y2 = height - y2, height - y1
    return x + x1, y + y1, x + x2, y + y2


def pin_shapes(layout_units, technology, macro, pin_name, component):
    """The routing and cut shapes of one pin of a placed component, in DEF units."""
    pins = [pin for pin in macro.pins if pin.name == pin_name]
    if not pins:
        raise BlockError(f"{component.name}: {component.master} has no pin {pin_name} in its LEF")
    scale = layout_units / 1000
    layers = {layer for layer, _ in technology.stack}
    found = []
    for layer, box in pins[0].shapes:
        if layer in layers:
            drawn = tuple(value * scale for value in (box.left, box.bottom, box.right, box.top))
            placed = place(drawn, component.orient, macro.width * scale, macro.height * scale, component.x, component.y)
            found.append(Shape(layer, *placed, f"{component.name}/{pin_name}"))
    return found


# DEF sections beyond the placement

TOKEN = re.compile(r"\(|\)|[^\s()]+")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}


class Tokens:
    """The words of one DEF statement, read in order."""

    def __init__(self, statement, path):
        self.words = TOKEN.findall(statement)
        self.at = 0
        self.statement = " ".join(self.words)
        self.path = path

    def peek(self):
        return self.words[self.at] if self.at < len(self.words) else None

    def take(self, *expected):
        word = self.peek()
        if word is None or (expected and word not in expected):
            self.fail(f"'{' or '.join(expected) or 'a word'}' expected, found '{word}'")
        self.at += 1
        return word

    def number(self):
        word = self.take()
        try:
            return int(word)
        except ValueError:
            self.fail(f"'{word}' is not a whole number")

    def point(self, last=None):
        """( x y [extension] ), where * repeats the last point's value."""
        self.take("(")
        values = []
        while self.peek() != ")":
            word = self.take()
            if word == "*" and last is not None and len(values) < 2:
                values.append(last[len(values)])
            else:
                try:
                    values.append(int(word))
                except ValueError:
                    self.fail(f"'{word}' is not a coordinate")
        self.take(")")
        if len(values) not in (2, 3):
            self.fail("a point holds two coordinates and an optional extension")
        return values[0], values[1], values[2] if len(values) == 3 else 0

    def fail(self, reason):
        raise BlockError(f"{self.path}: unread statement: {reason} in '{self.statement[:160]}'")


def optional_section(text, keyword, path):
    if re.search(rf"^\s*{keyword}\s+\d+\s*;", text, re.M):
        return block.section(text, keyword, path)
    return []


def read_pins(text, path):
    """Each block pin's net and shapes, placed."""
    pins = {}
    for statement in block.section(text, "PINS", path):
        words = Tokens(statement, path)
        words.take("-")
        name, net, ports, port = words.take(), None, [], None
        while words.peek() == "+":
            words.take()
            keyword = words.take()
            if keyword == "NET":
                net = words.take()
            elif keyword in ("DIRECTION", "USE"):
                words.take()
            elif keyword == "SPECIAL":
                pass
            elif keyword == "PORT":
                port = {"boxes": [], "at": None}
                ports.append(port)
            elif keyword == "LAYER":
                if port is None:
                    port = {"boxes": [], "at": None}
                    ports.append(port)
                layer = words.take()
                first, second = words.point(), words.point()
                port["boxes"].append((layer, first[0], first[1], second[0], second[1]))
            elif keyword in ("PLACED", "FIXED", "COVER"):
                if port is None:
                    words.fail("a placement before any shape")
                x, y, _ = words.point()
                port["at"] = (x, y, words.take(*ORIENTS))
            else:
                words.fail(f"pin option {keyword} is not read")
        words.take(";")
        shapes = []
        for port in ports:
            if port["at"] is None:
                words.fail(f"pin {name} has a shape that is not placed")
            x, y, orient = port["at"]
            for layer, x1, y1, x2, y2 in port["boxes"]:
                box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                shapes.append(Shape(layer, *place(box, orient, 0, 0, x, y), f"PIN {name}"))
        pins[name] = (net, shapes)
    return pins


def read_def_vias(text, path):
    """The VIAS section's fixed vias. A via that a VIARULE generates fails, since its cuts are not listed."""
    vias = {}
    for statement in optional_section(text, "VIAS", path):
        words = Tokens(statement, path)
        words.take("-")
        name, shapes = words.take(), []
        while words.peek() == "+":
            words.take()
            keyword = words.take("RECT", "VIARULE", "POLYGON")
            if keyword != "RECT":
                words.fail(f"via {name} is drawn by {keyword}, which this reader does not draw")
            layer = words.take()
            first, second = words.point(), words.point()
            shapes.append((layer, min(first[0], second[0]), min(first[1], second[1]),
                           max(first[0], second[0]), max(first[1], second[1])))
        words.take(";")
        if not shapes:
            words.fail(f"via {name} has no shape")
        vias[name] = shapes
    return vias


def read_special_nets(text, path, vias, technology):
    """Each special net's connections and the shapes of its wires and vias."""
    nets = {}
    for statement in block.section(text, "SPECIALNETS", path):
        words = Tokens(statement, path)
        words.take("-")
        name, connections, shapes = words.take(), [], []

        # Read the connections
        while words.peek() == "(":
            words.take("(")
            connections.append((words.take(), words.take()))
            if words.peek() == "+":
                words.take("+")
                words.take("SYNTHESIZED")
            words.take(")")

        # Read the options and the wiring
        while words.peek() == "+":
            words.take("+")
            keyword = words.take()
            if keyword in ("USE", "SOURCE", "WEIGHT", "VOLTAGE", "PATTERN", "ORIGINAL", "ESTCAP"):
                words.take()
            elif keyword in ("ROUTED", "FIXED", "COVER"):
                shapes += read_wiring(words, name, vias, technology)
            elif keyword == "RECT":
                layer = words.take()
                first, second = words.point(), words.point()
                shapes.append(Shape(layer, min(first[0], second[0]), min(first[1], second[1]),
                                    max(first[0], second[0]), max(first[1], second[1]), f"{name} rectangle"))
            else:
                words.fail(f"special net option {keyword} is not read")
        words.take(";")
        nets[name] = (connections, shapes)
    return nets


def read_wiring(words, net, vias, technology):
    """The shapes of one ROUTED, FIXED or COVER wiring statement and its NEW parts."""
    routing = [layer for layer, kind in technology.stack if kind == "ROUTING"]
    shapes = []
    while True:
        layer = words.take()
        if layer not in routing:
            words.fail(f"'{layer}' is not a routing layer")
        width = words.number()
        while words.peek() == "+" and words.words[words.at + 1:words.at + 2] in (["SHAPE"], ["STYLE"], ["MASK"]):
            words.take("+")
            if words.take() != "SHAPE":
                words.fail("wire STYLE and MASK are not read")
            words.take()

        # Draw the wires and vias
        last = None
        while words.peek() not in (None, "NEW", "+", ";"):
            if words.peek() == "(":
                point = words.point(last)
                if last is not None:
                    shapes.append(segment(words, layer, width, last, point, net))
                last = point
                continue
            name = words.take()
            if last is None:
                words.fail(f"via {name} before any point")
            if name not in vias:
                words.fail(f"via {name} is defined in neither the technology LEF nor the VIAS section")
            if words.peek() in ORIENTS:
                if words.take() != "N":
                    words.fail(f"via {name} is turned, which this reader does not draw")
            if words.peek() == "DO":
                words.fail(f"via array of {name} is not read")
            for via_layer, x1, y1, x2, y2 in vias[name]:
                shapes.append(Shape(via_layer, last[0] + x1, last[1] + y1, last[0] + x2, last[1] + y2,
                                    f"{net} via {name}"))
            layer = other_layer(words, name, layer, vias[name], routing)
        if words.peek() != "NEW":
            return shapes
        words.take("NEW")


def segment(words, layer, width, start, end, net):
    """A wire of the width between two points, each end extended by its point's extension only."""
    (x1, y1, ext1), (x2, y2, ext2) = start, end
    if width <= 0:
        words.fail(f"a wire of width {width}")
    if (x1 != x2) == (y1 != y2):
        words.fail("a wire that is neither horizontal nor vertical, or has no length")
    half = width / 2
    if x1 != x2:
        (low, low_ext), (high, high_ext) = sorted([(x1, ext1), (x2, ext2)])
        return Shape(layer, low - low_ext, y1 - half, high + high_ext, y1 + half, f"{net} wire")
    (low, low_ext), (high, high_ext) = sorted([(y1, ext1), (y2, ext2)])
    return Shape(layer, x1 - half, low - low_ext, x1 + half, high + high_ext, f"{net} wire")


def other_layer(words, name, layer, shapes, routing):
    """The routing layer that a wire takes on after a via: the via's routing layer that it did not come in on."""
    metals = sorted({shape[0] for shape in shapes if shape[0] in routing}, key=routing.index)
    if layer not in metals or len(metals) != 2:
        words.fail(f"via {name} does not join {layer} to one other routing layer")
    return metals[1] if layer == metals[0] else metals[0]


def read_layout(path, technology_lef=None, lefs=None):
    """A routed DEF with the technology and the cell LEF that place its shapes."""
    default_technology, default_cells = default_lefs() if technology_lef is None or lefs is None else (None, None)
    technology_lef = Path(technology_lef or default_technology)
    lefs = tuple(Path(lef) for lef in (lefs or default_cells))
    technology, macros = read_library(technology_lef, lefs)

    design = block.read_def(path)
    text = re.sub(r"#[^\n]*", "", Path(path).read_text())
    if design.units > technology.units:
        raise BlockError(f"{path}: UNITS {design.units}, finer than the technology's {technology.units}")
    missing = sorted({component.master for component in design.components if component.master not in macros})
    if missing:
        raise BlockError(f"{path}: no LEF macro for {', '.join(missing)}")
    scale = design.units / 1000
    vias = {name: [(layer, *(value * scale for value in box)) for layer, *box in shapes]
            for name, shapes in technology.vias.items()}
    vias.update(read_def_vias(text, path))
    pins = read_pins(text, path)
    wiring = read_special_nets(text, path, vias, technology)
    return Layout(design, technology, macros, pins, wiring, vias)


# Cells per footer

def is_footer(master, macro):
    """A switch cell that joins a VGND pin to a VSS pin."""
    entry = CELLS.get(master)
    names = {pin.name for pin in macro.pins}
    return bool(entry and entry.switch and {"VGND", "VSS"} <= names)


def counts(macro):
    """A cell counts against its footers when its LEF CLASS is plain CORE: every logic cell, gusset's or the kit's.
    Fill (CORE SPACER) and taps (CORE WELLTAP) hold no transistor and draw no current. The footers are CORE too
    and are the switches themselves, so the caller leaves them out."""
    return macro.kind == "CORE"


def row_spans(layout):
    """Each row's name, y span, x span and VGND rail height, rows of the footers' own site left out."""
    footer_sites = {layout.macros[component.master].site for component in layout.design.components
                    if is_footer(component.master, layout.macros[component.master])}
    rows = []
    for name, (site, x, y, orient, count, step) in layout.design.rows.items():
        if site in footer_sites:
            continue
        if site not in layout.technology.sites:
            raise BlockError(f"{layout.design.name}: row {name} stands on site {site}, which no LEF defines")
        height = layout.technology.sites[site][1] * layout.design.units / 1000
        if orient in BOTTOM_RAIL:
            rail = y
        elif orient in TOP_RAIL:
            rail = y + height
        else:
            raise BlockError(f"{layout.design.name}: row {name} is {orient}, not a row orientation")
        rows.append((name, y, y + height, x, x + count * step, rail))
    return rows


def footer_loads(layout):
    """The footers grouped by the rows that their VGND rails feed, with the counted cells on those rows, and the
    gated logic cells that stand on rows no footer feeds. Footers whose rows meet share all of their rows."""
    design, macros = layout.design, layout.macros
    rows = row_spans(layout)
    footers = [component for component in design.components if is_footer(component.master, macros[component.master])]
    if not footers:
        raise BlockError(f"{design.name}: no footer")

    # Find each footer's rows
    fed = {}
    for footer in footers:
        rails = pin_shapes(design.units, layout.technology, macros[footer.master], "VGND", footer)
        fed[footer.name] = {name for name, _, _, left, right, rail in rows
                            for shape in rails if shape.y1 <= rail <= shape.y2 and shape.x1 < right and left < shape.x2}
        if not fed[footer.name]:
            raise BlockError(f"{footer.name}: no row's VGND rail meets the footer's VGND pin")

    # Group footers by shared rows
    groups = []
    for footer in footers:
        joined = [group for group in groups if group[1] & fed[footer.name]]
        names, rows_fed = [footer.name], set(fed[footer.name])
        for group in joined:
            names += group[0]
            rows_fed |= group[1]
            groups.remove(group)
        groups.append((names, rows_fed))

    # Count cells on each group's rows
    found, unfed = [], []
    all_fed = set().union(*(rows_fed for _, rows_fed in groups))
    on_rows = {}
    for component in design.components:
        macro = macros[component.master]
        if is_footer(component.master, macro):
            continue
        top = component.y + macro.height * design.units / 1000
        right = component.x + macro.width * design.units / 1000
        on_rows[component.name] = {name for name, bottom, row_top, left, row_right, _ in rows
                                   if component.y < row_top and bottom < top
                                   and component.x < row_right and left < right}
        entry = CELLS.get(component.master)
        if entry and entry.functions and not entry.always_on and not on_rows[component.name] & all_fed:
            unfed.append(component.name)
    for names, rows_fed in groups:
        cells = sorted((component.name for component in design.components
                        if component.name in on_rows and on_rows[component.name] & rows_fed
                        and counts(macros[component.master])), key=natural)
        found.append(FooterGroup(tuple(sorted(names, key=natural)), tuple(sorted(rows_fed, key=natural)), tuple(cells)))
    return found, sorted(unfed, key=natural)


def most_loaded(groups):
    """The footer group with the most counted cells a footer."""
    return max(groups, key=lambda group: group.per_footer)


# Tap paths

class Joins:
    """Union-find over shape indices."""

    def __init__(self, size):
        self.parent = list(range(size))

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def connected(shapes, technology):
    """Join shapes that overlap on one layer, or share an edge of some length there, and shapes of the routing
    layers just below and above a cut that overlap that cut. A shared corner alone joins nothing."""
    stack = [layer for layer, _ in technology.stack]
    kinds = dict(technology.stack)
    neighbours = {}
    for index, (layer, kind) in enumerate(technology.stack):
        if kind == "CUT":
            below = [name for name in stack[:index] if kinds[name] == "ROUTING"][-1:]
            above = [name for name in stack[index + 1:] if kinds[name] == "ROUTING"][:1]
            neighbours[layer] = set(below + above)
    for shape in shapes:
        if shape.layer not in kinds:
            raise BlockError(f"{shape.owner}: layer {shape.layer} is neither a routing nor a cut layer")

    joins = Joins(len(shapes))
    order = sorted(range(len(shapes)), key=lambda index: shapes[index].x1)
    active = []
    for index in order:
        shape = shapes[index]
        active = [other for other in active if shapes[other].x2 >= shape.x1]
        for other in active:
            first = shapes[other]
            dx = min(first.x2, shape.x2) - max(first.x1, shape.x1)
            dy = min(first.y2, shape.y2) - max(first.y1, shape.y1)
            if first.layer == shape.layer:
                meet = dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)
            else:
                meet = dx > 0 and dy > 0 and (shape.layer in neighbours.get(first.layer, ())
                                              or first.layer in neighbours.get(shape.layer, ()))
            if meet:
                joins.join(other, index)
        active.append(index)
    return joins


def tap_paths(layout):
    """The tap cells and those of them whose tap pin has no path of metal and vias to its block pin.

    The path may run through the block pin's shape, its net's special wires and vias, and the LEF pin shapes of the
    component pins that the special net names, * standing for every component with that pin."""
    design = layout.design
    components = {component.name: component for component in design.components}
    taps = [component for component in design.components if component.master in TAPS]
    if not taps:
        raise BlockError(f"{design.name}: no tap cell of {', '.join(TAPS)}")
    unreached = []
    for supply in sorted({TAPS[tap.master][1] for tap in taps}):
        if supply not in layout.pins or not layout.pins[supply][1]:
            raise BlockError(f"{design.name}: no block pin {supply} with a shape")
        net = layout.pins[supply][0]
        if net not in layout.wiring:
            raise BlockError(f"{design.name}: no special net {net} for pin {supply}")
        connections, wires = layout.wiring[net]

        # Gather the net's shapes
        shapes = list(layout.pins[supply][1]) + list(wires)
        target = range(len(layout.pins[supply][1]))
        for name, pin in connections:
            if name == "PIN":
                continue
            if name == "*":
                members = [component for component in design.components
                           if any(item.name == pin for item in layout.macros[component.master].pins)]
            elif name in components:
                members = [components[name]]
            else:
                raise BlockError(f"{design.name}: net {net} names component {name}, which the DEF does not place")
            for component in members:
                shapes += pin_shapes(design.units, layout.technology, layout.macros[component.master], pin, component)

        # Add the tap pins and join
        starts = {}
        for tap in taps:
            if TAPS[tap.master][1] != supply:
                continue
            pin_found = pin_shapes(design.units, layout.technology, layout.macros[tap.master], TAPS[tap.master][0], tap)
            if not pin_found:
                raise BlockError(f"{tap.name}: pin {TAPS[tap.master][0]} has no metal shape")
            starts[tap.name] = range(len(shapes), len(shapes) + len(pin_found))
            shapes += pin_found
        joins = connected(shapes, layout.technology)
        reached = {joins.root(index) for index in target}
        unreached += [name for name, indices in starts.items()
                      if not any(joins.root(index) in reached for index in indices)]
    return [tap.name for tap in taps], sorted(unreached, key=natural)


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# Command line

def configured_rated_cells(config=CONFIG):
    """rated_cells of the floorplan's parameters, as tclsh reads them, RATED_CELLS override included."""
    script = f"source {{{config}}}\nputs $rated_cells\n"
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise BlockError("tclsh is not installed, so rated_cells can't be read") from None
    value = result.stdout.strip()
    if result.returncode or not value.isdigit() or int(value) < 1:
        raise BlockError(f"{config}: rated_cells reads '{value}' {result.stderr.strip()}".strip())
    return int(value)


def check(path, rated_cells, technology_lef=None, lefs=None):
    """The report lines and the failures of both checks on a routed DEF."""
    if isinstance(rated_cells, bool) or not isinstance(rated_cells, int) or rated_cells < 1:
        raise BlockError(f"rated cell count {rated_cells!r} is not a positive count")
    layout = read_layout(path, technology_lef, lefs)
    lines, failures = [], []

    # Count cells a footer
    groups, unfed = footer_loads(layout)
    for group in groups:
        lines.append(f"footers {' '.join(group.footers)} feed {' '.join(group.rows)}: {len(group.cells)} cells, "
                     f"{group.per_footer:.1f} a footer, rated {rated_cells}")
        if len(group.cells) > rated_cells * len(group.footers):
            failures.append(f"footers {' '.join(group.footers)} serve {len(group.cells)} cells, more than "
                            f"{rated_cells} each")
    worst = most_loaded(groups)
    lines.append(f"most cells a footer: {worst.per_footer:.1f}, on {' '.join(worst.footers)}")
    if unfed:
        failures.append(f"gated cells on rows that no footer feeds: {' '.join(unfed)}")

    # Follow every tap
    taps, unreached = tap_paths(layout)
    lines.append(f"{len(taps) - len(unreached)} of {len(taps)} taps reach their supply pin through metal")
    if unreached:
        failures.append(f"taps with no metal path to their supply pin: {' '.join(unreached)}")
    return lines, failures
