* tacora_mux: threshold mux of Tacora (IHP SG13G2, sg13_lv devices only). Hand-written.
* SEL = 0 puts VPTAT on VTH, SEL = 1 puts VNTC on VTH. VTH drives the comparator's INN (a gate, fF).
* Two transmission gates and a local break-before-make decode: each gate's enable is released only
* after the other gate's PMOS gate has gone back to VDDA, so VPTAT and VNTC are never shorted.
* The level nodes are high-impedance (3 to 10 Mohm): every device on them is firmly off when off
* (the off NMOS sees VGS = -V(level), the off PMOS VSG = V(level) - VDDA), so only junctions and
* sub-pA channel current remain; a device at VGS = 0 on a level node leaks ~0.2 nA at fast-hot.
* The switches are DC-only: SEL changes once a phase and VTH may settle over microseconds.
* Junction rule (one finger, every device): as = ad = W*0.34u (W*0.34 um^2), ps = pd = 2*(W+0.34u).
.subckt tacora_mux VDDA VSS VPTAT VNTC SEL VTH

* ---- switches ------------------------------------------------------------------------------
* PMOS 0.15/0.5 um: the longer L gives the lower long-channel |VT| (~0.36 V against ~0.47 V short),
* so the PMOS alone passes the low end (0.5 V, VSG = 0.5 V) at slow, 1.08 V, 0 C (~4 Mohm, against
* ~30 fF on VTH: tau ~0.1 us). NMOS 0.15/0.13 um: it only helps at the low end; it is kept short
* because its gate, at VDDA over a channel at 0.5 V, tunnels into the selected level node: ~40 pA at
* fast-hot with 0.15/0.5 um; with 0.15/0.13 um the mux's net current into the selected node stays
* under 2 pA (scratch runs). The PMOS carries the high end (VSG 0.75 V).
* Minimum W keeps the charge kicked into the level nodes at a SEL edge small.
* PTAT gate: on while enp = 1 (enpb = 0)
XNP VPTAT enp VTH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPP VPTAT enpb VTH VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NTC gate: on while enn = 1 (ennb = 0)
XNN VNTC enn VTH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPN VNTC ennb VTH VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- decode (static CMOS, no quiescent current but leakage) ----------------------------------
* Logic devices are minimum size: speed is irrelevant here (edges of ~100 ps are plenty), and
* short-L minimum NMOS leak least (halo-raised threshold). The PMOS use L = 0.5 um, which cuts
* their VSG = 0 leakage about fourfold at fast-hot; they only need to drive fF nodes.
* selb = not SEL
XI0N selb SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI0P selb SEL VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enp = NOR(SEL, onn): PTAT may turn on only once the NTC gate is confirmed off
XR1N1 enp SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR1N2 enp onn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR1P1 r1 SEL VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR1P2 enp onn r1 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enpb = not enp (PTAT PMOS gate); onp = enpb inverted three times (dp1, dp2): onp stays high until
* enpb is near VDDA and two more gate delays, so the PTAT gate is fully off (enp < 10%, enpb > 90%
* of VDDA) before enn may rise; one plain inverter alone left a gap of only ~20 ps between those marks.
XI1N enpb enp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1P enpb enp VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* dp1 senses enpb with a high threshold (PMOS 0.15/0.13 um against two stacked NMOS 0.15/0.13 um),
* so onp falls only once enpb is near VDDA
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
