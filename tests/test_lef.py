"""LEF writer and reader tests"""

import re
from pathlib import Path

import pytest

from gusset import spice
from gusset.cell import Abstract
from gusset.cells import CELLS
from gusset.drawing import Box, Pin
from gusset.views.lef import antenna_areas, read_lef, write_lef

ROOT = Path(__file__).resolve().parents[1]

# The LEF gives areas to six decimals, so an area may differ from the schematic's W x L by half the last place
ROUNDING = 0.5e-6 * (1 + 1e-9)


@pytest.fixture(scope="module", params=list(CELLS))
def built(request):
    cell = CELLS[request.param].make()
    return cell, cell.abstract()


def small_abstract(**changes):
    pins = [
        Pin("A", "INPUT", "SIGNAL", [("li1", Box(100, 200, 270, 530))]),
        Pin("VGND", "INOUT", "GROUND", [("met1", Box(0, -240, 460, 240))]),
    ]
    fields = dict(name="cell_a", width=460, height=2720, site="unithd", kind="CORE", pins=pins,
                  obstructions=[("li1", Box(0, -85, 460, 85))])
    fields.update(changes)
    return Abstract(**fields)


# Round trip of the built cells

def test_round_trip(built):
    cell, abstract = built
    print(f"{abstract.name}: write_lef then read_lef")
    macros = read_lef(write_lef(abstract, cell.antenna))
    assert len(macros) == 1
    macro = macros[0]
    assert macro.name == abstract.name
    assert (macro.width, macro.height) == (abstract.width, abstract.height)
    assert macro.site == abstract.site == ("gusset_switch" if CELLS[abstract.name].switch else "unithd")
    assert macro.kind == abstract.kind
    assert sorted(pin.name for pin in macro.pins) == sorted(pin.name for pin in abstract.pins)
    written = {pin.name: pin for pin in abstract.pins}
    for pin in macro.pins:
        assert pin.direction == written[pin.name].direction, pin.name
        assert pin.use == written[pin.name].use, pin.name
        assert len(pin.shapes) == len(written[pin.name].shapes), pin.name


def test_round_trip_in_nm(built):
    cell, abstract = built
    print(f"{abstract.name}: SIZE, pin and obstruction rectangles come back to the nm")
    macro = read_lef(write_lef(abstract, cell.antenna))[0]
    assert (macro.width, macro.height) == (abstract.width, abstract.height)
    written = {pin.name: pin for pin in abstract.pins}
    for pin in macro.pins:
        assert sorted(pin.shapes, key=repr) == sorted(written[pin.name].shapes, key=repr), pin.name

    # The writer drops repeated rectangles, so compare obstructions as sets
    assert set(macro.obstructions) == set(abstract.obstructions)


def test_round_trip_is_stable(built):
    cell, abstract = built
    print(f"{abstract.name}: writing what was read gives the same text")
    text = write_lef(abstract, cell.antenna)
    assert write_lef(read_lef(text)[0], cell.antenna) == text


def test_abutment_only_on_met1_supplies():
    print("SHAPE ABUTMENT on the met1 VGND rail, not on a signal")
    text = write_lef(small_abstract())
    vgnd = re.search(r"^  PIN VGND\n(.*?)^  END VGND$", text, re.M | re.S)[1]
    signal = re.search(r"^  PIN A\n(.*?)^  END A$", text, re.M | re.S)[1]
    assert "SHAPE ABUTMENT" in vgnd
    assert "SHAPE ABUTMENT" not in signal


def test_two_macros():
    print("a LEF of two macros reads back as two abstracts in order")
    text = write_lef(small_abstract()) + write_lef(small_abstract(name="cell_b", width=920))
    macros = read_lef(text)
    assert [(macro.name, macro.width) for macro in macros] == [("cell_a", 460), ("cell_b", 920)]


# Garbled LEF

def test_no_macro():
    print("a LEF with no MACRO is refused")
    with pytest.raises(ValueError, match="no MACRO"):
        read_lef('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nEND LIBRARY\n')


def test_empty_text():
    print("an empty LEF is refused")
    with pytest.raises(ValueError, match="no MACRO"):
        read_lef("")


def test_unclosed_macro():
    print("a MACRO without its END line is refused")
    text = write_lef(small_abstract()).replace("END cell_a\n", "")
    with pytest.raises(ValueError, match="no MACRO"):
        read_lef(text)


def test_rect_outside_a_layer():
    print("a RECT before any LAYER is refused")
    text = write_lef(small_abstract()).replace("      LAYER li1 ;\n", "", 1)
    with pytest.raises(ValueError, match="outside a LAYER"):
        read_lef(text)


def test_rect_cut_short():
    print("a RECT of three numbers is refused")
    text = write_lef(small_abstract()).replace("RECT 0.100 0.200 0.270 0.530 ;", "RECT 0.100 0.200 0.270")
    with pytest.raises(ValueError, match="cut short"):
        read_lef(text)


@pytest.mark.parametrize("line", ["SIZE", "SITE", "CLASS"])
def test_macro_without_a_statement(line):
    print(f"a macro without {line} is refused")
    text = "\n".join(row for row in write_lef(small_abstract()).splitlines() if not row.strip().startswith(line + " "))
    with pytest.raises(ValueError, match="lacks its SIZE, SITE or CLASS"):
        read_lef(text)


@pytest.mark.parametrize("old, new", [("SIZE 0.460 BY", "SIZE wide BY"), ("RECT 0.100 0.200", "RECT 0.100 low")])
def test_garbled_number(old, new):
    print(f"{new!r} is refused")
    text = write_lef(small_abstract()).replace(old, new)
    with pytest.raises(ValueError):
        read_lef(text)


# Writer refusals

@pytest.mark.parametrize("layer", ["poly", "met4", "diff"])
def test_unknown_layer_in_a_pin(layer):
    print(f"a pin shape on {layer} is refused")
    abstract = small_abstract(pins=[Pin("A", "INPUT", "SIGNAL", [(layer, Box(0, 0, 170, 170))])])
    with pytest.raises(ValueError, match=layer):
        write_lef(abstract)


def test_unknown_layer_in_obstructions():
    print("an obstruction on poly is refused")
    with pytest.raises(ValueError, match="poly"):
        write_lef(small_abstract(obstructions=[("poly", Box(0, 0, 170, 170))]))


def test_unknown_layer_message():
    print("the refusal of a poly pin says the layer has no LEF name")
    abstract = small_abstract(pins=[Pin("A", "INPUT", "SIGNAL", [("poly", Box(0, 0, 170, 170))])])
    with pytest.raises(ValueError, match="has no LEF name"):
        write_lef(abstract)


# Antenna gate area against the schematic

def schematic_gate_areas(text, name):
    """The gate area in um2, m x W x L summed, that each port of a hand CDL subcircuit drives."""
    lines = spice.joined(text)
    heads = [number for number, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", name]]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} .SUBCKT {name} lines, not one")
    ports = lines[heads[0]].split()[2:]
    areas, closed = {}, False
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".ENDS":
            closed = True
            break

        # Refuse what hides gates from this reader
        if words[0][0].upper() != "M":
            raise ValueError(f"{name}: {line.strip()!r} is no device line")
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if len(words) < 6 or "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{name}: {line.strip()!r} lacks its nets, model, w or l")
        gate = words[2]
        areas[gate] = areas.get(gate, 0.0) + float(sizes.get("m", "1")) * float(sizes["w"]) * float(sizes["l"])
    if not closed:
        raise ValueError(f"{name}: .SUBCKT has no .ENDS")
    return {port: area for port, area in areas.items() if port in ports}


def check_antenna(lef, cdl, name):
    """Assert that the pins with ANTENNAGATEAREA are the schematic's gate ports, each with its own area."""
    found, gates = antenna_areas(lef), schematic_gate_areas(cdl, name)
    assert sorted(found) == sorted(gates), f"{name}: ANTENNAGATEAREA on {sorted(found)}, gates on {sorted(gates)}"
    for pin, area in gates.items():
        print(f"  {name}/{pin}: LEF {found[pin]:.6f}, schematic {area:.6f} um2")
        assert abs(found[pin] - area) <= ROUNDING, f"{name}/{pin}: LEF {found[pin]}, schematic {area}"


def schematic(name):
    return (ROOT / "cells" / f"{name}.cdl").read_text()


def nand2_lef():
    return (ROOT / "lef" / "gusset__nand2_1.lef").read_text()


def without_line(text, pin):
    """The LEF text with the ANTENNAGATEAREA line of one pin removed."""
    head = text.index(f"  PIN {pin}\n")
    start = text.index("    ANTENNAGATEAREA", head)
    assert start < text.index(f"  END {pin}\n", head), f"PIN {pin} has no ANTENNAGATEAREA line to remove"
    return text[:start] + text[text.index("\n", start) + 1:]


@pytest.mark.parametrize("name", list(CELLS))
def test_schematic_gates_are_the_inputs(name):
    gates = schematic_gate_areas(schematic(name), name)
    print(f"{name}: cells/{name}.cdl drives gates from {sorted(gates)}, "
          f"the registry's inputs are {sorted(CELLS[name].inputs)}")
    assert sorted(gates) == sorted(CELLS[name].inputs)


def test_antenna_area(built):
    cell, abstract = built
    print(f"{abstract.name}: ANTENNAGATEAREA of a fresh LEF on the schematic's gate ports alone")
    check_antenna(write_lef(abstract, cell.antenna), schematic(abstract.name), abstract.name)


@pytest.mark.parametrize("name", list(CELLS))
def test_committed_antenna_area(name):
    print(f"{name}: ANTENNAGATEAREA of lef/{name}.lef on the schematic's gate ports alone")
    check_antenna((ROOT / "lef" / f"{name}.lef").read_text(), schematic(name), name)


def test_antenna_line_removed_from_one_pin():
    print("nand2_1 with A's ANTENNAGATEAREA removed: B's line is not read for A, and the check fails")
    text = without_line(nand2_lef(), "A")
    assert antenna_areas(text) == {"B": pytest.approx(0.4025, abs=1e-9)}
    with pytest.raises(AssertionError, match=r"ANTENNAGATEAREA on \['B'\], gates on \['A', 'B'\]"):
        check_antenna(text, schematic("gusset__nand2_1"), "gusset__nand2_1")


def test_no_antenna_line():
    print("nand2_1 with no ANTENNAGATEAREA line: the check fails")
    text = without_line(without_line(nand2_lef(), "A"), "B")
    assert "ANTENNAGATEAREA" not in text
    assert antenna_areas(text) == {}
    with pytest.raises(AssertionError, match=r"ANTENNAGATEAREA on \[\]"):
        check_antenna(text, schematic("gusset__nand2_1"), "gusset__nand2_1")


@pytest.mark.parametrize("value, holds", [("0.402500", True), ("0.402501", False), ("0.402499", False)])
def test_antenna_area_just_past_the_rounding(value, holds):
    print(f"nand2_1 A at {value} um2 against 0.4025 from the schematic: {'held' if holds else 'refused'}")
    text = nand2_lef().replace("ANTENNAGATEAREA 0.402500 ;", f"ANTENNAGATEAREA {value} ;", 1)
    if holds:
        check_antenna(text, schematic("gusset__nand2_1"), "gusset__nand2_1")
    else:
        with pytest.raises(AssertionError, match="gusset__nand2_1/A"):
            check_antenna(text, schematic("gusset__nand2_1"), "gusset__nand2_1")


@pytest.mark.parametrize("old, new, message", [
    ("ANTENNAGATEAREA 0.402500 ;", "ANTENNAGATEAREA wide ;", "not a number"),
    ("ANTENNAGATEAREA 0.402500 ;", "ANTENNAGATEAREA nan ;", "not a positive number"),
    ("ANTENNAGATEAREA 0.402500 ;", "ANTENNAGATEAREA 0.000000 ;", "not a positive number"),
    ("ANTENNAGATEAREA 0.402500 ;", "ANTENNAGATEAREA 0.402500", "is not ANTENNAGATEAREA area ;"),
    ("ANTENNAGATEAREA 0.402500 ;", "ANTENNAGATEAREA 0.402500 ;\n    ANTENNAGATEAREA 0.402500 ;", "second"),
    ("  PIN A\n", "  ANTENNAGATEAREA 0.402500 ;\n  PIN A\n", "outside a PIN block"),
    ("  END A\n", "", "inside PIN A"),
    ("  END Y\n", "", "PIN Y has no END Y"),
    ("  PIN B\n", "  PIN A\n", "PIN A appears twice"),
])
def test_antenna_areas_refuse_garbled_text(old, new, message):
    print(f"{new.strip() or 'no ' + old.strip()!r} in nand2_1's LEF: refused")
    text = nand2_lef()
    assert old in text
    with pytest.raises(ValueError, match=message):
        antenna_areas(text.replace(old, new, 1))


def test_antenna_areas_refuse_empty_text():
    print("an empty LEF text: refused")
    with pytest.raises(ValueError, match="no PIN block"):
        antenna_areas("")


@pytest.mark.parametrize("old, new, message", [
    (" l=0.35", "", "lacks"),
    (" w=0.50", " w=wide", "could not convert"),
    ("MNB Y B mid VNB nfet_01v8_lvt", "XNB Y B mid VNB nand_half", "no device line"),
    (".ENDS gusset__nand2_1", "", "no .ENDS"),
    (".SUBCKT gusset__nand2_1", ".SUBCKT gusset__nand2_2", "0 .SUBCKT"),
])
def test_schematic_reader_refuses_garbled_text(old, new, message):
    print(f"{new.strip() or 'no ' + old.strip()!r} in nand2_1's schematic: refused")
    text = schematic("gusset__nand2_1")
    assert old in text
    with pytest.raises(ValueError, match=message):
        schematic_gate_areas(text.replace(old, new, 1), "gusset__nand2_1")


# Fill cells

FILLS = [name for name in CELLS if name.startswith("gusset__fill_")]


@pytest.mark.parametrize("name", FILLS)
def test_committed_fill_abstract(name):
    print(f"lef/{name}.lef: CLASS CORE SPACER on unithd, met1 rails, VPB on nwell, VNB on pwell, and no signal pin")
    macro = read_lef((ROOT / "lef" / f"{name}.lef").read_text())[0]
    sites = int(name.rsplit("_", 1)[1])
    assert (macro.kind, macro.site, macro.width, macro.height) == ("CORE SPACER", "unithd", sites * 460, 2720)
    layers = {pin.name: {layer for layer, _ in pin.shapes} for pin in macro.pins}
    assert layers == {"VGND": {"met1"}, "VPWR": {"met1"}, "VNB": {"pwell"}, "VPB": {"nwell"}}
    assert {pin.use for pin in macro.pins} == {"POWER", "GROUND"}
    assert {layer for layer, _ in macro.obstructions} == {"li1"}
