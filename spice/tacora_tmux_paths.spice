* tacora_tmux_paths: the test mux's six T-switch paths onto ATEST and the ITST steering (hand-written)
* Driven by the decode of tacora_tmux: each gate is low while its path is on, and each hold line, the
* path's enable, is then high.
.subckt tacora_tmux_paths VDDA VSS VPTAT VNTC ITST VPTAT2 VNTC2 ITST2 ATEST gp gn gi gp2 gn2 gi2 enp enn eni
+ enp2 enn2 eni2
* Each path is two stacked PMOS with the middle node held when off. Off, the level-side PMOS then sees
* VSG = V(level) - VDDA < 0 whatever the pin does; an off NMOS at VGS = 0 would leak ~0.2 nA at fast-hot.
* The hold NMOS returns the middle node to the path's enable line, not to VSS, so that it sits at
* VGS = -V(level) while the path is on instead of leaking out of the selected level.
* Level paths, PMOS 4/0.3 um. W passes the pin's charging current from a 10 Mohm level while the 10 pF
* pin starts at 0 V; L = 0.3 um has the on resistance of 0.5 um with less gate current from the level.
* PTAT path, mp the middle node; hold NMOS 0.15/0.13 um, least leakage
XP1 mp gp VPTAT VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 ATEST gp mp VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPH mp gp enp VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NTC path
XN1 mn gn VNTC VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 ATEST gn mn VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNH mn gn enn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ITST path, 0.3/0.5 um: a current source into the tester, resistance does not matter
XI1 mi gi ITST VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2 ATEST gi mi VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIH mi gi eni VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Sensor 2, the same three paths on the remote head's wires. A powered-down head leaves its levels at VSS.
* Its off paths then have 0 V across the level-side PMOS and V_SG = V(ATEST) - VDDA on the pin side.
XP1_S2 mp2 gp2 VPTAT2 VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2_S2 ATEST gp2 mp2 VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPH_S2 mp2 gp2 enp2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1_S2 mn2 gn2 VNTC2 VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2_S2 ATEST gn2 mn2 VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNH_S2 mn2 gn2 enn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1_S2 mi2 gi2 ITST2 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2_S2 ATEST gi2 mi2 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIH_S2 mi2 gi2 eni2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- ITST STEERING ---------------------------------------------------------------------------------
* While not selected, ITST runs into a local diode near 0.6 V, so its cascoded source stays saturated
XSN ITST gi dt VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP ITST eni dt VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two stacked long-channel diodes: 0.25 V at fast-hot to 0.72 V at slow-cold, 0.36 V left for the source
XD1 dt dt dm VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2 dm dm VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ITST2 into its own diode
XSN_S2 ITST2 gi2 dt2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP_S2 ITST2 eni2 dt2 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD1_S2 dt2 dt2 dm2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2_S2 dm2 dm2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends tacora_tmux_paths
