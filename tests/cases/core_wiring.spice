* core wiring with comments and continuation lines

.subckt scpa_core vdd vss lo_in rf_out en0 en1
+ fbb0 vref
* AMPLITUDE PATH
xlo lo_in lo vdd vss lo_buffer
xarr lo en0 en1
+ rf_out vdd vss vpw vnw slice_array_loaded
Cwire lo vss 60f $ an estimated load stays where it is

* BODY BIAS
xdac vref fbb0 vdac fbb_on vdd vss fbb_dac
xbufn vpw vnw vnw vbp fbb_on vdd vss well_buffer_n miller=2p $ vdd is named in a comment
.ends scpa_core
