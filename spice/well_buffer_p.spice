.subckt well_buffer_p vdac vpw vpw_sense vbp fbb_on vdd vss
* INPUT DIVIDER
* 100 kohm units throughout, so both quarter ratios match
xdiv1 vdac div1 vss sky130_fd_pr__res_high_po w=0.35 l=106
xdiv2 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=106
xdiv3 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=106
xdiv4 div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=106
xdiv5 div4 div5 vss sky130_fd_pr__res_high_po w=0.35 l=106
xdiv6 div5 quarter vss sky130_fd_pr__res_high_po w=0.35 l=106
xdiv7 quarter div7 vss sky130_fd_pr__res_high_po w=0.35 l=106
xdiv8 div7 vss vss sky130_fd_pr__res_high_po w=0.35 l=106

* FEEDBACK
* 300 kohm over 100 kohm, a gain of 4 and 1 uA from the well at code 15.
* The divider and its lead capacitor read the well through vpw_sense alone, so the
* voltage drop of the load current in the well strap stays inside the loop.
xfb1 vpw_sense fb1 vss sky130_fd_pr__res_high_po w=0.35 l=106
xfb2 fb1 fb2 vss sky130_fd_pr__res_high_po w=0.35 l=106
xfb3 fb2 fb vss sky130_fd_pr__res_high_po w=0.35 l=106
xfb4 fb vss vss sky130_fd_pr__res_high_po w=0.35 l=106
xlead vpw_sense fb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ phase lead against the capacitance on fb

* AMPLIFIER
* Pair of two units, which halves the amplifier's share of the vpw error that vnw inherits.
* The Miller capacitor is kept large so that vpw falls no faster than the n-well buffer
* can source on a step down to code 1, where that buffer would overshoot and recover
* slowly with its load in triode. Parked at six of its nine load units, the output device
* lets vpw rise on release at a third of the load's slew rate until the loop takes over.
xamp quarter fb vpw vbp fbb_on vdd vss well_opamp miller_side=25 pair_units=2 tail_units=2 park_units=6

* RAIL SWITCH AND INPUT HOLD
* The input is held at ground with the well, so that on release it rises with the time
* constant of the divider and the loop follows it without slewing. The feedback node is
* held too: the tail surge at bias start lifts it by up to 0.2 V, and released still
* lifted it pulls vpw to ground at code 1, where the loop recovers slowly.
xinvp fbb_off fbb_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvn fbb_off fbb_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinput_hold quarter fbb_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, against 150 kohm
xfeedback_hold fb fbb_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, against 75 kohm
xrail vpw fbb_off vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm against the well ripple
.ends well_buffer_p
