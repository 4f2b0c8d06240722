* STEP CONTROL OF THE STARTUP DECKS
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
