* array: drawn slice array alone at full code, wells at their rails, LO from a pulse source
.param period=409.836065p
.param edge=50p

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include output_network.spice

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vbench vbench 0 {vdd}

* LO LINE
* The source resistance stands in for the last stage of the LO buffer.
Vlo lo_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2 - edge} {period})
Rlo lo_src lo 50

* ENABLES
Vone one_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
Xben0 one_src 0 0 vbench vbench en0 sky130_fd_sc_hd__buf_2
Xben1 one_src 0 0 vbench vbench en1 sky130_fd_sc_hd__buf_2
Xben2 one_src 0 0 vbench vbench en2 sky130_fd_sc_hd__buf_2
Xben3 one_src 0 0 vbench vbench en3 sky130_fd_sc_hd__buf_2
Xben4 one_src 0 0 vbench vbench en4 sky130_fd_sc_hd__buf_2
Xben5 one_src 0 0 vbench vbench en5 sky130_fd_sc_hd__buf_2
Xben6 one_src 0 0 vbench vbench en6 sky130_fd_sc_hd__buf_2
Xben7 one_src 0 0 vbench vbench en7 sky130_fd_sc_hd__buf_2
Xben8 one_src 0 0 vbench vbench en8 sky130_fd_sc_hd__buf_2
Xben9 one_src 0 0 vbench vbench en9 sky130_fd_sc_hd__buf_2
Xben10 one_src 0 0 vbench vbench en10 sky130_fd_sc_hd__buf_2
Xben11 one_src 0 0 vbench vbench en11 sky130_fd_sc_hd__buf_2
Xben12 one_src 0 0 vbench vbench en12 sky130_fd_sc_hd__buf_2
Xben13 one_src 0 0 vbench vbench en13 sky130_fd_sc_hd__buf_2
Xben14 one_src 0 0 vbench vbench en14 sky130_fd_sc_hd__buf_2
Xben15 one_src 0 0 vbench vbench en15 sky130_fd_sc_hd__buf_2
Xben16 one_src 0 0 vbench vbench en16 sky130_fd_sc_hd__buf_2
Xben17 one_src 0 0 vbench vbench en17 sky130_fd_sc_hd__buf_2
Xben18 one_src 0 0 vbench vbench en18 sky130_fd_sc_hd__buf_2
Xben19 one_src 0 0 vbench vbench en19 sky130_fd_sc_hd__buf_2
Xben20 one_src 0 0 vbench vbench en20 sky130_fd_sc_hd__buf_2
Xben21 one_src 0 0 vbench vbench en21 sky130_fd_sc_hd__buf_2
Xben22 one_src 0 0 vbench vbench en22 sky130_fd_sc_hd__buf_2
Xben23 one_src 0 0 vbench vbench en23 sky130_fd_sc_hd__buf_2
Xben24 one_src 0 0 vbench vbench en24 sky130_fd_sc_hd__buf_2
Xben25 one_src 0 0 vbench vbench en25 sky130_fd_sc_hd__buf_2
Xben26 one_src 0 0 vbench vbench en26 sky130_fd_sc_hd__buf_2
Xben27 one_src 0 0 vbench vbench en27 sky130_fd_sc_hd__buf_2
Xben28 one_src 0 0 vbench vbench en28 sky130_fd_sc_hd__buf_2
Xben29 one_src 0 0 vbench vbench en29 sky130_fd_sc_hd__buf_2
Xben30 one_src 0 0 vbench vbench en30 sky130_fd_sc_hd__buf_2

* ARRAY AND OUTPUT NETWORK
* Body-bias code 0 ties both wells to their rails. The wrapper adds only the well junctions.
Xdut lo en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16
+ en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 rf_out vdd 0 0 vdd
+ slice_array_loaded wires=0
Xnet rf_out load 0 output_network

* The enables rise near 0.3 ns, and the steady window opens over 100 LO periods later.
.option klu
.option num_threads=1
.tran 5p 46.75n 0 5p
.save v(load) v(vsup) i(vsup) v(vdd) v(xdut.xarray.b0) v(xdut.xarray.b15)

.control
set num_threads=1
run
let load = v(load)
let supply_power = -v(vsup)*i(vsup)
let half = v(vdd)[length(v(vdd))-1]/2
let plate_end = v(xdut.xarray.b0)
let plate_centre = v(xdut.xarray.b15)
.include carrier_measure.inc
.endc
.end
