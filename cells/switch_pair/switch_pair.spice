* switch_pair: one quadrant-switch pair (npn13G2) on top of a cascode unit.
* The pair shares the emitter e; sel_p high sends the current to out_a,
* sel_n high sends it to out_b.
* Ports: e sel_p sel_n out_a out_b vee   (vee = substrate)
.subckt switch_pair e sel_p sel_n out_a out_b vee
XQa out_a sel_p e vee npn13G2 Nx=1 le=0.9u we=0.07u
XQb out_b sel_n e vee npn13G2 Nx=1 le=0.9u we=0.07u
.ends switch_pair
