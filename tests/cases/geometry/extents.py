import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "flow"))

import gdsstep


def box(found):
    return " ".join(f"{value:.3f}" for value in (found.left, found.bottom, found.right, found.top))


# the top cell's extent over every layer, and each placed child's
for path in sys.argv[1:]:
    try:
        layout = gdsstep.read_layout(path)
    except ValueError as error:
        print(f"error {error}")
        continue
    top = layout.top_cell()
    print(f"extent {top.name} {box(top.dbbox())}")
    for instance in top.each_inst():
        print(f"instance {top.name} {instance.cell.name} {box(instance.dbbox())}")
