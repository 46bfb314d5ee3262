.subckt well_bias en vbp vdd vss
* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* BETA MULTIPLIER
* The resistor sits on the PMOS side, so the diode branch needs only one PMOS
* and one NMOS of headroom at 1.4 V and -40 C.
xunit vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of every op-amp current source
xwide vbn vbp degen degen sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ eight units, weak inversion
xdegen vdd degen vss sky130_fd_pr__res_high_po w=0.35 l=55 $ about 52 kohm for 2.1 uA a branch
xsink vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror, matched to the diode
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror, matched to the sink

* START-UP
* A supply ramp couples vbn up through the wide PMOS, and the sense NOR would then
* read the core as running. The capacitor holds vbn below the NOR threshold.
xhold vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, several times the coupling capacitance
* The sense NOR pulls the kick node high only while vbn is near ground. Its
* pull-up is long so that the standing current stays near 0.1 uA at 1.8 V.
xsense_pen sense_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
xsense_pup kick vbn sense_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xsense_ndn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the pull-up once vbn is up
xsense_nen kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
xkick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA, pulls vbp and its 2.5 pF of gates down in 0.1 us

* POWER DOWN
xoff_p vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xoff_n vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
.ends well_bias
