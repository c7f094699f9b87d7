# Writes the GDS fixtures of cirfet/layout/guard_ring.test into the folder given.
# Each is a ring of 0.8 um tie segments around one nMOS device, as lna_tie and
# the tiler draw it, with one fault; all coordinates are in nm.

import os
import random
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

PITCH = 800
INNER = (0, 0, 3200, 3200)


def segments():
    x0, y0, x1, y1 = INNER
    corners = []
    for i in range(-1, (x1 - x0) // PITCH + 1):
        corners.append((x0 + i * PITCH, y0 - PITCH))
        corners.append((x0 + i * PITCH, y1))
    for j in range((y1 - y0) // PITCH):
        corners.append((x0 - PITCH, y0 + j * PITCH))
        corners.append((x1, y0 + j * PITCH))
    ring = {}
    for x, y in corners:
        square = (x, y, x + PITCH, y + PITCH)
        ring[(x, y)] = {
            ACTIV: square,
            PSD: square,
            CONT: (x + 320, y + 320, x + 480, y + 480),
            METAL1: square,
        }
    return ring


def device(x, y):
    return [(ACTIV, (x, y, x + 1200, y + 2000)), (GATPOLY, (x + 535, y - 200, x + 665, y + 2200))]


def write(folder, case, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_" + case)
    for spec, box in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.Box(*box))
    path = os.path.join(folder, "guard_ring_%s.gds" % case)
    layout.write(path)
    return path


def ring_shapes(ring):
    return [(spec, box) for corner in sorted(ring) for spec, box in ring[corner].items()]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    inside = device(1000, 600)

    clean = write(folder, "clean", ring_shapes(segments()) + inside)

    # Activ of one top segment 5 nm short, leaving a gap to its neighbour
    ring = segments()
    ring[(1600, 3200)][ACTIV] = (1600, 3200, 2395, 4000)
    write(folder, "gap", ring_shapes(ring) + inside)

    # the same gap with a stray tap square beside the ring
    write(folder, "gap_island", ring_shapes(ring) + inside
          + [(ACTIV, (6000, 6000, 6800, 6800)), (PSD, (6000, 6000, 6800, 6800))])

    # gaps of one grid step on the left and the right side, which split the
    # ring in two
    ring = segments()
    ring[(-800, 800)][ACTIV] = (-800, 800, 0, 1595)
    ring[(3200, 1600)][ACTIV] = (3200, 1600, 4000, 2395)
    write(folder, "gap_two", ring_shapes(ring) + inside)

    # one top segment 5 nm lower on its outer edge
    ring = segments()
    ring[(800, 3200)][ACTIV] = (800, 3200, 1600, 3995)
    write(folder, "narrow", ring_shapes(ring) + inside)

    # two neighbouring top segments 5 nm and 10 nm low, in both orders
    ring = segments()
    ring[(800, 3200)][ACTIV] = (800, 3200, 1600, 3995)
    ring[(1600, 3200)][ACTIV] = (1600, 3200, 2400, 3990)
    write(folder, "narrow_two", ring_shapes(ring) + inside)
    ring = segments()
    ring[(800, 3200)][ACTIV] = (800, 3200, 1600, 3990)
    ring[(1600, 3200)][ACTIV] = (1600, 3200, 2400, 3995)
    write(folder, "narrow_two_swapped", ring_shapes(ring) + inside)

    # the lower left corner segment left out, so the sides meet at a point
    ring = segments()
    del ring[(-800, -800)]
    write(folder, "corner", ring_shapes(ring) + inside)

    # a GatPoly line and an NWell across the ring
    write(folder, "poly", ring_shapes(segments()) + inside + [(GATPOLY, (3200, 1535, 4000, 1665))])
    write(folder, "nwell", ring_shapes(segments()) + inside + [(NWELL, (-1000, 1000, 0, 1400))])

    # Metal1 of one right segment 5 nm short
    ring = segments()
    ring[(3200, 2400)][METAL1] = (3200, 2400, 4000, 3195)
    write(folder, "metal_gap", ring_shapes(ring) + inside)

    ring = segments()
    for corner in ring:
        del ring[corner][CONT]
    write(folder, "no_contact", ring_shapes(ring) + inside)

    # devices one grid step outside the outer edge, right alone, then left
    # and right written in both orders
    right = device(4005, 600)
    left = device(-2005, 600)
    write(folder, "outside", ring_shapes(segments()) + inside + right)
    write(folder, "outside_two", ring_shapes(segments()) + inside + left + right)
    write(folder, "outside_two_swapped", ring_shapes(segments()) + right + left + inside)

    # n+ diffusion without a gate, one grid step outside
    write(folder, "diffusion", ring_shapes(segments()) + inside + [(ACTIV, (4005, 600, 4805, 1400))])

    # a device whose Activ abuts the inner edge of the ring
    write(folder, "abut", ring_shapes(segments()) + device(0, 600))

    # the bottom row of segments only
    ring = segments()
    write(folder, "bar", ring_shapes({corner: ring[corner] for corner in ring if corner[1] < 0}) + inside)

    write(folder, "no_ring", inside)
    write(folder, "no_device", ring_shapes(segments()))

    # random bytes, the same after a GDSII HEADER record, and the clean file
    # cut short
    noise = random.Random(1)
    garbage = bytes(noise.getrandbits(8) for _ in range(4096))
    with open(os.path.join(folder, "guard_ring_garbled.gds"), "wb") as handle:
        handle.write(garbage)
    with open(os.path.join(folder, "guard_ring_garbled_header.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58" + garbage)
    with open(clean, "rb") as handle:
        stream = handle.read()
    with open(os.path.join(folder, "guard_ring_truncated.gds"), "wb") as handle:
        handle.write(stream[:len(stream) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.stderr.write("usage: guard_ring_make.py FOLDER\n")
        sys.exit(2)
    main(sys.argv[1])
