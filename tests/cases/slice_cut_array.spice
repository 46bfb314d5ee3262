* three-slice stand-in for the flat extraction
.subckt slice_array lo en0 en1 en2 rf_out vdd vss vpw vnw
X0 xslice1_nout lo vdd vdd sky130_fd_pr__pfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=0.15
X1 xslice1_nout lo xslice1_nmid vss sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.82 as=0.18 ps=1.82 w=0.62 l=0.15
X2 xslice1_nmid en1 vss vss sky130_fd_pr__nfet_01v8 ad=0.37 pd=3.1 as=0.37 ps=3.1 w=1.26 l=0.15
X3 b1 xslice1_nout vdd vnw sky130_fd_pr__pfet_01v8 ad=0.59 pd=4.68 as=0.59 ps=4.68 w=2.05 l=0.15
X4 b1 xslice1_nout vss vpw sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.48 as=0.28 ps=2.48 w=0.95 l=0.15
X5 rf_out b1
+ sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 xslice0_nout lo vdd vdd sky130_fd_pr__pfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=0.15
X7 rf_out b0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 xslice1_nout xslice0_nout 1e-16
Cw1 xslice1_nout xslice2_b 2e-16
Cw2 b1 b2 3e-16
Cw3 xslice1_nout en2 4e-16
Cw4 xslice1_nout vss 5e-16
Cw5 rf_out vss 31e-15
Cw6 rf_out b0 62e-17
Cw7 rf_out b1 31e-17
Cw8 xslice0_nout vss 7e-16
Cw9 xslice1_nout lo 6e-16
.ends slice_array
