import sys

import klayout.db as db

import gdsstep

GATPOLY = (5, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d and EXTB.b of the kit's DRC deck
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def rppd_bodies(layout, cell):
    bodies = layer_region(layout, cell, POLYRES) & layer_region(layout, cell, PSD)
    bodies &= layer_region(layout, cell, SALBLOCK)
    bodies -= layer_region(layout, cell, NSD) + layer_region(layout, cell, NSD_BLOCK)
    return bodies.merged()


def missing_extblock(layout, cell):
    """EXTBlock over every rppd body of cell, less what the cell has already, and the body count."""
    bodies = rppd_bodies(layout, cell)
    if bodies.is_empty():
        return db.Region(), 0

    # the whole poly strip, heads included, is enclosed by 0.18 um
    strips = (layer_region(layout, cell, GATPOLY) + layer_region(layout, cell, POLYRES)).merged()
    strips = strips.interacting(bodies)
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    blocks = strips.sized(enclosure)

    # gaps under the minimum space are filled, as between units of an array
    half_space = round(SPACE_UM / 2 / layout.dbu)
    blocks = blocks.sized(half_space).sized(-half_space)

    existing = layer_region(layout, cell, EXTBLOCK)
    return blocks - existing, bodies.count()


def add_extblock(path):
    layout = gdsstep.read_layout(path)
    bodies = 0
    changed = False
    target = layout.layer(*EXTBLOCK)
    for index in layout.each_top_cell():
        cell = layout.cell(index)
        shapes, count = missing_extblock(layout, cell)
        bodies += count
        if not shapes.is_empty():
            cell.shapes(target).insert(shapes)
            changed = True

    # a layout without rppd is not rewritten
    if changed:
        gdsstep.write_layout(layout, path, ".extblock")
    return bodies, changed


def report(path):
    bodies, changed = add_extblock(path)
    if changed:
        return f"EXTBlock added over {bodies} rppd bodies"
    return f"{bodies} rppd bodies, nothing added"


if __name__ == "__main__":
    sys.exit(gdsstep.main("extblock", report, sys.argv[1:]))
