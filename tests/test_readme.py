"""The README's cell table against the Liberty"""

from pathlib import Path

import pytest

from gusset import kit, liberty
from gusset.cells import CELLS
from gusset.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
SECTION = "### Beside the kit"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
LOADS = (0.002, 0.010)


def table_rows(text: str) -> dict[str, list[str]]:
    """The rows of the first table after the section heading, by their first column."""
    if SECTION not in text:
        raise ValueError(f"the README has no section {SECTION!r}")
    rows = {}
    for line in text.split(SECTION, 1)[1].splitlines():
        if line.startswith("#"):
            break
        if line.startswith("|") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            rows[cells[0]] = cells
    if not rows:
        raise ValueError(f"the section {SECTION!r} has no table")
    return rows


@pytest.fixture(scope="module")
def libraries():
    own = ROOT / "lib/gusset__tt_025C_1v80.lib"
    if not own.is_file():
        pytest.fail(f"{own} is missing; run `make` first")
    return liberty.read(own), liberty.read(kit.pdk_file(KIT_LIBERTY))


def expected(name: str, own, peer) -> list[str]:
    entry = CELLS[name]
    cell, kit_cell = own.cell(name), peer.cell(entry.kit_peer)
    return [name.removeprefix("gusset__"), f"{cell.number('area'):.2f}",
            *[f"{datasheet.slowest_delay(cell, load):.1f}" for load in LOADS],
            entry.kit_peer, f"{kit_cell.number('area'):.2f}",
            *[f"{datasheet.slowest_delay(kit_cell, load):.1f}" for load in LOADS]]


def test_table_rows_of_every_logic_cell(libraries):
    print("README rows against lib/gusset__tt_025C_1v80.lib and the kit's tt Liberty")
    rows = table_rows((ROOT / "README.md").read_text())
    for name, entry in CELLS.items():
        if not entry.functions:
            continue
        short = name.removeprefix("gusset__")
        assert short in rows, f"the README's table has no row for {short}"
        assert rows[short] == expected(name, *libraries), short


def test_table_reader_refuses_a_missing_section_or_table():
    with pytest.raises(ValueError, match="no section"):
        table_rows("# gusset\n")
    with pytest.raises(ValueError, match="no table"):
        table_rows(f"{SECTION}\n\nText only.\n\n## Next\n| a | b |\n")
