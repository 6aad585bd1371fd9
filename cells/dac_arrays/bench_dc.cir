* dac_arrays bench dc: exact DC operating points of the four DAC arrays at the code classes
*
* Run by hand (the schematic at typ, outputs in the current folder):
*   cd cells/dac_arrays && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b bench_dc.cir
* flow/sim.tcl writes one copy per corner and netlist into its own run folder and fills the
* places between '*@begin <name>' and '*@end <name>': corner (the corner's four .lib lines),
* dut (the DUT netlist: schematic or extracted) and dut_hints (the .save line that names every
* unit's two switch currents in the DUT's own device names, which differ between the netlists).
* Everything else is this text; its values are those of bench.tsv and the sources those of
* arrays.tsv (flow/sim.tcl stops when they differ).
*
* Bench: dac8's bench (cells/dac8/bench_dc.cir) around the four arrays at once. The eight outputs
* held by voltage sources at the steering interface's lowest voltage (vout_lo_V); the shared
* cascode base, logic supply and reference from ideal sources (they come from the core's bias
* later), the reference 4 x 80 uA for the four replicas in parallel; every array's eight bit
* inputs as DC levels 0 / vdig, all four arrays at the same code (one 'let' per bit feeds the
* four sources of that bit). One op per code, as in dac8 (a DC sweep through the codes does not
* converge); cells/dac8/array_bench.tcl builds each array's transfer at all 256 codes from these
* operating points.
*@begin corner
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
*@end corner
*@begin dut
.include ../dac_unit/dac_unit.spice
.include ../dac_rowdec/dac_rowdec.spice
.include ../dac8/dac8.spice
.include dac_arrays.spice
*@end dut
.temp 27
* rshunt: 1e12 ohm from every node to ground, as in dac8's bench (each op starts from scratch, and
* at slow one start of dac8 met a singular matrix); 1e12 ohm draws at most 2 pA at these levels.
* noopiter: each op goes to gmin stepping at once, without a plain Newton start first. On the
* extracted netlist at fast that start met a singular matrix (node q.xdut.xaqn.x$989.qnpn13g2#collCI,
* the iout_b cascode of array qn) at codes 0 and 2, which the flow counts as a failed run; the ops
* then converged, and with noopiter they converge to the same point (every node within 1e-9 V,
* every current within 1e-14 A at both codes, 2026-12-17) without the warning.
.option warn=1 maxwarns=500 rshunt=1e12 noopiter

Xdut iout_ip iout_b_ip iout_in iout_b_in iout_qp iout_b_qp iout_qn iout_b_qn b0_ip b1_ip b2_ip b3_ip b4_ip b5_ip b6_ip b7_ip b0_in b1_in b2_in b3_in b4_in b5_in b6_in b7_in b0_qp b1_qp b2_qp b3_qp b4_qp b5_qp b6_qp b7_qp b0_qn b1_qn b2_qn b3_qn b4_qn b5_qn b6_qn b7_qn iref vcb vdig 0 dac_arrays
Vout_ip iout_ip 0 1.59
Voutb_ip iout_b_ip 0 1.59
Vout_in iout_in 0 1.59
Voutb_in iout_b_in 0 1.59
Vout_qp iout_qp 0 1.59
Voutb_qp iout_b_qp 0 1.59
Vout_qn iout_qn 0 1.59
Voutb_qn iout_b_qn 0 1.59
Vcb vcb 0 1.75
Vdig vdig 0 1.2
Iref 0 iref 320e-6
Vb0_ip b0_ip 0 0
Vb1_ip b1_ip 0 0
Vb2_ip b2_ip 0 0
Vb3_ip b3_ip 0 0
Vb4_ip b4_ip 0 0
Vb5_ip b5_ip 0 0
Vb6_ip b6_ip 0 0
Vb7_ip b7_ip 0 0
Vb0_in b0_in 0 0
Vb1_in b1_in 0 0
Vb2_in b2_in 0 0
Vb3_in b3_in 0 0
Vb4_in b4_in 0 0
Vb5_in b5_in 0 0
Vb6_in b6_in 0 0
Vb7_in b7_in 0 0
Vb0_qp b0_qp 0 0
Vb1_qp b1_qp 0 0
Vb2_qp b2_qp 0 0
Vb3_qp b3_qp 0 0
Vb4_qp b4_qp 0 0
Vb5_qp b5_qp 0 0
Vb6_qp b6_qp 0 0
Vb7_qp b7_qp 0 0
Vb0_qn b0_qn 0 0
Vb1_qn b1_qn 0 0
Vb2_qn b2_qn 0 0
Vb3_qn b3_qn 0 0
Vb4_qn b4_qn 0 0
Vb5_qn b5_qn 0 0
Vb6_qn b6_qn 0 0
Vb7_qn b7_qn 0 0

*@begin dut_hints
.save all @n.xdut.xaip.xu09_04.xma.nsg13_lv_nmos[ids] @n.xdut.xaip.xu09_04.xmb.nsg13_lv_nmos[ids]
*@end dut_hints

* Extracted nets are named like \$3 and the control language reads $3 as a variable: no DUT
* node is named below. 'wrdata op_lo_<code>.dat all' writes every node voltage, every source
* current and the switch currents saved above.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vouts = ( 1.59 )
set codes_lo = ( 0 255 1 2 4 8 16 32 64 128 )
set v = $vouts[1]
foreach c $codes_lo
  let b0 = 1.2*(floor($c/1) - 2*floor($c/2))
  let b1 = 1.2*(floor($c/2) - 2*floor($c/4))
  let b2 = 1.2*(floor($c/4) - 2*floor($c/8))
  let b3 = 1.2*(floor($c/8) - 2*floor($c/16))
  let b4 = 1.2*(floor($c/16) - 2*floor($c/32))
  let b5 = 1.2*(floor($c/32) - 2*floor($c/64))
  let b6 = 1.2*(floor($c/64) - 2*floor($c/128))
  let b7 = 1.2*(floor($c/128) - 2*floor($c/256))
  alter vb0_ip = b0
  alter vb0_in = b0
  alter vb0_qp = b0
  alter vb0_qn = b0
  alter vb1_ip = b1
  alter vb1_in = b1
  alter vb1_qp = b1
  alter vb1_qn = b1
  alter vb2_ip = b2
  alter vb2_in = b2
  alter vb2_qp = b2
  alter vb2_qn = b2
  alter vb3_ip = b3
  alter vb3_in = b3
  alter vb3_qp = b3
  alter vb3_qn = b3
  alter vb4_ip = b4
  alter vb4_in = b4
  alter vb4_qp = b4
  alter vb4_qn = b4
  alter vb5_ip = b5
  alter vb5_in = b5
  alter vb5_qp = b5
  alter vb5_qn = b5
  alter vb6_ip = b6
  alter vb6_in = b6
  alter vb6_qp = b6
  alter vb6_qn = b6
  alter vb7_ip = b7
  alter vb7_in = b7
  alter vb7_qp = b7
  alter vb7_qn = b7
  echo SETTING lo_{$c} vout $v
  op
  wrdata op_lo_{$c}.dat all
  destroy all
end
echo BENCH_DONE
.endc
.end
