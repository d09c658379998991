import sys

import klayout.db as db

from gds_input import InputError, read_top

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "hvi": (75, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "pnp_id": (82, 44),
}

# ten cut pitches of 0.5 um, so a ring drawn at any pitch up to that passes and only a run of missing cuts fails
CUT_STRETCH_UM = 5.0

WANTED = {
    "nmos": "a p+ substrate ring outside nwell",
    "pmos": "an n+ ring in the gate's own nwell",
    "pnp": "a thin-oxide p+ ring outside nwell, clear of hvi",
}

NAMES = {
    "nmos": ("nMOS gate", "nMOS gates"),
    "pmos": ("pMOS gate", "pMOS gates"),
    "pnp": ("pnp emitter", "pnp emitters"),
}


def load(path, top_name):
    layout, top = read_top(path, top_name)

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.shapes(index))
        regions[name] = region.merged()
    return layout.dbu, regions


def region_of(polygon):
    return db.Region(polygon)


def polygons(region):
    return [polygon.downcast() for polygon in region.each_merged()]


class Ring:
    def __init__(self, polygon, implant, layers, nwells):
        self.polygon = polygon
        self.region = region_of(polygon)
        self.implant = implant
        self.width = max(1, round(2 * polygon.area() / polygon.perimeter()))

        if not self.region.inside(layers["nwell"]).is_empty():
            self.well = "in nwell"
        elif not self.region.outside(layers["nwell"]).is_empty():
            self.well = "outside nwell"
        else:
            self.well = "across the nwell edge"
        self.nwell = None
        for number, nwell in enumerate(nwells):
            if not self.region.inside(nwell).is_empty():
                self.nwell = number
                break

        if (self.region & layers["hvi"]).is_empty():
            self.oxide = "thin-oxide"
        elif not self.region.inside(layers["hvi"]).is_empty():
            self.oxide = "thick-oxide"
        else:
            self.oxide = "across the hvi edge"

        on_ring = layers["licon"].inside(self.region)
        self.cuts = on_ring.inside(layers["li"])
        self.bare_cuts = on_ring.count() - self.cuts.count()

        self.holes = []
        for number in range(polygon.holes()):
            points = list(polygon.each_point_hole(number))
            self.holes.append(Hole(self, db.Polygon(points)))

    def describe(self):
        return f"{self.implant}+ ring {self.well}, {self.oxide}"


class Hole:
    def __init__(self, ring, polygon):
        self.ring = ring
        self.polygon = polygon
        self.region = region_of(polygon)
        self.bbox = polygon.bbox()
        self.area = polygon.area()

    def contains(self, device):
        if not device.bbox.inside(self.bbox):
            return False
        return not device.region.inside(self.region).is_empty()

    def contact_problems(self, dbu):
        ring = self.ring
        if ring.cuts.is_empty():
            problem = "carries no licon cut covered by li"
            if ring.bare_cuts:
                problem += f" ({ring.bare_cuts} licon cuts without li)"
            return [problem]

        # stretches are measured along the inner edge of the ring, onto which
        # every cut is projected, so a corner adds nothing to them
        problems = []
        spans = []
        edges = list(self.polygon.each_edge())
        start = 0
        for edge in edges:
            length = edge.length()
            band = db.Edges([edge]).extended(ring.width, ring.width, ring.width, 0, False) & ring.region
            covered = False
            for cut in ring.cuts.overlapping(band).each():
                along = [project(edge, point) for point in box_corners(cut.bbox())]
                low = min(max(min(along), 0), length)
                high = min(max(max(along), 0), length)
                spans.append((start + low, start + high))
                covered = covered or high > low
            if not covered:
                problems.append(f"has no contacted cut along its side {edge_text(edge, dbu)}")
            start += length

        limit = round(CUT_STRETCH_UM / dbu)
        perimeter = start
        spans.sort()
        reach = spans[0][1]
        gaps = []
        for low, high in spans[1:]:
            if low > reach:
                gaps.append((reach, low))
            reach = max(reach, high)
        gaps.append((reach, spans[0][0] + perimeter))
        for low, high in gaps:
            if high - low > limit:
                where = point_text(point_on(edges, (low + high) / 2 % perimeter), dbu)
                problems.append(
                    f"runs {um(high - low, dbu)} um without a contacted cut near {where}, "
                    f"over the {CUT_STRETCH_UM:g} um limit"
                )

        if problems and ring.bare_cuts:
            problems[-1] += f" ({ring.bare_cuts} licon cuts without li)"
        return problems

    def text(self, dbu):
        return box_text(self.bbox, dbu)


class Device:
    def __init__(self, kind, polygon, nwell):
        self.kind = kind
        self.polygon = polygon
        self.region = region_of(polygon)
        self.bbox = polygon.bbox()
        self.nwell = nwell


def box_corners(box):
    return [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]


def project(edge, point):
    dx, dy = edge.dx(), edge.dy()
    return ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / edge.length()


def point_on(edges, position):
    for edge in edges:
        length = edge.length()
        if position <= length:
            fraction = position / length
            return db.Point(round(edge.p1.x + fraction * edge.dx()), round(edge.p1.y + fraction * edge.dy()))
        position -= length
    return edges[-1].p2


def um(value, dbu):
    return f"{value * dbu:.3f}"


def point_text(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)})"


def box_text(box, dbu):
    return f"{point_text(box.p1, dbu)}-{point_text(box.p2, dbu)}"


def edge_text(edge, dbu):
    return f"{point_text(edge.p1, dbu)}-{point_text(edge.p2, dbu)}"


def find_devices(layers, nwells, dbu, faults):
    nwell = layers["nwell"]
    devices = []

    def nwell_of(region):
        for number, well in enumerate(nwells):
            if not region.inside(well).is_empty():
                return number
        return None

    # mos gates, typed by their diffusion implant ahead of the well, because
    # the nwell of an n+ ring also covers an nfet drawn inside that ring
    gates = layers["poly"] & layers["diff"]
    for polygon in polygons(gates.not_inside(nwell).not_outside(nwell)):
        centre = point_text(polygon.bbox().center(), dbu)
        faults.append(f"MOS gate at {centre} um: straddles the nwell edge")
    for polygon in polygons(gates.inside(nwell) + gates.outside(nwell)):
        region = region_of(polygon)
        n_implant = not region.overlapping(layers["nsdm"]).is_empty()
        p_implant = not region.overlapping(layers["psdm"]).is_empty()
        if n_implant != p_implant:
            kind = "nmos" if n_implant else "pmos"
        else:
            kind = "nmos" if region.inside(nwell).is_empty() else "pmos"
        devices.append(Device(kind, polygon, nwell_of(region)))

    # pnp emitters
    emitters = (layers["diff"] & layers["psdm"]).not_interacting(layers["poly"])
    emitters = emitters.interacting(layers["pnp_id"])
    for polygon in polygons(emitters):
        region = region_of(polygon)
        if region.inside(nwell).is_empty() or region.inside(layers["pnp_id"]).is_empty():
            centre = point_text(polygon.bbox().center(), dbu)
            faults.append(f"pnp emitter at {centre} um: not wholly inside nwell and the PNP identification layer")
            continue
        devices.append(Device("pnp", polygon, nwell_of(region)))
    return devices


def find_rings(layers, nwells):
    rings = []
    mixed_holes = []
    for implant, layer in (("p", "psdm"), ("n", "nsdm")):
        for polygon in polygons(layers["tap"] & layers[layer]):
            if polygon.holes():
                rings.append(Ring(polygon, implant, layers, nwells))

    # a tap loop that changes implant along its length is a ring of neither type
    for polygon in polygons(layers["tap"]):
        for number in range(polygon.holes()):
            points = list(polygon.each_point_hole(number))
            mixed_holes.append(db.Polygon(points))
    return rings, mixed_holes


def right_kind(device, ring):
    if device.kind == "nmos":
        return ring.implant == "p" and ring.well == "outside nwell"
    if device.kind == "pmos":
        return ring.implant == "n" and ring.nwell is not None and ring.nwell == device.nwell
    return ring.implant == "p" and ring.well == "outside nwell" and ring.oxide == "thin-oxide"


def describe_for(device, ring):
    if device.kind == "pmos" and ring.implant == "n" and ring.well == "in nwell":
        return "n+ ring in another nwell"
    return ring.describe()


def open_ring_gap(device, layers, dbu):
    implant = "nsdm" if device.kind == "pmos" else "psdm"
    for polygon in polygons(layers["tap"] & layers[implant]):
        box = polygon.bbox()
        if not device.bbox.inside(box):
            continue
        width = max(1, round(2 * polygon.area() / polygon.perimeter()))
        frame = db.Region(box) - db.Region(box).sized(-width)
        gap = frame - region_of(polygon)
        if gap.is_empty():
            continue
        largest = max(gap.each(), key=lambda piece: piece.area())
        return largest.bbox().center()
    return None


def check(layers, dbu):
    faults = []
    nwells = [region_of(polygon) for polygon in polygons(layers["nwell"])]
    devices = find_devices(layers, nwells, dbu, faults)
    rejected = len(faults)
    rings, mixed_holes = find_rings(layers, nwells)
    holes = sorted((hole for ring in rings for hole in ring.holes), key=lambda hole: hole.area)

    groups = {}
    problems = {}
    contact_cache = {}
    for device in devices:
        around = [hole for hole in holes if hole.contains(device)]
        right = [hole for hole in around if right_kind(device, hole.ring)]
        wanted = WANTED[device.kind]

        for hole in right:
            if id(hole) not in contact_cache:
                contact_cache[id(hole)] = hole.contact_problems(dbu)
        good = [hole for hole in right if not contact_cache[id(hole)]]
        if good:
            groups.setdefault(id(good[0]), (good[0], []))[1].append(device)
            continue

        if right:
            hole = right[0]
            for problem in contact_cache[id(hole)]:
                text = f"{hole.ring.describe()} around {hole.text(dbu)} {problem}"
                problems.setdefault(text, []).append(device)
            continue

        mixed = not around and any(device.bbox.inside(hole.bbox()) and
                                   not device.region.inside(region_of(hole)).is_empty()
                                   for hole in mixed_holes)
        gap = open_ring_gap(device, layers, dbu)
        if mixed:
            text = f"tap ring around it changes implant along its length, wants {wanted}"
        elif gap is not None:
            text = f"ring is open, gap near {point_text(gap, dbu)}, wants {wanted}"
        elif around:
            text = f"wrong ring type, found {describe_for(device, around[0].ring)}, wants {wanted}"
        else:
            text = f"not enclosed by any closed ring, wants {wanted}"
        problems.setdefault(text, []).append(device)

    for hole, members in sorted(groups.values(), key=lambda group: (group[0].bbox.bottom, group[0].bbox.left)):
        counts = []
        for kind in NAMES:
            count = sum(1 for device in members if device.kind == kind)
            if count:
                counts.append(f"{count} {NAMES[kind][0 if count == 1 else 1]}")
        print(f"{hole.ring.describe()} around {hole.text(dbu)} um: {', '.join(counts)}")

    for text, members in problems.items():
        kinds = {device.kind for device in members}
        kind = members[0].kind
        where = ", ".join(point_text(device.bbox.center(), dbu) for device in members)
        if len(members) == 1:
            name = NAMES[kind][0]
        elif len(kinds) == 1:
            name = f"{len(members)} {NAMES[kind][1]}"
        else:
            name = f"{len(members)} devices"
        faults.append(f"{name} at {where} um: {text}")

    total = len(devices) + rejected
    missed = {id(device) for members in problems.values() for device in members}
    return total, faults, rejected + len(missed)


def main(arguments):
    if len(arguments) != 2:
        print("usage: ring_check.py GDS TOPCELL", file=sys.stderr)
        return 2

    try:
        dbu, layers = load(arguments[0], arguments[1])
    except InputError as error:
        print(f"ring check: error: {error}", file=sys.stderr)
        return 2

    total, faults, missed = check(layers, dbu)
    for fault in faults:
        print(fault)

    noun = "device" if total == 1 else "devices"
    if not total:
        print(f"ring check: no MOS gate or pnp emitter found in {arguments[1]}")
        return 1
    if faults:
        print(f"ring check: {total} {noun}, {missed} not enclosed")
        return 1
    print(f"ring check: {total} {noun}, all enclosed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
