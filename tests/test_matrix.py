"""FET test structure tests"""

import re
from pathlib import Path

import gdstk
import pytest

from gusset import matrix
from gusset import rules as rule_table
from gusset.__main__ import main
from gusset.drawing import GRID, nm
from gusset.layers import LABEL
from gusset.primitives.fet import DEVICES, SizeError
from rule_edits import with_values

RULES = rule_table.load()
CASES = Path(__file__).parent / "cases" / "fet"
NAMES = matrix.names()
MATRIX = [(device, fingers) for device in DEVICES for fingers in matrix.FINGERS]


def rule(name):
    return nm(RULES[name])


def covers(box, x, y):
    return box.left <= x <= box.right and box.bottom <= y <= box.top


# The set of cells

def test_names():
    print(f"{len(NAMES)} test cells: 5 devices by 4 finger counts, the via stack and the guard ring")
    assert len(NAMES) == len(set(NAMES)) == 22
    assert NAMES[:20] == [matrix.cell_name(device, fingers) for device, fingers in MATRIX]
    assert NAMES[20:] == ["gusset_fet__via_stack", "gusset_fet__guard_ring"]
    assert matrix.cell_name("nfet_01v8", 4) == "gusset_fet__nfet_01v8_f4"


def test_command_writes_every_cell(tmp_path, capsys):
    print("python -m gusset fets --out TMP writes one GDS per test cell")
    assert main(["fets", "--out", str(tmp_path)]) == 0
    written = sorted(path.stem for path in tmp_path.glob("*.gds"))
    assert written == sorted(NAMES)
    for name in NAMES:
        library = gdstk.read_gds(tmp_path / f"{name}.gds")
        assert [cell.name for cell in library.top_level()] == [name]
    assert capsys.readouterr().out.count("built ") == 22


def test_command_refuses_an_unknown_cell(tmp_path):
    print("python -m gusset fets gusset_fet__nokit_f1 is refused and writes nothing")
    with pytest.raises(SystemExit):
        main(["fets", "gusset_fet__nokit_f1", "--out", str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", ["gusset_fet__nokit_f1", "gusset_fet__nfet_01v8_f3", "", None])
def test_build_refuses_an_unknown_cell(name):
    print(f"test cell {name!r} is refused")
    with pytest.raises(KeyError, match="unknown test cell"):
        matrix.build(name)


# Each cell

@pytest.mark.parametrize("name", NAMES)
def test_ports_labelled(name):
    print(f"{name}: D, G, S and B each labelled once on metal, over a shape of the label's layer")
    cell = matrix.build(name)
    labels = {text: (layer, x, y) for text, layer, x, y in cell.drawing.labels}
    assert len(cell.drawing.labels) == 4
    assert sorted(labels) == sorted(matrix.PORTS)
    for text, (layer, x, y) in labels.items():
        assert layer in LABEL and layer in ("li1", "met1", "met2", "met3"), (text, layer)
        assert any(covers(box, x, y) for box in cell.drawing.on(layer)), text
    expected = "met3" if name == matrix.VIA_STACK else "met1"
    assert labels["D"][0] == expected
    assert labels["S"][0] == "met1"
    assert labels["G"][0] == labels["B"][0] == "li1"


@pytest.mark.parametrize("name", NAMES)
def test_on_the_grid(name):
    print(f"{name}: every box, label and GDS point on the {GRID} nm grid")
    cell = matrix.build(name)
    for layer, box in cell.drawing.shapes:
        assert all(value % GRID == 0 for value in (box.left, box.bottom, box.right, box.top)), (layer, box)
    for text, _, x, y in cell.drawing.labels:
        assert x % GRID == 0 and y % GRID == 0, text
    for polygon in cell.gds().polygons:
        for x, y in polygon.points:
            assert round(x * 1000) % GRID == 0 and round(y * 1000) % GRID == 0
    assert all(box.width == box.height == rule("licon.1") for box in cell.drawing.on("licon"))


@pytest.mark.parametrize("device, fingers", MATRIX)
def test_fingers_and_contacts(device, fingers):
    print(f"{device} with {fingers} fingers: a gate per finger and licons on every source and drain column")
    cell = matrix.build(matrix.cell_name(device, fingers))
    diffusion = cell.drawing.on("diff")
    assert len(diffusion) == 1
    gates = [box for box in cell.drawing.on("poly") if box.overlaps(diffusion[0]) and box.top > diffusion[0].top]
    assert len(gates) == fingers
    assert all(box.width == nm(cell.length) for box in gates)
    columns = {box.center_x for box in cell.drawing.on("licon") if box.overlaps(diffusion[0])}
    assert len(columns) == fingers + 1


@pytest.mark.parametrize("device, fingers", MATRIX)
def test_body(device, fingers):
    print(f"{device} with {fingers} fingers: the body tap and well")
    cell = matrix.build(matrix.cell_name(device, fingers))
    device_diffusion = cell.drawing.on("diff")[0]
    taps = cell.drawing.on("tap")
    assert len(taps) == 1
    tap = taps[0]
    assert tap.left - device_diffusion.right >= rule("difftap.3")
    wells = cell.drawing.on("nwell")
    if device.startswith("nfet"):
        assert wells == []
        assert any(box.left <= tap.left and box.right >= tap.right for box in cell.drawing.on("psdm"))
        return
    assert len(wells) == 1
    well = wells[0]
    assert min(device_diffusion.left - well.left, device_diffusion.bottom - well.bottom, well.right - device_diffusion.right,
               well.top - device_diffusion.top) >= rule("difftap.8")
    assert min(tap.left - well.left, tap.bottom - well.bottom, well.right - tap.right, well.top - tap.top) >= rule("difftap.10")
    assert min(well.width, well.height) >= rule("nwell.1")


@pytest.mark.parametrize("name", NAMES)
def test_met1_area(name):
    print(f"{name}: every met1 shape meets m1.6, and a single-column strap is no longer than m1.6 needs")
    cell = matrix.build(name)
    least = round(RULES["m1.6"] * 1e6)
    for box in cell.drawing.on("met1"):
        assert box.width * box.height >= least, box
    if name.endswith("_f1"):
        straps = [box for box in cell.drawing.on("met1") if box.height == rule("ct.1") + 2 * rule("m1.4")]
        assert len(straps) == 2
        assert all((box.width - 2 * GRID) * box.height < least for box in straps)


def test_via_stack_cell():
    print("the via-stack cell reaches D on met3 only, through mcon, via and via2")
    cell = matrix.build(matrix.VIA_STACK)
    assert [pin.name for pin in cell.pins if pin.shapes[0][0] == "met3"] == ["D"]
    for layer in ("mcon", "via", "via2"):
        assert cell.drawing.on(layer), layer
    assert len(cell.drawing.on("via")) == len(cell.drawing.on("via2")) == 1
    assert len(cell.drawing.on("met3")) == 1


def test_guard_ring_cell():
    print("the guard-ring cell is a 4-finger nfet_01v8 inside a p ring, which carries B")
    cell = matrix.build(matrix.GUARD_RING)
    assert (cell.device, cell.fingers) == ("nfet_01v8", 4)
    taps = cell.drawing.on("tap")
    assert len(taps) == 4
    assert cell.drawing.on("nwell") == []

    # Check everything but the ring's implant lies within the ring
    ring = cell.drawing.bounds("tap")
    for layer, box in cell.drawing.shapes:
        if layer != "psdm":
            assert ring.left <= box.left and ring.bottom <= box.bottom and box.right <= ring.right and box.top <= ring.top, layer

    # Check the ring is B and clears the diffusion by difftap.3
    _, _, x, y = next(label for label in cell.drawing.labels if label[0] == "B")
    assert any(covers(box, x, y) for box in taps)
    diffusion = cell.drawing.on("diff")[0]
    assert not any(box.overlaps(diffusion.grown(rule("difftap.3") - GRID)) for box in taps)


# Length and width from the model bins

@pytest.mark.parametrize("device", list(DEVICES))
def test_least_length_from_the_bins(device):
    lengths = [lmin for lmin, _, wmin, wmax in rule_table.model_bins(device) if wmin <= 0.42 <= wmax]
    print(f"{device}: L = {min(lengths):g} um, the shortest bin at W = 0.42 um")
    assert matrix.least_length(device, 0.42) == min(lengths)
    cell = matrix.build(matrix.cell_name(device, 1))
    assert cell.length == min(lengths)
    assert cell.width == RULES["difftap.2"]


def test_lvt_pfet_is_longer():
    print("pfet_01v8_lvt's models start at a longer L than every other device's")
    others = [matrix.least_length(device, 0.42) for device in DEVICES if device != "pfet_01v8_lvt"]
    assert matrix.least_length("pfet_01v8_lvt", 0.42) > max(others)


@pytest.mark.parametrize("width", [0.415, 0.0])
def test_width_outside_the_bins(width):
    print(f"W = {width} um lies outside every bin of nfet_01v8 and is refused; 0.42 um is held")
    with pytest.raises(SizeError, match="no model bin"):
        matrix.least_length("nfet_01v8", width)
    matrix.least_length("nfet_01v8", 0.42)


@pytest.mark.parametrize("device", ["nfet_nokit", "", None, "NFET_01V8"])
def test_unknown_device(device):
    print(f"device {device!r} is refused as unknown")
    with pytest.raises(SizeError, match="unknown device"):
        matrix.least_length(device, 0.42)
    with pytest.raises(SizeError, match="unknown device"):
        matrix.fet_cell(device, 1)


# Rule checks of the generator

def test_gate_bar_against_poly_4():
    print("poly.8 of 0.07 um brings the gate bar within poly.4 of the diffusion and is refused; 0.075 um is drawn")
    with pytest.raises(ValueError, match="poly.4"):
        matrix.fet_cell("nfet_01v8", 2, rules=with_values(poly_8=0.07))
    matrix.fet_cell("nfet_01v8", 2, rules=with_values(poly_8=0.075))


def test_nwell_against_nwell_1():
    well = matrix.build(matrix.cell_name("pfet_01v8", 1)).drawing.on("nwell")[0]
    least = min(well.width, well.height)
    print(f"an nwell of {least} nm meets nwell.1 at {least} nm and is refused at {least + 5} nm")
    matrix.fet_cell("pfet_01v8", 1, rules=with_values(nwell_1=least / 1000))
    with pytest.raises(ValueError, match="nwell.1"):
        matrix.fet_cell("pfet_01v8", 1, rules=with_values(nwell_1=(least + 5) / 1000))


def test_guard_ring_of_a_pfet_refused():
    print("a guard-ring cell of a pfet would need an n ring in an nwell, and is refused")
    with pytest.raises(ValueError, match="p ring"):
        matrix.fet_cell("pfet_01v8", 4, ring=True)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "two", None])
def test_finger_count_garbled(fingers):
    print(f"fingers = {fingers!r} is refused")
    with pytest.raises((TypeError, SizeError)):
        matrix.fet_cell("nfet_01v8", fingers)


# Hand-written schematics

@pytest.mark.parametrize("name", NAMES)
def test_schematic_agrees(name):
    print(f"{name}: tests/cases/fet/{name}.cdl holds one device of the cell's type, finger count, W and L")
    cell = matrix.build(name)
    text = (CASES / f"{name}.cdl").read_text()
    assert re.search(rf"(?m)^\.SUBCKT {name} D G S B$", text)
    devices = re.findall(r"(?m)^M\w* D G S B (\S+) m=(\d+) w=(\S+) l=(\S+)$", text)
    assert devices == [(cell.device, str(cell.fingers), f"{cell.width:.2f}", f"{cell.length:.2f}")]
