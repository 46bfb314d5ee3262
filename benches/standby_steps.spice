* standby_steps: the macro core without an LO through the settling bench's body-bias code steps

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
.include ../spice/body_bias.spice
.include ../spice/scpa_core.spice
.include output_network.spice
* The output network writes its losses with pi, which ngspice's hsa mode leaves undefined.
.param pi=3.141592653589793

* SUPPLIES
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.2
vbench vbench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

* LO SOURCE AT REST
* The LO buffer holds the array's LO input, as in the macro without an LO.
vlo lo_source 0 0
rlo lo_source lo_in 50

* CODE INPUTS
* The settling bench's steps: code 1 until 0.5 us, 15 until 5.5 us, 1 until 10.5 us, 0 until
* 13.5 us, 15 until 18.5 us, 0 until 21.5 us, then 1. Code 31 enables every slice.
vlow low_source 0 pwl(0 {vdd} 10.5u {vdd} 10.501u 0 13.5u 0 13.501u {vdd} 18.5u {vdd} 18.501u 0 21.5u 0 21.501u {vdd})
vhigh high_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 5.5u {vdd} 5.501u 0 13.5u 0 13.501u {vdd} 18.5u {vdd} 18.501u 0)
xdrive0 low_source 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
xdrive1 high_source 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
xdrive2 high_source 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
xdrive3 high_source 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2
xdrive_en vbench 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xcore vdd 0 lo_in rf_out en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ en en en fbb0 fbb1 fbb2 fbb3 vref scpa_core
xnetwork rf_out load 0 output_network

.control
set num_threads=1
save v(rf_out)
* The run starts from the operating point, and the step's ceiling is the standby bench's.
tran 50p 26.5u 0 0.5n

* OUTPUT SWING
* Over the last 200 ns of each hold after the first. Each hold's swing is printed under the same
* name, so every one is judged.
compose hold_stop values 5.5u 10.5u 13.5u 18.5u 21.5u 26.5u
let k = 0
while k < length(hold_stop)
  let stop = hold_stop[k]
  let head = stop - 0.2u
  meas tran out_max max v(rf_out) from=$&head to=$&stop
  meas tran out_min min v(rf_out) from=$&head to=$&stop
  let out_swing_v = out_max - out_min
  print out_swing_v
  let k = k + 1
end
.endc
.end
