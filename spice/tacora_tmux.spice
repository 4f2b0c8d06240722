* tacora_tmux: test mux onto the ATEST pin (hand-written)
.subckt tacora_tmux VDDA VSS VPTAT VNTC ITST TEN TSEL0 TSEL1 ATEST

* ---- T-SWITCHES ----------------------------------------------------------------------------------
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

* ---- ITST STEERING ---------------------------------------------------------------------------------
* While not selected, ITST runs into a local diode near 0.6 V, so its cascoded source stays saturated
XSN ITST gi dt VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP ITST eni dt VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two stacked long-channel diodes: 0.25 V at fast-hot to 0.72 V at slow-cold, 0.36 V left for the source
XD1 dt dt dm VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2 dm dm VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- DECODE ----------------------------------------------------------------------------------------
* Static CMOS, minimum devices: speed does not matter, as the sequencer waits about 1.5 ms after any
* test-mode change. NMOS 0.15/0.13 um leak least (halo-raised threshold); PMOS 0.15/0.5 um leak about four
* times less at VSG = 0 than 0.15/0.13 um at fast-hot.
xit0 TSEL0 t0b VDDA VSS tacora_tmux_inv
xit1 TSEL1 t1b VDDA VSS tacora_tmux_inv
* requests, active low: 00 PTAT, 01 NTC, 10 ITST, 11 none
xselp TEN t1b t0b selpb VDDA VSS tacora_tmux_nand3
xseln TEN t1b TSEL0 selnb VDDA VSS tacora_tmux_nand3
xseli TEN TSEL1 t0b selib VDDA VSS tacora_tmux_nand3

* ---- BREAK-BEFORE-MAKE ---------------------------------------------------------------------------
* A path's enable rises only once the other two paths are confirmed off (on* low)
xenp selpb onn oni enp VDDA VSS tacora_tmux_nor3
xenn selnb onp oni enn VDDA VSS tacora_tmux_nor3
xeni selib onp onn eni VDDA VSS tacora_tmux_nor3
* switch gates (0 = on), each ~25 fF of PMOS gates and a hold NMOS
xgp enp gp VDDA VSS tacora_tmux_drv
xgn enn gn VDDA VSS tacora_tmux_drv
xgi eni gi VDDA VSS tacora_tmux_drv
* confirmations: high until the gate is near VDDA, plus two gate delays
xonp gp onp VDDA VSS tacora_tmux_confirm
xonn gn onn VDDA VSS tacora_tmux_confirm
xoni gi oni VDDA VSS tacora_tmux_confirm
.ends tacora_tmux

* ---- DECODE GATES -----------------------------------------------------------------------------------
.subckt tacora_tmux_inv A Y VDDA VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP Y A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_tmux_inv

.subckt tacora_tmux_nand3 A B C Y VDDA VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 n1 B n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 n2 C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1 Y A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 Y B VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 Y C VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_tmux_nand3

.subckt tacora_tmux_nor3 A B C Y VDDA VSS
XP1 p1 A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 p2 B p1 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 Y C p2 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_tmux_nor3

* switch-gate driver: with the minimum inverter the gate's edge took ~1.5 ns
.subckt tacora_tmux_drv A Y VDDA VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP Y A VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tacora_tmux_drv

* Y = A inverted three times. The first stage senses A with a high threshold (a short PMOS against two
* stacked NMOS), so Y falls only once the switch PMOS are fully off, not at VDDA/2.
.subckt tacora_tmux_confirm A Y VDDA VSS
XN1A d1 A ds VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1B ds A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1 d1 A VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xi2 d1 d2 VDDA VSS tacora_tmux_inv
xi3 d2 Y VDDA VSS tacora_tmux_inv
.ends tacora_tmux_confirm
