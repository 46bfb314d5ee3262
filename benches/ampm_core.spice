* ampm_core: load phase against amplitude code on the loaded core, body-bias code 15
.param lo_dbm=0
.param lo_amp={sqrt(0.4*pwr(10, lo_dbm/10))}

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
.include ../spice/body_bias.spice
.include ../spice/scpa_core.spice
.include output_network.spice

* CODE SWEEP
* Code 31 while the LO buffer settles, then 30 down to 1, each held for one hold, then 31 again.
* A thermometer bit turns off when the code falls to it, and every bit returns for the last hold.
.param first=20n hold=6n edge=50p
.param back_at={first + 30*hold}
.func off_at(bit) {first + (30 - bit)*hold}
.csparam first={first}
.csparam hold={hold}

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vbench vbench 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100

* LO BEHIND 50 OHMS
Vlo lo_src 0 sin(0 {lo_amp} 2.44e9)
Rlo lo_src lo_in 50

* ENABLES
* Slices by thermometer bit as the decoder maps them, from the centre out, alternately to each
* side. Slice 15 holds bit 0 and stays on.
Vone one_src 0 {vdd}
Xb15 one_src 0 0 vbench vbench e15 sky130_fd_sc_hd__buf_2
Ve16 e16_src 0 pwl(0 {vdd} {off_at(1)} {vdd} {off_at(1)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve14 e14_src 0 pwl(0 {vdd} {off_at(2)} {vdd} {off_at(2)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve17 e17_src 0 pwl(0 {vdd} {off_at(3)} {vdd} {off_at(3)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve13 e13_src 0 pwl(0 {vdd} {off_at(4)} {vdd} {off_at(4)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve18 e18_src 0 pwl(0 {vdd} {off_at(5)} {vdd} {off_at(5)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve12 e12_src 0 pwl(0 {vdd} {off_at(6)} {vdd} {off_at(6)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve19 e19_src 0 pwl(0 {vdd} {off_at(7)} {vdd} {off_at(7)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve11 e11_src 0 pwl(0 {vdd} {off_at(8)} {vdd} {off_at(8)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve20 e20_src 0 pwl(0 {vdd} {off_at(9)} {vdd} {off_at(9)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve10 e10_src 0 pwl(0 {vdd} {off_at(10)} {vdd} {off_at(10)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve21 e21_src 0 pwl(0 {vdd} {off_at(11)} {vdd} {off_at(11)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve9 e9_src 0 pwl(0 {vdd} {off_at(12)} {vdd} {off_at(12)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve22 e22_src 0 pwl(0 {vdd} {off_at(13)} {vdd} {off_at(13)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve8 e8_src 0 pwl(0 {vdd} {off_at(14)} {vdd} {off_at(14)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve23 e23_src 0 pwl(0 {vdd} {off_at(15)} {vdd} {off_at(15)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve7 e7_src 0 pwl(0 {vdd} {off_at(16)} {vdd} {off_at(16)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve24 e24_src 0 pwl(0 {vdd} {off_at(17)} {vdd} {off_at(17)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve6 e6_src 0 pwl(0 {vdd} {off_at(18)} {vdd} {off_at(18)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve25 e25_src 0 pwl(0 {vdd} {off_at(19)} {vdd} {off_at(19)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve5 e5_src 0 pwl(0 {vdd} {off_at(20)} {vdd} {off_at(20)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve26 e26_src 0 pwl(0 {vdd} {off_at(21)} {vdd} {off_at(21)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve4 e4_src 0 pwl(0 {vdd} {off_at(22)} {vdd} {off_at(22)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve27 e27_src 0 pwl(0 {vdd} {off_at(23)} {vdd} {off_at(23)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve3 e3_src 0 pwl(0 {vdd} {off_at(24)} {vdd} {off_at(24)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve28 e28_src 0 pwl(0 {vdd} {off_at(25)} {vdd} {off_at(25)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve2 e2_src 0 pwl(0 {vdd} {off_at(26)} {vdd} {off_at(26)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve29 e29_src 0 pwl(0 {vdd} {off_at(27)} {vdd} {off_at(27)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve1 e1_src 0 pwl(0 {vdd} {off_at(28)} {vdd} {off_at(28)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve30 e30_src 0 pwl(0 {vdd} {off_at(29)} {vdd} {off_at(29)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Ve0 e0_src 0 pwl(0 {vdd} {off_at(30)} {vdd} {off_at(30)+edge} 0 {back_at} 0 {back_at+edge} {vdd})
Xb16 e16_src 0 0 vbench vbench e16 sky130_fd_sc_hd__buf_2
Xb14 e14_src 0 0 vbench vbench e14 sky130_fd_sc_hd__buf_2
Xb17 e17_src 0 0 vbench vbench e17 sky130_fd_sc_hd__buf_2
Xb13 e13_src 0 0 vbench vbench e13 sky130_fd_sc_hd__buf_2
Xb18 e18_src 0 0 vbench vbench e18 sky130_fd_sc_hd__buf_2
Xb12 e12_src 0 0 vbench vbench e12 sky130_fd_sc_hd__buf_2
Xb19 e19_src 0 0 vbench vbench e19 sky130_fd_sc_hd__buf_2
Xb11 e11_src 0 0 vbench vbench e11 sky130_fd_sc_hd__buf_2
Xb20 e20_src 0 0 vbench vbench e20 sky130_fd_sc_hd__buf_2
Xb10 e10_src 0 0 vbench vbench e10 sky130_fd_sc_hd__buf_2
Xb21 e21_src 0 0 vbench vbench e21 sky130_fd_sc_hd__buf_2
Xb9 e9_src 0 0 vbench vbench e9 sky130_fd_sc_hd__buf_2
Xb22 e22_src 0 0 vbench vbench e22 sky130_fd_sc_hd__buf_2
Xb8 e8_src 0 0 vbench vbench e8 sky130_fd_sc_hd__buf_2
Xb23 e23_src 0 0 vbench vbench e23 sky130_fd_sc_hd__buf_2
Xb7 e7_src 0 0 vbench vbench e7 sky130_fd_sc_hd__buf_2
Xb24 e24_src 0 0 vbench vbench e24 sky130_fd_sc_hd__buf_2
Xb6 e6_src 0 0 vbench vbench e6 sky130_fd_sc_hd__buf_2
Xb25 e25_src 0 0 vbench vbench e25 sky130_fd_sc_hd__buf_2
Xb5 e5_src 0 0 vbench vbench e5 sky130_fd_sc_hd__buf_2
Xb26 e26_src 0 0 vbench vbench e26 sky130_fd_sc_hd__buf_2
Xb4 e4_src 0 0 vbench vbench e4 sky130_fd_sc_hd__buf_2
Xb27 e27_src 0 0 vbench vbench e27 sky130_fd_sc_hd__buf_2
Xb3 e3_src 0 0 vbench vbench e3 sky130_fd_sc_hd__buf_2
Xb28 e28_src 0 0 vbench vbench e28 sky130_fd_sc_hd__buf_2
Xb2 e2_src 0 0 vbench vbench e2 sky130_fd_sc_hd__buf_2
Xb29 e29_src 0 0 vbench vbench e29 sky130_fd_sc_hd__buf_2
Xb1 e1_src 0 0 vbench vbench e1 sky130_fd_sc_hd__buf_2
Xb30 e30_src 0 0 vbench vbench e30 sky130_fd_sc_hd__buf_2
Xb0 e0_src 0 0 vbench vbench e0 sky130_fd_sc_hd__buf_2

* BODY-BIAS CODE 15
Xbf0 one_src 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
Xbf1 one_src 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
Xbf2 one_src 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
Xbf3 one_src 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2

* CORE AND OUTPUT NETWORK
Xcore vdd 0 lo_in rf_out e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20
+ e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 fbb0 fbb1 fbb2 fbb3 vref scpa_core
Xnet rf_out load 0 output_network

.option klu
.option num_threads=1
.tran 5p {first + 31*hold}
.save v(load)

.control
set num_threads=1
run

let load = v(load)
.include ampm_measure.inc
.endc
.end
