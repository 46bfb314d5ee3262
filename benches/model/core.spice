* model: core at one code, each block on a supply of its own, rf_out into the output network
.include "@HEADER@"
@CONDITIONS@
.include "@NETLIST@"
.include "@ROOT@/spice/slice_array_loaded.spice"
.include "@ROOT@/spice/well_buffer_p.spice"
.include "@ROOT@/spice/well_buffer_n.spice"
.include "@ROOT@/spice/body_bias.spice"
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
Vbench vbench 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100

* LO BEHIND 50 OHMS
Vlo lo_src 0 sin(0 {lo_amp} 2.44e9)
Rlo lo_src lo_in 50

* ENABLES AND BODY-BIAS CODE
* Each enable sits on en or off from the start, as after the decoder has loaded the code.
Vone one_src 0 {vdd}
Xben one_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xboff 0 0 0 vbench vbench off sky130_fd_sc_hd__buf_2
Vf0 f0_src 0 {fbb0*vdd}
Vf1 f1_src 0 {fbb1*vdd}
Vf2 f2_src 0 {fbb2*vdd}
Vf3 f3_src 0 {fbb3*vdd}
Xbf0 f0_src 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
Xbf1 f1_src 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
Xbf2 f2_src 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
Xbf3 f3_src 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2

* CORE
Xcore vdd_lo vdd_array vdd_bias 0 lo_in rf_out
+ @ENABLES@
+ fbb0 fbb1 fbb2 fbb3 vref
+ scpa_core_split

* RF_OUT
* The probe reads the power into the output network.
@OUTPUT@

.tran 5p @END@
.save v(vdd_lo) i(vsup_lo) v(vdd_array) i(vsup_array) v(vdd_bias) i(vsup_bias) v(vref) i(vref)
.save v(xcore.lo) @SAVE_OUTPUT@

.save v(xcore.xarr.xarray.b0) v(xcore.xarr.xarray.b1) v(xcore.xarr.xarray.b2) v(xcore.xarr.xarray.b3) v(xcore.xarr.xarray.b4) v(xcore.xarr.xarray.b5) v(xcore.xarr.xarray.b6) v(xcore.xarr.xarray.b7) v(xcore.xarr.xarray.b8) v(xcore.xarr.xarray.b9) v(xcore.xarr.xarray.b10) v(xcore.xarr.xarray.b11) v(xcore.xarr.xarray.b12) v(xcore.xarr.xarray.b13) v(xcore.xarr.xarray.b14) v(xcore.xarr.xarray.b15) v(xcore.xarr.xarray.b16) v(xcore.xarr.xarray.b17) v(xcore.xarr.xarray.b18) v(xcore.xarr.xarray.b19) v(xcore.xarr.xarray.b20) v(xcore.xarr.xarray.b21) v(xcore.xarr.xarray.b22) v(xcore.xarr.xarray.b23) v(xcore.xarr.xarray.b24) v(xcore.xarr.xarray.b25) v(xcore.xarr.xarray.b26) v(xcore.xarr.xarray.b27) v(xcore.xarr.xarray.b28) v(xcore.xarr.xarray.b29) v(xcore.xarr.xarray.b30)

.control
set num_threads=1
run

* BOTTOM-PLATE FUNDAMENTALS
let lo_cos = cos(2*pi*2.44e9*time)
let lo_sin = sin(2*pi*2.44e9*time)
let plate = v(xcore.xarr.xarray.b0)*lo_cos
meas tran plate0_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b0)*lo_sin
meas tran plate0_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b1)*lo_cos
meas tran plate1_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b1)*lo_sin
meas tran plate1_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b2)*lo_cos
meas tran plate2_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b2)*lo_sin
meas tran plate2_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b3)*lo_cos
meas tran plate3_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b3)*lo_sin
meas tran plate3_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b4)*lo_cos
meas tran plate4_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b4)*lo_sin
meas tran plate4_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b5)*lo_cos
meas tran plate5_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b5)*lo_sin
meas tran plate5_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b6)*lo_cos
meas tran plate6_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b6)*lo_sin
meas tran plate6_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b7)*lo_cos
meas tran plate7_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b7)*lo_sin
meas tran plate7_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b8)*lo_cos
meas tran plate8_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b8)*lo_sin
meas tran plate8_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b9)*lo_cos
meas tran plate9_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b9)*lo_sin
meas tran plate9_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b10)*lo_cos
meas tran plate10_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b10)*lo_sin
meas tran plate10_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b11)*lo_cos
meas tran plate11_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b11)*lo_sin
meas tran plate11_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b12)*lo_cos
meas tran plate12_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b12)*lo_sin
meas tran plate12_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b13)*lo_cos
meas tran plate13_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b13)*lo_sin
meas tran plate13_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b14)*lo_cos
meas tran plate14_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b14)*lo_sin
meas tran plate14_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b15)*lo_cos
meas tran plate15_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b15)*lo_sin
meas tran plate15_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b16)*lo_cos
meas tran plate16_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b16)*lo_sin
meas tran plate16_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b17)*lo_cos
meas tran plate17_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b17)*lo_sin
meas tran plate17_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b18)*lo_cos
meas tran plate18_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b18)*lo_sin
meas tran plate18_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b19)*lo_cos
meas tran plate19_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b19)*lo_sin
meas tran plate19_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b20)*lo_cos
meas tran plate20_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b20)*lo_sin
meas tran plate20_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b21)*lo_cos
meas tran plate21_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b21)*lo_sin
meas tran plate21_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b22)*lo_cos
meas tran plate22_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b22)*lo_sin
meas tran plate22_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b23)*lo_cos
meas tran plate23_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b23)*lo_sin
meas tran plate23_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b24)*lo_cos
meas tran plate24_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b24)*lo_sin
meas tran plate24_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b25)*lo_cos
meas tran plate25_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b25)*lo_sin
meas tran plate25_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b26)*lo_cos
meas tran plate26_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b26)*lo_sin
meas tran plate26_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b27)*lo_cos
meas tran plate27_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b27)*lo_sin
meas tran plate27_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b28)*lo_cos
meas tran plate28_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b28)*lo_sin
meas tran plate28_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b29)*lo_cos
meas tran plate29_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b29)*lo_sin
meas tran plate29_q integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b30)*lo_cos
meas tran plate30_i integ plate from=@START@ to=@STOP@
let plate = v(xcore.xarr.xarray.b30)*lo_sin
meas tran plate30_q integ plate from=@START@ to=@STOP@

* POWER BY BLOCK
* The DAC string's power from vref is counted with the body-bias path.
let p_lo = -v(vdd_lo)*i(vsup_lo)
let p_array = -v(vdd_array)*i(vsup_array)
let p_bias = -v(vdd_bias)*i(vsup_bias) - v(vref)*i(vref)
meas tran lo_buffer_j integ p_lo from=@START@ to=@STOP@
meas tran slice_array_j integ p_array from=@START@ to=@STOP@
meas tran bias_j integ p_bias from=@START@ to=@STOP@

* LO LINE DUTY CYCLE
let lo_high = v(xcore.lo) gt 0.5*v(vdd_lo)
meas tran lo_high_s integ lo_high from=@START@ to=@STOP@
@OUTPUT_MEASURES@
.endc
.end
