* Unit capacitor array, common top plate on rf_out

.subckt cap_array b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22
+ b23 b24 b25 b26 b27 b28 b29 b30 rf_out vss
* END DUMMIES
* Top plates go to vss, not rf_out, so the dummies add nothing to the output node.
Xdummy_left vss vss sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 $ same as a unit
Xdummy_right vss vss sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 $ same as a unit

* UNIT CAPACITORS
* 2.0 x 2.0 um is the generator's minimum (about 9.25 fF)
Xunit0 rf_out b0 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit1 rf_out b1 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit2 rf_out b2 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit3 rf_out b3 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit4 rf_out b4 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit5 rf_out b5 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit6 rf_out b6 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit7 rf_out b7 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit8 rf_out b8 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit9 rf_out b9 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit10 rf_out b10 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit11 rf_out b11 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit12 rf_out b12 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit13 rf_out b13 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit14 rf_out b14 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit15 rf_out b15 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit16 rf_out b16 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit17 rf_out b17 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit18 rf_out b18 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit19 rf_out b19 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit20 rf_out b20 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit21 rf_out b21 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit22 rf_out b22 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit23 rf_out b23 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit24 rf_out b24 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit25 rf_out b25 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit26 rf_out b26 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit27 rf_out b27 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit28 rf_out b28 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit29 rf_out b29 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
Xunit30 rf_out b30 sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
.ends cap_array
