"""Power switch tests"""

import re
from pathlib import Path

import pytest

from gusset import rules as rule_table
from gusset.cells import CELLS
from gusset.cells.switches import Fingers, footer, least_sites
from gusset.drawing import Box, nm
from rule_edits import with_values

import connectivity
from connectivity import touching

ROOT = Path(__file__).resolve().parents[1]
RULES = rule_table.load()
NAME = "gusset__footer_x8"
FINGERS, SITES, LENGTH = 8, 14, 0.18

# Cuts and the layers each joins, through metal only: a diffusion would join sources to drains
CUTS = {"mcon": {"li1", "met1"}, "via": {"met1", "met2"}}
METALS = {"li1", "met1", "met2"}

# Cuts and layers with the taps added, for the well ties
TAP_CUTS = {**CUTS, "licon": {"tap", "li1"}}
TAP_METALS = METALS | {"tap"}


def rule(name):
    return nm(RULES[name])


@pytest.fixture(scope="module")
def cell():
    return CELLS[NAME].make()


def pins_of(cell):
    return {pin.name: pin for pin in cell.pins}


def inside(inner, outer):
    return outer.left <= inner.left and outer.bottom <= inner.bottom and inner.right <= outer.right and inner.top <= outer.top


def metal_net(cell, start):
    """Every li1, met1 and met2 shape and cut joined to the start shapes."""
    shapes = [(layer, box) for layer, box in cell.drawing.shapes if layer in METALS or layer in CUTS]
    found = connectivity.reach(shapes, [shapes.index(shape) for shape in start], METALS, CUTS)
    return {shapes[index] for index in found}


def tap_net(cell, start):
    """Every tap, metal and cut joined to the start shapes, through taps and metal."""
    shapes = [(layer, box) for layer, box in cell.drawing.shapes if layer in TAP_METALS or layer in TAP_CUTS]
    found = connectivity.reach(shapes, [shapes.index(shape) for shape in start], TAP_METALS, TAP_CUTS)
    return {shapes[index] for index in found}


def gap(first, second):
    """The distance between two boxes, 0 where they touch or overlap."""
    across = max(0, first.left - second.right, second.left - first.right)
    up = max(0, first.bottom - second.top, second.bottom - first.top)
    return (across ** 2 + up ** 2) ** 0.5


def band():
    """The heights that a row cell's nwell covers about the middle rail, the lower row unflipped."""
    return rule("row.nwell.bottom"), 2 * rule("site.unithd.height") - rule("row.nwell.bottom")


def ntaps_of(cell):
    return [box for box in cell.drawing.on("tap") if any(inside(box, well) for well in cell.drawing.on("nwell"))]


def ptaps_of(cell):
    return [box for box in cell.drawing.on("tap") if box not in ntaps_of(cell)]


def straps_over(cell, stripe):
    """The met1 straps centred on a stripe, bottom first."""
    return sorted((box for box in cell.drawing.on("met1") if box.center_x == stripe.center_x and box.width < cell.width),
                  key=lambda box: box.bottom)


# Frame

def test_size_and_site(cell):
    print(f"{NAME}: {cell.width} by {cell.height} nm on {cell.site}, {cell.sites} sites")
    assert cell.site == "gusset_switch"
    assert cell.sites == SITES
    assert cell.width == SITES * rule("site.unithd.width") == 6440
    assert cell.height == 2 * rule("site.unithd.height") == 5440
    assert cell.drawing.on("boundary") == [Box(0, 0, cell.width, cell.height)]
    assert cell.drawing.on("areaid.sc") == [Box(0, 0, cell.width, cell.height)]


def test_least_sites_from_the_rules():
    print(f"{NAME}: the fewest sites that hold the diffusion with nwell.1 and difftap.9 at each side")
    diffusion = Fingers(FINGERS, RULES).device.diffusion.width
    need = diffusion + 2 * (rule("nwell.1") + rule("difftap.9"))
    site = rule("site.unithd.width")
    print(f"  diffusion {diffusion} nm, {need} nm in all, {site} nm a site")
    assert least_sites(FINGERS) == -(-need // site) == SITES
    assert (SITES - 1) * site < need <= SITES * site


@pytest.mark.parametrize("edits, sites", [({}, SITES), ({"nwell_1": 0.9}, SITES + 1), ({"difftap_9": 0.4}, SITES + 1)])
def test_least_sites_follow_the_rules(edits, sites):
    print(f"least sites with {edits or 'the table'}: {sites}")
    rules = with_values(**edits)
    assert least_sites(FINGERS, rules) == sites
    made = footer("probe", fingers=FINGERS, sites=sites, rules=rules)
    wells = sorted(made.drawing.on("nwell"), key=lambda box: box.left)
    assert min(box.width for box in wells) >= nm(rules["nwell.1"])
    diffusion = made.drawing.on("diff")[0]
    assert min(gap(diffusion, box) for box in wells) >= nm(rules["difftap.9"])


def test_nwell_only_in_the_side_columns(cell):
    low, high = band()
    print(f"{NAME}: nwell in one column at each side, at least nwell.1 wide, from its edge, over {low} to {high} nm")
    wells = sorted(cell.drawing.on("nwell"), key=lambda box: box.left)
    assert len(wells) == 2
    left, right = wells
    assert left.left == 0 and right.right == cell.width
    for well in wells:
        assert well.width >= rule("nwell.1"), well
        assert well.bottom <= low and well.top >= high, well
    assert right.left - left.right >= rule("nwell.2a")

    # Check the GDS holds those columns and no other nwell
    polygons = cell.gds().get_polygons(layer=64, datatype=20)
    boxes = sorted(tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner) for polygon in polygons)
    assert len(polygons) == 2 and all(len(polygon.points) == 4 for polygon in polygons)
    assert boxes == [(box.left, box.bottom, box.right, box.top) for box in wells]


def test_columns_clear_of_the_fingers(cell):
    print(f"{NAME}: the n+ diffusion keeps difftap.9 from both columns, and the p-tap keeps difftap.11")
    diffusion = cell.drawing.on("diff")[0]
    wells = cell.drawing.on("nwell")
    nearest = min(gap(diffusion, well) for well in wells)
    print(f"  diffusion to nwell {nearest:.0f} nm (difftap.9 = {rule('difftap.9')} nm)")
    assert nearest >= rule("difftap.9")
    for tap in ptaps_of(cell):
        assert min(gap(tap, well) for well in wells) >= rule("difftap.11"), tap


def test_ntap_in_each_column_tied_to_vpwr(cell):
    print(f"{NAME}: each column holds an n-tap in nsdm, difftap.10 inside the nwell, joined to the VPWR rail through metal")
    wells = cell.drawing.on("nwell")
    ntaps = ntaps_of(cell)
    assert len(ntaps) == len(wells) == 2
    for well in wells:
        held = [tap for tap in ntaps if inside(tap, well)]
        assert len(held) == 1, well
        assert inside(held[0].grown(rule("difftap.10")), well)
        assert any(inside(held[0].grown(rule("nsd.5b")), box) for box in cell.drawing.on("nsdm"))
        assert not any(held[0].overlaps(box) for box in cell.drawing.on("psdm"))

    # Check the VPWR rail reaches both n-taps and nothing of another pin
    pins = pins_of(cell)
    net = tap_net(cell, pins["VPWR"].shapes)
    assert {("tap", tap) for tap in ntaps} <= net
    assert not any(("tap", tap) in net for tap in ptaps_of(cell))
    for other in ("SLEEP_B", "VGND", "VSS"):
        assert not net & set(pins[other].shapes), other


# Devices

def test_eight_gates_at_the_finger_width(cell):
    print(f"{NAME}: {FINGERS} gates of L = {LENGTH} um, each crossing the diffusion of height W = finger width")
    diffusions = cell.drawing.on("diff")
    assert len(diffusions) == 1
    diffusion = diffusions[0]
    gates = sorted((box for box in cell.drawing.on("poly") if box.overlaps(diffusion)), key=lambda box: box.left)
    assert len(gates) == FINGERS
    assert [box.center_x for box in gates] == cell.gates
    assert {box.width for box in gates} == {nm(LENGTH)}
    for gate in gates:
        assert gate.bottom <= diffusion.bottom - rule("poly.8") and gate.top >= diffusion.top + rule("poly.8"), gate
    assert diffusion.height == cell.finger_width
    print(f"  W = {cell.finger_width} nm")


def test_schematic_device_matches_the_drawing(cell):
    print(f"cells/{NAME}.cdl: m, w and l of the footer device equal the drawing")
    text = (ROOT / "cells" / f"{NAME}.cdl").read_text()
    devices = re.findall(r"^M\S*\s+.*\bm=(\d+)\s+w=([\d.]+)\s+l=([\d.]+)", text, re.M)
    assert len(devices) == 1, devices
    count, width, length = devices[0]
    assert int(count) == FINGERS
    assert nm(float(width)) == cell.finger_width
    assert nm(float(length)) == nm(LENGTH)


@pytest.mark.parametrize("edits", [{}, {"poly_4": 0.2}, {"licon_14": 0.25}])
def test_diffusion_clears_the_gate_bar(edits):
    print(f"diffusion sits poly.4 above the gate bar and licon.14 above its licons, with {edits or 'the table'}")
    rules = with_values(**edits)
    cell = footer("probe", fingers=FINGERS, sites=SITES, rules=rules)
    diffusion = cell.drawing.on("diff")[0]

    # Take the bar as the poly that stops short of the diffusion, whose necks up to each gate touch it, and the
    # licons under the gates, not the p-tap's
    bar = max(box.top for box in cell.drawing.on("poly") if box.top < diffusion.bottom)
    licon = max(box.top for box in cell.drawing.on("licon") if box.top < diffusion.bottom and box.center_x in cell.gates)
    assert diffusion.bottom - bar >= nm(rules["poly.4"])
    assert diffusion.bottom - licon >= nm(rules["licon.14"])
    print(f"  poly gap {diffusion.bottom - bar} nm, licon gap {diffusion.bottom - licon} nm")


# Pins

def test_pins_on_their_layers(cell):
    print(f"{NAME}: VGND on both outer met1 rails, VPWR on the middle rail, VSS on met2 only, SLEEP_B on li1")
    pins = pins_of(cell)
    assert set(pins) == {"SLEEP_B", "VGND", "VPWR", "VSS"}
    half, width, height = rule("rail.met1.width") // 2, cell.width, cell.height
    assert (pins["SLEEP_B"].direction, pins["SLEEP_B"].use) == ("INPUT", "SIGNAL")
    assert (pins["VGND"].use, pins["VPWR"].use, pins["VSS"].use) == ("GROUND", "POWER", "GROUND")

    # Check the rails
    assert pins["VGND"].shapes == [("met1", Box(0, -half, width, half)), ("met1", Box(0, height - half, width, height + half))]
    assert pins["VPWR"].shapes == [("met1", Box(0, height // 2 - half, width, height // 2 + half))]

    # Check VSS holds no rail and SLEEP_B lies on li1
    assert {layer for layer, _ in pins["VSS"].shapes} == {"met2"}
    assert not any(box.left <= 0 and box.right >= width for _, box in pins["VSS"].shapes)
    assert {layer for layer, _ in pins["SLEEP_B"].shapes} == {"li1"}

    # Check each label sits on its pin's layer, inside one of its shapes
    for text, layer, x, y in cell.drawing.labels:
        shapes = [box for name, box in pins[text].shapes if name == layer]
        assert any(box.left <= x <= box.right and box.bottom <= y <= box.top for box in shapes), (text, layer, x, y)
    assert sorted(text for text, *_ in cell.drawing.labels) == sorted(pins)


def test_nets_stay_apart(cell):
    print(f"{NAME}: drains reach VGND, sources and the p-tap reach VSS, and no supply or SLEEP_B meets another")
    pins = pins_of(cell)
    nets = {name: metal_net(cell, pins[name].shapes) for name in pins}
    for name, found in nets.items():
        for other in pins:
            if other != name:
                assert not found & set(pins[other].shapes), (name, other)
    for index, stripe in enumerate(cell.stripes):
        assert ("li1", stripe) in nets["VSS" if index % 2 == 0 else "VGND"], index


# Straps

def test_every_stripe_strapped_in_two_halves(cell):
    print(f"{NAME}: every stripe has a met1 strap below and above the VPWR rail, each with an mcon on the stripe")
    rail = pins_of(cell)["VPWR"].shapes[0][1]
    mcons = cell.drawing.on("mcon")
    assert len(cell.stripes) == FINGERS + 1
    for index, stripe in enumerate(cell.stripes):
        straps = straps_over(cell, stripe)
        assert len(straps) == 2, (index, straps)
        lower, upper = straps
        assert rail.bottom - lower.top >= rule("m1.2") and upper.bottom - rail.top >= rule("m1.2"), index
        for strap in straps:
            landed = [cut for cut in mcons if inside(cut, strap) and inside(cut, stripe)]
            assert len(landed) >= 1, (index, strap)


def test_vias_only_on_source_straps(cell):
    print(f"{NAME}: every source strap half carries a via to met2; no via lies elsewhere")
    vias = cell.drawing.on("via")
    covered = set()
    for index, stripe in enumerate(cell.stripes):
        for strap in straps_over(cell, stripe):
            held = {via for via in vias if inside(via, strap)}
            if index % 2 == 0:
                assert held, (index, strap)
            else:
                assert not held, (index, strap)
            covered |= held
    assert covered == set(vias)


def test_vss_joins_end_on_a_tap_strap(cell):
    print(f"{NAME}: the met2 joins on the outer edges cover every VSS bar and end on the edges of a tap_vgnd's VNB strap")
    tap = CELLS["gusset__tap_vgnd"].make()
    strap = next(box for pin in tap.pins if pin.name == "VNB" for layer, box in pin.shapes if layer == "met2")
    site = rule("site.unithd.width")
    bars = [box for box in cell.drawing.on("met2") if box.height == cell.height]
    assert len(bars) == FINGERS // 2 + 1
    for y in (0, cell.height):
        joins = [box for box in cell.drawing.on("met2") if box.bottom <= y <= box.top and box.width > bars[0].width]
        assert len(joins) == 1, y
        join = joins[0]
        print(f"  join at y = {y}: {join.left} to {join.right} nm, strap {strap.left} to {strap.right} nm in its site")
        assert (join.left - strap.left) % site == 0 and (join.right - strap.right) % site == 0
        assert join.left <= min(box.left for box in bars) and join.right >= max(box.right for box in bars)
        assert 0 <= join.left and join.right <= cell.width


# Edges

def test_li1_clear_of_the_outer_edges(cell):
    print(f"{NAME}: li1 of every net but VGND keeps li.3 from the li1 rails that rows above and below lay on the edges")
    vgnd = metal_net(cell, pins_of(cell)["VGND"].shapes)
    rail = rule("rail.li1.width") // 2
    low, high = rail + rule("li.3"), cell.height - rail - rule("li.3")
    others = [box for box in cell.drawing.on("li1") if ("li1", box) not in vgnd]
    assert others
    nearest = min(min(box.bottom - rail, cell.height - rail - box.top) for box in others)
    print(f"  nearest li1 off VGND: {nearest} nm from an edge rail (li.3 = {rule('li.3')} nm)")
    for box in others:
        assert box.bottom >= low and box.top <= high, box


def test_ptap_in_psdm_on_the_last_source(cell):
    print(f"{NAME}: the p-tap lies psd.5a inside psdm, outside nsdm, right of the diffusion below the right column, "
          "and tied to the last source stripe")
    taps = ptaps_of(cell)
    assert len(taps) == 1
    tap = taps[0]
    enclosure = rule("psd.5a")
    assert any(inside(tap.grown(enclosure), box) for box in cell.drawing.on("psdm"))
    assert not any(tap.overlaps(box) for box in cell.drawing.on("nsdm"))
    assert tap.left > cell.drawing.on("diff")[0].right
    assert tap.top <= band()[0] - rule("difftap.11")

    # Check nsdm alone meets both sides, whatever a neighbour's bands are
    for psdm in cell.drawing.on("psdm"):
        assert psdm.left > 0 and cell.width - psdm.right >= rule("nsd.1"), psdm

    # Check li1 alone joins the tap's licons to the last stripe
    last = cell.stripes[-1]
    assert len(cell.stripes) % 2 == 1
    tap_li = [box for box in cell.drawing.on("li1") if box.overlaps(tap)]
    assert tap_li
    shapes = [("li1", box) for box in cell.drawing.on("li1")]
    seen, queue = set(tap_li), list(tap_li)
    while queue:
        box = queue.pop()
        for _, other in shapes:
            if other not in seen and touching(box, other):
                seen.add(other)
                queue.append(other)
    assert last in seen
    assert not any(stripe in seen for stripe in cell.stripes[:-1])


# Refusals

@pytest.mark.parametrize("fingers, sites", [(9, SITES), (8, SITES - 1)])
def test_too_many_fingers_refused(fingers, sites):
    print(f"{fingers} fingers on {sites} sites is refused")
    with pytest.raises(ValueError, match="do not fit"):
        footer("probe", fingers=fingers, sites=sites)


@pytest.mark.parametrize("fingers, sites", [(8, SITES), (9, SITES + 1)])
def test_fingers_that_fit_are_built(fingers, sites):
    print(f"{fingers} fingers on {sites} sites is built")
    cell = footer("probe", fingers=fingers, sites=sites)
    assert len(cell.gates) == fingers
    assert cell.width == sites * rule("site.unithd.width")
