* tacora_cmp: continuous-time two-stage comparator, NMOS input (hand-written)
* INN, the threshold from a 10 Mohm source, sits on the mirror's diode side: until the crossing M2 carries
* the whole tail in saturation, so TAIL does not follow the ramp and kick INN through M2's gate.
.subckt tacora_cmp VDDA VSS EN INP INN IBIAS OUT
* bias diode, unit device: gm/ID 28.8 /V, if 0.51, VGS 0.17 V at 50 nA, L=4u, 27 C
* (build/gmid/nmos_27.csv); L=4u rather than 2u for less DIBL in the copies (mirror error 1.2x
* against 1.3x at V_DS 0.5 V); leaves the core's cascoded PMOS source about 0.9 V of room
XMB   IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail = 2 unit copies (2I = 100 nA), if 0.5: saturated from V_DS about 0.1 V
XMT1  TS   IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2  TS   IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail switch, off in power-down: the long copies at V_GS = 0 leaked 3.4 nA each through the pair at
* fast, 1.32 V, 70 C, and the short switch in series cuts that to 0.1 nA; running it drops 1 to 2 mV
XMSW  TAIL EN TS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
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

* ---- POWER-DOWN ----------------------------------------------------------------------------------
* ENB, pulled down by two short NMOS in series (a third of one's leakage while EN is low)
XMEP  ENB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMEN1 ENB EN EN1  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMEN2 EN1 EN VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Holds. With ICMP gone M7 no longer pulls Y down and X floats. X is pulled to VDDA, so that M6 is off
* and the hold on Y never fights it; Y low puts OUT low and leaves the starved inverter without current.
* Running, XHX (L = 2u) leaks picoamps into X, microvolts at the input; its drain on X raised the offset
* on the ramp by 0.01 to 0.02 mV (model run at tt).
XHX   X  EN  VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHY   Y  ENB VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_cmp
