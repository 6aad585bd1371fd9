# pairing_check.py: flow/netlist_compare.py's check_pairing on its own.
#   python pairing_check.py schematic=X.cdl extracted=Y.spice cell=NAME [rewire=DEV:TERM:NET]
# Runs KLayout's compare as netlist_compare.py does, then (with rewire) moves one terminal of
# one extracted device onto another net after the compare, so that the pairing KLayout made
# no longer carries that device's terminals onto its partner's nets, and prints the verdict
# of check_pairing: "PAIRING SAME GRAPH" or "PAIRING PROBLEMS <n>: <first>".
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "flow"))
import netlist_compare as nc  # noqa: E402

args = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
sch, sch_top, _ = nc.read(args["schematic"], args["cell"], "schematic", False)
ext, ext_top, _ = nc.read(args["extracted"], args["cell"], "extracted", True)
comparer = db.NetlistComparer()
xref = db.NetlistCrossReference()
comparer.compare(sch, ext, xref)
if "rewire" in args:
    dev, term, net = args["rewire"].split(":")
    d = [d for d in ext_top.each_device() if d.expanded_name().upper() == dev.upper()]
    n = [n for n in ext_top.each_net() if n.expanded_name().upper() == net.upper()]
    if len(d) != 1 or len(n) != 1:
        print("pairing_check: no single device %s or net %s" % (dev, net))
        sys.exit(2)
    d[0].disconnect_terminal(term)
    d[0].connect_terminal(term, n[0])
problems = nc.check_pairing(xref, sch_top, ext_top)
print("PAIRING SAME GRAPH" if not problems else "PAIRING PROBLEMS %d: %s" % (len(problems), problems[0]))
