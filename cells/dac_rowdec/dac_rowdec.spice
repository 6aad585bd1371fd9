* dac_rowdec: the row decoder of the DAC array (cells/dac8), one per array row: two slots,
* each an AOI21 and an inverter on the 1.2 V logic supply vdig:
*   sNtb = not(sNa + sNb . sNc),   sNt = not(sNtb) = sNa + sNb . sNc
* A row's segment k (thermometer code k of the four MSBs, k = 4 kh + kl) is on when
* R(kh+1) + R(kh) . C(kl), with R(j) = [b7 b6 >= j] and C(j) = [b5 b4 >= j] (R0 = C0 = 1,
* R4 = 0): one slot a segment. The same slot makes the predecoded lines (R1 = b7 + b6 with
* a b7 b vdig c b6... see cells/dac8/dac8.spice) and, with a = 0, b = 1, the complement of
* an LSB bit.
* Ports: s0a s0b s0c s0t s0tb s1a s1b s1c s1t s1tb vdig vee
.subckt dac_rowdec s0a s0b s0c s0t s0tb s1a s1b s1c s1t s1tb vdig vee
* slot 0: AOI21 (pull-down a | (b . c), pull-up a in series with (b | c)), inverter
XM0na s0tb s0a vee vee sg13_lv_nmos w=0.5u l=0.13u
XM0nb s0tb s0b n0 vee sg13_lv_nmos w=0.5u l=0.13u
XM0nc n0 s0c vee vee sg13_lv_nmos w=0.5u l=0.13u
XM0pa s0tb s0a p0 vdig sg13_lv_pmos w=0.5u l=0.13u
XM0pb p0 s0b vdig vdig sg13_lv_pmos w=0.5u l=0.13u
XM0pc p0 s0c vdig vdig sg13_lv_pmos w=0.5u l=0.13u
XM0ni s0t s0tb vee vee sg13_lv_nmos w=0.5u l=0.13u
XM0pi s0t s0tb vdig vdig sg13_lv_pmos w=0.5u l=0.13u
* slot 1
XM1na s1tb s1a vee vee sg13_lv_nmos w=0.5u l=0.13u
XM1nb s1tb s1b n1 vee sg13_lv_nmos w=0.5u l=0.13u
XM1nc n1 s1c vee vee sg13_lv_nmos w=0.5u l=0.13u
XM1pa s1tb s1a p1 vdig sg13_lv_pmos w=0.5u l=0.13u
XM1pb p1 s1b vdig vdig sg13_lv_pmos w=0.5u l=0.13u
XM1pc p1 s1c vdig vdig sg13_lv_pmos w=0.5u l=0.13u
XM1ni s1t s1tb vee vee sg13_lv_nmos w=0.5u l=0.13u
XM1pi s1t s1tb vdig vdig sg13_lv_pmos w=0.5u l=0.13u
.ends dac_rowdec
