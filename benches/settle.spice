Well buffer settling after fbb code steps 1 to 15, 15 to 1 and 0 to 15

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
.include output_network.spice

* SUPPLIES
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.2
vbench vbench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

* CODE INPUTS
* Code 1 until 0.5 us, 15 until 5.5 us, 1 until 10.5 us, 0 until 13.5 us, then 15.
vlow low_source 0 pwl(0 {vdd} 10.5u {vdd} 10.501u 0 13.5u 0 13.501u {vdd})
vhigh high_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 5.5u {vdd} 5.501u 0 13.5u 0 13.501u {vdd})
xdrive0 low_source 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
xdrive1 high_source 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
xdrive2 high_source 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
xdrive3 high_source 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2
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

.tran 2n 18.5u 0 20n
.save v(vpw) v(vnw) v(vdac) v(vdd) i(vbias_meter)

.control
set num_threads=1
run

* FINAL VALUES
* Each step is judged against the mean of the last 0.2 us before the next one.
meas tran pwell_final1 avg v(vpw) from=5.3u to=5.5u
meas tran pwell_final2 avg v(vpw) from=10.3u to=10.5u
meas tran pwell_final3 avg v(vpw) from=18.3u to=18.5u
meas tran nwell_final1 avg v(vnw) from=5.3u to=5.5u
meas tran nwell_final2 avg v(vnw) from=10.3u to=10.5u
meas tran nwell_final3 avg v(vnw) from=18.3u to=18.5u

* SETTLING
let pwell_distance1 = abs(v(vpw) - pwell_final1)
let pwell_distance2 = abs(v(vpw) - pwell_final2)
let pwell_distance3 = abs(v(vpw) - pwell_final3)
let nwell_distance1 = abs(v(vnw) - nwell_final1)
let nwell_distance2 = abs(v(vnw) - nwell_final2)
let nwell_distance3 = abs(v(vnw) - nwell_final3)
meas tran pwell_enter1 when pwell_distance1=5m cross=last from=0.5u to=5.5u
meas tran pwell_enter2 when pwell_distance2=5m cross=last from=5.5u to=10.5u
meas tran pwell_enter3 when pwell_distance3=5m cross=last from=13.5u to=18.5u
meas tran nwell_enter1 when nwell_distance1=5m cross=last from=0.5u to=5.5u
meas tran nwell_enter2 when nwell_distance2=5m cross=last from=5.5u to=10.5u
meas tran nwell_enter3 when nwell_distance3=5m cross=last from=13.5u to=18.5u
let pwell_up_us = 1e6*(pwell_enter1 - 0.5u)
let pwell_down_us = 1e6*(pwell_enter2 - 5.5u)
let pwell_start_us = 1e6*(pwell_enter3 - 13.5u)
let nwell_up_us = 1e6*(nwell_enter1 - 0.5u)
let nwell_down_us = 1e6*(nwell_enter2 - 5.5u)
let nwell_start_us = 1e6*(nwell_enter3 - 13.5u)
let pwell_us = pwell_up_us
if pwell_down_us > pwell_us
  let pwell_us = pwell_down_us
end
if pwell_start_us > pwell_us
  let pwell_us = pwell_start_us
end
let nwell_us = nwell_up_us
if nwell_down_us > nwell_us
  let nwell_us = nwell_down_us
end
if nwell_start_us > nwell_us
  let nwell_us = nwell_start_us
end

* STATIC ERROR
* The signed error of largest size over the three step ends
meas tran dac_final1 avg v(vdac) from=5.3u to=5.5u
meas tran dac_final2 avg v(vdac) from=10.3u to=10.5u
meas tran dac_final3 avg v(vdac) from=18.3u to=18.5u
meas tran vdd_final1 avg v(vdd) from=5.3u to=5.5u
meas tran vdd_final2 avg v(vdd) from=10.3u to=10.5u
meas tran vdd_final3 avg v(vdd) from=18.3u to=18.5u
let pwell_error1 = 1e3*(pwell_final1 - dac_final1)
let pwell_error2 = 1e3*(pwell_final2 - dac_final2)
let pwell_error3 = 1e3*(pwell_final3 - dac_final3)
let nwell_error1 = 1e3*(nwell_final1 - vdd_final1 + dac_final1)
let nwell_error2 = 1e3*(nwell_final2 - vdd_final2 + dac_final2)
let nwell_error3 = 1e3*(nwell_final3 - vdd_final3 + dac_final3)
let pwell_error_mv = pwell_error1
if abs(pwell_error2) > abs(pwell_error_mv)
  let pwell_error_mv = pwell_error2
end
if abs(pwell_error3) > abs(pwell_error_mv)
  let pwell_error_mv = pwell_error3
end
let nwell_error_mv = nwell_error1
if abs(nwell_error2) > abs(nwell_error_mv)
  let nwell_error_mv = nwell_error2
end
if abs(nwell_error3) > abs(nwell_error_mv)
  let nwell_error_mv = nwell_error3
end

* BIAS CURRENT
meas tran bias_final avg i(vbias_meter) from=18.3u to=18.5u
let bias_ua = 1e6*bias_final

print pwell_up_us pwell_down_us pwell_start_us nwell_up_us nwell_down_us nwell_start_us
print pwell_us nwell_us pwell_error_mv nwell_error_mv bias_ua
.endc
.end
