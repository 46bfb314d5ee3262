Well bias start-up after supply ramps of 1 us and 100 us, fbb code 15
.param ramp=1u

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
.include ../spice/body_bias.spice
.include output_network.spice

* SUPPLIES
* The code drivers ramp with the macro, and the reference is present from the start.
vsupply vsupply 0 pwl(0 0 {ramp} {vdd})
rsupply vsupply vdd 0.2
vbench vbench 0 pwl(0 0 {ramp} {vdd})
vreference vref_source 0 {vref}
rreference vref_source vref 100

* CODE INPUTS
xdrive0 vbench 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
xdrive1 vbench 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
xdrive2 vbench 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
xdrive3 vbench 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2
xdrive_en vbench 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* BODY BIAS
xbody vref fbb0 fbb1 fbb2 fbb3 vpw vpw vnw vnw vdd 0 body_bias

* WELL LOAD
* LO stopped and held low behind its 50 ohm source, every slice enabled
vlo lo_source 0 0
rlo lo_source lo 50
xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 vpw vnw slice_array_loaded wires=0
xnetwork rf_out load 0 output_network

.save v(vdd) v(vpw) v(vnw) @m.xbody.xbias.xunit.msky130_fd_pr__pfet_01v8[id] @r.xbody.xbias.xdegen.rbody[i]

.control
set num_threads=1

* FAST RAMP
alterparam ramp=1u
reset
tran 2n 9u 0 20n
* The diode and resistor branches of the beta multiplier, read as device currents
let bias_branches = abs(@m.xbody.xbias.xunit.msky130_fd_pr__pfet_01v8[id]) + abs(@r.xbody.xbias.xdegen.rbody[i])
meas tran bias_final_fast avg bias_branches from=8.5u to=9u
let distance = abs(bias_branches/bias_final_fast - 1)
meas tran pwell_peak_fast max v(vpw) from=0 to=9u
let nwell_forward = v(vdd) - v(vnw)
meas tran nwell_peak_fast max nwell_forward from=0 to=9u
meas tran enter_fast when distance=0.05 cross=last

* SLOW RAMP
alterparam ramp=100u
reset
tran 20n 108u 0 100n
let bias_branches = abs(@m.xbody.xbias.xunit.msky130_fd_pr__pfet_01v8[id]) + abs(@r.xbody.xbias.xdegen.rbody[i])
meas tran bias_final_slow avg bias_branches from=107.5u to=108u
let distance = abs(bias_branches/bias_final_slow - 1)
meas tran pwell_peak_slow max v(vpw) from=0 to=108u
let nwell_forward = v(vdd) - v(vnw)
meas tran nwell_peak_slow max nwell_forward from=0 to=108u
meas tran enter_slow when distance=0.05 cross=last

* BOTH RAMPS
let ramp_us = vector(2)
let ramp_us[0] = 1e6*(tran1.enter_fast - 1u)
let ramp_us[1] = 1e6*(enter_slow - 100u)
let bias_final = vector(2)
let bias_final[0] = tran1.bias_final_fast
let bias_final[1] = bias_final_slow
let pwell_peak = vector(2)
let pwell_peak[0] = tran1.pwell_peak_fast
let pwell_peak[1] = pwell_peak_slow
let nwell_peak = vector(2)
let nwell_peak[0] = tran1.nwell_peak_fast
let nwell_peak[1] = nwell_peak_slow
.include startup_worst.inc
.endc
.end
