* dac_unit: one unit current cell of the 8-bit current-steering DAC (cells/dac8).
* Ms is the unit current source (its gate on the array's bias line vbn, mirrored from the
* reference replica), Ma and Mb its differential steering switch: sw high (sw_b low) sends
* the unit's current to iout, sw low (sw_b high) to iout_b; the current always flows to
* one of them. Sizes from the hand analysis (analysis/REPORT.md, DAC unit and array): Ms
* W/L 1/2 um for 2.2 % sigma(I)/I at 5 uA; the switches at their smallest useful size,
* saturated at the array's operating point so that they cascode Ms (x stays at the on
* switch's gate level less its VGS whichever side is on).
* The cell has no substrate tap of its own (a tap does not fit its 2.20 x 4.48 um pitch): its
* devices' bulk is the port sub, which the array ties to vee through its guard ring and tap
* column. The kit's hierarchical LVS sees the cell's substrate as a net of its own, so the
* schematic names it too.
* Ports: iout iout_b sw sw_b vbn vee sub   (sub = the substrate under the cell)
.subckt dac_unit iout iout_b sw sw_b vbn vee sub
XMs x vbn vee sub sg13_lv_nmos w=1u l=2u
XMa iout sw x sub sg13_lv_nmos w=0.5u l=0.13u
XMb iout_b sw_b x sub sg13_lv_nmos w=0.5u l=0.13u
.ends dac_unit
