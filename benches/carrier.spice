* carrier: whole macro, full code loaded through the decoder, body-bias code 15
.param lo_dbm=0
.param lo_amp={sqrt(0.4*pwr(10, lo_dbm/10))}

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
.include ../spice/body_bias.spice
.include ../build/spice/scpa_decoder.spice
.include ../spice/scpa_core.spice
.include ../spice/scpa_top.spice
.include output_network.spice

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
* Reset is released at 0.5 ns and code 31 is taken on the one clock edge at 1 ns.
Vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd})
Vone one_src 0 {vdd}
Xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbc0 one_src 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_2
Xbc1 one_src 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_2
Xbc2 one_src 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_2
Xbc3 one_src 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_2
Xbc4 one_src 0 0 vbench vbench code4 sky130_fd_sc_hd__buf_2
Xbf0 one_src 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
Xbf1 one_src 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
Xbf2 one_src 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
Xbf3 one_src 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2

* MACRO AND OUTPUT NETWORK
Xdut vdd 0 lo_in rf_out code0 code1 code2 code3 code4 clk rst_n fbb0 fbb1 fbb2 fbb3 vref scpa_top
Xnet rf_out load 0 output_network

* The enables rise at about 1.3 ns, and the steady window opens over 100 LO periods later.
.option klu
.tran 5p 46.75n 0 5p
.save v(load) v(vdd) v(vsup) i(vsup) v(vref_src) i(vref) v(xdut.xcore.vpw) v(xdut.xcore.vnw) v(xdut.xcore.lo)
+ v(xdut.xcore.xarr.xarray.b0) v(xdut.xcore.xarr.xarray.b15)

.control
set num_threads=1
run
let load = v(load)
let supply_power = -v(vsup)*i(vsup) - v(vref_src)*i(vref)
let half = v(vdd)[length(v(vdd))-1]/2
let plate_end = v(xdut.xcore.xarr.xarray.b0)
let plate_centre = v(xdut.xcore.xarr.xarray.b15)
.include carrier_measure.inc

* LO LINE
* The one-slice sizing bench replays this waveform.
wrdata lo_line.txt v(xdut.xcore.lo)

* WELL RIPPLE
meas tran vpw_max max v(xdut.xcore.vpw) from=$&steady_start to=$&steady_stop
meas tran vpw_min min v(xdut.xcore.vpw) from=$&steady_start to=$&steady_stop
meas tran vnw_max max v(xdut.xcore.vnw) from=$&steady_start to=$&steady_stop
meas tran vnw_min min v(xdut.xcore.vnw) from=$&steady_start to=$&steady_stop
let vpw_ripple_mv = 1e3*(vpw_max - vpw_min)
let vnw_ripple_mv = 1e3*(vnw_max - vnw_min)
let vpw_mean_mv = 500*(vpw_max + vpw_min)
let vnw_drop_mv = 1e3*v(vdd)[length(v(vdd))-1] - 500*(vnw_max + vnw_min)
print vpw_ripple_mv vnw_ripple_mv vpw_mean_mv vnw_drop_mv
.endc
.end
