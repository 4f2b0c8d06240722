* tacora_mux_paths: the threshold mux's four T-switch paths onto VTH (hand-written)
* Driven by the decode of tacora_mux: each gate is low while its path is on, and each hold line, the
* path's enable, is then high.
.subckt tacora_mux_paths VDDA VSS VPTAT VNTC VPTAT2 VNTC2 VTH gp gn gp2 gn2 enp enn enp2 enn2
* Each path is two stacked PMOS with the middle node held at VSS when off, as in tacora_tmux. Off, the PMOS
* then sit at VSG = V(level) - VDDA and V(VTH) - VDDA, both below zero, even with a powered-down level at
* VSS beside the selected one. The hold NMOS returns to the path's enable line, so that while on it sits at
* VGS = -V(level) and draws nothing from the level.
* PMOS 0.15/0.3 um: 3.4 Mohm each at 0.5 V, ss, 1.08 V, 0 C (12.8 Mohm at L = 0.13 um). At fast-hot each
* draws 0.45 to 1.8 pA of gate current from a 0.5 to 0.8 V level. Hold NMOS 0.15/0.13 um, least leakage.
* sensor 1 PTAT, gate gp, middle mp
XPA mp gp VPTAT VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPB VTH gp mp VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPH mp gp enp VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sensor 1 NTC
XNA mn gn VNTC VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNB VTH gn mn VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNH mn gn enn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sensor 2 PTAT
XP2A mp2 gp2 VPTAT2 VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2B VTH gp2 mp2 VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2H mp2 gp2 enp2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sensor 2 NTC
XN2A mn2 gn2 VNTC2 VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2B VTH gn2 mn2 VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2H mn2 gn2 enn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends tacora_mux_paths
