# Hand analysis report

Written by `make analysis` (tclsh analysis/run.tcl) from the inputs of commit af8c3b8
(the last commit that changed analysis/, cells/, flow/lib/, spec/ or crosscheck/; the report itself excepted).
tests/test_analysis.tcl regenerates it and fails on any difference. Each section names the
netlists, corners and runs behind its figures.

## Marchand balun (lumped, reference section 3, Equations (1) to (7))

Z0 = Zl = 50 ohm, f = 19 GHz. C = 1/sqrt(2 Zl/Z0 + 1) = 0.57735; Zoo = 25.882 ohm, Zoe = 96.593 ohm.

| element | computed | at the reference's precision | reference |
|---|---|---|---|
| Ls | 512.958 pH | 513 pH | 513 pH |
| k | 0.577350 | 0.577 | 0.577 |
| Cs | 86.7207 fF | 86.7 fF | 86.7 fF |
| Cc | 118.4627 fF | 118.5 fF | 118.5 fF |

Every value agrees with the reference at its printed precision. They are kept for the next
release's lumped balun (inventory item next_marchand_balun); the first release's benches drive the
core through a behavioural balun.

## I/Q generator poles (RC-CR polyphase)

Made by `tclsh analysis/polyphase.tcl --out build/analysis/polyphase --workers 2`: the kit's ngspice corner and device
libraries, cells/vga_slice at cells/vga_slice/bench.tsv, spec/operating.tsv and spec/corners.tsv. Decks (one per corner)
under build/analysis/polyphase/runs/. The hand model is a nodal solve of ideal R and C elements with the kit's values.

### Network, source, load and conventions

- Stage k has four outputs; output i takes rppd from input i and cap_cmim from input i-1 (mod 4). Stage 1's inputs 0 and 1
  are in_p, 2 and 3 are in_n (the differential input on two adjacent inputs); stage k+1 takes stage k's outputs.
  I = out1 - out3, Q = out0 - out2 of the last stage. Sign convention: Q lags I; phase balance = abs(phase(I) - phase(Q) - 90 deg),
  amplitude balance = abs(20 log10(abs(I)/abs(Q))). Loss from the pins = -20 log10(abs(I)/abs(Vin)), Vin the differential voltage at
  the polyphase's input pins; loss from the source = -20 log10(abs(2 I / Vemf)) (0 dB = the voltage the source puts on a
  matched 100 ohm load).
- Source: the behavioural balun (ideal, a bench element): a differential source of 50 ohm a side, input common mode
  1.25 V (cells/vga_slice/bench.tsv vin_cm_V); the common mode reaches the bases through the resistors.
- Load: four slice input pairs, two on I and two on Q (design-probes.md). Assumed wiring: the I+ VGA takes (I+, I-), the I- VGA
  (I-, I+), the same for Q, so each output node carries one base of two slices in differential mode: Zload = Zdiff / 4, Zdiff
  the slice's differential input impedance. All four slices at the highest weight (vctl 1.40 V), straight select, each on its
  own rppd loads (the core's shared loads are not modelled). The hand model uses Zdiff from ngspice; the check decks use the
  four slices as transistors.

### Kit values read

| corner | cornerRES section | rsh_rppd ohm/sq | cornerCAP section | cap_carea fF/um2 | cap_cpara |
|---|---|---|---|---|---|
| typ | res_typ | 260.0 | cap_typ | 1.5000 | 1.00 |
| slow | res_wcs | 286.0 | cap_wcs | 1.6500 | 1.10 |
| fast | res_bcs | 234.0 | cap_bcs | 1.3500 | 0.90 |
| res_wcs.cap_wcs | res_wcs | 286.0 | cap_wcs | 1.6500 | 1.10 |
| res_wcs.cap_bcs | res_wcs | 286.0 | cap_bcs | 1.3500 | 0.90 |
| res_bcs.cap_wcs | res_bcs | 234.0 | cap_wcs | 1.6500 | 1.10 |
| res_bcs.cap_bcs | res_bcs | 234.0 | cap_bcs | 1.3500 | 0.90 |

From resistors_mod.lib (rppd): weff = w+0.006e-6 (subcircuit) plus the model card's xw = 0.0060 um;
leff = l (b = 0); end resistance rz = rzspec/w-(postsim>0)*rqrc/w per end (rzspec = 35e-6); end capacitance to the substrate
cax * a + cpx * p at each end of the body, behind the end resistance (cax = 90e-18 F/um2, cpx = 25e-18 F/um,
a = 0.5*(leff+lhead)*w-(postsim>0)*w*ax*1e-6, p = leff+lhead+w-(postsim>0)*px*1e-6, lhead = 0.86e-6; the placement is r3_cmc's:
the device check below matches it; with the capacitance at the terminals instead, the hand model differs from
the ngspice check below by up to 0.0211 dB (one stage) and 0.0054 dB (two stages) in amplitude balance and
0.000 / 0.000 deg in phase balance: the hand model was corrected to r3_cmc's placement). From capacitors_mod.lib (cap_cmim): C = cap_carea w l + CJSW 2 (w + l) with CJSW =
40.0 aF/um (not a corner parameter), series 55.0 mohm; cap_cpara is read but cap_cmim does not use it
(only the kit's cparasitic subcircuit does). Kit limits (KLayout PCell technology file): rppd w, l >= 0.50 um,
cap_cmim w, l >= 1.14 um and C 1 fF to 8 pF, grid 0.005 um.

### Device check (typ): the chosen rppd and cap_cmim (stage 1) as two-ports

| two-port term | f GHz | hand model mS | ngspice mS | difference % | with the end capacitance at the terminals % |
|---|---|---|---|---|---|
| rppd_y11 | 17.8 | 5.00002 + j0.17814 | 5.00002 + j0.17814 | 0.000 | 0.214 |
| rppd_y21 | 17.8 | -4.99982 + j0.01069 | -4.99982 + j0.01069 | 0.000 | 0.214 |
| cmim_y11 | 17.8 | 0.00181 + j5.73745 | 0.00181 + j5.73745 | 0.000 | - |
| cmim_y21 | 17.8 | -0.00181 - j5.73745 | -0.00181 - j5.73745 | 0.000 | - |
| rppd_y11 | 19.0 | 5.00005 + j0.19015 | 5.00005 + j0.19015 | 0.000 | 0.228 |
| rppd_y21 | 19.0 | -4.99981 + j0.01141 | -4.99981 + j0.01141 | 0.000 | 0.228 |
| cmim_y11 | 19.0 | 0.00206 + j6.12425 | 0.00206 + j6.12425 | 0.000 | - |
| cmim_y21 | 19.0 | -0.00206 - j6.12425 | -0.00206 - j6.12425 | 0.000 | - |
| rppd_y11 | 20.2 | 5.00008 + j0.20216 | 5.00008 + j0.20216 | 0.000 | 0.243 |
| rppd_y21 | 20.2 | -4.99981 + j0.01214 | -4.99981 + j0.01214 | 0.000 | 0.243 |
| cmim_y11 | 20.2 | 0.00233 + j6.51104 | 0.00233 + j6.51104 | 0.000 | - |
| cmim_y21 | 20.2 | -0.00233 - j6.51104 | -0.00233 - j6.51104 | 0.000 | - |

Largest difference 0.000 % (rppd_y11, 20.2 GHz).

### Load: the slice's differential input impedance (ngspice, each corner)

| corner | Zdiff 17.8 GHz ohm | Zdiff 19.0 GHz ohm | Zdiff 20.2 GHz ohm | Zdiff lowest weight 19.0 GHz ohm | Zload = Zdiff/4 at 19.0 GHz as C fF |
|---|---|---|---|---|---|
| typ | 173.8 - j1487.6 | 168.3 - j1393.8 | 163.8 - j1311.1 | 176.2 - j1521.0 | 24.04 |
| slow | 209.1 - j1388.5 | 201.8 - j1301.0 | 195.8 - j1223.9 | 214.4 - j1441.6 | 25.75 |
| fast | 141.6 - j1589.1 | 137.6 - j1488.8 | 134.3 - j1400.4 | 142.3 - j1601.0 | 22.51 |
| res_wcs.cap_wcs | 173.8 - j1487.6 | 168.3 - j1393.8 | 163.8 - j1311.1 | 176.2 - j1521.0 | 24.04 |
| res_wcs.cap_bcs | 173.8 - j1487.6 | 168.3 - j1393.8 | 163.8 - j1311.1 | 176.2 - j1521.0 | 24.04 |
| res_bcs.cap_wcs | 173.8 - j1487.6 | 168.3 - j1393.8 | 163.8 - j1311.1 | 176.2 - j1521.0 | 24.04 |
| res_bcs.cap_bcs | 173.8 - j1487.6 | 168.3 - j1393.8 | 163.8 - j1311.1 | 176.2 - j1521.0 | 24.04 |

The load moves with the weight: with the I nodes at the highest weight's impedance and the Q nodes at the lowest's (or the
reverse), typ, the chosen design's phase balance moves by up to 0.620 deg (I high, Q low, 17.8 GHz) and the amplitude
balance by up to 0.2156 dB (I low, Q high, 20.2 GHz): a state-dependent I/Q error that the tables below leave out.

### Pole placement and R (hand model)

Pole search at R = 150 ohm (typ), rppd w = 6.0 um: the pole frequencies (nominal 1/(2 pi R C) at typ) that minimise the worst
phase balance over all 7 corners and 3 frequencies (ties within 0.005 deg to the lower loss from the source). Two stages: 1 GHz
grid over 14..25 GHz with f1 < f2, then 0.25 GHz steps within 1 GHz of the best (146 candidates); lower pole first (the
other order gives the same balance and more loss, see below). Then R (typ) over the list below with those poles, chosen
for the least worst loss from the source; then the two poles again in 0.25 GHz steps within 0.5 GHz at that R (25
candidates). One stage: 0.25 GHz steps over 16..22 GHz at that R.

| R ohm | worst phase balance deg | worst loss from pins dB | worst loss from source dB |
|---|---|---|---|
| 100 | 0.904 | 4.003 | 5.892 |
| 125 | 0.933 | 4.434 | 5.048 |
| 150 | 0.955 | 4.863 | 4.511 |
| 175 | 0.971 | 5.289 | 4.186 |
| 200 | 0.982 | 5.712 | 4.069 |
| 250 | 0.997 | 6.549 | 4.097 |

Chosen: R = 200 ohm; one stage at 18.75 GHz; two stages at 15.50 then 22.50 GHz.
The reverse order (22.50 then 15.50 GHz): worst phase 0.987 deg, loss from the pins up to
6.764 dB against 5.681 dB.

### One stage (drawn sizes; hand model)

- stage 1: rppd w=6.000u l=4.355u (200.01 ohm typ, 1.688 fF to the substrate
  at each end), cap_cmim w=5.265u l=5.265u (42.42 fF typ); pole
  18.758 GHz at typ

| corner | f GHz | phase(I) - phase(Q) - 90 deg | 20 log10 abs(I/Q) dB | loss from pins dB | loss from source dB |
|---|---|---|---|---|---|
| typ | 17.8 | -3.001 | -0.0163 | 2.565 | 0.475 |
| typ | 19.0 | 0.736 | -0.0174 | 2.689 | 0.708 |
| typ | 20.2 | 4.241 | -0.0185 | 2.802 | 0.919 |
| slow | 17.8 | 7.490 | -0.0160 | 2.845 | 0.732 |
| slow | 19.0 | 11.178 | -0.0169 | 2.951 | 0.930 |
| slow | 20.2 | 14.598 | -0.0177 | 3.046 | 1.108 |
| fast | 17.8 | -14.424 | -0.0160 | 2.229 | 0.110 |
| fast | 19.0 | -10.777 | -0.0173 | 2.366 | 0.380 |
| fast | 20.2 | -7.312 | -0.0185 | 2.494 | 0.626 |
| res_wcs.cap_wcs | 17.8 | 7.490 | -0.0160 | 2.663 | 0.551 |
| res_wcs.cap_wcs | 19.0 | 11.178 | -0.0169 | 2.767 | 0.747 |
| res_wcs.cap_wcs | 20.2 | 14.598 | -0.0177 | 2.859 | 0.923 |
| res_wcs.cap_bcs | 17.8 | -3.754 | -0.0165 | 2.791 | 0.385 |
| res_wcs.cap_bcs | 19.0 | -0.018 | -0.0177 | 2.925 | 0.619 |
| res_wcs.cap_bcs | 20.2 | 3.488 | -0.0188 | 3.047 | 0.832 |
| res_bcs.cap_wcs | 17.8 | -3.310 | -0.0160 | 2.344 | 0.592 |
| res_bcs.cap_wcs | 19.0 | 0.427 | -0.0171 | 2.461 | 0.829 |
| res_bcs.cap_wcs | 20.2 | 3.932 | -0.0181 | 2.567 | 1.042 |
| res_bcs.cap_bcs | 17.8 | -14.424 | -0.0160 | 2.396 | 0.285 |
| res_bcs.cap_bcs | 19.0 | -10.777 | -0.0173 | 2.538 | 0.557 |
| res_bcs.cap_bcs | 20.2 | -7.312 | -0.0185 | 2.671 | 0.806 |

- worst phase balance 14.598 deg (res_wcs.cap_wcs, 20.2 GHz); worst amplitude balance 0.0188 dB (res_wcs.cap_bcs, 20.2 GHz);
  loss from the pins 2.229 dB (fast, 17.8 GHz) to 3.047 dB (res_wcs.cap_bcs, 20.2 GHz); worst loss from the source 1.108 dB (slow, 20.2 GHz)
- block rows (phase balance <= 3.0 deg, amplitude balance <= 0.5 dB): NOT met in the hand model

### Two stages (drawn sizes; hand model)

- stage 1: rppd w=6.000u l=4.355u (200.01 ohm typ, 1.688 fF to the substrate
  at each end), cap_cmim w=5.795u l=5.795u (51.30 fF typ); pole
  15.512 GHz at typ
- stage 2: rppd w=6.000u l=4.355u (200.01 ohm typ, 1.688 fF to the substrate
  at each end), cap_cmim w=4.805u l=4.805u (35.40 fF typ); pole
  22.478 GHz at typ

| corner | f GHz | phase(I) - phase(Q) - 90 deg | 20 log10 abs(I/Q) dB | loss from pins dB | loss from source dB |
|---|---|---|---|---|---|
| typ | 17.8 | 0.914 | -0.0007 | 5.205 | 3.439 |
| typ | 19.0 | 0.971 | 0.0004 | 5.304 | 3.660 |
| typ | 20.2 | 0.803 | 0.0015 | 5.396 | 3.869 |
| slow | 17.8 | 0.456 | 0.0023 | 5.405 | 3.648 |
| slow | 19.0 | -0.166 | 0.0035 | 5.495 | 3.863 |
| slow | 20.2 | -0.964 | 0.0048 | 5.579 | 4.066 |
| fast | 17.8 | -0.793 | -0.0040 | 4.975 | 3.211 |
| fast | 19.0 | 0.006 | -0.0031 | 5.087 | 3.441 |
| fast | 20.2 | 0.543 | -0.0022 | 5.189 | 3.657 |
| res_wcs.cap_wcs | 17.8 | 0.456 | 0.0023 | 5.208 | 3.450 |
| res_wcs.cap_wcs | 19.0 | -0.166 | 0.0035 | 5.294 | 3.661 |
| res_wcs.cap_wcs | 20.2 | -0.964 | 0.0048 | 5.373 | 3.861 |
| res_wcs.cap_bcs | 17.8 | 0.871 | -0.0009 | 5.474 | 3.367 |
| res_wcs.cap_bcs | 19.0 | 0.977 | 0.0001 | 5.581 | 3.589 |
| res_wcs.cap_bcs | 20.2 | 0.855 | 0.0013 | 5.681 | 3.798 |
| res_bcs.cap_wcs | 17.8 | 0.901 | -0.0008 | 4.954 | 3.550 |
| res_bcs.cap_wcs | 19.0 | 0.978 | 0.0003 | 5.047 | 3.772 |
| res_bcs.cap_wcs | 20.2 | 0.828 | 0.0014 | 5.132 | 3.983 |
| res_bcs.cap_bcs | 17.8 | -0.793 | -0.0040 | 5.154 | 3.390 |
| res_bcs.cap_bcs | 19.0 | 0.006 | -0.0031 | 5.270 | 3.624 |
| res_bcs.cap_bcs | 20.2 | 0.543 | -0.0022 | 5.377 | 3.845 |

- worst phase balance 0.978 deg (res_bcs.cap_wcs, 19.0 GHz); worst amplitude balance 0.0048 dB (slow, 20.2 GHz);
  loss from the pins 4.954 dB (res_bcs.cap_wcs, 17.8 GHz) to 5.681 dB (res_wcs.cap_bcs, 20.2 GHz); worst loss from the source 4.066 dB (slow, 20.2 GHz)
- block rows (phase balance <= 3.0 deg, amplitude balance <= 0.5 dB): met in the hand model

### Choice

Two stages: the fewest stages that meet both block rows at every corner and frequency in the hand model
(one stage reaches 14.60 deg at res_wcs.cap_wcs, 20.2 GHz, the RC corners moving its single pole).
8 rppd w=6.000u l=4.355u (200.01 ohm typ); 4 cap_cmim w=l=5.795u (stage 1); 4 cap_cmim w=l=4.805u (stage 2); drawn device area (sum of w x l,
contact heads and spacing not included) 435.7 um2. rppd w = 6.0 um is design-probes.md's width, not searched:
the model card's absolute mismatch sigma of w and l (smm_w 0.010 um, smm_l 0.010 um) is
0.17 % of w and 0.23 % of l; each end's capacitance to the substrate is
3.3 and 4.8 % of the stages' capacitors (it is in the hand model and the decks).

### Output common mode (ngspice op of the check decks, chosen design)

| corner | input pins V | outputs min V | outputs max V |
|---|---|---|---|
| typ | 1.2495 | 1.2477 | 1.2477 |
| slow | 1.2492 | 1.2456 | 1.2456 |
| fast | 1.2497 | 1.2488 | 1.2488 |
| res_wcs.cap_wcs | 1.2495 | 1.2475 | 1.2475 |
| res_wcs.cap_bcs | 1.2495 | 1.2475 | 1.2475 |
| res_bcs.cap_wcs | 1.2495 | 1.2478 | 1.2478 |
| res_bcs.cap_bcs | 1.2495 | 1.2478 | 1.2478 |

iq_out_cm_min_V 1.2456 (slow), iq_out_cm_max_V 1.2488 (fast): the
bench's 1.25 V less the base currents' drop in the source and the resistors. HBT SOA warnings in the check runs: 0.

### Hand model against ngspice (kit rppd and cap_cmim, four vga_slice instances as loads)

| design | corner | f GHz | phase balance hand deg | ngspice deg | difference deg | amplitude hand dB | ngspice dB | difference dB | loss hand dB | ngspice dB | difference dB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| one | typ | 17.8 | -3.001 | -3.001 | 0.0002 | -0.0163 | -0.0163 | 0.00000 | 2.565 | 2.563 | 0.002 |
| one | typ | 19.0 | 0.736 | 0.736 | 0.0002 | -0.0174 | -0.0174 | 0.00000 | 2.689 | 2.687 | 0.002 |
| one | typ | 20.2 | 4.241 | 4.241 | 0.0002 | -0.0185 | -0.0185 | 0.00000 | 2.802 | 2.800 | 0.002 |
| one | slow | 17.8 | 7.490 | 7.490 | 0.0002 | -0.0160 | -0.0160 | 0.00000 | 2.845 | 2.841 | 0.004 |
| one | slow | 19.0 | 11.178 | 11.178 | 0.0002 | -0.0169 | -0.0169 | 0.00000 | 2.951 | 2.948 | 0.004 |
| one | slow | 20.2 | 14.598 | 14.598 | 0.0002 | -0.0177 | -0.0177 | 0.00000 | 3.046 | 3.042 | 0.004 |
| one | fast | 17.8 | -14.424 | -14.424 | 0.0002 | -0.0160 | -0.0160 | 0.00000 | 2.229 | 2.228 | 0.001 |
| one | fast | 19.0 | -10.777 | -10.777 | 0.0002 | -0.0173 | -0.0173 | 0.00000 | 2.366 | 2.365 | 0.001 |
| one | fast | 20.2 | -7.312 | -7.312 | 0.0002 | -0.0185 | -0.0185 | 0.00000 | 2.494 | 2.493 | 0.001 |
| one | res_wcs.cap_wcs | 17.8 | 7.490 | 7.490 | 0.0002 | -0.0160 | -0.0160 | 0.00000 | 2.663 | 2.661 | 0.002 |
| one | res_wcs.cap_wcs | 19.0 | 11.178 | 11.178 | 0.0002 | -0.0169 | -0.0169 | 0.00000 | 2.767 | 2.765 | 0.002 |
| one | res_wcs.cap_wcs | 20.2 | 14.598 | 14.598 | 0.0002 | -0.0177 | -0.0177 | 0.00000 | 2.859 | 2.857 | 0.002 |
| one | res_wcs.cap_bcs | 17.8 | -3.754 | -3.754 | 0.0002 | -0.0165 | -0.0165 | 0.00000 | 2.791 | 2.789 | 0.002 |
| one | res_wcs.cap_bcs | 19.0 | -0.018 | -0.018 | 0.0002 | -0.0177 | -0.0177 | 0.00000 | 2.925 | 2.923 | 0.002 |
| one | res_wcs.cap_bcs | 20.2 | 3.488 | 3.489 | 0.0002 | -0.0188 | -0.0188 | 0.00000 | 3.047 | 3.045 | 0.002 |
| one | res_bcs.cap_wcs | 17.8 | -3.310 | -3.309 | 0.0002 | -0.0160 | -0.0160 | 0.00000 | 2.344 | 2.342 | 0.002 |
| one | res_bcs.cap_wcs | 19.0 | 0.427 | 0.427 | 0.0002 | -0.0171 | -0.0171 | 0.00000 | 2.461 | 2.459 | 0.002 |
| one | res_bcs.cap_wcs | 20.2 | 3.932 | 3.933 | 0.0002 | -0.0181 | -0.0181 | 0.00000 | 2.567 | 2.565 | 0.002 |
| one | res_bcs.cap_bcs | 17.8 | -14.424 | -14.424 | 0.0002 | -0.0160 | -0.0160 | 0.00000 | 2.396 | 2.394 | 0.002 |
| one | res_bcs.cap_bcs | 19.0 | -10.777 | -10.777 | 0.0002 | -0.0173 | -0.0173 | 0.00000 | 2.538 | 2.537 | 0.002 |
| one | res_bcs.cap_bcs | 20.2 | -7.312 | -7.312 | 0.0002 | -0.0185 | -0.0185 | 0.00000 | 2.671 | 2.669 | 0.002 |
| two | typ | 17.8 | 0.914 | 0.914 | 0.0000 | -0.0007 | -0.0007 | 0.00000 | 5.205 | 5.202 | 0.003 |
| two | typ | 19.0 | 0.971 | 0.971 | 0.0000 | 0.0004 | 0.0004 | 0.00000 | 5.304 | 5.301 | 0.003 |
| two | typ | 20.2 | 0.803 | 0.803 | 0.0000 | 0.0015 | 0.0015 | 0.00000 | 5.396 | 5.392 | 0.003 |
| two | slow | 17.8 | 0.456 | 0.456 | 0.0000 | 0.0023 | 0.0023 | 0.00000 | 5.405 | 5.398 | 0.007 |
| two | slow | 19.0 | -0.166 | -0.166 | 0.0000 | 0.0035 | 0.0035 | 0.00000 | 5.495 | 5.488 | 0.007 |
| two | slow | 20.2 | -0.964 | -0.964 | 0.0001 | 0.0048 | 0.0048 | 0.00000 | 5.579 | 5.572 | 0.007 |
| two | fast | 17.8 | -0.793 | -0.793 | 0.0001 | -0.0040 | -0.0040 | 0.00000 | 4.975 | 4.973 | 0.001 |
| two | fast | 19.0 | 0.006 | 0.006 | 0.0000 | -0.0031 | -0.0031 | 0.00000 | 5.087 | 5.085 | 0.002 |
| two | fast | 20.2 | 0.543 | 0.543 | 0.0000 | -0.0022 | -0.0022 | 0.00000 | 5.189 | 5.188 | 0.002 |
| two | res_wcs.cap_wcs | 17.8 | 0.456 | 0.456 | 0.0000 | 0.0023 | 0.0023 | 0.00000 | 5.208 | 5.204 | 0.003 |
| two | res_wcs.cap_wcs | 19.0 | -0.166 | -0.166 | 0.0000 | 0.0035 | 0.0035 | 0.00000 | 5.294 | 5.290 | 0.004 |
| two | res_wcs.cap_wcs | 20.2 | -0.964 | -0.964 | 0.0001 | 0.0048 | 0.0048 | 0.00000 | 5.373 | 5.370 | 0.004 |
| two | res_wcs.cap_bcs | 17.8 | 0.871 | 0.871 | 0.0000 | -0.0009 | -0.0009 | 0.00000 | 5.474 | 5.470 | 0.004 |
| two | res_wcs.cap_bcs | 19.0 | 0.977 | 0.977 | 0.0000 | 0.0001 | 0.0001 | 0.00000 | 5.581 | 5.578 | 0.004 |
| two | res_wcs.cap_bcs | 20.2 | 0.855 | 0.855 | 0.0000 | 0.0013 | 0.0013 | 0.00000 | 5.681 | 5.677 | 0.004 |
| two | res_bcs.cap_wcs | 17.8 | 0.901 | 0.901 | 0.0000 | -0.0008 | -0.0008 | 0.00000 | 4.954 | 4.952 | 0.003 |
| two | res_bcs.cap_wcs | 19.0 | 0.978 | 0.978 | 0.0000 | 0.0003 | 0.0003 | 0.00000 | 5.047 | 5.044 | 0.003 |
| two | res_bcs.cap_wcs | 20.2 | 0.828 | 0.828 | 0.0000 | 0.0014 | 0.0014 | 0.00000 | 5.132 | 5.129 | 0.003 |
| two | res_bcs.cap_bcs | 17.8 | -0.793 | -0.793 | 0.0001 | -0.0040 | -0.0040 | 0.00000 | 5.154 | 5.151 | 0.003 |
| two | res_bcs.cap_bcs | 19.0 | 0.006 | 0.006 | 0.0000 | -0.0031 | -0.0031 | 0.00000 | 5.270 | 5.267 | 0.003 |
| two | res_bcs.cap_bcs | 20.2 | 0.543 | 0.543 | 0.0000 | -0.0022 | -0.0022 | 0.00000 | 5.377 | 5.374 | 0.003 |

- one: largest differences 0.0002 deg (res_wcs.cap_bcs, 19.0 GHz), 0.00000 dB amplitude
  (fast, 19.0 GHz), 0.004 dB loss (slow, 20.2 GHz)
- two: largest differences 0.0001 deg (res_wcs.cap_wcs, 20.2 GHz), 0.00000 dB amplitude
  (res_bcs.cap_bcs, 20.2 GHz), 0.007 dB loss (slow, 20.2 GHz)
- asked: within 0.5 deg and 0.1 dB: met

### RMS effect of the I/Q errors (one table for all)

Ideal VGAs with real weights: for state k the weights (wI, wQ) solve wI I0 + wQ Q0 = exp(j k 5.625 deg) exactly with
the typ, 19.0 GHz I0 and Q0 (cos/sin compensated for the typ I/Q error); the same weights are applied with each corner's
and frequency's I and Q; RMS phase and gain error of the 64 states by the specification's definitions
(nq::rms_phase_error, nq::rms_gain_error of flow/lib/metrics.tcl). Chosen design, ngspice I and Q:

| corner | f GHz | phase(I) - phase(Q) - 90 deg | 20 log10 abs(I/Q) dB | loss from pins dB | loss from source dB | RMS phase deg | RMS gain dB |
|---|---|---|---|---|---|---|---|
| typ | 17.8 | 0.914 | -0.0007 | 5.202 | 3.436 | 0.020 | 0.0031 |
| typ | 19.0 | 0.971 | 0.0004 | 5.301 | 3.657 | 0.000 | 0.0000 |
| typ | 20.2 | 0.803 | 0.0015 | 5.392 | 3.866 | 0.060 | 0.0090 |
| slow | 17.8 | 0.456 | 0.0023 | 5.398 | 3.641 | 0.182 | 0.0276 |
| slow | 19.0 | -0.166 | 0.0035 | 5.488 | 3.856 | 0.402 | 0.0610 |
| slow | 20.2 | -0.964 | 0.0048 | 5.572 | 4.059 | 0.684 | 0.1038 |
| fast | 17.8 | -0.793 | -0.0040 | 4.973 | 3.210 | 0.624 | 0.0946 |
| fast | 19.0 | 0.006 | -0.0031 | 5.085 | 3.440 | 0.341 | 0.0517 |
| fast | 20.2 | 0.543 | -0.0022 | 5.188 | 3.656 | 0.152 | 0.0230 |
| res_wcs.cap_wcs | 17.8 | 0.456 | 0.0023 | 5.204 | 3.447 | 0.182 | 0.0276 |
| res_wcs.cap_wcs | 19.0 | -0.166 | 0.0035 | 5.290 | 3.658 | 0.402 | 0.0610 |
| res_wcs.cap_wcs | 20.2 | -0.964 | 0.0048 | 5.370 | 3.858 | 0.684 | 0.1038 |
| res_wcs.cap_bcs | 17.8 | 0.871 | -0.0009 | 5.470 | 3.363 | 0.036 | 0.0054 |
| res_wcs.cap_bcs | 19.0 | 0.977 | 0.0001 | 5.578 | 3.585 | 0.002 | 0.0003 |
| res_wcs.cap_bcs | 20.2 | 0.855 | 0.0013 | 5.677 | 3.795 | 0.041 | 0.0062 |
| res_bcs.cap_wcs | 17.8 | 0.901 | -0.0008 | 4.952 | 3.548 | 0.025 | 0.0038 |
| res_bcs.cap_wcs | 19.0 | 0.978 | 0.0003 | 5.044 | 3.770 | 0.002 | 0.0003 |
| res_bcs.cap_wcs | 20.2 | 0.828 | 0.0014 | 5.129 | 3.980 | 0.051 | 0.0077 |
| res_bcs.cap_bcs | 17.8 | -0.793 | -0.0040 | 5.151 | 3.387 | 0.624 | 0.0946 |
| res_bcs.cap_bcs | 19.0 | 0.006 | -0.0031 | 5.267 | 3.621 | 0.341 | 0.0517 |
| res_bcs.cap_bcs | 20.2 | 0.543 | -0.0022 | 5.374 | 3.842 | 0.152 | 0.0230 |

Worst (chosen design): ngspice 0.684 deg (res_wcs.cap_wcs, 20.2 GHz), 0.1038 dB (res_wcs.cap_wcs, 20.2 GHz);
hand model 0.684 deg, 0.1038 dB. One stage (hand): 5.395 deg (fast, 17.8 GHz),
0.8178 dB (fast, 17.8 GHz). Against rms_phase_error <= 4.2 deg and rms_gain_error <= 1.46 dB these are the I/Q
generator's share alone (ideal VGAs, no quantisation, no mismatch).

## DAC and steering interface (issue 5 c)

Written by analysis/dac.tcl. Benches: cells/vga_slice inside the interface cells of
analysis/circuits/interface.spice, one ngspice deck per attempt, LSB, corner and select with one
instance per code; 17.8/19.0/20.2 GHz; the behavioural baluns of cells/vga_slice/bench_sp.cir (100-ohm ports).
The DAC is ideal current sources in the interface benches (stated): output 'code' sinks (code + 1) LSB
from the dump-side replica (vctl), output '255 - code' sinks (256 - code) LSB from the cascode-side
replica (vb2): the + 1 is one keep-alive unit on each output. The translinear loop gives
I(qcas)/I(qdump) = I(dump-side replica)/I(cascode-side replica), so the cascode's share follows code.
Input common mode 1.25 V, select levels and the 0.3 mA reference from
cells/vga_slice/bench.tsv. Replica Nx = DAC total / 1.37 mA (density of one steering HBT at full weight):
Nx=1 at 5 uA, Nx=7 at 35 uA. Attempt (ii) holds vb2 at
1.6724 V (5 uA) / 1.6730 V (35 uA): a replica's voltage at
64 LSB, typ (half weight at code 64 at typ).

Rail current = I(vcc) of the slice bench at the worst code (slice, interface, DAC outputs) + the 0.3 mA
mirror reference (not in (iii), where the DAC's sum is the reference) + the DAC's bias branch
(16 LSB + 0.02 mA, estimate). Core = 4 x rail + 5 mA for subtractor and buffer (allotment, not simulated).

| attempt | LSB uA | rail mA (typ, worst code) | core mA | 128 | 64 | 16 | 4 | 1 dB (typ, 19 GHz) | spread at 64 dB | VCE / VBE / \|VBC\| max V | B-C forward max V | MOS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| (i) complementary, replica pair | 35 | 12.626 (code 0) | 55.50 | -5.90 | -8.74 | -15.86 | -26.05 | -37.16 | 0.56 | 0.967 / 0.919 / 0.798 | 0.489 (xs.xcup.xqin) | 0.918 |
| (i) complementary, replica pair | 5 | 4.435 (code 0) | 22.74 | -5.82 | -8.72 | -15.90 | -25.27 | -33.73 | 0.73 | 0.967 / 0.919 / 0.797 | 0.490 (xs.xcup.xqin) | 0.918 |
| (ii) single DAC, one diode, fixed vb2 | 35 | 12.582 (code 255) | 55.33 | -1.56 | -2.81 | -5.30 | -8.60 | -12.36 | 0.34 | 0.966 / 0.919 / 0.789 | 0.481 (xs.xcup.xqin) | 0.918 |
| (ii) single DAC, one diode, fixed vb2 | 5 | 4.422 (code 255) | 22.69 | -1.61 | -2.87 | -5.33 | -8.32 | -11.12 | 0.36 | 0.961 / 0.919 / 0.786 | 0.482 (xs.xcup.xqin) | 0.918 |
| (iii) (i) with the DAC sum as the tail reference | 35 | 12.324 (code 0) | 54.30 | -5.90 | -8.74 | -15.87 | -26.06 | -37.18 | 0.56 | 0.967 / 0.919 / 0.798 | 0.489 (xs.xcup.xqin) | 0.918 |
| (iii) (i) with the DAC sum as the tail reference | 5 | 4.156 (code 0) | 21.62 | -5.81 | -8.70 | -15.82 | -25.09 | -33.46 | 0.74 | 0.967 / 0.920 / 0.797 | 0.491 (xs.xcup.xqin) | 0.916 |

SOA limits read from the model cards: npn13G2 VCE/VBE/VBC 1.6/1.6/5.1 V;
sg13_lv_nmos VGS/VGD/VDS/VDB/VSB 1.6/1.6/1.6/1.6/1.6 V. HBT maxima over codes 255 .. 0 and the
three corners (straight); MOS margins of the slice's mirror (and (iii)'s added reference). Terminals beyond
their card's limit over all attempts, LSBs, codes and corners: 0 of 7260.

Weight law at 19.0 GHz, relative to code 255, typ (law.tsv has every corner and the phases): the RF weight is
compressed against the DC split (ideal code/255: -6.02, -12.04, -24.08, -36.12, -48.13 dB) by the
steering HBTs' emitter resistance; the code table absorbs a monotonic law.

### Choice: complementary DAC at 5 uA LSB into the replica pair (attempt (i))

- At 35 uA every attempt is over 25 mA: one DAC draws 257 x 35 uA = 8.995 mA at its
  worst code (at every code for (i) and (iii), at code 255 for (ii)); the least-drawing attempt puts the core at
  54.30 mA. (ii) at 35 uA fits 25 mA only while the table stays at or below code 38; and its law
  spans only 12.4 dB from code 255 to code 1 (typ) against
  37.2 dB for (i): the fixed vb2 compresses the top of the range. Its small spread in dB at code
  64 is that of a weight only 2.8 dB below full.
- At 5 uA, (i) puts the core at 22.74 mA (typ), 2.26 mA below the row
  for the corners' spread and what is not counted. The largest LSB that fits 25 mA with this accounting is about
  7.1 uA. 5 uA keeps
  the Nx=1 replicas at one steering HBT's density (1.285 mA against 1.37 mA). Side run side_nx1 (typ,
  35 uA with Nx=1 replicas): code 64 -25.5 dB, code 16 -104.3 dB: the replica's ohmic drop
  no longer cancels and the law collapses; the Nx=7 replicas of the table restore it.
- A much smaller LSB loses the law to the steering pair's base currents (about 2.75 mA / beta): side run side_small
  (typ, 0.5 uA LSB, 0.13 mA full scale) reaches only -12.2 dB at code 0 and -8.5 dB at code 16,
  against -39.7 dB and -15.9 dB at 5 uA.
- (iii) was tried: the DAC's constant sum (257 LSB) sinks into the mirror's reference diode (widened to keep
  2.75 mA in the tail). It saves the 0.3 mA reference a slice (1.12 mA on the core) and keeps the law
  (table). The DAC's outputs then have 0.906 V above the reference node (least over codes and corners)
  against 0.721 V the transistor DAC needs (unit VDSAT 0.231 V + on-switch VDS 0.190 V + 0.3 V
  VCE floor of the output cascode), but only with the cascode base at about 2.01 V (reference node
  0.684 V + VDSAT + switch + cascode VBE 0.907 V), which is 0.42 V above the lowest output
  (cascode base-collector forward), and with switch gates above 1.4 V, above the 1.2 V logic.
  It also ties each slice's tail to its DAC's full scale. Not chosen: the saving is small against that; it
  stays the fallback if the budget tightens (its DAC would need its own compliance run). Stacking the DAC
  current through another stage does not fit 2.5 V: the replica diodes hang from vcc.

### DAC unit and array

Mismatch read from the kit's model file sg13g2_moslv_mismatch.lib (sg13g2_lv_nmos_*_mm, one sigma):
A_VT 3.90 mV um, A_beta 0.50 % um,
sigma W 4.0 nm, sigma L 2.0 nm (absolute).
DNL within 0.5 LSB at 3 sigma needs sigma(I)/I <= 1.04 % for a binary array (128 units against 127) and
<= 2.99 % for 4+4 segmentation (one 16-unit segment against the 15 LSB units). Segmented 4+4 is chosen:
at the same gm/I a binary unit would need W x L about 8.8 um2 instead of 2.0 um2, and its MSB switch
would carry 128 units; the cost is a 4-to-15 thermometer decoder.

| unit | W/L um | LSB uA | gm/I /V (typ) | sigma(I)/I hand | sigma(I)/I MC | DNL 3 sigma LSB |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 1.00/2.00 | 5.0 | 7.68 | 2.19 % | 2.22 % (300 units, seed 17) | 0.371 |

Hand: sigma^2 = (gm/I x A_VT)^2/WL + A_beta^2/WL + (sigma W/W)^2 + (sigma L/L)^2. Monte Carlo: 300 units
each with its on switch, drain held at 0.595 V (the typ code-128 operating point), mos_tt_mismatch,
`setseed 17` then `reset`, one op. The DNL figure uses the larger of the two sigmas.

Output compliance: the outputs sit at the replica emitters, 1.590 to 1.787 V over codes, selects and corners.
An NMOS drain there would have VDB that high, above the lv and the hv cards' 1.6 V (hv devices do not help:
their VDB limit is 1.6 V too), so each output has an npn13G2 cascode (base at 1.45 V, ideal bias) and every
MOSFET sits below it. The transistor-level DAC (analysis/circuits/dac_unit.spice; 15 segments, binary groups,
keep-alive units, bias replica at 16 LSB, switch gates 0 / 1.2 V ideal) was run at the interface's output
voltages for codes 255, 254, 240, 128, 127, 64, 16, 15, 4, 1, 0
(every code class: all on one side, all on the other, segment boundaries, mid scale):

| corner | worst MOS term | margin V | cascode VCE max V | cascode B-C forward max V |
|---|---|---|---|---|
| typ | dac0.xkb.xsa VDB 0.741 V (limit 1.6) | 0.859 | 1.049 | -0.158 |
| slow | dac0.xg3.xsa VGS 0.756 V (limit 1.6) | 0.844 | 1.048 | -0.140 |
| fast | dac0.xkb.xsa VDB 0.747 V (limit 1.6) | 0.853 | 1.050 | -0.174 |

The DAC's outputs against the straight line through their own end points: worst 0.527 LSB over the codes
and corners (nominal devices); slope against the nominal 5 uA within 1.85 % (the bias replica's VDS
differs from the units', the cascodes' base current): a full-scale error common to both outputs, not a DNL.

Array: 257 units in a 16 x 17 core (15 inner dummies) with a dummy ring: 18 x 19 positions at an estimated
4.0 x 5.0 um pitch (unit 1 x 2 um gate with its diffusions, its share of the switches and a routing
channel): 72 x 95 um a DAC before the guard ring, about 0.0274 mm2 for four.

### Currents of the chosen design

| corner | slice mA (worst code, select; less the DAC) |
|---|---|
| typ | 2.750 (code 0, straight) |
| slow | 2.694 (code 0, straight) |
| fast | 2.806 (code 0, straight) |

One DAC 1.285 mA at every code + bias branch 0.100 mA (estimate); reference 0.3 mA a slice;
core at typ 22.74 mA against the 25 mA row. At the specification's 35 uA: one DAC
8.995 mA, core 54.30 mA: inventory item dac_lsb_35uA stays unmet (evidence.tsv: lsb35 FAIL).

## The 2.5 V stack (issue 5 e)

Written by analysis/stack.tcl. The chosen interface of the DAC section (complementary DAC, 5 uA LSB, ideal
sources, Nx=1 replica pair, analysis/circuits/interface.spice slice_ci) around cells/vga_slice; codes 255 and 0
(highest and lowest weight), straight and crossed, typ/slow/fast, input common mode 1.2456 and
1.2488 V (polyphase figures iq_out_cm_min_V / iq_out_cm_max_V). The transistor-level DAC
(analysis/circuits/dac_unit.spice) at the same output voltages. VBC is base minus collector: positive is
forward. Limits read from the model cards: npn13G2 VCE 1.6, VBE 1.6, VBC 5.1 V (magnitudes);
MOS: sg13_lv_nmos VGS/VGD/VDS/VDB/VSB 1.6/1.6/1.6/1.6/1.6 V; sg13_hv_nmos VGS/VGD/VDS/VDB/VSB 3.0/3.0/3.0/1.6/1.6 V.

| corner | VCE max V | VBE max V | \|VBC\| max V | B-C forward max V | least MOS margin V |
|---|---|---|---|---|---|
| typ | 1.048 (dac.xca.xqc, code 255, straight) | 0.901 (xs.xcup.xqin, code 255, straight) | 0.796 (xs.xswp.xqb, code 0, straight) | 0.375 (xs.xcup.xqin, code 255, straight) | 0.859 (dac.xkb.xsa VDB 0.741 V, code 255) |
| slow | 1.047 (dac.xca.xqc, code 255, straight) | 0.918 (xs.xcup.xqin, code 255, straight) | 0.795 (xs.xswp.xqb, code 0, straight) | 0.407 (xs.xcup.xqin, code 255, straight) | 0.844 (dac.xg3.xsa VGS 0.756 V, code 255) |
| fast | 1.049 (dac.xca.xqc, code 255, straight) | 0.885 (xs.xcup.xqin, code 255, straight) | 0.797 (xs.xswp.xqb, code 0, straight) | 0.370 (xs.xcup.xqcas, code 255, straight) | 0.853 (dac.xkb.xsa VDB 0.747 V, code 255) |

Terminals beyond their card's limit: 0 of 8832.
Worst over everything: VCE 1.049 V, VBE 0.918 V, |VBC| 0.797 V,
forward B-C 0.407 V (xs.xcup.xqin, slow, code 255, straight, input cm 1.249 V); least MOS margin
0.844 V (dac.xg3.xsa, slow, code 255, straight, input cm 1.246 V).

### Quasi-saturation: gain at 19.0 GHz against the input HBTs' forward base-collector bias

Code 255 (highest weight, where the input HBT's collector c1 is lowest), straight; S21 through the 100-ohm baluns.

| input cm V | typ S21 dB | typ B-C fwd V | slow S21 dB | slow B-C fwd V | fast S21 dB | fast B-C fwd V |
|---|---|---|---|---|---|---|
| 1.10 | 3.02 | 0.215 | 1.76 | 0.245 | 4.38 | 0.190 |
| 1.15 | 3.22 | 0.270 | 1.94 | 0.301 | 4.59 | 0.244 |
| 1.20 | 3.33 | 0.324 | 2.04 | 0.356 | 4.72 | 0.296 |
| 1.25 | 3.41 | 0.376 | 2.10 | 0.408 | 4.81 | 0.348 |
| 1.30 | 3.46 | 0.427 | 2.13 | 0.460 | 4.89 | 0.399 |
| 1.35 | 3.50 | 0.479 | 2.12 | 0.512 | 4.95 | 0.450 |
| 1.40 | 3.48 | 0.530 | 1.90 | 0.564 | 4.98 | 0.501 |
| 1.45 | 3.11 | 0.581 | 0.52 | 0.615 | 4.93 | 0.552 |
| 1.50 | 1.11 | 0.632 | -3.23 | 0.666 | 4.30 | 0.603 |

| corner | peak S21 dB at cm V (B-C fwd V) | 0.5 dB below the peak at B-C fwd V | 1 dB below at B-C fwd V |
|---|---|---|---|
| typ | 3.50 at 1.35 (0.479) | 0.584 | 0.597 |
| slow | 2.13 at 1.30 (0.460) | 0.574 | 0.592 |
| fast | 4.98 at 1.40 (0.501) | 0.588 | not reached |

Below the peak the tail is in or near triode; past it the gain falls as the input HBT's base-collector
junction goes further forward (quasi-saturation); the table gives where it has lost 0.5 and 1 dB.

### Input common-mode window

DC sweep of the input common mode 0.95 to 1.6 V in 5 mV steps, codes 255 and 0, straight:
low end where the tail NMOS's VDS reaches its VDSAT (PSP vdss), high end where either input HBT's
base-collector reaches 0.5 V forward (linear interpolation between steps).

| corner | low V | high V |
|---|---|---|
| typ | 1.191 | 1.371 |
| slow | 1.209 | 1.338 |
| fast | 1.173 | 1.399 |

Window at the worst corner: 1.209 V (slow) to 1.338 V (slow), 129 mV wide. The I/Q generator
delivers 1.246 to 1.249 V: 37 mV above the low end, 89 mV below the high end.

## Supply budget (2.5 V rail, against the 25 mA row)

Per corner, from the DAC section's ngspice figures (one slice with the chosen interface at its
worst code and select; DAC at 5.0 uA LSB) and two allotments for blocks not yet designed.

| item | count | typ mA | slow mA | fast mA | source |
|---|---|---|---|---|---|
| VGA slice with steering interface (worst code and select) | 4 | 2.750 | 2.694 | 2.806 | DAC section, ngspice |
| slice mirror reference (ibias) | 4 | 0.300 | 0.300 | 0.300 | DAC section |
| DAC output current (worst code) | 4 | 1.285 | 1.285 | 1.285 | DAC section |
| DAC bias branch | 4 | 0.100 | 0.100 | 0.100 | DAC section |
| output subtractor and buffer | 1 | 5.000 | 5.000 | 5.000 | allotment: a schematic sketch of a gain pair and an output pair drew 4.7 to 4.9 mA (../shared/notes/design-probes.md, not the project's figure); block_output_subtractor does not exist yet |
| bias distribution | 1 | 0.500 | 0.500 | 0.500 | allotment: the master reference and the mirror branches that hand its current to the slices' 0.3 mA references and the DACs' bias branches (those two are counted above); not designed yet |
| **total** | | **23.24** | **23.02** | **23.46** | count x each, added |

Worst corner: fast, 23.46 mA against the row's 25.0 mA: margin 1.54 mA (pass as an estimate;
the row is judged on the extracted core). At the specification's 35 uA LSB the DAC section's best
attempt puts the core at 54.3 mA.

## Area: floor plan of the core against 320 x 380 um

Blocks (um); the slice's box is the landed layout's, measured by `make gds area`:

| block | count | width | height | from |
|---|---|---|---|---|
| iq_generator | 1 | 36.2 | 36.2 | polyphase devices x 3.0 |
| vga_quad | 1 | 63.2 | 70.6 | 2 x 2 measured slices and the replica-diode strip |
| subtractor_buffer | 1 | 24.1 | 65.6 | footprint of two slices (not designed yet) |
| bias | 1 | 20.0 | 20.0 | footprint allotted (not designed yet) |
| dac_array | 4 | 78.0 | 116.0 | one array: 18 x 19 unit pitches of 4.0 x 5.0 um, its guard margin and a 15.0 um decoder strip; four of them |

Two arrangements were sized: the four DAC arrays in one strip above the signal row, or split two above
and two below it. The signal row runs left to right: I/Q generator | VGA quad | subtractor and buffer over
the bias (133.5 x 90.6 um); 20.0 um routing channel between the
DACs and the row, 10.0 um edge all round, 5.0 um between blocks.
strip: 347.0 x 246.6 um;
split: 181.0 x 382.6 um. Chosen: strip
(the one farther inside both limits).

    +------------------------------------------+
    | DAC I+ | DAC I- | DAC Q+ | DAC Q-        |
    |------------ routing channel -------------|
    | I/Q gen | VGA quad | subtractor, buffer  |
    |         |          | bias                |
    +------------------------------------------+

Core box 347.0 x 246.6 um: shorter side 246.6 um against
320.0 um (pass), longer side 347.0 um against 380.0 um (pass), as an estimate;
blocks fill 51 % of the box. The rows core_width and core_height are judged on the
core's layout.

## Behavioural constellation (reference Figure 4)

The constellations of the reference's Figure 4, recomputed by arithmetic (analysis/constellation.tcl,
nq::constellation in flow/lib/metrics.tcl; no simulation): the four VGA gains gI+, gI-, gQ+, gQ- each
take the values 0, 0.2, ..., 1 (6 x 6 x 6 x 6 = 1296 settings per constellation); ideal I/Q drawn as
I = 1, Q = j, ideal VGAs and an ideal output stage.

- subtractor with quadrant switches (the project's architecture, Figure 3c / 4b):
  out = sI (gI+ + gI-) + j sQ (gQ+ + gQ-), one constellation per switch position (sI, sQ):
  quadrant 1 (+1, +1), 2 (-1, +1), 3 (-1, -1), 4 (+1, -1); the inverted inputs of the I- and Q- VGAs and
  the subtraction cancel, so the gains of a pair add.
- adder (Figure 3b / 4a): out = (gI+ - gI-) + j (gQ+ - gQ-), one constellation.

| form | constellations | settings per constellation | distinct points per constellation | distinct points | distinct phases | largest \|out\| | largest gap between adjacent phases (deg) |
|---|---|---|---|---|---|---|---|
| subtractor | 4 | 1296 | 121 | 441 | 256 | 2.8284 | 5.711 (between 0.000 and 5.711) |
| adder | 1 | 1296 | 121 | 121 | 80 | 1.4142 | 11.310 (between 0.000 and 11.310) |

The subtractor form reaches 2.8284 (2 sqrt 2) against the adder's 1.4142 (sqrt 2): 2.000 times the amplitude, as the reference states ("the gain can be doubled"). With the same six gain values per VGA its grid has twice the span at the same spacing, so its largest phase gap, next to the axes, is 5.711 deg against the adder's 11.310 deg (the reference's "higher phase resolution ... for the same number of steps"). Both gaps are wider than the 5.625 deg step of a 6-bit shifter; the project sets its states with 8-bit DAC codes (the specification's conditions: dac_bits 8), not with these 0.2 steps.

Both forms on one scale (grid steps of 0.2 from -2 to 2; I across, Q up). Left, the subtractor: each point marked with the number of its quadrant ('*' on an axis, a point of two quadrants; '0' the origin). Right, the adder ('o').

```
2222222222*1111111111    ..........|..........
2222222222*1111111111    ..........|..........
2222222222*1111111111    ..........|..........
2222222222*1111111111    ..........|..........
2222222222*1111111111    ..........|..........
2222222222*1111111111    .....ooooooooooo.....
2222222222*1111111111    .....ooooooooooo.....
2222222222*1111111111    .....ooooooooooo.....
2222222222*1111111111    .....ooooooooooo.....
2222222222*1111111111    .....ooooooooooo.....
**********0**********    -----ooooo0ooooo-----
3333333333*4444444444    .....ooooooooooo.....
3333333333*4444444444    .....ooooooooooo.....
3333333333*4444444444    .....ooooooooooo.....
3333333333*4444444444    .....ooooooooooo.....
3333333333*4444444444    .....ooooooooooo.....
3333333333*4444444444    ..........|..........
3333333333*4444444444    ..........|..........
3333333333*4444444444    ..........|..........
3333333333*4444444444    ..........|..........
3333333333*4444444444    ..........|..........
```

Points: points_subtractor.tsv and points_adder.tsv (quadrant, the four gains, re, im) in the section's folder.

## Code-table search on the slice's branch data

An estimate, not the core's figures: a behavioural core built from one slice's measured branch
tables (all four VGAs I+, I-, Q+, Q- use the same table), an ideal output subtractor, the
voltage control port standing in for the DAC (no DAC yet). The specification's limits apply to
the extracted core and are quoted for orientation only.

### Branch tables

The schematic netlist of cells/vga_slice (the analysis does not depend on the layout steps) in
the bench of cells/vga_slice/bench_sp.cir (the same bias, behavioural E/F baluns, 100 ohm differential ports, here
as a 1 V ac source behind 100 ohm and a 100 ohm load; ac at 17.8, 19.0, 20.2 GHz), at
typ, slow, fast, both selects, simulated (48 table decks of up to 32 copies).
Code 0 = lowest weight = vctl 2.0500 V; code 255 = highest weight = vctl 1.4000 V.
256 codes, placed so that |S21| at typ, 19.0 GHz steps evenly in linear amplitude (the
way a current DAC steps the weight; the search's resolution is the linear step). Evenly in vctl
would put 38 % of the codes where |S21| moves by less than two even steps
in all (vctl below 1.5314 V or above 1.9323 V), and its 2.55 mV step would be 2.5 times the placed spacing where the law is steepest (code 49):
amplitude steps 2.5 times the even step there.
The probe: 66 points, |S21| 3.64 dB at vctl 1.40 V, -129.27 dB at 2.05 V (typ, straight, 19.0 GHz);
codes.tsv lists each code's vctl.
Runs that needed gmin or source stepping for their operating point: 0. The decks run ac
only (its operating point included), where the model's SOA warnings do not fire: the slice's
SOA stays with the seven weights of cells/vga_slice/bench_sp.cir on the same bench.
Open point: the extracted slice lags about 5 deg more than the schematic (design-probes:
4.6 to 5.4 deg); these tables are schematic, so that lag is not in them. A lag common to all
codes only turns every state alike (p0 takes it up); how the extracted lag changes with the
weight is not known from here.

### Search

nq::code_search (flow/lib/metrics.tcl) at typ, 19.0 GHz, ideal I/Q (I = 1, Q = -j),
64 states at 5.625 deg, target amplitude 0.9 of the largest amplitude reachable at every angle
(amp_fraction 0.9); cost 3.0833e-06, target |gain| 2.7364,
p0 -23.651 deg. The code table (code_table.tsv) is then used unchanged at
every corner and frequency, with ideal I/Q and with the polyphase section's I/Q generator
(its iq.tsv, copied to iq_polyphase.tsv).

### Results (results.tsv)

| I/Q | corner | GHz | RMS phase (deg) | RMS gain (dB) | states | min / max step (deg) | mean gain (dB) |
|---|---|---|---|---|---|---|---|
| ideal | typ | 17.8 | 0.032 | 0.004 | pass | 5.553 / 5.675 | 8.76 |
| ideal | typ | 19.0 | 0.008 | 0.001 | pass | 5.601 / 5.657 | 8.74 |
| ideal | typ | 20.2 | 0.032 | 0.005 | pass | 5.572 / 5.698 | 8.73 |
| ideal | slow | 17.8 | 1.338 | 0.127 | pass | 3.854 / 7.347 | 7.35 |
| ideal | slow | 19.0 | 1.311 | 0.127 | pass | 3.839 / 7.311 | 7.33 |
| ideal | slow | 20.2 | 1.285 | 0.127 | pass | 3.825 / 7.308 | 7.30 |
| ideal | fast | 17.8 | 1.326 | 0.134 | pass | 3.346 / 7.600 | 10.30 |
| ideal | fast | 19.0 | 1.342 | 0.134 | pass | 3.363 / 7.594 | 10.29 |
| ideal | fast | 20.2 | 1.358 | 0.133 | pass | 3.378 / 7.588 | 10.28 |
| polyphase | typ | 17.8 | 0.319 | 0.051 | pass | 5.513 / 5.751 | 3.56 |
| polyphase | typ | 19.0 | 0.342 | 0.052 | pass | 5.519 / 5.723 | 3.44 |
| polyphase | typ | 20.2 | 0.289 | 0.042 | pass | 5.512 / 5.764 | 3.33 |
| polyphase | slow | 17.8 | 1.346 | 0.130 | pass | 3.825 / 7.348 | 1.95 |
| polyphase | slow | 19.0 | 1.312 | 0.127 | pass | 3.849 / 7.314 | 1.84 |
| polyphase | slow | 20.2 | 1.325 | 0.136 | pass | 3.884 / 7.275 | 1.73 |
| polyphase | fast | 17.8 | 1.352 | 0.141 | pass | 3.312 / 7.693 | 5.33 |
| polyphase | fast | 19.0 | 1.342 | 0.133 | pass | 3.364 / 7.595 | 5.20 |
| polyphase | fast | 20.2 | 1.376 | 0.135 | pass | 3.402 / 7.527 | 5.09 |

Worst RMS phase error 1.376 deg (polyphase I/Q, fast, 20.2 GHz) against <= 4.2 deg; worst RMS gain
error 0.141 dB (polyphase I/Q, fast, 17.8 GHz) against <= 1.46 dB; states verdict FAIL in 0 of
18 cases (each step between two neighbouring states must lie in (0, 11.25) deg).
Within the limits in this estimate.
