* trim: power by block, each block on a supply of its own
.include "@HEADER@"
@CONDITIONS@
.include "@NETLIST@"
.include "@ROOT@/spice/slice_array.spice"
.include "@ROOT@/spice/slice_array_loaded.spice"
.include "@ROOT@/spice/well_buffer_p.spice"
.include "@ROOT@/spice/well_buffer_n.spice"
.include "@ROOT@/spice/body_bias.spice"
.include "@ROOT@/build/spice/scpa_decoder.spice"
.include "@SPLIT_CORE@"
.include "@ROOT@/benches/output_network.spice"
.option num_threads=1 klu
@SETTINGS@
.param lo_amp={sqrt(0.4*pwr(10, lo_dbm/10))}

* SUPPLIES
Vsup_lo vsup_lo 0 {vdd}
Rsup_lo vsup_lo vdd_lo 0.2
Vsup_array vsup_array 0 {vdd}
Rsup_array vsup_array vdd_array 0.2
Vsup_bias vsup_bias 0 {vdd}
Rsup_bias vsup_bias vdd_bias 0.2
Vsup_dec vsup_dec 0 {vdd}
Rsup_dec vsup_dec vdd_dec 0.2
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
* The core is the top level's own, with each block's vdd pin moved to the supply of its group.
Xdec clk rst_n code0 code1 code2 code3 code4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ vdd_dec 0 scpa_decoder
Xcore vdd_lo vdd_array vdd_bias 0 lo_in rf_out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 fbb0 fbb1 fbb2 fbb3 vref
+ scpa_core_split
Xnet rf_out load 0 output_network

* A 5 ps step keeps the fundamental within 0.01 dB of a 1 ps run, and KLU halves the run time.
.tran 5p @END@
.save v(vdd_lo) i(vsup_lo) v(vdd_array) i(vsup_array) v(vdd_bias) i(vsup_bias) v(vdd_dec) i(vsup_dec) v(vref) i(vref)

.control
set num_threads=1
run

* POWER BY BLOCK
* The DAC string's power from vref is counted with the body-bias path.
let p_lo = -v(vdd_lo)*i(vsup_lo)
let p_array = -v(vdd_array)*i(vsup_array)
let p_bias = -v(vdd_bias)*i(vsup_bias) - v(vref)*i(vref)
let p_dec = -v(vdd_dec)*i(vsup_dec)
meas tran lo_buffer_j integ p_lo from=@START@ to=@STOP@
meas tran slice_array_j integ p_array from=@START@ to=@STOP@
meas tran bias_j integ p_bias from=@START@ to=@STOP@
meas tran decoder_window_j integ p_dec from=@START@ to=@STOP@
.endc
.end
