import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "checks"))
from gds_input import InputError, read_top  # noqa: E402

NWELL = (64, 20)
PNP_ID = (82, 44)

# li, metal and fill layers that the window check counts as cover
COVERS = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
          (56, 28), (36, 28), (41, 28), (34, 28), (51, 28), (59, 28)]

NOTCH = 200


class EditError(Exception):
    pass


def layer_of(text):
    try:
        layer, datatype = (int(part) for part in text.split("/"))
    except ValueError:
        raise EditError(f"{text} is not a LAYER/DATATYPE pair")
    return layer, datatype


def shapes_of(layout, top, layer):
    index = layout.find_layer(*layer)
    return index, (db.Region() if index is None else db.Region(top.shapes(index)).merged())


def wells(layout, top):
    _, nwell = shapes_of(layout, top, NWELL)
    _, marker = shapes_of(layout, top, PNP_ID)
    found = [polygon.bbox() for polygon in (nwell & marker).each_merged()]
    if not found:
        raise EditError("no pnp well to edit")
    return sorted(found, key=lambda box: (box.left, box.bottom))


def chosen(boxes, which):
    if which == "every":
        return boxes
    if which == "first":
        return boxes[:1]
    if which == "last":
        return boxes[-1:]
    raise EditError(f"{which} is none of every, first, last")


def replace(layout, top, layer, region):
    index = layout.layer(*layer)
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def cover(layout, top, layer, which):
    # the whole well
    _, present = shapes_of(layout, top, layer)
    replace(layout, top, layer, present + db.Region(chosen(wells(layout, top), which)))


def band(layout, top, layer):
    # full width, the middle half of the height
    _, present = shapes_of(layout, top, layer)
    added = db.Region()
    for box in wells(layout, top):
        quarter = box.height() // 4
        added.insert(db.Box(box.left, box.bottom + quarter, box.right, box.top - quarter))
    replace(layout, top, layer, present + added)


def patch(layout, top, layer, side):
    # a square of `side` nm, centred on the well
    _, present = shapes_of(layout, top, layer)
    added = db.Region()
    for box in wells(layout, top):
        centre = box.center()
        added.insert(db.Box(centre.x - side // 2, centre.y - side // 2, centre.x + side // 2, centre.y + side // 2))
    replace(layout, top, layer, present + added)


def clear(layout, top):
    # every cover layer taken off the wells, everything around them left as drawn
    area = db.Region(wells(layout, top))
    for layer in COVERS:
        index, present = shapes_of(layout, top, layer)
        if index is not None:
            replace(layout, top, layer, present - area)


def grating(layout, top, layer, width, space):
    # stripes along y over the whole well
    _, present = shapes_of(layout, top, layer)
    added = db.Region()
    for box in wells(layout, top):
        x = box.left
        while x < box.right:
            added.insert(db.Box(x, box.bottom, min(x + width, box.right), box.top))
            x += width + space
    replace(layout, top, layer, present + added)


def notch(layout, top, layer):
    index, present = shapes_of(layout, top, layer)
    if index is None:
        raise EditError(f"no layer {layer[0]}/{layer[1]} to notch")
    cut = db.Region()
    for box in wells(layout, top):
        centre = box.center()
        cut.insert(db.Box(centre.x - NOTCH // 2, centre.y - NOTCH // 2, centre.x + NOTCH // 2, centre.y + NOTCH // 2))
    replace(layout, top, layer, present - cut)


def drop_layer(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise EditError(f"no layer {layer[0]}/{layer[1]} to drop")
    layout.clear_layer(index)


def apply(layout, top, words):
    operation, values = words[0], words[1:]
    if operation == "cover" and len(values) == 2:
        cover(layout, top, layer_of(values[0]), values[1])
    elif operation == "band" and len(values) == 1:
        band(layout, top, layer_of(values[0]))
    elif operation == "patch" and len(values) == 2:
        patch(layout, top, layer_of(values[0]), round(float(values[1]) * 1000))
    elif operation == "clear" and not values:
        clear(layout, top)
    elif operation == "grating" and len(values) == 3:
        grating(layout, top, layer_of(values[0]), round(float(values[1]) * 1000), round(float(values[2]) * 1000))
    elif operation == "notch" and len(values) == 1:
        notch(layout, top, layer_of(values[0]))
    elif operation == "drop_layer" and len(values) == 1:
        drop_layer(layout, top, layer_of(values[0]))
    else:
        raise EditError(f"unknown edit {' '.join(words)}")


def main(arguments):
    if len(arguments) < 3:
        print("usage: window_edit.py GDS TOPCELL EDIT [VALUE ...]", file=sys.stderr)
        return 2
    path, top_name, words = arguments[0], arguments[1], arguments[2:]

    try:
        layout, top = read_top(path, top_name)
    except InputError as error:
        print(f"window edit: {error}", file=sys.stderr)
        return 2
    if abs(layout.dbu - 0.001) > 1e-9:
        print(f"window edit: {path} has a database unit of {layout.dbu} um, not 1 nm", file=sys.stderr)
        return 2

    try:
        apply(layout, top, words)
    except EditError as error:
        print(f"window edit: {path}: {error}", file=sys.stderr)
        return 2

    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
