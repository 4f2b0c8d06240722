* tacora_top: the analog top of Tacora (hand-written). It is .included by the decks and never listed as a
* cell, so that the leaf cells keep their own views. It joins the leaf cells as in the block diagram and
* carries the estimated wire loads (the kit's cparasitic) of the nets between them, and the two kit
* standard-cell buffers that meet the sequencer: SEL in (VDDD domain) and TICK out (VDDD domain).
* Wire loads are estimates for a floorplan of about 150 x 120 um, 0.1 fF/um on Metal2 plus vias.
.subckt tacora_top VDDA VDDD VSS TEN TSEL0 TSEL1 ATEST SEL TICK
xsense VDDA VSS TEN vptat vntc vramp icmp itst tacora_sense
xmux VDDA VSS vptat vntc sel_a vth tacora_mux
xcmp VDDA VSS vramp vth icmp cmpo tacora_cmp
xramp VDDA VSS vramp cmpo tick_a tacora_ramp
xtmux VDDA VSS vptat vntc itst TEN TSEL0 TSEL1 ATEST tacora_tmux
* interface to the logic: the sequencer's sel_ntc arrives on SEL, TICK leaves through a kit buffer
xbsel sel_a SEL VDDD VSS sg13g2_buf_1
xbtick TICK tick_a VDDD VSS sg13g2_buf_1
* estimated wire loads: level nodes run from the sense block to both muxes (~300 um), the ramp node
* from the sense block to the ramp's capacitor and the comparator (~200 um), local nets ~100 um
xwp vptat VSS cparasitic c=30f
xwn vntc VSS cparasitic c=30f
xwt vth VSS cparasitic c=15f
xwr vramp VSS cparasitic c=20f
xwi icmp VSS cparasitic c=10f
xwc cmpo VSS cparasitic c=10f
xwk tick_a VSS cparasitic c=15f
xws sel_a VSS cparasitic c=15f
xwx itst VSS cparasitic c=20f
.ends tacora_top
