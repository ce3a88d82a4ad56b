import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
ACTIV = (1, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def layer(layout, pair):
    return layout.layer(db.LayerInfo(*pair))


def bodies_by_cell(layout, top):
    rhigh = db.Region()
    other = set()
    shapes = top.begin_shapes_rec(layer(layout, POLYRES))
    while not shapes.at_end():
        name = layout.cell(shapes.cell_index()).name
        if name.startswith("rhigh"):
            rhigh.insert(shapes.shape().polygon.transformed(shapes.trans()))
        else:
            other.add(name)
        shapes.next()
    return rhigh, other


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{source}: expected one top cell, found {len(tops)}")
    top = tops[0]

    # rppd looks the same in magic's output, so only bodies inside the generator's rhigh cells count
    bodies, other = bodies_by_cell(layout, top)
    if other:
        raise SystemExit(f"{source}: PolyRes outside rhigh cells, in {sorted(other)}")
    if bodies.is_empty():
        raise SystemExit(f"{source}: no rhigh body (PolyRes) found")

    # magic covers rhigh with pSD and SalBlock only: nSD must equal pSD there, and EXTBlock goes on the same shapes
    psd = db.Region(top.begin_shapes_rec(layer(layout, PSD))).merged()
    resistors = psd.interacting(bodies)
    clash = resistors & db.Region(top.begin_shapes_rec(layer(layout, ACTIV)))
    if not clash.is_empty():
        raise SystemExit(f"{source}: pSD over a resistor also covers Activ at {clash.bbox()}")

    for pair in (NSD, EXTBLOCK):
        index = layer(layout, pair)
        drawn = db.Region(top.begin_shapes_rec(index))
        top.shapes(index).insert(resistors - drawn)
    layout.write(target)
    print(f"{target}: {bodies.count()} rhigh bodies under {resistors.count()} implant areas")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: fix_gds.py IN.gds [OUT.gds]")
    fix(sys.argv[1], sys.argv[-1])
