import sys

import klayout.db as db

# contacts on gate poly outside the diffusion, counted as merged pads
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()

    pads = (region(6) & region(5)) - region(1)
    print("contacts", path.rsplit("/", 1)[-1].rsplit(".", 1)[0], pads.count())
