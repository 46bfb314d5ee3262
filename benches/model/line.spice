* model: slice array alone at full code, LO from a pulse source, wells from the bench
.include "@HEADER@"
@CONDITIONS@
.include "@NETLIST@"
.include "@ROOT@/spice/slice_array_loaded.spice"
.option num_threads=1 klu
.param vbb=@VBB@
.param period=409.836065p
.param edge=50p

* SUPPLIES AND WELLS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vbench vbench 0 {vdd}
Vpw vpw_src 0 {vbb}
Rpw vpw_src vpw 100
Vnw vnw_src 0 {vdd-vbb}
Rnw vnw_src vnw 100

* LO LINE
* The source resistance stands in for the last stage of the LO buffer.
Vlo lo_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Rlo lo_src lo 50

* ENABLES
Vone one_src 0 {vdd}
Xben one_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* ARRAY, RF_OUT UNLOADED
* The resistor only gives rf_out a DC path, as in the core run.
Xdut lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 vpw vnw slice_array_loaded wires=0
Rdc rf_out 0 1meg

.tran 5p @END@
.save v(xdut.xarray.b0) v(xdut.xarray.b1) v(xdut.xarray.b2) v(xdut.xarray.b3) v(xdut.xarray.b4) v(xdut.xarray.b5) v(xdut.xarray.b6) v(xdut.xarray.b7) v(xdut.xarray.b8) v(xdut.xarray.b9) v(xdut.xarray.b10) v(xdut.xarray.b11) v(xdut.xarray.b12) v(xdut.xarray.b13) v(xdut.xarray.b14) v(xdut.xarray.b15) v(xdut.xarray.b16) v(xdut.xarray.b17) v(xdut.xarray.b18) v(xdut.xarray.b19) v(xdut.xarray.b20) v(xdut.xarray.b21) v(xdut.xarray.b22) v(xdut.xarray.b23) v(xdut.xarray.b24) v(xdut.xarray.b25) v(xdut.xarray.b26) v(xdut.xarray.b27) v(xdut.xarray.b28) v(xdut.xarray.b29) v(xdut.xarray.b30)

.control
set num_threads=1
run

* BOTTOM-PLATE FUNDAMENTALS
let lo_cos = cos(2*pi*2.44e9*time)
let lo_sin = sin(2*pi*2.44e9*time)
let plate = v(xdut.xarray.b0)*lo_cos
meas tran plate0_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b0)*lo_sin
meas tran plate0_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b1)*lo_cos
meas tran plate1_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b1)*lo_sin
meas tran plate1_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b2)*lo_cos
meas tran plate2_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b2)*lo_sin
meas tran plate2_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b3)*lo_cos
meas tran plate3_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b3)*lo_sin
meas tran plate3_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b4)*lo_cos
meas tran plate4_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b4)*lo_sin
meas tran plate4_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b5)*lo_cos
meas tran plate5_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b5)*lo_sin
meas tran plate5_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b6)*lo_cos
meas tran plate6_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b6)*lo_sin
meas tran plate6_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b7)*lo_cos
meas tran plate7_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b7)*lo_sin
meas tran plate7_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b8)*lo_cos
meas tran plate8_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b8)*lo_sin
meas tran plate8_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b9)*lo_cos
meas tran plate9_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b9)*lo_sin
meas tran plate9_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b10)*lo_cos
meas tran plate10_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b10)*lo_sin
meas tran plate10_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b11)*lo_cos
meas tran plate11_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b11)*lo_sin
meas tran plate11_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b12)*lo_cos
meas tran plate12_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b12)*lo_sin
meas tran plate12_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b13)*lo_cos
meas tran plate13_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b13)*lo_sin
meas tran plate13_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b14)*lo_cos
meas tran plate14_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b14)*lo_sin
meas tran plate14_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b15)*lo_cos
meas tran plate15_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b15)*lo_sin
meas tran plate15_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b16)*lo_cos
meas tran plate16_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b16)*lo_sin
meas tran plate16_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b17)*lo_cos
meas tran plate17_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b17)*lo_sin
meas tran plate17_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b18)*lo_cos
meas tran plate18_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b18)*lo_sin
meas tran plate18_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b19)*lo_cos
meas tran plate19_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b19)*lo_sin
meas tran plate19_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b20)*lo_cos
meas tran plate20_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b20)*lo_sin
meas tran plate20_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b21)*lo_cos
meas tran plate21_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b21)*lo_sin
meas tran plate21_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b22)*lo_cos
meas tran plate22_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b22)*lo_sin
meas tran plate22_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b23)*lo_cos
meas tran plate23_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b23)*lo_sin
meas tran plate23_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b24)*lo_cos
meas tran plate24_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b24)*lo_sin
meas tran plate24_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b25)*lo_cos
meas tran plate25_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b25)*lo_sin
meas tran plate25_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b26)*lo_cos
meas tran plate26_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b26)*lo_sin
meas tran plate26_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b27)*lo_cos
meas tran plate27_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b27)*lo_sin
meas tran plate27_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b28)*lo_cos
meas tran plate28_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b28)*lo_sin
meas tran plate28_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b29)*lo_cos
meas tran plate29_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b29)*lo_sin
meas tran plate29_q integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b30)*lo_cos
meas tran plate30_i integ plate from=@START@ to=@STOP@
let plate = v(xdut.xarray.b30)*lo_sin
meas tran plate30_q integ plate from=@START@ to=@STOP@
.endc
.end
