"""Liberty reader and energy table check"""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|(?:(?!/\*|//)[^\s(){};:,"])+',
                   re.DOTALL)


class LibertyError(ValueError):
    """Liberty text that can't be read, or a group or attribute that isn't there."""


@dataclasses.dataclass
class Group:
    """One Liberty group: kind ("cell"), its arguments, attributes and inner groups."""

    kind: str
    args: list[str]
    attributes: dict[str, str] = dataclasses.field(default_factory=dict)
    complex: dict[str, list[list[str]]] = dataclasses.field(default_factory=dict)
    groups: list["Group"] = dataclasses.field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        """Inner groups of a kind, and of a name if given."""
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        """The single inner group of a kind and name."""
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind}({name})" if name is not None else kind
            raise LibertyError(f"{self.kind}({self.name}) has {len(found)} groups {label}, not one")
        return found[0]

    def attribute(self, name: str) -> str:
        """A simple attribute's value, without quotes."""
        if name not in self.attributes:
            raise LibertyError(f"{self.kind}({self.name}) has no attribute {name}")
        return self.attributes[name]

    def number(self, name: str) -> float:
        """A simple attribute read as a number."""
        text = self.attribute(name)
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.kind}({self.name}) {name} is not a number: {text!r}") from None

    def cell(self, name: str) -> "Group":
        return self.one("cell", name)

    def pin(self, name: str) -> "Group":
        return self.one("pin", name)


@dataclasses.dataclass(frozen=True)
class Table:
    """A lookup table: index_1 by rows, index_2 by columns."""

    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def at(self, first: float, second: float | None = None) -> float:
        """The value at two index values, interpolated between points and never past the grid."""
        if not self.index_1:
            raise LibertyError("the table has no index to look up")
        row = _weights(self.index_1, first)
        if not self.index_2:
            return sum(weight * self.values[0][i] for i, weight in row)
        if second is None:
            raise LibertyError("the table has two indexes and only one value was given")
        column = _weights(self.index_2, second)
        return sum(wr * wc * self.values[i][j] for i, wr in row for j, wc in column)


def _weights(index: tuple[float, ...], value: float) -> list[tuple[int, float]]:
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"the index {index} does not rise")
    if len(index) == 1:
        return [(0, 1.0)]
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    upper = next(i for i in range(1, len(index)) if value <= index[i])
    share = (value - index[upper - 1]) / (index[upper] - index[upper - 1])
    return [(upper - 1, 1.0 - share), (upper, share)]


def numbers(text: str) -> tuple[float, ...]:
    """A quoted list of numbers ("0.01, 0.02")."""
    try:
        return tuple(float(part) for part in text.replace(",", " ").split())
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None


def table(group: Group) -> Table:
    """The lookup table that a group such as cell_rise holds."""
    if "values" not in group.complex:
        raise LibertyError(f"{group.kind} has no values")
    rows = tuple(numbers(text) for text in group.complex["values"][0])
    index_1 = numbers(group.complex["index_1"][0][0]) if "index_1" in group.complex else ()
    index_2 = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else ()
    if index_2:
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise LibertyError(f"{group.kind}: the values are not {len(index_1)} by {len(index_2)}")
    elif len(rows) != 1 or (index_1 and len(rows[0]) != len(index_1)):
        raise LibertyError(f"{group.kind}: the values don't fit index_1")
    return Table(index_1, index_2, rows)


def _tokens(text: str) -> list[str]:
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"can't read the text at {text[position:position + 30]!r}")
        token = match.group()
        position = match.end()
        if token.isspace() or token.startswith(("/*", "//", "\\")):
            continue
        tokens.append(token)
    return tokens


def _unquote(token: str) -> str:
    return token[1:-1].replace("\\\n", "").replace('\\"', '"') if token.startswith('"') else token


def parse(text: str) -> Group:
    """The top group (a library) of a Liberty text."""
    tokens = _tokens(text)
    position = 0

    def expect(token: str) -> None:
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "the end"
            raise LibertyError(f"expected {token!r}, found {found!r}")
        position += 1

    def arguments() -> list[str]:
        nonlocal position
        expect("(")
        found = []
        while position < len(tokens) and tokens[position] != ")":
            if tokens[position] != ",":
                found.append(_unquote(tokens[position]))
            position += 1
        expect(")")
        return found

    def body(group: Group) -> None:
        nonlocal position
        expect("{")
        while position < len(tokens) and tokens[position] != "}":
            name = tokens[position]
            position += 1
            if position >= len(tokens):
                break

            # Read a simple attribute
            if tokens[position] == ":":
                position += 1
                if position >= len(tokens):
                    break
                group.attributes[name] = _unquote(tokens[position])
                position += 1
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
                continue

            # Read a complex attribute or an inner group
            found = arguments()
            if position < len(tokens) and tokens[position] == "{":
                inner = Group(name, found)
                body(inner)
                group.groups.append(inner)
            else:
                group.complex.setdefault(name, []).append(found)
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
        expect("}")

    if not tokens:
        raise LibertyError("the text is empty")
    kind = tokens[position]
    position += 1
    top = Group(kind, arguments())
    body(top)
    if position != len(tokens):
        raise LibertyError(f"text follows the end of {kind}({top.name})")
    return top


def read(path: str | Path) -> Group:
    """The library in a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is not there")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# Bounds of the internal energy tables of a gusset library, in pJ. A falling output may read slightly below zero,
# as the charge that the input edge couples back into the supply, which the kit's tables show as well.
ENERGY_FLOOR = -0.010
ENERGY_STEP = 0.005


def energy_tables(library: Group) -> list[tuple[str, Table]]:
    """Every rise_power and fall_power table of a library, each named by cell, pin, related pin and kind.

    A table that can't be read, one with fewer than two entries in either index, or an internal_power group that
    lacks one of its two tables fails.
    """
    found = []
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for group in pin.find("internal_power"):
                related = group.attributes.get("related_pin", "")
                for kind in ("rise_power", "fall_power"):
                    name = f"{cell.name} {pin.name} from {related} {kind}"
                    try:
                        lookup = table(group.one(kind))
                    except LibertyError as error:
                        raise LibertyError(f"{name}: {error}") from None
                    if len(lookup.index_1) < 2 or len(lookup.index_2) < 2:
                        raise LibertyError(f"{name}: a table of {len(lookup.index_1)} by {len(lookup.index_2)} "
                                           "has too few entries to judge each against its neighbours")
                    found.append((name, lookup))
    if not found:
        raise LibertyError(f"library({library.name}) holds no internal energy table")
    return found


def stands_out(values, row: int, column: int, step: float = ENERGY_STEP) -> bool:
    """Whether an entry lies more than step above every neighbour in its row and its column, or below every one.

    An interior entry has two neighbours in its row and two in its column. An entry on an edge of the table has
    only one in the direction that the edge cuts, and is judged against that one, so a corner entry is judged
    against one neighbour in its row and one in its column. An entry between neighbours that lie on both sides
    of it, as on a steep slope, does not stand out.
    """
    value = values[row][column]
    neighbours = [values[row][other] for other in (column - 1, column + 1) if 0 <= other < len(values[row])]
    neighbours += [values[other][column] for other in (row - 1, row + 1) if 0 <= other < len(values)]
    return all(value - other > step for other in neighbours) or all(other - value > step for other in neighbours)


def energy_faults(library: Group) -> list[str]:
    """Every internal energy entry of a library below ENERGY_FLOOR or ENERGY_STEP clear of all its neighbours."""
    faults = []
    for name, lookup in energy_tables(library):
        for row, values in enumerate(lookup.values):
            for column, value in enumerate(values):
                where = f"{name} at {lookup.index_1[row]:g} ns and {lookup.index_2[column]:g} pF"
                if value < ENERGY_FLOOR:
                    faults.append(f"{where} reads {value * 1000:.3f} fJ, below {ENERGY_FLOOR * 1000:g} fJ")
                if stands_out(lookup.values, row, column):
                    faults.append(f"{where} reads {value * 1000:.3f} fJ, more than {ENERGY_STEP * 1000:g} fJ off "
                                  "every neighbour in its row and column")
    return faults


def check_energy(path: str | Path) -> None:
    """Fail on a Liberty file that can't be read or whose internal energy tables hold a fault."""
    faults = energy_faults(read(path))
    if faults:
        raise LibertyError(f"{path}: {len(faults)} faults in the internal energy tables: " + "; ".join(faults))
