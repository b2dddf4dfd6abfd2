# Writes the GDS cases of tests/rings_geometry.test, each NAME.gds with its
# NAME.cells list, into the folder given. Run with $PYTHON_EXE.

import os
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
UM = 1000


def box(x1, y1, x2, y2):
    return db.Box(int(round(x1 * UM)), int(round(y1 * UM)), int(round(x2 * UM)), int(round(y2 * UM)))


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / UM
        self.top = self.layout.create_cell(name)
        self.cells = {name: "{}"}

    def paint(self, layer, *boxes, cell=None):
        index = self.layout.layer(*layer)
        for shape in boxes:
            (cell or self.top).shapes(index).insert(shape)

    # a strip of two gates of 0.5 x 2 um with its diffusion, lower left at x, y
    def pair(self, x, y, pmos=False, cell=None):
        self.paint(ACTIV, box(x, y, x + 2.5, y + 2), cell=cell)
        self.paint(GATPOLY, box(x + 0.5, y - 0.3, x + 1.0, y + 2.3), box(x + 1.5, y - 0.3, x + 2.0, y + 2.3), cell=cell)
        if pmos:
            self.paint(PSD, box(x - 0.2, y - 0.2, x + 2.7, y + 2.2), cell=cell)

    # a closed tap ring 0.5 um wide whose inner edge is the given box
    def ring(self, x1, y1, x2, y2, ptap=True, leave=()):
        sides = {"bottom": box(x1 - 0.5, y1 - 0.5, x2 + 0.5, y1), "top": box(x1 - 0.5, y2, x2 + 0.5, y2 + 0.5),
                 "left": box(x1 - 0.5, y1, x1, y2), "right": box(x2, y1, x2 + 0.5, y2)}
        for name, shape in sides.items():
            if name not in leave:
                self.paint(ACTIV, shape)
                if ptap:
                    self.paint(PSD, shape)

    def child(self, name, primitive):
        cell = self.layout.create_cell(name)
        self.cells[name] = primitive
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        return cell

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))
        with open(os.path.join(folder, self.name + ".cells"), "w") as channel:
            for name, primitive in self.cells.items():
                channel.write("%s %s\n" % (name, primitive))


def cases():
    made = []

    def new(name):
        case = Case(name)
        made.append(case)
        return case

    # nmos pair at 0 0 .. 2.5 2, gates at 0.5 .. 2.0
    case = new("closed")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3)

    case = new("limit_equal")
    case.pair(0, 0)
    case.ring(-4.5, -1, 3, 3)

    case = new("limit_past")
    case.pair(0, 0)
    case.ring(-4.501, -1, 3, 3)

    case = new("side_missing")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3, leave=("right",))

    # four sides that meet their neighbours at corner points only
    case = new("corner_touch")
    case.pair(3, 4)
    for side in (box(0, 0, 10, 1), box(10, 1, 11, 10), box(0, 10, 10, 11), box(-1, 1, 0, 10)):
        case.paint(ACTIV, side)
        case.paint(PSD, side)

    case = new("corner_closed")
    case.pair(3, 4)
    for side in (box(0, 0, 10, 1), box(10, 0, 11, 10), box(0, 10, 11, 11), box(-1, 0, 0, 11)):
        case.paint(ACTIV, side)
        case.paint(PSD, side)

    case = new("slit")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3, leave=("top",))
    case.paint(ACTIV, box(-1.5, 3, 1, 3.5), box(1.001, 3, 4, 3.5))
    case.paint(PSD, box(-1.5, 3, 4, 3.5))

    # gates span x 0.5 to 2 and y 0 to 2; one side or two past the limit
    for side, inner in (("left", (-5, -1, 3, 3)), ("right", (-1, -1, 7.5, 3)),
                        ("bottom", (-1, -5.5, 3, 3)), ("top", (-1, -1, 3, 7.5)),
                        ("left_of_two", (-5.5, -1, 7.5, 3)), ("right_of_two", (-5, -1, 8, 3))):
        case = new("worst_" + side)
        case.pair(0, 0)
        case.ring(*inner)

    case = new("nested")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3)
    case.ring(-9, -9, 12, 12)

    case = new("inner_open")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3, leave=("left",))
    case.ring(-9, -9, 12, 12)

    # a neighbour's well over part of the p+ ring
    case = new("ptap_under_well")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3)
    case.paint(NWELL, box(3, 0, 10, 10))

    case = new("well_clear")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3)
    case.paint(NWELL, box(5, 0, 10, 10))

    # a well 0.2 um from the ring's outer edge trims it by 0.04 um only
    case = new("well_near")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3)
    case.paint(NWELL, box(4.2, 0, 10, 10))

    # a well over the outer 0.3 um of the 0.5 um side leaves less than a tie
    case = new("well_over")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3)
    case.paint(NWELL, box(3.7, 0, 10, 10))

    # pmos gates in one well, the n+ ring in another
    case = new("pmos_well_cut")
    case.pair(0, 0, pmos=True)
    case.paint(NWELL, box(-0.6, -0.6, 3.1, 2.6))
    case.ring(-1.5, -1.5, 4, 3.5, ptap=False)
    case.paint(NWELL, box(-2.5, -2.5, 5, -1.2), box(-2.5, 3.2, 5, 4.5), box(-2.5, -1.2, -1.2, 3.2), box(3.7, -1.2, 5, 3.2))

    case = new("pmos_same_well")
    case.pair(0, 0, pmos=True)
    case.ring(-1.5, -1.5, 4, 3.5, ptap=False)
    case.paint(NWELL, box(-2.5, -2.5, 5, 4.5))

    # one ring around two pairs 12 um apart
    case = new("two_pairs_one_ring")
    case.pair(0, 0)
    case.pair(0, 14)
    case.ring(-1, -1, 3.5, 17)

    # a lone gate is no matched structure, unless a property claims it
    case = new("lone_gate")
    case.paint(ACTIV, box(0, 0, 1.5, 2))
    case.paint(GATPOLY, box(0.5, -0.3, 1, 2.3))

    case = new("lone_gate_claimed")
    cell = case.child("lone_gate_claimed_x", "mos_array")
    case.paint(ACTIV, box(0, 0, 1.5, 2), cell=cell)
    case.paint(GATPOLY, box(0.5, -0.3, 1, 2.3), cell=cell)

    # a ringed pair whose property says resistor array
    case = new("pair_as_res")
    cell = case.child("pair_as_res_x", "res_array")
    case.pair(0, 0, cell=cell)
    case.ring(-1, -1, 3.5, 3)

    # two gate groups of one size 1.1 um apart form one structure
    case = new("two_pairs_side")
    case.pair(0, 0)
    case.pair(3.6, 0)
    case.ring(-1, -1, 7.1, 3)

    # a second cell that nothing places
    case = new("two_tops")
    case.pair(0, 0)
    case.ring(-1, -1, 3.5, 3)
    case.layout.create_cell("two_tops_loose")

    return made


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: geometry_cases.py FOLDER\n")
        return 2
    for case in cases():
        case.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
