Idle of the LO buffer and the 31 enabled slices without an LO, after a supply ramp
.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../benches/output_network.spice
* The output network writes its losses with pi, which ngspice's hsa mode leaves undefined.
.param pi=3.141592653589793
.option num_threads=1

* SUPPLIES
* The run starts from every node at 0 V, with no initial condition, and ramps the supply in 100 ns.
Vsupply supply 0 pwl(0 0 100n {vdd})
Rsupply supply vdd 0.2
Vlogic logic 0 pwl(0 0 100n {vdd})

* LO SOURCE AT REST
Vlo lo_source 0 0
Rlo lo_source lo_in 50

* ENABLES HELD HIGH
* Code 31 enables every slice, so the line sees its full load.
Xenable logic 0 0 logic logic en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* Wells sit on their rails, as at body-bias code 0.
Xbuffer lo_in lo vdd 0 lo_buffer
Xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 0 vdd slice_array_loaded wires=0
Xnetwork rf_out load 0 output_network

.control
set num_threads=1
save v(lo) i(vsupply)
* The last 200 ns of 1.2 us. A chain that runs free shows as a line swing, and its current
* and the idle current are read from the same transient.
tran 50p 1.2u 0 0.5n
meas tran line_max max v(lo) from=1u to=1.2u
meas tran line_min min v(lo) from=1u to=1.2u
meas tran supply_a avg i(vsupply) from=1u to=1.2u
let line_swing_v = line_max - line_min
let idle_ua = -1e6*supply_a
print line_swing_v idle_ua
.endc
.end
