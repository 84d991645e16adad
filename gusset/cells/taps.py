"""Tap cells"""

from ..cell import RowCell
from ..drawing import Box, Pin, nm, snap
from ..primitives.tap import tap_strip
from ..primitives.via import via_stack


def tap_vgnd(rules=None):
    """Substrate and nwell contact of a footer-gated row: the p-tap reaches VNB on met2, never the VGND rail."""
    cell = RowCell("gusset__tap_vgnd", sites=1, rules=rules, kind="CORE WELLTAP")
    cell.frame(tapped=True)
    width, height, x = cell.width, cell.height, cell.width // 2
    overhang = cell.rule("nsd.2") // 2

    # Lay implant bands that meet the kit's rows on both rails
    p_top = cell.rule("row.psdm.bottom") - cell.rule("psd.1")
    n_bottom = cell.rule("row.nsdm.top") + cell.rule("nsd.1")
    cell.drawing.add("nsdm", Box(0, -overhang, width, overhang))
    cell.drawing.add("psdm", Box(0, overhang, width, p_top))
    cell.drawing.add("nsdm", Box(0, n_bottom, width, height - overhang))
    cell.drawing.add("psdm", Box(0, height - overhang, width, height + overhang))

    # Draw the p-tap and lift it to met2
    start, end = overhang + cell.rule("psd.5a"), p_top - cell.rule("psd.5a")
    ptap, ptap_li = tap_strip("p", x, start, end, implant=False, rules=cell.rules)
    cell.drawing.include(ptap)
    lift = via_stack(x, ptap_li.center_y, "li1", "met2", rules=cell.rules)
    pad = lift.bounds("met1")
    if pad.bottom - cell.vgnd_rail.top < cell.rule("m1.2"):
        raise ValueError(f"{cell.name}: the p-tap's met1 lands {pad.bottom - cell.vgnd_rail.top} nm from the VGND rail (m1.2)")
    cell.drawing.include(lift)

    # Run VNB on met2 through the whole height, so that stacked taps form a strap
    strap_width = lift.bounds("met2").width
    strap = cell.drawing.add("met2", Box(x - strap_width // 2, 0, x + strap_width // 2, height))
    cell.pins.append(Pin("VNB", "INOUT", "GROUND", [("met2", strap)]))
    cell.drawing.label("VNB", "met2", x, height // 2)

    # Draw the n-tap and join it to the VPWR rail
    start = max(n_bottom + cell.rule("nsd.5a"), cell.rule("row.nwell.bottom") + cell.rule("difftap.10"))
    end = height - overhang - cell.rule("nsd.5a")
    ntap, ntap_li = tap_strip("n", x, start, end, implant=False, rules=cell.rules)
    cell.drawing.include(ntap)

    # Widen the nwell past the sides to nwell.1, and to difftap.10 around the n-tap, up to the VPWR edge so that
    # stacked taps merge. A tap with no nwell beside it, at the end of a row, keeps nwell.1 on its own.
    reach = ntap.bounds("tap").grown(cell.rule("difftap.10"))
    side = snap(max(0, (cell.rule("nwell.1") - width + 1) // 2), up=True)
    cell.drawing.add("nwell", Box(min(reach.left, -side), cell.rule("row.nwell.bottom"), max(reach.right, width + side), height))
    cell.drawing.add("li1", Box(ntap_li.left, ntap_li.bottom, ntap_li.right, cell.vpwr_li.top))
    return cell
