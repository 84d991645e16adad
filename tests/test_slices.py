"""Rated slice tests"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from gusset import rules as rule_table
from gusset import slices
from gusset.cells import CELLS
from gusset.drawing import Box, nm
from gusset.layers import DRAWING, LABEL

ROOT = Path(__file__).resolve().parents[1]
RULES = rule_table.load()
SWITCH = "gusset__footer_x8"
ROW = nm(RULES["site.unithd.height"])


def rule(name):
    return nm(RULES[name])


@pytest.fixture(scope="module")
def made():
    return slices.build_slice(SWITCH, rules=RULES)


@pytest.fixture(scope="module")
def library():
    return {name: CELLS[name].make(rules=RULES) for name in (SWITCH, "gusset__tap_vgnd", "gusset__inv_1")}


def ports_of(cdl, name):
    """A subcircuit's ports, from the line that opens it."""
    match = re.search(rf"^\.SUBCKT {name} (.*)$", cdl, re.M)
    if not match:
        raise AssertionError(f"no .SUBCKT {name}")
    return match.group(1).split()


def placed(box, placement):
    """A cell's box in the slice, at its placement."""
    return slices.flip(box.moved(placement.x), placement.flipped, ROW)


def cell_box(placement, cell):
    return Box(placement.x, placement.y, placement.x + cell.width, placement.y + cell.height)


def separation(first, second):
    """Euclidean distance between two boxes; 0 where they touch or overlap."""
    across = max(0, second.left - first.right, first.left - second.right)
    up = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(across, up)


def components(boxes):
    """Group indices of boxes joined by shared area or edge, through a union-find."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(boxes)), key=lambda index: boxes[index].left)
    for position, index in enumerate(order):
        for other in order[position + 1:]:
            if boxes[other].left > boxes[index].right:
                break
            if separation(boxes[index], boxes[other]) == 0:
                parent[root(other)] = root(index)
    return [root(index) for index in range(len(boxes))]


def wires(made, library):
    """Each met1 wire of the slice as (source placement, target placement, track in the cell's frame)."""
    inverter = library["gusset__inv_1"]
    a_pin, y_pin = (slices.pin_box(inverter, pin) for pin in ("A", "Y"))
    cells = [placement for placement in made.placements if placement.name == "gusset__inv_1"]
    outputs = {placed(y_pin, placement): placement for placement in cells}
    inputs = {placed(a_pin, placement): placement for placement in cells}
    runs = [box for layer, box in made.shapes if layer == "met1"]
    cuts = [box for layer, box in made.shapes if layer == "mcon"]
    groups = components(runs)
    found = []
    for group in sorted(set(groups)):
        metal = [runs[index] for index, member in enumerate(groups) if member == group]
        landed = [cut for cut in cuts if any(cut.overlaps(box) for box in metal)]
        sources = [(pin, cut) for cut in landed for pin in outputs if cut.overlaps(pin)]
        targets = [(pin, cut) for cut in landed for pin in inputs if cut.overlaps(pin)]
        assert len(landed) == 2 and len(sources) == 1 and len(targets) == 1, metal
        (pin, cut), (target, _) = sources[0], targets[0]
        source = outputs[pin]
        track = cut.center_y if not source.flipped else 2 * ROW - cut.center_y
        found.append((source, inputs[target], track))
    return found


# Rows

@pytest.mark.parametrize("chains, cells", [([0], 16), ([0, 1], 32), ([3, 5, 7], 48)])
def test_row_items(chains, cells):
    print(f"row_items({chains}): taps at both ends and after every {slices.TAP_EVERY} cells, the chains in stage order")
    items = slices.row_items(chains)
    assert items[0] == "tap" and items[-1] == "tap"
    stages = [item for item in items if item != "tap"]
    assert stages == [(chain, stage) for chain in chains for stage in range(slices.CHAIN)]
    assert len(stages) == cells

    # Count the cells between each pair of taps
    runs = [run.count("c") for run in " ".join("t" if item == "tap" else "c" for item in items).split("t")[1:-1]]
    assert all(run == slices.TAP_EVERY for run in runs[:-1])
    assert 0 < runs[-1] <= slices.TAP_EVERY
    print(f"  cells between taps: {runs}")


@pytest.mark.parametrize("chains, counts", [(1, [1, 0, 0, 0]), (5, [2, 1, 1, 1]), (6, [2, 2, 1, 1]),
                                            (7, [2, 2, 2, 1]), (14, [4, 4, 3, 3])])
def test_quadrants(chains, counts):
    print(f"quadrants({chains}): {counts} chains to lower left, lower right, upper left, upper right")
    quarters = slices.quadrants(chains)
    assert [len(quarter) for quarter in quarters] == counts
    assert sorted(chain for quarter in quarters for chain in quarter) == list(range(chains))
    assert all(quarter == sorted(quarter) for quarter in quarters)
    assert quarters[0][0] == 0


@pytest.mark.parametrize("quarters", [[[0, 1], [2, 3], [4], [5]], [[4], [5], [0, 1], [2, 3]],
                                      [[0, 1], [5], [4], [2, 3]], [[4], [2, 3], [0, 1], [5]]])
def test_segments_meet_the_switch(monkeypatch, quarters):
    print(f"quarters {quarters}: the left segments end at the switch, the right ones start there, and the rails span the rows")
    monkeypatch.setattr(slices, "quadrants", lambda chains: quarters)
    made = slices.build_slice(SWITCH, chains=6, rules=RULES)
    switch = next(placement for placement in made.placements if placement.name == SWITCH)
    library = {name: CELLS[name].make(rules=RULES) for name in (SWITCH, "gusset__tap_vgnd", "gusset__inv_1")}
    boxes = [(cell_box(placement, library[placement.name]), placement) for placement in made.placements]

    # Check nothing overlaps and everything lies inside the outline
    for index, (box, _) in enumerate(boxes):
        assert 0 <= box.left and box.right <= made.width and 0 <= box.bottom and box.top <= made.height, box
        assert not any(box.overlaps(other) for other, _ in boxes[index + 1:]), box

    # Check each row runs without a hole from its first cell to its last, through the switch
    spans = {}
    for flipped in (False, True):
        row = sorted((box for box, placement in boxes if placement.flipped == flipped or placement.name == SWITCH),
                     key=lambda box: box.left)
        assert all(first.right == second.left for first, second in zip(row, row[1:])), flipped
        spans[flipped] = (row[0].left, row[-1].right)

    # Check the longer segment on each side sets the outline
    assert min(spans[False][0], spans[True][0]) == 0
    assert max(spans[False][1], spans[True][1]) == made.width

    # Check the supply ports cover the rows
    half = rule("rail.met1.width") // 2
    assert made.ports["VGND"] == [("met1", Box(spans[False][0], -half, spans[False][1], half)),
                                  ("met1", Box(spans[True][0], made.height - half, spans[True][1], made.height + half))]
    assert made.ports["VPWR"] == [("met1", Box(min(spans[False][0], spans[True][0]), ROW - half,
                                               max(spans[False][1], spans[True][1]), ROW + half))]
    print(f"  lower row {spans[False]}, upper row {spans[True]}, switch at {switch.x} nm")


# Wiring

def test_wires_join_each_stage_to_the_next(made, library):
    print("each met1 wire lands on a stage's Y and the next stage's A, and each chain runs from its A port to its Z port")
    found = wires(made, library)
    assert len(found) == made.chains * (slices.CHAIN - 1)
    following = {(source.x, source.flipped): target for source, target, _ in found}
    inverter = library["gusset__inv_1"]
    for chain in range(made.chains):
        (_, start), (_, end) = made.ports[f"A{chain}"][0], made.ports[f"Z{chain}"][0]
        cell = next(placement for placement in made.placements
                    if placement.name == "gusset__inv_1" and placed(slices.pin_box(inverter, "A"), placement) == start)
        for _ in range(slices.CHAIN - 1):
            cell = following[(cell.x, cell.flipped)]
        assert placed(slices.pin_box(inverter, "Y"), cell) == end, chain


def test_wires_take_alternate_tracks(made, library):
    print("two tracks; every wire over a tap takes the high one, and a wire into a cell differs from the wire out of it")
    found = wires(made, library)
    tracks = sorted({track for _, _, track in found})
    assert len(tracks) == 2
    low, high = tracks
    width = library["gusset__inv_1"].width
    over_tap = [track for source, target, track in found if target.x - source.x > width]
    assert over_tap and set(over_tap) == {high}
    into = {(target.x, target.flipped): track for _, target, track in found}
    paired = 0
    for source, _, track in found:
        if (source.x, source.flipped) in into:
            assert into[(source.x, source.flipped)] != track, source
            paired += 1
    assert paired == made.chains * (slices.CHAIN - 2)
    print(f"  tracks at {low} and {high} nm, {len(over_tap)} wires over taps, {paired} consecutive pairs")


def test_met1_spacing_in_the_built_slice(made):
    print("in the flattened slice, no met1 wire comes within m1.2 of met1 of another net")
    top = next(cell for cell in slices.gds(made, rules=RULES).top_level() if cell.name == made.name)
    flat = top.copy(f"{made.name}_flat").flatten()
    polygons = flat.get_polygons(layer=DRAWING["met1"][0], datatype=DRAWING["met1"][1])
    assert polygons
    boxes = []
    for polygon in polygons:
        assert len(polygon.points) == 4, polygon.points
        (left, bottom), (right, top_edge) = polygon.bounding_box()
        boxes.append(Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top_edge * 1000)))
    wired = {box for layer, box in made.shapes if layer == "met1"}
    assert wired <= set(boxes)
    groups = components(boxes)
    space = rule("m1.2")
    nearest = math.inf
    order = sorted(range(len(boxes)), key=lambda index: boxes[index].left)
    for position, index in enumerate(order):
        for other in order[position + 1:]:
            if boxes[other].left >= boxes[index].right + space:
                break
            if groups[index] == groups[other] or not ({boxes[index], boxes[other]} & wired):
                continue
            distance = separation(boxes[index], boxes[other])
            nearest = min(nearest, distance)
            assert distance >= space, (boxes[index], boxes[other])
    print(f"  {len(boxes)} met1 boxes, {len(wired)} of them wires; nearest other net {nearest:.0f} nm (m1.2 = {space} nm)")


def test_odd_tap_spacing_is_refused(monkeypatch):
    print("taps after every 5 cells would put a wire over a tap on the low track: refused")
    monkeypatch.setattr(slices, "TAP_EVERY", 5)
    with pytest.raises(ValueError, match="low track"):
        slices.build_slice(SWITCH, chains=1, rules=RULES)


# Substrate strap

def test_vss_strap_reaches_every_tap(made, library):
    print("the met2 strap along the middle rail crosses every tap column's VNB and the switch's VSS")
    strap = made.ports["VSS"][0]
    assert strap[0] == "met2"
    strap = strap[1]
    assert (strap.bottom, strap.top) == (ROW - (rule("m2.1") + rule("via.1a")) // 2, ROW + (rule("m2.1") + rule("via.1a")) // 2)
    tap = library["gusset__tap_vgnd"]
    vnb = next(box for pin in tap.pins if pin.name == "VNB" for layer, box in pin.shapes if layer == "met2")
    taps = [placement for placement in made.placements if placement.name == "gusset__tap_vgnd"]
    assert len(taps) == sum(1 for instance, cell, _ in made.instances if cell == "gusset__tap_vgnd")
    for placement in taps:
        assert placed(vnb, placement).overlaps(strap), placement
    switch = next(placement for placement in made.placements if placement.name == SWITCH)
    vss = [box.moved(switch.x) for pin in library[SWITCH].pins if pin.name == "VSS" for layer, box in pin.shapes]
    assert any(box.overlaps(strap) for box in vss)
    print(f"  {len(taps)} tap columns on a strap from {strap.left} to {strap.right} nm")


# Schematic

def test_schematic(made):
    print("the CDL: generated-by header, port order, one switch, and 16 inv_1 per chain, each output driving the next input")
    cdl = slices.schematic(made)
    lines = cdl.splitlines()
    assert lines[0].startswith(f"* {made.name}: generated by {slices.GENERATOR}")
    assert ports_of(cdl, made.name) == made.port_order
    assert made.port_order == ([f"A{k}" for k in range(made.chains)] + [f"Z{k}" for k in range(made.chains)]
                               + ["SLEEP_B", "VGND", "VPWR", "VSS"])
    assert lines[-1] == f".ENDS {made.name}"
    instances = [line.split() for line in lines if line.startswith("X")]

    # Check the switch
    switches = [words for words in instances if words[-1] == SWITCH]
    assert len(switches) == 1
    assert switches[0][1:-1] == ports_of((ROOT / "cells" / f"{SWITCH}.cdl").read_text(), SWITCH)

    # Follow each chain by its nets, with the inverter's ports as its CDL orders them
    order = ports_of((ROOT / "cells" / "gusset__inv_1.cdl").read_text(), "gusset__inv_1")
    inverters = [dict(zip(order, words[1:-1])) for words in instances if words[-1] == "gusset__inv_1"]
    assert all(len(words) == len(order) + 2 for words in instances if words[-1] == "gusset__inv_1")
    assert len(inverters) == slices.CHAIN * made.chains
    driven = {}
    for nets in inverters:
        assert (nets["VGND"], nets["VNB"], nets["VPWR"], nets["VPB"]) == ("VGND", "VSS", "VPWR", "VPWR")
        assert nets["A"] not in driven
        driven[nets["A"]] = nets["Y"]
    for chain in range(made.chains):
        net, stages = f"A{chain}", 0
        while net in driven:
            net, stages = driven[net], stages + 1
        assert (net, stages) == (f"Z{chain}", slices.CHAIN), chain


def test_committed_schematic_is_current(made):
    print(f"cells/{made.name}.cdl equals a fresh schematic")
    assert (ROOT / "cells" / f"{made.name}.cdl").read_text() == slices.schematic(made)


# Abstract

def lef_pins(text):
    """Each PIN of a LEF macro with the layers and rectangles of its ports, in file order."""
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        rects, layer = [], None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                rects.append((layer, tuple(float(value) for value in words[1:5])))
        pins[name] = rects
    return pins


def test_lef(made):
    print("the LEF: CLASS BLOCK, the pins in port order, each port on the layer its GDS label lies on")
    text = slices.lef(made)
    assert "  CLASS BLOCK ;" in text
    assert re.search(rf"^  SIZE {made.width / 1000:.3f} BY {made.height / 1000:.3f} ;$", text, re.M)
    pins = lef_pins(text)
    assert list(pins) == made.port_order
    assert all(pins.values())

    # Check each label against its port's rectangles on the label's layer
    top = next(cell for cell in slices.gds(made, rules=RULES).top_level() if cell.name == made.name)
    layers = {value: name for name, value in LABEL.items()}
    labels = {label.text: label for label in top.labels}
    assert sorted(labels) == sorted(made.port_order)
    for port, rects in pins.items():
        label = labels[port]
        layer = layers[(label.layer, label.texttype)]
        x, y = label.origin
        assert {name for name, _ in rects} == {layer}, port
        assert any(left <= x <= right and bottom <= y <= top_edge for _, (left, bottom, right, top_edge) in rects), port


def test_committed_lef_is_current(made):
    print(f"lef/{made.name}.lef equals a fresh abstract")
    assert (ROOT / "lef" / f"{made.name}.lef").read_text() == slices.lef(made)


# Refusals

@pytest.mark.parametrize("chains", [0, -1])
def test_no_chains_refused(chains):
    print(f"a slice of {chains} chains is refused")
    with pytest.raises(ValueError, match="at least one chain"):
        slices.build_slice(SWITCH, chains=chains, rules=RULES)


def test_rated_chains():
    print(f"{SWITCH} is rated at {slices.RATED_CHAINS[SWITCH]} chains")
    assert slices.RATED_CHAINS == {SWITCH: 12}
    assert slices.build_slice(SWITCH, rules=RULES).chains == 12


def test_bench_drives_the_rated_slice():
    """benches/gated_x8.sp instantiates the slice with its port order, one source per chain and the same count."""
    made = slices.build_slice()
    text = (ROOT / "benches/gated_x8.sp").read_text()
    print(f"benches/gated_x8.sp against {made.name} of {made.chains} chains")
    instance = re.search(rf"^xslice (.*) {made.name}$", text, re.M)
    assert instance, "the bench has no xslice line"
    inputs = [f"A{k}" for k in range(made.chains)]
    outputs = [f"Z{k}" for k in range(made.chains)]
    assert instance[1].split()[:2 * made.chains] == inputs + outputs
    assert len(instance[1].split()) == len(made.port_order)
    assert sorted(re.findall(r"^va(\d+) A\1 0 PULSE", text, re.M), key=int) == [str(k) for k in range(made.chains)]
    assert re.search(rf"^let chains = {made.chains}$", text, re.M)
    listed = re.search(r"^set sources = \( (.*) \)$", text, re.M)
    assert listed and listed[1].split() == [f"va{k}" for k in range(made.chains)]
    loops = re.findall(r"^\s*foreach source (.*)$", text, re.M)
    assert loops and all(line.strip() == "$sources" for line in loops)


def test_bench_clocks_every_chain_at_the_corner_s_period():
    """Every chain source and every pulse that the control section sets moves once per clock_period."""
    text = (ROOT / "benches/gated_x8.sp").read_text()
    sources = re.findall(r"^v(?:a\d+|pa) \S+ 0 PULSE\((.*)\)$", text, re.M)
    print(f"benches/gated_x8.sp: {len(sources)} chain sources")
    assert len(sources) == slices.build_slice().chains + 1
    assert all(source.split()[-2:] == ["{clock_period-tedge}", "{2*clock_period}"] for source in sources)
    assert re.search(r"^\.csparam period = \{clock_period\}$", text, re.M)
    pulses = re.findall(r"alter \$?\w+ pulse = \[ (.*) \]", text)
    chains = [pulse for pulse in pulses if pulse.split()[-2:] != ["1", "2"]]
    assert chains and all(pulse.split()[-2:] == ["$width", "$cycle"] for pulse in chains)
    assert "tran 20p $stop" in text and not re.search(r"\b(9\.9n|20n|21n)\b", text)


def test_logic_vectors_drive_every_chain():
    """The slice's logic vectors in signoff/gusset.toml name only its inputs, and each of them at least once."""
    with (ROOT / "signoff/gusset.toml").open("rb") as handle:
        entry = next(cell for cell in tomllib.load(handle)["cell"] if cell["name"] == "gusset__slice_footer_x8")
    named = {item.split("=")[0] for vector in entry["vectors"] for item in vector.split()}
    print(f"vectors name {sorted(named, key=lambda name: int(name[1:]))}")
    assert named == {f"A{k}" for k in range(slices.build_slice().chains)}
