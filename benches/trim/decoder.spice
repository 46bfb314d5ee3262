* trim: decoder power at 20 MHz, code held at 31, each enable loaded by a slice
.include "@HEADER@"
@CONDITIONS@
.include "@NETLIST@"
.include "@ROOT@/spice/slice_array.spice"
.include "@ROOT@/spice/slice_array_loaded.spice"
.include "@ROOT@/build/spice/scpa_decoder.spice"
.include "@ROOT@/benches/output_network.spice"
.option num_threads=1 klu

* SUPPLIES
* The decoder has a source of its own, and the drivers and the loads run from the bench supply.
Vdec vdec 0 {vdd}
Vbench vbench 0 {vdd}

* DIGITAL INPUTS
Vrst rst_src 0 pwl(0 0 10n 0 10.2n {vdd})
Vclk clk_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
Vone one_src 0 {vdd}
Xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbc0 one_src 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_2
Xbc1 one_src 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_2
Xbc2 one_src 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_2
Xbc3 one_src 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_2
Xbc4 one_src 0 0 vbench vbench code4 sky130_fd_sc_hd__buf_2

* DECODER
Xdec clk rst_n code0 code1 code2 code3 code4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ vdec 0 scpa_decoder

* SLICE LOADS
* LO held low and wells at their rails, so the slices draw nothing but their enable charge.
Xload 0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ rf_out vbench 0 0 vbench slice_array_loaded
Xnet rf_out load 0 output_network

.tran 0.2n @END@
.save v(vdec) i(vdec) v(en0) v(en15) v(en30)

.control
set num_threads=1
run
let p_dec = -v(vdec)*i(vdec)
meas tran decoder_j integ p_dec from=@START@ to=@STOP@
meas tran en0_v find v(en0) at=@STOP@
meas tran en15_v find v(en15) at=@STOP@
meas tran en30_v find v(en30) at=@STOP@
.endc
.end
