.subckt body_bias vref fbb0 fbb1 fbb2 fbb3 vpw vpw_sense vnw vnw_sense vdd vss
xdac vref fbb0 fbb1 fbb2 fbb3 vdac fbb_on vdd vss fbb_dac
xbias fbb_on ready vbp vdd vss well_bias
xbufp vdac vpw vpw_sense vbp ready vdd vss well_buffer_p
xbufn vpw vnw vnw_sense vbp ready vdd vss well_buffer_n
.ends body_bias
