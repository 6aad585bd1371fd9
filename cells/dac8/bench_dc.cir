* dac8 bench dc: exact DC operating points of the DAC array at its code classes and check codes
*
* Run by hand (the schematic at typ, outputs in the current folder):
*   cd cells/dac8 && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b bench_dc.cir
* flow/sim.tcl writes one copy per corner and netlist into its own run folder and fills the
* places between '*@begin <name>' and '*@end <name>': corner (the corner's four .lib lines),
* dut (the DUT netlist: schematic or extracted) and dut_hints (the .save line that names every
* unit's two switch currents in the DUT's own device names, which differ between the netlists).
* Everything else is this text; its values are those of bench.tsv (flow/sim.tcl stops when
* they differ).
*
* Bench: the DAC's two outputs held by voltage sources at the steering interface's lowest
* voltage (vout_lo_V), or its highest (vout_hi_V, SOA look only); the cascode base, the logic
* supply and the 80 uA reference from ideal sources (they come from the core's bias later); the
* eight bit inputs b0..b7 as DC levels 0 / vdig. One op per code: a DC sweep through the codes
* does not converge here (the kit's npn13G2 with its self-heating fell into gmin stepping at
* every code of a sweep, and each toggle of the decoder costs some 30 Newton iterations), so
* the deck sets each code and solves it on its own. cells/dac8/bench.tcl builds the transfer at
* all 256 codes from these operating points.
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
set levels = ( lo hi )
set vouts = ( 1.59 1.79 )
set codes_lo = ( 0 255 1 2 4 8 16 32 64 128 15 127 191 240 )
set codes_hi = ( 0 255 )
set i = 1
foreach lvl $levels
  set v = $vouts[$i]
  alter vout = $v
  alter voutb = $v
  if $i = 1
    set codes = ( $codes_lo )
  else
    set codes = ( $codes_hi )
  end
  foreach c $codes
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
    echo SETTING {$lvl}_{$c} vout $v
    op
    wrdata op_{$lvl}_{$c}.dat all
    destroy all
  end
  let i = $i + 1
  set i = "$&i"
end
echo BENCH_DONE
.endc
.end
