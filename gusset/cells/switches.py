"""Power switches"""

from .. import rules as rule_table
from ..cell import RowCell
from ..drawing import Box, Pin, centered, nm, snap
from ..primitives.fet import contacts_in, fet
from ..primitives.tap import tap_strip
from .taps import tap_vgnd


class SwitchCell(RowCell):
    """A double-height cell on the gusset_switch site: ground rails at both outer edges, a supply rail in the middle.

    The rails are met1 only. A switch draws no li1 rail, because its source and drain stripes run under them.
    """

    site = "gusset_switch"

    def __init__(self, name, sites, rules=None):
        super().__init__(name, sites, rules)
        self.height = 2 * self.rule("site.unithd.height")

    def rails(self):
        """Draw the two outer VGND rails and the middle VPWR rail on met1."""
        width, middle, metal = self.width, self.height // 2, self.rule("rail.met1.width")
        self.vgnd_rails = [Box(0, -metal // 2, width, metal // 2), Box(0, self.height - metal // 2, width, self.height + metal // 2)]
        self.vpwr_rail = Box(0, middle - metal // 2, width, middle + metal // 2)
        for rail in (*self.vgnd_rails, self.vpwr_rail):
            self.drawing.add("met1", rail)

        # Lay li1 under the ground rails only, joined by an mcon in every site, so that the rows above and below
        # continue their li1 rails through the switch
        local, site, cut = self.rule("rail.li1.width"), self.rule("site.unithd.width"), self.rule("ct.1")
        self.vgnd_li = [self.drawing.add("li1", Box(0, y - local // 2, width, y + local // 2)) for y in (0, self.height)]
        for k in range(self.sites):
            for y in (0, self.height):
                self.drawing.add("mcon", centered(k * site + site // 2, y, cut, cut))
        self.pin("VGND", "INOUT", "GROUND", [("met1", rail) for rail in self.vgnd_rails], label_at=(width // 2, 0))
        self.pin("VPWR", "INOUT", "POWER", [("met1", self.vpwr_rail)], label_at=(width // 2, middle))

    def frame(self):
        """Draw the rails, the marker and the boundary; a switch carries its own wells and implants."""
        self.rails()
        self.drawing.add("areaid.sc", Box(0, 0, self.width, self.height))
        self.drawing.add("boundary", Box(0, 0, self.width, self.height))


class Fingers:
    """The footer's device and the heights that bound it, which depend on the rules and not on the cell's width."""

    def __init__(self, fingers, rules):
        def rule(name):
            return nm(rules[name])

        height = 2 * rule("site.unithd.height")
        contact, self.li_end, self.spacing = rule("licon.1"), rule("li.5"), rule("li.3")

        # Bound the fingers. The rows above and below lay their li1 rails along the outer edges, so every li1
        # shape but VGND's keeps li.3 from those rails; the gate bar sits just inside that margin along the bottom.
        rail = rule("rail.li1.width") // 2
        self.li_low = rail + self.spacing
        self.li_high = height - rail - self.spacing
        self.licon_bottom = self.li_low
        self.licon_top = self.licon_bottom + contact
        self.bar_bottom = self.licon_bottom - rule("licon.8")
        self.bar_top = self.licon_top + rule("licon.8")
        bottom = max(self.licon_top + rule("licon.14"), self.bar_top + rule("poly.4"))
        top = height - rule("poly.2") // 2 - rule("poly.8")
        self.bottom = bottom + (top - bottom) % 10
        self.length = 0.18
        count = contacts_in(top - self.bottom, rules)
        while count > 1 and (top - self.bottom - (2 * count - 1) * contact) // 2 - self.li_end < max(
                0, self.li_low - self.bottom, top - self.li_high):
            count -= 1
        self.device = fet("nfet_01v8", (top - self.bottom) / 1000, self.length, fingers, standard_cell=True,
                          gap=rules["licon.11"], contacts=count, rules=rules)


def column_width(rules):
    """Width of each side's nwell column: nwell.1, or an n-tap with difftap.10 of nwell on both sides."""
    return max(nm(rules["nwell.1"]), nm(rules["licon.1"]) + 2 * nm(rules["difftap.10"]))


def least_sites(fingers, rules=None):
    """The fewest sites that hold the fingers between the two nwell columns, difftap.9 clear of each, with room
    on the right for the p-tap and its psdm inside a band of nsdm along the edge."""
    rules = rules or rule_table.load()
    side = max(column_width(rules) + nm(rules["difftap.9"]),
               nm(rules["difftap.3"]) + nm(rules["licon.1"]) + nm(rules["psd.5a"]) + nm(rules["nsd.1"]))
    need = Fingers(fingers, rules).device.diffusion.width + 2 * side
    site = nm(rules["site.unithd.width"])
    return -(-need // site)


def footer(name, fingers, sites, rules=None):
    """VGND = VSS while SLEEP_B is high: nfet_01v8 fingers at L = 0.18 um over the full height, between two nwell
    columns.

    The source and drain stripes alternate VSS and VGND from the left. Every stripe is strapped on met1, broken
    under the VPWR rail; the VGND straps run onto the outer rails and the VSS straps rise to met2 bars that form
    the VSS pin. The gates join in a poly bar along the bottom, whose li1 runs up beside the left nwell column as
    the SLEEP_B pin. At each side a column of nwell under the middle rail holds an n-tap tied to VPWR and reaches
    the cell edge, so that a neighbour's nwell joins a tapped well. The p-tap stands below the right column and
    joins the last VSS stripe on li1.
    """
    rules = rules or rule_table.load()
    cell = SwitchCell(name, sites, rules)
    rule = cell.rule
    cell.frame()
    width, height, middle = cell.width, cell.height, cell.height // 2
    contact, overhang = rule("licon.1"), rule("nsd.2") // 2
    layout = Fingers(fingers, rules)
    device, spacing, li_end = layout.device, layout.spacing, layout.li_end
    cell.finger_width = device.width

    # Centre the diffusion between the nwell columns, difftap.9 clear of each
    column = column_width(rules)
    band_low, band_high = rule("row.nwell.bottom"), height - rule("row.nwell.bottom")
    left = snap((width - device.diffusion.width) // 2, up=False)
    right = left + device.diffusion.width
    tap_left = right + rule("difftap.3")
    tap_right = tap_left + contact
    edge = width - rule("nsd.1")
    if left - column < rule("difftap.9") or width - column - right < rule("difftap.9") or edge - tap_right < rule("psd.5a"):
        raise ValueError(f"{name}: {fingers} fingers, the nwell columns and the p-tap do not fit {sites} sites")
    cell.drawing.include(device.drawing, left, layout.bottom)
    columns = [x + left for x in device.columns]
    gates = [x + left for x in device.gates]
    stripes = [stripe.moved(left, layout.bottom) for stripe in device.stripes]

    # Draw the nwell columns over the band that the row cells' nwell covers about the middle rail
    wells = [Box(0, band_low, column, band_high), Box(width - column, band_low, width, band_high)]
    for well in wells:
        cell.drawing.add("nwell", well)

    # Lay the implants: psdm around the p-tap below the right column, clear of the nsdm that neighbouring rows
    # push past the rails. Keep nsdm along both sides from end to end, because a neighbour's implant bands
    # change type at heights that the p-tap's psdm would meet within nsd.2 or psd.2.
    ptap_bottom = overhang + rule("psd.5a")
    ptap_top = band_low - rule("difftap.11")
    psdm = Box(tap_left - rule("psd.5a"), overhang, tap_right + rule("psd.5a"), ptap_top + rule("psd.5a"))
    if psdm.left < right + rule("nsd.5a"):
        raise ValueError(f"{name}: the p-tap's psdm meets the diffusion's nsdm")
    if band_low + rule("difftap.10") - psdm.top < rule("nsd.5b"):
        raise ValueError(f"{name}: the p-tap's psdm comes within nsd.5b of the right n-tap")
    cell.drawing.add("psdm", psdm)
    cell.drawing.add("nsdm", Box(0, -overhang, psdm.left, height + overhang))
    cell.drawing.add("nsdm", Box(psdm.left, -overhang, width, psdm.bottom))
    cell.drawing.add("nsdm", Box(psdm.left, psdm.top, width, height + overhang))
    cell.drawing.add("nsdm", Box(psdm.right, psdm.bottom, width, psdm.top))

    # Draw an n-tap in each column and join it to the VPWR rail through an mcon
    ntaps = []
    for well in wells:
        x = snap(well.center_x, up=False)
        ntap, ntap_li = tap_strip("n", x, band_low + rule("difftap.10"), band_high - rule("difftap.10"),
                                  implant=False, rules=rules)
        cell.drawing.include(ntap)
        if not ntap_li.bottom <= middle - rule("ct.1") // 2 < middle + rule("ct.1") // 2 <= ntap_li.top:
            raise ValueError(f"{name}: the n-tap's li1 does not reach the VPWR rail")
        cell.drawing.add("mcon", centered(x, middle, rule("ct.1"), rule("ct.1")))
        ntaps.append(ntap_li)

    # Join the gates in a poly bar with a licon under each finger
    half = device.length // 2
    cell.drawing.add("poly", Box(gates[0] - contact // 2 - rule("licon.8a"), layout.bar_bottom,
                                 gates[-1] + contact // 2 + rule("licon.8a"), layout.bar_top))
    for x in gates:
        cell.drawing.add("poly", Box(x - half, layout.bar_bottom, x + half, layout.bottom))
        cell.drawing.add("licon", Box(x - contact // 2, layout.licon_bottom, x + contact // 2, layout.licon_top))
    cell.drawing.add("npc", Box(gates[0] - contact // 2 - rule("licon.15"), 0, gates[-1] + contact // 2 + rule("licon.15"),
                                layout.licon_top + rule("licon.15")))

    # Run SLEEP_B on li1 along the bar and up between the left n-tap and the first stripe
    riser_left = snap((ntaps[0].right + stripes[0].left - rule("li.1")) // 2, up=False)
    riser = Box(riser_left, layout.licon_bottom, riser_left + rule("li.1"), middle - rule("rail.met1.width"))
    if riser.left - ntaps[0].right < spacing or stripes[0].left - riser.right < spacing:
        raise ValueError(f"{name}: the SLEEP_B riser comes within li.3 of the left n-tap or the first stripe")
    bar = Box(riser.left, layout.licon_bottom, gates[-1] + contact // 2 + li_end, layout.licon_top)
    if min(stripe.bottom for stripe in stripes) - bar.top < spacing:
        raise ValueError(f"{name}: the gate bar's li1 comes within li.3 of the stripes")
    cell.drawing.add("li1", bar)
    cell.drawing.add("li1", riser)
    cell.pins.append(Pin("SLEEP_B", "INPUT", "SIGNAL", [("li1", riser), ("li1", bar)]))
    cell.drawing.label("SLEEP_B", "li1", riser.center_x, riser.center_y)
    cell.antenna["SLEEP_B"] = fingers * device.width * device.length / 1e6

    # Draw the p-tap below the right column and join it to the last VSS stripe
    ptap, ptap_li = tap_strip("p", tap_left + contact // 2, ptap_bottom, ptap_top, implant=False, rules=rules)
    cell.drawing.include(ptap)
    last = stripes[-1]
    if min(last.top, ptap_li.top) - max(last.bottom, ptap_li.bottom) < rule("li.1"):
        raise ValueError(f"{name}: the p-tap's li1 and the last stripe overlap by less than li.1")
    cell.drawing.add("li1", Box(last.left, max(last.bottom, ptap_li.bottom), ptap_li.right, min(last.top, ptap_li.top)))

    # Strap every stripe on met1 in two halves, broken under the VPWR rail
    clear = rule("m1.2")
    strap_width = rule("via.1a") + 2 * rule("via.4a")
    lower_end, upper_start = cell.vpwr_rail.bottom - clear, cell.vpwr_rail.top + clear
    vss_bars = []
    for index, (x, stripe) in enumerate(zip(columns, stripes)):
        source = index % 2 == 0
        if source:
            halves = [(cell.vgnd_rails[0].top + clear, lower_end), (upper_start, cell.vgnd_rails[1].bottom - clear)]
        else:
            halves = [(0, lower_end), (upper_start, height)]
        for low, high in halves:
            cell.drawing.add("met1", Box(x - strap_width // 2, low, x + strap_width // 2, high))
            contacts(cell, "mcon", x, max(low, stripe.bottom), min(high, stripe.top), "ct.1", "ct.2", "m1.5")
            if source:
                contacts(cell, "via", x, low, high, "via.1a", "via.2", "via.5a")
        if source:
            bar_width = rule("via.1a") + 2 * rule("m2.4")
            vss_bars.append(cell.drawing.add("met2", Box(x - bar_width // 2, 0, x + bar_width // 2, height)))

    # Join the VSS bars on met2 at both ends and under the VPWR rail. End the outer joins where a tap_vgnd's VNB
    # strap starts and stops in its site: a tap above or below then meets a join over its whole width or not at
    # all, where a join ending partway across the strap would leave a neck under m2.1.
    across = rule("m2.1") + rule("via.1a")
    site = rule("site.unithd.width")
    strap = next(box for pin in tap_vgnd(rules).pins if pin.name == "VNB" for layer, box in pin.shapes if layer == "met2")
    outer_left = strap.left + (vss_bars[0].left - strap.left) // site * site
    outer_right = strap.right + -(-(vss_bars[-1].right - strap.right) // site) * site
    if site - strap.width < rule("m2.2") or outer_left < 0 or outer_right > width:
        raise ValueError(f"{name}: the VSS joins can't end on the edges of a tap_vgnd's VNB strap")
    joins = [Box(outer_left, 0, outer_right, across),
             Box(vss_bars[0].left, middle - across // 2, vss_bars[-1].right, middle + across // 2),
             Box(outer_left, height - across, outer_right, height)]
    for join in joins:
        cell.drawing.add("met2", join)
    cell.pins.append(Pin("VSS", "INOUT", "GROUND", [("met2", box) for box in vss_bars + joins]))
    cell.drawing.label("VSS", "met2", vss_bars[0].center_x, middle)
    cell.fingers, cell.gates, cell.stripes = fingers, gates, stripes
    cell.wells, cell.ntaps = wells, ntaps
    return cell


def contacts(cell, layer, x, low, high, size_rule, space_rule, end_rule):
    """A column of square cuts centred on x, kept end_rule inside low and high."""
    size, space = cell.rule(size_rule), cell.rule(space_rule)
    low, high = low + cell.rule(end_rule), high - cell.rule(end_rule)
    count = (high - low + space) // (size + space)
    if count < 1:
        raise ValueError(f"{cell.name}: no {layer} fits between {low} and {high} nm")
    stack = count * size + (count - 1) * space
    start = snap(low + (high - low - stack) // 2, up=False)
    for k in range(count):
        cell.drawing.add(layer, Box(x - size // 2, start + k * (size + space), x + size // 2, start + k * (size + space) + size))
    return count


def footer_x8(rules=None):
    return footer("gusset__footer_x8", fingers=8, sites=least_sites(8, rules), rules=rules)
