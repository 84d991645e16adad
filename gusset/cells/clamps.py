"""Output clamps"""

from .alwayson import AlwaysOnCell
from .logic import Segment

# Router columns of clamp0_1
#   segment one   0 VGND/VPWR, 1 SLEEP, 2 sb
#   segment two   3 n1/VPWR, 4 sb, 5 mid/n1, 6 A, 7 VGND/VPWR, 8 n1, 9 X


def clamp0_1(rules=None):
    """X = A & !SLEEP for always-on rows: a SLEEP inverter, a NAND of A and sb, and an output inverter.

    The sb nfet of the NAND is off in sleep, so a floating A draws no crossbar current. The NAND's nodes
    cross the A and sb gates, so sb and n1 run on met1 in the rows and leave the pad row to the input pads.
    """
    cell = AlwaysOnCell("gusset__clamp0_1", sites=9, segments=[
        Segment(1, 0.42, 0.42, n_align=["bottom", "center"], p_align=["top", "center"]),
        Segment(3, 0.65, 1.00, n_align=["top", "top", "bottom", "top"], p_align=["top", "bottom", "top", "bottom"],
                n_bare=(1,)),
    ], rules=rules)
    contact, cover = cell.rule("ct.1"), cell.rule("m1.4")
    track = contact + 2 * cover + cell.rule("m1.2")

    # Tie the rail columns
    for column in (0, 7):
        cell.to_rail(column, "bottom", "VGND")
    for column in (0, 3, 7):
        cell.to_rail(column, "top", "VPWR")

    # Contact the gates and run the straight columns
    for column, net in ((1, "SLEEP"), (4, "sb"), (6, "A"), (8, "n1")):
        cell.gate_pad(column, net)
    cell.straight(2, "sb")
    cell.straight(9, "X")

    # Route sb low in the pfet row, over the VPWR column
    pad = cell.pad_y
    sb_y = cell.stripe(2, "top").top - contact // 2
    cell.riser("sb", 4, pad, sb_y + contact // 2)
    cell.wire("sb", 2, 4, sb_y)

    # Route n1 high in the pfet row and through the nfet row to its gate
    n1_high = sb_y + track
    n1_low = cell.stripe(3, "bottom").center_y
    cell.riser("n1", 8, n1_low - contact // 2, n1_high + contact // 2)
    cell.wire("n1", 5, 8, n1_high)
    cell.wire("n1", 3, 8, n1_low)

    cell.check_rails()
    cell.signal("A", "INPUT")
    cell.signal("SLEEP", "INPUT")
    cell.signal("X", "OUTPUT")
    cell.body_pins()
    return cell
