Well buffer settling after fbb code steps 1 to 15, 15 to 1, 0 to 15 and 0 to 1

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
.include ../spice/body_bias.spice
.include output_network.spice

* SUPPLIES
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.2
vbench vbench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

* CODE INPUTS
* Code 1 until 0.5 us, 15 until 5.5 us, 1 until 10.5 us, 0 until 13.5 us, 15 until 18.5 us,
* 0 until 21.5 us, then 1.
vlow low_source 0 pwl(0 {vdd} 10.5u {vdd} 10.501u 0 13.5u 0 13.501u {vdd} 18.5u {vdd} 18.501u 0 21.5u 0 21.501u {vdd})
vhigh high_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 5.5u {vdd} 5.501u 0 13.5u 0 13.501u {vdd} 18.5u {vdd} 18.501u 0)
xdrive0 low_source 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
xdrive1 high_source 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
xdrive2 high_source 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
xdrive3 high_source 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2
xdrive_en vbench 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* BODY BIAS
xbody vref fbb0 fbb1 fbb2 fbb3 vpw vpw vnw vnw vdd 0 body_bias

* WELL LOAD
* LO stopped and held low behind its 50 ohm source, every slice enabled
vlo lo_source 0 0
rlo lo_source lo 50
xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 vpw vnw slice_array_loaded wires=0
xnetwork rf_out load 0 output_network

.tran 2n 26.5u 0 20n
.save v(vpw) v(vnw) v(xbody.vdac) v(vdd) @m.xbody.xbias.xunit.msky130_fd_pr__pfet_01v8[id] @r.xbody.xbias.xdegen.rbody[i]

.control
set num_threads=1
run

* SETTLING, STATIC ERROR AND PEAKS
compose step_start values 0.5u 5.5u 13.5u 21.5u
compose step_stop values 5.5u 10.5u 18.5u 26.5u
compose step_from_zero values 0 0 1 1
let pwell = v(vpw)
let nwell = v(vnw)
let dac = v(xbody.vdac)
let supply = v(vdd)
.include settle_measure.inc

* BIAS CURRENT
* The diode branch and the resistor branch of the beta multiplier, read as device currents
let bias_branches = abs(@m.xbody.xbias.xunit.msky130_fd_pr__pfet_01v8[id]) + abs(@r.xbody.xbias.xdegen.rbody[i])
meas tran bias_final avg bias_branches from=26.3u to=26.5u
let bias_ua = 1e6*bias_final
print bias_ua

* WELL WAVEFORMS
* Written after every measure, on a 20 ns grid of a plot of their own, so that the figures
* stay as they are and the file stays small. doc/plots.py reads it.
let run_stop = time[length(time) - 1]
set run_stop = $&run_stop
set run_plot = $curplot
setplot new
compose time start=0 stop=$run_stop step=20n
let vpw = interpolate({$run_plot}.v(vpw))
let vnw = interpolate({$run_plot}.v(vnw))
let vdd = interpolate({$run_plot}.v(vdd))
set wr_singlescale
set wr_vecnames
wrdata wells.txt vpw vnw vdd
.endc
.end
