* carrier: whole macro, full code loaded through the decoder, body-bias code 15
.param lo_dbm=0
.param lo_amp={sqrt(0.4*pwr(10, lo_dbm/10))}

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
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

* The window starts 10 LO periods after the enables rise and holds 8 whole periods.
.option klu
.tran 5p 9.05n 0 5p
.save v(load) v(vdd) v(vsup) i(vsup) v(vref_src) i(vref) v(xdut.xcore.vpw) v(xdut.xcore.vnw) v(xdut.xcore.lo)

.control
set num_threads=1
run

* FUNDAMENTAL INTO THE LOAD
let vc = v(load)*cos(2*pi*2.44e9*time)
let vs = v(load)*sin(2*pi*2.44e9*time)
meas tran fund_i integ vc from=5.737705e-9 to=9.016393e-9
meas tran fund_q integ vs from=5.737705e-9 to=9.016393e-9
let amplitude = 2*sqrt(fund_i^2 + fund_q^2)/(8/2.44e9)
let pout_mw = 1e3*amplitude^2/100
let pout_dbm = 10*log10(pout_mw)

* SUPPLY POWER
let psup = -v(vsup)*i(vsup) - v(vref_src)*i(vref)
meas tran psup_j integ psup from=5.737705e-9 to=9.016393e-9
let supply_mw = 1e3*psup_j/(8/2.44e9)
let se_pct = 100*pout_mw/supply_mw

* WELL RIPPLE
meas tran vpw_max max v(xdut.xcore.vpw) from=5.737705e-9 to=9.016393e-9
meas tran vpw_min min v(xdut.xcore.vpw) from=5.737705e-9 to=9.016393e-9
meas tran vnw_max max v(xdut.xcore.vnw) from=5.737705e-9 to=9.016393e-9
meas tran vnw_min min v(xdut.xcore.vnw) from=5.737705e-9 to=9.016393e-9
let vpw_ripple_mv = 1e3*(vpw_max - vpw_min)
let vnw_ripple_mv = 1e3*(vnw_max - vnw_min)
let vpw_mean_mv = 500*(vpw_max + vpw_min)
let vnw_drop_mv = 1e3*v(vdd)[length(v(vdd))-1] - 500*(vnw_max + vnw_min)

print pout_dbm pout_mw supply_mw se_pct
print vpw_ripple_mv vnw_ripple_mv vpw_mean_mv vnw_drop_mv
.endc
.end
