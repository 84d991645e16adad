"""The library's cells"""

import dataclasses

from .clamps import clamp0_1
from .inverters import inv_1
from .nand import nand2_1
from .switches import footer_x8
from .taps import tap_vgnd


@dataclasses.dataclass(frozen=True)
class Entry:
    make: object
    functions: dict  # output: Liberty-style function of the inputs
    inputs: tuple = ()
    always_on: bool = False  # placed in always-on rows on true rails, never in a gated row
    switch: bool = False  # a double-height power switch on the gusset_switch site
    power_model: tuple = ()  # Verilog lines that model the cell's rails under USE_POWER_PINS


CELLS = {
    "gusset__inv_1": Entry(inv_1, {"Y": "!A"}, ("A",)),
    "gusset__nand2_1": Entry(nand2_1, {"Y": "!(A & B)"}, ("A", "B")),
    "gusset__tap_vgnd": Entry(tap_vgnd, {}),
    "gusset__clamp0_1": Entry(clamp0_1, {"X": "A & !SLEEP"}, ("A", "SLEEP"), always_on=True),
    "gusset__footer_x8": Entry(footer_x8, {}, ("SLEEP_B",), switch=True,
                               power_model=("bufif1 switch (VGND, VSS, SLEEP_B);",)),
}
