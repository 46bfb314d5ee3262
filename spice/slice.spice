* One RF-DAC slice, NAND enable, two drivers and the switch inverter

.subckt slice lo en out vdd vss vpw vnw
* ENABLE GATE
* The LO PMOS is the widest that keeps the LO input under 1.5 fF. At 0.42 um it could not lift
* the NAND output within half a period at the slow corner.
Xnand_pa nout lo vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 AD=0.203 AS=0.203 PD=1.98 PS=1.98 $ LO pull-up, sets the slow-corner rise
Xnand_pb nout en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ static input, minimum
Xnand_na nout lo nmid vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ minimum on the LO line
Xnand_nb nmid en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26 $ static input, widened to ease the stack

* DRIVERS
Xdrv1_p d1 nout vdd vdd sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 AD=0.1856 AS=0.1856 PD=1.86 PS=1.86 $ light load on the NAND output
Xdrv1_n d1 nout vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ minimum
Xdrv2_p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58 $ about 2.3 x the NMOS, balances the duty at tt and slow
Xdrv2_n d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 AD=0.1856 AS=0.1856 PD=1.86 PS=1.86 $ taper of about 2.3 into the switch gate

* SWITCH INVERTER
Xsw_p out d2 vdd vnw sky130_fd_pr__pfet_01v8 W=4.3 L=0.15 AD=1.247 AS=1.247 PD=9.18 PS=9.18 $ same on-resistance as the NMOS at body-bias code 15, tt
Xsw_n out d2 vss vpw sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ 31 in parallel near 0.3 x Ropt at tt
.ends slice
