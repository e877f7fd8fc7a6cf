"""Write test layouts from one kit cell: flattened under a new name, turned and moved,
with its first tap shape shifted by 5 nm inside the same bounding box, and an
n-well alone.

    python3 variants.py KIT.gds CELL OUT_DIR
"""

import os
import sys

import klayout.db as db

kit, name, out = sys.argv[1:4]
source = db.Layout()
source.read(kit)
cell = source.cell(name)
if cell is None:
    sys.exit(f"no cell {name} in {kit}")


def write(file_name, transform, shift_one=False):
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("copy_" + os.path.splitext(file_name)[0])
    tap = source.find_layer(65, 44)
    for index in source.layer_indices():
        info = source.get_info(index)
        target = layout.layer(info)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if shift_one and index == tap:
            polygons = list(region.each())
            moved = polygons[0].moved(5, 0)
            region = db.Region(polygons[1:]) + db.Region(moved)
        top.shapes(target).insert(region.transformed(transform))
    layout.write(os.path.join(out, file_name))


write("same.gds", db.Trans(0, False, 0, 0))
write("turned.gds", db.Trans(1, True, 12345, -6789))
write("shifted.gds", db.Trans(0, False, 0, 0), shift_one=True)

# A layout with an n-well alone, which has none of the compared layers
layout = db.Layout()
layout.dbu = source.dbu
layout.create_cell("well_only").shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 1000, 1000))
layout.write(os.path.join(out, "well_only.gds"))
