#!/usr/bin/env python3
"""Magic's GDS of a drawn cell, made whole for the kit's checks: EXTBlock over every rppd.

    $PYTHON_EXE tools/extblock.py IN.gds OUT.gds --top CELL --rppd N [--log MAGIC.log]

Magic's GDS writer gives an rppd its body on PolyRes (128/0), its heads on GatPoly (5/0), its
pSD (14/0) and SalBlock (28/0), but no EXTBlock (111/0): the kit's rule deck then does not
recognise the device (DRC stays silent, LVS finds no rppd). This script writes OUT.gds equal to
IN.gds with EXTBlock added in the top cell over each rppd's body and heads, grown by 0.18 um
(the SG13G2 layout rules, rule Rppd.d: EXTBlock encloses the resistor's poly by 0.18 um), and
gaps under 0.31 um between neighbours closed (rules EXTB.a and EXTB.b, width and space 0.31 um;
the same grow 155 / shrink 155 that the kit's Magic output rules write for EXTBlock). Nothing
else in the layout is changed.

An rppd body is a merged PolyRes polygon lying inside pSD and SalBlock and not over nSD (7/0);
its heads are the pieces of GatPoly inside pSD that touch it.

Fails (exit 1, a line starting 'extblock:') on: a missing or unreadable IN.gds, no cell named
--top, or one that is not a top cell, fewer rppd bodies than --rppd (the schematic's count: a
resistor drawn in segments has more bodies, one missing from the drawing fewer; none where the
schematic has some is the case Magic's writer once hid), PolyRes that is not an rppd (the
script knows no other resistor), and, with --log, an error in Magic's log (Magic exits 0 after
a failed script).
"""

import argparse
import os
import re
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

ENCLOSURE_UM = 0.18  # Rppd.d: EXTBlock enclosure of the resistor's poly
HALF_SPACE_UM = 0.155  # EXTB.a/EXTB.b 0.31 um: gaps and notches narrower are closed


class Failure(Exception):
    pass


def magic_log_errors(text):
    """Lines of a Magic batch log that report a failure.

    Magic exits 0 when its script fails; it says so only in the log: 'Error parsing ...' (a Tcl
    error that ended the script), any other line with 'error' (but a DRC count of zero),
    'Cannot open' (a file it could not write), 'Unrecognized layer', and 'Cell X couldn't be
    read' unless Magic goes on to create that cell (a first `load` of a new cell does that).
    """
    lines = text.splitlines()
    bad = []
    for i, line in enumerate(lines):
        s = line.strip()
        if re.search(r"error", s, re.IGNORECASE):
            if re.fullmatch(r"Total DRC errors found: 0", s):
                continue
            bad.append(s)
        elif re.search(r"Cannot open|Unrecognized layer|Unknown (command|option)", s):
            bad.append(s)
        elif re.search(r"couldn't be read", s):
            after = " ".join(x.strip() for x in lines[i + 1:i + 3])
            if "Creating new cell" not in after:
                bad.append(s)
    return bad


def region(layout, cell, layer):
    li = layout.find_layer(*layer)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def add_extblock(layout, top):
    """Adds EXTBlock to `top` over every rppd; returns (rppd bodies, EXTBlock region)."""
    um = lambda x: int(round(x / layout.dbu))
    polyres = region(layout, top, POLYRES)
    gatpoly = region(layout, top, GATPOLY)
    psd = region(layout, top, PSD)
    nsd = region(layout, top, NSD)
    salblock = region(layout, top, SALBLOCK)

    bodies = polyres.inside(psd).inside(salblock).not_overlapping(nsd)
    others = polyres - bodies
    if not others.is_empty():
        b = others.bbox()
        raise Failure(f"{others.count()} PolyRes (128/0) shapes are not rppd bodies (not inside "
                      f"pSD and SalBlock, or over nSD), the first near ({b.left * layout.dbu:.3f}, "
                      f"{b.bottom * layout.dbu:.3f}) um: this script adds EXTBlock to rppd only")
    heads = (gatpoly & psd).interacting(bodies)
    ext = (bodies + heads).merged().sized(um(ENCLOSURE_UM))
    ext = ext.sized(um(HALF_SPACE_UM)).sized(-um(HALF_SPACE_UM))
    if not ext.is_empty():
        li = layout.layer(*EXTBLOCK)
        top.shapes(li).insert(ext)
    return bodies, ext


def main(argv):
    ap = argparse.ArgumentParser(description="Add EXTBlock (111/0) over every rppd of Magic's GDS.")
    ap.add_argument("gds_in")
    ap.add_argument("gds_out")
    ap.add_argument("--top", required=True, help="the top cell that Magic wrote")
    ap.add_argument("--rppd", type=int, required=True,
                    help="rppd devices in the schematic: the GDS must hold at least as many bodies")
    ap.add_argument("--log", help="Magic's log of the run that wrote gds_in: any error in it fails")
    a = ap.parse_args(argv)

    if a.log is not None:
        if not os.path.isfile(a.log):
            raise Failure(f"no Magic log {a.log}")
        with open(a.log, errors="replace") as fh:
            bad = magic_log_errors(fh.read())
        if bad:
            raise Failure(f"Magic's log {a.log} shows {len(bad)} error line(s); the first: {bad[0]}")
    if not os.path.isfile(a.gds_in) or os.path.getsize(a.gds_in) == 0:
        raise Failure(f"no GDS {a.gds_in} (or it is empty)")
    if a.rppd < 0:
        raise Failure(f"--rppd {a.rppd}: a count of devices is not negative")

    layout = db.Layout()
    try:
        layout.read(a.gds_in)
    except RuntimeError as e:
        raise Failure(f"{a.gds_in} is not a readable GDS: {e}")
    top = layout.cell(a.top)
    if top is None:
        names = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise Failure(f"{a.gds_in} has no cell {a.top} (top cells: {names})")
    if top.cell_index() not in [c.cell_index() for c in layout.top_cells()]:
        raise Failure(f"{a.top} in {a.gds_in} is not a top cell: it is placed inside another")
    if len(layout.top_cells()) > 1:
        others = ", ".join(c.name for c in layout.top_cells() if c.name != a.top)
        print(f"extblock: note: {a.gds_in} has other top cells ({others}); EXTBlock is added "
              f"in {a.top} alone")

    had = region(layout, top, EXTBLOCK).count()
    bodies, ext = add_extblock(layout, top)
    n = bodies.count()
    if n < a.rppd:
        what = "no rppd" if n == 0 else f"{n} rppd bodies"
        raise Failure(f"{a.gds_in}: {what} in {a.top}, where the schematic has {a.rppd} rppd")

    out_dir = os.path.dirname(os.path.abspath(a.gds_out))
    os.makedirs(out_dir, exist_ok=True)
    tmp = a.gds_out + ".tmp"
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    try:
        layout.write(tmp, opts)
    except RuntimeError as e:
        raise Failure(f"could not write {a.gds_out}: {e}")
    os.replace(tmp, a.gds_out)
    area = ext.area() * layout.dbu ** 2
    note = f" (Magic's GDS already had {had} EXTBlock polygons, kept)" if had else ""
    print(f"extblock: {n} rppd bodies in {a.top} (schematic {a.rppd}); EXTBlock 111/0: "
          f"{ext.count()} polygons, {area:.2f} um2{note}; wrote {a.gds_out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Failure as e:
        print(f"extblock: {e}", file=sys.stderr)
        sys.exit(1)
