* tacora_sense: resistorless quasi-constant-current core, cascoded PMOS mirror bank, PTAT MOS divider,
* NTC strong-inversion diode stack, and the ramp, comparator-bias and test-current outputs.
* Hand-written. Sizes from the gm/ID sweeps of tools/gmid.py (make gmid; build/gmid/summary.csv and
* nmos_27.csv / pmos_27.csv, mos_tt, |VDS| 0.6 V, 27 C): NMOS I_SQ 178 / 194 / 198 nA per square and V_T
* 0.30 / 0.25 / 0.22 V at L = 0.5 / 2 / 10 um, 112 nA and 0.46 V at L = 0.13 um; PMOS I_SQ 59 / 56 nA per
* square and |V_T| 0.37 / 0.36 V at L = 2 / 10 um. if = I / (I_SQ * W/L) is the inversion level (ACM).
* Junctions: one finger each, as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).
*
* Core (Oguey; triode MOS after Camacho-Galeano): M1 (diode) and M2 (K = 16 units, source at X) set
* VX = UT*[F(if1) - F(if1/K)]; M4 (triode, gate at the M3 diode) is the resistor; M3, the auxiliary
* saturated strong-inversion branch, biases M4's gate. With every device from the same I_SQ, the
* current is I = alpha * I_SQ with alpha fixed by geometry: constant inversion level.
* Design point (tt, 27 C): I ~ 48 nA, alpha ~ 0.26, if1 ~ 0.8, if2 ~ 0.05, if3 ~ 100, M4 if/ir ~ 100/50.
*
* Nodes: VPG mirror gate, VCP cascode gate, G1 pair gate, X pair source, G34 aux gate, VGD divider gate,
* SN start-up sense, SUE start-up enable and SUEB its inverse, ENB and ENI the local enables, TENB inverse
* of TEN.
* tacora_ntc8: eight short NTC units W=0.15 L=0.13 in series, one gate (a slice of the NTC stack)
.subckt tacora_ntc8 D G S B
XU1 D G u1 B sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XU2 u1 G u2 B sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XU3 u2 G u3 B sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XU4 u3 G u4 B sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XU5 u4 G u5 B sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XU6 u5 G u6 B sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XU7 u6 G u7 B sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XU8 u7 G S B sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_ntc8
*
.subckt tacora_sense VDDA VSS EN TEN VPTAT VNTC VRAMP ICMP ITST
*
* ---- PMOS mirror bank: unit MP W=8 L=2 (S=4, if ~0.2 at 45 nA: weak inversion); cascode MC W=4 L=1
* ---- (weak inversion, V_SD of MP set by MCB below to >= 4 UT). The core's branches 1 and 2 take nine units
* ---- each, three in series three times in parallel (the same S, nine times the area): their threshold
* ---- mismatch set most of the core current's spread (doc/matching.md). More area on VPG slows the wake-up.
* branch 1: into the M1 diode
XMP1_1 p1a1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1_2 p1a2 VPG p1a1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1_3 a1 VPG p1a2 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1_4 p1b1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1_5 p1b2 VPG p1b1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1_6 a1 VPG p1b2 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1_7 p1c1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1_8 p1c2 VPG p1c1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1_9 a1 VPG p1c2 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC1 G1 VCP a1 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* branch 2: the mirror's diode (low-voltage cascode: VPG taken at the cascode drain), fed by M2
XMP2_1 p2a1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2_2 p2a2 VPG p2a1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2_3 a2 VPG p2a2 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2_4 p2b1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2_5 p2b2 VPG p2b1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2_6 a2 VPG p2b2 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2_7 p2c1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2_8 p2c2 VPG p2c1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2_9 a2 VPG p2c2 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC2 VPG VCP a2 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* branch 3: 2I into the M3 auxiliary diode, eight units, two in series four times in parallel (S = 8), and two
* cascodes. G34 is the core's slowest node (M3 in strong inversion has the least gm): twice the current into
* an M3 of twice the S charges it faster, which pays for the larger branches 1 and 2 (doc/failures.md)
XMP3_1 p3a1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3_2 a3 VPG p3a1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3_3 p3b1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3_4 a3 VPG p3b1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3_5 p3c1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3_6 a3 VPG p3c1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3_7 p3d1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3_8 a3 VPG p3d1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC3_1 G34 VCP a3 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3_2 G34 VCP a3 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
*
* ---- Weak-inversion pair, all units W=2.8 L=8.4 (twice the area of W=2 L=6 for the pair's offset, the same
* ---- S). M1: four units, two in series twice in parallel (S1 = 1/3,
* ---- if1 ~0.8, moderate inversion: with K = 16 this keeps the loop's solution on the strong-inversion
* ---- side of M3/M4, where alpha barely moves with T; four units halve the pair's offset).
XM1_1 G1 G1 m1a VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM1_2 m1a G1 VSS VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM1_3 G1 G1 m1b VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM1_4 m1b G1 VSS VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
* M2: 16 units in parallel (K = 16, VX ~ 70 mV at 27 C). Their drain d2 is held by the NMOS cascode M2C
* (gate at VPTAT): without it M2's DIBL moved the core current 7 % over the supply. With its gate at VGD,
* M2C ran out of V_DS first as VDDA fell at ss, 70 C; at VPTAT it keeps 0.12 V more (doc/matching.md).
XM2_1 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_2 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_3 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_4 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_5 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_6 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_7 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_8 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_9 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_10 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_11 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_12 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_13 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_14 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_15 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2_16 d2 G1 X VSS sg13_lv_nmos w=2.8u l=8.4u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM2C VPG VPTAT d2 VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
*
* ---- M4, the triode resistor: 3 units W=0.3 L=20 in series (S4 = 1/200, if ~100, ir ~50 at X ~70 mV)
XM4_1 X G34 x4_1 VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4_2 x4_1 G34 x4_2 VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4_3 x4_2 G34 VSS VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- M3, auxiliary saturated diode at 2I: 3 of the same units in series (S3 = 1/200, if3 ~100)
XM3_1 G34 G34 x3_1 VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3_2 x3_1 G34 x3_2 VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3_3 x3_2 G34 VSS VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
*
* ---- Cascode bias, I/5: MNB (gate G1, S1/5) sinks I/5 from MCB, a long PMOS diode (2 x W=0.5 L=10,
* ---- S = 1/40, if ~7): V_SG(MCB) - V_SG(MC) ~0.15 V >= 4 UT at 70 C across MP.
XMNB VCP G1 nb VSS sg13_lv_nmos w=0.4u l=6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* MNS cuts MNB in power-down: MNB is long (low threshold) and alone leaked 1.4 nA from the held VCP at
* fast, 1.32 V, 70 C. Running, its drop at I/5 is microvolts.
XMNS nb ENI VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCB_1 xcb VCP VDDA VDDA sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCB_2 VCP VCP xcb VDDA sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
*
* ---- PTAT divider (Rossi, Galup-Montoro, Schneider), one cell: M5 on top in deep weak inversion
* ---- (5 x W=10 L=3, S5 = 16.7), which keeps the gate VGD low: 0.81 V at ss, 1.08 V, 70 C, leaving 0.27 V for
* ---- MP5 and MC5. M6 below, 11 units W=0.4 L=20 in series (S6 = 1/550, four times the area of W=0.2 L=10
* ---- units, for its threshold mismatch), fed I at VGD and I at VPTAT through MP5N:
* ---- VPTAT = UT*[F(G*if5) - F(if5)], 0.54 V at ff, 0 C, 0.70 V at ss, 70 C. MP5 and MP5N are four units
* ---- each, two in series twice in parallel: with one unit each they set an eighth of VPTAT's spread.
XMP5_1 a5p1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5_2 a5 VPG a5p1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5_3 a5q1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5_4 a5 VPG a5q1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC5 VGD VCP a5 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5N_1 a5np1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5N_2 a5n VPG a5np1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5N_3 a5nq1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5N_4 a5n VPG a5nq1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC5N VPTAT VCP a5n VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_1 VGD VGD VPTAT VSS sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM5_2 VGD VGD VPTAT VSS sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM5_3 VGD VGD VPTAT VSS sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM5_4 VGD VGD VPTAT VSS sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM5_5 VGD VGD VPTAT VSS sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM6_1 VPTAT VGD x6_1 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_2 x6_1 VGD x6_2 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_3 x6_2 VGD x6_3 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_4 x6_3 VGD x6_4 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_5 x6_4 VGD x6_5 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_6 x6_5 VGD x6_6 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_7 x6_6 VGD x6_7 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_8 x6_7 VGD x6_8 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_9 x6_8 VGD x6_9 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_10 x6_9 VGD x6_10 VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_11 x6_10 VGD VSS VSS sg13_lv_nmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u
*
* ---- NTC: a diode-connected stack of 64 short units W=0.15 L=0.13 in series, fed 2I. Each unit keeps the
* ---- short channel's threshold (~0.45 V against ~0.22 V long), while the stack acts as one device of
* ---- S = 1/55 in strong inversion (if ~10): VNTC ~0.66 V at 0 C to ~0.63 V at 70 C (tt), 0.56..0.73 V over
* ---- the corners, inside 0.5..0.8 V. A single unit sits near 0.39 V, two stacked diodes spread 0.4..0.78 V.
XMP6_1 a6_1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC6_1 VNTC VCP a6_1 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP6_2 a6_2 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC6_2 VNTC VCP a6_2 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* eight groups of eight units (tacora_ntc8, above), all gates on VNTC
XN7_1 VNTC VNTC x7_1 VSS tacora_ntc8
XN7_2 x7_1 VNTC x7_2 VSS tacora_ntc8
XN7_3 x7_2 VNTC x7_3 VSS tacora_ntc8
XN7_4 x7_3 VNTC x7_4 VSS tacora_ntc8
XN7_5 x7_4 VNTC x7_5 VSS tacora_ntc8
XN7_6 x7_5 VNTC x7_6 VSS tacora_ntc8
XN7_7 x7_6 VNTC x7_7 VSS tacora_ntc8
XN7_8 x7_7 VNTC VSS VSS tacora_ntc8
*
* ---- Ramp current I/2: two unit MP in series (S/2), unit cascode; output reaches 0.8 V with 0.28 V of
* ---- room at 1.08 V (V_SD ~0.1 V each in weak inversion).
XMP8_1 a8_1 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP8_2 a8_2 VPG a8_1 VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC8 VRAMP VCP a8_2 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
*
* ---- Comparator bias ICMP = I, sourced into the comparator's bias diode.
XMP9 a9 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC9 ICMP VCP a9 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
*
* ---- Test current ITST = I, cut by the series PMOS MCUT while TEN is low (review DR4): its gate is TENB,
* ---- high while TEN is low. MCUT is short and minimum-width (V_SG = 0 when off; the leg above it is
* ---- then pulled to VDDA by the cascode and carries no current).
XMP11 a11 VPG VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC11 c11 VCP a11 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCUT ITST TENB c11 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTI_N TENB TEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTI_P TENB TEN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
*
* ---- Start-up (review DR2, DR3). At zero current nothing feeds SN, so the leakage sink MSK (W=0.15 L=10,
* ---- V_GS = 0: ~1 pA at 27 C, more than the off MP10 leaks) holds SN low, and the enable SUE = NOR(SN, ENB)
* ---- is high while EN is high. Then:
* ----   MSU1/MSU2 inject into G1, the weak-inversion pair's diode node (the NMOS side of the core);
* ----   MSU4/MSU5 inject into VGD, the gate of M2's cascode M2C, which would otherwise block M2;
* ----   MSU6/MSU7 pull the mirror gate VPG down, since M4 (gate G34 at 0 V) leaves M2's source open;
* ----   MSU3 pulls the cascode bias VCP low, so that the PMOS cascodes conduct.
* ---- Once the core runs, the cascoded I/5 output MP10/MC10 lifts SN to VDDA and releases all four.
* ---- A core that stops while SN is high is caught by the SN reset (MSR1 to MSR5, below).
* ---- Every injection path is a PMOS and an NMOS in series, short and minimum-width: off, the NMOS sees
* ---- V_GS = -V(node) < 0, so the residual into G1 is 13 pA at fast, 1.32 V, 70 C (core bench).
* ---- The pull-downs MSU3 and MSU7 return to ENB, which is low while EN is high: in power-down they then
* ---- have no voltage across them.
XMP10 a10 VPG VDDA VDDA sg13_lv_pmos w=1.6u l=2u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMC10 SN VCP a10 VDDA sg13_lv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSK SN VSS VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* CSN (about 0.1 pF, kit MIM) holds SN near VSS while VDDA ramps (SN's couplings to VDDA are ~3 fF), and
* makes the release a timer: the I/5 sense needs C*V/(I/5), ~7 us at the nominal current, to lift SN
XCSN SN VSS cap_cmim w=8u l=8u
* SUE = NOR(SN, ENB): the SN inverter of before, its pull-up fed from ENI
XMSI_N SUE SN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSI_P SUE SN ENI VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSI_E SUE ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSB_N SUEB SUE ENB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSB_P SUEB SUE VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSU1 su SUEB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSU2 su SUE G1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSU3 VCP SUE ENB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSU4 su2 SUEB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSU5 su2 SUE VGD VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the mirror-gate pull-down: two short minimum NMOS in series, whose middle node MSU8 holds at VDDA while
* they are off, so MSU6 sees V_GS = -V(VPG) and the stack's leakage runs from VDDA, not from the mirror's
* diode node (as a plain stack it drew 86 pA from VPG at fast, 1.32 V, 70 C; core bench)
XMSU6 VPG SUE su3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSU7 su3 SUE ENB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSU8 su3 SUE VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* SN reset. A dead core holds VGD at 0 V, so MSR3 passes SN, less the drops of the diodes MSR1 and MSR2, to
* SNR, and MSR5 discharges SN; the injectors then start the core, whose VGD turns MSR4 on and SNR off. Running,
* VGD sits only a few tenths of a volt below SN, and the diodes take that up so that MSR3 stays off; they also
* block SNR's way back once SN has fallen. VGD sees gates only here, no channel (residual bench).
* diodes: short minimum NMOS, for the short channel's higher threshold, with body effect on top
XMSR1 SN SN sr1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSR2 sr1 sr1 sr2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MSR3: L = 0.5 um against the DIBL of its full V_DS; minimum width keeps its gate leakage into VGD small
XMSR3 SNR VGD sr2 VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MSR4: minimum, with V_GS = VGD it holds SNR at VSS against MSR3's sub-nanoamp
XMSR4 SNR VGD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MSR5: L = 5 um, long enough that off it leaks little more than MSK; on, it empties CSN within a microsecond
XMSR5 SN SNR VSS VSS sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
*
* ---- Power-down (EN low). ENB and ENI are local copies of EN's inverse and of EN. Each hold is a short
* ---- minimum device from its node to the enable line of the opposite sense: the NMOS holds (gate ENB) return
* ---- to ENI, the PMOS holds (gate EN) to ENB. Running, that line sits at the rail away from the node, so
* ---- the hold is off at V_GS = -V(node) (NMOS) or V_SG = V(node) - VDDA (PMOS) and leaks picoamps into
* ---- the line, not into the core (residual bench). In power-down the line's inverter is the hold's second
* ---- device. VPG and VCP go to VDDA, so each mirror leg is two off PMOS in series.
* ENB: stacked pull-down, off with the full supply across it in power-down
XMEB_P ENB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMEB_N1 ENB EN meb VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMEB_N2 meb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ENI: L = 2 um pull-up, off with the full supply across it in power-down (16 pA against 0.4 nA at
* L = 0.13 um, fast, 1.32 V, 70 C); it carries gate charge and leakage only
XMEI_P ENI ENB VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMEI_N ENI ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* holds
XMHG1 G1 ENB ENI VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHG34 G34 ENB ENI VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHGD VGD ENB ENI VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHSN SN ENB ENI VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHPG VPG EN ENB VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHCP VCP EN ENB VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_sense
