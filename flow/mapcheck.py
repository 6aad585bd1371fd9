# mapcheck.py: the placement of a tiled block's leaf instances against its printed map (flow/mapcheck.tcl
# runs it with $PYTHON_EXE, which has KLayout's module).
#   $PYTHON_EXE flow/mapcheck.py lvsdb=X.lvsdb gds=X.gds design=NAME map=cells/NAME/map.txt out=OUT.tsv
#
# The map (cells/<design>/map.txt) is the block's printed placement: one code per leaf instance, rows
# top first between 'map' and 'end', and a line 'leaf CELL PREFIX' naming the leaf cell and the
# schematic's instance names (X<PREFIX><row>_<column> in the netlist, <PREFIX><row>_<column> in the
# LVS database; rows counted from the bottom, columns from the left, two digits each). The schematic is written from the same map, so the schematic instance
# PREFIXjj_ii belongs to the group coded at row jj, column ii.
#
# The LVS database pairs every layout instance of the leaf with a schematic instance by connectivity
# alone. Units of one group in one row are interchangeable, so the pairing among them is arbitrary,
# but a layout instance wired into another group pairs with a schematic instance of that other group.
# For every paired leaf instance the check reads its place in the layout (the centre of the leaf's
# bounding box, through the instance's transformation; the distinct centres must form the map's grid)
# and compares the map's code at that place with the map's code of the schematic instance it is paired
# with. A difference is a unit placed where the map does not put its group: a change that DRC and LVS
# both pass (two units of different groups in one row trading their wiring). Every leaf instance of
# the layout must be paired; every map place must hold one.
# Writes OUT.tsv (measurement form): map_units, map_mismatch; prints each mismatch. Exit 0 only when
# every input was read and no place differs.
import re
import sys

import klayout.db as db

args = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
for k in ("lvsdb", "gds", "design", "map", "out"):
    if k not in args:
        sys.exit(f"mapcheck: need {k}=...")


def fail(msg):
    print(f"mapcheck: ERROR: {msg}")
    sys.exit(2)


def read_map(path):
    rows, leaf, prefix, state = [], None, None, 0
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        w = line.split()
        if w[0] == "leaf":
            if len(w) != 3:
                fail(f"{path}: 'leaf CELL PREFIX' expected: {line}")
            leaf, prefix = w[1], w[2]
        elif line == "map":
            state = 1
        elif line == "end":
            state = 2
        elif state == 1:
            rows.append(w)
        else:
            fail(f"{path}: line outside 'map' ... 'end': {line}")
    if state != 2 or not rows or leaf is None:
        fail(f"{path}: needs a 'leaf' line and a 'map' ... 'end' block")
    if len({len(r) for r in rows}) != 1:
        fail(f"{path}: rows of different length")
    return leaf, prefix, rows[::-1]   # bottom row first


leaf, prefix, grid = read_map(args["map"])
nrows, ncols = len(grid), len(grid[0])
design = args["design"]

ly = db.Layout()
ly.read(args["gds"])
if not ly.has_cell(leaf):
    fail(f"the layout {args['gds']} has no cell {leaf}")
box = ly.cell(leaf).dbbox()
if box.empty():
    fail(f"cell {leaf} holds no shape")
centre = box.center()

lvs = db.LayoutVsSchematic()
lvs.read(args["lvsdb"])
xref = lvs.xref()
pairs = None
for cp in xref.each_circuit_pair():
    a = cp.first()
    if a is not None and a.name.lower() == design.lower():
        pairs = list(xref.each_subcircuit_pair(cp))
if pairs is None:
    fail(f"{args['lvsdb']}: no circuit {design} in the cross-reference")

units = []
for sp in pairs:
    a, b = sp.first(), sp.second()
    if a is not None and a.circuit_ref().name.lower() != leaf.lower():
        continue
    if b is not None and a is None and b.circuit_ref().name.lower() != leaf.lower():
        continue
    if a is None or b is None:
        fail(f"a {leaf} instance is not paired (layout {a.name if a else None}, schematic {b.name if b else None})")
    m = re.fullmatch(r"X?" + re.escape(prefix) + r"(\d\d)_(\d\d)", b.name, re.I)
    if not m:
        fail(f"schematic instance {b.name} is not named {prefix}<row>_<column>")
    c = a.trans * centre
    units.append((round(c.x, 3), round(c.y, 3), int(m.group(1)), int(m.group(2)), b.name))

xs = sorted({u[0] for u in units})
ys = sorted({u[1] for u in units})
if len(xs) != ncols or len(ys) != nrows or len(units) != nrows * ncols:
    fail(f"{len(units)} {leaf} instances on {len(xs)} columns and {len(ys)} rows; the map has {nrows} x {ncols}")
seen = set()
bad = []
for x, y, sr, sc, name in units:
    r, c = ys.index(y), xs.index(x)
    if (r, c) in seen:
        fail(f"two {leaf} instances at row {r}, column {c}")
    seen.add((r, c))
    if sr >= nrows or sc >= ncols:
        fail(f"schematic instance {name} lies outside the map")
    here, its = grid[r][c], grid[sr][sc]
    if here != its:
        bad.append(f"row {r:2d} column {c:2d}: the map has {here}, the unit placed there is wired as {name} ({its})")

with open(args["out"], "w") as fh:
    fh.write("netlist\tcorner\tselect\tweight\tfreq_GHz\tquantity\tvalue\n")
    fh.write(f"layout\t-\t-\t-\t-\tmap_units\t{len(units)}\n")
    fh.write(f"layout\t-\t-\t-\t-\tmap_mismatch\t{len(bad)}\n")
for b in bad:
    print("mapcheck: " + b)
print(f"mapcheck: {len(units)} {leaf} instances, {len(bad)} placed against the map")
sys.exit(1 if bad else 0)
