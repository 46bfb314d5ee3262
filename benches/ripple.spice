* ripple: n-well and p-well ripple at full code, body-bias code 15, LO line from a pulse source
.param period=409.836065p
.param edge=50p

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
.include ../spice/body_bias.spice
.include output_network.spice

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vbench vbench 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100

* LO LINE
* The line idles low until 0.2 ns, so the operating point holds the wells settled at code 15
* with every plate low.
Vlo lo_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2 - edge} {period})
Rlo lo_src lo 50

* ENABLES AND BODY-BIAS CODE
Vone one_src 0 {vdd}
Xben one_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xbf0 one_src 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
Xbf1 one_src 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
Xbf2 one_src 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
Xbf3 one_src 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2

* ARRAY, BODY BIAS AND OUTPUT NETWORK
Xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 vpw vnw slice_array_loaded wires=0
Xbody vref fbb0 fbb1 fbb2 fbb3 vpw vpw vnw vnw vdd 0 body_bias
Xnet rf_out load 0 output_network

.option klu
.option num_threads=1
.tran 5p 10n 0 5p
.save v(vdd) v(vpw) v(vnw)

.control
set num_threads=1
run

* EIGHT PERIODS AFTER SIXTEEN
* The wells' mean moves over microseconds, far slower than this window, so the spread is the ripple.
let start = 16*409.836065e-12
let stop = 24*409.836065e-12
meas tran vnw_max max v(vnw) from=$&start to=$&stop
meas tran vnw_min min v(vnw) from=$&start to=$&stop
meas tran vpw_max max v(vpw) from=$&start to=$&stop
meas tran vpw_min min v(vpw) from=$&start to=$&stop
let vnw_ripple_mv = 1e3*(vnw_max - vnw_min)
let vpw_ripple_mv = 1e3*(vpw_max - vpw_min)
let vnw_drop_mv = 1e3*(v(vdd)[length(v(vdd))-1] - 0.5*(vnw_max + vnw_min))
let vpw_mean_mv = 500*(vpw_max + vpw_min)
print vnw_ripple_mv vpw_ripple_mv vnw_drop_mv vpw_mean_mv
.endc
.end
