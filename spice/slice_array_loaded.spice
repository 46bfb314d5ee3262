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
* Magic extracts no well junctions, so these stay with the drawn array too.
* P-well of the switch NMOS row, about 250 x 4 um, to the DNW at vdd (0.2 fF/um2 and 0.1 fF/um at 1.4 V reverse)
Cpw_dnw vpw vdd 0.25p
* N-wells of the switch PMOS, 31 islands of about 1.5 x 5.7 um, to the substrate. The estimate
* of the earlier row of 250 x 8 um is kept, well above what the islands give.
Cnw_sub vnw vss 0.3p
.ends slice_array_loaded
