* whole: tacora_top with its sequencer tacora_seq in d_cosim (command benches convert and shift)

* RUN VALUES
* benches/tacora_run.py copies this deck into each run's folder with run.inc beside it: the corner's
* header with its .temp or vdd line replaced, the KLU solver for sensor 1 alone, the netlist, tacora_top,
* the kit's standard cells and the largest time step tmax, the run's end tstop, and the sensors' file:
* benches/whole_one.inc or benches/whole_turns.inc, with benches/whole_aggr.inc after it in the coupling
* run. It also copies the sequencer image there as tacora_seq.vvp.
.include run.inc
.option method=gear reltol=1e-4
.csparam tmax=tmax
.csparam tstop=tstop

* SUPPLIES
* through small series resistances; VDDA ramps up in 10 us
Vdda vdda_s 0 PWL(0 0 1e-5 {vdd})
Rdda vdda_s VDDA 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s VDDD 1

* CLOCK AND RESET
* The 4 MHz clock with 2 ns edges is made in the logic domain (XSPICE d_osc, fixed control voltage) and
* enters the logic only. As an analog pulse through a kit buffer it cost 2 s of simulation per microsecond
* on this top (doc/failures.md), about 40 minutes a run.
Vclkc clk_c 0 1
Aclk clk_c d_clk clkosc
.model clkosc d_osc(cntl_array=[0 2] freq_array=[4e6 4e6] duty_cycle=0.5 init_phase=0
+ rise_delay=2n fall_delay=2n)
* rst_n released at 30 us with a 2 ns edge, through 100 ohm into a kit buffer on VDDD
Vrst rst_s 0 PWL(0 0 3e-5 0 3.0002e-5 {vddd})
Rrst rst_s rst_a 100
Xrstb rst_b rst_a VDDD 0 sg13g2_buf_1

* POWER ENABLE
* The host's en is low through the supply ramp and reset and rises at 35 us, so that the run starts in
* power-down and its conversion is the first after a wake-up. The sequencer's en_a drives EN.
Ven en_s 0 PWL(0 0 3.5e-5 0 3.5002e-5 {vddd})
Rens en_s en_h 100
Xenb en_b en_h VDDD 0 sg13g2_buf_1

* TEST PINS
* TEN, TSEL0, TSEL1, TSEL2 tied low; ATEST with the off-chip pin load
Rten TEN 0 10k
Rts0 TSEL0 0 10k
Rts1 TSEL1 0 10k
Rts2 TSEL2 0 10k
Cat ATEST 0 10p
Rat ATEST 0 10G

* CIRCUIT
Xtop VDDA VDDD 0 EN TEN TSEL0 TSEL1 TSEL2 ATEST SEL SSEL TICK EN2IN EN2 VPTAT2 VNTC2 ITST2 tacora_top

* TICK loaded by a kit buffer input, whose output goes to the logic
Xtickb tick_b TICK VDDD 0 sg13g2_buf_1

* LOGIC
* Digital nodes carry a d_ prefix: SPICE names are case-blind, and a digital tick would be the analog TICK.
* The sequencer's outputs are in the order of tacora_seq_cosim's vectors, MSB first.
Ain [rst_b en_b tick_b TEN TSEL1 TSEL0 TSEL2 sens1 sens0] [d_rst_n d_en d_tick d_ten d_tsel1 d_tsel0 d_tsel2
+ d_sensors1 d_sensors0] tologic
* One threshold at vddd/2: a bridge with in_low < in_high passes 'x' while its input is between them, and
* 0->x->1 is two rising edges to the logic (the tick toggle would flip twice).
.model tologic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
Aseq [d_clk d_rst_n d_en d_tick d_ten d_tsel1 d_tsel0 d_tsel2 d_sensors1 d_sensors0]
+ [d_en_a d_sel_ntc d_valid d_stall d_ovf d_en2_a d_ssel d_sensor
+ d_np15 d_np14 d_np13 d_np12 d_np11 d_np10 d_np9 d_np8 d_np7 d_np6 d_np5 d_np4 d_np3 d_np2 d_np1 d_np0
+ d_nn15 d_nn14 d_nn13 d_nn12 d_nn11 d_nn10 d_nn9 d_nn8 d_nn7 d_nn6 d_nn5 d_nn4 d_nn3 d_nn2 d_nn1 d_nn0] seq
* ngspice lower-cases the deck, quoted strings too: the image is named relative to the run folder
.model seq d_cosim simulation="ivlng" sim_args=["tacora_seq.vvp"]
Asel [d_sel_ntc] [sel_a] tosel
.model tosel dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
Rsel sel_a SEL 100
* en_a, ssel and en2_a with the same edges as SEL
Aen [d_en_a] [en_o] tosel
Ren en_o EN 100
Assel [d_ssel] [ssel_o] tosel
Rssel ssel_o SSEL 100
Aen2 [d_en2_a] [en2_o] tosel
Ren2 en2_o EN2IN 100
* The sensors' file makes done_a, a 0/1 V node that stops the run, from valid or the sensor tag
.model toval dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* RUN
* The run stops at the end of its last conversion, when done_a rises. Printed every 0.5 us up to tstop:
* for one sensor 2 ms (reset, the wake-up wait of 140 us and 10 periods of up to about 150 us), for two
* sensors 3.5 ms.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(TICK) v(SEL) v(rst_b) i(Vdda) v(done_a)
stop when v(done_a) > 0.5
tran 5e-7 $&tstop 0 $&tmax
wrdata run.txt v(TICK) v(SEL) v(rst_b) i(Vdda)
eprvcd d_en_a d_sel_ntc d_valid d_stall d_ovf d_en2_a d_ssel d_sensor
+ d_np15 d_np14 d_np13 d_np12 d_np11 d_np10 d_np9 d_np8 d_np7 d_np6 d_np5 d_np4 d_np3 d_np2 d_np1 d_np0
+ d_nn15 d_nn14 d_nn13 d_nn12 d_nn11 d_nn10 d_nn9 d_nn8 d_nn7 d_nn6 d_nn5 d_nn4 d_nn3 d_nn2 d_nn1 d_nn0 > run.vcd
quit
.endc
.end
