* iq_generator bench ac: the I/Q generator driven differentially, loaded by four VGA input pairs at their bias
*
* Run by hand (the schematic at typ, outputs in the current folder):
*   cd cells/iq_generator && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b bench_ac.cir
* flow/sim.tcl writes one copy per corner and netlist (bench ac) and one per Monte Carlo run
* (bench mc: extracted netlist, typ with the kit's rppd and cap_cmim mismatch sections) into its own
* run folder, fills the places between '*@begin <name>' and '*@end <name>' (corner: the .lib lines;
* dut: the DUT netlist; seed: 'setseed <n>' of a Monte Carlo run) and makes the relative .include
* paths below absolute. Everything else is this text.
*
* Source: a behavioural balun, a differential source vd (1 V ac) with 50 ohm on each side (100 ohm
* differential, the reference impedance of spec/operating.tsv) around the input common mode of the
* VGA slices (1.25 V, cells/vga_slice/bench.tsv): the DC path runs through the polyphase's rppd.
* Loads: the VGA quad's input pairs, as four real vga_slice instances (schematic) at their bench
* bias, full weight, straight select: on each of the I and Q outputs one slice with in_p on the
* + output and one with in_p on the - output, so each output node sees one in_p and one in_n.
* Transfers: si = 2 v(I) / vd and sq = 2 v(Q) / vd with v(I) = v(i_p) - v(i_n) and
* v(Q) = v(q_p) - v(q_n): the S21 the outputs would show into the loads (the voltage at the
* port's load, referred to the source's available wave).
*@begin corner
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
*@end corner
*@begin dut
.include ../polyphase_section/polyphase_section.spice
.include iq_generator.spice
*@end dut
.include ../cascode_unit/cascode_unit.spice
.include ../switch_pair/switch_pair.spice
.include ../vga_slice/vga_slice.spice
.temp 27
.option warn=1 maxwarns=500 itl1=100 itl2=50

Xdut in_p in_n i_p i_n q_p q_n 0 iq_generator

* the behavioural balun
Vcm cm 0 1.25
Vd vd 0 dc 0 ac 1
Ebp src_p cm vd 0 0.5
Ebn cm src_n vd 0 0.5
Rsrc_p src_p in_p 50
Rsrc_n src_n in_n 50

* the loads: four vga_slice instances at the bias of cells/vga_slice/bench.tsv
XLip vcc 0 i_p i_n olip_p olip_n sel_p sel_n vctl vb2 ibias_ip vga_slice
XLin vcc 0 i_n i_p olin_p olin_n sel_p sel_n vctl vb2 ibias_in vga_slice
XLqp vcc 0 q_p q_n olqp_p olqp_n sel_p sel_n vctl vb2 ibias_qp vga_slice
XLqn vcc 0 q_n q_p olqn_p olqn_n sel_p sel_n vctl vb2 ibias_qn vga_slice
Vcc vcc 0 2.5
Vsel_p sel_p 0 2.3
Vsel_n sel_n 0 1.7
Vvctl vctl 0 1.4
Vvb2 vb2 0 1.75
Iref_ip 0 ibias_ip 0.3e-3
Iref_in 0 ibias_in 0.3e-3
Iref_qp 0 ibias_qp 0.3e-3
Iref_qn 0 ibias_qn 0.3e-3
* op starting guesses of the loads (as the vga_slice bench: emitters one 0.88 V drop below their
* bases, outputs at 2.1 V, mirror gates at 0.65 V)
.nodeset v(xlip.tail)=0.37 v(xlin.tail)=0.37 v(xlqp.tail)=0.37 v(xlqn.tail)=0.37
+ v(xlip.xcup.c1)=0.87 v(xlip.xcun.c1)=0.87 v(xlin.xcup.c1)=0.87 v(xlin.xcun.c1)=0.87
+ v(xlqp.xcup.c1)=0.87 v(xlqp.xcun.c1)=0.87 v(xlqn.xcup.c1)=0.87 v(xlqn.xcun.c1)=0.87
+ v(xlip.xcup.d)=1.62 v(xlip.xcun.d)=1.62 v(xlin.xcup.d)=1.62 v(xlin.xcun.d)=1.62
+ v(xlqp.xcup.d)=1.62 v(xlqp.xcun.d)=1.62 v(xlqn.xcup.d)=1.62 v(xlqn.xcun.d)=1.62
+ v(xlip.xp)=1.42 v(xlip.xn)=1.42 v(xlin.xp)=1.42 v(xlin.xn)=1.42
+ v(xlqp.xp)=1.42 v(xlqp.xn)=1.42 v(xlqn.xp)=1.42 v(xlqn.xn)=1.42
+ v(olip_p)=2.1 v(olip_n)=2.1 v(olin_p)=2.1 v(olin_n)=2.1 v(olqp_p)=2.1 v(olqp_n)=2.1 v(olqn_p)=2.1 v(olqn_n)=2.1
+ v(ibias_ip)=0.65 v(ibias_in)=0.65 v(ibias_qp)=0.65 v(ibias_qn)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
*@begin seed
* by hand: no Monte Carlo draw (a line 'setseed <n>' here, with the _mismatch sections above, draws one)
*@end seed
* reset: the circuit parsed anew, so a seed set above draws this run's mismatch
reset
op
wrdata op.dat v(in_p) v(in_n) v(i_p) v(i_n) v(q_p) v(q_n) v(vcc)
ac lin 3 17.8G 20.2G
let si = 2*(v(i_p)-v(i_n))/v(vd)
let sq = 2*(v(q_p)-v(q_n))/v(vd)
wrdata ac.dat si sq
* the raw node voltages, for the independent cross-check (crosscheck/cells/iq_generator.py)
wrdata nodes.dat v(i_p) v(i_n) v(q_p) v(q_n) v(vd)
echo BENCH_DONE
.endc
.end
