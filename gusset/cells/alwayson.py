"""Always-on logic cell frame"""

from ..drawing import Box
from .logic import LogicCell


class AlwaysOnCell(LogicCell):
    """A tapless cell on the kit's thresholds, for always-on rows: nfet_01v8 and pfet_01v8_hvt at L = 0.15 um.

    hvtp runs over the whole pfet half to both sides and the VPWR edge, as in the kit's cells, so the cell
    abuts them without a gap in hvtp.
    """

    nfet, pfet = "nfet_01v8", "pfet_01v8_hvt"
    length = 0.15

    def rows(self):
        """Hang every nfet from the highest top the pad row allows, and stand every pfet on the nwell edge."""
        p_bottom = max(self.rule("row.nwell.bottom") + self.rule("difftap.8"), self.rule("row.psdm.bottom") + self.rule("psd.5a"))
        psdm = min(self.rule("row.psdm.bottom"), p_bottom - self.rule("psd.5a"))
        n_top = min(self.rule("row.nsdm.top") - self.rule("nsd.5a"), self.rule("row.nwell.bottom") - self.rule("difftap.9"),
                    psdm - self.rule("licon.9") - self.rule("licon.1") - self.rule("licon.14"))
        rows = []
        for n, p in self.devices:
            if n_top - n.width < self.vgnd_li.top:
                raise ValueError(f"{self.name}: an nfet of W = {n.width / 1000:g} um reaches down to the VGND rail")
            if p_bottom + p.width > self.vpwr_li.bottom:
                raise ValueError(f"{self.name}: a pfet of W = {p.width / 1000:g} um reaches up to the VPWR rail")
            rows.append((n_top - n.width, p_bottom))
        return rows

    def check_sides(self, left, right):
        """Keep each diffusion half of difftap.3 inside the sides, so that abutting cells keep difftap.3."""
        keep = self.rule("difftap.3") // 2
        if left < keep or self.width - right < keep:
            raise ValueError(f"{self.name}: the devices do not fit {self.sites} sites (difftap.3)")

    def threshold(self):
        """Run hvtp from the kit's band edge to the VPWR edge across the whole cell."""
        self.drawing.add("hvtp", Box(0, self.rule("row.hvtp.bottom"), self.width, self.height))
