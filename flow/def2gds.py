"""Streams the routed DEF to GDS, with each cell's own GDS from build/gds in place of its LEF.

Run with a Python that has the klayout module:
    python flow/def2gds.py DEF GDS TOP LEF... -- CELL_GDS...
"""
import sys

import klayout.db as db

# LEF/DEF layer and purpose to the kit's GDS layer/datatype
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}


def layer_map():
    entries = []
    for name, layer in METALS.items():
        entries += [f"{name} : {layer}/20", f"{name}.pin : {layer}/16", f"{name}.label : {layer}/5"]
    for name, layer in CUTS.items():
        entries.append(f"{name} : {layer}/44")
    return db.LayerMap.from_string("\n".join(entries))


def options(lefs, cell_gds):
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = lefs
    config.macro_resolution_mode = 2
    config.macro_layout_files = cell_gds
    config.layer_map = layer_map()
    config.create_other_layers = False
    config.dbu = 0.001

    for purpose in ("routing", "special_routing", "via_geometry"):
        setattr(config, f"produce_{purpose}", True)
        setattr(config, f"{purpose}_suffix", "")
    config.produce_pins = True
    config.pins_suffix = ".pin"
    config.produce_lef_pins = False
    config.produce_labels = True
    config.labels_suffix = ".label"
    config.produce_lef_labels = False
    config.produce_net_names = False
    config.produce_inst_names = False
    config.produce_cell_outlines = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_fills = False

    load = db.LoadLayoutOptions()
    load.lefdef_config = config
    return load


def main(argv):
    if "--" not in argv or len(argv) < 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    split = argv.index("--")
    (def_path, gds_path, top), lefs, cell_gds = argv[:3], argv[3:split], argv[split + 1:]
    if not lefs or not cell_gds:
        print("def2gds: give the LEF files and the cells' GDS files", file=sys.stderr)
        return 2

    layout = db.Layout()
    layout.read(def_path, options(lefs, cell_gds))
    cell = layout.cell(top)
    if cell is None:
        print(f"def2gds: {def_path} holds no cell {top}", file=sys.stderr)
        return 1
    layout.write(gds_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
