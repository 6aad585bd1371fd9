# make_layout.py: writes the small layout the pex cases extract: one nmos inside
# a contacted p+ ring (net vee), one npn13G2, one rppd, from the kit's PCells.
#   klayout -zz -r make_layout.py -rd out=DIR
# Writes DIR/pexcase.gds, DIR/pexcase.cdl (the matching schematic) and
# DIR/ports.txt. GDS is never committed, so the cases build it at test time.
# Circuit: nmos a g vee; npn13G2 C=c B=b E=a S=vee; rppd c vcc.
# Hierarchy as the real slice has it: the port labels sit in a wrapper cell
# pexcase_lvs around pexcase, and the npn with its wiring is in a cell pexhbt of its
# own, so the step's flattening is exercised.
import os
import klayout.db as db

out = globals().get("out") or "."
os.makedirs(out, exist_ok=True)

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
wrapper = ly.create_cell("pexcase_lvs")
core = ly.create_cell("pexcase")
hbt = ly.create_cell("pexhbt")
wrapper.insert(db.CellInstArray(core.cell_index(), db.Trans()))
top = core
ACT, GP, CONT, M1, M1T, M2, M2T, V1, PSD = (ly.layer(l, d) for l, d in
    [(1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (10, 0), (10, 25), (19, 0), (14, 0)])


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.Box(x1, y1, x2, y2))


def label(layer, text, x, y):
    wrapper.shapes(layer).insert(db.Text(text, db.Trans(x, y)))


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


def contacts_along(x1, y1, x2, y2, pitch=340, size=160):
    """A row of Cont down the middle of a ring side (horizontal or vertical)."""
    if x2 - x1 >= y2 - y1:
        yc = (y1 + y2) // 2
        x = x1 + 100
        while x + size <= x2 - 100:
            box(CONT, x, yc - size // 2, x + size, yc + size // 2)
            x += pitch
    else:
        xc = (x1 + x2) // 2
        y = y1 + 100
        while y + size <= y2 - 100:
            box(CONT, xc - size // 2, y, xc + size // 2, y + size)
            y += pitch


# nmos w=2u l=0.5u ng=1 at the origin: Activ (0,0;1180,2000), S metal x 70..230,
# D metal x 950..1110, gate poly x 340..840 from y -180 to 2180.
place("nmos", {"w": "2u", "l": "0.5u", "ng": 1}, 0, 0)
box(GP, 340, 2180, 840, 2560)          # gate contact pad
box(CONT, 510, 2300, 670, 2460)
box(M1, 420, 2240, 760, 2520)
label(M1T, "g", 590, 2380)

# p+ ring (ptap) around the nmos: inner edge 1 um clear of the Activ.
ring_in = (-1000, -1200, 2180, 3500)
w = 500
xi1, yi1, xi2, yi2 = ring_in
sides = [(xi1 - w, yi1 - w, xi2 + w, yi1), (xi1 - w, yi2, xi2 + w, yi2 + w),
         (xi1 - w, yi1, xi1, yi2), (xi2, yi1, xi2 + w, yi2)]
for s in sides:
    box(ACT, *s)
    box(M1, *s)
    contacts_along(*s)
# pSD over the ring only (a frame), 0.15 um beyond the ring's Activ each side
frame = db.Region(db.Box(xi1 - w - 150, yi1 - w - 150, xi2 + w + 150, yi2 + w + 150)) - \
        db.Region(db.Box(xi1 + 150, yi1 + 150, xi2 - 150, yi2 - 150))
top.shapes(PSD).insert(frame)
label(M1T, "vee", xi1 - w // 2, 0)
box(M1, 70, yi1, 230, 0)               # source down to the ring

# drain: Via1 up to Metal2, Metal2 over to the npn emitter
box(M1, 900, 900, 1160, 1290)
box(V1, 935, 1000, 1125, 1190)
box(M2, 880, 940, 8800, 1250)

# npn13G2 at (8000,1000) in cell pexhbt: C metal1 (-925,1010;925,1250), B metal1
# (-975,-1260;975,-1020), E metal2 (-745,-785;745,770), all relative to the origin.
core.insert(db.CellInstArray(hbt.cell_index(), db.Trans()))
top = hbt
place("npn13G2", {"Nx": 1}, 8000, 1000)
box(M1, 7900, 2010, 8100, 5370)        # collector up to the rppd
# a label inside the sub-cell: an internal name, not a port of pexcase; the step
# must not let it become one when it flattens the layout
hbt.shapes(M1T).insert(db.Text("hbt_c", db.Trans(8000, 3000)))
top = core
label(M1T, "b", 8000, 1000 - 1140)

# rppd w=2u l=2u at (7000,5500): ends metal1 (20,-430;1980,-130), (20,2130;1980,2430)
place("rppd", {"w": "2u", "l": "2u"}, 7000, 5500)
label(M1T, "c", 8000, 4000)
label(M1T, "vcc", 8000, 5500 + 2280)

ly.write(os.path.join(out, "pexcase.gds"))

with open(os.path.join(out, "pexcase.cdl"), "w") as f:
    f.write("* pexcase: schematic of make_layout.py\n"
            ".subckt pexcase vcc vee g b c\n"
            "M1 a g vee vee sg13_lv_nmos W=2u L=0.5u\n"
            "Q1 c b a vee npn13G2 le=0.9u we=0.07u Nx=1\n"
            "R1 c vcc vee rppd w=2u l=2u\n"
            ".ends pexcase\n")
with open(os.path.join(out, "ports.txt"), "w") as f:
    f.write("vcc vee g b c\n")
