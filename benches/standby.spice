* standby: the macro core without an LO after a supply ramp, every slice enabled, at a body-bias code
.param fbb=1
* The four code bits, 1 or 0
.param fbb_b0={fbb - 2*floor(fbb/2)}
.param fbb_b1={floor(fbb/2) - 2*floor(fbb/4)}
.param fbb_b2={floor(fbb/4) - 2*floor(fbb/8)}
.param fbb_b3={floor(fbb/8) - 2*floor(fbb/16)}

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
* Every node starts at 0 V, with no initial condition, and the supply and the drivers' supply
* ramp in 100 ns.
Vsupply supply 0 pwl(0 0 100n {vdd})
Rsupply supply vdd 0.2
Vlogic logic 0 pwl(0 0 100n {vdd})
Vref vref_source 0 pwl(0 0 100n {vref})
Rref vref_source vref 100

* LO SOURCE AT REST
Vlo lo_source 0 0
Rlo lo_source lo_in 50

* CODE INPUTS
* Code 31 enables every slice. Each body-bias bit follows the drivers' supply or stays at 0 V.
Xenable logic 0 0 logic logic en sky130_fd_sc_hd__buf_2
Vbit0 bit0_source 0 pwl(0 0 100n {fbb_b0*vdd})
Vbit1 bit1_source 0 pwl(0 0 100n {fbb_b1*vdd})
Vbit2 bit2_source 0 pwl(0 0 100n {fbb_b2*vdd})
Vbit3 bit3_source 0 pwl(0 0 100n {fbb_b3*vdd})
Xdrive0 bit0_source 0 0 logic logic fbb0 sky130_fd_sc_hd__buf_2
Xdrive1 bit1_source 0 0 logic logic fbb1 sky130_fd_sc_hd__buf_2
Xdrive2 bit2_source 0 0 logic logic fbb2 sky130_fd_sc_hd__buf_2
Xdrive3 bit3_source 0 0 logic logic fbb3 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xcore vdd 0 lo_in rf_out en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ en en en fbb0 fbb1 fbb2 fbb3 vref scpa_core
Xnetwork rf_out load 0 output_network

.control
set num_threads=1
save v(rf_out) v(xcore.lo) v(xcore.vpw) v(xcore.vnw) i(vsupply)
* The last 200 ns of 1.2 us. The array that ran free at about 265 MHz, ringing the output network
* near the carrier at each edge, showed the same 2.09 V swing with a 0.5 ns ceiling on the step as
* with 50 ps, and the run at rest takes a twelfth of the time.
tran 50p 1.2u 0 0.5n
meas tran out_max max v(rf_out) from=1u to=1.2u
meas tran out_min min v(rf_out) from=1u to=1.2u
meas tran line_max max v(xcore.lo) from=1u to=1.2u
meas tran line_min min v(xcore.lo) from=1u to=1.2u
meas tran pwell_max max v(xcore.vpw) from=1u to=1.2u
meas tran pwell_min min v(xcore.vpw) from=1u to=1.2u
meas tran supply_a avg i(vsupply) from=1u to=1.2u
let out_swing_v = out_max - out_min
let line_swing_v = line_max - line_min
let pwell_swing_mv = 1e3*(pwell_max - pwell_min)
let standby_ua = -1e6*supply_a
print out_swing_v line_swing_v pwell_swing_mv standby_ua
.endc
.end
