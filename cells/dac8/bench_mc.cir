* dac8 bench mc: a Monte Carlo draw of the DAC array's MOS mismatch, exact DC operating points at codes 0 and 255
*
* Run by hand (the schematic at typ, outputs in the current folder):
*   cd cells/dac8 && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b bench_mc.cir
* flow/sim.tcl writes one copy per corner and netlist into its own run folder and fills the
* places between '*@begin <name>' and '*@end <name>': corner (the corner's four .lib lines, here
* typ with the kit's MOS mismatch section), dut (the extracted netlist), seed (setseed <n>: the
* run's draw) and dut_hints (the .save line that names every
* unit's two switch currents in the DUT's own device names, which differ between the netlists).
* Everything else is this text; its values are those of bench.tsv (flow/sim.tcl stops when
* they differ).
*
* Bench: the DAC's two outputs held by voltage sources at the steering interface's lowest
* voltage (vout_lo_V); the cascode base, the logic
* supply and the 80 uA reference from ideal sources (they come from the core's bias later); the
* eight bit inputs b0..b7 as DC levels 0 / vdig. One op per code: a DC sweep through the codes
* does not converge here (the kit's npn13G2 with its self-heating fell into gmin stepping at
* every code of a sweep, and each toggle of the decoder costs some 30 Newton iterations), so
* the deck sets each code and solves it on its own. At code 255 every unit is steered to iout, at
* code 0 to iout_b: cells/dac8/bench.tcl builds the run's transfer at all 256 codes from the units'
* currents there and the shape of the dc run at the same corner (cells/dac8/transfer.tcl).
*@begin corner
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
*@end corner
*@begin dut
.include ../dac_unit/dac_unit.spice
.include ../dac_rowdec/dac_rowdec.spice
.include dac8.spice
*@end dut
.temp 27
* rshunt: 1e12 ohm from every node to ground. Each op starts from scratch, and at slow one start
* met a singular matrix (a unit's source node between two switches not yet conducting) that the
* flow counts as a failed run; 1e12 ohm draws at most 2 pA at these levels, 4e-7 of an LSB.
* noopiter: each op goes straight to gmin stepping. The plain Newton start from zero never
* converged here (some 100 wasted iterations an op) and in the four arrays of dac_arrays it met a
* singular matrix, which the flow counts as a failed run (cells/dac_arrays/bench_dc.cir).
.option warn=1 maxwarns=500 rshunt=1e12 noopiter

Xdut iout iout_b b0 b1 b2 b3 b4 b5 b6 b7 iref vcb vdig 0 dac8
Vout iout 0 1.59
Voutb iout_b 0 1.59
Vcb vcb 0 1.75
Vdig vdig 0 1.2
Iref 0 iref 80e-6
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 0

*@begin dut_hints
.save all @n.xdut.xu09_04.xma.nsg13_lv_nmos[ids] @n.xdut.xu09_04.xmb.nsg13_lv_nmos[ids]
*@end dut_hints

* Extracted nets are named like \$3 and the control language reads $3 as a variable: no DUT
* node is named below. 'wrdata op_<level>_<code>.dat all' writes every node voltage, every
* source current and the switch currents saved above.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
*@begin seed
* by hand: no Monte Carlo draw (a line 'setseed <n>' here, with the _mismatch section above, draws one)
*@end seed
* reset: the circuit parsed anew, so a seed set above draws this run's mismatch
reset
set vouts = ( 1.59 1.79 )
set codes_lo = ( 0 255 )
set v = $vouts[1]
alter vout = $v
alter voutb = $v
foreach c $codes_lo
  let b0 = 1.2*(floor($c/1) - 2*floor($c/2))
  let b1 = 1.2*(floor($c/2) - 2*floor($c/4))
  let b2 = 1.2*(floor($c/4) - 2*floor($c/8))
  let b3 = 1.2*(floor($c/8) - 2*floor($c/16))
  let b4 = 1.2*(floor($c/16) - 2*floor($c/32))
  let b5 = 1.2*(floor($c/32) - 2*floor($c/64))
  let b6 = 1.2*(floor($c/64) - 2*floor($c/128))
  let b7 = 1.2*(floor($c/128) - 2*floor($c/256))
  alter vb0 = b0
  alter vb1 = b1
  alter vb2 = b2
  alter vb3 = b3
  alter vb4 = b4
  alter vb5 = b5
  alter vb6 = b6
  alter vb7 = b7
  echo SETTING lo_{$c} vout $v
  op
  wrdata op_lo_{$c}.dat all
  destroy all
end
echo BENCH_DONE
.endc
.end
