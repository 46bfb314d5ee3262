* slice: one slice of the extracted array on its share of the output network, LO line replayed
.include "@HEADER@"
.include "@CUT@"
.include "@ROOT@/benches/output_network.spice"
.option num_threads=1 klu
.param slices=31

* SUPPLIES
* Each source resistance is the macro's, times 31.
Vsup vsup 0 {vdd}
Rsup vsup vdd {0.2*slices}
Vbench vbench 0 {vdd}
Ren vbench en 1k

* WELLS AT BODY-BIAS CODE 15
* The slice's share of the well decoupling carries its switching current, and the resistors
* stand for the buffers and the tap straps.
Vpw vpw_src 0 {vref}
Rpw vpw_src vpw 1k
Cpw vpw 0 {10.1p/slices}
Vnw vnw_src vsup {-vref}
Rnw vnw_src vnw 1k
Cnw vnw vdd {19.2p/slices}

* LO LINE
* The waveform that the whole macro drove on its line at this corner. The resistor stands for
* the line's wire between the driver and the slice.
Aline %vd([line 0]) line_file
.model line_file filesource (file="@LINE@" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Rline line lo 10

* SLICE AND ITS SHARE OF THE OUTPUT NETWORK
Xslice lo en out rf_out vdd 0 vpw vnw slice_cut
Xnet rf_out load 0 output_network share={slices}

* The carrier's windows, on the same time base as the recorded line.
.tran 5p 46.75n 0 5p
.save v(load) v(vsup) i(vsup) v(vdd) v(out) v(lo)

.control
set num_threads=1
run
let load = v(load)
let supply_power = -31*v(vsup)*i(vsup)
let half = v(vdd)[length(v(vdd))-1]/2
let plate_end = v(out)
let plate_centre = v(out)
.include @ROOT@/benches/carrier_measure.inc

* PLATE AND LINE
let plate_i = v(out)*cos(2*pi*2.44e9*time)
let plate_q = v(out)*sin(2*pi*2.44e9*time)
meas tran plate_is integ plate_i from=$&steady_start to=$&steady_stop
meas tran plate_qs integ plate_q from=$&steady_start to=$&steady_stop
let plate_v = 2*sqrt(plate_is^2 + plate_qs^2)/(8*period)
let line_half = v(vsup)[length(v(vsup))-1]/2
let line_high = v(lo) gt line_half
meas tran line_high_s integ line_high from=$&steady_start to=$&steady_stop
let line_duty_pct = 100*line_high_s/(8*period)
let duty_pct = duty_centre_pct
let slice_mw = supply_mw/31
print plate_v duty_pct slice_mw line_duty_pct
.endc
.end
