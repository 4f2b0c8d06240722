* tacora_mux: threshold mux, VPTAT (SEL = 0) or VNTC (SEL = 1) onto VTH (hand-written)
* The level nodes are 3 to 10 Mohm sources. Every device on them must be firmly off when off (VGS < 0),
* because one at VGS = 0 leaks ~0.2 nA at fast-hot.
.subckt tacora_mux VDDA VSS VPTAT VNTC SEL VTH

* ---- SWITCHES ------------------------------------------------------------------------------
* PMOS 0.15/0.5 um: long-channel |VT| passes the 0.5 V low end at slow, 1.08 V, 0 C. NMOS 0.15/0.13 um:
* short, because its on gate tunnels into the selected level in proportion to its area.
* PTAT gate: on while enp = 1 (enpb = 0)
XNP VPTAT enp VTH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPP VPTAT enpb VTH VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NTC gate: on while enn = 1 (ennb = 0)
XNN VNTC enn VTH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPN VNTC ennb VTH VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- BREAK-BEFORE-MAKE DECODE ---------------------------------------------------------------
* Minimum static CMOS; PMOS at L = 0.5 um leak about four times less at VSG = 0 than short ones.
* selb = not SEL
XI0N selb SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI0P selb SEL VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enp = NOR(SEL, onn): PTAT may turn on only once the NTC gate is confirmed off
XR1N1 enp SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR1N2 enp onn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR1P1 r1 SEL VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR1P2 enp onn r1 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enpb = not enp (PTAT PMOS gate); onp = enpb inverted three times, high until enpb is near VDDA
XI1N enpb enp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1P enpb enp VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* dp1: high threshold (a short PMOS against two stacked NMOS)
XD1N1 dp1 enpb dps VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD1N2 dps enpb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD1P dp1 enpb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2N dp2 dp1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2P dp2 dp1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2N onp dp2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2P onp dp2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enn = NOR(selb, onp): NTC may turn on only once the PTAT gate is confirmed off
XR2N1 enn selb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR2N2 enn onp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR2P1 r2 selb VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR2P2 enn onp r2 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ennb = not enn (NTC PMOS gate); onn = ennb inverted three times (dn1, dn2), as for onp (dn1 high threshold)
XI3N ennb enn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI3P ennb enn VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3N1 dn1 ennb dns VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3N2 dns ennb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3P dn1 ennb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD4N dn2 dn1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD4P dn2 dn1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI4N onn dn2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI4P onn dn2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_mux
