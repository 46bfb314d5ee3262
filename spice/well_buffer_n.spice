.subckt well_buffer_n vpw vnw vnw_sense vbp fbb_on vdd vss
* REFERENCE DIVIDER
* 100 kohm units throughout, 11 over 1 from vdd for an input at vdd/12.
* Units are 1.41 um wide, since a ratio error reaches vnw at the noise gain of 12.
xref1 vdd ref1 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref6 ref5 ref6 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref7 ref6 ref7 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref8 ref7 ref8 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref9 ref8 ref9 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref10 ref9 ref10 vss sky130_fd_pr__res_high_po w=1.41 l=459
xref11 ref10 ref vss sky130_fd_pr__res_high_po w=1.41 l=459
xref12 ref vss vss sky130_fd_pr__res_high_po w=1.41 l=459
* The capacitors divide as the resistors do, so ref holds vdd/12 while vdd moves. Without
* them ref lags a 1 us supply ramp by tens of mV, which the noise gain of 12 turns into
* half a volt of forward bias on the n-well.
xref_top vdd ref sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF
xref_bottom ref vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 $ eleven times the top, above the gate and wiring load of ref

* DIFFERENCE NETWORK
* Ri = Rf = 1 Mohm and Rg = 100 kohm, a noise gain of 12 and 1.6 uA at most from the well.
* Rf and its lead capacitor read the well through vnw_sense alone, so the voltage
* drop of the load current in the well strap stays inside the loop.
xin1 vpw in1 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin2 in1 in2 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin3 in2 in3 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin4 in3 in4 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin5 in4 in5 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin6 in5 in6 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin7 in6 in7 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin8 in7 in8 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin9 in8 in9 vss sky130_fd_pr__res_high_po w=1.41 l=459
xin10 in9 fb vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb1 feed fb1 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb2 fb1 fb2 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb3 fb2 fb3 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb4 fb3 fb4 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb5 fb4 fb5 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb6 fb5 fb6 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb7 fb6 fb7 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb8 fb7 fb8 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb9 fb8 fb9 vss sky130_fd_pr__res_high_po w=1.41 l=459
xfb10 fb9 fb vss sky130_fd_pr__res_high_po w=1.41 l=459
xground fb vss vss sky130_fd_pr__res_high_po w=1.41 l=459
* The lead's zero with Rf becomes a slow closed-loop pole, which sets the settling tail
* after a large step (0.38 us with 0.45 pF leads and a pair of two units). A pair of one
* unit needs less lead. The input lead is a little larger than the feedback lead, so its
* zero sits on that pole rather than on the lead's own zero.
xlead vnw_sense fb sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ phase lead against the capacitance on fb, about 0.25 pF
xlead_in vpw fb sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ 5% above the lead; more lets vnw overshoot at code 1, where the loop recovers slowly

* NETWORK FEED
* Until release the network hangs from vdd, not from the well. On a slow supply ramp the rail
* switch stays below its threshold up to about 0.9 V at ss and -40 C, and the network's 1.1 Mohm
* to ground then held vnw half a volt below vdd. Unloaded, the well rides up with vdd on its
* decoupling, and fb still sits near ref at release.
xinvp fbb_off fbb_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvn fbb_off fbb_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xfeed_well vnw_sense fbb_off feed vnw_sense sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 1.3 kohm at code 15, ss and -40 C, so under 1.5 mV on vnw; body on its source against the body effect
xfeed_supply feed fbb_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 7 kohm at ss and -40 C, small against Rf, so fb waits near ref

* AMPLIFIER
* Pair of one unit (100 um2 a device) and two tail units. A pair of two units halves the
* offset but loads fb with twice the gate capacitance, and the lead it then needs made the
* settling 0.35 us longer. Parked at four of the nine load units, the output device pulls
* vnw down on release only until the load, still in triode, sources as much, and the loop
* takes it from there.
xamp ref fb vnw vbp fbb_on vdd vss well_opamp miller_side=15 pair_units=1 tail_units=2 park_units=4

* RAIL SWITCH
xrail vnw fbb_on vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 300 ohm against the well ripple
.ends well_buffer_n
