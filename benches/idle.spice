Idle supply current of the LO buffer and the 31 enabled slices without an LO
.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../benches/output_network.spice
* The output network writes its losses with pi, which ngspice's hsa mode leaves undefined.
.param pi=3.141592653589793
.option num_threads=1

* SUPPLIES
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.2
Vlogic logic 0 {vdd}

* LO SOURCE AT REST
Vlo lo_source 0 0
Rlo lo_source lo_in 50

* ENABLES HELD HIGH
* Code 31 enables every slice, so the line sees its full load.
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
save v(lo) i(vsupply)
* A failed operating point would leave the line wherever the solver stopped, so the current is
* taken from a transient that runs long after any start-up.
tran 50p 200n 0 0.5n
meas tran supply_a avg i(vsupply) from=100n to=200n
let idle_ua = -1e6*supply_a
meas tran line_mean avg v(lo) from=100n to=200n
let line_v = line_mean
print idle_ua line_v
.endc
.end
