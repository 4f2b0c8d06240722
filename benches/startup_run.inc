* STEP CONTROL AND RUN OF THE STARTUP DECKS
* Each start-up copy runs in its own deck: together the four shared every copy's short steps and rejected
* steps, and took four times the time of the four alone (doc/ci_time.md).
* The core's turn-on grows about e-fold in 12 ns. With the default trtol, steps of 20 ns were accepted
* through it and ngspice then stopped with 'timestep too small'; trtol=1 shortens the steps at the edge only.
* The 10 ns print step sets the first step to 1 ns: a first step of 20 ns stopped the same way at the release
* of a dead copy (fast_hot, sample 1). On the drawn core the start-up's edges also need a charge tolerance
* below the default, for the inner nodes of series stacks that hold a fraction of a femtofarad: without it
* 1 of 18 runs stopped. 1e-15 C is enough, and 1e-16 C, which the deck had, took half as many steps again.
* Away from the edges, steps of 500 ns read the same t95 within 0.07 us as steps of 20 ns (doc/failures.md).
* Once let go, the dead copy's SN reset takes SN through SUE's threshold within about 0.2 us, while nothing else
* moves and the steps are still doubling. A step of 50 to 100 ns across SUE's switch did not converge, nor did
* any shorter retry. vstep's corners, 20 ns apart over the first microsecond, keep the steps there below 20 ns.
vstep step 0 pulse(0 1 0 20n 20n 20n 80n 12)
rstep step 0 1meg
.option trtol=1 chgtol=1e-15

* RUN AND T95
* t95 is read from the case's own start, t0 of its deck: 0 for the ramp and the dead copy, EN's rise at 1 us,
* the dip's return at 41 us. It is printed only where the current has settled: above 10 nA and within 1 %
* between 90 to 95 us and 95 to 100 us.
.control
* ngspice's transient operating point runs in 10 ns steps, as in the sense and testmux decks: in its 100 ns
* steps the dead copy's nodes went to NaN and it stopped, with the holds as without them
optran 1 1 1 10n 300u 20u
save i(vic)
* a failed measure keeps the value it had: every one starts at a value that the check below refuses
let i_end = -1
let i_before = -1
let t_x = -1
tran 10n 100u 0 500n
meas tran i_end avg i(vic) from=95u to=100u
meas tran i_before avg i(vic) from=90u to=95u
let e = abs(i(vic)/i_end - 1)
meas tran t_x when e=0.05 cross=LAST
if i_end > 10e-9 & abs(i_before/i_end - 1) < 0.01 & t_x > t0
  let t95_us = (t_x - t0)*1e6
  print t95_us
  let i_final_na = i_end*1e9
  print i_final_na
else
  echo "t95_us = failed"
end
.endc
