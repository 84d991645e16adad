"""Tap strip, guard ring and via stack tests"""

import pytest

from gusset import rules as rule_table
from gusset.drawing import Box, nm
from gusset.primitives.tap import guard_ring, tap_strip
from gusset.primitives.via import via_stack

RULES = rule_table.load()

# Each cut: its layer, size rule, the level below and above, and their enclosure rules (all round, along y)
CUTS = [
    ("mcon", "ct.1", "li1", None, None, "met1", "m1.4", "m1.5"),
    ("via", "via.1a", "met1", "via.4a", "via.5a", "met2", "m2.4", "m2.5"),
    ("via2", "via2.1a", "met2", "via2.4", "via2.5", "met3", "m3.4", "m3.4"),
]

LEVELS = ["li1", "met1", "met2", "met3"]
WIDTH = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1"}
AREA = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6"}


def rule(name):
    return nm(RULES[name])


def least_area(level):
    return round(RULES[AREA[level]] * 1e6)


# Tap strips

def licon_count(length):
    """Licons that fit a strip with licon.7 at both ends."""
    size, space, end = rule("licon.1"), rule("licon.2"), rule("licon.7")
    return (length - 2 * end + space) // (size + space)


@pytest.mark.parametrize("kind, implant, rule_name", [("p", "psdm", "psd.5a"), ("n", "nsdm", "nsd.5a")])
@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("length, count", [(415, 1), (535, 1), (745, 1), (750, 2), (1095, 3)])
def test_tap_strip(kind, implant, rule_name, along, length, count):
    print(f"{kind}-tap of {length} nm along {along}: {count} licons under {implant}")
    assert licon_count(length) == count
    drawing, stripe = tap_strip(kind, 500, 1000, 1000 + length, along=along)

    # Check the tap runs the strip's length, one licon wide
    taps = drawing.on("tap")
    assert len(taps) == 1
    tap = taps[0]
    run, across = (tap.height, tap.width) if along == "y" else (tap.width, tap.height)
    assert run == length
    assert across == rule("licon.1")
    assert (tap.center_x if along == "y" else tap.center_y) == 500

    # Check the licons sit licon.7 in from both ends and licon.2 apart
    licons = sorted(drawing.on("licon"), key=lambda box: (box.bottom, box.left))
    assert len(licons) == count
    starts = [box.bottom if along == "y" else box.left for box in licons]
    ends = [box.top if along == "y" else box.right for box in licons]
    low, high = (tap.bottom, tap.top) if along == "y" else (tap.left, tap.right)
    assert starts[0] - low >= rule("licon.7")
    assert high - ends[-1] >= rule("licon.7")
    assert all(later - earlier >= rule("licon.2") for earlier, later in zip(ends, starts[1:]))

    # Check the li1 stripe covers the licons with li.5 beyond their ends
    assert drawing.on("li1") == [stripe]
    stripe_low, stripe_high = (stripe.bottom, stripe.top) if along == "y" else (stripe.left, stripe.right)
    assert starts[0] - stripe_low >= rule("li.5")
    assert stripe_high - ends[-1] >= rule("li.5")

    # Check the implant
    other = "nsdm" if implant == "psdm" else "psdm"
    assert drawing.on(other) == []
    boxes = drawing.on(implant)
    assert len(boxes) == 1
    margin = min(tap.left - boxes[0].left, tap.bottom - boxes[0].bottom, boxes[0].right - tap.right, boxes[0].top - tap.top)
    assert margin >= rule(rule_name)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_tap_strip_without_implant(kind):
    print(f"{kind}-tap with implant=False draws no nsdm or psdm")
    drawing, _ = tap_strip(kind, 500, 0, 600, implant=False)
    assert drawing.on("nsdm") == [] and drawing.on("psdm") == []


@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("length", [405, 0, -410])
def test_tap_strip_too_short(along, length):
    print(f"a strip of {length} nm along {along} holds no licon and is refused")
    with pytest.raises(ValueError, match="holds no licon"):
        tap_strip("p", 500, 1000, 1000 + length, along=along)


@pytest.mark.parametrize("kind", ["q", "N", "", None, "pn"])
def test_tap_strip_kind(kind):
    print(f"tap kind {kind!r} is refused")
    with pytest.raises(ValueError, match="p or n"):
        tap_strip(kind, 500, 0, 600)


def test_tap_strip_direction_garbled():
    print("along = 'z' is refused")
    with pytest.raises(ValueError):
        tap_strip("p", 500, 0, 600, along="z")


@pytest.mark.parametrize("kind, area_rule", [("p", "psd.10b"), ("n", "nsd.10b")])
def test_tap_strip_least_area(kind, area_rule):
    print(f"the shortest {kind}-tap strip drawn meets {area_rule}")
    shortest = None
    for length in range(5, 1000, 5):
        try:
            drawing, _ = tap_strip(kind, 500, 0, length)
        except ValueError:
            continue
        shortest = drawing.on("tap")[0]
        break
    assert shortest is not None
    assert shortest.width * shortest.height >= round(RULES[area_rule] * 1e6)


# Guard rings

def gap(first, second):
    """The Euclidean spacing of two boxes that do not overlap, in nm."""
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def inside(outer, inner):
    return outer.left <= inner.left and outer.bottom <= inner.bottom and outer.right >= inner.right and outer.top >= inner.top


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("inner", [Box(0, 0, 630, 630), Box(0, 0, 1000, 2340), Box(-1205, 300, 2800, 1185)])
def test_guard_ring_licons(kind, inner):
    print(f"{kind} guard ring around {inner.width} by {inner.height} nm: licons on every side at the licon pitch")
    drawing, sides = guard_ring(kind, inner)
    size, space = rule("licon.1"), rule("licon.2")
    outer = inner.grown(size)
    licons = drawing.on("licon")

    # Check every licon is square, on the ring's tap and under its li1
    assert all(box.width == box.height == size for box in licons)
    assert all(any(inside(tap, box) for tap in drawing.on("tap")) for box in licons)
    assert all(any(inside(li, box) for li in sides) for box in licons)
    assert drawing.on("li1") == sides

    # Check each side holds licons at the pitch
    bottom = sorted(box.left for box in licons if box.top == inner.bottom)
    top = sorted(box.left for box in licons if box.bottom == inner.top)
    left = sorted(box.bottom for box in licons if box.right == inner.left)
    right = sorted(box.bottom for box in licons if box.left == inner.right)
    assert len(bottom) + len(top) + len(left) + len(right) == len(licons)
    for run, length in ((bottom, inner.width), (top, inner.width), (left, inner.height), (right, inner.height)):
        assert len(run) == (length - space) // (size + space) >= 1
        assert all(later - earlier == size + space for earlier, later in zip(run, run[1:]))

    # Check no two licons are closer than licon.2, at the corners above all
    for index, first in enumerate(licons):
        for second in licons[index + 1:]:
            assert gap(first, second) >= space, (first, second)

    # Check the ring lies just outside the inner box
    assert drawing.bounds("tap") == outer
    assert not any(tap.overlaps(inner) for tap in drawing.on("tap"))


@pytest.mark.parametrize("kind, implant, rule_name", [("p", "psdm", "psd.5a"), ("n", "nsdm", "nsd.5a")])
def test_guard_ring_implant(kind, implant, rule_name):
    print(f"{kind} guard ring: {implant} encloses the tap by {rule_name} and leaves the inside open")
    inner = Box(0, 0, 1500, 900)
    drawing, _ = guard_ring(kind, inner)
    enclosure = rule(rule_name)
    assert drawing.on("nsdm" if implant == "psdm" else "psdm") == []
    boxes = drawing.on(implant)
    assert drawing.bounds(implant) == inner.grown(rule("licon.1") + enclosure)

    # Check the implant covers every point of the tap grown by the enclosure
    for tap in drawing.on("tap"):
        grown = tap.grown(enclosure)
        for x in range(grown.left, grown.right, 5):
            for y in (grown.bottom, grown.top - 5):
                assert any(box.left <= x < box.right and box.bottom <= y < box.top for box in boxes), (x, y)
        for y in range(grown.bottom, grown.top, 5):
            for x in (grown.left, grown.right - 5):
                assert any(box.left <= x < box.right and box.bottom <= y < box.top for box in boxes), (x, y)

    # Check the hole is the inner box less the enclosure
    hole = inner.grown(-enclosure)
    assert not any(box.overlaps(hole) for box in boxes)


@pytest.mark.parametrize("kind", ["q", "N", "", None, "pn"])
def test_guard_ring_kind(kind):
    print(f"guard ring kind {kind!r} is refused")
    with pytest.raises(ValueError, match="p or n"):
        guard_ring(kind, Box(0, 0, 1000, 1000))


@pytest.mark.parametrize("width, height", [(505, 1000), (1000, 505), (170, 170)])
def test_guard_ring_too_small(width, height):
    print(f"a guard ring around {width} by {height} nm holds no licon on a side and is refused")
    with pytest.raises(ValueError, match="holds no licon"):
        guard_ring("p", Box(0, 0, width, height))


@pytest.mark.parametrize("kind, rule_name", [("p", "psd.2"), ("n", "nsd.2")])
def test_guard_ring_implant_hole(kind, rule_name):
    print(f"a {kind} guard ring around 625 nm holds a licon but its implant hole breaks {rule_name}; 630 nm is drawn")
    with pytest.raises(ValueError, match=rule_name.replace(".", r"\.")):
        guard_ring(kind, Box(0, 0, 625, 1000))
    guard_ring(kind, Box(0, 0, 630, 1000))


def test_guard_ring_at_the_least_size():
    print("a guard ring around 510 nm holds a licon a side, so the implant hole is what refuses it")
    assert rule("licon.1") + 2 * rule("licon.2") == 510
    with pytest.raises(ValueError, match=r"^psd\.2:"):
        guard_ring("p", Box(0, 0, 510, 510))


@pytest.mark.parametrize("inner", [(0, 0, 1000, 1000), None, "0 0 1000 1000"])
def test_guard_ring_inner_garbled(inner):
    print(f"inner {inner!r} is no Box and is refused")
    with pytest.raises(TypeError, match="Box"):
        guard_ring("p", inner)

# Via stacks

@pytest.mark.parametrize("x, y", [(0, 0), (1005, 2715), (-345, 580)])
@pytest.mark.parametrize("top", ["met2", "met3"])
def test_via_stack(top, x, y):
    print(f"via stack li1 to {top} at ({x}, {y}) nm")
    drawing = via_stack(x, y, "li1", top)
    levels = LEVELS[:LEVELS.index(top) + 1]
    cuts = [cut for cut in CUTS if cut[5] in levels]

    # Check one concentric pad per level and nothing above the top
    for level in LEVELS:
        pads = drawing.on(level)
        assert len(pads) == (1 if level in levels else 0), level
    for level in levels:
        pad = drawing.on(level)[0]
        assert pad.left + pad.right == 2 * x and pad.bottom + pad.top == 2 * y

    # Check each cut is present, square and centred
    for layer, size_rule, *_ in CUTS:
        boxes = drawing.on(layer)
        if any(cut[0] == layer for cut in cuts):
            assert len(boxes) == 1, layer
            assert boxes[0].width == boxes[0].height == rule(size_rule)
            assert boxes[0].left + boxes[0].right == 2 * x and boxes[0].bottom + boxes[0].top == 2 * y
        else:
            assert boxes == [], layer

    # Check enclosures, the pads running long in y
    for layer, _, below, below_all, below_along, above, above_all, above_along in cuts:
        cut = drawing.on(layer)[0]
        for level, everywhere, along in ((below, below_all, below_along), (above, above_all, above_along)):
            pad = drawing.on(level)[0]
            sides = min(cut.left - pad.left, pad.right - cut.right)
            ends = min(cut.bottom - pad.bottom, pad.top - cut.top)
            assert sides >= (rule(everywhere) if everywhere else 0), (level, layer)
            assert ends >= (rule(along) if along else 0), (level, layer)

    # Check width and least area
    for level in levels:
        pad = drawing.on(level)[0]
        assert pad.width >= rule(WIDTH[level])
        assert pad.width * pad.height >= least_area(level), level


def test_via_stack_area_or_enclosure_decides():
    print("li1 and met3 pads grow to their least area; the met2 pad under via2 is set by via2.5")
    drawing = via_stack(0, 0, "li1", "met3")

    # Check area-bound pads are the shortest grid height that meets the area
    for level in ("li1", "met3"):
        pad = drawing.on(level)[0]
        assert pad.width * pad.height >= least_area(level)
        assert pad.width * (pad.height - 10) < least_area(level)

    # Check the enclosure-bound pad is no taller than via2.5 needs
    pad = drawing.on("met2")[0]
    assert pad.height == rule("via2.1a") + 2 * rule("via2.5")
    assert pad.width * pad.height > least_area("met2")


def test_via_stack_to_met2_stops_at_met2():
    print("li1 to met2: the met2 pad needs only via's enclosure")
    pad = via_stack(0, 0, "li1", "met2").on("met2")[0]
    assert pad.width == rule("via.1a") + 2 * rule("m2.4")
    assert pad.height == rule("via.1a") + 2 * rule("m2.5")


@pytest.mark.parametrize("bottom, top", [("met1", "met1"), ("met2", "met1"), ("met3", "li1"), ("li1", "li1")])
def test_via_stack_must_rise(bottom, top):
    print(f"via stack {bottom} to {top} is refused")
    with pytest.raises(ValueError, match="runs up"):
        via_stack(0, 0, bottom, top)


@pytest.mark.parametrize("bottom, top", [("li1", "met4"), ("poly", "met1"), ("li1", None), ("", "met2"), ("LI1", "met2")])
def test_via_stack_unknown_level(bottom, top):
    print(f"via stack {bottom!r} to {top!r} is refused")
    with pytest.raises(ValueError, match="runs up"):
        via_stack(0, 0, bottom, top)
