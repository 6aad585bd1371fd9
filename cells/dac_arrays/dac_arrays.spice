* dac_arrays: the four 8-bit DAC arrays of the VGA quad's branches I+, I-, Q+, Q- (cells/dac8),
* tiled side by side in one strip (the floor plan of analysis/REPORT.md puts the DAC arrays in a
* strip above the signal row). Each array has its own outputs and bits; the reference input, the
* cascode base, the logic supply and vee are shared: the four replicas sit in parallel on one iref
* (4 x 80 uA for the 5 uA LSB), so every array mirrors the average of the four replicas.
* Needs cells/dac8/dac8.spice, cells/dac_unit/dac_unit.spice, cells/dac_rowdec/dac_rowdec.spice.
* Ports: iout_ip iout_b_ip iout_in iout_b_in iout_qp iout_b_qp iout_qn iout_b_qn b0_ip b1_ip b2_ip b3_ip b4_ip b5_ip b6_ip b7_ip b0_in b1_in b2_in b3_in b4_in b5_in b6_in b7_in b0_qp b1_qp b2_qp b3_qp b4_qp b5_qp b6_qp b7_qp b0_qn b1_qn b2_qn b3_qn b4_qn b5_qn b6_qn b7_qn iref vcb vdig vee   (vee = substrate)
.subckt dac_arrays iout_ip iout_b_ip iout_in iout_b_in iout_qp iout_b_qp iout_qn iout_b_qn b0_ip b1_ip b2_ip b3_ip b4_ip b5_ip b6_ip b7_ip b0_in b1_in b2_in b3_in b4_in b5_in b6_in b7_in b0_qp b1_qp b2_qp b3_qp b4_qp b5_qp b6_qp b7_qp b0_qn b1_qn b2_qn b3_qn b4_qn b5_qn b6_qn b7_qn iref vcb vdig vee
XAip iout_ip iout_b_ip b0_ip b1_ip b2_ip b3_ip b4_ip b5_ip b6_ip b7_ip iref vcb vdig vee dac8
XAin iout_in iout_b_in b0_in b1_in b2_in b3_in b4_in b5_in b6_in b7_in iref vcb vdig vee dac8
XAqp iout_qp iout_b_qp b0_qp b1_qp b2_qp b3_qp b4_qp b5_qp b6_qp b7_qp iref vcb vdig vee dac8
XAqn iout_qn iout_b_qn b0_qn b1_qn b2_qn b3_qn b4_qn b5_qn b6_qn b7_qn iref vcb vdig vee dac8
.ends dac_arrays
