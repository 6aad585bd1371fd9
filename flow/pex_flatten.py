# pex_flatten.py: the layout copy that flow/pex.tcl hands to kpex.
#   python flow/pex_flatten.py src=X.gds cells=A,B name=DESIGN out=Y.gds
# Takes the first of `cells` that the GDS holds (the LVS wrapper <design>_lvs, whose
# labels name the ports, else <design>), flattens into it every cell that is not a
# kit library/PCell cell (KLayout reads those back as proxies from the GDS's context
# information), keeps the kit's device cells (npn13G2, nmos, rppd) as they are, and
# writes it as cell `name`.
# Why: kpex keeps every layout cell that has a schematic counterpart as a
# subcircuit and then extracts no parasitics inside it (the cascode and switch
# nodes were missing); and the port labels sit in the wrapper. The GDS itself is
# not changed.
import sys
import klayout.db as db

args = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
for key in ("src", "cells", "name", "out"):
    if key not in args:
        raise SystemExit("pex_flatten.py: missing %s=" % key)

layout = db.Layout()
layout.read(args["src"])
top = None
for name in args["cells"].split(","):
    top = layout.cell(name)
    if top is not None:
        break
if top is None:
    raise SystemExit("pex_flatten.py: none of the cells %s in %s" % (args["cells"], args["src"]))

# Labels of the cells being flattened would come up as extra names and extra ports
# (in|in_p, tail, ...): the ports are the labels of the chosen top cell only.
for c in layout.each_cell():
    if c.cell_index() != top.cell_index() and not c.is_proxy():
        for li in layout.layer_indexes():
            texts = [s for s in c.shapes(li).each(db.Shapes.STexts)]
            for s in texts:
                c.shapes(li).erase(s)

while True:
    insts = [i for i in top.each_inst() if not i.cell.is_proxy()]
    if not insts:
        break
    for inst in insts:
        inst.flatten(1)

keep = set(top.called_cells()) | {top.cell_index()}
for ci in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in keep]:
    if layout.is_valid_cell_index(ci):
        layout.delete_cell(ci)
top.name = args["name"]
layout.write(args["out"])
print("pex_flatten: %s from cell %s, kept cells: %s" % (
    args["out"], name, " ".join(sorted(layout.cell(ci).name for ci in top.called_cells()))))
