* Slice array, 31 slices on the unit capacitors and the well decoupling

.subckt slice_array lo en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16
+ en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 rf_out vdd vss vpw vnw
* SLICES
* Slice k drives bottom plate k.
Xslice0 lo en0 b0 vdd vss vpw vnw slice
Xslice1 lo en1 b1 vdd vss vpw vnw slice
Xslice2 lo en2 b2 vdd vss vpw vnw slice
Xslice3 lo en3 b3 vdd vss vpw vnw slice
Xslice4 lo en4 b4 vdd vss vpw vnw slice
Xslice5 lo en5 b5 vdd vss vpw vnw slice
Xslice6 lo en6 b6 vdd vss vpw vnw slice
Xslice7 lo en7 b7 vdd vss vpw vnw slice
Xslice8 lo en8 b8 vdd vss vpw vnw slice
Xslice9 lo en9 b9 vdd vss vpw vnw slice
Xslice10 lo en10 b10 vdd vss vpw vnw slice
Xslice11 lo en11 b11 vdd vss vpw vnw slice
Xslice12 lo en12 b12 vdd vss vpw vnw slice
Xslice13 lo en13 b13 vdd vss vpw vnw slice
Xslice14 lo en14 b14 vdd vss vpw vnw slice
Xslice15 lo en15 b15 vdd vss vpw vnw slice
Xslice16 lo en16 b16 vdd vss vpw vnw slice
Xslice17 lo en17 b17 vdd vss vpw vnw slice
Xslice18 lo en18 b18 vdd vss vpw vnw slice
Xslice19 lo en19 b19 vdd vss vpw vnw slice
Xslice20 lo en20 b20 vdd vss vpw vnw slice
Xslice21 lo en21 b21 vdd vss vpw vnw slice
Xslice22 lo en22 b22 vdd vss vpw vnw slice
Xslice23 lo en23 b23 vdd vss vpw vnw slice
Xslice24 lo en24 b24 vdd vss vpw vnw slice
Xslice25 lo en25 b25 vdd vss vpw vnw slice
Xslice26 lo en26 b26 vdd vss vpw vnw slice
Xslice27 lo en27 b27 vdd vss vpw vnw slice
Xslice28 lo en28 b28 vdd vss vpw vnw slice
Xslice29 lo en29 b29 vdd vss vpw vnw slice
Xslice30 lo en30 b30 vdd vss vpw vnw slice

* CAPACITORS
Xcaps b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25
+ b26 b27 b28 b29 b30 rf_out vss cap_array

* WELL DECOUPLING
* MIM, because each well sits within 0.4 V of its return rail, where a MOS capacitor is in
* depletion and its value moves with the body-bias code.
Xdecap_pw vpw vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=8 $ 10.1 pF
Xdecap_nw vnw vdd sky130_fd_pr__cap_mim_m3_1 W=23.8 L=23.8 m=16 $ 18.4 pF; the drawn rows add about 1.2 pF and the slice PMOS junctions and the well about 0.6 pF
.ends slice_array
