# Review table

The project's own table of the findings of "Tacora: design review of the plan" (DR1 to DR8) and of the
cases of the second review of the plan (issue 4, cases 1 and 2). For each: what was built, what shows it
(bench and figure, or run), the figure, the run that made it, and its status.

Runs: **R1** is `bash .ci/run` in a fresh clone of commit bf9b70b with an empty HOME, 2026-12-24, which ran
`signoff run signoff/tacora.toml` (schematic netlists; corners tt, slow_cold, fast_hot). Figures marked *scratch* come from a helper's trial deck outside the project (named in
docs/failures.md); they are not rerun by CI and are listed only until a project bench shows the same.

| Finding | Built | Shown by | Figure | Run | Status |
|---|---|---|---|---|---|
| DR1. Divider headroom is worst at slow, 1.08 V, 70 C | M5 on top in deep weak inversion (4 x W=10 L=3, if5 ~0.02), 11 bottom units, G ~14,600 | sense bench at slow_cold: its sweep reaches 70 C at 1.08 V (ptat_nonlin_c, level_v); the divider gate from a scratch operating point at ss, 1.08 V, 70 C | nonlinearity 0.044 to 0.070 C, levels up to 0.717 V at slow_cold; VGD 0.83 V, 0.25 V left for the cascoded source (MP5 0.12 V, MC5 0.14 V) | R1; scratch | met; the crossing runs outside CI are on the pending list (crossings) |
| DR2. Start-up can stay at zero current | sense node SN with a leakage sink and a 0.1 pF MIM timer; injection into G1 (the pair's diode node) and into VGD; the mirror gate and the cascode bias pulled low; release once the cascoded I/5 output lifts SN | startup bench, both runs, every corner, 0 and 70 C (t95_us) | worst 14.0 us (limit 100 us), ramp run at slow_cold, 70 C; 12.3 us at fast_hot, 12.9 us at tt | R1 | met |
| DR3. The levels move with stray current into the core | every start-up path off with V_GS < 0, or with its middle node held at VDDA; NMOS cascode on M2 for the supply | core bench: startup_res_pa at fast, 1.32 V, 70 C; i_supply_pct; sense bench: vptat_supply_mv | stray 12.6 pA (limit 50 pA); core current moves 0.38 to 0.53 % from 1.08 to 1.32 V (plan 0.13 %); VPTAT 0.87 to 1.12 mV | R1 | stray met; the current's supply change is over the plan's budget, while the locked supply_shift row is met at 0.22 C |
| DR4. Off switches and the test-current leg leak into VPTAT | ITST cut by MCUT while TEN is low; T-switches of PMOS with their middle node held; the sense bench loads VPTAT and VNTC with the real muxes, the pin at 0 V and at VDDA | sense bench vptat_pin_shift_uv (pin at 0 V and VDDA, TEN low, SEL both ways); testmux bench err_mv; off-path leakage of tacora_tmux in a scratch deck | VPTAT moves 0.08 to 204 uV with the pin and SEL; pin within 0.46 mV; off paths 13.5 pA into a level at fast_hot (scratch) | R1; scratch | met for the rows; a project bench does not yet print the leakage of each off path |
| DR5. Entering test mode disturbs the conversion | break-before-make decode in tacora_tmux (each path's enable waits for the others' gates) | scratch decks of tacora_tmux: the gap at all six TSEL changes | 1.1 to 4.4 ns gap, no overlap, over five corners | scratch | tacora_tmux part built; the sequencer's abort and wait are open (pending: seq_window, rtl_bench) |
| DR6. A stalled or glitched ramp is counted; the span can wrap | spans saturate with a sticky ovf; stall after 2^12 clocks | tests/test_tacora_seq.py (counts on modelled ticks only) | | pytest in R1 | open: the tick-period window and its bench cases come in the logic step (pending: seq_window, rtl_bench) |
| DR7. Quantization at PERIODS = 4 swamps the rows | convert forms every reading from the TICK edge times over the counted periods; it prints count_err_clk | convert bench: count_err_clk, trim_err_c | counts within 0.55 to 0.78 clock of the edge intervals; main_typ 0.345 C, main_corners 0.506 C | R1 | met |
| DR8. Reset-switch leakage differs between phases | two short NMOS in series (W=0.3 L=0.13) | scratch deck of tacora_ramp at fast, 1.32 V, 70 C | 64 and 66 pA at VRAMP 0.55 and 0.65 V, against 282 and 312 pA for one device: 4.5 times less, not the ten the review expected | scratch | open: the model's ramp run (model step) and model_agreement at fast_hot show it |
| Second review, case 1. The start-up bench's worst state helps the core start | the startup bench's second run: VDDA steady, mirror gate and cascode bias released from VDDA, NMOS gates from 0 V; the worse t95 of the two runs is the row's figure | startup bench, t95_dead_us | 5.6 to 7.9 us over the corners, 0 and 70 C | R1 | fixed. The start-up's own sense node starts low there, its DC value with no current; a dead core with SN high would wait for the leakage sink (a few ms at slow, cold), which no bench shows yet |
| Second review, case 2. The counts can be wrong while the edge-time reading is right | convert and shift fail, printing no figures, when a count differs from its edge interval by more than one clock, or valid is low | tests/test_tacora_run.py (counts off by 3 in either phase, valid low); count_err_clk in every run | 0.55 to 0.78 clock in R1 | R1 | fixed |
