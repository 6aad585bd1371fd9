* polyphase_section: one stage of the differential RC-CR polyphase I/Q generator
* (analysis/REPORT.md, section "I/Q generator"). Four inputs a0..a3, four outputs
* b0..b3: output i takes rppd from input i and cap_cmim from input i-1 (mod 4).
* Unloaded, with x = w R C, b(i-1) lags b(i) by 2 atan(x) at equal amplitude.
* The stages differ only in the capacitor (pole 1/(2 pi R C)): two cells of one
* hand-drawn layout (cells/polyphase_section/layout.tcl).
*   polyphase_section_s1: cap_cmim 5.795 x 5.795 um (51.3 fF typ), pole 15.5 GHz
*   polyphase_section_s2: cap_cmim 4.805 x 4.805 um (35.4 fF typ), pole 22.5 GHz
* rppd w 6 um, l 4.355 um: 200 ohm typ. sub: the substrate (rppd's body terminal).
* Ports: a0 a1 a2 a3 b0 b1 b2 b3 sub
.subckt polyphase_section_s1 a0 a1 a2 a3 b0 b1 b2 b3 sub
XR0 a0 b0 sub rppd w=6u l=4.355u
XR1 a1 b1 sub rppd w=6u l=4.355u
XR2 a2 b2 sub rppd w=6u l=4.355u
XR3 a3 b3 sub rppd w=6u l=4.355u
XC0 a3 b0 cap_cmim w=5.795u l=5.795u
XC1 a0 b1 cap_cmim w=5.795u l=5.795u
XC2 a1 b2 cap_cmim w=5.795u l=5.795u
XC3 a2 b3 cap_cmim w=5.795u l=5.795u
.ends polyphase_section_s1

.subckt polyphase_section_s2 a0 a1 a2 a3 b0 b1 b2 b3 sub
XR0 a0 b0 sub rppd w=6u l=4.355u
XR1 a1 b1 sub rppd w=6u l=4.355u
XR2 a2 b2 sub rppd w=6u l=4.355u
XR3 a3 b3 sub rppd w=6u l=4.355u
XC0 a3 b0 cap_cmim w=4.805u l=4.805u
XC1 a0 b1 cap_cmim w=4.805u l=4.805u
XC2 a1 b2 cap_cmim w=4.805u l=4.805u
XC3 a2 b3 cap_cmim w=4.805u l=4.805u
.ends polyphase_section_s2
