"""Characterisation decks"""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from .. import kit
from .logic import Arc, states, when

COMBINED = "sky130A/libs.tech/combined"

# Ports that carry a supply rather than a signal
SUPPLY_PORTS = {"VPWR": "supply", "VPB": "supply", "KAPWR": "supply", "VGND": "ground", "VNB": "ground",
                "VSS": "ground"}

# Thresholds, as shares of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# Timeline in ns. Each run holds one row of the grid (one input transition) and a group of its loads, and the
# inputs of all its copies move together. The kit peer's tables at the same corner size each run: a half
# period holds the input ramp and 2.5 times the peer's slowest delay plus three slews, and the largest time
# step is a sixth of the peer's fastest output slew, so that an edge two thirds as long still spans four steps.
# A group of loads ends where the peer's slew passes eight times that of its first load.
FIRST_EDGE = 0.2
SETTLE_MARGIN = 2.5
SETTLE_FLOOR = 1.0
STEP_SHARE = 1 / 6
GROUP_RATIO = 8.0
GUARD = 0.1

# Runs of a cell with no kit peer take these, in ns
SETTLE = 15.0
STEP = 0.005

# A run is made again with a finer step where an output's 20% to 80% edge is shorter than this many steps,
# the ratio at which slews of 20 ps lie within 0.5 ps of a run at 1 ps
STEPS_PER_EDGE = 4
FINEST_STEP = 0.001

# Input capacitance is read at this grid point (row, column), near a typical edge and load
CAPACITANCE_POINT = (2, 2)


class DeckError(ValueError):
    """A cell, netlist or corner that can't be made into a deck."""


@dataclasses.dataclass(frozen=True)
class Copy:
    """One instance of the cell in the deck, with the point that it measures."""

    number: int
    role: str  # arc, pin or leakage
    pin: str = ""
    output: str = ""
    side: tuple = ()  # (pin, value) pairs held still
    slew: float = 0.0  # ns, 20% to 80%
    load: float = 0.0  # pF
    row: int = -1
    column: int = -1

    @property
    def supply(self) -> str:
        return f"vs{self.number}"

    @property
    def source(self) -> str:
        return f"vin{self.number}"

    @property
    def output_node(self) -> str:
        return f"out{self.number}"


@dataclasses.dataclass(frozen=True)
class Plan:
    """The copies of one cell in one run, and the times at which their inputs move."""

    cell: str
    corner: dict
    index_1: tuple
    index_2: tuple
    arcs: tuple
    copies: tuple
    first_edge: float = FIRST_EDGE
    half_period: float = SETTLE
    step: float = STEP

    @property
    def vdd(self) -> float:
        return float(self.corner["vdd"])

    def ramp(self, slew: float) -> float:
        """The full 0 to 100% time of an input ramp whose 20% to 80% time is slew."""
        return slew / (SLEW_UPPER - SLEW_LOWER)

    def input_crossing(self, copy: Copy, edge: int) -> float:
        """The time in ns at which a copy's input passes the delay threshold on edge 0 (up) or 1 (down)."""
        return self.first_edge + edge * self.half_period + DELAY_THRESHOLD * self.ramp(copy.slew)

    def window(self, edge: int) -> tuple[float, float]:
        """The start and end in ns of the half period that holds an edge.

        The window ends a little before the next edge starts, so that the settled level and the energy that it
        reads are free of the next edge's first step.
        """
        start = self.first_edge + edge * self.half_period
        return start, start + self.half_period - GUARD

    @property
    def stop(self) -> float:
        """The end of the run, a little past the last window so that the window lies inside it."""
        return self.first_edge + 2 * self.half_period + self.first_edge


def ports(netlist: str | Path, cell: str) -> list[str]:
    """The ports of the cell's subcircuit in an extracted netlist, in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"{netlist} is not there; run `signoff extract` for {cell} first")
    text = netlist.read_text()
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise DeckError(f"{netlist} defines the subcircuit {cell} {len(found)} times, not once")
    return found[0].split()


@dataclasses.dataclass(frozen=True)
class Guide:
    """The kit peer's figures at each grid point, in ns: the time for an output to settle, and its fastest slew."""

    settle: tuple  # rows of delay plus three slews, the largest over the peer's arcs and edges
    fastest: tuple  # rows of the least slew over the peer's arcs and edges


def groups(guide: Guide | None, row: int, columns: int) -> list[tuple[int, ...]]:
    """The load columns of a row, in groups whose peer slews lie within GROUP_RATIO of the group's first."""
    if guide is None:
        return [tuple(range(columns))]
    found, current = [], [0]
    for column in range(1, columns):
        if guide.fastest[row][column] > GROUP_RATIO * guide.fastest[row][current[0]]:
            found.append(tuple(current))
            current = []
        current.append(column)
    found.append(tuple(current))
    return found


def timing(slew: float, guide: Guide | None, row: int, columns: tuple[int, ...], stretch: float = 1.0,
           step: float | None = None) -> tuple[float, float]:
    """The half period and largest time step in ns of a run of one row and a group of its loads."""
    ramp = slew / (SLEW_UPPER - SLEW_LOWER)
    if guide is None:
        return stretch * (ramp + SETTLE), step if step is not None else STEP
    settle = max(SETTLE_FLOOR, SETTLE_MARGIN * max(guide.settle[row][column] for column in columns))
    fastest = min(guide.fastest[row][column] for column in columns)
    return stretch * (ramp + settle), step if step is not None else max(FINEST_STEP, STEP_SHARE * fastest)


def capacitance_point(index_1, index_2) -> tuple[int, int]:
    """CAPACITANCE_POINT, or the grid's last row or column where the grid is smaller."""
    return min(CAPACITANCE_POINT[0], len(index_1) - 1), min(CAPACITANCE_POINT[1], len(index_2) - 1)


def plans(cell: str, corner: dict, arcs: list[Arc], inputs: list[str], index_1, index_2, guide: Guide | None = None,
          stretch: float = 1.0, steps: dict | None = None) -> dict[tuple[int, int], Plan]:
    """The runs of a cell at a corner by (row, group), with a copy for every point of every arc in every side state.

    The run of the capacitance point also holds a copy for each pin that moves no output, and the first run of a
    cell with outputs a copy for each input state, whose supply current at the operating point is its leakage and
    the static draw that every edge's energy leaves out. A switch's own leakage depends on its virtual rail, so its
    bench gives that figure instead.
    """
    found = {}
    moved = {arc.pin for arc in arcs}
    point = capacitance_point(index_1, index_2)
    for row, slew in enumerate(index_1):
        for group, columns in enumerate(groups(guide, row, len(index_2))):
            copies = []

            def add(**fields):
                copies.append(Copy(number=len(copies), **fields))

            for arc in arcs:
                for side in arc.sides:
                    for column in columns:
                        add(role="arc", pin=arc.pin, output=arc.output, side=side, slew=slew, load=index_2[column],
                            row=row, column=column)
            if row == point[0] and point[1] in columns:
                for pin in inputs:
                    if pin not in moved:
                        others = tuple((name, 0) for name in inputs if name != pin)
                        add(role="pin", pin=pin, side=others, slew=slew, load=0.0, row=row, column=point[1])
            if (row, group) == (0, 0) and arcs:
                for state in states(list(inputs)):
                    add(role="leakage", side=tuple(state.items()))
            if copies:
                half, step = timing(slew, guide, row, columns, stretch, (steps or {}).get((row, group)))
                found[(row, group)] = Plan(cell, corner, tuple(index_1), tuple(index_2), tuple(arcs), tuple(copies),
                                           half_period=half, step=step)
    return found


def models(corner: dict) -> str:
    """The kit's combined model files for a corner's process, resistance and capacitance."""
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    for name, value in (("res", res), ("cap", cap)):
        if value not in ("nom", "high", "low"):
            raise DeckError(f"corner {corner['name']}: {name} = {value!r} is not nom, high or low")
    base = kit.pdk_file(COMBINED, DeckError)
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    lines = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
                                                          ("corner_factor", 1), ("process_mc_factor", 1),
                                                          ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                             "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
              f"rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice"]
    for name in files:
        path = base / name
        if not path.is_file():
            raise DeckError(f"the kit has no {path} for corner {corner['name']}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def _pwl(slew: float, plan: Plan) -> str:
    ramp = plan.ramp(slew)
    first, second = plan.first_edge, plan.first_edge + plan.half_period
    points = [(0, 0), (first, 0), (first + ramp, plan.vdd), (second, plan.vdd), (second + ramp, 0)]
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def deck(plan: Plan, netlist: str | Path, options: str) -> str:
    """An ngspice deck of every copy, with a control block that prints leakage and writes the waveforms."""
    order = ports(netlist, plan.cell)
    signals = {copy.pin for copy in plan.copies if copy.pin} | {pin for copy in plan.copies for pin, _ in copy.side}
    signals |= {arc.output for arc in plan.arcs}
    for port in order:
        if port not in signals and port not in SUPPLY_PORTS:
            raise DeckError(f"{plan.cell} has a port {port} that is neither a known supply nor a pin of its function")

    corner = plan.corner
    lines = [f"* {plan.cell} at {corner['name']}, every table point side by side", models(corner),
             f".option {options}", f".temp {corner['temp']}", f'.include "{Path(netlist).resolve()}"',
             f"vhigh high 0 {plan.vdd}"]

    # Write each copy with its own supply
    for copy in plan.copies:
        nodes = []
        side = dict(copy.side)
        for port in order:
            if SUPPLY_PORTS.get(port) == "supply":
                nodes.append(f"s{copy.number}")
            elif SUPPLY_PORTS.get(port) == "ground":
                nodes.append("0")
            elif port == copy.pin:
                nodes.append(f"in{copy.number}")
            elif port in side:
                nodes.append("high" if side[port] else "0")
            else:
                nodes.append(f"out{copy.number}_{port.lower()}")
        lines.append(f"{copy.supply} s{copy.number} 0 {plan.vdd}")
        lines.append(f"x{copy.number} {' '.join(nodes)} {plan.cell}")
        if copy.role in ("arc", "pin"):
            lines.append(f"{copy.source} in{copy.number} 0 {_pwl(copy.slew, plan)}")
        if copy.role == "arc":
            lines.append(f"cl{copy.number} out{copy.number}_{copy.output.lower()} 0 {copy.load:.6g}p")

    # Print leakage at the operating point, then run the edges and keep the waveforms
    leakage = [copy for copy in plan.copies if copy.role == "leakage"]
    moving = [copy for copy in plan.copies if copy.role in ("arc", "pin")]
    vectors = []
    for copy in moving:
        if copy.role == "arc":
            vectors += [f"v(out{copy.number}_{copy.output.lower()})", f"i({copy.supply})"]
        vectors.append(f"i({copy.source})")
    lines += [".control", "op"]
    lines += [f"print i({copy.supply})" for copy in leakage]
    lines += [f"tran {plan.step:.6g}n {plan.stop:.6g}n", "set filetype=binary", "write tran.raw " + " ".join(vectors), ".endc",
              ".end", ""]
    return "\n".join(lines)


def describe(copy: Copy) -> str:
    """A copy in words, for errors."""
    if copy.role == "leakage":
        return f"leakage copy {copy.number} ({when(dict(copy.side))})"
    side = when(dict(copy.side)) if copy.side else "no side pins"
    return f"{copy.role} copy {copy.number} ({copy.pin}, {side}, {copy.slew:g} ns, {copy.load:g} pF)"
