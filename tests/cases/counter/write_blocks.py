"""Footer-gated test blocks"""

import sys
from pathlib import Path

SITE = 460
ROW = 2720
MARGIN_X = 2760
MARGIN_Y = 2720
FOOTER_SITES = 14
WIDTHS = {"gusset__inv_1": 4, "gusset__nand2_1": 5, "gusset__fill_2": 2, "gusset__clamp0_1": 9,
          "sky130_fd_sc_hd__dfrtp_1": 20}
HEADER = "# Written for tests/test_floorplan.py by tests/cases/counter/write_blocks.py; do not edit.\n"


def x_of(site):
    return MARGIN_X + site * SITE


def y_of(edge):
    return MARGIN_Y + edge * ROW


def orient(row):
    return "FS" if row % 2 else "N"


def layout(regions, always_on=(), strap_cut=(), least_width=48):
    """The DEF text of a block whose footer-gated regions each start on an odd row.

    regions: (first row, cells), cells a list of masters for the region's rows. always_on: (row, site, master).
    strap_cut: tap columns, by index, that get no met2 strap."""
    rows = max(first for first, _ in regions) + 5
    width = least_width
    while True:
        placement = plan(regions, always_on, width)
        if placement is not None:
            break
        width += 4
    components, columns, footers = placement
    core_right = x_of(width)
    strap_x = core_right + 1380 + 230
    top = y_of(rows)
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN counter ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {core_right + MARGIN_X} {top + MARGIN_Y} ) ;",
    ]

    # Write the rows
    for row in range(rows):
        lines.append(f"ROW ROW_{row} unithd {MARGIN_X} {y_of(row)} {orient(row)} DO {width} BY 1 STEP {SITE} 0 ;")
    for name, site, row in footers:
        lines.append(f"ROW switch_{row}_{site} gusset_switch {x_of(site)} {y_of(row)} N "
                     f"DO {FOOTER_SITES} BY 1 STEP {SITE} 0 ;")
    lines.append(f"REGIONS {len(regions)} ;")
    for index, (first, _) in enumerate(regions):
        lines.append(f"    - GATED_{index} ( {MARGIN_X} {y_of(first)} ) ( {core_right} {y_of(first + 4)} ) ;")
    lines.append("END REGIONS")

    # List the components
    lines.append(f"COMPONENTS {len(components)} ;")
    for name, master, site, row in components:
        lines.append(f"    - {name} {master} + FIXED ( {x_of(site)} {y_of(row)} ) {orient(row)} ;")
    lines.append("END COMPONENTS")

    # Put the VSS pin under the right margin strap
    lines += ["PINS 1 ;", "    - VSS + NET VSS + DIRECTION INOUT + USE GROUND", "      + PORT",
              "        + LAYER met2 ( -230 -500 ) ( 230 500 )", f"        + FIXED ( {strap_x} 500 ) N ;", "END PINS"]

    # Draw the supply wiring
    gated_edges = {first + offset: index for index, (first, _) in enumerate(regions) for offset in (1, 3)}
    vss_edges = [edge for edge in range(0, rows + 1, 2) if edge not in gated_edges]
    kit_taps = [name for name, master, _, _ in components if master == "sky130_fd_sc_hd__tapvpwrvgnd_1"]
    connections = ["( PIN VSS )", "( * VNB )", "( * VSS )"] + [f"( {name} VGND )" for name in kit_taps]
    wires = []
    for index, column in enumerate(columns):
        x = x_of(column) + 230
        breaks = sorted(row for _, site, row in footers if site + 2 == column)
        spans, bottom = [], y_of(0)
        for row in breaks:
            spans.append((bottom, y_of(row)))
            bottom = y_of(row + 2)
        spans.append((bottom, top))
        for edge in vss_edges:
            wires.append(f"met1 0 + SHAPE STRIPE ( {x} {y_of(edge)} ) M1M2_PR")
        if index not in strap_cut:
            wires += [f"met2 260 + SHAPE STRIPE ( {x} {y1} ) ( {x} {y2} )" for y1, y2 in spans]
    for edge in vss_edges:
        wires.append(f"met1 0 + SHAPE STRIPE ( {strap_x} {y_of(edge)} ) M1M2_PR")
    wires.append(f"met2 460 + SHAPE STRIPE ( {strap_x} 0 ) ( {strap_x} {top + 240} )")
    wires += [f"met1 480 + SHAPE FOLLOWPIN ( {MARGIN_X} {y_of(edge)} ) ( {strap_x + 230} {y_of(edge)} )"
              for edge in vss_edges]
    lines.append(f"SPECIALNETS {1 + len(regions)} ;")
    lines.append(f"    - VSS {' '.join(connections)} + USE GROUND")
    lines.append("      + ROUTED " + "\n      NEW ".join(wires) + " ;")
    for index, (first, _) in enumerate(regions):
        names = [name for name, _, row in footers if first <= row < first + 4]
        lines.append(f"    - VGND_GATED_{index} {' '.join(f'( {name} VGND )' for name in names)} + USE GROUND")
        rails = [f"met1 480 + SHAPE FOLLOWPIN ( {MARGIN_X} {y_of(edge)} ) ( {core_right} {y_of(edge)} )"
                 for edge in (first + 1, first + 3)]
        lines.append("      + ROUTED " + "\n      NEW ".join(rails) + " ;")
    lines += ["END SPECIALNETS", "END DESIGN", ""]
    return "\n".join(lines)


def plan(regions, always_on, width):
    """Components, tap columns and footers at a row width in sites, or None where the cells do not fit."""
    rows = max(first for first, _ in regions) + 5
    column = width // 2
    columns = [0, column, width - 1]
    gated_rows = {first + offset for first, _ in regions for offset in range(4)}
    components, footers, taken = [], [], set()

    # Place a footer in each region's inner row pair, two sites left of the middle column
    for first, _ in regions:
        name = f"footer_{first + 1}_{column - 2}"
        footers.append((name, column - 2, first + 1))
        components.append((name, "gusset__footer_x8", column - 2, first + 1))
        taken |= {(row, site) for row in (first + 1, first + 2)
                  for site in range(column - 2, column - 2 + FOOTER_SITES)}

    # Place a tap in every free row of every column
    for row in range(rows):
        for site in columns:
            if (row, site) not in taken:
                master = "gusset__tap_vgnd" if row in gated_rows else "sky130_fd_sc_hd__tapvpwrvgnd_1"
                components.append((f"tap_{row}_{site}", master, site, row))
                taken.add((row, site))

    # Pack each region's cells into its rows, then the always-on cells where they are asked for
    counts = {}
    for first, cells in regions:
        queue = list(cells)
        for row in range(first, first + 4):
            site = 0
            while queue and site < width:
                master = queue[0]
                span = {(row, site + k) for k in range(WIDTHS[master])}
                if site + WIDTHS[master] <= width and not span & taken:
                    stem = master.split("__")[1]
                    counts[stem] = counts.get(stem, -1) + 1
                    components.append((f"next_{stem}_{counts[stem]}", master, site, row))
                    taken |= span
                    queue.pop(0)
                site += 1
        if queue:
            return None
    for row, site, master in always_on:
        span = {(row, site + k) for k in range(WIDTHS[master])}
        if span & taken:
            raise ValueError(f"{master} at row {row} site {site} overlaps a placed cell")
        stem = master.split("__")[1]
        counts[stem] = counts.get(stem, -1) + 1
        components.append((f"{stem}_{counts[stem]}", master, site, row))
        taken |= span
    return components, columns, footers


SMALL = ["gusset__inv_1"] * 5 + ["gusset__nand2_1"] * 3 + ["gusset__fill_2"] * 4
SMALL_ALWAYS_ON = [(0, 1, "sky130_fd_sc_hd__dfrtp_1"), (5, 1, "gusset__clamp0_1")]

CASES = {
    "footer_block": ("One footer, eight logic cells, four fill cells, three tap columns, each strapped to VSS",
                     dict(regions=[(1, SMALL)], always_on=SMALL_ALWAYS_ON)),
    "strap_cut": ("The footer block with the first tap column's met2 strap left out",
                  dict(regions=[(1, SMALL)], always_on=SMALL_ALWAYS_ON, strap_cut=(0,))),
    "unfed_inverter": ("The footer block with one more inverter in the always-on row above the region",
                       dict(regions=[(1, SMALL)], always_on=SMALL_ALWAYS_ON + [(5, 10, "gusset__inv_1")])),
    "rated": ("One footer serving 192 inverters, the rated block",
              dict(regions=[(1, ["gusset__inv_1"] * 192)])),
    "rated_plus_one": ("One footer serving 193 inverters, one past the rated block",
                       dict(regions=[(1, ["gusset__inv_1"] * 193)])),
    "lower_region_heavier": ("Two regions of one footer each, five inverters in the lower and three in the upper",
                             dict(regions=[(1, ["gusset__inv_1"] * 5), (7, ["gusset__inv_1"] * 3)])),
    "upper_region_heavier": ("Two regions of one footer each, three inverters in the lower and five in the upper",
                             dict(regions=[(1, ["gusset__inv_1"] * 3), (7, ["gusset__inv_1"] * 5)])),
}


def write(folder):
    """Write each case's DEF: a small routed block with tap columns, footers, VSS straps and a VSS pin laid as
    block/counter/floorplan.tcl lays them, with one thing to find. Run python tests/cases/counter/write_blocks.py
    [FOLDER], which writes beside itself unless given a folder."""
    folder = Path(folder)
    for name, (about, settings) in CASES.items():
        path = folder / f"{name}.def"
        path.write_text(HEADER + f"# {about}\n" + layout(**settings))
        print(f"wrote {path}")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
