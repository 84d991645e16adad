"""gusset command line"""

import argparse
import sys
from pathlib import Path

import gdstk

from . import matrix, slices
from . import rules as rule_table
from .cells import CELLS
from .cells.switches import SwitchCell
from .drawing import nm
from .views.lef import write_lef, write_site
from .views.verilog import write_verilog


def build(folder, names):
    """Write each cell's GDS, LEF and Verilog under folder."""
    table = rule_table.load()
    for kind in ("gds", "lef", "verilog"):
        (folder / kind).mkdir(parents=True, exist_ok=True)

    # Declare the switch site, two unithd rows high, with the switches
    if any(CELLS[name].switch for name in names):
        width, height = nm(table["site.unithd.width"]), 2 * nm(table["site.unithd.height"])
        (folder / "lef" / f"{SwitchCell.site}.lef").write_text(write_site(SwitchCell.site, width, height))
    for name in names:
        entry = CELLS[name]
        cell = entry.make(rules=table)
        library = gdstk.Library("gusset", unit=1e-6, precision=1e-9)
        library.add(cell.gds())
        library.write_gds(folder / "gds" / f"{name}.gds")
        (folder / "lef" / f"{name}.lef").write_text(write_lef(cell.abstract(), cell.antenna))
        supplies = [pin.name for pin in sorted(cell.pins, key=lambda pin: pin.name) if pin.use in ("POWER", "GROUND")]
        text = write_verilog(name, list(entry.functions), list(entry.inputs), supplies, entry.functions, entry.power_model)
        (folder / "verilog" / f"{name}.v").write_text(text)
        print(f"built {name}: {cell.width / 1000:g} by {cell.height / 1000:g} um")


def build_slices(folder, switches):
    """Write each rated slice's GDS, LEF, schematic and Verilog under folder."""
    table = rule_table.load()
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    for switch in switches:
        made = slices.build_slice(switch, rules=table)
        slices.gds(made, rules=table).write_gds(folder / "gds" / f"{made.name}.gds")
        (folder / "lef" / f"{made.name}.lef").write_text(slices.lef(made))
        (folder / "cells" / f"{made.name}.cdl").write_text(slices.schematic(made))
        (folder / "verilog" / f"{made.name}.v").write_text(slices.verilog(made))
        print(f"built {made.name}: {made.chains} chains, {made.width / 1000:g} by {made.height / 1000:g} um")


def build_fets(folder, names):
    """Write each FET test cell's GDS under folder."""
    table = rule_table.load()
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = matrix.build(name, rules=table)
        library = gdstk.Library("gusset_fet", unit=1e-6, precision=1e-9)
        library.add(cell.gds())
        library.write_gds(folder / f"{name}.gds")
        print(f"built {name}: {cell.device}, {cell.fingers} x W = {cell.width:g} um, L = {cell.length:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gusset", description="Generate the gusset cell library.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write build/gds, build/lef, build/verilog and build/cells")
    command.add_argument("cells", nargs="*", help="cells to build (default: all)")
    command.add_argument("--out", default="build", help="output folder")
    command = commands.add_parser("fets", help="write the FET test cells to build/fet")
    command.add_argument("cells", nargs="*", help="test cells to build (default: all)")
    command.add_argument("--out", default="build/fet", help="output folder")
    arguments = parser.parse_args(argv)

    # Build the FET test cells
    if arguments.command == "fets":
        names = arguments.cells or matrix.names()
        unknown = [name for name in names if name not in matrix.names()]
        if unknown:
            parser.error(f"unknown test cells: {' '.join(unknown)}")
        build_fets(Path(arguments.out), names)
        return 0

    # Refuse unknown cells before writing anything
    names = arguments.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    build(Path(arguments.out), names)
    build_slices(Path(arguments.out), [name for name in slices.RATED_CHAINS if name in names])
    return 0


if __name__ == "__main__":
    sys.exit(main())
