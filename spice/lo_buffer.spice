* LO buffer, self-biased input stage and a class-B chain onto the LO line, clamped low without an LO

.subckt lo_buffer lo_in lo vdd vss
* INPUT STAGE
* The gate bias settles through the feedback resistor while the LO swings the stage into
* clipping, which moves its average current. Keep this RC near 2 ns. With 54 kohm on 1 pF the
* gate was still settling 60 LO periods after the LO started, and the line duty moved with it.
Xcouple lo_in in_gate sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ about 0.1 pF, still 20 times the input gate
Xfeedback in_gate first vss sky130_fd_pr__res_high_po W=0.35 L=25 $ about 25 kohm
Xload vdd first vss sky130_fd_pr__res_high_po W=0.35 L=6 $ about 6 kohm
Xamp first in_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ first still swings 0.2 to 1.07 V at ss and 27 C
* At 1.5 um on 8 kohm the trim window at ss and 27 C fell 2.3 dB below the steady output.

* BIAS REFERENCES
* Each chain device idles at the current density of its reference diode, near its threshold.
* The references run four fingers on 12.5 kohm, twice the current and density that 25 kohm gave.
* The denser bias lets a smaller chain lift the line to within 20 mV of vdd at the slow corner,
* and the lower node resistance lets the slices there recover within about 50 LO periods of the
* LO starting.
* With the same current on two fingers the slow-corner trim window fell 1 to 2 dB below the
* steady output, and with twice the current on eight fingers the line peaked 45 mV short of vdd.
Xref_n_load vdd bias_n vss sky130_fd_pr__res_high_po W=0.35 L=12.5 $ about 12.5 kohm
Xref_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4 $ four chain NMOS fingers
Xref_p_load bias_p vss vss sky130_fd_pr__res_high_po W=0.35 L=12.5 $ about 12.5 kohm
Xref_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=4 mult=4 $ four chain PMOS fingers
* Every chain gate returns to these nodes through its bias resistor, so the line driver's swing
* reaches the first stages through them. Without an LO that loop ran free at about 30 MHz at tt
* and at ss and 1.8 V, with 0.2 pF here and still with 3.2 pF. About 7 pF holds bias_n and bias_p
* still at tens of MHz. Each returns to the opposite rail, so a supply ramp lifts bias_n and
* drops bias_p, and the diodes pull them back in tens of ns instead of charging 7 pF through
* 12.5 kohm (signoff sim of lo_startup at slow: 35 ns, against 148 ns with the holds on their own
* rails).
Xhold_n vdd bias_n sky130_fd_pr__cap_mim_m3_1 W=60 L=60 $ about 7 pF
Xhold_p bias_p vss sky130_fd_pr__cap_mim_m3_1 W=60 L=60 $ about 7 pF

* CLASS-B CHAIN
* Every stage takes its NMOS and PMOS gates through separate capacitors onto bias_n and bias_p,
* so each device swings about its own threshold. A plain inverter fails at ss, 1.4 V and -40 C,
* where the two thresholds add to more than vdd and neither device conducts near mid-rail.
* Coupling capacitors are four to nine times the gate they drive, and each RC is about 1 ns.
* PMOS fingers are 4 times the NMOS, the drive ratio of the two at the slow corner.
* Fingers carry mult beside m, because the kit divides each device's mismatch by the square root
* of its mult, and m alone would give a group of fingers the mismatch of one.
Xcouple1_n first drive1_n sky130_fd_pr__cap_mim_m3_1 W=3.67 L=3.67
Xbias1_n drive1_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=20
Xcouple1_p first drive1_p sky130_fd_pr__cap_mim_m3_1 W=4.53 L=4.53
Xbias1_p drive1_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=20
Xstage1_p chain1 drive1_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=3 mult=3 $ light load on the 6 kohm input stage
Xstage1_n chain1 drive1_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3

Xcouple2_n chain1 drive2_n sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xbias2_n drive2_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=30
Xcouple2_p chain1 drive2_p sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2
Xbias2_p drive2_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=18.5
Xstage2_p chain2 drive2_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=4 mult=4 $ taper of 1.3
Xstage2_n chain2 drive2_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4

Xcouple3_n chain2 drive3_n sky130_fd_pr__cap_mim_m3_1 W=4.13 L=4.13
Xbias3_n drive3_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=32
Xcouple3_p chain2 drive3_p sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
Xbias3_p drive3_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=10.1
Xstage3_p chain3 drive3_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=10 mult=10 $ taper of 2.5, and about 3 into the driver
Xstage3_n chain3 drive3_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=10 mult=10

* LINE DRIVER
* The extracted line carries 51 fF of wire and 31 NAND inputs of 2.6 um PMOS and 0.62 um NMOS.
* The finger ratio and the NMOS coupling set the line duty. At the 1.4 V corners the slices move
* their bottom-plate duty by 3 to 4 points for each point of line duty, so retune couple4_n on
* the slow-corner carrier after any change in this chain.
Xcouple4_n chain3 drive4_n sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 $ trims the line duty, 0.15 um moves the slow-corner plate duty by about 2 points
Xbias4_n drive4_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=10.1
Xcouple4_p chain3 drive4_p sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
Xbias4_p drive4_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=2.95
Xdriver_p lo drive4_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=30 mult=30 $ rise of the line, which sets the NAND pull-down at ss and 1.4 V
Xdriver_n lo drive4_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=32 mult=32
* LINE CLAMP WITHOUT AN LO
* Without an LO every chain stage rests near its own switching point, and the line driver's rest
* moves about 5.5 mV for each mV of offset between its two bias references: 0.89 V at tt, and 0.65
* to 1.12 V over 20 mismatch samples. Inside the slices' switching band (0.88 to 0.93 V at tt, by
* body-bias code) every enabled slice amplifies, and the array runs free at about 265 MHz through
* the supply's resistance and the chain's gain from the supply to the line, about 80 there. A clamp
* holds the line low instead, so the NAND outputs rest high and the plates low.
* The detector reads the driver's signal at stage 3. Its sense gate is AC coupled and rests at
* vlow, the gate voltage of a diode of 32 fingers fed by one finger of bias_p current, so the two
* sense fingers rest at about a seventh of that current (0.6 against 4.1 uA at tt) while the pull-up
* can carry two fingers' worth: det rests high and the clamp is on. With the LO the sense gate
* swings 0.5 to 0.7 V above vlow and pulls det low, and the clamp lets go within 2 ns.
Xdet_feed vlow bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ one finger at the chain PMOS density, about 4 uA at tt
Xdet_diode vlow vlow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=32 mult=32 $ 32 fingers of the sense device: vlow sits below the chain NMOS bias
Xdet_hold vlow vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, keeps vlow still against the sense gate's swing through its bias resistor
Xdet_couple chain3 det_gate sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 $ about 30 fF, five times the sense gate; stage 3 drives 0.5 pF of couplings already
Xdet_bias det_gate vlow vss sky130_fd_pr__res_high_po W=0.35 L=100 $ about 100 kohm, a few ns with the coupling
Xdet_sense det det_gate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2 $ two fingers against mismatch: at rest 0.6 uA at tt, over 20 samples at most 2.4 uA
Xdet_pull det bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2 $ two fingers, twice the feed
Xdet_filter det vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 50 fF: tens of mV of ripple at the LO, and the clamp returns 6 to 25 ns after the LO stops
Xinv1_p detb det vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ minimum, static
Xinv1_n detb det vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ minimum, static
Xinv2_p clamp detb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ minimum, static
Xinv2_n clamp detb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ minimum, static
Xclamp lo clamp vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58 m=2 mult=2 $ holds the line at 0.17, 0.07 and 0.26 V at tt, slow and fast against the driver PMOS at rest
.ends lo_buffer
