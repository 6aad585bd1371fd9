# guardring.py: geometry of the guard-ring check (flow/guardring.tcl runs it).
#   $PYTHON_EXE flow/guardring.py gds=X.gds cell=NAME out=groups.tsv   (klayout module)
#   klayout -zz -r flow/guardring.py -rd gds=X.gds -rd cell=NAME -rd out=groups.tsv
# Reads the cell flat (a copy in memory; the layout is not changed) and writes one
# line per MOSFET group: status (ringed|unringed), its box in um, and why.
#
# MOSFET gates, as the kit's LVS deck derives them: GatPoly AND Activ, minus the
# resistor markers (PolyRes, RES), minus the layers that make a gate something else
# or no device (TRANS and EmWind/EmWiHV of the HBTs, SalBlock, EXTBlock, nSD,
# nSD.block, Activ.mask, PWell.block, Recog diode/esd, IND, Substrate).
# A MOS island is a piece of Activ (outside the p+ rings) that carries a gate.
#
# A guard ring is a merged polygon of p+ tap: Activ AND pSD, not under NWell and
# not under GatPoly (the kit deck's ptap). It rings a MOS island when the island
# lies in one of the polygon's holes, which needs the ring closed all the way round
# in both Activ and pSD. A ring counts only when it is contacted:
#   - a contact counts when it lies inside the ring's Activ and under Metal1;
#   - every point of the ring lies within CONT_REACH_UM of such a contact, measured
#     along the ring (the contacts grown in small steps inside the ring only).
# So there are contacts on every side longer than 2 * CONT_REACH_UM and no stretch
# of the ring longer than about 2 * CONT_REACH_UM without one.
# Islands in the same hole of the same ring form one group; an island in no
# qualifying ring is one unringed group.
import sys
import klayout.db as db

CONT_REACH_UM = 1.0
GROW_STEP_UM = 0.05

# name=value arguments when run by a Python interpreter; -rd sets them as globals
for arg in sys.argv[1:]:
    if "=" in arg:
        key, value = arg.split("=", 1)
        globals()[key] = value

gds = globals().get("gds")
cell_name = globals().get("cell")
out = globals().get("out")
if not gds or not cell_name or not out:
    raise RuntimeError("need -rd gds=... -rd cell=... -rd out=...")

layout = db.Layout()
layout.read(gds)  # raises on a file that is not a layout
cell = layout.cell(cell_name)
if cell is None:
    raise RuntimeError("cell %s not in %s (cells: %s)" % (
        cell_name, gds, " ".join(c.name for c in layout.top_cells())))
dbu = layout.dbu


def region(layer, datatype):
    li = layout.find_layer(layer, datatype)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


activ = region(1, 0)
gatpoly = region(5, 0)
cont = region(6, 0)
metal1 = region(8, 0)
psd = region(14, 0)
nwell = region(31, 0)
res_mk = region(128, 0) + region(24, 0)
exclude = db.Region()
for ld in [(26, 0), (33, 0), (156, 0), (28, 0), (111, 0), (7, 0), (7, 21), (1, 20),
           (46, 21), (99, 30), (99, 31), (27, 0), (27, 2), (40, 0)]:
    exclude += region(*ld)
exclude.merge()

gates = (gatpoly & activ) - res_mk - exclude
ptap = (activ & psd) - nwell - gatpoly
ptap.merge()
islands = (activ - ptap).interacting(gates)


def um_box(b):
    return "%.3f\t%.3f\t%.3f\t%.3f" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)


def contact_gap(ring):
    """None when the ring is contacted per the criterion, else a reason."""
    ring_r = db.Region(ring)
    good = cont.inside(ring_r).inside(metal1)
    if good.is_empty():
        return ("ring has no contact under Metal1 (%d contacts in its Activ)"
                % cont.inside(ring_r).count())
    step = int(round(GROW_STEP_UM / dbu))
    covered = good
    for _ in range(int(round(CONT_REACH_UM / GROW_STEP_UM))):
        covered = covered.sized(step) & ring_r
    bare = ring_r - covered
    if bare.is_empty():
        return None
    pieces = sorted(bare.each(), key=lambda p: -p.area())
    c = pieces[0].bbox().center()
    return ("%d ring stretch(es) farther than %.1f um from a contact under Metal1, the largest"
            " near (%.3f, %.3f)" % (len(pieces), CONT_REACH_UM, c.x * dbu, c.y * dbu))


# holes of each p+ ring, and whether that ring is contacted
holes = []  # (hole polygon region, ring index, contact reason or None)
rings = list(ptap.each())
for i, ring in enumerate(rings):
    if ring.holes() == 0:
        continue
    reason = None
    for h in range(ring.holes()):
        hole = db.Region(db.Polygon(list(ring.each_point_hole(h))))
        if not islands.inside(hole).is_empty():
            if reason is None:
                reason = contact_gap(ring) or ""
            holes.append((hole, i, reason))

# any merged Activ with a hole: to tell "a ring, but not p+" from "no ring"
activ_holes = db.Region()
for poly in activ.each():
    for h in range(poly.holes()):
        activ_holes.insert(db.Polygon(list(poly.each_point_hole(h))))

rows = []
groups = {}  # (ring, hole id) -> list of island boxes
for island in islands.each():
    isl = db.Region(island)
    # the innermost qualifying ring guards it; failing that, the innermost ring
    # around it says why it does not count
    good = bad = None
    for k, (hole, ring_i, reason) in enumerate(holes):
        if not isl.inside(hole).is_empty():
            if reason == "":
                if good is None or hole.area() < holes[good][0].area():
                    good = k
            elif bad is None or hole.area() < holes[bad][0].area():
                bad = k
    if good is not None:
        groups.setdefault(good, []).append(island.bbox())
        continue
    if bad is not None:
        why = holes[bad][2]
    elif not isl.inside(activ_holes).is_empty():
        why = "Activ ring around it is not p+ all the way round (pSD missing, or NWell over it)"
    else:
        why = "no closed p+ ring around it (none, or open)"
    rows.append(("unringed", um_box(island.bbox()), why))

for k, boxes in sorted(groups.items()):
    b = db.Box()
    for x in boxes:
        b += x
    rows.append(("ringed", um_box(b), "in ring at %s" % um_box(rings[holes[k][1]].bbox()).replace("\t", " ")))

with open(out, "w") as f:
    f.write("status\tx1_um\ty1_um\tx2_um\ty2_um\tnote\n")
    f.write("# gates %d, MOS islands %d, p+ rings with a hole %d\n"
            % (gates.count(), islands.count(), sum(1 for r in rings if r.holes() > 0)))
    for status, box, note in rows:
        f.write("%s\t%s\t%s\n" % (status, box, note))
