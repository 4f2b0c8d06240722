* tacora_top: the analog top, with estimated wire loads and the two kit buffers to the logic (hand-written)
* Decks include this file; it is never listed as a cell, so that the leaf cells keep their own views.
.subckt tacora_top VDDA VDDD VSS EN TEN TSEL0 TSEL1 ATEST SEL TICK
xsense VDDA VSS en_a TEN vptat vntc vramp icmp itst tacora_sense
xmux VDDA VSS vptat vntc sel_a vth tacora_mux
xcmp VDDA VSS en_a vramp vth icmp cmpo tacora_cmp
xramp VDDA VSS en_a vramp cmpo tick_a tacora_ramp
* the test mux's sensor-2 inputs and TSEL2 at VSS: this top carries sensor 1 alone
xtmux VDDA VSS vptat vntc itst VSS VSS VSS TEN TSEL0 TSEL1 VSS ATEST tacora_tmux
* interface to the logic: the sequencer's sel_ntc arrives on SEL and its en_a on EN, TICK leaves through a kit buffer
xbsel sel_a SEL VDDD VSS sg13g2_buf_1
xben en_a EN VDDD VSS sg13g2_buf_1
xbtick TICK tick_a VDDD VSS sg13g2_buf_1
* estimated wire loads, 0.1 fF/um on Metal2 with vias: level nodes ~300 um, ramp node ~200 um, local ~100 um
xwp vptat VSS cparasitic c=30f
xwn vntc VSS cparasitic c=30f
xwt vth VSS cparasitic c=15f
xwr vramp VSS cparasitic c=20f
xwi icmp VSS cparasitic c=10f
xwc cmpo VSS cparasitic c=10f
xwk tick_a VSS cparasitic c=15f
xws sel_a VSS cparasitic c=15f
xwe en_a VSS cparasitic c=20f
xwx itst VSS cparasitic c=20f
.ends tacora_top
