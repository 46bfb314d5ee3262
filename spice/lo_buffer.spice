* LO buffer, self-biased input stage and a class-B chain onto the LO line

.subckt lo_buffer lo_in lo vdd vss
* INPUT STAGE
* The gate bias settles through the feedback resistor while the LO swings the stage into
* clipping, which moves its average current. Keep this RC near 2 ns. With 54 kohm on 1 pF the
* gate was still settling 60 LO periods after the LO started, and the line duty moved with it.
Xcouple lo_in in_gate sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ about 0.1 pF, still 20 times the input gate
Xfeedback in_gate first vss sky130_fd_pr__res_high_po W=0.35 L=25 $ about 25 kohm
Xload vdd first vss sky130_fd_pr__res_high_po W=0.35 L=4 $ about 4 kohm
Xamp first in_gate vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58 $ swings first over about 1 V at ss and 27 C

* BIAS REFERENCES
* Each chain device idles at the current density of its reference diode, near its threshold.
* The references run four fingers at 20 to 40 uA so that their own time constant stays near
* 1 ns. With one finger the shared PMOS bias drifted by 30 mV over 40 ns after the LO started,
* which moved the line duty by 3 points.
Xref_n_load vdd bias_n vss sky130_fd_pr__res_high_po W=0.35 L=25 $ about 25 kohm
Xref_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 $ four chain NMOS fingers
Xref_p_load bias_p vss vss sky130_fd_pr__res_high_po W=0.35 L=25 $ about 25 kohm
Xref_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=4 $ four chain PMOS fingers
Xhold_n bias_n vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF
Xhold_p vdd bias_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF

* CLASS-B CHAIN
* Every stage takes its NMOS and PMOS gates through separate capacitors onto bias_n and bias_p,
* so each device swings about its own threshold. A plain inverter fails at ss, 1.4 V and -40 C,
* where the two thresholds add to more than vdd and neither device conducts near mid-rail.
* Only local RC networks set these gates, so the chain cannot run free without an LO.
* Coupling capacitors are four to nine times the gate they drive, and each RC is about 1 ns.
* PMOS fingers are 4 times the NMOS, the drive ratio of the two at the slow corner.
Xcouple1_n first drive1_n sky130_fd_pr__cap_mim_m3_1 W=3.67 L=3.67
Xbias1_n drive1_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=20
Xcouple1_p first drive1_p sky130_fd_pr__cap_mim_m3_1 W=4.53 L=4.53
Xbias1_p drive1_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=20
Xstage1_p chain1 drive1_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=3 $ light load on the 4 kohm input stage
Xstage1_n chain1 drive1_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3

Xcouple2_n chain1 drive2_n sky130_fd_pr__cap_mim_m3_1 W=3.67 L=3.67
Xbias2_n drive2_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=20
Xcouple2_p chain1 drive2_p sky130_fd_pr__cap_mim_m3_1 W=6.37 L=6.37
Xbias2_p drive2_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=12.3
Xstage2_p chain2 drive2_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=6 $ taper of 2
Xstage2_n chain2 drive2_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=6

Xcouple3_n chain2 drive3_n sky130_fd_pr__cap_mim_m3_1 W=5.23 L=5.23
Xbias3_n drive3_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=20
Xcouple3_p chain2 drive3_p sky130_fd_pr__cap_mim_m3_1 W=10.32 L=10.32
Xbias3_p drive3_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=6.3
Xstage3_p chain3 drive3_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=16 $ taper of 2.7, a sharper chain3 lifts the line duty at the slow corner
Xstage3_n chain3 drive3_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=16

* LINE DRIVER
* The line carries about 160 fF, 31 NAND inputs of about 3 fF and 60 fF of wire, and the driver
* is sized to keep the slices switching with twice that wire.
* The finger ratio sets the line duty, and the slices turn one point of it into 5 to 7 points of
* bottom-plate duty at the 1.4 V corners. Fewer NMOS fingers lift the slow corner towards 50%, but
* at ss and 27 C with a heavy line the line then stops short of vss, passes 54% duty, and the
* bottom plates stick high. With 38 to 34 the line holds 48.3% at the slow corner with the LO
* at -6 dBm and 52.7% at ss and 27 C with 120 fF of wire.
Xcouple4_n chain3 drive4_n sky130_fd_pr__cap_mim_m3_1 W=8 L=8
Xbias4_n drive4_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=9
Xcouple4_p chain3 drive4_p sky130_fd_pr__cap_mim_m3_1 W=15.1 L=15.1
Xbias4_p drive4_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=2.6
Xdriver_p lo drive4_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=34 $ sized for twice the estimated wire
Xdriver_n lo drive4_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=38 $ fall of the line, which the NAND sees late at ss and 27 C
.ends lo_buffer
