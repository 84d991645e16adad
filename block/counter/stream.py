"""Counter layout stream"""

import argparse
import os
import sys

import pya

# GDS layers of li1 to met5, and the datatypes of drawn shapes and pins
METALS = (67, 68, 69, 70, 71, 72)
DRAWN_DATATYPE = 20
PIN_DATATYPE = 16


def technology(lefs, path):
    """Write the flow's KLayout technology for SKY130 with the block's LEF files and no region layer."""
    tech = pya.Technology()
    tech.load(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyt"))
    options = tech.load_layout_options
    config = options.lefdef_config
    config.produce_regions = False
    config.lef_files = lefs
    config.read_lef_with_def = False
    tech.load_layout_options = options
    tech.save(path)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    args = parser.parse_args()

    # Stream with the flow's merge step, which reads the DEF and puts the cells' own GDS under it
    sys.path.insert(0, os.path.join(os.environ["FLOW_HOME"], "util"))
    from def2stream import merge_gds

    for path in args.lef + args.gds + [args.def_file]:
        if not os.path.isfile(path):
            raise SystemExit(f"stream: {path} is missing")
    tech = technology([os.path.abspath(path) for path in args.lef], os.path.splitext(args.out)[0] + ".lyt")
    print(f"stream: {args.def_file} with {len(args.gds)} GDS files to {args.out}")
    errors = merge_gds(pya, tech, "", args.def_file, "counter", " ".join(args.gds), "", args.out)
    if errors:
        raise SystemExit(f"stream: {errors} errors")

    # Draw each pin on its metal as well. The flow writes a pin on the pin purpose alone, and its label can sit
    # past the end of the routed wire, where an extractor that reads only drawn metal finds no net under it.
    layout = pya.Layout()
    layout.read(args.out)
    top = layout.top_cell()
    drawn = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE or info.layer not in METALS:
            continue
        target = layout.layer(info.layer, DRAWN_DATATYPE)
        for shape in top.shapes(index).each():
            top.shapes(target).insert(shape)
            drawn += 1
    layout.write(args.out)
    print(f"stream: drew {drawn} pin shapes on their metal")


if __name__ == "__main__":
    main()
