* tacora_top: the analog top, with estimated wire loads and the kit buffers to the logic (hand-written)
* Decks include this file; it is never listed as a cell, so that the leaf cells keep their own views.
* The remote head is a second tacora_sense placed beside the laser driver: its levels and test current come in
* on VPTAT2, VNTC2 and ITST2, and its enable leaves on EN2. Its TEN pin takes the same TEN.
.subckt tacora_top VDDA VDDD VSS EN TEN TSEL0 TSEL1 TSEL2 ATEST SEL SSEL TICK EN2IN EN2 VPTAT2 VNTC2 ITST2
xsense VDDA VSS en_a TEN vptat vntc vramp icmp itst tacora_sense
xmux VDDA VSS vptat vntc VPTAT2 VNTC2 sel_a ssel_a vth tacora_mux
xcmp VDDA VSS en_a vramp vth icmp cmpo tacora_cmp
xramp VDDA VSS en_a vramp cmpo tick_a tacora_ramp
xtmux VDDA VSS vptat vntc itst VPTAT2 VNTC2 ITST2 TEN TSEL0 TSEL1 TSEL2 ATEST tacora_tmux

* REMOTE LEVEL FILTERS
* 2 pF each at the mux end (cap_cmim, 36.5 um square): with a 10 Mohm level, a 20 us time constant against
* coupling onto the route. They charge during core 2's wake-up.
xfp VPTAT2 VSS cap_cmim w=36.5u l=36.5u
xfn VNTC2 VSS cap_cmim w=36.5u l=36.5u

* LOGIC INTERFACE
* The sequencer's sel_ntc arrives on SEL, its ssel on SSEL, its en_a on EN and its en2_a on EN2IN; TICK leaves
* through a kit buffer, and EN2 leaves for the remote head through another.
xbsel sel_a SEL VDDD VSS sg13g2_buf_1
xbssel ssel_a SSEL VDDD VSS sg13g2_buf_1
xben en_a EN VDDD VSS sg13g2_buf_1
xben2 EN2 EN2IN VDDD VSS sg13g2_buf_1
xbtick TICK tick_a VDDD VSS sg13g2_buf_1

* ESTIMATED WIRE LOADS
* 0.1 fF/um on Metal2 with vias: level nodes ~300 um, ramp node ~200 um, local ~100 um
xwp vptat VSS cparasitic c=30f
xwn vntc VSS cparasitic c=30f
xwt vth VSS cparasitic c=15f
xwr vramp VSS cparasitic c=20f
xwi icmp VSS cparasitic c=10f
xwc cmpo VSS cparasitic c=10f
xwk tick_a VSS cparasitic c=15f
xws sel_a VSS cparasitic c=15f
xwss ssel_a VSS cparasitic c=15f
xwe en_a VSS cparasitic c=20f
xwx itst VSS cparasitic c=20f
.ends tacora_top
