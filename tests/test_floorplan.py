"""Counter floorplan and placement"""

import os
import subprocess
import tempfile
from pathlib import Path

import pytest

from gusset import block
from gusset.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "counter"
SCRIPTS = ROOT / "block" / "counter"
ROUTED = ROOT / "build" / "block" / "counter.def"
NETLIST = ROOT / "build" / "block" / "counter" / "counter.v"
REPORT = ROOT / "build" / "signoff" / "gusset" / "report.json"
FIGURES = ROOT / "build" / "block" / "counter" / "figures.txt"
GUIDE = ROOT / "doc" / "counter.rst"
ROW_HEIGHT = 2720
FOOTER_WIDTH = 6440


def tcl(script):
    """Run a few lines of Tcl after the floorplan's parameters and its floor, and return what they print."""
    source = f"source {SCRIPTS / 'config.tcl'}\nsource {SCRIPTS / 'floor.tcl'}\n{script}\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as file:
        file.write(source)
        file.flush()
        result = subprocess.run(["tclsh", file.name], capture_output=True, text=True, timeout=60)
    if result.returncode:
        raise AssertionError(f"tclsh failed: {result.stderr.strip()}")
    return result.stdout.strip()


def config(name):
    return tcl(f"puts ${name}")


def routed():
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} is missing; make counter writes it")
    return block.read_def(ROUTED)


# Footer floor

@pytest.mark.parametrize("gated, rated, floor", [(0, 192, 0), (1, 192, 1), (192, 192, 1), (193, 192, 2),
                                                 (384, 192, 2), (385, 192, 3), (49, 48, 2), (48, 49, 1)])
def test_footer_floor(gated, rated, floor):
    print(f"floor of {gated} cells at {rated} a footer")
    assert tcl(f"puts [footer_floor {gated} {rated}]") == str(floor)


@pytest.mark.parametrize("gated, rated", [("x", 192), (-1, 192), (49, 0), (49, -3), (49, "1.5"), ("", 192)])
def test_footer_floor_refuses_garbled_counts(gated, rated):
    print(f"floor of '{gated}' cells at '{rated}' a footer")
    with pytest.raises(AssertionError, match="footer_floor"):
        tcl(f"puts [footer_floor {{{gated}}} {{{rated}}}]")


# The floorplan stops when 49 gated cells exceed the footers' rating: 48 a footer must stop one footer, 49 not.
@pytest.mark.parametrize("footers, rated, passes", [(0, None, False), (1, None, True), (1, 48, False), (1, 49, True)])
def test_floorplan_holds_the_floor(tmp_path, footers, rated, passes):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make synth writes it")
    print(f"floorplan with {footers} footers rated at {rated or 'the configured'} cells")
    environment = dict(os.environ, BLOCK_BUILD=str(tmp_path), FOOTERS=str(footers), NETLIST=str(NETLIST))
    environment.pop("RATED_CELLS", None)
    if rated is not None:
        environment["RATED_CELLS"] = str(rated)
    result = subprocess.run(["openroad", "-exit", "-no_init", str(SCRIPTS / "floorplan.tcl")], env=environment,
                            capture_output=True, text=True, timeout=300, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert (result.returncode == 0) == passes, output[-2000:]
    assert ("more than" in output) != passes
    assert (tmp_path / "floorplan.odb").is_file() == passes
    if rated is not None:
        assert f"rated block {rated}," in output


def test_rated_block_is_the_signed_off_one():
    report = datasheet.read_report(REPORT)
    figure = report.figures.get("spec.footer_x8_rated_cells")
    if figure is None:
        pytest.fail(f"{REPORT} has no figure spec.footer_x8_rated_cells")
    print(f"floorplan rates {config('rated_cells')} cells a footer, sign-off {figure:g}")
    assert int(config("rated_cells")) == figure


# DEF reader

def test_clean_case_has_nothing_misplaced():
    design = block.read_def(CASES / "clean.def")
    assert len(design.components) == 9 and design.regions == {"GATED": [(2760, 5440, 11960, 16320)]}
    assert block.misplaced(design) == []


@pytest.mark.parametrize("case, culprit", [("kit_fill_in_gated_row", "FILL_2_12"), ("gusset_fill_outside", "GATED_FILL_0_9"),
                                           ("clamp_in_gated_row", "c1"), ("inverter_on_edge", "next_inv_1"),
                                           ("unknown_master", "x0")])
def test_misplaced_cells_are_found(case, culprit):
    print(f"case {case}")
    found = block.misplaced(block.read_def(CASES / f"{case}.def"))
    assert [line.split(":")[0] for line in found] == [culprit]


@pytest.mark.parametrize("case, message", [("unplaced_component", "unplaced or unreadable"),
                                           ("count_mismatch", "declares 10 entries and holds 9"),
                                           ("no_region", "no REGIONS section"), ("missing", "is not there")])
def test_unreadable_cases_fail(case, message):
    print(f"case {case}")
    with pytest.raises(block.BlockError, match=message):
        block.read_def(CASES / f"{case}.def")


def test_garbled_row_fails(tmp_path):
    text = (CASES / "clean.def").read_text().replace("STEP 460 0 ;", "STEP 460 ;", 1)
    (tmp_path / "garbled.def").write_text(text)
    with pytest.raises(block.BlockError, match="unreadable row"):
        block.read_def(tmp_path / "garbled.def")


def test_missing_region_name_fails():
    with pytest.raises(block.BlockError, match="no region OTHER"):
        block.misplaced(block.read_def(CASES / "clean.def"), region="OTHER")


def test_read_def_refuses_a_block_without_rows():
    with pytest.raises(block.BlockError, match="no ROW statement"):
        block.read_def(CASES / "no_row.def")


@pytest.mark.parametrize("case", ["stacked_region", "stacked_region_reversed"])
def test_region_of_stacked_boxes_spans_both(case):
    design = block.read_def(CASES / f"{case}.def")
    print(f"case {case}: region GATED of boxes {design.regions['GATED']}")
    assert len(design.regions["GATED"]) == 2
    assert block.region_span(design, "GATED") == (5440, 16320)
    assert block.misplaced(design) == []


def test_region_with_a_gap_fails():
    design = block.read_def(CASES / "region_gap.def")
    with pytest.raises(block.BlockError, match="gap from y 8160 to 10880"):
        block.region_span(design, "GATED")


# Routed block

def test_routed_cells_stand_on_their_side_of_the_region():
    design = routed()
    print(f"{len(design.components)} components in {ROUTED}")
    assert block.misplaced(design) == []


def test_routed_footers_stand_in_the_inner_row_pair():
    design = routed()
    bottom, top = block.region_span(design, "GATED")
    footers = [component for component in design.components if component.master == "gusset__footer_x8"]
    print(f"{len(footers)} footers, region {bottom} to {top}")
    assert top - bottom == 4 * ROW_HEIGHT
    assert len(footers) == int(config("footers"))
    assert all(footer.y == bottom + ROW_HEIGHT and footer.orient == "N" for footer in footers)


def test_routed_tap_columns_keep_the_tap_distance():
    design = routed()
    pitch = float(config("tap_pitch")) * design.units
    rows = [row for row in design.rows.values() if row[0] == "unithd"]
    left, right = rows[0][1], rows[0][1] + rows[0][4] * rows[0][5]
    taps, footers = {}, []
    for component in design.components:
        if component.master in ("gusset__tap_vgnd", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
            taps.setdefault(component.y, set()).add(component.x)
        elif component.master == "gusset__footer_x8":
            footers.append(component)
    columns = sorted(set.union(*taps.values()))
    gaps = [b - a for a, b in zip([left] + columns, columns + [right - 460])]
    print(f"tap columns at {columns}, {len(footers)} footers")
    assert len(columns) >= 2 and max(gaps) <= pitch

    # Find a tap in every row of every column, or a footer over it
    for site, x, y, orient, count, step in rows:
        for column in columns:
            covered = any(footer.x <= column < footer.x + FOOTER_WIDTH and footer.y <= y < footer.y + 2 * ROW_HEIGHT
                          for footer in footers)
            assert column in taps.get(y, set()) or covered, f"no tap at {column} in the row at {y}"


# Figures

def test_figures_reader(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("# generated\ndie_area_um2 1475.2\nfooters 2\n")
    assert block.read_figures(path) == {"die_area_um2": 1475.2, "footers": 2.0}
    for text, message in [("footers two\n", "unreadable figure"), ("footers 2 3\n", "unreadable figure"),
                          ("# generated\n", "holds no figure")]:
        path.write_text(text)
        with pytest.raises(block.BlockError, match=message):
            block.read_figures(path)
    with pytest.raises(block.BlockError, match="is not there"):
        block.read_figures(tmp_path / "missing.txt")


def test_guide_gives_the_block_figures():
    figures = block.read_figures(FIGURES)
    guide = " ".join(GUIDE.read_text().split())
    expected = [
        f"{figures['die_width_um']:.2f} by {figures['die_height_um']:.2f} um, {figures['die_area_um2']:.1f} um2",
        f"Core, seven rows - {figures['core_area_um2']:.1f} um2",
        f"{figures['gated_cells']:.0f} cells, {figures['gated_area_um2']:.1f} um2",
        f"{figures['footers']:.0f} footer_x8, {figures['footer_area_um2']:.1f} um2",
        f"Footer area over gated logic area - {figures['footer_share_pct']:.1f}%",
        f"Gated cells per footer - {figures['cells_per_footer']:.1f}",
        f"tap_vgnd - {figures['tap_vgnd_cells']:.0f} cells, {figures['tap_vgnd_area_um2']:.1f} um2",
        f"{figures['always_on_cells']:.0f} cells, {figures['always_on_area_um2']:.1f} um2",
    ]
    for text in expected:
        print(f"guide gives '{text}'")
        assert text in guide

