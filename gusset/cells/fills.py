"""Fill cells"""

from ..cell import RowCell
from ..drawing import Box, snap

# Widths of the fill cells, in unithd sites
FILL_SITES = (1, 2, 4, 8)


def fill(sites, rules=None):
    """Gated-row fill: the row's rails, wells and implant bands with no device, no hvtp and no lvtn."""
    cell = RowCell(f"gusset__fill_{sites}", sites=sites, rules=rules, kind="CORE SPACER")
    cell.frame(well=False)

    # Widen the nwell past both sides to nwell.1 where the cell is narrower, so that a fill_1 laid alone keeps the
    # rule. Its neighbours' nwell covers the same band, so the overhang merges with theirs.
    side = snap(max(0, (cell.rule("nwell.1") - cell.width + 1) // 2), up=True)
    cell.drawing.add("nwell", Box(-side, cell.rule("row.nwell.bottom"), cell.width + side, cell.height))

    cell.body_pins()
    return cell

