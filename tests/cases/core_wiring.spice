* core wiring with comments and continuation lines

.subckt scpa_core vdd vss lo_in rf_out en0 en1
+ fbb0 fbb1 fbb2 fbb3 vref
* AMPLITUDE PATH
xlo lo_in lo vdd vss lo_buffer
xarr lo en0 en1
+ rf_out vdd vss vpw vnw slice_array_loaded
Cwire lo vss 60f $ an estimated load stays where it is

* BODY BIAS
xbody vref fbb0 fbb1 fbb2 fbb3 vpw vpw vnw vnw vdd vss body_bias spare=2p $ vdd is named in a comment
.ends scpa_core
