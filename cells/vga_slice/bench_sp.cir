* vga_slice bench sp: DC operating point, .ac S21 and .sp S-parameters (Touchstone) at both selects and seven weights
*
* Run by hand (the schematic at typ, outputs in the current folder):
*   cd cells/vga_slice && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b bench_sp.cir
* flow/sim.tcl writes one copy per corner and netlist into its own run folder and fills the
* places between '*@begin <name>' and '*@end <name>': corner (the corner's four .lib lines, from
* spec/corners.tsv), dut (the DUT netlist: schematic or extracted), dut_hints (op starting guesses
* and the tail-current probes, which name the DUT's own nodes and devices, so they differ between
* schematic and extracted netlists) and names (the Touchstone files' name tag). Everything else is
* this text. Bias values are those of bench.tsv (flow/sim.tcl stops when they differ).
*
* Bench: supply 2.5 V and 27 C (spec/operating.tsv); a behavioural balun on each side (E/F
* sources; the port sees the DUT's differential input or output with z0 = 2 x 50 ohm); the mirror
* reference ibias from an ideal current source; select and control levels from ideal sources.
*@begin corner
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
*@end corner
*@begin dut
.include ../cascode_unit/cascode_unit.spice
.include ../switch_pair/switch_pair.spice
.include vga_slice.spice
*@end dut
.temp 27
.option warn=1 maxwarns=500 itl1=100 itl2=50

* the setting: select levels and the weight control (changed by the .control loop below)
.param sel_p_v=2.3 sel_n_v=1.7 vctl_v=1.4

Xdut vcc 0 in_p in_n out_p out_n sel_p sel_n vctl vb2 ibias vga_slice
Vcc vcc 0 2.5
Vsel_p sel_p 0 {sel_p_v}
Vsel_n sel_n 0 {sel_n_v}
Vvctl vctl 0 {vctl_v}
Vvb2 vb2 0 1.75
Ibias 0 ibias 0.3e-3

* Input balun: port 1 (z0 = 2 x 50 ohm) sees the DUT's differential input. Each half of the
* secondary is half the port voltage around the common-mode source; the port draws half the
* difference of the two half currents (power v*(ip-in)/2 delivered = port power). + terminal in_p.
Vcm incm 0 1.25
Ebp bal_p incm port1 0 0.5
Ebn incm bal_n port1 0 0.5
Vsensep bal_p in_p 0
Vsensen bal_n in_n 0
Fbp port1 0 Vsensep 0.5
Fbn port1 0 Vsensen -0.5
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 100
* Output balun: port 2 sees v(out_p) - v(out_n); the port current enters out_p and leaves out_n.
* The DUT's output common mode is left open (its loads set it).
Vsense2 port2 bal_o 0
Ebo bal_o 0 out_p out_n 1
Fbo_p 0 out_p Vsense2 1
Fbo_m out_n 0 Vsense2 1
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 100

*@begin dut_hints
.nodeset v(out_p)=2.1 v(out_n)=2.1 v(ibias)=0.65 v(xdut.tail)=0.37 v(xdut.xcup.d)=1.62 v(xdut.xcun.d)=1.62 v(xdut.xp)={max(sel_p_v,sel_n_v)-0.88} v(xdut.xn)={max(sel_p_v,sel_n_v)-0.88} v(xdut.xcup.c1)={max(1.75,vctl_v)-0.88} v(xdut.xcun.c1)={max(1.75,vctl_v)-0.88}
.save all @n.xdut.xmtail.nsg13_lv_nmos[ids]
*@end dut_hints
.csparam Rbase=100

* Extracted nets are named like \$3 and the control language reads $3 as a variable: no DUT
* node is named below. 'wrdata op_<select>_<weight>.dat all' writes every node voltage, every
* source current (vcc#branch) and the probes saved above.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
*@begin names
set tag = vga_slice_schematic_typ
*@end names
* weights hi, m1..m5, lo: vctl from 1.40 V (full weight) to 2.05 V (off), evenly spaced
set weights = ( hi m1 m2 m3 m4 m5 lo )
set vctls = ( 1.4 1.50833 1.61667 1.725 1.83333 1.94167 2.05 )
foreach sel straight crossed
  strcmp notstraight $sel straight
  if $notstraight = 0
    alterparam sel_p_v = 2.3
    alterparam sel_n_v = 1.7
  else
    alterparam sel_p_v = 1.7
    alterparam sel_n_v = 2.3
  end
  set i = 1
  foreach w $weights
    set v = $vctls[$i]
    alterparam vctl_v = $v
    * reset: a fresh circuit at the new parameters (starting from the .nodeset guesses, as a deck of its own would)
    reset
    echo SETTING {$sel}_{$w} vctl $v
    op
    wrdata op_{$sel}_{$w}.dat all
    ac lin 3 17.8G 20.2G
    * port 1's source is 1 V behind z0 and both ports have the same z0: S21 = 2 v(port2)
    let s21ac = 2*v(port2)
    wrdata ac_{$sel}_{$w}.dat s21ac
    sp lin 3 17.8G 20.2G
    wrdata sp_{$sel}_{$w}.dat s_1_1 s_2_1 s_2_2
    wrs2p {$tag}_{$sel}_{$w}.s2p
    destroy all
    let i = $i + 1
    set i = "$&i"
  end
end
echo BENCH_DONE
.endc
.end
