import sys

import klayout.db as db

import gdsstep

IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# layers that the kit's LVS deck cuts out of an inductor's core (ind_exc in ind_derivations.lvs)
EXCLUDED = {
    "GatPoly": (5, 0), "GatPoly filler": (5, 22), "nSD": (7, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0),
    "EmWind": (33, 0), "EmWiHV": (156, 0), "SalBlock": (28, 0), "PolyRes": (128, 0), "MIM": (36, 0),
    "EXTBlock": (111, 0), "RES": (24, 0), "Activ mask": (1, 20), "Recog diode": (99, 31), "Recog esd": (99, 30),
    "Substrate": (40, 0),
}

# the pin box reaches this far to each side of the keep-out edge, as the kit's PCell draws it
PIN_REACH_UM = 1.0


def region(layout, cell, spec, deep=True):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if deep else cell.shapes(index)
    return db.Region(shapes).merged()


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def where(box, dbu):
    return f"({box.center().x * dbu:g}, {box.center().y * dbu:g})"


def leads(metal, keepout, reach):
    """Pieces of metal that run across the keep-out edge, each as its box within reach of the edge."""
    band = keepout.sized(reach) - keepout.sized(-reach)
    outside = (metal - keepout).interacting(keepout.sized(1))
    return [piece.bbox() for piece in (metal & band).each_merged() if outside.interacting(db.Region(piece)).count()]


def mark_cell(layout, cell):
    """Add the deck's markers to every keep-out drawn in cell. Returns how many were marked and how many had them."""
    keepouts = region(layout, cell, IND, deep=False)
    if keepouts.is_empty():
        return 0, 0
    dbu = layout.dbu
    reach = round(PIN_REACH_UM / dbu)
    tm1 = region(layout, cell, TOPMETAL1)
    tm2 = region(layout, cell, TOPMETAL2)
    pins = layout.layer(*IND_PIN)
    labels = layout.layer(*IND_TEXT)
    names = layout.layer(*TEXT)
    marked = present = 0
    for polygon in keepouts.each():
        keepout = db.Region(polygon)
        box = polygon.bbox()

        # LA leaves on TopMetal2 alone, LB on the TopMetal1 underpass
        upper = leads(tm2 - tm1, keepout, reach)
        lower = leads(tm1, keepout, reach)
        if len(upper) != 1 or len(lower) != 1:
            raise ValueError(f"{cell.name}: the inductor keep-out at {where(box, dbu)} has {len(upper)} TopMetal2 and "
                             f"{len(lower)} TopMetal1 leads across its edge, where one of each is needed")

        have = [text for text in texts(layout, cell, IND_TEXT) + texts(layout, cell, TEXT) if keepout.interacting(db.Region(text.bbox().enlarged(1, 1)))]
        if sorted(text.string for text in have) == ["LA", "LB", "inductor2"]:
            present += 1
            continue
        if have:
            raise ValueError(f"{cell.name}: the inductor keep-out at {where(box, dbu)} has some of its markers already "
                             f"({', '.join(sorted(text.string for text in have))})")
        for port, lead in (("LA", upper[0]), ("LB", lower[0])):
            cell.shapes(pins).insert(lead)

            # the deck reads the port's name where the pin lies inside the keep-out
            inside = (db.Region(lead) & keepout).bbox()
            cell.shapes(labels).insert(db.Text(port, db.Trans(inside.center())))
        cell.shapes(names).insert(db.Text("inductor2", db.Trans(box.center())))
        marked += 1
    return marked, present


def check_excluded(layout, top):
    """Fail where anything that the deck cuts out of a core lies in a keep-out, from whichever cell it comes."""
    keepouts = region(layout, top, IND)
    for name, spec in EXCLUDED.items():
        found = region(layout, top, spec) & keepouts
        if not found.is_empty():
            box = keepouts.interacting(found).bbox()
            raise ValueError(f"{top.name}: {name} ({spec[0]}/{spec[1]}) lies in the inductor keep-out at {where(box, layout.dbu)}")


def add_markers(path):
    layout = gdsstep.read_layout(path)
    for index in layout.each_top_cell():
        check_excluded(layout, layout.cell(index))

    marked = present = 0
    for index in layout.each_cell_top_down():
        added, found = mark_cell(layout, layout.cell(index))
        marked += added
        present += found

    # a layout without a new inductor is not rewritten
    if marked:
        gdsstep.write_layout(layout, path, ".inductor")
    return marked, present


def report(path):
    marked, present = add_markers(path)
    if marked:
        return f"markers added to {marked} inductors"
    return f"{present} inductors, nothing added"


if __name__ == "__main__":
    sys.exit(gdsstep.main("inductor", report, sys.argv[1:]))
