* Hand-runnable copy of a deck analysis/dac.tcl generates (models found through the kit's .spiceinit sourcepath):
*   cd analysis/circuits; cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .; PDK=ihp-sg13g2 ngspice -b <deck>
* Writes its .dat files into the current folder.
* DAC at its output compliance (analysis/dac.tcl): corner typ, LSB 5.0 uA
* outputs held by ideal sources at the replica emitters' voltages of the interface bench;
* reference current, cascode base vcb and logic level von ideal (stated)
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.include dac_unit.spice
.temp 27
.option warn=1 maxwarns=500
Vcb vcb 0 1.45
Von von 0 1.2
.subckt dac_c255 outa outb vcb vbn von vee
XCa outa vcb na vee dac_casc
XCb outb vcb nb vee dac_casc
XKa na von vbn vee dac_keep
XKb nb von vbn vee dac_keep
XS1 na nb von vee vbn vee dac_group16
XS2 na nb von vee vbn vee dac_group16
XS3 na nb von vee vbn vee dac_group16
XS4 na nb von vee vbn vee dac_group16
XS5 na nb von vee vbn vee dac_group16
XS6 na nb von vee vbn vee dac_group16
XS7 na nb von vee vbn vee dac_group16
XS8 na nb von vee vbn vee dac_group16
XS9 na nb von vee vbn vee dac_group16
XS10 na nb von vee vbn vee dac_group16
XS11 na nb von vee vbn vee dac_group16
XS12 na nb von vee vbn vee dac_group16
XS13 na nb von vee vbn vee dac_group16
XS14 na nb von vee vbn vee dac_group16
XS15 na nb von vee vbn vee dac_group16
XG0 na nb von vee vbn vee dac_group1
XG1 na nb von vee vbn vee dac_group2
XG2 na nb von vee vbn vee dac_group4
XG3 na nb von vee vbn vee dac_group8
.ends dac_c255
* instance 0: code 255
Iref_0 0 vbn_0 8e-05
Xb_0 vbn_0 0 dac_bias
Va_0 outa_0 0 1.608
Vb_0 outb_0 0 1.774
Xdac_0 outa_0 outb_0 vcb vbn_0 von 0 dac_c255
.subckt dac_c128 outa outb vcb vbn von vee
XCa outa vcb na vee dac_casc
XCb outb vcb nb vee dac_casc
XKa na von vbn vee dac_keep
XKb nb von vbn vee dac_keep
XS1 na nb von vee vbn vee dac_group16
XS2 na nb von vee vbn vee dac_group16
XS3 na nb von vee vbn vee dac_group16
XS4 na nb von vee vbn vee dac_group16
XS5 na nb von vee vbn vee dac_group16
XS6 na nb von vee vbn vee dac_group16
XS7 na nb von vee vbn vee dac_group16
XS8 na nb von vee vbn vee dac_group16
XS9 na nb vee von vbn vee dac_group16
XS10 na nb vee von vbn vee dac_group16
XS11 na nb vee von vbn vee dac_group16
XS12 na nb vee von vbn vee dac_group16
XS13 na nb vee von vbn vee dac_group16
XS14 na nb vee von vbn vee dac_group16
XS15 na nb vee von vbn vee dac_group16
XG0 na nb vee von vbn vee dac_group1
XG1 na nb vee von vbn vee dac_group2
XG2 na nb vee von vbn vee dac_group4
XG3 na nb vee von vbn vee dac_group8
.ends dac_c128
* instance 1: code 128
Iref_1 0 vbn_1 8e-05
Xb_1 vbn_1 0 dac_bias
Va_1 outa_1 0 1.644
Vb_1 outb_1 0 1.645
Xdac_1 outa_1 outb_1 vcb vbn_1 von 0 dac_c128
.subckt dac_c0 outa outb vcb vbn von vee
XCa outa vcb na vee dac_casc
XCb outb vcb nb vee dac_casc
XKa na von vbn vee dac_keep
XKb nb von vbn vee dac_keep
XS1 na nb vee von vbn vee dac_group16
XS2 na nb vee von vbn vee dac_group16
XS3 na nb vee von vbn vee dac_group16
XS4 na nb vee von vbn vee dac_group16
XS5 na nb vee von vbn vee dac_group16
XS6 na nb vee von vbn vee dac_group16
XS7 na nb vee von vbn vee dac_group16
XS8 na nb vee von vbn vee dac_group16
XS9 na nb vee von vbn vee dac_group16
XS10 na nb vee von vbn vee dac_group16
XS11 na nb vee von vbn vee dac_group16
XS12 na nb vee von vbn vee dac_group16
XS13 na nb vee von vbn vee dac_group16
XS14 na nb vee von vbn vee dac_group16
XS15 na nb vee von vbn vee dac_group16
XG0 na nb vee von vbn vee dac_group1
XG1 na nb vee von vbn vee dac_group2
XG2 na nb vee von vbn vee dac_group4
XG3 na nb vee von vbn vee dac_group8
.ends dac_c0
* instance 2: code 0
Iref_2 0 vbn_2 8e-05
Xb_2 vbn_2 0 dac_bias
Va_2 outa_2 0 1.774
Vb_2 outb_2 0 1.608
Xdac_2 outa_2 outb_2 vcb vbn_2 von 0 dac_c0
.save all @n.xdac_0.xg0.xmu.nsg13_lv_nmos[gm] @n.xdac_0.xg0.xmu.nsg13_lv_nmos[ids] @n.xdac_0.xg0.xmu.nsg13_lv_nmos[vdss] @n.xdac_1.xg0.xmu.nsg13_lv_nmos[gm] @n.xdac_1.xg0.xmu.nsg13_lv_nmos[ids] @n.xdac_1.xg0.xmu.nsg13_lv_nmos[vdss] @n.xdac_2.xg0.xmu.nsg13_lv_nmos[gm] @n.xdac_2.xg0.xmu.nsg13_lv_nmos[ids] @n.xdac_2.xg0.xmu.nsg13_lv_nmos[vdss]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.dat all
echo BENCH_DONE
.endc
.end
