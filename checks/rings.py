import os
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "psd": (14, 0), "nwell": (31, 0), "mim": (36, 0)}

# primitives that hold MOS gates and must be ringed
MOS_PRIMITIVES = {"pair_interdigitated", "pair_centroid", "mirror_cascode", "mirror_simple", "mos_array",
                  "steering_array", "cmos_switch", "switched_cap"}
# primitives that hold no MOS gate and need no ring
RINGLESS = {"res_array", "cap_group", "spiral_octagon", "mim_bypass"}
# cap units inside these are a bit's or a bypass's own, not an array
CAP_EXEMPT = {"cap_group", "switched_cap", "mim_bypass"}

# fingers of one strip stand a contact column apart, strips of a mirror 0.6 um
NEIGHBOUR_GAP_UM = 1.0

# a tap counts where the kit's rules keep it: a p+ tie 0.24 um from any n-well
# (NW.f), an n+ tie inside its well by 0.24 um (NW.e)
WELL_SPACE_UM = 0.24
WELL_ENCLOSURE_UM = 0.24

# what is left of a tap narrower than the kit's least Activ width (Act.a) is no tap
ACTIV_WIDTH_UM = 0.15


def tcl(*words):
    out = []
    for word in words:
        text = str(word)
        if text == "" or any(c in text for c in ' {}"\\[]$;\t\n'):
            text = "{" + text + "}"
        out.append(text)
    return " ".join(out)


def box_um(box, dbu):
    return "%g %g %g %g" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def read_cells(path):
    cells = {}
    with open(path) as channel:
        for number, line in enumerate(channel, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError("unparsed line %d of %s: %s" % (number, path, line.strip()))
            cells[words[0]] = "" if words[1] == "{}" else words[1]
    return cells


def layer_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.min_coherence = True
    return region


def placements(layout, top, cells):
    """Every placement of a cell with a primitive, at every depth, as (cell, primitive, box)."""
    found = []
    if cells.get(top.name):
        found.append((top.name, cells[top.name], top.bbox()))
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        child = iterator.inst_cell()
        if cells.get(child.name):
            box = child.bbox().transformed(iterator.trans() * iterator.inst_trans())
            found.append((child.name, cells[child.name], box))
        iterator.next()
    return found


def clusters(boxes, gap):
    """Groups of gate boxes of one size that stand side by side, as lists of indices."""
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(boxes)), key=lambda i: (boxes[i].left, boxes[i].bottom))
    for position, i in enumerate(order):
        a = boxes[i]
        for j in order[position + 1:]:
            b = boxes[j]
            if b.left > a.right + gap:
                break
            if (a.width(), a.height()) != (b.width(), b.height()):
                continue
            across = max(b.left - a.right, a.left - b.right)
            along = max(b.bottom - a.top, a.bottom - b.top)
            if (across <= gap and along < 0) or (along <= gap and across < 0):
                parent[root(j)] = root(i)
    groups = {}
    for i in range(len(boxes)):
        groups.setdefault(root(i), []).append(i)
    return list(groups.values())


def enclosing_hole(group_box, taps):
    """The smallest hole of the tap region that holds the whole box, or None."""
    best = None
    taps = taps.dup()
    taps.min_coherence = True
    for hole in taps.merged().holes().each():
        if not (db.Region(group_box) - db.Region(hole)).is_empty():
            continue
        if best is None or hole.area() < best.area():
            best = hole
    return best


def distance_verdict(hole, gates, limit, dbu):
    """ok or fail text for the gap between a hole's edges and every gate inside it."""
    inner = hole.bbox()
    content = (gates & db.Region(hole)).bbox()
    sides = {"left": content.left - inner.left, "right": inner.right - content.right,
             "bottom": content.bottom - inner.bottom, "top": inner.top - content.top}
    side = max(sides, key=lambda name: (sides[name], name))
    if sides[side] > limit:
        return "fail", "ring is farther than %g um (inner edge %g um from the gates on the %s)" % (
            limit * dbu, sides[side] * dbu, side)
    return "ok", "ok"


def judge(gds, cells_path, max_distance):
    cells = read_cells(cells_path)
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s has %d top cells" % (os.path.basename(gds), len(tops)))
    top = tops[0]
    dbu = layout.dbu
    limit = int(round(max_distance / dbu))
    lines = []

    activ = layer_region(layout, top, "activ")
    poly = layer_region(layout, top, "gatpoly")
    psd = layer_region(layout, top, "psd")
    nwell = layer_region(layout, top, "nwell")
    mim = layer_region(layout, top, "mim")
    gates = (activ & poly).merged()
    gates.min_coherence = True
    taps = activ.merged().not_interacting(poly)
    kinds = {"pmos": gates.interacting(psd), "nmos": gates.not_interacting(psd)}

    # placements and what each property claims
    placed = placements(layout, top, cells)
    claimed = db.Region()
    for name, primitive, box in placed:
        if primitive in MOS_PRIMITIVES:
            claimed.insert(box)
        if primitive in CAP_EXEMPT:
            lines.append(tcl("rings-exempt", box_um(box, dbu)))
        if primitive == "cap_array":
            lines.append(tcl("rings-array", name, box_um(box, dbu)))

    # each cell's property against its own devices
    for name, primitive in sorted(cells.items()):
        if not primitive:
            continue
        cell = layout.cell(name)
        if cell is None:
            lines.append(tcl("rings-cell", name, primitive, "fail", "is missing from the GDS"))
            continue
        own_gates = (layer_region(layout, cell, "activ") & layer_region(layout, cell, "gatpoly")).merged().count()
        units = layer_region(layout, cell, "mim").merged()
        columns = len({(unit.bbox().left + unit.bbox().right) for unit in units.each()})
        verdict, text = "ok", "agrees with its devices"
        if primitive in MOS_PRIMITIVES and not own_gates:
            verdict, text = "fail", "holds no MOS gate"
        elif primitive in RINGLESS and own_gates:
            verdict, text = "fail", "holds %d MOS gates, so it is no %s" % (own_gates, primitive)
        elif primitive == "cap_array" and (own_gates or not units.count()):
            verdict, text = "fail", "holds %d MOS gates and %d cap units" % (own_gates, units.count())
        elif primitive in ("cap_group", "switched_cap") and columns > 1:
            verdict, text = "fail", "holds cap units in %d columns, not one" % columns
        elif primitive == "mim_bypass" and units.count() != 1:
            verdict, text = "fail", "holds %d cap units, not one" % units.count()
        elif primitive not in MOS_PRIMITIVES | RINGLESS | {"cap_array"}:
            verdict, text = "fail", "has an unknown primitive value"
        lines.append(tcl("rings-cell", name, primitive, verdict, text))

    # gates side by side, or under a structure's property, need a ring; one line per ring
    claims = [box for name, primitive, box in placed if primitive in MOS_PRIMITIVES]
    for kind, found in kinds.items():
        polygons = list(found.each())
        boxes = [polygon.bbox() for polygon in polygons]
        rings = {}
        for group in clusters(boxes, int(round(NEIGHBOUR_GAP_UM / dbu))):
            box = db.Box()
            for i in group:
                box += boxes[i]
            if len(group) < 2 and db.Region(box).inside(claimed).is_empty():
                continue
            if kind == "pmos":
                own = db.Region([polygons[i] for i in group])
                well = nwell.merged().interacting(own)
                kind_taps = (taps - psd) & well.sized(-int(round(WELL_ENCLOSURE_UM / dbu)))
            else:
                kind_taps = (taps & psd) - nwell.sized(int(round(WELL_SPACE_UM / dbu)))
            half = int(round(ACTIV_WIDTH_UM / 2 / dbu))
            kind_taps = kind_taps.sized(-half).sized(half)
            hole = enclosing_hole(box, kind_taps)
            if hole is None:
                around = [claim for claim in claims if claim.contains(box.center())]
                key = ("open", min(around, key=lambda claim: claim.area()) if around else box)
            else:
                key = ("ring", hole.bbox())
            entry = rings.setdefault(key, [db.Box(), hole, set()])
            entry[0] += box
            entry[2].update("%s (%s)" % (name, primitive) for name, primitive, claim in placed
                            if primitive in MOS_PRIMITIVES and claim.contains(box.center()))
        for (state, _), (box, hole, owners) in sorted(rings.items(), key=lambda item: (item[1][0].left, item[1][0].bottom)):
            if hole is None:
                verdict, text = "fail", "has no closed guard ring"
            else:
                verdict, text = distance_verdict(hole, gates, limit, dbu)
            lines.append(tcl("rings-mos", kind, box_um(box, dbu), ", ".join(sorted(owners)), verdict, text))
    lines.append("rings-done")
    return lines


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: rings.py LAYOUT.gds CELLS MAX_DISTANCE_UM\n")
        return 2
    try:
        lines = judge(argv[1], argv[2], float(argv[3]))
    except Exception as error:
        print(tcl("rings-error", "%s: %s" % (type(error).__name__, error)))
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
