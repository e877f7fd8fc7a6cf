"""Compare cells with no device against every cell of the kit's libraries.

signoff's original check leaves out cells with no device, so this stands in for the
guard rings. A cell equals a kit cell when its diffusion, tap, poly and metal 1 are
the same shapes after one of the eight turns and flips and a shift. Kit cells are
first sorted out by the size of those layers' bounding box.

    python3 cells/original.py KIT_ROOT CELL.gds ...

KIT_ROOT holds libs.ref/*/gds/*.gds. The run ends with "original: N cells, none
equals a kit cell" and exit 0, or names every equal pair and exits 1. A missing or
unreadable file, or a kit with no library, stops the run with exit 2.
"""

import glob
import os
import sys

import klayout.db as db

# GDS layers of diffusion, tap, poly and metal 1
LAYERS = [(65, 20), (65, 44), (66, 20), (68, 20)]

TURNS = [
    db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270,
    db.Trans.M0, db.Trans.M45, db.Trans.M90, db.Trans.M135,
]


class Unreadable(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise Unreadable(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path} is not a readable GDS: {error}")
    return layout


def layer_indices(layout):
    return [layout.find_layer(layer, datatype) for layer, datatype in LAYERS]


def footprint(layout, cell, indices):
    """Bounding box of the compared layers, in database units, or None."""
    box = db.Box()
    for index in indices:
        if index is not None:
            box += cell.bbox_per_layer(index)
    return None if box.empty() else box


def regions(layout, cell, indices, dbu):
    """The compared layers as regions in nanometres, in LAYERS order."""
    scale = db.ICplxTrans(layout.dbu / dbu)
    result = []
    for index in indices:
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index)).transformed(scale)
        result.append(region.merged())
    return result


def normalised(shapes, turn):
    turned = [region.transformed(turn) for region in shapes]
    box = db.Box()
    for region in turned:
        box += region.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    return [region.transformed(shift) for region in turned]


def equal(ours, theirs):
    for turn in TURNS:
        if all((a ^ b).is_empty() for a, b in zip(normalised(ours, turn), theirs)):
            return True
    return False


def main(arguments):
    if len(arguments) < 2:
        print("usage: original.py KIT_ROOT CELL.gds ...", file=sys.stderr)
        return 2
    kit_root, paths = arguments[0], arguments[1:]
    libraries = sorted(glob.glob(os.path.join(kit_root, "libs.ref", "*", "gds", "*.gds")))
    if not libraries:
        print(f"original: no kit library under {kit_root}/libs.ref", file=sys.stderr)
        return 2

    # Our cells, in nm
    cells = []
    try:
        for path in paths:
            layout = read_layout(path)
            top = layout.top_cells()
            if len(top) != 1:
                raise Unreadable(f"{path} holds {len(top)} top cells, not one")
            indices = layer_indices(layout)
            box = footprint(layout, top[0], indices)
            if box is None:
                raise Unreadable(f"{path} has no diffusion, tap, poly or metal 1")
            shapes = regions(layout, top[0], indices, 0.001)
            size = sorted([box.width() * layout.dbu, box.height() * layout.dbu])
            cells.append((top[0].name, shapes, size))
    except Unreadable as error:
        print(f"original: {error}", file=sys.stderr)
        return 2

    # Kit cells whose footprint has the same size, then shape by shape
    equals = []
    compared = 0
    try:
        for library in libraries:
            layout = read_layout(library)
            indices = layer_indices(layout)
            for cell in layout.each_cell():
                box = footprint(layout, cell, indices)
                if box is None:
                    continue
                size = sorted([box.width() * layout.dbu, box.height() * layout.dbu])
                for name, shapes, ours in cells:
                    if all(abs(a - b) < 0.0005 for a, b in zip(size, ours)):
                        compared += 1
                        theirs = normalised(regions(layout, cell, indices, 0.001), db.Trans.R0)
                        if equal(shapes, theirs):
                            equals.append(f"{name} equals {os.path.basename(library)}:{cell.name}")
    except Unreadable as error:
        print(f"original: {error}", file=sys.stderr)
        return 2

    for line in equals:
        print(f"original: {line}")
    if equals:
        named = len({line.split()[0] for line in equals})
        print(f"original: {named} of {len(cells)} cells equal a kit cell")
        return 1
    print(f"original: {len(cells)} cells, none equals a kit cell "
          f"({len(libraries)} libraries, {compared} of the same size compared)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
