* LO buffer, AC-coupled input stage and tapered chain onto the LO line

.subckt lo_buffer lo_in lo vdd vss
* INPUT COUPLING
Xcouple lo_in gate sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 0.98 pF, far above the input stage's gate
* The bias resistor closes a DC loop from the LO line back to the input gate across seven
* inversions, so the gate settles where the LO line averages its own level. A resistor across the
* input stage alone would bias it at its trip point, which at ss, 1.4 V and -40 C lies below both
* thresholds and leaves the stage without gain.
Xbias gate lo vss sky130_fd_pr__res_high_po W=0.35 L=54 $ about 54 kohm, loop settles in tens of ns

* INPUT STAGE
Xin_load stage vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26 $ gate on vss, a load of about 50 uA at the slow corner and 150 uA at tt
Xin_amp stage gate vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 $ twice the load for a sharp falling edge

* TAPERED CHAIN
* Taper of 1.5, because at ss, 1.4 V and -40 C a stage loaded by more than twice its own size
* no longer swings rail to rail at 2.44 GHz. Unit finger n 0.42 / p 1.26 um throughout.
Xc1_p c1 stage vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1 m=2
Xc1_n c1 stage vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2
Xc2_p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1 m=3
Xc2_n c2 c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3
Xc3_p c3 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1 m=5
Xc3_n c3 c2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=5
Xc4_p c4 c3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1 m=8
Xc4_n c4 c3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8
Xc5_p c5 c4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1 m=12
Xc5_n c5 c4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=12
* last stage sized for the 31 slice inputs and 60 fF of line
Xc6_p lo c5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1 m=18
Xc6_n lo c5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=18
.ends lo_buffer
