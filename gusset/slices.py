"""Rated slices of the switches"""

import dataclasses

import gdstk

from . import rules as rule_table
from .cells import CELLS
from .drawing import Box, centered, nm, snap
from .layers import DRAWING, LABEL, PIN
from .views.lef import microns, shape_lines
from .views.verilog import write_verilog

GENERATOR = "python -m gusset build"
CHAIN = 16  # inv_1 cells in a chain
TAP_EVERY = 6  # inv_1 cells between tap columns; even, so that every wire over a tap takes the high track

# Chains of the rated block of each switch: the largest whole number that holds the bounce at every corner
RATED_CHAINS = {"gusset__footer_x8": 12}


@dataclasses.dataclass
class Placement:
    name: str
    x: int
    y: int
    flipped: bool


@dataclasses.dataclass
class Slice:
    """A switch with tap columns and chains of inv_1 in a row pair, as placements, wires, ports and a netlist."""

    name: str
    switch: str
    chains: int
    width: int = 0
    height: int = 0
    placements: list = dataclasses.field(default_factory=list)
    shapes: list = dataclasses.field(default_factory=list)  # (layer, Box) drawn in the top cell
    ports: dict = dataclasses.field(default_factory=dict)  # port: [(layer, Box)], the first labelled
    instances: list = dataclasses.field(default_factory=list)  # (instance, cell, [nets in the cell's port order])
    vgnd_label: tuple = (0, 0)  # where the bench reads the virtual ground, nm

    @property
    def port_order(self):
        inputs = [f"A{k}" for k in range(self.chains)]
        outputs = [f"Z{k}" for k in range(self.chains)]
        return inputs + outputs + ["SLEEP_B", "VGND", "VPWR", "VSS"]


def pin_box(cell, name):
    """The first li1 shape of a cell's pin, in nm."""
    for pin in cell.pins:
        if pin.name == name:
            return next(box for layer, box in pin.shapes if layer == "li1")
    raise ValueError(f"{cell.name} has no pin {name}")


def row_items(chains):
    """A row segment left to right: tap columns and the cells of the given chains, starting and ending on a tap."""
    items, count = ["tap"], 0
    for chain in chains:
        for stage in range(CHAIN):
            if count and count % TAP_EVERY == 0:
                items.append("tap")
            items.append((chain, stage))
            count += 1
    items.append("tap")
    return items


def quadrants(chains):
    """Share the chains between the four quarters around the switch: lower left, lower right, upper left, upper right."""
    quarters = [[], [], [], []]
    for chain in range(chains):
        quarters[chain % 4].append(chain)
    return quarters


def build_slice(switch="gusset__footer_x8", chains=None, rules=None):
    """The rated slice of a footer: the switch in the middle of a row pair, chains and tap columns on both sides."""
    rules = rules or rule_table.load()
    chains = RATED_CHAINS[switch] if chains is None else chains
    if chains < 1:
        raise ValueError(f"a slice needs at least one chain, not {chains}")
    made = {name: CELLS[name].make(rules=rules) for name in (switch, "gusset__tap_vgnd", "gusset__inv_1")}
    footer, tap, inverter = made[switch], made["gusset__tap_vgnd"], made["gusset__inv_1"]
    row_height = nm(rules["site.unithd.height"])
    result = Slice(f"gusset__slice_{switch.removeprefix('gusset__')}", switch, chains, height=2 * row_height)

    # Lay out each quarter's row segment
    lower_left, lower_right, upper_left, upper_right = [row_items(quarter) for quarter in quadrants(chains)]
    span = {"tap": tap.width}

    def length(items):
        return sum(span.get(item, inverter.width) if item == "tap" else inverter.width for item in items)

    footer_x = max(length(lower_left), length(upper_left))
    result.width = footer_x + footer.width + max(length(lower_right), length(upper_right))
    result.placements.append(Placement(switch, footer_x, 0, False))
    result.instances.append(("Xswitch", switch, ["SLEEP_B", "VGND", "VPWR", "VSS"]))
    origins, positions = {}, {}  # (chain, stage): (x, flipped), and its place among its segment's inv_1 cells
    taps, extents = [], {False: [], True: []}
    for items, start, flipped in ((lower_left, footer_x - length(lower_left), False),
                                  (upper_left, footer_x - length(upper_left), True),
                                  (lower_right, footer_x + footer.width, False),
                                  (upper_right, footer_x + footer.width, True)):
        x, count = start, 0
        for item in items:
            name = "gusset__tap_vgnd" if item == "tap" else "gusset__inv_1"
            result.placements.append(Placement(name, x, row_height if flipped else 0, flipped))
            if item == "tap":
                taps.append((x, flipped))
                result.instances.append((f"Xtap{len(taps) - 1}", name, ["VGND", "VSS", "VPWR"]))
            else:
                origins[item] = (x, flipped)
                positions[item] = count
                count += 1
            x += tap.width if item == "tap" else inverter.width
        extents[flipped] += [start, x]

    # Name each chain's nets and list its cells
    for chain in range(chains):
        for stage in range(CHAIN):
            net_in = f"A{chain}" if stage == 0 else f"c{chain}_{stage}"
            net_out = f"Z{chain}" if stage == CHAIN - 1 else f"c{chain}_{stage + 1}"
            result.instances.append((f"Xc{chain}_{stage}", "gusset__inv_1", [net_in, "VGND", "VSS", "VPWR", "VPWR", net_out]))

    # Wire each stage to the next on met1, on alternate tracks
    a_pin, y_pin = pin_box(inverter, "A"), pin_box(inverter, "Y")
    contact, cover, along = nm(rules["ct.1"]), nm(rules["m1.4"]), nm(rules["m1.5"])
    high = y_pin.top - contact // 2 - nm(rules["m1.2"])
    low = y_pin.bottom + contact // 2 + nm(rules["m1.5"])
    for (chain, stage), (x, flipped) in sorted(origins.items()):
        if stage == CHAIN - 1:
            continue
        next_x, _ = origins[(chain, stage + 1)]
        track = high if positions[(chain, stage)] % 2 else low
        over_tap = next_x - x > inverter.width
        if over_tap and track != high:
            raise ValueError(f"{result.name}: the wire from chain {chain} stage {stage} crosses a tap on the low track")
        source = (x + y_pin.center_x, track)
        target = (next_x + a_pin.center_x, a_pin.center_y)
        cuts = [centered(*source, contact, contact), centered(*target, contact, contact)]
        run = Box(cuts[0].left - along, cuts[0].bottom - cover, cuts[1].right + cover, cuts[0].top + cover)
        riser = Box(cuts[1].left - cover, min(cuts[1].bottom - along, run.bottom), cuts[1].right + cover,
                    max(cuts[1].top + along, run.top))
        for layer, box in [("mcon", cut) for cut in cuts] + [("met1", run), ("met1", riser)]:
            result.shapes.append((layer, flip(box, flipped, row_height)))

    # Label the chain ends
    for chain in range(chains):
        x, flipped = origins[(chain, 0)]
        result.ports[f"A{chain}"] = [("li1", flip(a_pin.moved(x), flipped, row_height))]
        x, flipped = origins[(chain, CHAIN - 1)]
        result.ports[f"Z{chain}"] = [("li1", flip(y_pin.moved(x), flipped, row_height))]

    # Strap every tap column's VNB to the switch's VSS on met2, along the middle rail
    vnb = next(box for pin in tap.pins if pin.name == "VNB" for layer, box in pin.shapes if layer == "met2")
    half = (nm(rules["m2.1"]) + nm(rules["via.1a"])) // 2
    left_tap, right_tap = min(x for x, _ in taps), max(x for x, _ in taps)
    strap = Box(left_tap + vnb.left, row_height - half, right_tap + vnb.right, row_height + half)
    result.shapes.append(("met2", strap))

    # Take the switch's pins as ports, and the rails of the whole row pair
    for pin in footer.pins:
        shapes = [(layer, box.moved(footer_x)) for layer, box in pin.shapes]
        if pin.name in ("SLEEP_B",):
            result.ports[pin.name] = shapes
    rail = nm(rules["rail.met1.width"])
    lower, upper = (min(extents[False]), max(extents[False])), (min(extents[True]), max(extents[True]))
    result.ports["VGND"] = [("met1", Box(lower[0], -rail // 2, lower[1], rail // 2)),
                            ("met1", Box(upper[0], result.height - rail // 2, upper[1], result.height + rail // 2))]
    result.ports["VPWR"] = [("met1", Box(min(lower[0], upper[0]), row_height - rail // 2, max(lower[1], upper[1]),
                                         row_height + rail // 2))]
    vss = [(layer, box.moved(footer_x)) for pin in footer.pins if pin.name == "VSS" for layer, box in pin.shapes]

    # Read the virtual ground in the first site of the lower rail, farthest from the switch
    result.vgnd_label = (lower[0] + nm(rules["site.unithd.width"]) // 2, 0)
    result.ports["VSS"] = [("met2", strap)] + vss
    return result


def flip(box, flipped, row_height):
    """A box of the lower row, or mirrored into the upper row about the middle rail."""
    if not flipped:
        return box
    return Box(box.left, 2 * row_height - box.top, box.right, 2 * row_height - box.bottom)


def gds(result, rules=None):
    """A gdstk library of the slice, with the cells it places."""
    rules = rules or rule_table.load()
    cells = {name: CELLS[name].make(rules=rules).gds() for name in {placement.name for placement in result.placements}}
    top = gdstk.Cell(result.name)
    for placement in result.placements:
        origin = (placement.x / 1000, (placement.y + (nm(rules["site.unithd.height"]) if placement.flipped else 0)) / 1000)
        top.add(gdstk.Reference(cells[placement.name], origin, x_reflection=placement.flipped))
    for layer, box in result.shapes:
        number, datatype = DRAWING[layer]
        top.add(gdstk.rectangle(box.microns()[:2], box.microns()[2:], layer=number, datatype=datatype))
    for port, shapes in result.ports.items():
        for layer, box in shapes:
            if layer in PIN:
                number, datatype = PIN[layer]
                top.add(gdstk.rectangle(box.microns()[:2], box.microns()[2:], layer=number, datatype=datatype))
        layer, box = shapes[0]
        number, texttype = LABEL[layer]
        x, y = label_point(port, box, result)
        top.add(gdstk.Label(port, (x / 1000, y / 1000), layer=number, texttype=texttype))
    library = gdstk.Library("gusset", unit=1e-6, precision=1e-9)
    library.add(top, *cells.values())
    return library


def label_point(port, box, result):
    """Where a port's label goes: the virtual ground at the far left end of the lower rail, the others mid-shape."""
    if port == "VGND":
        return result.vgnd_label
    return snap(box.center_x, up=False), snap(box.center_y, up=False)


def schematic(result):
    """The slice's netlist, written from its circuit."""
    lines = [
        f"* {result.name}: generated by {GENERATOR} from the slice's circuit (gusset/slices.py); do not edit",
        f"* {result.chains} chains of {CHAIN} gusset__inv_1 on the virtual ground of one {result.switch}, with gusset__tap_vgnd columns",
        f".SUBCKT {result.name} {' '.join(result.port_order)}",
    ]
    for instance, cell, nets in result.instances:
        lines.append(f"{instance} {' '.join(nets)} {cell}")
    lines += [f".ENDS {result.name}", ""]
    return "\n".join(lines)


def verilog(result):
    """A behavioural model: each chain of an even number of inverters passes its input while SLEEP_B is high.

    A chain on a footer that is off has no ground, so its output is unknown.
    """
    if CHAIN % 2:
        raise ValueError(f"a chain of {CHAIN} inverters inverts its input; the model passes it")
    inputs = [f"A{k}" for k in range(result.chains)] + ["SLEEP_B"]
    outputs = [f"Z{k}" for k in range(result.chains)]
    assigns = {f"Z{k}": f"SLEEP_B ? A{k} : 1'bx" for k in range(result.chains)}
    return write_verilog(result.name, outputs, inputs, ["VGND", "VPWR", "VSS"], {}, assigns=assigns)


def lef(result):
    """A block abstract: the ports on their metal, and every routing layer the slice uses obstructed."""
    outline = Box(0, 0, result.width, result.height)
    lines = [
        f"# {result.name}: generated by {GENERATOR}; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {result.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {result.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {microns(result.width)} BY {microns(result.height)} ;",
    ]
    uses = {"VGND": ("INOUT", "GROUND"), "VSS": ("INOUT", "GROUND"), "VPWR": ("INOUT", "POWER")}
    for port in result.port_order:
        direction, use = uses.get(port, ("OUTPUT" if port.startswith("Z") else "INPUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                  "    PORT", *shape_lines(result.ports[port], "      "), "    END", f"  END {port}"]
    lines += ["  OBS", *shape_lines([(layer, outline) for layer in ("li1", "met1", "met2")], "    "), "  END"]
    lines += [f"END {result.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
