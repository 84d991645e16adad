"""Power switches"""

from ..cell import RowCell
from ..drawing import Box, Pin, centered, nm, snap
from ..primitives.fet import contacts_in, fet
from ..primitives.tap import tap_strip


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


def footer(name, fingers, sites, rules=None):
    """VGND = VSS while SLEEP_B is high: nfet_01v8 fingers at L = 0.18 um over the full height, with no nwell.

    Columns alternate VSS and VGND from the left. Every stripe is strapped on met1, broken under the VPWR rail;
    the VGND straps run onto the outer rails and the VSS straps rise to met2 bars that form the VSS pin. The
    gates join in a poly bar along the bottom, whose li1 runs up the left side as the SLEEP_B pin. The p-tap
    stands on the right side and joins the last VSS stripe on li1.
    """
    cell = SwitchCell(name, sites, rules)
    rule = cell.rule
    cell.frame()
    width, height, middle = cell.width, cell.height, cell.height // 2
    contact, overhang = rule("licon.1"), rule("nsd.2") // 2

    # Bound the fingers. The rows above and below lay their li1 rails along the outer edges, so every li1 shape
    # but VGND's keeps li.3 from those rails; the gate bar sits just inside that margin along the bottom.
    li_end, spacing = rule("li.5"), rule("li.3")
    li_low = cell.vgnd_li[0].top + spacing
    li_high = cell.vgnd_li[1].bottom - spacing
    licon_bottom = li_low
    licon_top = licon_bottom + contact
    bar_bottom = licon_bottom - rule("licon.8")
    bar_top = licon_top + rule("licon.8")
    bottom = max(licon_top + rule("licon.14"), bar_top + rule("poly.4"))
    top = height - rule("poly.2") // 2 - rule("poly.8")
    bottom += (top - bottom) % 10
    width_um = (top - bottom) / 1000
    length = 0.18
    count = contacts_in(top - bottom, cell.rules)
    while count > 1 and (top - bottom - (2 * count - 1) * contact) // 2 - li_end < max(0, li_low - bottom, top - li_high):
        count -= 1
    device = fet("nfet_01v8", width_um, length, fingers, standard_cell=True, gap=rule("licon.11") / 1000,
                 contacts=count, rules=cell.rules)
    cell.finger_width = device.width

    # Place the diffusion: difftap.9 clear of a neighbour's nwell, which may reach nsd.2/2 past the side
    left = rule("difftap.9") + overhang
    right = left + device.diffusion.width
    tap_left = right + rule("difftap.3")
    tap_right = tap_left + contact
    if width - tap_right < rule("difftap.11") + overhang:
        raise ValueError(f"{name}: {fingers} fingers and the p-tap do not fit {sites} sites")
    cell.drawing.include(device.drawing, left, bottom)
    columns = [x + left for x in device.columns]
    gates = [x + left for x in device.gates]
    stripes = [stripe.moved(left, bottom) for stripe in device.stripes]

    # Lay the implants: psdm around the p-tap, clear of the nsdm that neighbouring rows push past the rails
    psdm = Box(tap_left - rule("psd.5a"), overhang, width, height - overhang)
    if psdm.left < right + rule("nsd.5a"):
        raise ValueError(f"{name}: the p-tap's psdm meets the diffusion's nsdm")
    cell.drawing.add("psdm", psdm)
    cell.drawing.add("nsdm", Box(0, -overhang, psdm.left, height + overhang))
    cell.drawing.add("nsdm", Box(psdm.left, -overhang, width, psdm.bottom))
    cell.drawing.add("nsdm", Box(psdm.left, psdm.top, width, height + overhang))

    # Join the gates in a poly bar with a licon under each finger
    half = nm(length) // 2
    cell.drawing.add("poly", Box(gates[0] - contact // 2 - rule("licon.8a"), bar_bottom,
                                 gates[-1] + contact // 2 + rule("licon.8a"), bar_top))
    for x in gates:
        cell.drawing.add("poly", Box(x - half, bar_bottom, x + half, bottom))
        cell.drawing.add("licon", Box(x - contact // 2, licon_bottom, x + contact // 2, licon_top))
    cell.drawing.add("npc", Box(gates[0] - contact // 2 - rule("licon.15"), 0, gates[-1] + contact // 2 + rule("licon.15"),
                                licon_top + rule("licon.15")))

    # Run SLEEP_B on li1 along the bar and up the left side
    riser_left = snap(max(spacing, (columns[0] - contact // 2 - spacing - rule("li.1")) // 2), up=True)
    riser = Box(riser_left, licon_bottom, riser_left + rule("li.1"), middle - rule("rail.met1.width"))
    if stripes[0].left - riser.right < spacing:
        raise ValueError(f"{name}: the SLEEP_B riser comes within li.3 of the first stripe")
    bar = Box(riser.left, licon_bottom, gates[-1] + contact // 2 + li_end, licon_top)
    if min(stripe.bottom for stripe in stripes) - bar.top < spacing:
        raise ValueError(f"{name}: the gate bar's li1 comes within li.3 of the stripes")
    cell.drawing.add("li1", bar)
    cell.drawing.add("li1", riser)
    cell.pins.append(Pin("SLEEP_B", "INPUT", "SIGNAL", [("li1", riser), ("li1", bar)]))
    cell.drawing.label("SLEEP_B", "li1", riser.center_x, riser.center_y)
    cell.antenna["SLEEP_B"] = fingers * device.width * device.length / 1e6

    # Draw the p-tap and join it to the last VSS stripe
    ptap, ptap_li = tap_strip("p", tap_left + contact // 2, psdm.bottom + rule("psd.5a"), psdm.top - rule("psd.5a"),
                              implant=False, rules=cell.rules)
    cell.drawing.include(ptap)
    last = stripes[-1]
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

    # Join the VSS bars on met2 at both ends and under the VPWR rail
    across = rule("m2.1") + rule("via.1a")
    joins = [Box(vss_bars[0].left, 0, vss_bars[-1].right, across),
             Box(vss_bars[0].left, middle - across // 2, vss_bars[-1].right, middle + across // 2),
             Box(vss_bars[0].left, height - across, vss_bars[-1].right, height)]
    for join in joins:
        cell.drawing.add("met2", join)
    cell.pins.append(Pin("VSS", "INOUT", "GROUND", [("met2", box) for box in vss_bars + joins]))
    cell.drawing.label("VSS", "met2", vss_bars[0].center_x, middle)
    cell.fingers, cell.gates, cell.stripes = fingers, gates, stripes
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
    return footer("gusset__footer_x8", fingers=8, sites=12, rules=rules)
