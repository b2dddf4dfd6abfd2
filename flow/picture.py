import os
import sys

import klayout.db as db
import klayout.lay as lay

import gdsstep

USAGE = "usage: flow/picture.py LAYOUT.gds OUT.png ?WIDTH_PX?"
DEFAULT_WIDTH = 800
LARGEST_WIDTH = 8000

# a tall cell is drawn within this height and centred, not stretched
TALLEST = 4


def kit_layers():
    """The kit's KLayout layer properties nearest the top of its klayout folder, or None."""
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    found = []
    for parent, _, names in os.walk(folder):
        for name in names:
            if name.endswith(".lyp"):
                path = os.path.join(parent, name)
                found.append((path.count(os.sep), path))
    return min(found)[1] if found else None


def parse_width(text):
    try:
        width = int(text)
    except ValueError:
        raise ValueError(f"width '{text}' is not a whole number of pixels") from None
    if not 1 <= width <= LARGEST_WIDTH:
        raise ValueError(f"width {width} is outside 1 to {LARGEST_WIDTH} pixels")
    return width


def draw(path, out, width):
    layout = gdsstep.read_layout(path)
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, where one is drawn")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{path}: top cell {tops[0].name} has nothing drawn")

    # a margin of 2 % on each side
    box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    height = max(1, min(TALLEST * width, round(width * box.height() / box.width())))

    view = lay.LayoutView()
    view.load_layout(path, True)
    layers = kit_layers()
    if layers:
        view.load_layer_props(layers)
    view.max_hier()
    try:
        view.save_image_with_options(out, width, height, 0, 1, 0, box, False)
    except RuntimeError as error:
        raise ValueError(f"cannot write {out}: {error}") from None
    if not os.path.isfile(out):
        raise ValueError(f"cannot write {out}")
    return f"{out}, {width} x {height} px, layers from {layers or 'default colours'}"


def main(arguments):
    if len(arguments) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    path, out = arguments[:2]
    try:
        width = parse_width(arguments[2]) if len(arguments) == 3 else DEFAULT_WIDTH
    except ValueError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    try:
        line = draw(path, out, width)
    except ValueError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture {path}: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
