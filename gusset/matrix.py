"""FET test structures"""

import dataclasses

from . import rules as rule_table
from .drawing import Box, Drawing, Pin, centered, nm, snap
from .primitives.fet import DEVICES, SizeError, fet
from .primitives.tap import guard_ring, tap_strip
from .primitives.via import via_stack

FINGERS = (1, 2, 4, 8)
PREFIX = "gusset_fet__"
VIA_STACK = PREFIX + "via_stack"
GUARD_RING = PREFIX + "guard_ring"
PORTS = ("D", "G", "S", "B")


@dataclasses.dataclass
class FetCell:
    name: str
    device: str
    fingers: int
    width: float  # um per finger
    length: float  # um
    drawing: Drawing
    pins: list

    def gds(self):
        return self.drawing.cell(self.name, self.pins)


def rule(rules, name):
    """A rule's value in nm."""
    return nm(rules[name])


def cell_name(device, fingers):
    return f"{PREFIX}{device}_f{fingers}"


def finger_width(rules):
    """The narrowest finger that difftap.2 allows outside areaid.sc."""
    return rules["difftap.2"]


def least_length(device, width):
    """The shortest L of any model bin of the device that holds a finger of this width, in um."""
    if device not in DEVICES:
        raise SizeError(f"unknown device {device}; the matrix draws {', '.join(DEVICES)}")
    lengths = [lmin for lmin, _, wmin, wmax in rule_table.model_bins(device)
               if wmin - rule_table.BIN_TOLERANCE <= width <= wmax + rule_table.BIN_TOLERANCE]
    if not lengths:
        raise SizeError(f"no model bin of {device} holds W = {width:g} um")
    return min(lengths)


def names():
    """Every test cell, the matrix first."""
    return [cell_name(device, fingers) for device in DEVICES for fingers in FINGERS] + [VIA_STACK, GUARD_RING]


def build(name, rules=None):
    """The test cell of a name from names()."""
    rules = rules or rule_table.load()
    if name == VIA_STACK:
        return fet_cell("nfet_01v8", 1, rules, via=True, name=name)
    if name == GUARD_RING:
        return fet_cell("nfet_01v8", 4, rules, ring=True, name=name)
    for device in DEVICES:
        for fingers in FINGERS:
            if name == cell_name(device, fingers):
                return fet_cell(device, fingers, rules)
    raise KeyError(f"unknown test cell {name}")


def fet_cell(device, fingers, rules=None, via=False, ring=False, name=None):
    """A FET whose sources, drains and gates are joined to S, D and G, with its body tapped and labelled B.

    Sources run down to an li1 bus under the gate bar and drains up to one over the diffusion, and each bus is
    strapped on met1. The gates meet in a poly bar with a poly licon at its left end. A p-tap, or an n-tap in
    the pfet's nwell, lies to the right. With ring set, a p guard ring goes round the whole FET instead. With
    via set, D reaches its label on met3 only, through a via stack from li1.
    """
    rules = rules or rule_table.load()
    width = finger_width(rules)
    length = least_length(device, width)
    transistor = fet(device, width, length, fingers, standard_cell=False, rules=rules)
    polarity = transistor.polarity
    drawing = Drawing()
    drawing.include(transistor.drawing)
    diffusion = transistor.diffusion

    # Join sources below and drains above on li1
    sources = transistor.stripes[0::2]
    drains = transistor.stripes[1::2]
    source_top = min(stripe.bottom for stripe in drains) - rule(rules, "li.3")
    source_bus = Box(sources[0].left, source_top - rule(rules, "li.1"), sources[-1].right, source_top)
    drain_bottom = max(stripe.top for stripe in sources) + rule(rules, "li.3")
    drain_bus = Box(drains[0].left, drain_bottom, drains[-1].right, drain_bottom + rule(rules, "li.1"))
    drawing.add("li1", source_bus)
    drawing.add("li1", drain_bus)
    for stripe in sources:
        drawing.add("li1", Box(stripe.left, source_bus.bottom, stripe.right, stripe.top))
    for stripe in drains:
        drawing.add("li1", Box(stripe.left, stripe.bottom, stripe.right, drain_bus.top))

    # Join the gates in a poly bar under their endcaps
    half = transistor.length // 2
    bar_top = diffusion.bottom - rule(rules, "poly.8")
    bar_bottom = bar_top - rule(rules, "poly.1a")
    if bar_top > diffusion.bottom - rule(rules, "poly.4"):
        raise ValueError(f"{device}: the gate bar lies nearer the diffusion than poly.4")

    # Place the gate's poly licon clear of the diffusion, its licons and the source stripe
    clearance = rule(rules, "licon.14")
    if polarity == "p":
        clearance = max(clearance, rule(rules, "licon.9") + rule(rules, "psd.5a"))
    first = transistor.contacts[0][0]
    right = min(diffusion.left - clearance,
                diffusion.left - rule(rules, "poly.4") - rule(rules, "licon.8a"),
                first.left - rule(rules, "licon.4") - rule(rules, "licon.15"),
                sources[0].left - rule(rules, "li.3"),
                source_bus.left - rule(rules, "li.3"))
    right = snap(right, up=False)
    size = rule(rules, "licon.1")
    contact = centered(right - size // 2, (bar_top + bar_bottom) // 2, size, size)
    pad = contact.grown(rule(rules, "licon.8a"), rule(rules, "licon.8"))
    drawing.add("poly", pad)
    drawing.add("poly", Box(pad.center_x, bar_bottom, transistor.gates[-1] + half, bar_top))
    drawing.add("licon", contact)
    drawing.add("npc", contact.grown(rule(rules, "licon.15")))
    reach = rule(rules, "li.5")
    gate_li = drawing.add("li1", Box(contact.left - reach, contact.bottom - reach, contact.right, contact.top + reach))

    # Strap the sources on met1
    source_strap = strap(drawing, source_bus, sources, rules)
    pins = [Pin("S", "INOUT", "SIGNAL", [("met1", source_strap)]), Pin("G", "INPUT", "SIGNAL", [("li1", gate_li)])]

    # Lift the drain to met3, or strap it on met1
    if via:
        stack = via_stack(drain_bus.center_x, 0, "li1", "met3", rules=rules)
        rise = drain_bus.bottom - stack.bounds("li1").bottom
        drawing.include(stack, 0, rise)
        pins.append(Pin("D", "INOUT", "SIGNAL", [("met3", stack.bounds("met3").moved(0, rise))]))
    else:
        pins.append(Pin("D", "INOUT", "SIGNAL", [("met1", strap(drawing, drain_bus, drains, rules))]))

    # Tap the body
    kind = "n" if polarity == "p" else "p"
    if ring:
        pins.append(ringed(drawing, transistor, kind, contact, rules))
    else:
        pins.append(tapped(drawing, transistor, kind, rules))

    # Label every terminal in the top cell
    for pin in pins:
        layer, box = pin.shapes[0]
        drawing.label(pin.name, layer, box.center_x, box.center_y)
    return FetCell(name or cell_name(device, fingers), device, fingers, width, length, drawing, pins)


def strap(drawing, bus, stripes, rules):
    """Draw an mcon where each stripe meets an li1 bus and a met1 strap over them all; return the strap.

    Strap every bus, because an li1 bus alone costs an 8-finger FET up to 3.5 per cent of its current at tt.
    """

    size = rule(rules, "ct.1")
    contacts = [drawing.add("mcon", centered(stripe.center_x, bus.center_y, size, size)) for stripe in stripes]
    cover, along = rule(rules, "m1.4"), rule(rules, "m1.5")
    metal = Box(contacts[0].left - along, contacts[0].bottom - cover, contacts[-1].right + along, contacts[-1].top + cover)

    # Lengthen a short strap to the least met1 area
    short = round(rules["m1.6"] * 1e6) - metal.width * metal.height
    if short > 0:
        metal = metal.grown(snap(-(-short // (2 * metal.height)), up=True), 0)
    return drawing.add("met1", metal)


def tapped(drawing, transistor, kind, rules):
    """Draw a tap strip to the right of the FET, in an nwell for a pfet, and return its B pin."""

    diffusion = transistor.diffusion
    metal = drawing.bounds("li1")
    implants = rule(rules, "nsd.5a") + rule(rules, "psd.5a")
    left = max(diffusion.right + rule(rules, "difftap.3"), diffusion.right + implants, metal.right + rule(rules, "li.3"))
    size = rule(rules, "licon.1")
    strip, stripe = tap_strip(kind, left + size // 2, metal.bottom, metal.top, along="y", rules=rules)
    drawing.include(strip)
    tap = strip.bounds("tap")

    # Cover a pfet and its n-tap with one nwell
    if kind == "n":
        device = diffusion.grown(rule(rules, "difftap.8"))
        well = tap.grown(rule(rules, "difftap.10")).joined(device)
        if min(well.width, well.height) < rule(rules, "nwell.1"):
            raise ValueError(f"the nwell of {well.width} by {well.height} nm is narrower than nwell.1")
        drawing.add("nwell", well)
    return Pin("B", "INOUT", "SIGNAL", [("li1", stripe)])


def ringed(drawing, transistor, kind, contact, rules):
    """Draw a guard ring around everything drawn so far, and return its B pin."""

    if kind != "p":
        raise ValueError("the guard-ring test cell holds an nfet on the substrate, in a p ring")
    diffusion = transistor.diffusion

    # Keep each layer its rule's distance inside the ring
    reaches = [
        diffusion.grown(max(rule(rules, "difftap.3"), rule(rules, "nsd.5a") + rule(rules, "psd.5a"))),
        drawing.bounds("li1").grown(rule(rules, "li.3")),
        drawing.bounds("poly").grown(rule(rules, "poly.5")),
        contact.grown(max(rule(rules, "licon.14"), rule(rules, "licon.9") + rule(rules, "psd.5a"))),
        drawing.bounds("npc").grown(rule(rules, "licon.4")),
        drawing.bounds("nsdm").grown(rule(rules, "psd.5a")),
    ]
    inner = reaches[0]
    for box in reaches[1:]:
        inner = inner.joined(box)
    ring, sides = guard_ring(kind, inner, rules=rules)
    drawing.include(ring)
    return Pin("B", "INOUT", "SIGNAL", [("li1", sides[0])])
