* dac8: one 8-bit current-steering DAC array (segmented 4 + 4), written by
* cells/dac8/netlist.tcl from cells/dac8/map.txt; do not edit by hand.
*
* Units (cells/dac_unit, 5 uA each at iref = 80 uA into the 16 replica units): the
* four MSBs b7..b4 switch 15 unary segments of 16 units, b3..b0 binary groups of 8, 4, 2
* and 1 units, one keep-alive unit on each output: iout = (code + 1) LSB, iout_b =
* (256 - code) LSB. Each row of the array has its own row decoder (cells/dac_rowdec)
* on the 1.2 V logic supply vdig; the bias replica's rows hold the predecoder.
* Output cascodes: one npn13G2 on each output, base on vcb, so that every MOSFET sits
* below its emitter (the outputs sit at the steering interface's replica emitters,
* about 1.6 to 1.8 V, above the MOS cards' 1.6 V VDB).
* iref is the reference input and the units' gate line (the replica is diode-connected).
* Needs cells/dac_unit/dac_unit.spice and cells/dac_rowdec/dac_rowdec.spice.
* Ports: iout iout_b b0 b1 b2 b3 b4 b5 b6 b7 iref vcb vdig vee   (vee = substrate)
.subckt dac8 iout iout_b b0 b1 b2 b3 b4 b5 b6 b7 iref vcb vdig vee
XQa iout vcb na vee npn13G2 Nx=1 le=0.9u we=0.07u
XQb iout_b vcb nb vee npn13G2 Nx=1 le=0.9u we=0.07u
* row decoders (rows from the bottom of the map; slot 0 then slot 1)
XD00 b7 b6 vdig r1 r1_b vee b7 b6 r3 r3_b vdig vee dac_rowdec
XD01 r1 vdig b5 t01_0 tb01_0 vee r3 c3 t01_1 tb01_1 vdig vee dac_rowdec
XD02 b7 r1 vdig t02_0 tb02_0 vee r3 c1 t02_1 tb02_1 vdig vee dac_rowdec
XD03 b7 r1 b5 t03_0 tb03_0 r3 b7 c3 t03_1 tb03_1 vdig vee dac_rowdec
XD04 r3 b7 vdig t04_0 tb04_0 r3 b7 c1 t04_1 tb04_1 vdig vee dac_rowdec
XD05 b7 r1 c3 t05_0 tb05_0 r3 b7 b5 t05_1 tb05_1 vdig vee dac_rowdec
XD06 b7 r1 c1 t06_0 tb06_0 vee r3 vdig t06_1 tb06_1 vdig vee dac_rowdec
XD07 r1 vdig c3 t07_0 tb07_0 vee r3 b5 t07_1 tb07_1 vdig vee dac_rowdec
XD08 r1 vdig c1 t08_0 tb08_0 vee vdig b0 t08_1 tb08_1 vdig vee dac_rowdec
XD09 vee vdig b3 t09_0 tb09_0 vee vdig b2 t09_1 tb09_1 vdig vee dac_rowdec
XD10 r1 vdig c1 t10_0 tb10_0 vee vdig b1 t10_1 tb10_1 vdig vee dac_rowdec
XD11 r1 vdig c3 t11_0 tb11_0 vee r3 b5 t11_1 tb11_1 vdig vee dac_rowdec
XD12 b7 r1 c1 t12_0 tb12_0 vee r3 vdig t12_1 tb12_1 vdig vee dac_rowdec
XD13 b7 r1 c3 t13_0 tb13_0 r3 b7 b5 t13_1 tb13_1 vdig vee dac_rowdec
XD14 r3 b7 vdig t14_0 tb14_0 r3 b7 c1 t14_1 tb14_1 vdig vee dac_rowdec
XD15 b7 r1 b5 t15_0 tb15_0 r3 b7 c3 t15_1 tb15_1 vdig vee dac_rowdec
XD16 b7 r1 vdig t16_0 tb16_0 vee r3 c1 t16_1 tb16_1 vdig vee dac_rowdec
XD17 r1 vdig b5 t17_0 tb17_0 vee r3 c3 t17_1 tb17_1 vdig vee dac_rowdec
XD18 b5 b4 vdig c1 c1_b vee b5 b4 c3 c3_b vdig vee dac_rowdec
* units, XU<row>_<column> (iout iout_b sw sw_b vbn vee sub)
XU00_00 na nb vee vee iref vee vee dac_unit
XU00_01 na nb vee vee iref vee vee dac_unit
XU00_02 na nb vee vee iref vee vee dac_unit
XU00_03 na nb vee vee iref vee vee dac_unit
XU00_04 na nb vee vee iref vee vee dac_unit
XU00_05 na nb vee vee iref vee vee dac_unit
XU00_06 na nb vee vee iref vee vee dac_unit
XU00_07 na nb vee vee iref vee vee dac_unit
XU00_08 na nb vee vee iref vee vee dac_unit
XU00_09 na nb vee vee iref vee vee dac_unit
XU00_10 na nb vee vee iref vee vee dac_unit
XU00_11 na nb vee vee iref vee vee dac_unit
XU00_12 na nb vee vee iref vee vee dac_unit
XU00_13 na nb vee vee iref vee vee dac_unit
XU00_14 na nb vee vee iref vee vee dac_unit
XU00_15 na nb vee vee iref vee vee dac_unit
XU00_16 na nb vee vee iref vee vee dac_unit
XU00_17 na nb vee vee iref vee vee dac_unit
XU01_00 na nb vee vee iref vee vee dac_unit
XU01_01 na nb t01_0 tb01_0 iref vee vee dac_unit
XU01_02 na nb t01_1 tb01_1 iref vee vee dac_unit
XU01_03 na nb t01_1 tb01_1 iref vee vee dac_unit
XU01_04 na nb t01_0 tb01_0 iref vee vee dac_unit
XU01_05 na nb t01_0 tb01_0 iref vee vee dac_unit
XU01_06 na nb t01_1 tb01_1 iref vee vee dac_unit
XU01_07 na nb t01_1 tb01_1 iref vee vee dac_unit
XU01_08 na nb t01_0 tb01_0 iref vee vee dac_unit
XU01_09 na nb t01_0 tb01_0 iref vee vee dac_unit
XU01_10 na nb t01_1 tb01_1 iref vee vee dac_unit
XU01_11 na nb t01_1 tb01_1 iref vee vee dac_unit
XU01_12 na nb t01_0 tb01_0 iref vee vee dac_unit
XU01_13 na nb t01_0 tb01_0 iref vee vee dac_unit
XU01_14 na nb t01_1 tb01_1 iref vee vee dac_unit
XU01_15 na nb t01_1 tb01_1 iref vee vee dac_unit
XU01_16 na nb t01_0 tb01_0 iref vee vee dac_unit
XU01_17 na nb vee vee iref vee vee dac_unit
XU02_00 na nb vee vee iref vee vee dac_unit
XU02_01 na nb t02_0 tb02_0 iref vee vee dac_unit
XU02_02 na nb t02_1 tb02_1 iref vee vee dac_unit
XU02_03 na nb t02_1 tb02_1 iref vee vee dac_unit
XU02_04 na nb t02_0 tb02_0 iref vee vee dac_unit
XU02_05 na nb t02_0 tb02_0 iref vee vee dac_unit
XU02_06 na nb t02_1 tb02_1 iref vee vee dac_unit
XU02_07 na nb t02_1 tb02_1 iref vee vee dac_unit
XU02_08 na nb t02_0 tb02_0 iref vee vee dac_unit
XU02_09 na nb t02_0 tb02_0 iref vee vee dac_unit
XU02_10 na nb t02_1 tb02_1 iref vee vee dac_unit
XU02_11 na nb t02_1 tb02_1 iref vee vee dac_unit
XU02_12 na nb t02_0 tb02_0 iref vee vee dac_unit
XU02_13 na nb t02_0 tb02_0 iref vee vee dac_unit
XU02_14 na nb t02_1 tb02_1 iref vee vee dac_unit
XU02_15 na nb t02_1 tb02_1 iref vee vee dac_unit
XU02_16 na nb t02_0 tb02_0 iref vee vee dac_unit
XU02_17 na nb vee vee iref vee vee dac_unit
XU03_00 na nb vee vee iref vee vee dac_unit
XU03_01 na nb t03_0 tb03_0 iref vee vee dac_unit
XU03_02 na nb t03_1 tb03_1 iref vee vee dac_unit
XU03_03 na nb t03_1 tb03_1 iref vee vee dac_unit
XU03_04 na nb t03_0 tb03_0 iref vee vee dac_unit
XU03_05 na nb t03_0 tb03_0 iref vee vee dac_unit
XU03_06 na nb t03_1 tb03_1 iref vee vee dac_unit
XU03_07 na nb t03_1 tb03_1 iref vee vee dac_unit
XU03_08 na nb t03_0 tb03_0 iref vee vee dac_unit
XU03_09 na nb t03_0 tb03_0 iref vee vee dac_unit
XU03_10 na nb t03_1 tb03_1 iref vee vee dac_unit
XU03_11 na nb t03_1 tb03_1 iref vee vee dac_unit
XU03_12 na nb t03_0 tb03_0 iref vee vee dac_unit
XU03_13 na nb t03_0 tb03_0 iref vee vee dac_unit
XU03_14 na nb t03_1 tb03_1 iref vee vee dac_unit
XU03_15 na nb t03_1 tb03_1 iref vee vee dac_unit
XU03_16 na nb t03_0 tb03_0 iref vee vee dac_unit
XU03_17 na nb vee vee iref vee vee dac_unit
XU04_00 na nb vee vee iref vee vee dac_unit
XU04_01 na nb t04_0 tb04_0 iref vee vee dac_unit
XU04_02 na nb t04_1 tb04_1 iref vee vee dac_unit
XU04_03 na nb t04_1 tb04_1 iref vee vee dac_unit
XU04_04 na nb t04_0 tb04_0 iref vee vee dac_unit
XU04_05 na nb t04_0 tb04_0 iref vee vee dac_unit
XU04_06 na nb t04_1 tb04_1 iref vee vee dac_unit
XU04_07 na nb t04_1 tb04_1 iref vee vee dac_unit
XU04_08 na nb t04_0 tb04_0 iref vee vee dac_unit
XU04_09 na nb t04_0 tb04_0 iref vee vee dac_unit
XU04_10 na nb t04_1 tb04_1 iref vee vee dac_unit
XU04_11 na nb t04_1 tb04_1 iref vee vee dac_unit
XU04_12 na nb t04_0 tb04_0 iref vee vee dac_unit
XU04_13 na nb t04_0 tb04_0 iref vee vee dac_unit
XU04_14 na nb t04_1 tb04_1 iref vee vee dac_unit
XU04_15 na nb t04_1 tb04_1 iref vee vee dac_unit
XU04_16 na nb t04_0 tb04_0 iref vee vee dac_unit
XU04_17 na nb vee vee iref vee vee dac_unit
XU05_00 na nb vee vee iref vee vee dac_unit
XU05_01 na nb t05_0 tb05_0 iref vee vee dac_unit
XU05_02 na nb t05_1 tb05_1 iref vee vee dac_unit
XU05_03 na nb t05_1 tb05_1 iref vee vee dac_unit
XU05_04 na nb t05_0 tb05_0 iref vee vee dac_unit
XU05_05 na nb t05_0 tb05_0 iref vee vee dac_unit
XU05_06 na nb t05_1 tb05_1 iref vee vee dac_unit
XU05_07 na nb t05_1 tb05_1 iref vee vee dac_unit
XU05_08 na nb t05_0 tb05_0 iref vee vee dac_unit
XU05_09 na nb t05_0 tb05_0 iref vee vee dac_unit
XU05_10 na nb t05_1 tb05_1 iref vee vee dac_unit
XU05_11 na nb t05_1 tb05_1 iref vee vee dac_unit
XU05_12 na nb t05_0 tb05_0 iref vee vee dac_unit
XU05_13 na nb t05_0 tb05_0 iref vee vee dac_unit
XU05_14 na nb t05_1 tb05_1 iref vee vee dac_unit
XU05_15 na nb t05_1 tb05_1 iref vee vee dac_unit
XU05_16 na nb t05_0 tb05_0 iref vee vee dac_unit
XU05_17 na nb vee vee iref vee vee dac_unit
XU06_00 na nb vee vee iref vee vee dac_unit
XU06_01 na nb t06_0 tb06_0 iref vee vee dac_unit
XU06_02 na nb t06_1 tb06_1 iref vee vee dac_unit
XU06_03 na nb t06_1 tb06_1 iref vee vee dac_unit
XU06_04 na nb t06_0 tb06_0 iref vee vee dac_unit
XU06_05 na nb t06_0 tb06_0 iref vee vee dac_unit
XU06_06 na nb t06_1 tb06_1 iref vee vee dac_unit
XU06_07 na nb t06_1 tb06_1 iref vee vee dac_unit
XU06_08 na nb t06_0 tb06_0 iref vee vee dac_unit
XU06_09 na nb t06_0 tb06_0 iref vee vee dac_unit
XU06_10 na nb t06_1 tb06_1 iref vee vee dac_unit
XU06_11 na nb t06_1 tb06_1 iref vee vee dac_unit
XU06_12 na nb t06_0 tb06_0 iref vee vee dac_unit
XU06_13 na nb t06_0 tb06_0 iref vee vee dac_unit
XU06_14 na nb t06_1 tb06_1 iref vee vee dac_unit
XU06_15 na nb t06_1 tb06_1 iref vee vee dac_unit
XU06_16 na nb t06_0 tb06_0 iref vee vee dac_unit
XU06_17 na nb vee vee iref vee vee dac_unit
XU07_00 na nb vee vee iref vee vee dac_unit
XU07_01 na nb t07_0 tb07_0 iref vee vee dac_unit
XU07_02 na nb t07_1 tb07_1 iref vee vee dac_unit
XU07_03 na nb t07_1 tb07_1 iref vee vee dac_unit
XU07_04 na nb t07_0 tb07_0 iref vee vee dac_unit
XU07_05 na nb t07_0 tb07_0 iref vee vee dac_unit
XU07_06 na nb t07_1 tb07_1 iref vee vee dac_unit
XU07_07 na nb t07_1 tb07_1 iref vee vee dac_unit
XU07_08 na nb t07_0 tb07_0 iref vee vee dac_unit
XU07_09 na nb t07_0 tb07_0 iref vee vee dac_unit
XU07_10 na nb t07_1 tb07_1 iref vee vee dac_unit
XU07_11 na nb t07_1 tb07_1 iref vee vee dac_unit
XU07_12 na nb t07_0 tb07_0 iref vee vee dac_unit
XU07_13 na nb t07_0 tb07_0 iref vee vee dac_unit
XU07_14 na nb t07_1 tb07_1 iref vee vee dac_unit
XU07_15 na nb t07_1 tb07_1 iref vee vee dac_unit
XU07_16 na nb t07_0 tb07_0 iref vee vee dac_unit
XU07_17 na nb vee vee iref vee vee dac_unit
XU08_00 na nb vee vee iref vee vee dac_unit
XU08_01 na nb t08_0 tb08_0 iref vee vee dac_unit
XU08_02 na nb vee vee iref vee vee dac_unit
XU08_03 na nb vee vee iref vee vee dac_unit
XU08_04 na nb t08_0 tb08_0 iref vee vee dac_unit
XU08_05 na nb t08_0 tb08_0 iref vee vee dac_unit
XU08_06 na nb vee vee iref vee vee dac_unit
XU08_07 na nb t08_1 tb08_1 iref vee vee dac_unit
XU08_08 na nb t08_0 tb08_0 iref vee vee dac_unit
XU08_09 na nb t08_0 tb08_0 iref vee vee dac_unit
XU08_10 na nb vee vee iref vee vee dac_unit
XU08_11 na nb vee vee iref vee vee dac_unit
XU08_12 na nb t08_0 tb08_0 iref vee vee dac_unit
XU08_13 na nb t08_0 tb08_0 iref vee vee dac_unit
XU08_14 na nb vee vee iref vee vee dac_unit
XU08_15 na nb vee vee iref vee vee dac_unit
XU08_16 na nb t08_0 tb08_0 iref vee vee dac_unit
XU08_17 na nb vee vee iref vee vee dac_unit
XU09_00 na nb vee vee iref vee vee dac_unit
XU09_01 na nb t09_0 tb09_0 iref vee vee dac_unit
XU09_02 na nb t09_1 tb09_1 iref vee vee dac_unit
XU09_03 na nb t09_0 tb09_0 iref vee vee dac_unit
XU09_04 na nb vdig vee iref vee vee dac_unit
XU09_05 na nb t09_0 tb09_0 iref vee vee dac_unit
XU09_06 na nb t09_1 tb09_1 iref vee vee dac_unit
XU09_07 na nb t09_0 tb09_0 iref vee vee dac_unit
XU09_08 na nb t10_1 tb10_1 iref vee vee dac_unit
XU09_09 na nb t10_1 tb10_1 iref vee vee dac_unit
XU09_10 na nb t09_0 tb09_0 iref vee vee dac_unit
XU09_11 na nb t09_1 tb09_1 iref vee vee dac_unit
XU09_12 na nb t09_0 tb09_0 iref vee vee dac_unit
XU09_13 na nb vee vdig iref vee vee dac_unit
XU09_14 na nb t09_0 tb09_0 iref vee vee dac_unit
XU09_15 na nb t09_1 tb09_1 iref vee vee dac_unit
XU09_16 na nb t09_0 tb09_0 iref vee vee dac_unit
XU09_17 na nb vee vee iref vee vee dac_unit
XU10_00 na nb vee vee iref vee vee dac_unit
XU10_01 na nb t10_0 tb10_0 iref vee vee dac_unit
XU10_02 na nb vee vee iref vee vee dac_unit
XU10_03 na nb vee vee iref vee vee dac_unit
XU10_04 na nb t10_0 tb10_0 iref vee vee dac_unit
XU10_05 na nb t10_0 tb10_0 iref vee vee dac_unit
XU10_06 na nb vee vee iref vee vee dac_unit
XU10_07 na nb vee vee iref vee vee dac_unit
XU10_08 na nb t10_0 tb10_0 iref vee vee dac_unit
XU10_09 na nb t10_0 tb10_0 iref vee vee dac_unit
XU10_10 na nb vee vee iref vee vee dac_unit
XU10_11 na nb vee vee iref vee vee dac_unit
XU10_12 na nb t10_0 tb10_0 iref vee vee dac_unit
XU10_13 na nb t10_0 tb10_0 iref vee vee dac_unit
XU10_14 na nb vee vee iref vee vee dac_unit
XU10_15 na nb vee vee iref vee vee dac_unit
XU10_16 na nb t10_0 tb10_0 iref vee vee dac_unit
XU10_17 na nb vee vee iref vee vee dac_unit
XU11_00 na nb vee vee iref vee vee dac_unit
XU11_01 na nb t11_0 tb11_0 iref vee vee dac_unit
XU11_02 na nb t11_1 tb11_1 iref vee vee dac_unit
XU11_03 na nb t11_1 tb11_1 iref vee vee dac_unit
XU11_04 na nb t11_0 tb11_0 iref vee vee dac_unit
XU11_05 na nb t11_0 tb11_0 iref vee vee dac_unit
XU11_06 na nb t11_1 tb11_1 iref vee vee dac_unit
XU11_07 na nb t11_1 tb11_1 iref vee vee dac_unit
XU11_08 na nb t11_0 tb11_0 iref vee vee dac_unit
XU11_09 na nb t11_0 tb11_0 iref vee vee dac_unit
XU11_10 na nb t11_1 tb11_1 iref vee vee dac_unit
XU11_11 na nb t11_1 tb11_1 iref vee vee dac_unit
XU11_12 na nb t11_0 tb11_0 iref vee vee dac_unit
XU11_13 na nb t11_0 tb11_0 iref vee vee dac_unit
XU11_14 na nb t11_1 tb11_1 iref vee vee dac_unit
XU11_15 na nb t11_1 tb11_1 iref vee vee dac_unit
XU11_16 na nb t11_0 tb11_0 iref vee vee dac_unit
XU11_17 na nb vee vee iref vee vee dac_unit
XU12_00 na nb vee vee iref vee vee dac_unit
XU12_01 na nb t12_0 tb12_0 iref vee vee dac_unit
XU12_02 na nb t12_1 tb12_1 iref vee vee dac_unit
XU12_03 na nb t12_1 tb12_1 iref vee vee dac_unit
XU12_04 na nb t12_0 tb12_0 iref vee vee dac_unit
XU12_05 na nb t12_0 tb12_0 iref vee vee dac_unit
XU12_06 na nb t12_1 tb12_1 iref vee vee dac_unit
XU12_07 na nb t12_1 tb12_1 iref vee vee dac_unit
XU12_08 na nb t12_0 tb12_0 iref vee vee dac_unit
XU12_09 na nb t12_0 tb12_0 iref vee vee dac_unit
XU12_10 na nb t12_1 tb12_1 iref vee vee dac_unit
XU12_11 na nb t12_1 tb12_1 iref vee vee dac_unit
XU12_12 na nb t12_0 tb12_0 iref vee vee dac_unit
XU12_13 na nb t12_0 tb12_0 iref vee vee dac_unit
XU12_14 na nb t12_1 tb12_1 iref vee vee dac_unit
XU12_15 na nb t12_1 tb12_1 iref vee vee dac_unit
XU12_16 na nb t12_0 tb12_0 iref vee vee dac_unit
XU12_17 na nb vee vee iref vee vee dac_unit
XU13_00 na nb vee vee iref vee vee dac_unit
XU13_01 na nb t13_0 tb13_0 iref vee vee dac_unit
XU13_02 na nb t13_1 tb13_1 iref vee vee dac_unit
XU13_03 na nb t13_1 tb13_1 iref vee vee dac_unit
XU13_04 na nb t13_0 tb13_0 iref vee vee dac_unit
XU13_05 na nb t13_0 tb13_0 iref vee vee dac_unit
XU13_06 na nb t13_1 tb13_1 iref vee vee dac_unit
XU13_07 na nb t13_1 tb13_1 iref vee vee dac_unit
XU13_08 na nb t13_0 tb13_0 iref vee vee dac_unit
XU13_09 na nb t13_0 tb13_0 iref vee vee dac_unit
XU13_10 na nb t13_1 tb13_1 iref vee vee dac_unit
XU13_11 na nb t13_1 tb13_1 iref vee vee dac_unit
XU13_12 na nb t13_0 tb13_0 iref vee vee dac_unit
XU13_13 na nb t13_0 tb13_0 iref vee vee dac_unit
XU13_14 na nb t13_1 tb13_1 iref vee vee dac_unit
XU13_15 na nb t13_1 tb13_1 iref vee vee dac_unit
XU13_16 na nb t13_0 tb13_0 iref vee vee dac_unit
XU13_17 na nb vee vee iref vee vee dac_unit
XU14_00 na nb vee vee iref vee vee dac_unit
XU14_01 na nb t14_0 tb14_0 iref vee vee dac_unit
XU14_02 na nb t14_1 tb14_1 iref vee vee dac_unit
XU14_03 na nb t14_1 tb14_1 iref vee vee dac_unit
XU14_04 na nb t14_0 tb14_0 iref vee vee dac_unit
XU14_05 na nb t14_0 tb14_0 iref vee vee dac_unit
XU14_06 na nb t14_1 tb14_1 iref vee vee dac_unit
XU14_07 na nb t14_1 tb14_1 iref vee vee dac_unit
XU14_08 na nb t14_0 tb14_0 iref vee vee dac_unit
XU14_09 na nb t14_0 tb14_0 iref vee vee dac_unit
XU14_10 na nb t14_1 tb14_1 iref vee vee dac_unit
XU14_11 na nb t14_1 tb14_1 iref vee vee dac_unit
XU14_12 na nb t14_0 tb14_0 iref vee vee dac_unit
XU14_13 na nb t14_0 tb14_0 iref vee vee dac_unit
XU14_14 na nb t14_1 tb14_1 iref vee vee dac_unit
XU14_15 na nb t14_1 tb14_1 iref vee vee dac_unit
XU14_16 na nb t14_0 tb14_0 iref vee vee dac_unit
XU14_17 na nb vee vee iref vee vee dac_unit
XU15_00 na nb vee vee iref vee vee dac_unit
XU15_01 na nb t15_0 tb15_0 iref vee vee dac_unit
XU15_02 na nb t15_1 tb15_1 iref vee vee dac_unit
XU15_03 na nb t15_1 tb15_1 iref vee vee dac_unit
XU15_04 na nb t15_0 tb15_0 iref vee vee dac_unit
XU15_05 na nb t15_0 tb15_0 iref vee vee dac_unit
XU15_06 na nb t15_1 tb15_1 iref vee vee dac_unit
XU15_07 na nb t15_1 tb15_1 iref vee vee dac_unit
XU15_08 na nb t15_0 tb15_0 iref vee vee dac_unit
XU15_09 na nb t15_0 tb15_0 iref vee vee dac_unit
XU15_10 na nb t15_1 tb15_1 iref vee vee dac_unit
XU15_11 na nb t15_1 tb15_1 iref vee vee dac_unit
XU15_12 na nb t15_0 tb15_0 iref vee vee dac_unit
XU15_13 na nb t15_0 tb15_0 iref vee vee dac_unit
XU15_14 na nb t15_1 tb15_1 iref vee vee dac_unit
XU15_15 na nb t15_1 tb15_1 iref vee vee dac_unit
XU15_16 na nb t15_0 tb15_0 iref vee vee dac_unit
XU15_17 na nb vee vee iref vee vee dac_unit
XU16_00 na nb vee vee iref vee vee dac_unit
XU16_01 na nb t16_0 tb16_0 iref vee vee dac_unit
XU16_02 na nb t16_1 tb16_1 iref vee vee dac_unit
XU16_03 na nb t16_1 tb16_1 iref vee vee dac_unit
XU16_04 na nb t16_0 tb16_0 iref vee vee dac_unit
XU16_05 na nb t16_0 tb16_0 iref vee vee dac_unit
XU16_06 na nb t16_1 tb16_1 iref vee vee dac_unit
XU16_07 na nb t16_1 tb16_1 iref vee vee dac_unit
XU16_08 na nb t16_0 tb16_0 iref vee vee dac_unit
XU16_09 na nb t16_0 tb16_0 iref vee vee dac_unit
XU16_10 na nb t16_1 tb16_1 iref vee vee dac_unit
XU16_11 na nb t16_1 tb16_1 iref vee vee dac_unit
XU16_12 na nb t16_0 tb16_0 iref vee vee dac_unit
XU16_13 na nb t16_0 tb16_0 iref vee vee dac_unit
XU16_14 na nb t16_1 tb16_1 iref vee vee dac_unit
XU16_15 na nb t16_1 tb16_1 iref vee vee dac_unit
XU16_16 na nb t16_0 tb16_0 iref vee vee dac_unit
XU16_17 na nb vee vee iref vee vee dac_unit
XU17_00 na nb vee vee iref vee vee dac_unit
XU17_01 na nb t17_0 tb17_0 iref vee vee dac_unit
XU17_02 na nb t17_1 tb17_1 iref vee vee dac_unit
XU17_03 na nb t17_1 tb17_1 iref vee vee dac_unit
XU17_04 na nb t17_0 tb17_0 iref vee vee dac_unit
XU17_05 na nb t17_0 tb17_0 iref vee vee dac_unit
XU17_06 na nb t17_1 tb17_1 iref vee vee dac_unit
XU17_07 na nb t17_1 tb17_1 iref vee vee dac_unit
XU17_08 na nb t17_0 tb17_0 iref vee vee dac_unit
XU17_09 na nb t17_0 tb17_0 iref vee vee dac_unit
XU17_10 na nb t17_1 tb17_1 iref vee vee dac_unit
XU17_11 na nb t17_1 tb17_1 iref vee vee dac_unit
XU17_12 na nb t17_0 tb17_0 iref vee vee dac_unit
XU17_13 na nb t17_0 tb17_0 iref vee vee dac_unit
XU17_14 na nb t17_1 tb17_1 iref vee vee dac_unit
XU17_15 na nb t17_1 tb17_1 iref vee vee dac_unit
XU17_16 na nb t17_0 tb17_0 iref vee vee dac_unit
XU17_17 na nb vee vee iref vee vee dac_unit
XU18_00 iref vee vee vee iref vee vee dac_unit
XU18_01 iref vee vdig vee iref vee vee dac_unit
XU18_02 iref vee vdig vee iref vee vee dac_unit
XU18_03 iref vee vdig vee iref vee vee dac_unit
XU18_04 iref vee vdig vee iref vee vee dac_unit
XU18_05 iref vee vdig vee iref vee vee dac_unit
XU18_06 iref vee vdig vee iref vee vee dac_unit
XU18_07 iref vee vdig vee iref vee vee dac_unit
XU18_08 iref vee vdig vee iref vee vee dac_unit
XU18_09 iref vee vdig vee iref vee vee dac_unit
XU18_10 iref vee vdig vee iref vee vee dac_unit
XU18_11 iref vee vdig vee iref vee vee dac_unit
XU18_12 iref vee vdig vee iref vee vee dac_unit
XU18_13 iref vee vdig vee iref vee vee dac_unit
XU18_14 iref vee vdig vee iref vee vee dac_unit
XU18_15 iref vee vdig vee iref vee vee dac_unit
XU18_16 iref vee vdig vee iref vee vee dac_unit
XU18_17 iref vee vee vee iref vee vee dac_unit
.ends dac8
