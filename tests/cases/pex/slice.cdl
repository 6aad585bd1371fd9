* CDL of vga_slice, written by flow/cdl.tcl from the ngspice netlists (commit 568d580; fixture of tests/cases/pex/run.tcl)
* cascode_unit: one half of the quadrant-switched cascode VGA (npn13G2).
* qin is the input device on the shared tail; at the cascode node c1 the signal
* current is steered between qcas (to the switch pair, port x) and qdump. qdump's
* collector goes to vcc through qdc, an HBT with base and collector at vcc (a
* diode): it holds that collector one VBE below vcc, so qdump's VCE stays near
* 0.7-1.1 V, inside the model's vce_max of 1.6 V, where a direct connection to
* vcc would give it about 1.6 V.
* Ports: x in tail vb2 vctl vcc vee   (vee = substrate)
.subckt cascode_unit x in tail vb2 vctl vcc vee
Qin c1 in tail vee npn13G2 Nx=1 le=0.9u we=0.07u
Qcas x vb2 c1 vee npn13G2 Nx=1 le=0.9u we=0.07u
Qdump d vctl c1 vee npn13G2 Nx=1 le=0.9u we=0.07u
Qdc vcc vcc d vee npn13G2 Nx=1 le=0.9u we=0.07u
.ends cascode_unit

* switch_pair: one quadrant-switch pair (npn13G2) on top of a cascode unit.
* The pair shares the emitter e; sel_p high sends the current to out_a,
* sel_n high sends it to out_b.
* Ports: e sel_p sel_n out_a out_b vee   (vee = substrate)
.subckt switch_pair e sel_p sel_n out_a out_b vee
Qa out_a sel_p e vee npn13G2 Nx=1 le=0.9u we=0.07u
Qb out_b sel_n e vee npn13G2 Nx=1 le=0.9u we=0.07u
.ends switch_pair

* vga_slice: one differential quadrant-switched cascode VGA.
* Two cascode units share the tail of an NMOS mirror (ibias in, about 1:10);
* two switch pairs route each side's current straight (sel_p high) or crossed
* (sel_n high) to out_p / out_n; rppd loads to vcc.
* Sense: a cascode into a resistor load inverts, so 'straight' sends the current
* of the in_p side to out_n: with sel_p high, S21 from (in_p,in_n) to
* (out_p,out_n) is non-inverting (phase within +-90 deg), with sel_n high it is
* inverted (phase within 90..270 deg), as row slice_sense asks.
* Needs cascode_unit.spice and switch_pair.spice.
* Ports: vcc vee in_p in_n out_p out_n sel_p sel_n vctl vb2 ibias
.subckt vga_slice vcc vee in_p in_n out_p out_n sel_p sel_n vctl vb2 ibias
XCUp xp in_p tail vb2 vctl vcc vee cascode_unit
XCUn xn in_n tail vb2 vctl vcc vee cascode_unit
XSWp xp sel_p sel_n out_n out_p vee switch_pair
XSWn xn sel_p sel_n out_p out_n vee switch_pair
RLp out_p vcc vee rppd w=2u l=2u
RLn out_n vcc vee rppd w=2u l=2u
* Tail mirror 1:10 of equal 2 um fingers. The tail node sits only about 0.35 V
* above vee (four levels on 2.5 V): at 80 um the tail's saturation voltage is
* about 0.29 V (typ), so it stays a current source; at 40 um it was 0.39 V and
* the tail ran in triode.
Mref ibias ibias vee vee sg13_lv_nmos w=8u l=0.5u ng=4
Mtail tail ibias vee vee sg13_lv_nmos w=80u l=0.5u ng=40
.ends vga_slice


