import os
import sys

import klayout.db as db


def read_layout(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not list(layout.each_top_cell()):
        raise ValueError(f"{path} holds no cell")
    return layout


def write_layout(layout, path, suffix):
    scratch = path + suffix
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(scratch, options)
    os.replace(scratch, path)


def main(name, step, arguments):
    """Run step on every layout named. It returns the line to print and raises ValueError where a layout fails."""
    if len(arguments) < 1:
        print(f"usage: flow/{name}.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in arguments:
        try:
            line = step(path)
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} {path}: {line}")
    return status
