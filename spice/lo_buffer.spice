* LO buffer, self-biased input stage and a class-B chain onto the LO line

.subckt lo_buffer lo_in lo vdd vss
* INPUT STAGE
Xcouple lo_in in_gate sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 1 pF, far above the input gate
Xfeedback in_gate first vss sky130_fd_pr__res_high_po W=0.35 L=54 $ about 54 kohm, keeps the source loading small
Xload vdd first vss sky130_fd_pr__res_high_po W=0.35 L=6 $ about 6 kohm, 80 uA at the slow corner and 155 uA at tt
Xamp first in_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ gain of about 5 at ss, -40 C

* BIAS REFERENCES
* Each chain device idles at the current density of its reference diode, near its threshold.
Xref_n_load vdd bias_n vss sky130_fd_pr__res_high_po W=0.35 L=100 $ about 100 kohm, 6 to 11 uA
Xref_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ one chain NMOS finger
Xref_p_load bias_p vss vss sky130_fd_pr__res_high_po W=0.35 L=100 $ about 100 kohm, 6 to 11 uA
Xref_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 $ one chain PMOS finger
Xhold_n bias_n vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, settles with the supply ramp in about 20 ns
Xhold_p vdd bias_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, as on bias_n

* CLASS-B CHAIN
* Every stage takes its NMOS and PMOS gates through separate capacitors onto bias_n and bias_p,
* so each device swings about its own threshold. A plain inverter fails at ss, 1.4 V and -40 C,
* where the two thresholds add to more than vdd and neither device conducts near mid-rail.
* Only local RC networks set these gates, so the chain cannot run free without an LO.
* Coupling capacitors are four to nine times the gate they drive, and each RC is at most about
* 1 ns so the gates recover within a few LO periods when the LO starts.
* PMOS fingers are 4 times the NMOS, the drive ratio of the two at the slow corner.
Xcouple1_n first drive1_n sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xbias1_n drive1_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=30
Xcouple1_p first drive1_p sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
Xbias1_p drive1_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=30
Xstage1_p chain1 drive1_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=2 $ light load on the 6 kohm input stage
Xstage1_n chain1 drive1_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2

Xcouple2_n chain1 drive2_n sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xbias2_n drive2_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=30
Xcouple2_p chain1 drive2_p sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2
Xbias2_p drive2_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=18.5
Xstage2_p chain2 drive2_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=4 $ taper of 2
Xstage2_n chain2 drive2_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4

Xcouple3_n chain2 drive3_n sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
Xbias3_n drive3_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=30
Xcouple3_p chain2 drive3_p sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
Xbias3_p drive3_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=9.4
Xstage3_p chain3 drive3_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=8 $ taper of 2
Xstage3_n chain3 drive3_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8

* LINE DRIVER
Xcouple4_n chain3 drive4_n sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
Xbias4_n drive4_n bias_n vss sky130_fd_pr__res_high_po W=0.35 L=16.5
Xcouple4_p chain3 drive4_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11
Xbias4_p drive4_p bias_p vss sky130_fd_pr__res_high_po W=0.35 L=4.1
Xdriver_p lo drive4_p vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 m=18 $ about 100 fF of line in 100 ps at the slow corner
Xdriver_n lo drive4_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=18
.ends lo_buffer
