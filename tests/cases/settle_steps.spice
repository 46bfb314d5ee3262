Settle measure on piecewise-linear wells

vsupply vdd 0 1.8
vdac reference 0 pwl(@DAC@)
vpwell vpw 0 pwl(@PWELL@)
vnwell vnw 0 pwl(@NWELL@)
rdac reference 0 1meg
rpwell vpw 0 1meg
rnwell vnw 0 1meg
rsupply vdd 0 1meg

.tran 5n 16u 0 5n

.control
set num_threads=1
run
compose step_start values 1u 6u 11u
compose step_stop values 6u 11u 16u
compose step_from_zero values 0 1 1
let pwell = v(vpw)
let nwell = v(vnw)
@DAC_VECTOR@
let supply = v(vdd)
.include $ROOT/benches/settle_measure.inc
.endc
.end
