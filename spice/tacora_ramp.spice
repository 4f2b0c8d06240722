* tacora_ramp: ramp capacitor, reset switch, gate delay and TICK buffer (hand-written)
* The reset pulse is stretched by geometry alone: RST rises a few ns after CMPO and stays high until PB,
* recharged by a weak PMOS stack after CMPO falls, crosses I2's threshold, well after VRAMP < 5 mV.
.subckt tacora_ramp VDDA VSS EN VRAMP CMPO TICK
* ramp capacitor: 2 pF = 36.5 um x 36.5 um x cap_carea 1.5 fF/um^2 (+40 aF/um perimeter, 6 fF)
XCR   VRAMP VSS cap_cmim w=36.5u l=36.5u
* reset switch: two short NMOS in series, for the least off-current (L = 0.13 um has the highest VT);
* W = 0.3 um each discharges 2 pF from 0.8 V to 5 mV in about 0.11 us at slow, 1.08 V, 70 C
XMS1  VRAMP RST MID VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2  MID   RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* I0, I0B: minimum input buffer (P twice N), about 1 fF on CMPO; CMPO edges are tens of ns
XMP0  CB  CMPO VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* In power-down (CMPO low) I0's pull-down and I0B's pull-up are off: a switch on EN below the first
* and L = 0.3u for the second leak a third and a seventh of what minimum short devices do
XMN0  CB  CMPO N0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN0S N0  EN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP0B C2  CB   VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN0B C2  CB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* I1: fast pull-down (PB low a few ns after CMPO rises); slow pull-up by three PMOS W=0.15u L=10u
* in series: 2.9 uA at |VGS| 1.2 V for W=1u L=10u (build/gmid/pmos_27.csv), so about
* 2.9u*0.15/3 = 150 nA into CPB; stretch = CPB * V_I2 / I_P = 155 fF * 0.55 V / 150 nA ~ 0.55 us
XMN1  PB  C2   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1A PB  C2   P1   VDDA sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1B P1  C2   P2   VDDA sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1C P2  C2   P3   VDDA sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* I1 is a NOR of C2 and ENB. In power-down PB sits low, RST and TICK high, and the reset switch itself
* holds VRAMP at VSS. A hold on RST from outside would fight I2 instead (150 nA to a microamp).
* MP1E is short against the 30 um of the stack: the stretch moves by under 1 %.
XMP1E P3  ENB  VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1E PB  ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* timing capacitor: MIM 10 um x 10 um, 150 fF (linear, +-10 % over cap corners)
XCPB  PB VSS cap_cmim w=10u l=10u
* I2: weak long-L inverter (W/L 0.075 P, 0.0375 N; P:N 2:1 puts its threshold near 0.45 VDDA):
* PB's slow rising edge (about 2 V/us) keeps both on for a few hundred ns, so the crowbar is held
* to about 0.5 uA peak (with L=1u it was 3 to 6 uA, 1.5 pC a period at fast_hot); it only drives
* the switch gates (2 x 0.3u x 0.13u) and I3, a few fF
XMP2  RST PB   VDDA VDDA sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* XMN2S, a switch on EN below XMN2: in power-down (RST high) the long NMOS alone leaks 2 nA at fast,
* 1.32 V, 70 C, the pair 0.12 nA; running, it leaves I2's threshold as it was
XMN2  RST PB   N2   VSS  sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2S N2  EN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* I3: L=1u limits the crowbar on RST's tens-of-ns edge; I4: drives TICK (one standard-cell input,
* about 2 fF, plus wire) with ns edges; TICK sits high in power-down, so a switch on EN is below XMN4
XMP3  RB  RST  VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3  RB  RST  VSS  VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP4  TICK RB  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4  TICK RB  N4   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4S N4   EN  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- POWER-DOWN ----------------------------------------------------------------------------------
* ENB, pulled down by two short NMOS in series (a third of one's leakage while EN is low)
XMEP  ENB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMEN1 ENB EN EN1  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMEN2 EN1 EN VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_ramp
