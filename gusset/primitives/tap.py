"""Tap strips and guard rings"""

from .. import rules as rule_table
from ..drawing import Box, Drawing, nm, snap


def tap_strip(kind, position, start, end, along="y", implant=True, rules=None):
    """A p or n tap, one licon wide, running from start to end (nm) along x or y at `position`.

    Returns the drawing and the li1 stripe over its licons.
    """
    rules = rules or rule_table.load()
    if kind not in ("p", "n"):
        raise ValueError(f"a tap is p or n, not {kind}")
    if along not in ("x", "y"):
        raise ValueError(f"a tap runs along x or y, not {along}")
    size, space, enclosure = nm(rules["licon.1"]), nm(rules["licon.2"]), nm(rules["licon.7"])
    length = end - start
    count = (length - 2 * enclosure + space) // (size + space)
    if count < 1:
        raise ValueError(f"a tap of {length} nm holds no licon with licon.7 enclosure")
    area_rule = "psd.10b" if kind == "p" else "nsd.10b"
    if size * length < round(rules[area_rule] * 1e6):
        raise ValueError(f"{area_rule}: a tap of {size} by {length} nm is under {rules[area_rule]:g} um2")
    drawing = Drawing()

    # Lay the tap and its licons along the strip
    stack = count * size + (count - 1) * space
    first = snap(start + (length - stack) // 2, up=False)
    low = position - size // 2
    ends = [(first + k * (size + space), first + k * (size + space) + size) for k in range(count)]
    if along == "y":
        tap = Box(low, start, low + size, end)
        licons = [Box(low, a, low + size, b) for a, b in ends]
    else:
        tap = Box(start, low, end, low + size)
        licons = [Box(a, low, b, low + size) for a, b in ends]
    drawing.add("tap", tap)
    for licon in licons:
        drawing.add("licon", licon)

    # Cover the licons with li1, which needs li.5 beyond their ends
    reach = nm(rules["li.5"])
    stripe = Box(licons[0].left, licons[0].bottom, licons[-1].right, licons[-1].top)
    stripe = stripe.grown(0, reach) if along == "y" else stripe.grown(reach, 0)
    drawing.add("li1", stripe)

    if implant:
        layer, rule = ("psdm", "psd.5a") if kind == "p" else ("nsdm", "nsd.5a")
        drawing.add(layer, tap.grown(nm(rules[rule])))
    return drawing, stripe


def ring_licons(low, high, fixed_low, fixed_high, along, size, space):
    """Licons of one side of a ring, centred in the run from low to high and licon.2 clear of both inner corners."""
    count = (high - low - space) // (size + space)
    stack = count * size + (count - 1) * space
    first = snap(low + (high - low - stack) // 2, up=False)
    starts = [first + k * (size + space) for k in range(count)]
    if along == "x":
        return [Box(start, fixed_low, start + size, fixed_high) for start in starts]
    return [Box(fixed_low, start, fixed_high, start + size) for start in starts]


def guard_ring(kind, inner, rules=None):
    """A p or n tap ring, one licon wide, drawn just outside the box `inner` (nm).

    Each side carries licons at the licon.1 and licon.2 pitch, kept licon.2 clear of the inner corners so that
    the licons of two sides never meet there. li1 covers the ring, and the implant is a ring too, so that it
    leaves the device inside alone. An n ring needs an nwell that the caller draws.
    Returns the drawing and the four li1 boxes: bottom, right, top and left.
    """
    rules = rules or rule_table.load()
    if kind not in ("p", "n"):
        raise ValueError(f"a guard ring is p or n, not {kind}")
    if not isinstance(inner, Box):
        raise TypeError(f"a guard ring goes around a Box in nm, not {inner!r}")
    size, space = nm(rules["licon.1"]), nm(rules["licon.2"])
    implant_layer, implant_rule, spacing_rule = ("psdm", "psd.5a", "psd.2") if kind == "p" else ("nsdm", "nsd.5a", "nsd.2")
    enclosure = nm(rules[implant_rule])

    # Refuse a ring too small for a licon or for its implant's hole
    least = size + 2 * space
    if min(inner.width, inner.height) < least:
        raise ValueError(f"a guard ring around {inner.width} by {inner.height} nm holds no licon on a side: "
                         f"each side needs {least} nm inside (licon.1 with licon.2 at both corners)")
    opening = min(inner.width, inner.height) - 2 * enclosure
    if opening < nm(rules[spacing_rule]):
        raise ValueError(f"{spacing_rule}: the {implant_layer} of a guard ring around {inner.width} by {inner.height} nm "
                         f"leaves a hole of {opening} nm, under {nm(rules[spacing_rule])} nm")
    outer = inner.grown(size)
    drawing = Drawing()

    # Lay the tap and li1 sides; the bottom and top run over the corners
    sides = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(inner.right, inner.bottom, outer.right, inner.top),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
    ]
    for side in sides:
        drawing.add("tap", side)
        drawing.add("li1", side)

    # Place licons along each side
    licons = ring_licons(inner.left, inner.right, outer.bottom, inner.bottom, "x", size, space)
    licons += ring_licons(inner.bottom, inner.top, inner.right, outer.right, "y", size, space)
    licons += ring_licons(inner.left, inner.right, inner.top, outer.top, "x", size, space)
    licons += ring_licons(inner.bottom, inner.top, outer.left, inner.left, "y", size, space)
    for licon in licons:
        drawing.add("licon", licon)

    # Cover the ring with its implant, leaving a hole over the inside
    band = outer.grown(enclosure)
    hole = inner.grown(-enclosure)
    for piece in (Box(band.left, band.bottom, band.right, hole.bottom), Box(hole.right, hole.bottom, band.right, hole.top),
                  Box(band.left, hole.top, band.right, band.top), Box(band.left, hole.bottom, hole.left, hole.top)):
        drawing.add(implant_layer, piece)
    return drawing, sides
