.subckt fbb_dac vref fbb0 fbb1 fbb2 fbb3 vdac fbb_on vdd vss
* INPUT INVERTERS
* minimum size, static levels
xinv0_p fbb0_bar fbb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_n fbb0_bar fbb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p fbb1_bar fbb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_n fbb1_bar fbb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p fbb2_bar fbb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_n fbb2_bar fbb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p fbb3_bar fbb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_n fbb3_bar fbb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE
* NAND of the complements, so any set bit raises fbb_on. Minimum size, static.
xon0_p fbb_on fbb0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon1_p fbb_on fbb1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon2_p fbb_on fbb2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon3_p fbb_on fbb3_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon0_n fbb_on fbb0_bar on_mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon1_n on_mid0 fbb1_bar on_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon2_n on_mid1 fbb2_bar on_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon3_n on_mid2 fbb3_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STRING
* equal segments of about 2 kohm, 13 uA from 0.4 V
xseg1 tap1 vss vss sky130_fd_pr__res_high_po w=1 l=5
xseg2 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=5
xseg3 tap3 tap2 vss sky130_fd_pr__res_high_po w=1 l=5
xseg4 tap4 tap3 vss sky130_fd_pr__res_high_po w=1 l=5
xseg5 tap5 tap4 vss sky130_fd_pr__res_high_po w=1 l=5
xseg6 tap6 tap5 vss sky130_fd_pr__res_high_po w=1 l=5
xseg7 tap7 tap6 vss sky130_fd_pr__res_high_po w=1 l=5
xseg8 tap8 tap7 vss sky130_fd_pr__res_high_po w=1 l=5
xseg9 tap9 tap8 vss sky130_fd_pr__res_high_po w=1 l=5
xseg10 tap10 tap9 vss sky130_fd_pr__res_high_po w=1 l=5
xseg11 tap11 tap10 vss sky130_fd_pr__res_high_po w=1 l=5
xseg12 tap12 tap11 vss sky130_fd_pr__res_high_po w=1 l=5
xseg13 tap13 tap12 vss sky130_fd_pr__res_high_po w=1 l=5
xseg14 tap14 tap13 vss sky130_fd_pr__res_high_po w=1 l=5
xseg15 vref tap14 vss sky130_fd_pr__res_high_po w=1 l=5

* SELECTION TREE
* a few kohm each at the slow corner, small against the 800 kohm load
xpass0_0 sel0_0 fbb0_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_1 sel0_0 fbb0 tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_2 sel0_1 fbb0_bar tap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_3 sel0_1 fbb0 tap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_4 sel0_2 fbb0_bar tap4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_5 sel0_2 fbb0 tap5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_6 sel0_3 fbb0_bar tap6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_7 sel0_3 fbb0 tap7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_8 sel0_4 fbb0_bar tap8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_9 sel0_4 fbb0 tap9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_10 sel0_5 fbb0_bar tap10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_11 sel0_5 fbb0 tap11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_12 sel0_6 fbb0_bar tap12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_13 sel0_6 fbb0 tap13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_14 sel0_7 fbb0_bar tap14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_15 sel0_7 fbb0 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpass1_0 sel1_0 fbb1_bar sel0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_1 sel1_0 fbb1 sel0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_2 sel1_1 fbb1_bar sel0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_3 sel1_1 fbb1 sel0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_4 sel1_2 fbb1_bar sel0_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_5 sel1_2 fbb1 sel0_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_6 sel1_3 fbb1_bar sel0_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_7 sel1_3 fbb1 sel0_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpass2_0 sel2_0 fbb2_bar sel1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2_1 sel2_0 fbb2 sel1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2_2 sel2_1 fbb2_bar sel1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2_3 sel2_1 fbb2 sel1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpass3_0 vdac fbb3_bar sel2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass3_1 vdac fbb3 sel2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fbb_dac
