.subckt well_bias en ready vbp vdd vss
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
xhold vbn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF; 0.25 pF let vpw reach 0.51 V after a slow-corner ramp, 1 pF took 0.5 us to charge
* The sense NOR pulls the kick node high only while vbn is near ground. Its
* pull-up is long to keep its standing current small.
xsense_pen sense_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
xsense_pup kick vbn sense_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xsense_ndn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the pull-up once vbn is up
xsense_nen kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
xkick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA at most, so vbp never falls far below its running level

* READY
* The buffers and their rail switches wait for ready, since a buffer released while
* the kick still holds vbp low sources far more than its well can take. Ready needs
* vbn up and the kick gone, and pending holds it off from the enable edge on, where
* the kick node has not yet risen. Pending then falls only once a unit on vbp sources
* less than 1.4 branch currents drawn on vbn, that is once vbp is back at its running
* level, rather than after a fixed delay that is long at the slow corner and short at
* the fast corner, where the kick overdrives vbp most.
xpend_pup pending vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, high while vbn is near ground
xpend_hold pending supply_good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds pending high while the supply is low
xpend_good pending supply_good pend_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
xpend_pdn pend_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1.4 diode currents, the diode length for matching
xpend_overdrive pending vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one bias unit
xpend_delay pending vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 0.05 pF to vdd, so pending rises with a supply ramp
xready_pa ready_mid1 pending vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xready_pb ready_mid2 kick ready_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xready_pc ready enb ready_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xready_na ready pending vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xready_nb ready kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xready_nc ready enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* SUPPLY CHECK
* Ready also waits for a supply that leaves the op-amps their headroom, a PMOS threshold and
* about 0.2 V. On a slow supply ramp the bias starts below 1 V, where a released n-well
* buffer cannot regulate and pulls vnw half a volt below vdd.
xsupply_diode supply_mid supply_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, tracks the threshold of the op-amp pairs
xsupply_load supply_mid supply_foot vss sky130_fd_pr__res_high_po w=0.35 l=1060 $ about 1 Mohm, 1 uA at most
xsupply_switch supply_foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off at code 0
xsupply_mirror supply_good supply_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the diode
xsupply_sink supply_good vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a tenth of a branch, sets the 0.2 V
* After a supply ramp the op-amp tails start from ground and charge for about 0.2 us
* once the bias is up. A p-well buffer released meanwhile sees its two inputs lifted
* unequally and drives vpw to 0.46 V (fast corner, 1.4 V), so supply_good rises slowly
* on its capacitor. At a code step it is still high from before and costs nothing.
xsupply_delay supply_good vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF; 0.15 pF still let vpw reach 0.46 V

* POWER DOWN
xoff_p vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xoff_n vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
.ends well_bias
