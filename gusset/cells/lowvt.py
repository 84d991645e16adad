"""Low-Vt logic cell frame"""

from ..drawing import Box
from .logic import LogicCell, Segment


class LowVtCell(LogicCell):
    """A tapless low-Vt cell of one segment, whose lvtn stays inside the lvtn window."""

    nfet, pfet = "nfet_01v8_lvt", "pfet_01v8_lvt"
    length = 0.35

    def __init__(self, name, sites, gates, n_width, p_width, n_align, p_align, n_bare=(), rules=None):
        super().__init__(name, sites, [Segment(gates, n_width, p_width, n_align, p_align, tuple(n_bare))], rules)

    def rows(self):
        """Stack the rows between the lvtn window, the implant bands and the nwell."""
        window, enclosure = self.lvtn_window(), self.rule("lvtn.4b")
        n_bottom = window.bottom + enclosure
        p_bottom = max(self.rule("row.nwell.bottom") + self.rule("difftap.8"), self.rule("row.psdm.bottom") + self.rule("psd.5a"))
        n, p = self.devices[0]
        if n_bottom + n.width > min(self.rule("row.nsdm.top") - self.rule("nsd.5a"), self.rule("row.nwell.bottom") - self.rule("difftap.9")):
            raise ValueError(f"{self.name}: an nfet of W = {n.width / 1000:g} um rises out of its implant band")
        if p_bottom + p.width + enclosure > window.top:
            raise ValueError(f"{self.name}: a pfet of W = {p.width / 1000:g} um reaches past the lvtn window (lvtn.9)")
        return [(n_bottom, p_bottom)]

    def check_sides(self, left, right):
        """Keep every gate, with its lvtn enclosure, inside the lvtn window."""
        window, enclosure = self.lvtn_window(), self.rule("lvtn.4b")
        n, _ = self.devices[0]
        half = n.length // 2
        first = left + n.gates[0]
        last = left + n.gates[-1]
        if first - half - enclosure < window.left or last + half + enclosure > window.right:
            raise ValueError(f"{self.name}: {n.fingers} gates do not fit {self.sites} sites inside the lvtn window (lvtn.9)")

    def threshold(self):
        """Cover every gate with one lvtn box."""
        enclosure, half = self.rule("lvtn.4b"), self.devices[0][0].length // 2
        first, last = self.gate_span
        self.drawing.add("lvtn", Box(first - half - enclosure, min(self.n_bottoms) - enclosure,
                                     last + half + enclosure, max(self.p_tops) + enclosure))
