* iq_generator: the differential two-stage RC-CR polyphase I/Q generator.
* Stage 1 takes the differential input on adjacent inputs (a0 = a1 = in_p,
* a2 = a3 = in_n); stage 2 takes stage 1's outputs. Outputs of stage 2:
*   b1 = i_p, b3 = i_n, b0 = q_p, b2 = q_n,
* so I = v(i_p) - v(i_n), Q = v(q_p) - v(q_n), and Q lags I by 90 degrees (the
* sense the core's quadrant map assumes; row iq_sense).
* No active device: DC passes through the rppd (the VGA inputs' common mode comes
* from the source side). vee: the substrate, tied by the layout's p+ ring.
* Needs polyphase_section.spice.
* Ports: in_p in_n i_p i_n q_p q_n vee
.subckt iq_generator in_p in_n i_p i_n q_p q_n vee
XS1 in_p in_p in_n in_n s1_0 s1_1 s1_2 s1_3 vee polyphase_section_s1
XS2 s1_0 s1_1 s1_2 s1_3 q_p i_p q_n i_n vee polyphase_section_s2
.ends iq_generator
