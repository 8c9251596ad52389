#!/usr/bin/env python3
"""Small GDS files and summaries for the tests of tools/extblock.py (klayout.db).

    gds.py summary GDS TOP       each layer of TOP flattened: 'L/D polygons area_um2 box', one
                                 line a layer in order, then 'cells NAME ...' and 'texts N'
    gds.py polygons GDS TOP L D  the merged polygons of one layer, one line each, in um
    gds.py plain OUT             top cell mixer_core with Metal1 and a label, no rppd
    gds.py bare_polyres OUT      top cell mixer_core with a PolyRes bar and GatPoly heads in pSD
                                 but no SalBlock (not an rppd)
    gds.py nested OUT            cell mixer_core placed inside a cell wrapper
"""

import sys

import klayout.db as db


def flat(layout, top, li):
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def summary(path, top_name):
    ly = db.Layout()
    ly.read(path)
    top = ly.cell(top_name)
    if top is None:
        print(f"no cell {top_name}")
        return 1
    rows = []
    texts = 0
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = flat(ly, top, li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                texts += 1
            it.next()
        if r.is_empty():
            continue
        b = r.bbox()
        rows.append((info.layer, info.datatype,
                     f"{info.layer}/{info.datatype} {r.count()} {r.area() * ly.dbu ** 2:.4f} "
                     f"{b.left * ly.dbu:.3f},{b.bottom * ly.dbu:.3f},{b.right * ly.dbu:.3f},{b.top * ly.dbu:.3f}"))
    for _, _, line in sorted(rows):
        print(line)
    print("cells " + " ".join(sorted(c.name for c in ly.each_cell())))
    print(f"texts {texts}")
    return 0


def polygons(path, top_name, layer, datatype):
    ly = db.Layout()
    ly.read(path)
    li = ly.find_layer(int(layer), int(datatype))
    if li is None:
        return 0
    for p in flat(ly, ly.cell(top_name), li).each():
        print(" ".join(f"{pt.x * ly.dbu:.3f},{pt.y * ly.dbu:.3f}" for pt in p.each_point_hull()))
    return 0


def write(ly, path):
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    ly.write(path, opts)
    return 0


def plain(path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("mixer_core")
    m1 = ly.layer(8, 0)
    top.shapes(m1).insert(db.Box(0, 0, 1000, 1000))
    top.shapes(ly.layer(8, 25)).insert(db.Text("vss", db.Trans(500, 500)))
    return write(ly, path)


def bare_polyres(path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("mixer_core")
    top.shapes(ly.layer(128, 0)).insert(db.Box(-250, -2800, 250, 2800))
    gp = ly.layer(5, 0)
    top.shapes(gp).insert(db.Box(-250, 2800, 250, 3230))
    top.shapes(gp).insert(db.Box(-250, -3230, 250, -2800))
    top.shapes(ly.layer(14, 0)).insert(db.Box(-430, -3410, 430, 3410))
    return write(ly, path)


def nested(path):
    ly = db.Layout()
    ly.dbu = 0.001
    core = ly.create_cell("mixer_core")
    core.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    wrapper = ly.create_cell("wrapper")
    wrapper.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    return write(ly, path)


if __name__ == "__main__":
    cmd, args = sys.argv[1], sys.argv[2:]
    sys.exit({"summary": summary, "polygons": polygons, "plain": plain,
              "bare_polyres": bare_polyres, "nested": nested}[cmd](*args))
