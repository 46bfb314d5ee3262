* One RF-DAC slice, NAND enable, two drivers and the switch inverter

.subckt slice lo en out vdd vss vpw vnw
* ENABLE GATE
* Sized for ss and 1.4 V, where a PMOS gives a fifth of the NMOS current per micron and the LO
* edges take 50 to 90 ps. A weaker LO pull-up leaves the NAND output short of vdd at the end of
* the half period, and the pulse dies a stage or two later.
Xnand_pa nout lo vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 AD=0.638 AS=0.638 PD=4.98 PS=4.98 $ lifts nout in about 100 ps at ss and 1.4 V
Xnand_pb nout en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ static input, minimum
Xnand_na nout lo nmid vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58 $ weak on purpose, sets the bottom-plate duty at the 1.4 V corners
Xnand_nb nmid en vss vss sky130_fd_pr__nfet_01v8 W=0.78 L=0.15 AD=0.2262 AS=0.2262 PD=2.14 PS=2.14 $ static input, trims the same duty

* DRIVERS
* Each stage drives at most about twice its own input, the largest fanout that still swings
* rail to rail at 2.44 GHz at ss and 1.4 V.
* At the slow corner the bottom-plate duty moves by about 4 points per 0.1 um of drv1_p and by
* 5 to 7 points per point of LO-line duty, so change neither without the slow-corner runs.
Xdrv1_p d1 nout vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 AD=0.464 AS=0.464 PD=3.78 PS=3.78 $ rise of d1 sets where the bottom plate goes high
Xdrv1_n d1 nout vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ minimum
Xdrv2_p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 AD=0.377 AS=0.377 PD=3.18 PS=3.18 m=2 $ fast rise of the switch gate, see below
Xdrv2_n d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98 $ fall of the switch gate, which starts the high phase

* SWITCH INVERTER
* At ss and 1.4 V the two thresholds add to about vdd, so the bottom plate floats while d2
* crosses mid-rail. The driver edges keep that float short.
* Forward body bias lets the switch PMOS hold the plate up while d2 rises, so a slow d2 rise
* stretches the duty at code 15 only: with one 2.05 um pull-up, codes 0 and 15 stood 5.8 points
* apart at the slow corner, with two 1.3 um fingers about 4.
Xsw_p out d2 vdd vnw sky130_fd_pr__pfet_01v8 W=2.15 L=0.15 AD=0.6235 AS=0.6235 PD=4.88 PS=4.88 m=2 $ 4.3 um, same on-resistance as the NMOS at body-bias code 15, tt
Xsw_n out d2 vss vpw sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ 31 in parallel near 0.3 x Ropt at tt
.ends slice
