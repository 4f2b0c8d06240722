* tacora_tmux: test mux for two sensors onto the ATEST pin (hand-written)
.subckt tacora_tmux VDDA VSS VPTAT VNTC ITST VPTAT2 VNTC2 ITST2 TEN TSEL0 TSEL1 TSEL2 ATEST

* ---- T-SWITCHES AND ITST STEERING ---------------------------------------------------------------
* The six paths and the steering are their own cell, so that the benches that keep test mode off can load the
* core with them alone, their gates and hold lines at the idle decode's levels (benches/loads.inc)
xpaths VDDA VSS VPTAT VNTC ITST VPTAT2 VNTC2 ITST2 ATEST gp gn gi gp2 gn2 gi2 enp enn eni enp2 enn2 eni2
+ tacora_tmux_paths

* ---- DECODE ----------------------------------------------------------------------------------------
* Static CMOS, minimum devices: speed does not matter, as the sequencer waits about 1.5 ms after any
* test-mode change. NMOS 0.15/0.13 um leak least (halo-raised threshold); PMOS 0.15/0.5 um leak about four
* times less at VSG = 0 than 0.15/0.13 um at fast-hot.
xit0 TSEL0 t0b VDDA VSS tacora_tmux_inv
xit1 TSEL1 t1b VDDA VSS tacora_tmux_inv
xit2 TSEL2 t2b VDDA VSS tacora_tmux_inv
* requests, active low: TSEL1:0 00 PTAT, 01 NTC, 10 ITST, 11 none; TSEL2 0 sensor 1, 1 sensor 2
xselp TEN t2b t1b t0b selpb VDDA VSS tacora_tmux_nand4
xseln TEN t2b t1b TSEL0 selnb VDDA VSS tacora_tmux_nand4
xseli TEN t2b TSEL1 t0b selib VDDA VSS tacora_tmux_nand4
xselp2 TEN TSEL2 t1b t0b selpb2 VDDA VSS tacora_tmux_nand4
xseln2 TEN TSEL2 t1b TSEL0 selnb2 VDDA VSS tacora_tmux_nand4
xseli2 TEN TSEL2 TSEL1 t0b selib2 VDDA VSS tacora_tmux_nand4

* ---- BREAK-BEFORE-MAKE ---------------------------------------------------------------------------
* A path's enable rises only once the other five paths are confirmed off: the two others of its sensor
* (on* low) and the other sensor's three together (any1, any2 low)
xenp selpb onn oni any2 enp VDDA VSS tacora_tmux_nor4
xenn selnb onp oni any2 enn VDDA VSS tacora_tmux_nor4
xeni selib onp onn any2 eni VDDA VSS tacora_tmux_nor4
xenp2 selpb2 onn2 oni2 any1 enp2 VDDA VSS tacora_tmux_nor4
xenn2 selnb2 onp2 oni2 any1 enn2 VDDA VSS tacora_tmux_nor4
xeni2 selib2 onp2 onn2 any1 eni2 VDDA VSS tacora_tmux_nor4
* any1, any2: high while a path of the sensor is not confirmed off
xany1 offp offn offi any1 VDDA VSS tacora_tmux_nand3
xany2 offp2 offn2 offi2 any2 VDDA VSS tacora_tmux_nand3
* switch gates (0 = on), each ~25 fF of PMOS gates and a hold NMOS
xgp enp gp VDDA VSS tacora_tmux_drv
xgn enn gn VDDA VSS tacora_tmux_drv
xgi eni gi VDDA VSS tacora_tmux_drv
xgp2 enp2 gp2 VDDA VSS tacora_tmux_drv
xgn2 enn2 gn2 VDDA VSS tacora_tmux_drv
xgi2 eni2 gi2 VDDA VSS tacora_tmux_drv
* confirmations: high until the gate is near VDDA, plus two gate delays; off* is the inverse, one gate earlier
xonp gp onp offp VDDA VSS tacora_tmux_confirm
xonn gn onn offn VDDA VSS tacora_tmux_confirm
xoni gi oni offi VDDA VSS tacora_tmux_confirm
xonp2 gp2 onp2 offp2 VDDA VSS tacora_tmux_confirm
xonn2 gn2 onn2 offn2 VDDA VSS tacora_tmux_confirm
xoni2 gi2 oni2 offi2 VDDA VSS tacora_tmux_confirm
.ends tacora_tmux

* ---- DECODE GATES -----------------------------------------------------------------------------------
.subckt tacora_tmux_inv A Y VDDA VSS
* Stacked NMOS, because the TSEL inverters idle with the output high and one NMOS leaked 0.29 nA at fast_hot
XNA Y A ns VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNB ns A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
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

.subckt tacora_tmux_nand4 A B C D Y VDDA VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 n1 B n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 n2 C n3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN4 n3 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1 Y A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 Y B VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 Y C VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP4 Y D VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_tmux_nand4

.subckt tacora_tmux_nor4 A B C D Y VDDA VSS
XP1 p1 A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 p2 B p1 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 p3 C p2 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP4 Y D p3 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN4 Y D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_tmux_nor4

* switch-gate driver: with the minimum inverter the gate's edge took ~1.5 ns. It idles with the output high.
* There one 0.3/0.13 um NMOS leaked 0.30 nA at fast_hot, and the on 1/0.5 um PMOS 0.22 nA through its gate.
* The NMOS are therefore stacked, and the PMOS has half that gate area at twice the W/L.
.subckt tacora_tmux_drv A Y VDDA VSS
XNA Y A ns VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB ns A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP Y A VDDA VDDA sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tacora_tmux_drv

* Y = A inverted three times, OFF = A inverted twice. The first stage senses A with a high threshold (short
* PMOS against twice as many stacked NMOS), so OFF rises and Y falls only once the switch PMOS are fully
* off, not at VDDA/2. Its PMOS are two in series because one leaked 0.40 nA at fast_hot in the idle state.
.subckt tacora_tmux_confirm A Y OFF VDDA VSS
XN1A d1 A ds1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1B ds1 A ds2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1C ds2 A ds3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1D ds3 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1A d1 A dp VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1B dp A VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xi2 d1 OFF VDDA VSS tacora_tmux_inv
xi3 OFF Y VDDA VSS tacora_tmux_inv
.ends tacora_tmux_confirm
