* tacora_cmp: continuous-time two-stage comparator (hand-written)
* OUT goes high when INP > INN; full swing on VDDA; low while INP sits at 0 V.
* Inputs 0.5 to 0.8 V at VDDA 1.08 to 1.32 V. INP is the ramp, INN the threshold (about 10 Mohm source).
* IBIAS: current INPUT. The core sources ICMP = I = 50 nA nominal (30 to 80 nA) into the drain=gate of
*   the unit NMOS bias diode XMB; every NMOS current source is a repeated copy of XMB (no m=).
* Nominal supply at I = 50 nA: diode I + tail 2I while the ramp runs (150 nA); + second stage I
*   once INP > INN (200 nA). The kit's long NMOS has a low output resistance (a copy at V_DS 0.5 V
*   carries about 1.2x the diode's current), so measured: 160 to 180 nA running, 250 to 265 nA
*   after the crossing, diode included (budget 400 nA).
* Chain: M1 (INP) / M2 (INN) NMOS pair with PMOS mirror M3 (diode, INN's side) / M4 -> X
*   -> CS PMOS M6 with sink M7 -> Y -> current-starved inverter M8/M9/M10 -> Z -> inverter M11/M12 -> OUT.
* INN sits on the mirror's diode side: until the crossing M2 carries the whole tail in saturation,
*   so TAIL stays at INN - VGS2 and does not follow the ramp. (With INN on the output side M2 sat in
*   triode below the crossing, TAIL rose with the ramp and its gate capacitance pulled INN up by
*   about 5 mV through the 10 Mohm source.)
* Sizing points: build/gmid/{nmos,pmos}_27.csv and summary.csv (tools/gmid.py: mos_tt, |VDS| 0.6 V,
*   rows at W = 1u scaled by W; if = ID/(I_SQ*W/L), I_SQ at if = 3).
* Junction rule (as in the kit's standard cells): one finger, as=ad=W*0.34u, ps=pd=2*(W+0.34u).
.subckt tacora_cmp VDDA VSS INP INN IBIAS OUT
* bias diode, unit device: gm/ID 28.8 /V, if 0.51, VGS 0.17 V at 50 nA, L=4u, 27 C
* (build/gmid/nmos_27.csv); L=4u rather than 2u for less DIBL in the copies (mirror error 1.2x
* against 1.3x at V_DS 0.5 V); leaves the core's cascoded PMOS source about 0.9 V of room
XMB   IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail = 2 unit copies (2I = 100 nA), if 0.5: saturated from V_DS about 0.1 V; TAIL is 0.28 V
* with the inputs at 0.5 V at slow_cold (scratch run), well above the 0.1 V required
XMT1  TAIL IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2  TAIL IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair, I = 50 nA each at balance: gm/ID 31.2 /V (near the 31.5 /V weak-inversion maximum),
* if 0.07, VGS 0.13 V at L=1u, 27 C (build/gmid/nmos_27.csv): high gm for a fast decision, long-L
* VT (0.27 V against 0.46 V at 0.13u) keeps TAIL high; W*L = 4 um^2 for matching
XM1   X  INP TAIL VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2   D1 INN TAIL VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS mirror load at 50 nA: gm/ID 28.6 /V, if 0.40, VSG 0.31 V at L=0.5u, 27 C
* (build/gmid/pmos_27.csv); small gate area keeps node X light, as it slews at the crossing
XM3   D1 D1 VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4   X  D1 VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second stage: M6 is a copy of M4 and M7 one unit copy (I = 50 nA), so at balance M6 carries
* M7's current: no systematic offset from the second stage (measured +0.05 to +0.35 mV overall).
* X falls at the crossing, M6 turns fully on and Y rises fast; Y falls at M7's I after the reset
XM6   Y  X  VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7   Y  IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* current-starved inverter on Y: minimum short devices (light load on Y); its pull-down runs
* through M10 (two unit copies, <= 2I = 100 nA), so Y's slow falling edge draws at most 100 nA of
* crowbar; M10 carries current only while Z falls (a few fF, tens of ns)
XM8   Z  Y  VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9   Z  Y  S   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10A S  IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10B S  IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output inverter, full swing on VDDA: L=0.3u (less crowbar on Z's tens-of-ns edges than 0.13u),
* PMOS twice as wide for a threshold near VDDA/2; drives tacora_ramp's CMPO (about 1 fF + wire)
XM11  OUT Z VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM12  OUT Z VSS  VSS  sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends tacora_cmp
