* interface.spice: the DAC-to-steering-pair interfaces of the hand analysis
* (analysis/dac.tcl, analysis/stack.tcl). Kit devices only (npn13G2, sg13_lv_nmos);
* the DAC itself is not in these cells: the benches sink its output currents with
* ideal current sources (stated in the section), the unit cell is in dac_unit.spice.
* Needs cells/vga_slice/vga_slice.spice, cells/cascode_unit/cascode_unit.spice and
* cells/switch_pair/switch_pair.spice.
*
* Steering law (translinear loop vcc - replica - steering HBT - c1 on each side):
*   I(qcas) / I(qdump) = I(replica on vctl) / I(replica on vb2)
* so the DAC output that carries 'code' sinks from the dump-side replica (port
* dac_code, the vctl node) and the one that carries '255 - code' from the cascode-side
* replica (port dac_comp, the vb2 node): the cascode's share follows code/255.
* The replica's emitter current density matches the steering HBTs' when
* full-scale current / Nx(replica) = the current of one steering HBT at full weight
* (about 1.37 mA, Nx=1): Nx=1 at 5 uA LSB (1.29 mA), Nx=7 at 35 uA LSB (9.0 mA).

* (i) complementary DAC into a translinear replica-diode pair
* Ports: vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias
.subckt slice_ci vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias
Xs vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias vga_slice
XQrc vcc vcc dac_comp vee npn13G2 Nx=1 le=0.9u we=0.07u
XQrd vcc vcc dac_code vee npn13G2 Nx=1 le=0.9u we=0.07u
.ends slice_ci
.subckt slice_ci_nx7 vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias
Xs vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias vga_slice
XQrc vcc vcc dac_comp vee npn13G2 Nx=7 le=0.9u we=0.07u
XQrd vcc vcc dac_code vee npn13G2 Nx=7 le=0.9u we=0.07u
.ends slice_ci_nx7

* (ii) one code-dependent DAC current into one diode on the dump base (vctl),
* the cascode base held at a fixed bias vb2 (a port: the bench's ideal source)
* Ports: vcc vee in_p in_n out_p out_n sel_p sel_n dac_code vb2 ibias
.subckt slice_single vcc vee in_p in_n out_p out_n sel_p sel_n dac_code vb2 ibias
Xs vcc vee in_p in_n out_p out_n sel_p sel_n dac_code vb2 ibias vga_slice
XQrd vcc vcc dac_code vee npn13G2 Nx=1 le=0.9u we=0.07u
.ends slice_single
.subckt slice_single_nx7 vcc vee in_p in_n out_p out_n sel_p sel_n dac_code vb2 ibias
Xs vcc vee in_p in_n out_p out_n sel_p sel_n dac_code vb2 ibias vga_slice
XQrd vcc vcc dac_code vee npn13G2 Nx=7 le=0.9u we=0.07u
.ends slice_single_nx7

* (iii) as (i), and the DAC's constant sum returned into the tail mirror's reference:
* the bench's DAC sources sink into the ibias node instead of ground, and a second
* diode-connected NMOS of 2 um fingers in parallel with the slice's 8 um reference
* makes the reference width 80 um x 0.918 x full scale / 2.755 mA, for the same tail current
* (0.918: the landed 8 um : 80 um mirror gives 2.755 mA from 0.3 mA at typ, not 3.0 mA; the
* reference's VDS is its VGS, the tail's about 0.35 V).
* 5 uA LSB: 1.285 mA -> 34 um (8 + 26 um, 13 fingers); 35 uA LSB: 8.995 mA -> 240 um (8 + 232 um).
.subckt slice_reuse vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias
Xs vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias vga_slice
XQrc vcc vcc dac_comp vee npn13G2 Nx=1 le=0.9u we=0.07u
XQrd vcc vcc dac_code vee npn13G2 Nx=1 le=0.9u we=0.07u
XMref2 ibias ibias vee vee sg13_lv_nmos w=26u l=0.5u ng=13
.ends slice_reuse
.subckt slice_reuse_nx7 vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias
Xs vcc vee in_p in_n out_p out_n sel_p sel_n dac_code dac_comp ibias vga_slice
XQrc vcc vcc dac_comp vee npn13G2 Nx=7 le=0.9u we=0.07u
XQrd vcc vcc dac_code vee npn13G2 Nx=7 le=0.9u we=0.07u
XMref2 ibias ibias vee vee sg13_lv_nmos w=232u l=0.5u ng=116
.ends slice_reuse_nx7
