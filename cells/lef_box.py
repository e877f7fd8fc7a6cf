"""Compares the box of each cell's LEF with the box of the GDS that Magic writes.

A designer places a cell by its LEF, so the GDS, implants included, must lie inside
ORIGIN and SIZE. Each cell's LEF and GDS are read, and every side where the GDS
reaches past the LEF is named. Run as: lef_box.py LEF_DIR GDS_DIR CELL ...
"""

import os
import re
import sys

import klayout.db as db

# Magic writes the abutment box, which the LEF's SIZE comes from, as this layer, so it
# says nothing of the drawn geometry
BOUNDARY = (235, 4)

NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"


class Trouble(Exception):
    pass


def nm(text):
    return int(round(float(text) * 1000))


def lef_box(path, cell):
    """The macro's box in nm from its ORIGIN and SIZE."""
    if not os.path.isfile(path):
        raise Trouble(f"no LEF at {path}")
    with open(path) as handle:
        text = handle.read()
    macros = re.findall(r"^\s*MACRO\s+(\S+)\s*$", text, re.M)
    if macros != [cell]:
        raise Trouble(f"{path} holds the macros {macros}, not {cell} alone")
    origins = re.findall(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;\s*$", text, re.M)
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$", text, re.M)
    if len(origins) != 1 or len(sizes) != 1:
        raise Trouble(f"{path} holds {len(origins)} ORIGIN and {len(sizes)} SIZE lines, not one each")
    values = origins[0] + sizes[0]
    for value in values:
        if not re.fullmatch(NUMBER, value):
            raise Trouble(f"{path}: ORIGIN or SIZE value {value!r} is no number")
    x, y, width, height = (nm(value) for value in values)
    if width <= 0 or height <= 0:
        raise Trouble(f"{path}: SIZE {sizes[0][0]} BY {sizes[0][1]} is empty")
    return (-x, -y, width - x, height - y)


def gds_box(path, cell):
    """The box in nm of every shape of the GDS but the abutment box."""
    if not os.path.isfile(path):
        raise Trouble(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Trouble(f"{path} cannot be read: {error}")
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise Trouble(f"{path} holds the top cells {tops}, not {cell} alone")
    top = layout.top_cell()
    box = db.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != BOUNDARY:
            box += top.bbox_per_layer(index)
    if box.empty():
        raise Trouble(f"{path} holds no shape")
    unit = round(layout.dbu * 1000)
    return (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)


def overreach(lef, gds):
    """Each side where the GDS lies past the LEF, with the distance in nm."""
    sides = []
    for name, past in (("left", lef[0] - gds[0]), ("bottom", lef[1] - gds[1]),
                       ("right", gds[2] - lef[2]), ("top", gds[3] - lef[3])):
        if past > 0:
            sides.append((name, past))
    return sides


def um(box):
    return " ".join(f"{value / 1000:.3f}" for value in box)


def main(arguments):
    if len(arguments) < 3:
        print("usage: lef_box.py LEF_DIR GDS_DIR CELL ...", file=sys.stderr)
        return 2
    lef_dir, gds_dir, cells = arguments[0], arguments[1], arguments[2:]
    failed = 0
    for cell in cells:
        try:
            lef = lef_box(os.path.join(lef_dir, cell + ".lef"), cell)
            gds = gds_box(os.path.join(gds_dir, cell + ".gds"), cell)
        except Trouble as trouble:
            print(f"{cell}: {trouble}")
            failed += 1
            continue
        sides = overreach(lef, gds)
        if sides:
            past = ", ".join(f"{distance / 1000:.3f} um on the {name}" for name, distance in sides)
            print(f"{cell}: the GDS ({um(gds)}) reaches past the LEF ({um(lef)}): {past}")
            failed += 1
        else:
            print(f"{cell}: LEF {um(lef)} holds GDS {um(gds)}")
    if failed:
        print(f"lef_box: {failed} of {len(cells)} cells fail")
        return 1
    print(f"lef_box: {len(cells)} cells, every GDS inside its LEF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
