import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "checks"))
from gds_input import InputError, read_top  # noqa: E402

TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)

CUT = 170
CUT_SPACE = 170
TAP_ENCLOSES_CUT = 60
LI_ENCLOSES_CUT = 80


class EditError(Exception):
    pass


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    return index, (db.Region() if index is None else db.Region(top.shapes(index)))


def ring_hole(layout, top):
    _, tap = layer_region(layout, top, TAP)
    rings = [polygon for polygon in tap.merged().each() if polygon.holes() == 1]
    if len(rings) != 1:
        raise EditError(f"expected one tap ring with one hole, found {len(rings)}")
    ring = rings[0].downcast()
    hole = db.Polygon(list(ring.each_point_hole(0)))
    if not hole.is_box():
        raise EditError("the ring's hole is not a rectangle")
    return db.Region(ring), hole.bbox()


class Loop:
    """Positions along the inner edge of a rectangular ring, counter-clockwise from its lower left corner."""

    def __init__(self, hole):
        self.hole = hole
        self.sides = [
            ("bottom", hole.width()),
            ("right", hole.height()),
            ("top", hole.width()),
            ("left", hole.height()),
        ]
        self.perimeter = 2 * (hole.width() + hole.height())

    def span(self, box):
        hole = self.hole
        spans = []
        start = 0
        for side, length in self.sides:
            if side == "bottom" and box.top <= hole.bottom:
                low, high = box.left - hole.left, box.right - hole.left
            elif side == "right" and box.left >= hole.right:
                low, high = box.bottom - hole.bottom, box.top - hole.bottom
            elif side == "top" and box.bottom >= hole.top:
                low, high = hole.right - box.right, hole.right - box.left
            elif side == "left" and box.right <= hole.left:
                low, high = hole.top - box.top, hole.top - box.bottom
            else:
                start += length
                continue
            spans.append((start + min(max(low, 0), length), start + min(max(high, 0), length)))
            start += length
        return spans

    def place(self, position):
        """A cut whose leading edge sits at `position`, or None where it would run round a corner."""
        hole = self.hole
        start = 0
        for side, length in self.sides:
            if start <= position and position + CUT <= start + length:
                along = position - start
                inset = TAP_ENCLOSES_CUT
                if side == "bottom":
                    x = hole.left + along
                    return db.Box(x, hole.bottom - inset - CUT, x + CUT, hole.bottom - inset)
                if side == "right":
                    y = hole.bottom + along
                    return db.Box(hole.right + inset, y, hole.right + inset + CUT, y + CUT)
                if side == "top":
                    x = hole.right - along
                    return db.Box(x - CUT, hole.top + inset, x, hole.top + inset + CUT)
                y = hole.top - along
                return db.Box(hole.left - inset - CUT, y - CUT, hole.left - inset, y)
            start += length
        return None


def cut_stretch(layout, top, stretch):
    # one stretch between two cuts of exactly `stretch` nm along the inner edge,
    # every other cut left as drawn
    ring, hole = ring_hole(layout, top)
    index, licon = layer_region(layout, top, LICON)
    cuts = [polygon.bbox() for polygon in licon.inside(ring).each()]
    loop = Loop(hole)

    starts = []
    bottom = loop.sides[0][1]
    for box in cuts:
        spans = loop.span(box)
        if len(spans) == 1 and 0 < spans[0][0] and spans[0][1] - spans[0][0] == CUT and spans[0][1] < bottom:
            starts.append((spans[0][1], box))

    for end, first in sorted(starts):
        placed = loop.place(end + stretch)
        if placed is not None:
            break
    else:
        raise EditError(f"no place on the ring for a stretch of {stretch} nm")

    clear_to = end + stretch + CUT + CUT_SPACE
    keep = [box for box in cuts if box == first or
            all(high <= end or low >= clear_to for low, high in loop.span(box))]

    shapes = top.shapes(index)
    shapes.clear()
    for box in keep + [placed]:
        shapes.insert(box)


def li_islands(layout, top):
    # every second cut is taken out and each cut left gets an li pad of its own,
    # so no li joins one cut to the next
    ring, hole = ring_hole(layout, top)
    licon_index, licon = layer_region(layout, top, LICON)
    li_index, li = layer_region(layout, top, LI)
    loop = Loop(hole)
    on_ring = [polygon.bbox() for polygon in licon.inside(ring).each()]
    on_ring.sort(key=lambda box: min(low for low, _ in loop.span(box)))
    kept = on_ring[::2]
    others = licon.outside(ring)

    pads = db.Region()
    for box in kept:
        pads.insert(box.enlarged(LI_ENCLOSES_CUT, LI_ENCLOSES_CUT))
    li = (li - ring.sized(LI_ENCLOSES_CUT)) + pads

    top.shapes(licon_index).clear()
    top.shapes(licon_index).insert(others)
    for box in kept:
        top.shapes(licon_index).insert(box)
    top.shapes(li_index).clear()
    top.shapes(li_index).insert(li)


def drop_layer(layout, top, spec):
    layer, datatype = (int(part) for part in spec.split("/"))
    index = layout.find_layer(layer, datatype)
    if index is None:
        raise EditError(f"no layer {spec} to drop")
    layout.clear_layer(index)


def main(arguments):
    if len(arguments) != 4:
        print("usage: ring_edit.py GDS TOPCELL EDIT VALUE", file=sys.stderr)
        return 2
    path, top_name, edit, value = arguments

    try:
        layout, top = read_top(path, top_name)
    except InputError as error:
        print(f"ring edit: {error}", file=sys.stderr)
        return 2
    if abs(layout.dbu - 0.001) > 1e-9:
        print(f"ring edit: {path} has a database unit of {layout.dbu} um, not 1 nm", file=sys.stderr)
        return 2

    try:
        if edit == "cut_stretch_um":
            cut_stretch(layout, top, round(float(value) * 1000))
        elif edit == "li_islands":
            li_islands(layout, top)
        elif edit == "drop_layer":
            drop_layer(layout, top, value)
        else:
            raise EditError(f"unknown edit {edit}")
    except EditError as error:
        print(f"ring edit: {path}: {error}", file=sys.stderr)
        return 2

    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
