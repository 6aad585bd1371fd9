* Hand-runnable copy of a deck analysis/dac.tcl generates (models found through the kit's .spiceinit sourcepath):
*   cd analysis/circuits; cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .; PDK=ihp-sg13g2 ngspice -b <deck>
* Writes its .dat files into the current folder.
* interface bench (analysis/dac.tcl): attempt ci, LSB 5.0 uA, replica Nx=1, corner typ, select straight
* ideal DAC current sources (stated): output 'code' sinks from the dump-side replica (vctl),
* output '255 - code' from the cascode-side replica (vb2); one keep-alive unit on each output
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/switch_pair/switch_pair.spice
.include ../../cells/cascode_unit/cascode_unit.spice
.include ../../cells/vga_slice/vga_slice.spice
.include interface.spice
.temp 27
.option warn=1 maxwarns=500
Vsp sel_p 0 2.3
Vsn sel_n 0 1.7

* instance 0: code 255, input common mode 1.25 V
Vcc_0 vcc_0 0 2.5
Xd_0 vcc_0 0 inp_0 inn_0 outp_0 outn_0 sel_p sel_n code_0 comp_0 ibias_0 slice_ci
Icode_0 code_0 0 0.00128
Icomp_0 comp_0 0 5e-06
Ibias_0 0 ibias_0 0.3e-3
Vcm_0 incm_0 0 1.25
Ebp_0 balp_0 incm_0 port1_0 0 0.5
Ebn_0 incm_0 baln_0 port1_0 0 0.5
Vsp_0 balp_0 inp_0 0
Vsn_0 baln_0 inn_0 0
Fbp_0 port1_0 0 Vsp_0 0.5
Fbn_0 port1_0 0 Vsn_0 -0.5
Vs_0 src_0 0 dc 0 ac 1
Rs_0 src_0 port1_0 100
Vso_0 port2_0 balo_0 0
Ebo_0 balo_0 0 outp_0 outn_0 1
Fbop_0 0 outp_0 Vso_0 1
Fbom_0 outn_0 0 Vso_0 1
Rl_0 port2_0 0 100

* instance 1: code 64, input common mode 1.25 V
Vcc_1 vcc_1 0 2.5
Xd_1 vcc_1 0 inp_1 inn_1 outp_1 outn_1 sel_p sel_n code_1 comp_1 ibias_1 slice_ci
Icode_1 code_1 0 0.000325
Icomp_1 comp_1 0 0.00096
Ibias_1 0 ibias_1 0.3e-3
Vcm_1 incm_1 0 1.25
Ebp_1 balp_1 incm_1 port1_1 0 0.5
Ebn_1 incm_1 baln_1 port1_1 0 0.5
Vsp_1 balp_1 inp_1 0
Vsn_1 baln_1 inn_1 0
Fbp_1 port1_1 0 Vsp_1 0.5
Fbn_1 port1_1 0 Vsn_1 -0.5
Vs_1 src_1 0 dc 0 ac 1
Rs_1 src_1 port1_1 100
Vso_1 port2_1 balo_1 0
Ebo_1 balo_1 0 outp_1 outn_1 1
Fbop_1 0 outp_1 Vso_1 1
Fbom_1 outn_1 0 Vso_1 1
Rl_1 port2_1 0 100

* instance 2: code 0, input common mode 1.25 V
Vcc_2 vcc_2 0 2.5
Xd_2 vcc_2 0 inp_2 inn_2 outp_2 outn_2 sel_p sel_n code_2 comp_2 ibias_2 slice_ci
Icode_2 code_2 0 5e-06
Icomp_2 comp_2 0 0.00128
Ibias_2 0 ibias_2 0.3e-3
Vcm_2 incm_2 0 1.25
Ebp_2 balp_2 incm_2 port1_2 0 0.5
Ebn_2 incm_2 baln_2 port1_2 0 0.5
Vsp_2 balp_2 inp_2 0
Vsn_2 baln_2 inn_2 0
Fbp_2 port1_2 0 Vsp_2 0.5
Fbn_2 port1_2 0 Vsn_2 -0.5
Vs_2 src_2 0 dc 0 ac 1
Rs_2 src_2 port1_2 100
Vso_2 port2_2 balo_2 0
Ebo_2 balo_2 0 outp_2 outn_2 1
Fbop_2 0 outp_2 Vso_2 1
Fbom_2 outn_2 0 Vso_2 1
Rl_2 port2_2 0 100

.nodeset v(outp_0)=2.1 v(outn_0)=2.1 v(ibias_0)=0.65 v(code_0)=1.62 v(comp_0)=1.62 v(xd_0.xs.tail)=0.37 v(xd_0.xs.xp)=1.42 v(xd_0.xs.xn)=1.42 v(xd_0.xs.xcup.c1)=0.74 v(xd_0.xs.xcun.c1)=0.74 v(xd_0.xs.xcup.d)=1.62 v(xd_0.xs.xcun.d)=1.62 v(outp_1)=2.1 v(outn_1)=2.1 v(ibias_1)=0.65 v(code_1)=1.62 v(comp_1)=1.62 v(xd_1.xs.tail)=0.37 v(xd_1.xs.xp)=1.42 v(xd_1.xs.xn)=1.42 v(xd_1.xs.xcup.c1)=0.74 v(xd_1.xs.xcun.c1)=0.74 v(xd_1.xs.xcup.d)=1.62 v(xd_1.xs.xcun.d)=1.62 v(outp_2)=2.1 v(outn_2)=2.1 v(ibias_2)=0.65 v(code_2)=1.62 v(comp_2)=1.62 v(xd_2.xs.tail)=0.37 v(xd_2.xs.xp)=1.42 v(xd_2.xs.xn)=1.42 v(xd_2.xs.xcup.c1)=0.74 v(xd_2.xs.xcun.c1)=0.74 v(xd_2.xs.xcup.d)=1.62 v(xd_2.xs.xcun.d)=1.62
.save all @n.xd_0.xs.xmtail.nsg13_lv_nmos[ids] @n.xd_0.xs.xmtail.nsg13_lv_nmos[vdss] @n.xd_1.xs.xmtail.nsg13_lv_nmos[ids] @n.xd_1.xs.xmtail.nsg13_lv_nmos[vdss] @n.xd_2.xs.xmtail.nsg13_lv_nmos[ids] @n.xd_2.xs.xmtail.nsg13_lv_nmos[vdss]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.dat all
ac lin 3 17.8G 20.2G
let s21_0 = 2*v(port2_0)
let s21_1 = 2*v(port2_1)
let s21_2 = 2*v(port2_2)
wrdata ac.dat s21_0 s21_1 s21_2
echo BENCH_DONE
.endc
.end
