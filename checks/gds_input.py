import os

import klayout.db as db


class InputError(Exception):
    pass


def read_top(path, top_name):
    """The layout of a GDSII file with top_name flattened: (layout, top cell)."""
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")

    # KLayout guesses the format of a file that is not GDSII, so the HEADER record is checked first
    with open(path, "rb") as stream:
        head = stream.read(4)
    if len(head) < 4 or head[0:2] != b"\x00\x06" or head[2:4] != b"\x00\x02":
        raise InputError(f"not a GDSII stream (no HEADER record): {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")

    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(layout.cell(index).name for index in layout.each_top_cell())) or "none"
        raise InputError(f"no cell {top_name} in {path} (top cells: {names})")
    layout.flatten(top.cell_index(), -1, True)
    return layout, top
