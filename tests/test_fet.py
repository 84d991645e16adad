"""Fingered FET tests"""

import pytest

from gusset import rules as rule_table
from gusset.drawing import GRID, nm
from gusset.primitives.fet import DesignRuleError, ModelError, SizeError, check_size, contacts_in, fet
from rule_edits import with_values

RULES = rule_table.load()

# Implant and threshold layer of each device, with the enclosure rule of each
LAYERS = {
    "nfet_01v8": ("nsdm", "nsd.5a", None, None),
    "nfet_01v8_lvt": ("nsdm", "nsd.5a", "lvtn", "lvtn.4b"),
    "pfet_01v8": ("psdm", "psd.5a", None, None),
    "pfet_01v8_lvt": ("psdm", "psd.5a", "lvtn", "lvtn.4b"),
    "pfet_01v8_hvt": ("psdm", "psd.5a", "hvtp", "hvtp.3"),
}


def rule(name):
    return nm(RULES[name])


def enclosure(outer, inner):
    """The least margin of outer around inner over the four sides."""
    return min(inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)


def channels(device):
    """The gate areas: each poly box cut to the diffusion."""
    diffusion = device.diffusion
    return [(max(box.left, diffusion.left), max(box.bottom, diffusion.bottom), min(box.right, diffusion.right),
             min(box.top, diffusion.top)) for box in device.drawing.on("poly")]


# Width and length refusals

def test_standard_cell_nfet_below_difftap_2b():
    print("nfet_01v8 under areaid.sc at W = 0.355 um: difftap.2b")
    with pytest.raises(DesignRuleError, match=r"^difftap\.2b:"):
        fet("nfet_01v8", 0.355, 0.15, standard_cell=True)


@pytest.mark.parametrize("width", [0.36, 0.415])
def test_standard_cell_nfet_between_difftap_2b_and_the_bins(width):
    print(f"nfet_01v8 under areaid.sc at W = {width} um: the rule passes, the model bins start at 0.42")
    with pytest.raises(ModelError, match=r"sky130_fd_pr__nfet_01v8\b") as caught:
        fet("nfet_01v8", width, 0.15, standard_cell=True)
    assert not isinstance(caught.value, DesignRuleError)
    assert "difftap" not in str(caught.value)


def test_standard_cell_nfet_at_the_first_bin():
    print("nfet_01v8 under areaid.sc at W = 0.42 um is drawn")
    device = fet("nfet_01v8", 0.42, 0.15, standard_cell=True)
    assert device.width == 420
    assert device.diffusion.height == 420


def test_nfet_outside_the_marker_keeps_difftap_2():
    print("nfet_01v8 without areaid.sc at W = 0.415 um: difftap.2")
    with pytest.raises(DesignRuleError, match=r"^difftap\.2:"):
        fet("nfet_01v8", 0.415, 0.15)
    assert fet("nfet_01v8", 0.42, 0.15).width == 420


def test_lvt_nfet_under_the_marker_keeps_difftap_2():
    print("nfet_01v8_lvt under areaid.sc at W = 0.415 um: difftap.2, not difftap.2b")
    with pytest.raises(DesignRuleError, match=r"^difftap\.2:"):
        fet("nfet_01v8_lvt", 0.415, 0.15, standard_cell=True)
    assert fet("nfet_01v8_lvt", 0.42, 0.15, standard_cell=True).width == 420


def test_lvt_pfet_length_against_poly_1b():
    print("pfet_01v8_lvt at L = 0.345 um: poly.1b; at 0.35 um it is drawn")
    with pytest.raises(DesignRuleError, match=r"^poly\.1b:"):
        fet("pfet_01v8_lvt", 0.42, 0.345)
    assert fet("pfet_01v8_lvt", 0.42, 0.35).length == 350


@pytest.mark.parametrize("device", ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"])
def test_length_below_poly_1a(device):
    print(f"{device} at L = 0.145 um: poly.1a")
    with pytest.raises(DesignRuleError, match=r"^poly\.1a:"):
        check_size(device, 0.42, 0.145)


@pytest.mark.parametrize("device", ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"])
def test_length_at_poly_1a(device):
    print(f"{device} at L = 0.15 um is drawn")
    assert fet(device, 0.42, 0.15).length == 150


@pytest.mark.parametrize("device", ["nfet_nokit", "", None, "NFET_01V8"])
def test_unknown_device(device):
    print(f"device {device!r} is refused as unknown")
    with pytest.raises(SizeError, match="unknown device") as caught:
        fet(device, 0.42, 0.15)
    assert type(caught.value) is SizeError


@pytest.mark.parametrize("width, length", [(1.0, 20.3), (1011.0, 0.15)])
def test_size_outside_every_bin(width, length):
    print(f"nfet_01v8 W = {width} um, L = {length} um passes the rules but no bin holds it")
    with pytest.raises(ModelError, match=r"sky130_fd_pr__nfet_01v8\b"):
        check_size("nfet_01v8", width, length)


@pytest.mark.parametrize("width, length", [(1.0, 20.2), (1010.0, 0.15)])
def test_size_at_the_last_bin_edge(width, length):
    print(f"nfet_01v8 W = {width} um, L = {length} um lies on a bin edge and passes")
    check_size("nfet_01v8", width, length)


@pytest.mark.parametrize("width, length", [(None, 0.15), (0.42, None), ("0.42", 0.15)])
def test_missing_or_garbled_size(width, length):
    print(f"W = {width!r}, L = {length!r} is refused")
    with pytest.raises((TypeError, ValueError)):
        fet("nfet_01v8", width, length)


def test_size_off_the_grid():
    print("W = 0.425 um would put the diffusion's centre off the grid; 0.43 um is drawn")
    with pytest.raises(SizeError, match="0.01 um"):
        fet("nfet_01v8", 0.425, 0.15)
    assert fet("nfet_01v8", 0.43, 0.15).width == 430


# Geometry of each device

@pytest.mark.parametrize("fingers", [1, 2, 4])
@pytest.mark.parametrize("device", list(LAYERS))
def test_geometry(device, fingers):
    print(f"{device} with {fingers} fingers of 1.0 by 0.35 um")
    transistor = fet(device, 1.0, 0.35, fingers=fingers)
    drawing = transistor.drawing
    width, length = 1000, 350

    # Check columns and their licons
    assert len(transistor.columns) == fingers + 1
    assert len(transistor.gates) == fingers
    assert len(transistor.contacts) == fingers + 1
    for x, licons in zip(transistor.columns, transistor.contacts):
        assert licons, f"column at x = {x} has no licon"
        assert all(box.center_x == x for box in licons)
        assert all(box.width == box.height == rule("licon.1") for box in licons)
    assert len(drawing.on("licon")) == sum(len(licons) for licons in transistor.contacts)

    # Check the diffusion
    assert drawing.on("diff") == [transistor.diffusion]
    assert transistor.diffusion.height == width
    assert (transistor.diffusion.left, transistor.diffusion.bottom) == (0, 0)
    for licons in transistor.contacts:
        for box in licons:
            assert enclosure(transistor.diffusion, box) >= rule("licon.5a")
    assert transistor.contacts[0][0].left - transistor.diffusion.left >= rule("licon.5c")
    assert transistor.diffusion.right - transistor.contacts[-1][0].right >= rule("licon.5c")

    # Check one poly per gate
    polys = sorted(drawing.on("poly"), key=lambda box: box.left)
    assert len(polys) == fingers
    for x, box in zip(transistor.gates, polys):
        assert box.center_x == x
        assert box.width == length
        assert box.bottom == transistor.diffusion.bottom - rule("poly.8")
        assert box.top == transistor.diffusion.top + rule("poly.8")
    assert polys[0].left - transistor.diffusion.left >= rule("poly.7")
    assert transistor.diffusion.right - polys[-1].right >= rule("poly.7")

    # Check licon to gate spacing
    for box in polys:
        for licon in drawing.on("licon"):
            assert max(licon.left - box.right, box.left - licon.right) >= rule("licon.11")

    # Check the implant
    implant, implant_rule, threshold, threshold_rule = LAYERS[device]
    other = "psdm" if implant == "nsdm" else "nsdm"
    assert drawing.on(other) == []
    assert len(drawing.on(implant)) == 1
    assert enclosure(drawing.on(implant)[0], transistor.diffusion) >= rule(implant_rule)

    # Check the threshold layer
    for layer in ("lvtn", "hvtp"):
        if layer != threshold:
            assert drawing.on(layer) == [], f"{device} carries {layer}"
    if threshold:
        boxes = drawing.on(threshold)
        assert len(boxes) == 1
        for left, bottom, right, top in channels(transistor):
            margin = min(left - boxes[0].left, bottom - boxes[0].bottom, boxes[0].right - right, boxes[0].top - top)
            assert margin >= rule(threshold_rule)


@pytest.mark.parametrize("fingers", [1, 2, 4])
@pytest.mark.parametrize("device", list(LAYERS))
def test_every_coordinate_on_the_grid(device, fingers):
    print(f"{device} with {fingers} fingers: every edge, column, gate and GDS point on the {GRID} nm grid")
    transistor = fet(device, 0.65, 0.35, fingers=fingers, gap=0.08)
    for layer, box in transistor.drawing.shapes:
        assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), (layer, box)
    assert all(x % 5 == 0 for x in transistor.columns + transistor.gates)
    for polygon in transistor.drawing.cell("fet").polygons:
        for x, y in polygon.points:
            assert round(x * 1000) % 5 == 0 and round(y * 1000) % 5 == 0
            assert abs(x * 1000 - round(x * 1000)) < 1e-6 and abs(y * 1000 - round(y * 1000)) < 1e-6


# Column pitch

def test_gap_widens_the_pitch():
    print("gap = 0.1 um sets the licon-to-gate spacing and widens the pitch by twice the excess")
    plain = fet("nfet_01v8", 0.42, 0.15, fingers=2)
    wide = fet("nfet_01v8", 0.42, 0.15, fingers=2, gap=0.1)
    plain_pitch = plain.columns[1] - plain.columns[0]
    wide_pitch = wide.columns[1] - wide.columns[0]
    assert plain_pitch == rule("licon.1") + 2 * rule("licon.11") + 150
    assert wide_pitch == rule("licon.1") + 2 * 100 + 150
    assert wide.contacts[1][0].left - (wide.gates[0] + 75) == 100


def test_gap_below_licon_11_is_raised_to_it():
    print("gap = 0.03 um is below licon.11, so the pitch stays that of licon.11")
    plain = fet("nfet_01v8", 0.42, 0.15, fingers=2)
    narrow = fet("nfet_01v8", 0.42, 0.15, fingers=2, gap=0.03)
    assert narrow.columns == plain.columns
    assert narrow.gates == plain.gates


def test_gap_off_the_grid():
    print("gap = 0.057 um puts the licons off the grid and is refused")
    with pytest.raises(ValueError):
        fet("nfet_01v8", 0.42, 0.15, fingers=2, gap=0.057)


@pytest.mark.parametrize("poly_7, extension", [(0.25, 285), (0.40, 400)])
def test_end_column_takes_the_larger_of_licon_5c_and_poly_7(poly_7, extension):
    print(f"poly.7 = {poly_7} um: the diffusion reaches {extension} nm past the gate")
    device = fet("nfet_01v8", 0.42, 0.15, rules=with_values(poly_7=poly_7))
    poly = device.drawing.on("poly")[0]
    assert poly.left - device.diffusion.left == extension
    assert device.diffusion.right - poly.right == extension
    assert device.contacts[0][0].left - device.diffusion.left >= rule("licon.5c")


# Licons in a column

@pytest.mark.parametrize("width, count", [(0.58, 1), (0.59, 2), (1.0, 3)])
def test_licons_that_fit(width, count):
    print(f"W = {width} um holds {count} licons with licon.5a enclosure")
    assert contacts_in(nm(width), RULES) == count
    device = fet("nfet_01v8", width, 0.15)
    assert [len(licons) for licons in device.contacts] == [count, count]


@pytest.mark.parametrize("cap, count", [(1, 1), (2, 2), (9, 3)])
def test_contacts_cap(cap, count):
    print(f"contacts = {cap} at W = 1.0 um draws {count} licons a column")
    device = fet("nfet_01v8", 1.0, 0.15, contacts=cap)
    assert [len(licons) for licons in device.contacts] == [count, count]


@pytest.mark.parametrize("align", ["bottom", "top", "center"])
def test_align(align):
    print(f"align = {align} packs one licon in a 1.0 um column")
    device = fet("nfet_01v8", 1.0, 0.15, contacts=1, align=align)
    licon = device.contacts[0][0]
    expected = {"bottom": rule("licon.5a"), "top": 1000 - rule("licon.5a") - rule("licon.1"),
                "center": (1000 - rule("licon.1")) // 2 // 5 * 5}
    assert licon.bottom == expected[align]


def test_align_per_column():
    print("align list of two columns: bottom, top")
    device = fet("nfet_01v8", 1.0, 0.15, contacts=1, align=["bottom", "top"])
    assert device.contacts[0][0].bottom == rule("licon.5a")
    assert device.contacts[1][0].top == 1000 - rule("licon.5a")


@pytest.mark.parametrize("names", [["bottom"], ["bottom", "top", "top"], []])
def test_align_list_of_wrong_length(names):
    print(f"align list of {len(names)} names for 2 columns is refused")
    with pytest.raises(SizeError, match="align names"):
        fet("nfet_01v8", 1.0, 0.15, align=names)


def test_align_unknown_word():
    print("align = 'botom' is refused")
    with pytest.raises(SizeError):
        fet("nfet_01v8", 1.0, 0.15, contacts=1, align="botom")


def test_stripes_cover_the_licons():
    print("each li1 stripe covers its column's licons with li.5 beyond both ends")
    device = fet("pfet_01v8", 1.0, 0.15, fingers=2)
    for stripe, licons in zip(device.stripes, device.contacts):
        assert stripe.left <= licons[0].left and stripe.right >= licons[0].right
        assert licons[0].bottom - stripe.bottom >= rule("li.5")
        assert stripe.top - licons[-1].top >= rule("li.5")


# Bare columns

def test_bare_inner_column():
    print("bare column 1 of a 2-finger FET gets no licon and no stripe")
    device = fet("nfet_01v8", 0.5, 0.35, fingers=2, bare=[1])
    assert device.contacts[1] == []
    assert device.stripes[1] is None
    assert all(box.center_x != device.columns[1] for box in device.drawing.on("licon"))
    assert device.contacts[0] and device.contacts[2]
    assert len(device.drawing.on("li1")) == 2


@pytest.mark.parametrize("fingers, bare", [(2, [0]), (2, [2]), (1, [1]), (4, [2, 4])])
def test_bare_outer_column(fingers, bare):
    print(f"bare columns {bare} of a {fingers}-finger FET: an outer column is refused")
    with pytest.raises(SizeError, match="outer column"):
        fet("nfet_01v8", 0.5, 0.35, fingers=fingers, bare=bare)


# Finger count

@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_finger_count_refused(fingers):
    print(f"fingers = {fingers} is refused")
    with pytest.raises(SizeError, match="whole number of fingers"):
        fet("nfet_01v8", 0.42, 0.15, fingers=fingers)


def test_finger_count_garbled():
    print("fingers = 'two' is refused")
    with pytest.raises((TypeError, SizeError)):
        fet("nfet_01v8", 0.42, 0.15, fingers="two")
