import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 480

# a cell longer than six heights is shown by its left end, four heights long
MOST_ASPECT = 6.0
END_ASPECT = 4.0


def fail(message):
    print(f"render: {message}", file=sys.stderr)
    sys.exit(1)


def render(gds, properties, cell, out, window=None):
    if not os.path.isfile(gds):
        fail(f"no such GDS: {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    layout = view.cellview(index).layout()
    top = [each for each in layout.top_cells() if each.name == cell]
    if not top:
        fail(f"{gds} has no top cell {cell}")
    view.select_cell(top[0].cell_index(), index)
    view.load_layer_props(properties)
    view.max_hier()

    box = top[0].dbbox()
    shown = ""
    if window is not None:
        box = db.DBox(*window)
        shown = f", ({window[0]}, {window[1]}) to ({window[2]}, {window[3]}) um"
    elif box.width() > MOST_ASPECT * box.height():
        box = db.DBox(box.left, box.bottom, box.left + END_ASPECT * box.height(), box.top)
        shown = f", left {box.width():.1f} of {top[0].dbbox().width():.1f} um"
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.zoom_box(box)
    view.save_image_with_options(out, width, height, 0, 1, 0, box, False)
    print(f"wrote {out} ({width} by {height} px{shown})")


def view_of(argument):
    """CELL, or CELL:LEFT,BOTTOM,RIGHT,TOP:NAME for a window of the cell in um, written as NAME.png."""
    parts = argument.split(":")
    if len(parts) == 1:
        return parts[0], None, parts[0]
    if len(parts) != 3:
        fail(f"a view is CELL or CELL:LEFT,BOTTOM,RIGHT,TOP:NAME, not {argument}")
    try:
        window = [float(value) for value in parts[1].split(",")]
    except ValueError:
        fail(f"the window of {argument} is not four numbers")
    if len(window) != 4 or window[2] <= window[0] or window[3] <= window[1]:
        fail(f"the window of {argument} is not LEFT,BOTTOM,RIGHT,TOP")
    return parts[0], window, parts[2]


def main():
    if len(sys.argv) < 4:
        fail("usage: render.py GDS_FOLDER OUT_FOLDER VIEW [VIEW ...], where a view is CELL or CELL:LEFT,BOTTOM,RIGHT,TOP:NAME")
    folder, out = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        fail(f"no layer properties at {properties} (is PDK_ROOT set?)")
    os.makedirs(out, exist_ok=True)
    for argument in sys.argv[3:]:
        cell, window, name = view_of(argument)
        render(os.path.join(folder, f"{cell}.gds"), properties, cell, os.path.join(out, f"{name}.png"), window)


if __name__ == "__main__":
    main()
