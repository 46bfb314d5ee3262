* One RF-DAC slice, NAND enable, two drivers and the switch inverter

.subckt slice lo en out vdd vss vpw vnw
* ENABLE GATE
* Sized with the one-slice bench on the extraction at body-bias code 15, for the weakest of 31
* mismatch samples at ss, 1.4 V and -40 C, and for the array alone at code 0 there, where the
* PMOS lose their forward bias. Each inner node carries 1.6 to 2.7 fF of drawn wiring.
Xnand_pa nout lo vdd vnw sky130_fd_pr__pfet_01v8 W=1.95 L=0.15 AD=0.5655 AS=0.5655 PD=4.48 PS=4.48 $ 0.75 of its width before vnw, which forward bias makes up at code 15
Xnand_pb nout en vdd vnw sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ static input, minimum
Xnand_na nout lo nmid vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 AD=0.261 AS=0.261 PD=2.38 PS=2.38 $ wider against mismatch: at 0.62 um the slowest samples stopped at ss and -40 C
Xnand_nb nmid en vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58 $ static input, in series with the LO NMOS, widened with it

* DRIVERS
* Each stage drives at most about twice its own input with its wiring, the largest fanout that
* still swings rail to rail at 2.44 GHz at ss and 1.4 V.
* At 1.4 V the plate duty follows the LO line's duty with a gain of 3 to 4, since the slower
* nodes do not quite settle within the half period. Change no size here without the LO line
* waveforms of the slow corner and of ss at 27 C.
Xdrv1_p d1 nout vdd vnw sky130_fd_pr__pfet_01v8 W=1.35 L=0.15 AD=0.3915 AS=0.3915 PD=3.28 PS=3.28 $ centres the duty, and the same at codes 0 and 15; 1.26 um gave 51% at code 15 but 67% at code 0
Xdrv1_n d1 nout vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 AD=0.232 AS=0.232 PD=2.18 PS=2.18 $ fall of d1, wider so that d1 settles within the half period under mismatch
Xdrv2_p d2 d1 vdd vnw sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 AD=0.638 AS=0.638 PD=4.98 PS=4.98 $ 0.82 of its width before vnw; at 1.8 um the array alone gave -1.85 dBm at code 0 at slow
Xdrv2_n d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.55 L=0.15 AD=0.4495 AS=0.4495 PD=3.68 PS=3.68 $ fall of the switch gate, which starts the high phase

* SWITCH INVERTER
* At ss and 1.4 V the two thresholds add to about vdd, so the bottom plate floats while d2
* crosses mid-rail. The driver edges keep that float short.
* Forward body bias lets the switch PMOS hold the plate up while d2 rises, so body-bias code 15
* lifts the plate duty by 4 to 5 points at the slow corner.
Xsw_p out d2 vdd vnw sky130_fd_pr__pfet_01v8 W=2.05 L=0.15 AD=0.5945 AS=0.5945 PD=4.68 PS=4.68 m=2 $ 4.1 um, same on-resistance as the NMOS at body-bias code 15, tt
Xsw_n out d2 vss vpw sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 AD=0.2755 AS=0.2755 PD=2.48 PS=2.48 $ 31 in parallel near 0.3 x Ropt at tt, trimmed with the drivers for power
.ends slice
