* dac_unit.spice: the 8-bit current-steering DAC's cells (analysis/dac.tcl), kit devices only.
* Chosen LSB 5 uA, segmentation 4+4: the four MSBs drive 15 unary segments of 16 units, the
* four LSBs binary groups of 1, 2, 4 and 8 units; every unit the same sg13_lv_nmos
* W/L = 1u/2u (sized in analysis/dac.tcl from the kit's mismatch model). One keep-alive unit
* (always on) on each output. The switch gates swing between 0 V and the 1.2 V logic supply.
*
* Compliance: the outputs sit at the replica diodes' emitters, vcc minus one VBE (about
* 1.59 to 1.80 V). An NMOS drain there would see VDB above the lv and hv cards' 1.6 V, so each
* output has an npn13G2 cascode (collector on the output, base on vcb, about 1.45 V): every
* MOSFET terminal stays below about 0.8 V. The cascode passes the unit currents less its base
* current (alpha, the same factor on both outputs).

* One group of n units with its switch pair (n = 1, 2, 4, 8 or 16): the units share the drain x.
* Ports: na nb swa swb vbn vee   (na, nb: emitters of the output cascodes)
.subckt dac_group1 na nb swa swb vbn vee
XMu x vbn vee vee sg13_lv_nmos w=1u l=2u m=1
XSa na swa x vee sg13_lv_nmos w=1u l=0.13u
XSb nb swb x vee sg13_lv_nmos w=1u l=0.13u
.ends dac_group1
.subckt dac_group2 na nb swa swb vbn vee
XMu x vbn vee vee sg13_lv_nmos w=1u l=2u m=2
XSa na swa x vee sg13_lv_nmos w=1u l=0.13u
XSb nb swb x vee sg13_lv_nmos w=1u l=0.13u
.ends dac_group2
.subckt dac_group4 na nb swa swb vbn vee
XMu x vbn vee vee sg13_lv_nmos w=1u l=2u m=4
XSa na swa x vee sg13_lv_nmos w=2u l=0.13u
XSb nb swb x vee sg13_lv_nmos w=2u l=0.13u
.ends dac_group4
.subckt dac_group8 na nb swa swb vbn vee
XMu x vbn vee vee sg13_lv_nmos w=1u l=2u m=8
XSa na swa x vee sg13_lv_nmos w=2u l=0.13u
XSb nb swb x vee sg13_lv_nmos w=2u l=0.13u
.ends dac_group8
.subckt dac_group16 na nb swa swb vbn vee
XMu x vbn vee vee sg13_lv_nmos w=1u l=2u m=16
XSa na swa x vee sg13_lv_nmos w=4u l=0.13u
XSb nb swb x vee sg13_lv_nmos w=4u l=0.13u
.ends dac_group16

* Keep-alive unit: a unit whose switch is always on (gate at the logic supply von).
* Ports: na von vbn vee
.subckt dac_keep na von vbn vee
XMu x vbn vee vee sg13_lv_nmos w=1u l=2u m=1
XSa na von x vee sg13_lv_nmos w=1u l=0.13u
.ends dac_keep

* Output cascode: collector on the DAC output (replica emitter), emitter na to the switches.
* Ports: out vcb na vee
.subckt dac_casc out vcb na vee
XQc out vcb na vee npn13G2 Nx=1 le=0.9u we=0.07u
.ends dac_casc

* Bias: the units' gate from a diode-connected replica of one 16-unit segment, fed by the
* reference current (16 LSB = 80 uA; ideal in the benches, stated).
* Ports: vbn vee
.subckt dac_bias vbn vee
XMr vbn vbn vee vee sg13_lv_nmos w=1u l=2u m=16
.ends dac_bias

* Monte Carlo cell: one unit and its on switch (drain na held by the bench).
* Ports: na von vbn vee
.subckt dac_mc_unit na von vbn vee
XMu x vbn vee vee sg13_lv_nmos w=1u l=2u m=1
XSa na von x vee sg13_lv_nmos w=1u l=0.13u
.ends dac_mc_unit
