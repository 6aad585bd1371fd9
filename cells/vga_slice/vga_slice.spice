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
XRLp out_p vcc vee rppd w=2u l=2u
XRLn out_n vcc vee rppd w=2u l=2u
* Tail mirror 1:10 of equal 2 um fingers. The tail node sits only about 0.35 V
* above vee (four levels on 2.5 V): at 80 um the tail's saturation voltage is
* about 0.29 V (typ), so it stays a current source; at 40 um it was 0.39 V and
* the tail ran in triode.
XMref  ibias ibias vee vee sg13_lv_nmos w=8u l=0.5u ng=4
XMtail tail  ibias vee vee sg13_lv_nmos w=80u l=0.5u ng=40
.ends vga_slice
