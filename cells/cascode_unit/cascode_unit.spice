* cascode_unit: one half of the quadrant-switched cascode VGA (npn13G2).
* qin is the input device on the shared tail; at the cascode node c1 the signal
* current is steered between qcas (to the switch pair, port x) and qdump. qdump's
* collector goes to vcc through qdc, an HBT with base and collector at vcc (a
* diode): it holds that collector one VBE below vcc, so qdump's VCE stays near
* 0.7-1.1 V, inside the model's vce_max of 1.6 V, where a direct connection to
* vcc would give it about 1.6 V.
* Ports: x in tail vb2 vctl vcc vee   (vee = substrate)
.subckt cascode_unit x in tail vb2 vctl vcc vee
XQin   c1  in   tail vee npn13G2 Nx=1 le=0.9u we=0.07u
XQcas  x   vb2  c1   vee npn13G2 Nx=1 le=0.9u we=0.07u
XQdump d   vctl c1   vee npn13G2 Nx=1 le=0.9u we=0.07u
XQdc   vcc vcc  d    vee npn13G2 Nx=1 le=0.9u we=0.07u
.ends cascode_unit
