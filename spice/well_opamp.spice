.subckt well_opamp inp inn out vbp en vdd vss miller_side=20 pair_units=1 tail_units=1 park_units=9
* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* FIRST STAGE
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={10*tail_units} l=1 ad={2.9*tail_units} as={2.9*tail_units} pd={20*tail_units+0.58} ps={20*tail_units+0.58} $ bias units set per buffer, few enough to limit windup while the output slews
* The pair bodies sit on the tail node, because the body effect would cost the
* input range that the 1.4 V slow corner leaves.
xinp first_out inp tail tail sky130_fd_pr__pfet_01v8 w={100*pair_units} l={pair_units} ad={29*pair_units} as={29*pair_units} pd={200*pair_units+0.58} ps={200*pair_units+0.58} $ 100 um2 per unit squared, offset about 1 mV over the units, weak inversion
xinn first_diode inn tail tail sky130_fd_pr__pfet_01v8 w={100*pair_units} l={pair_units} ad={29*pair_units} as={29*pair_units} pd={200*pair_units+0.58} ps={200*pair_units+0.58} $ 100 um2 per unit squared, offset about 1 mV over the units, weak inversion
xmir_diode first_diode first_diode vss vss sky130_fd_pr__nfet_01v8 w={2+2*pair_units} l={4+4*pair_units} ad={0.58+0.58*pair_units} as={0.58+0.58*pair_units} pd={4.58+4*pair_units} ps={4.58+4*pair_units} $ long for matching, Vgs low enough for the pair at 1.4 V
xmir_out first_out first_diode vss vss sky130_fd_pr__nfet_01v8 w={2+2*pair_units} l={4+4*pair_units} ad={0.58+0.58*pair_units} as={0.58+0.58*pair_units} pd={4.58+4*pair_units} ps={4.58+4*pair_units} $ long for matching, Vgs low enough for the pair at 1.4 V

* SECOND STAGE
xdrive out first_out vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion and a small gate, some gain left in triode at 27 mV
xload out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ nine bias units, slews the well load, sources in triode at 27 mV

* COMPENSATION
xnull first_out miller vss sky130_fd_pr__res_high_po w=0.35 l=80 $ about 75 kohm, zero near the output pole
xmiller out miller sky130_fd_pr__cap_mim_m3_1 w={miller_side} l={miller_side} $ side set by each buffer for its crossover

* POWER DOWN AND PARKING
* Until release the first stage's output is parked by a diode-connected replica of the output
* device, fed with one bias unit, so the output device sinks park_units bias units. A well
* released with its output device off would rise at the slew rate of the load until the first
* stage recovers, far past its code. Parked on, the output device would hold the well against
* its rail, where a triode output leaves the loop too little gain to reach code 1 in time.
* Both switches sit at a rail, since a switch at mid-rail is off at 1.4 V in the slow corner.
xpark_switch park_feed en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
xpark_source first_out vbp park_feed vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one bias unit
xpark_replica first_out first_out park_ground vss sky130_fd_pr__nfet_01v8 w={30/park_units} l=0.25 ad={8.7/park_units} as={8.7/park_units} pd={60/park_units+0.58} ps={60/park_units+0.58} $ output device scaled to one unit
xpark_ground park_ground enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, a few mV at one unit
.ends well_opamp
