# gds_writer.py: render a placement list (written by the cells' layout.tcl via
# flow/gds.tcl) to GDS. Every geometry decision lives in the Tcl; this script
# only draws what the list says.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd place=LIST -rd out=OUT.gds -r flow/gds_writer.py
#
# The kit's autorun macros register the SG13_dev PCell library when KLayout
# starts with that KLAYOUT_PATH; a plain python interpreter would not see it.
#
# Placement list, one command a line, fields separated by blanks, lengths in um:
#   layer NAME LAYER DATATYPE            name a GDS layer/datatype
#   cell NAME                            following lines draw into cell NAME
#   rect LAYER X1 Y1 X2 Y2               a box
#   text LAYER STRING X Y                a label
#   pcell LIB PCELL X Y ORIENT k=v ...   a PCell instance (parameters as given)
#   inst CELL X Y ORIENT                 an instance of another cell of the list
# ORIENT is one of KLayout's fix-point codes r0 r90 r180 r270 m0 m45 m90 m135
# (m90: mirror at the y axis). '#' starts a comment line.
import sys
import pya

ORIENTS = {"r0": pya.Trans.R0, "r90": pya.Trans.R90, "r180": pya.Trans.R180,
           "r270": pya.Trans.R270, "m0": pya.Trans.M0, "m45": pya.Trans.M45,
           "m90": pya.Trans.M90, "m135": pya.Trans.M135}


class PlaceError(Exception):
    pass


def dbu_of(text, where):
    try:
        v = float(text)
    except ValueError:
        raise PlaceError(f"{where}: not a number: {text!r}")
    n = round(v * 1000.0)
    if abs(n - v * 1000.0) > 1e-6:
        raise PlaceError(f"{where}: {text} um is off the 1 nm grid")
    return int(n)


def typed_params(lib, pcell, pairs, where):
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise PlaceError(f"{where}: library {lib.name()} has no PCell {pcell}")
    types = {p.name: p.type for p in decl.get_parameters()}
    params = {}
    for pair in pairs:
        if "=" not in pair:
            raise PlaceError(f"{where}: parameter without '=': {pair}")
        k, v = pair.split("=", 1)
        if k not in types:
            raise PlaceError(f"{where}: PCell {pcell} has no parameter {k}")
        t = types[k]
        if t == pya.PCellParameterDeclaration.TypeInt:
            params[k] = int(v)
        elif t == pya.PCellParameterDeclaration.TypeDouble:
            params[k] = float(v)
        elif t == pya.PCellParameterDeclaration.TypeBoolean:
            params[k] = v.lower() in ("1", "true", "yes")
        else:
            params[k] = v
    return params


def render(place_path, out_path):
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    layers = {}
    cell = None
    pcell_cache = {}
    with open(place_path) as f:
        lines = f.read().split("\n")
    for n, line in enumerate(lines, 1):
        where = f"{place_path}:{n}"
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        op = w[0]
        if op == "layer":
            if len(w) != 4:
                raise PlaceError(f"{where}: layer NAME LAYER DATATYPE")
            layers[w[1]] = ly.layer(int(w[2]), int(w[3]))
        elif op == "cell":
            if len(w) != 2:
                raise PlaceError(f"{where}: cell NAME")
            cell = ly.cell(w[1]) or ly.create_cell(w[1])
        elif cell is None:
            raise PlaceError(f"{where}: '{op}' before any 'cell'")
        elif op == "rect":
            if len(w) != 6 or w[1] not in layers:
                raise PlaceError(f"{where}: rect LAYER X1 Y1 X2 Y2 with a declared layer")
            x1, y1, x2, y2 = (dbu_of(v, where) for v in w[2:6])
            if x2 <= x1 or y2 <= y1:
                raise PlaceError(f"{where}: empty or inverted box")
            cell.shapes(layers[w[1]]).insert(pya.Box(x1, y1, x2, y2))
        elif op == "text":
            if len(w) != 5 or w[1] not in layers:
                raise PlaceError(f"{where}: text LAYER STRING X Y with a declared layer")
            x, y = dbu_of(w[3], where), dbu_of(w[4], where)
            cell.shapes(layers[w[1]]).insert(pya.Text(w[2], pya.Trans(x, y)))
        elif op == "pcell":
            if len(w) < 6 or w[5] not in ORIENTS:
                raise PlaceError(f"{where}: pcell LIB PCELL X Y ORIENT k=v...")
            lib = pya.Library.library_by_name(w[1], "sg13g2") or pya.Library.library_by_name(w[1])
            if lib is None:
                raise PlaceError(f"{where}: PCell library {w[1]} not loaded (KLAYOUT_PATH?)")
            key = (w[1], w[2], tuple(w[6:]))
            if key not in pcell_cache:
                params = typed_params(lib, w[2], w[6:], where)
                pc = ly.create_cell(w[2], w[1], params)
                if pc is None:
                    raise PlaceError(f"{where}: could not create PCell {w[2]}")
                pcell_cache[key] = pc
            x, y = dbu_of(w[3], where), dbu_of(w[4], where)
            cell.insert(pya.CellInstArray(pcell_cache[key].cell_index(),
                                          pya.Trans(ORIENTS[w[5]], x, y)))
        elif op == "inst":
            if len(w) != 5 or w[4] not in ORIENTS:
                raise PlaceError(f"{where}: inst CELL X Y ORIENT")
            child = ly.cell(w[1]) or ly.create_cell(w[1])
            x, y = dbu_of(w[2], where), dbu_of(w[3], where)
            cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(ORIENTS[w[4]], x, y)))
        else:
            raise PlaceError(f"{where}: unknown command {op}")
    if ly.cells() == 0:
        raise PlaceError("the list draws no cell")
    for c in ly.each_cell():
        if c.is_empty() and not c.is_pcell_variant():
            raise PlaceError(f"cell {c.name} is instantiated but never drawn")
    ly.write(out_path)
    for c in ly.each_top_cell():
        print(f"top cell: {ly.cell(c).name}")
    print(f"wrote {out_path}: {ly.cells()} cells")


try:
    render(place, out)  # noqa: F821  (set by klayout -rd)
except NameError as e:
    print(f"ERROR: gds_writer.py needs -rd place=LIST -rd out=GDS ({e})")
    sys.exit(1)
except PlaceError as e:
    print(f"ERROR: {e}")
    sys.exit(1)
except Exception as e:  # a KLayout error is a failed render, never a partial GDS
    print(f"ERROR: {type(e).__name__}: {e}")
    sys.exit(1)
