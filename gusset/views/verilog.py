"""Verilog functional models"""

import dataclasses
import math
import re

from .. import liberty

# Specify delays are read from each cell's tables at this (row, column): the third input transition and the
# third load, near a typical edge and a fanout of one
TYPICAL_POINT = (2, 2)

# Path polarity by Liberty timing sense
POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}

# The kit's supply and ground pins, and the true ground pin of a switch
SUPPLY, GROUND, TRUE_GROUND = "VPWR", "VGND", "VSS"


class SpecifyError(ValueError):
    """A cell whose delays can't be taken from its Liberty."""


@dataclasses.dataclass(frozen=True)
class PathDelay:
    """One module path with its rise and fall delays in ns."""

    pin: str
    output: str
    sense: str
    rise: float
    fall: float


def path_delays(library, cell: str, outputs) -> tuple[list[PathDelay], float, float]:
    """Each timing arc of a cell at the typical point of its tables, with that point's transition and load."""
    try:
        group = library.cell(cell)
    except liberty.LibertyError as error:
        raise SpecifyError(f"{cell} is not in the Liberty ({error}); characterise it and copy build/lib to lib/ "
                           "with make views") from None
    found, point = [], None
    try:
        for output in outputs:
            for timing in group.pin(output).find("timing"):
                rise, fall = (liberty.table(timing.one(kind)) for kind in ("cell_rise", "cell_fall"))
                row, column = TYPICAL_POINT
                if len(rise.index_1) <= row or len(rise.index_2) <= column:
                    raise SpecifyError(f"{cell}: the tables are smaller than the typical point {TYPICAL_POINT}")
                if (fall.index_1, fall.index_2) != (rise.index_1, rise.index_2):
                    raise SpecifyError(f"{cell}: cell_rise and cell_fall from {timing.attribute('related_pin')} "
                                       "differ in their index values")
                here = (rise.index_1[row], rise.index_2[column])
                if point is not None and here != point:
                    raise SpecifyError(f"{cell}: the arcs' tables differ in their index values")
                point = here
                found.append(PathDelay(timing.attribute("related_pin"), output, timing.attribute("timing_sense"),
                                       rise.values[row][column], fall.values[row][column]))
    except liberty.LibertyError as error:
        raise SpecifyError(f"{cell}: {error}") from None
    if outputs and not found:
        raise SpecifyError(f"{cell} has outputs but no timing arc in the Liberty")
    return found, *(point or (0.0, 0.0))


def specify(paths: list[PathDelay]) -> list[str]:
    """A specify block of module paths, rise then fall, in ns to the picosecond."""
    lines = ["    specify"]
    for path in paths:
        if path.sense not in POLARITY:
            raise SpecifyError(f"{path.pin} to {path.output} has the timing sense {path.sense!r}")
        lines.append(f"        ({path.pin} {POLARITY[path.sense]} {path.output}) = ({path.rise:.3f}, {path.fall:.3f});")
    lines.append("    endspecify")
    return lines


def expression(function):
    """A Liberty-style function (!, &, |, ^) as a Verilog expression."""
    if not re.fullmatch(r"[A-Za-z0-9_ ()!&|^]+", function):
        raise ValueError(f"can't write the function {function!r} in Verilog")
    return function.replace("!", "~")


def true_rails(supplies) -> tuple[str, str]:
    """The supply and ground pins that a cell's outputs need at true levels.

    A cell with a VSS pin switches its own VGND, so VSS is its true ground.
    """
    ground = TRUE_GROUND if TRUE_GROUND in supplies else GROUND
    if SUPPLY not in supplies or ground not in supplies:
        raise ValueError(f"the supply pins {', '.join(supplies) or 'none'} lack {SUPPLY} or {ground}")
    return SUPPLY, ground


def switch(rail, supply, enable, wake_ns) -> tuple[str, ...]:
    """Lines that join a switch's rail to its supply wake_ns after the enable rises, and release it at once."""
    if not wake_ns > 0:
        raise ValueError(f"a switch needs a wake time above 0 ns, not {wake_ns!r}")
    delay = math.ceil(round(wake_ns * 1000, 6)) / 1000
    return (f"// Close {delay:.3f} ns after {enable} rises, the wake time {wake_ns:g} ns rounded up to the picosecond",
            f"bufif1 #({delay:.3f}, {delay:.3f}, 0) switch ({rail}, {supply}, {enable});")


def write_verilog(name, outputs, inputs, supplies, functions, power_model=(), assigns=None, paths=(), source=""):
    """A module with power pins behind USE_POWER_PINS and one continuous assignment per output.

    paths gives the module path delays of a specify block, and source names the Liberty they come from.
    power_model holds lines that drive the rails from the supplies, for a switch, under USE_POWER_PINS.
    assigns gives an output a Verilog expression of its own, for what a Liberty function can't say.
    Under USE_POWER_PINS every output is X unless the cell's true rails are at 1 and 0, as in the kit's models.
    """
    assigns = assigns or {}
    signals = list(outputs) + list(inputs)
    lines = [
        f"// {name}: generated by python -m gusset build; do not edit",
        *([f"// specify delays from {source}"] if paths else []),
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} (",
    ]
    ports = [f"    {port}" for port in signals]
    powered = [f"    {port}" for port in supplies]
    if ports:
        lines.append(",\n".join(ports))
        lines += ["`ifdef USE_POWER_PINS", "    ," + ",\n    ".join(supplies).lstrip(), "`endif"]
    else:
        lines += ["`ifdef USE_POWER_PINS", ",\n".join(powered), "`endif"]
    lines.append(");")
    lines += [f"    output {port};" for port in outputs]
    lines += [f"    input {port};" for port in inputs]
    lines += ["`ifdef USE_POWER_PINS", *[f"    inout {port};" for port in supplies], "`endif"]
    if power_model:
        lines += ["`ifdef USE_POWER_PINS", *[f"    {line}" for line in power_model], "`endif"]
    values = {output: assigns[output] if output in assigns else expression(functions[output]) for output in outputs}

    # Gate the outputs on the true rails
    if outputs:
        supply, ground = true_rails(supplies)
        lines += ["`ifdef USE_POWER_PINS", f"    wire powered = {supply} === 1'b1 && {ground} === 1'b0;"]
        lines += [f"    assign {output} = powered ? {f'({value})' if '?' in value else value} : 1'bx;"
                  for output, value in values.items()]
        lines.append("`else")
    lines += [f"    assign {output} = {value};" for output, value in values.items()]
    if outputs:
        lines.append("`endif")
    if paths:
        lines += specify(paths)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
