* tacora_mux: threshold mux, one of four levels onto VTH (hand-written)
.subckt tacora_mux VDDA VSS VPTAT VNTC VPTAT2 VNTC2 SEL SSEL VTH

* ---- T-SWITCHES ----------------------------------------------------------------------------------
* The four paths are their own cell, so that the benches that hold the mux in one state can load the core
* with the paths alone, their gates and hold lines at the decode's levels (benches/loads.inc)
xpaths VDDA VSS VPTAT VNTC VPTAT2 VNTC2 VTH gp gn gp2 gn2 enp enn enp2 enn2 tacora_mux_paths

* ---- DECODE --------------------------------------------------------------------------------------
* Minimum static CMOS. NMOS 0.15/0.13 um leak least (0.29 nA off at fast-hot, 3.3 nA at L = 0.5 um); PMOS
* 0.15/0.5 um leak 0.07 nA, against 0.40 nA at L = 0.13 um. The gates of the three off paths are held high
* against stacked pull-downs and most other nodes sit low: 2.4 to 2.9 nA in all at fast-hot.
xisel SEL selb VDDA VSS tacora_mux_inv
xissel SSEL sselb VDDA VSS tacora_mux_inv

* ---- BREAK-BEFORE-MAKE ---------------------------------------------------------------------------
* A switch gate falls (path on) only while its path is selected and the other three are confirmed off
xgp offn offp2 offn2 selb sselb gp VDDA VSS tacora_mux_nand5
xgn offp offp2 offn2 SEL sselb gn VDDA VSS tacora_mux_nand5
xgp2 offp offn offn2 selb SSEL gp2 VDDA VSS tacora_mux_nand5
xgn2 offp offn offp2 SEL SSEL gn2 VDDA VSS tacora_mux_nand5
* path enables, high while the gate is below about 0.55 V; each also returns its path's hold
xenp gp enp VDDA VSS tacora_mux_sense
xenn gn enn VDDA VSS tacora_mux_sense
xenp2 gp2 enp2 VDDA VSS tacora_mux_sense
xenn2 gn2 enn2 VDDA VSS tacora_mux_sense
* confirmations, high once the path is off
xoffp enp offp VDDA VSS tacora_mux_confirm
xoffn enn offn VDDA VSS tacora_mux_confirm
xoffp2 enp2 offp2 VDDA VSS tacora_mux_confirm
xoffn2 enn2 offn2 VDDA VSS tacora_mux_confirm
.ends tacora_mux

* ---- DECODE GATES ---------------------------------------------------------------------------------
.subckt tacora_mux_inv A Y VDDA VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP Y A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_mux_inv

* A is nearest Y: the confirmations arrive last
.subckt tacora_mux_nand5 A B C D E Y VDDA VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 n1 B n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 n2 C n3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN4 n3 D n4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN5 n4 E VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1 Y A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 Y B VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 Y C VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP4 Y D VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP5 Y E VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_mux_nand5

* Inverter with a raised threshold, 0.55 V at the three corners: two stacked NMOS against the PMOS
.subckt tacora_mux_sense A Y VDDA VSS
XN1 Y A ns VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 ns A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP Y A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_mux_sense

* Inverter with a slow rise. The long PMOS delays the confirmation, because the enable falls while the gate,
* at 0.55 V, is still below the highest levels. From one path's gate rising past its ends' voltage to the next
* gate falling past its own there are 1.1 to 2.1 ns, against 0.4 to 0.8 ns with L = 0.5 um.
.subckt tacora_mux_confirm A Y VDDA VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP Y A VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_mux_confirm
