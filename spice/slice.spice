* One RF-DAC slice, NAND enable, two drivers and the switch inverter

.subckt slice lo en out vdd vss vpw vnw
* ENABLE GATE
* Sized on the extracted array for ss and 1.4 V, where a PMOS gives a fifth of the NMOS current
* per micron. Each inner node carries 1.7 to 2.6 fF of drawn wiring besides its gates.
Xnand_pa nout lo vdd vnw sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 AD=0.754 AS=0.754 PD=5.78 PS=5.78 $ lifts nout in about 90 ps at ss and 1.4 V
Xnand_pb nout en vdd vnw sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ static input, minimum
Xnand_na nout lo nmid vss sky130_fd_pr__nfet_01v8 W=0.62 L=0.15 AD=0.1798 AS=0.1798 PD=1.82 PS=1.82 $ weak on purpose, sets the bottom-plate duty at the 1.4 V corners
Xnand_nb nmid en vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1 $ static input, trims the same duty

* DRIVERS
* Each stage drives at most about twice its own input with its wiring, the largest fanout that
* still swings rail to rail at 2.44 GHz at ss and 1.4 V.
* At 1.4 V the plate duty follows the LO line's duty with a gain of 3 to 4, since the slower
* nodes do not quite settle within the half period. Change no size here without the LO line
* waveforms of the slow corner and of ss at 27 C.
Xdrv1_p d1 nout vdd vnw sky130_fd_pr__pfet_01v8 W=2.02 L=0.15 AD=0.5858 AS=0.5858 PD=4.62 PS=4.62 $ rise of d1 sets where the bottom plate goes high
Xdrv1_n d1 nout vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78 $ fall of d1, about a quarter of the PMOS at ss
Xdrv2_p d2 d1 vdd vnw sky130_fd_pr__pfet_01v8 W=2.68 L=0.15 AD=0.7772 AS=0.7772 PD=5.94 PS=5.94 $ one finger, keeps the slice at an 8.16 um pitch
Xdrv2_n d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.55 L=0.15 AD=0.4495 AS=0.4495 PD=3.68 PS=3.68 $ fall of the switch gate, which starts the high phase

* SWITCH INVERTER
* At ss and 1.4 V the two thresholds add to about vdd, so the bottom plate floats while d2
* crosses mid-rail. The driver edges keep that float short.
* Forward body bias lets the switch PMOS hold the plate up while d2 rises, so body-bias code 15
* lifts the plate duty by 4 to 5 points at the slow corner.
Xsw_p out d2 vdd vnw sky130_fd_pr__pfet_01v8 W=2.05 L=0.15 AD=0.5945 AS=0.5945 PD=4.68 PS=4.68 m=2 $ 4.1 um, same on-resistance as the NMOS at body-bias code 15, tt
Xsw_n out d2 vss vpw sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 AD=0.2755 AS=0.2755 PD=2.48 PS=2.48 $ 31 in parallel near 0.3 x Ropt at tt, trimmed with the drivers for power
.ends slice
