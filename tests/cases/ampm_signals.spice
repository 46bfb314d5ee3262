AM-PM measure on known signals

* The load's phase steps from hold to hold, in degrees for window 0 (code 31), windows 1 to 30
* (codes 30 to 1) and window 31 (code 31 again), and its amplitude halves at code 1.
.param first=4n hold=4n
.csparam first={first}
.csparam hold={hold}
vamplitude amplitude 0 pwl(@AMPLITUDE@)
vphase phase 0 pwl(@PHASE@)
bload out 0 v = v(amplitude)*sin(2*3.141592653589793*2.44e9*time + 3.141592653589793/180*v(phase))
rload out 0 1meg
ramplitude amplitude 0 1meg
rphase phase 0 1meg

.control
set num_threads=1
tran 1p 128n 0 1p
@LOAD@
.include $ROOT/benches/ampm_measure.inc
.endc
.end
