# =============================================================================
# build.py : writes a test cell's GDS, views and matched groups
# =============================================================================

import json
import os

from gmcells import kit, netlist


def write_cell(primitive, out_dir, note=""):
    """Draws one primitive as a top cell and writes every file of its test cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    cell = layout.create_cell(primitive.name)
    primitive.draw(layout, cell)

    paths = {kind: os.path.join(out_dir, kind, primitive.name + "." + kind)
             for kind in ("gds", "spice", "cdl", "json")}
    for path in paths.values():
        os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(paths["gds"])
    netlist.write_views(primitive.name, primitive.ports, primitive.devices,
                        paths["spice"], paths["cdl"], note)
    with open(paths["json"], "w") as handle:
        json.dump({"cell": primitive.name, "groups": primitive.groups,
                   "matched": primitive.matched, "rings": primitive.rings},
                  handle, indent=1)
        handle.write("\n")
    return paths
