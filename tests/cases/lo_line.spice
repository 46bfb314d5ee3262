LO measure on a piecewise-linear line

vlogic logic 0 1.8
vline lo 0 pwl(@LINE@)
rlogic logic 0 1meg
rline lo 0 1meg

.control
set num_threads=1
save @SAVED@
tran 5p 220n 0 10p
linearize @SAVED@

let period = 1/2.44e9
.include $ROOT/benches/lo_measure.inc
.endc
.end
