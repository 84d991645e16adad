"""LEF writer and reader tests"""

import re

import pytest

from gusset.cell import Abstract
from gusset.cells import CELLS
from gusset.drawing import Box, Pin
from gusset.views.lef import read_lef, write_lef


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


def test_antenna_area(built):
    cell, abstract = built
    print(f"{abstract.name}: ANTENNAGATEAREA on each input, none elsewhere")
    text = write_lef(abstract, cell.antenna)
    found = {}
    for block in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        area = re.search(r"ANTENNAGATEAREA (\S+) ;", block[2])
        if area:
            found[block[1]] = float(area[1])
    assert found.keys() == cell.antenna.keys()
    for name, area in cell.antenna.items():
        assert found[name] == pytest.approx(area, abs=1e-6)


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


def test_antenna_gate_area_matches_schematic():
    print("ANTENNAGATEAREA of each input equals the W x L of the gates it drives in the hand-written CDL")
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    for name in ("gusset__inv_1", "gusset__nand2_1"):
        text = (root / "cells" / f"{name}.cdl").read_text()
        areas = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0].upper().startswith("M"):
                sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
                gate = words[2]
                areas[gate] = areas.get(gate, 0) + float(sizes["w"]) * float(sizes["l"])
        lef = (root / "lef" / f"{name}.lef").read_text()
        for pin, area in re.findall(r"PIN (\w+)\n(?:.*\n)*?\s*ANTENNAGATEAREA ([\d.]+)", lef):
            print(f"  {name}/{pin}: LEF {area}, schematic {areas[pin]:.6f}")
            assert abs(float(area) - areas[pin]) < 1e-6
        assert areas, f"no devices read from {name}.cdl"
