# Guard ring check of one cell of a GDS file, run by the KLayout Python module.
# The cell is flattened and its ptap (Activ under pSD, not under GatPoly,
# outside NWell) must close into a ring of the given width whose hole holds
# every nMOS active shape, with unbroken Metal1 and contacts over it. An nMOS
# active shape is Activ outside pSD and NWell, crossed by GatPoly or not, so
# n+ diffusion without a gate must lie inside the ring as well.

import math
import os
import sys

# drawing layers of IHP SG13G2, as the kit's KLayout layer properties give them
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

GDS_HEADER = b"\x00\x06\x00\x02"


class Unreadable(Exception):
    pass


def say(cell, line):
    print("guard ring: FAIL %s: %s" % (cell, line))


# input

def read(db, path, name):
    if not os.path.exists(path):
        raise Unreadable("GDS file %s does not exist" % path)
    if not os.path.isfile(path):
        raise Unreadable("%s is not a file" % path)
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise Unreadable("cannot read %s: %s" % (path, error.strerror))

    # KLayout guesses the format from the content and would read an OASIS or
    # DXF file as well, so the GDSII HEADER record is looked for first.
    if head != GDS_HEADER:
        raise Unreadable("%s is not a GDSII stream (it does not begin with a HEADER record)" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable("cannot read %s: %s" % (path, str(error).split(" in Layout.read")[0]))
    cell = layout.cell(name)
    if cell is None:
        raise Unreadable("cell %s is not in %s" % (name, path))
    return layout, cell


def layer(db, layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged(True, 0)


# geometry helpers

def merged(region):
    # Corner-touching shapes stay apart, since a ring joined only at a corner
    # is open in silicon and in the kit's rules.
    return region.merged(True, 0)


def hole_region(db, polygons):
    holes = db.Region()
    for polygon in polygons:
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return merged(holes)


def has_hole(db, region):
    return any(polygon.holes() for polygon in merged(region).each())


def encloses(db, region, inner):
    return (inner - hole_region(db, merged(region).each())).is_empty()


# Pieces of the band that the body lacks and without which the band would not
# close: the gaps of an open ring.
def gaps(db, body, band, closes):
    missing = merged(band - body)
    pieces = list(missing.each())
    if not pieces or not closes(body + missing):
        return []
    found = []
    for index, piece in enumerate(pieces):
        rest = db.Region()
        for other, polygon in enumerate(pieces):
            if other != index:
                rest.insert(polygon)
        if not closes(body + rest):
            found.append(piece.bbox())
    return sorted(found, key=lambda box: (box.left, box.bottom))


# reporting in um

def um(layout, value):
    return "%.3f" % (value * layout.dbu)


def point(layout, x, y):
    return "(%s, %s)" % (um(layout, x), um(layout, y))


def centre(layout, box):
    return point(layout, (box.left + box.right) // 2, (box.bottom + box.top) // 2)


def size(layout, box):
    return "%s um by %s um" % (um(layout, box.width()), um(layout, box.height()))


def span(layout, box):
    return "%s-%s" % (point(layout, box.left, box.bottom), point(layout, box.right, box.top))


# checks

# The ring is taken to be drawn along the outline of all the ptap or of one of
# its three largest pieces, whichever leaves the least area missing, so that a
# stray tap beside the ring does not hide its gap.
def open_ring(db, layout, tap, width):
    outlines = [tap.bbox()]
    for piece in sorted(tap.each(), key=lambda polygon: -polygon.area())[:3]:
        if piece.bbox() not in outlines:
            outlines.append(piece.bbox())
    best = []
    for box in outlines:
        if box.width() <= 2 * width or box.height() <= 2 * width:
            continue
        band = db.Region(box) - db.Region(box.enlarged(-width, -width))
        found = gaps(db, tap, band, lambda region: has_hole(db, region))
        if found and (not best or area(found) < area(best)):
            best = found
    if not best:
        return ["ptap does not close into a ring around %s" % centre(layout, tap.bbox())]
    return ["ring is open: a gap %s at %s" % (size(layout, gap), centre(layout, gap)) for gap in best]


def area(boxes):
    return sum(box.area() for box in boxes)


def narrow_parts(db, layout, ring, width):
    markers = ring.width_check(width)
    pieces = merged(markers.polygons())
    faults = []
    for piece in sorted(pieces.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        box = piece.bbox()
        least = min(pair.distance() for pair in markers.each() if pair.bbox().touches(box))
        faults.append("ring is %s um wide, narrower than %s um, at %s"
                      % (um(layout, least), um(layout, width), centre(layout, box)))
    return faults


def ring_metal(db, layout, ring, metal, contacts):
    faults = []
    inner = hole_region(db, ring.each())
    on = merged(metal & ring)
    closes = lambda region: encloses(db, region, inner)
    if not closes(on):
        found = gaps(db, on, ring, closes)
        for gap in found:
            faults.append("Metal1 over the ring is open: a gap %s at %s" % (size(layout, gap), centre(layout, gap)))
        if not found:
            faults.append("Metal1 over the ring does not close around %s" % centre(layout, ring.bbox()))
    if (contacts & ring & metal).is_empty():
        faults.append("no Cont joins the ring's Metal1 to the tap, ring around %s" % centre(layout, ring.bbox()))
    return faults


def check(db, layout, cell, width):
    activ = layer(db, layout, cell, ACTIV)
    gatpoly = layer(db, layout, cell, GATPOLY)
    contacts = layer(db, layout, cell, CONT)
    metal = layer(db, layout, cell, METAL1)
    psd = layer(db, layout, cell, PSD)
    nwell = layer(db, layout, cell, NWELL)

    # ptap and n-type active, derived as the kit's LVS does
    tap = merged(activ.and_(psd).not_(gatpoly).not_(nwell))
    nactive = merged(activ.not_(psd).not_(nwell))
    devices = sorted(nactive.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))

    faults = []
    if tap.is_empty():
        faults.append("no ptap in the cell (Activ under pSD, outside NWell and GatPoly)")
    if nactive.overlapping(gatpoly).is_empty():
        faults.append("no nMOS device in the cell (Activ outside pSD and NWell, crossed by GatPoly)")
    if faults:
        return faults, {}

    rings = [polygon for polygon in tap.each() if polygon.holes()]
    if not rings:
        return open_ring(db, layout, tap, width), {}

    # enclosure: each device inside the hole of one ring
    guard = []
    outside = []
    for device in devices:
        shape = db.Region(device)
        holders = [ring for ring in rings if (shape - hole_region(db, [ring])).is_empty()]
        if not holders:
            outside.append(device)
        for ring in holders:
            if ring not in guard:
                guard.append(ring)
    word = "the ring" if guard else "every closed ptap ring"
    for device in outside:
        box = device.bbox()
        faults.append("nMOS active %s lies outside %s at %s" % (span(layout, box), word, centre(layout, box)))
    if not guard:
        return faults, {}

    ring = merged(db.Region(guard))
    faults += narrow_parts(db, layout, ring, width)
    faults += ring_metal(db, layout, ring, metal, contacts)
    summary = {
        "rings": len(guard),
        "devices": len(devices),
        "contacts": (contacts & ring).count(),
        "box": ring.bbox(),
    }
    return faults, summary


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: guard_ring.py GDS CELL WIDTH_UM\n")
        return 2
    path, name, width_text = argv[1:]
    try:
        width_um = float(width_text)
    except ValueError:
        width_um = float("nan")
    if not math.isfinite(width_um) or width_um <= 0:
        say(name, "ring width '%s' is not a positive number of um" % width_text)
        return 1
    try:
        import klayout.db as db
    except ImportError as error:
        say(name, "the KLayout Python module does not load: %s" % error)
        return 1

    try:
        layout, cell = read(db, path, name)
    except Unreadable as error:
        say(name, str(error))
        return 1
    width = int(round(width_um / layout.dbu))
    if abs(width * layout.dbu - width_um) > 1e-9:
        say(name, "ring width %s um is not a whole number of %s um grid steps" % (width_text, layout.dbu))
        return 1

    faults, summary = check(db, layout, cell, width)
    for fault in faults:
        say(name, fault)
    if faults:
        return 1
    print("closed rings: %d within %s, at least %s um wide, %d contacts, nMOS active shapes inside: %d of %d"
          % (summary["rings"], span(layout, summary["box"]), um(layout, width),
             summary["contacts"], summary["devices"], summary["devices"]))
    print("guard ring: pass %s" % name)
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv)
    except Exception as error:
        name = sys.argv[2] if len(sys.argv) > 2 else "?"
        say(name, "the check crashed: %s: %s" % (type(error).__name__, error))
        status = 1
    sys.exit(status)
