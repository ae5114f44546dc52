"""Checks that every p+ ring and p+ tie of a drawn leaf has contacts, which signoff's DRC does not check.

The kit's deck counts any p+ Activ in PWell as a substrate tie for its latch-up rule LU.b, with or
without Cont, and the npn13G2 PCell draws its substrate ring with none. This check takes the
merged p+ regions (Activ 1/0 and pSD 14/0, outside NWell 31/0) of each GDS and fails when one
has no Cont (6/0) in it. Ties of any size are held to this, since the deck counts a small one too.
A region of 10 um2 or more (a ring) also fails when part of it lies more than 2 um from its
nearest contact, so a ring must be contacted all round. Then LU.b is measured again with the
contacted ties alone: every N+ Activ in PWell (Activ not under pSD or nSD block 7/21) must lie
within 20 um of one.

    python3 layout/check_ties.py build/layout/lna_main.gds [more GDS files]

Each GDS is read at its cell named as the file (else its top cell). Exits 1 on any failure, with
one line naming the leaf and the polygon.
"""
import sys
from pathlib import Path

import klayout.db as db

RING_AREA_UM2 = 10.0
RING_REACH_UM = 2.0
LATCHUP_UM = 20.0
STEP_UM = 0.25


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grown(ties, distance, um):
    """The ties grown by a distance, with 90 degree corners cut (octagons, as the kit's deck)."""
    return ties.sized(int(round(distance * um)), 1)


def describe(shape, dbu):
    box = shape if isinstance(shape, db.Box) else shape.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def check(path):
    """Returns the failure lines for one GDS and prints its summary."""
    path = Path(path)
    if not path.is_file():
        return [f"{path.stem}: no GDS at {path}"]
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(path.stem) or layout.top_cell()
    name = cell.name
    dbu = layout.dbu
    um = 1.0 / dbu

    activ = region(layout, cell, 1, 0)
    psd = region(layout, cell, 14, 0)
    nwell = region(layout, cell, 31, 0)
    cont = region(layout, cell, 6, 0).merged()
    nsd_block = region(layout, cell, 7, 21)
    pwell_block = region(layout, cell, 46, 21)

    failures = []
    contacted = db.Region()
    ties = (activ & psd).merged() - nwell
    for polygon in ties.each():
        tie = db.Region(polygon)
        area = polygon.area() * dbu * dbu
        kind = "p+ ring" if area >= RING_AREA_UM2 else "p+ tie"
        count = cont.interacting(tie).count()
        if count == 0:
            failures.append(f"{name}: {kind} at {describe(polygon, dbu)}, {area:.2f} um2, has no contact")
            continue
        if area >= RING_AREA_UM2:
            far = tie - cont.sized(int(round(RING_REACH_UM * um)))
            if not far.is_empty():
                failures.append(f"{name}: {kind} at {describe(polygon, dbu)}, {area:.2f} um2, has parts "
                                f"more than {RING_REACH_UM} um from a contact, near {describe(far.bbox(), dbu)}")
                continue
        contacted.insert(polygon)

    # LU.b with contacted ties only, in steps of STEP_UM
    nactiv = (activ - (psd + nsd_block)) - nwell - pwell_block
    if nactiv.is_empty():
        reach = "no N+ Activ"
    elif contacted.is_empty():
        failures.append(f"{name}: N+ Activ at {describe(nactiv.bbox(), dbu)} and no contacted tie")
        reach = "no contacted tie"
    else:
        distance = 0.0
        while distance <= LATCHUP_UM and not (nactiv - grown(contacted, distance, um)).is_empty():
            distance += STEP_UM
        if distance > LATCHUP_UM:
            left = nactiv - grown(contacted, LATCHUP_UM, um)
            failures.append(f"{name}: N+ Activ at {describe(left.bbox(), dbu)} is more than "
                            f"{LATCHUP_UM} um from a contacted tie (LU.b)")
            reach = f"N+ Activ more than {LATCHUP_UM} um from a contacted tie"
        else:
            reach = f"N+ Activ at most {distance:.2f} um from a contacted tie"
    print(f"{name}: {ties.count()} p+ regions, {contacted.count()} contacted; {reach}")
    return failures


def main(paths):
    if not paths:
        print("usage: check_ties.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failures = []
    for path in paths:
        failures += check(path)
    for line in failures:
        print(f"FAIL {line}", file=sys.stderr)
    if failures:
        print(f"tie check failed: {len(failures)} problem(s)", file=sys.stderr)
        return 1
    print(f"tie check passed: {len(paths)} leaves")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
