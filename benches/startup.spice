Well bias start-up after supply ramps of 1 us and 100 us, fbb code 15
.param ramp=1u

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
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
xdac vref fbb0 fbb1 fbb2 fbb3 vdac fbb_on vdd 0 fbb_dac
vbias_meter vdd bias_supply 0
xbias fbb_on vbp bias_supply 0 well_bias
xbuffer_p vdac vpw vpw vbp fbb_on vdd 0 well_buffer_p
xbuffer_n vpw vnw vnw vbp fbb_on vdd 0 well_buffer_n

* WELL LOAD
* LO stopped and held low behind its 50 ohm source, every slice enabled
vlo lo_source 0 0
rlo lo_source lo 50
xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 vpw vnw slice_array_loaded
xnetwork rf_out load 0 output_network

.save v(vdd) v(vpw) v(vnw) i(vbias_meter)

.control
set num_threads=1

* FAST RAMP
alterparam ramp=1u
reset
tran 2n 9u 0 20n
meas tran bias_final_fast avg i(vbias_meter) from=8.5u to=9u
let distance = abs(i(vbias_meter)/bias_final_fast - 1)
meas tran enter_fast when distance=0.05 cross=last
let bias_fast_ramp_us = 1e6*(enter_fast - 1u)
if bias_fast_ramp_us < 0
  let bias_fast_ramp_us = 0
end

* SLOW RAMP
alterparam ramp=100u
reset
tran 20n 108u 0 100n
meas tran bias_final_slow avg i(vbias_meter) from=107.5u to=108u
let distance = abs(i(vbias_meter)/bias_final_slow - 1)
meas tran enter_slow when distance=0.05 cross=last
let bias_slow_ramp_us = 1e6*(enter_slow - 100u)
if bias_slow_ramp_us < 0
  let bias_slow_ramp_us = 0
end

* FINAL CURRENT
* The lower of the two is reported, so a ramp that leaves the bias unstarted shows.
let bias_final_fast = tran1.bias_final_fast
let bias_ua = 1e6*bias_final_fast
if bias_final_slow < bias_final_fast
  let bias_ua = 1e6*bias_final_slow
end
print bias_ua

* WORST START-UP TIME
let bias_fast_ramp_us = tran1.bias_fast_ramp_us
let bias_us = bias_fast_ramp_us
if bias_slow_ramp_us > bias_us
  let bias_us = bias_slow_ramp_us
end
print bias_fast_ramp_us bias_slow_ramp_us bias_us
.endc
.end
