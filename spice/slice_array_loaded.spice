* Slice array with the loads that its netlist cannot hold

.subckt slice_array_loaded lo en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16
+ en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 rf_out vdd vss vpw vnw wires=1
Xarray lo en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16
+ en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 rf_out vdd vss vpw vnw slice_array

* WIRE LOADS
* Estimates for the schematic alone (wires=1). The extraction of the drawn array carries its own
* wiring, so the macro and its benches pass wires=0.
* The bottom-plate feeds have no port here, so the schematic leaves them out.
Clo_wire lo vss {wires*60f} $ centre-fed LO line across the 31 slices
Crf_bus rf_out vss {wires*30f} $ met4 top-plate bus and its exit from the centre
Cpw_wire vpw vss {wires*20f} $ p-well tap strap
Cnw_wire vnw vss {wires*20f} $ n-well tap strap

* WELL JUNCTIONS
* Magic's extraction puts a flat 0.12 fF/um2 under each well and nothing along its edge, so the
* drawn array (wires=0) takes the rest of the kit's junction from here and the schematic all of it.
* Kit values from libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_*.model.spice
* with the multipliers of corners/tt/nonfet.spice.
* P-well hole of the switch NMOS, 168.9 x 2.65 um (448 um2, 343 um of edge), to the DNW at vdd:
* pw2dn (0.389 fF/um2, mj 0.34, pb 0.59 V; 0.374 fF/um, mjsw 0.23, php 0.53 V) gives 113 fF of
* area and 92 fF of edge at 1.4 V reverse, of which Magic holds 54 fF.
Cpw_dnw vpw vdd {0.151p + wires*0.054p}
* N-well strip of every slice PMOS, 169.2 x 5.73 um (969 um2, 350 um of edge), to the substrate:
* ps2nw (0.0916 fF/um2, mj 0.45, pb 0.53 V; 0.582 fF/um, mjsw 0.24) gives 54 fF of area and
* 156 fF of edge at 1.0 V reverse (196 fF in all at 1.4 V), of which Magic holds 116 fF. The
* PMOS sources and drains are the strip's only p+, and their AD, AS, PD and PS carry all of it.
Cnw_sub vnw vss {0.094p + wires*0.116p}
.ends slice_array_loaded
