"""Power switch tests"""

import re
from pathlib import Path

import pytest

from gusset import rules as rule_table
from gusset.cells import CELLS
from gusset.cells.switches import footer
from gusset.drawing import Box, nm
from rule_edits import with_values

import connectivity
from connectivity import touching

ROOT = Path(__file__).resolve().parents[1]
RULES = rule_table.load()
NAME = "gusset__footer_x8"
FINGERS, SITES, LENGTH = 8, 12, 0.18

# Cuts and the layers each joins, through metal only: a diffusion would join sources to drains
CUTS = {"mcon": {"li1", "met1"}, "via": {"met1", "met2"}}
METALS = {"li1", "met1", "met2"}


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


def straps_over(cell, stripe):
    """The met1 straps centred on a stripe, bottom first."""
    return sorted((box for box in cell.drawing.on("met1") if box.center_x == stripe.center_x and box.width < cell.width),
                  key=lambda box: box.bottom)


# Frame

def test_size_and_site(cell):
    print(f"{NAME}: {cell.width} by {cell.height} nm on {cell.site}, {cell.sites} sites")
    assert cell.site == "gusset_switch"
    assert cell.sites == SITES
    assert cell.width == SITES * rule("site.unithd.width") == 5520
    assert cell.height == 2 * rule("site.unithd.height") == 5440
    assert cell.drawing.on("boundary") == [Box(0, 0, cell.width, cell.height)]
    assert cell.drawing.on("areaid.sc") == [Box(0, 0, cell.width, cell.height)]


def test_no_nwell(cell):
    print(f"{NAME}: no nwell is drawn, in the drawing or the GDS")
    assert cell.drawing.on("nwell") == []
    assert cell.gds().get_polygons(layer=64, datatype=20) == []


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

    # Take the bar as the poly that stops short of the diffusion; the necks up to each gate touch it
    bar = max(box.top for box in cell.drawing.on("poly") if box.top < diffusion.bottom)
    licon = max(box.top for box in cell.drawing.on("licon") if box.top < diffusion.bottom)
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
    print(f"{NAME}: the p-tap lies psd.5a inside psdm, outside nsdm, on the right of the diffusion and tied to the last source stripe")
    taps = cell.drawing.on("tap")
    assert len(taps) == 1
    tap = taps[0]
    enclosure = rule("psd.5a")
    assert any(inside(tap.grown(enclosure), box) for box in cell.drawing.on("psdm"))
    assert not any(tap.overlaps(box) for box in cell.drawing.on("nsdm"))
    assert tap.left > cell.drawing.on("diff")[0].right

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

@pytest.mark.parametrize("fingers, sites", [(9, 12), (8, 11)])
def test_too_many_fingers_refused(fingers, sites):
    print(f"{fingers} fingers on {sites} sites is refused")
    with pytest.raises(ValueError, match="do not fit"):
        footer("probe", fingers=fingers, sites=sites)


@pytest.mark.parametrize("fingers, sites", [(8, 12), (9, 13)])
def test_fingers_that_fit_are_built(fingers, sites):
    print(f"{fingers} fingers on {sites} sites is built")
    cell = footer("probe", fingers=fingers, sites=sites)
    assert len(cell.gates) == fingers
    assert cell.width == sites * rule("site.unithd.width")
