* cascode_unit: one half of the quadrant-switched cascode VGA (npn13G2).
* qin is the input device on the shared tail; at the cascode node c1 the signal
* current is steered between qcas (to the switch pair, port x) and qdump, whose
* collector has its own cascode qdc to vcc so that no HBT sees more than about
* one VBE plus the headroom of the stack (model SOA vce_max 1.6 V).
* Ports: x in tail vb2 vctl vcc vee   (vee = substrate)
.subckt cascode_unit x in tail vb2 vctl vcc vee
XQin   c1  in   tail vee npn13G2 Nx=1 le=0.9u we=0.07u
XQcas  x   vb2  c1   vee npn13G2 Nx=1 le=0.9u we=0.07u
XQdump d   vctl c1   vee npn13G2 Nx=1 le=0.9u we=0.07u
XQdc   vcc vcc  d    vee npn13G2 Nx=1 le=0.9u we=0.07u
.ends cascode_unit
