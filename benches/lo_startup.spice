LO buffer start-up from a supply ramp into the 31 enabled slices
.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../benches/output_network.spice
.param lo_dbm=0
* The output network writes its losses with pi, which ngspice's hsa mode leaves undefined.
.param pi=3.141592653589793
.option num_threads=1

* SUPPLIES
Vsupply supply 0 pwl(0 0 20n {vdd})
Rsupply supply vdd 0.2
Vlogic logic 0 {vdd}

* LO SOURCE
Vlo lo_source 0 sin(0 {sqrt(8*50*1e-3*pwr(10,lo_dbm/10))} 2.44e9)
Rlo lo_source lo_in 50

* ENABLES HELD HIGH
* Every slice is enabled, so each LO input carries its full Miller load.
Venable enable_source 0 {vdd}
Xenable enable_source 0 0 logic logic en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* Wells sit on their rails, as at body-bias code 0.
Xbuffer lo_in lo vdd 0 lo_buffer
Xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 0 vdd slice_array_loaded wires=0
Xnetwork rf_out load 0 output_network

.control
set num_threads=1
save v(lo) v(logic)
tran 5p 220n 0 10p
linearize v(lo) v(logic)

let period = 1/2.44e9
.include lo_measure.inc
.endc
