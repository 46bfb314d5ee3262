* SCPA macro top level, wiring only

.subckt scpa_top vdd vss lo_in rf_out code0 code1 code2 code3 code4 clk rst_n fbb0 fbb1 fbb2 fbb3 vref
xdec clk rst_n code0 code1 code2 code3 code4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ vdd vss scpa_decoder
xcore vdd vss lo_in rf_out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 fbb0 fbb1 fbb2 fbb3 vref
+ scpa_core
.ends scpa_top
