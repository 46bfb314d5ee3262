* trim: whole macro at one amplitude code and one body-bias code
.include "@HEADER@"
@CONDITIONS@
.include "@NETLIST@"
.include "@ROOT@/spice/slice_array.spice"
.include "@ROOT@/spice/slice_array_loaded.spice"
.include "@ROOT@/spice/well_buffer_p.spice"
.include "@ROOT@/spice/well_buffer_n.spice"
.include "@ROOT@/spice/body_bias.spice"
.include "@ROOT@/build/spice/scpa_decoder.spice"
.include "@ROOT@/spice/scpa_core.spice"
.include "@ROOT@/spice/scpa_top.spice"
.include "@ROOT@/benches/output_network.spice"
.option num_threads=1 klu
@SETTINGS@
.param lo_amp={sqrt(0.4*pwr(10, lo_dbm/10))}

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vbench vbench 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100

* LO BEHIND 50 OHMS
Vlo lo_src 0 sin(0 {lo_amp} 2.44e9)
Rlo lo_src lo_in 50

* DIGITAL INPUTS
* The clock stays high after its one edge at 1 ns, so no later edge falls in the window.
Vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd})
Vc0 c0_src 0 {code0*vdd}
Vc1 c1_src 0 {code1*vdd}
Vc2 c2_src 0 {code2*vdd}
Vc3 c3_src 0 {code3*vdd}
Vc4 c4_src 0 {code4*vdd}
Vf0 f0_src 0 {fbb0*vdd}
Vf1 f1_src 0 {fbb1*vdd}
Vf2 f2_src 0 {fbb2*vdd}
Vf3 f3_src 0 {fbb3*vdd}
Xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbc0 c0_src 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_2
Xbc1 c1_src 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_2
Xbc2 c2_src 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_2
Xbc3 c3_src 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_2
Xbc4 c4_src 0 0 vbench vbench code4 sky130_fd_sc_hd__buf_2
Xbf0 f0_src 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
Xbf1 f1_src 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
Xbf2 f2_src 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
Xbf3 f3_src 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2

* MACRO AND OUTPUT NETWORK
Xdut vdd 0 lo_in rf_out code0 code1 code2 code3 code4 clk rst_n fbb0 fbb1 fbb2 fbb3 vref scpa_top
Xnet rf_out load 0 output_network

* A 5 ps step keeps the fundamental within 0.01 dB of a 1 ps run, and KLU halves the run time.
.tran 5p @END@
.save v(load) v(vdd) i(vsup) v(vref) i(vref)

.control
set num_threads=1
run

* FUNDAMENTAL INTO THE LOAD
let load_i = v(load)*cos(2*pi*2.44e9*time)
let load_q = v(load)*sin(2*pi*2.44e9*time)
meas tran fund_i integ load_i from=@START@ to=@STOP@
meas tran fund_q integ load_q from=@START@ to=@STOP@

* SUPPLY POWER
* The decoder leaks in this window too and is counted again in its own run. The breakdown prints
* that leakage as decoder_window_mw, which is under a microwatt.
let p_vdd = -v(vdd)*i(vsup)
let p_vref = -v(vref)*i(vref)
meas tran vdd_j integ p_vdd from=@START@ to=@STOP@
meas tran vref_j integ p_vref from=@START@ to=@STOP@
.endc
.end
