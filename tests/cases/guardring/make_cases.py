# make_cases.py: writes the layouts of the guard-ring cases (GDS is never committed,
# so the runner builds them at test time).
#   klayout -zz -r make_cases.py -rd out=DIR
# Each case is DIR/<case>.gds with top cell grcase; the kit's PCells (SG13_dev) give
# the nmos, npn13G2 and rppd, the rings are drawn here. Layers: Activ 1/0, GatPoly
# 5/0, Cont 6/0, Metal1 8/0, pSD 14/0, NWell 31/0.
import os
import klayout.db as db

out = globals().get("out") or "."
os.makedirs(out, exist_ok=True)

ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)
RING_W = 500          # ring Activ width, nm
RING_CLEAR = 1000     # ring inner edge to the nmos Activ, nm
PSD_OVER = 150        # pSD beyond the ring Activ on both edges, nm


class Case:
    def __init__(self, name):
        self.name = name
        self.ly = db.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("grcase")

    def box(self, ld, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*ld)).insert(db.Box(x1, y1, x2, y2))

    def region(self, ld, r):
        self.top.shapes(self.ly.layer(*ld)).insert(r)

    def pcell(self, name, params, x, y):
        c = self.ly.create_cell(name, "SG13_dev", params)
        self.top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, y)))

    def nmos(self, x, y):
        """nmos w=2u l=0.5u; its Activ is (x, y; x+1180, y+2000)."""
        self.pcell("nmos", {"w": "2u", "l": "0.5u", "ng": 1}, x, y)
        return (x, y, x + 1180, y + 2000)

    def ring(self, around, activ=True, psd=True, cont_sides="lrbt", metal=True,
             gap_side="", psd_gap_side="", nwell=False, pitch=340, cont_gaps=None):
        """A ring RING_CLEAR outside the box `around`. cont_sides: the sides that get a
        row of contacts at `pitch` nm; gap_side / psd_gap_side: a side whose Activ /
        pSD is cut through in the middle (an open ring); cont_gaps: {side: gap nm},
        sides whose row of contacts leaves a gap of exactly that many nm between two
        contact edges, centred on the side."""
        x1, y1, x2, y2 = around
        xi1, yi1, xi2, yi2 = x1 - RING_CLEAR, y1 - RING_CLEAR, x2 + RING_CLEAR, y2 + RING_CLEAR
        w = RING_W
        sides = {"b": (xi1 - w, yi1 - w, xi2 + w, yi1), "t": (xi1 - w, yi2, xi2 + w, yi2 + w),
                 "l": (xi1 - w, yi1, xi1, yi2), "r": (xi2, yi1, xi2 + w, yi2)}
        outer = db.Box(xi1 - w, yi1 - w, xi2 + w, yi2 + w)
        inner = db.Box(xi1, yi1, xi2, yi2)
        ring = db.Region(outer) - db.Region(inner)
        cut = lambda side, extra: db.Region(self.cut_box(sides[side], extra))
        if gap_side:
            ring -= cut(gap_side, 0)
        if activ:
            self.region(ACTIV, ring)
        if metal:
            self.region(METAL1, ring)
        if psd:
            frame = db.Region(outer.enlarged(PSD_OVER, PSD_OVER)) - \
                db.Region(inner.enlarged(-PSD_OVER, -PSD_OVER))
            if psd_gap_side:
                frame -= cut(psd_gap_side, PSD_OVER)
            self.region(PSD, frame)
        if nwell:
            self.region(NWELL, db.Region(outer.enlarged(300, 300)) - db.Region(inner.enlarged(-300, -300)))
        for s in cont_sides:
            if cont_gaps and s in cont_gaps:
                self.contacts_gap(sides[s], ring, pitch, cont_gaps[s])
            else:
                self.contacts(sides[s], ring, pitch)

    @staticmethod
    def cut_box(side_box, extra):
        """A 600 nm cut across the middle of one ring side (extra: beyond its edges)."""
        x1, y1, x2, y2 = side_box
        if x2 - x1 > y2 - y1:
            xm = (x1 + x2) // 2
            return db.Box(xm - 300, y1 - extra - 10, xm + 300, y2 + extra + 10)
        ym = (y1 + y2) // 2
        return db.Box(x1 - extra - 10, ym - 300, x2 + extra + 10, ym + 300)

    def contacts(self, side_box, ring, pitch):
        """Cont 160 nm at `pitch` down the middle of one side, where the ring is."""
        x1, y1, x2, y2 = side_box
        horizontal = x2 - x1 > y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        for p in range(100, length - 260, pitch):
            if horizontal:
                yc = (y1 + y2) // 2
                b = db.Box(x1 + p, yc - 80, x1 + p + 160, yc + 80)
            else:
                xc = (x1 + x2) // 2
                b = db.Box(xc - 80, y1 + p, xc + 80, y1 + p + 160)
            if (db.Region(b) - ring).is_empty():
                self.box(CONT, b.left, b.bottom, b.right, b.top)

    def contacts_gap(self, side_box, ring, pitch, gap):
        """Cont 160 nm at `pitch` down the middle of one side, leaving `gap` nm
        between the edges of the two contacts next to the side's centre."""
        x1, y1, x2, y2 = side_box
        horizontal = x2 - x1 > y2 - y1
        a, b = (x1, x2) if horizontal else (y1, y2)
        mid = (a + b) // 2
        starts = []
        p = mid - gap // 2 - 160
        while p >= a + 100:
            starts.append(p)
            p -= pitch
        p = mid - gap // 2 + gap
        while p + 160 <= b - 100:
            starts.append(p)
            p += pitch
        for p in starts:
            if horizontal:
                yc = (y1 + y2) // 2
                bx = db.Box(p, yc - 80, p + 160, yc + 80)
            else:
                xc = (x1 + x2) // 2
                bx = db.Box(xc - 80, p, xc + 80, p + 160)
            if (db.Region(bx) - ring).is_empty():
                self.box(CONT, bx.left, bx.bottom, bx.right, bx.top)

    def write(self):
        self.ly.write(os.path.join(out, self.name + ".gds"))


def case(name):
    return Case(name)


c = case("ringed"); c.ring(c.nmos(0, 0)); c.write()
c = case("no_ring"); c.nmos(0, 0); c.write()
c = case("open_ring"); c.ring(c.nmos(0, 0), gap_side="r"); c.write()
c = case("psd_gap"); c.ring(c.nmos(0, 0), psd_gap_side="r"); c.write()
c = case("no_contacts"); c.ring(c.nmos(0, 0), cont_sides=""); c.write()
c = case("contacts_no_metal"); c.ring(c.nmos(0, 0), metal=False); c.write()
c = case("contacts_three_sides"); c.ring(c.nmos(0, 0), cont_sides="lbt"); c.write()
# the contact criterion: no ring point farther than 1 um (along the ring) from a
# contact. A 1.8 um pitch leaves gaps of 1.64 um (pass), 2.6 um leaves 2.44 um (fail).
c = case("contacts_pitch_1u8"); c.ring(c.nmos(0, 0), pitch=1800); c.write()
c = case("contacts_pitch_2u6"); c.ring(c.nmos(0, 0), pitch=2600); c.write()
# the same criterion just each side of the limit: one gap of 1.95 um between two
# contact edges (every point within 0.975 um of a contact: pass) or 2.05 um (a
# 0.05 um stretch farther than 1.0 um: fail), in the middle of the bottom side
c = case("contacts_gap_1u95"); c.ring(c.nmos(0, 0), cont_gaps={"b": 1950}); c.write()
c = case("contacts_gap_2u05"); c.ring(c.nmos(0, 0), cont_gaps={"b": 2050}); c.write()
# two bare stretches of unequal length (0.6 um and 0.2 um), each way round: the
# step names the larger one
c = case("two_gaps_larger_bottom"); c.ring(c.nmos(0, 0), cont_gaps={"b": 2600, "t": 2200}); c.write()
c = case("two_gaps_larger_top"); c.ring(c.nmos(0, 0), cont_gaps={"b": 2200, "t": 2600}); c.write()
c = case("n_ring"); c.ring(c.nmos(0, 0), psd=False); c.write()
c = case("nwell_over_ring"); c.ring(c.nmos(0, 0), nwell=True); c.write()

c = case("two_groups_one_ringed")
c.ring(c.nmos(0, 0))
c.nmos(10000, 0)
c.write()

# two nmos side by side in one ring: one group
c = case("two_in_one_ring")
a = c.nmos(0, 0)
b = c.nmos(3000, 0)
c.ring((a[0], a[1], b[2], b[3]))
c.write()

# an uncontacted inner ring inside a good outer ring: the outer one guards it
c = case("bad_inner_good_outer")
a = c.nmos(0, 0)
c.ring(a, cont_sides="")
c.ring((a[0] - 2000, a[1] - 2000, a[2] + 2000, a[3] + 2000))
c.write()

# two rings around one nmos, of each kind and each way round: the innermost ring
# that qualifies guards it; when none does, the innermost one says why
def nested(name, inner, outer):
    c = case(name)
    a = c.nmos(0, 0)
    c.ring(a, **inner)
    c.ring((a[0] - 2000, a[1] - 2000, a[2] + 2000, a[3] + 2000), **outer)
    c.write()
nested("good_inner_good_outer", {}, {})
nested("good_inner_bad_outer", {}, {"cont_sides": ""})
nested("bad_inner_bad_outer", {"cont_sides": ""}, {"cont_gaps": {"b": 2600}})
nested("gap_inner_bad_outer", {"cont_gaps": {"b": 2600}}, {"cont_sides": ""})

# an npn13G2 (its own uncontacted p+ ring) and an rppd (GatPoly on pSD, no Activ):
# neither is a MOSFET
c = case("hbt_res_only")
c.pcell("npn13G2", {"Nx": 1}, 0, 0)
c.pcell("rppd", {"w": "2u", "l": "2u"}, 6000, -1000)
c.write()

c = case("empty_cell"); c.write()

# a valid GDS whose cell is not called grcase
c = case("other_cell")
c.top.name = "something_else"
c.nmos(0, 0)
c.write()
