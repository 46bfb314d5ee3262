* SCPA macro without its decoder, wiring only

.subckt scpa_core vdd vss lo_in rf_out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 fbb0 fbb1 fbb2 fbb3 vref
* AMPLITUDE PATH
xlo lo_in lo vdd vss lo_buffer
xarr lo en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ rf_out vdd vss vpw vnw slice_array_loaded wires=0

* BODY BIAS
xbody vref fbb0 fbb1 fbb2 fbb3 vpw vpw vnw vnw vdd vss body_bias $ sense inputs join the wells at the array's ports
.ends scpa_core
