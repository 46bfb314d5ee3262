* WORST OF THE TWO RAMPS
* Each pair holds the figure of the 1 us ramp, then that of the 100 us ramp. A bias that is
* within 5% before its ramp ends counts as started at once.
let ramp_us = (ramp_us + abs(ramp_us))/2
let bias_fast_ramp_us = ramp_us[0]
let bias_slow_ramp_us = ramp_us[1]
let bias_us = vecmax(ramp_us)
print bias_fast_ramp_us bias_slow_ramp_us bias_us

* The lower current is reported, so a ramp that leaves the bias unstarted shows.
let bias_ua = 1e6*vecmin(bias_final)
print bias_ua

let pwell_peak_v = vecmax(pwell_peak)
let nwell_peak_v = vecmax(nwell_peak)
print pwell_peak_v nwell_peak_v
