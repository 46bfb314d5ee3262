Well buffer loop gain into the slice array wells, fbb codes 1 and 15
* The output network's loss resistors use pi, which ngspice's parameter
* expressions do not define.
.param pi=3.141592653589793
.param upper=0 inject_pv=0 inject_pi=0 inject_nv=0 inject_ni=0

.include ../spice/slice_array.spice
.include output_network.spice

* SUPPLIES
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.2
vbench vbench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

* CODE INPUTS
* Bit 0 is set at both codes, and bits 1 to 3 follow upper.
vlow low_source 0 {vdd}
vhigh high_source 0 {upper*vdd}
xdrive0 low_source 0 0 vbench vbench fbb0 sky130_fd_sc_hd__buf_2
xdrive1 high_source 0 0 vbench vbench fbb1 sky130_fd_sc_hd__buf_2
xdrive2 high_source 0 0 vbench vbench fbb2 sky130_fd_sc_hd__buf_2
xdrive3 high_source 0 0 vbench vbench fbb3 sky130_fd_sc_hd__buf_2
xdrive_en vbench 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* DAC AND BIAS
xdac vref fbb0 fbb1 fbb2 fbb3 vdac fbb_on vdd 0 fbb_dac
xbias fbb_on vbp vdd 0 well_bias

* P-WELL LOOP
* Both loops are rebuilt here from well_opamp with the networks and compensation of
* well_buffer_p and well_buffer_n, because no series probe can be placed inside those
* cells. A change there must be copied here. Sizes are those of the cells.
xpdiv1 vdac pdiv1 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpdiv2 pdiv1 pdiv2 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpdiv3 pdiv2 pdiv3 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpdiv4 pdiv3 pdiv4 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpdiv5 pdiv4 pdiv5 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpdiv6 pdiv5 pquarter 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpdiv7 pquarter pdiv7 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpdiv8 pdiv7 0 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpfb1 vpw pfb1 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpfb2 pfb1 pfb2 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpfb3 pfb2 pfb 0 sky130_fd_pr__res_high_po w=0.35 l=106
xpfb4 pfb 0 0 sky130_fd_pr__res_high_po w=0.35 l=106
xplead vpw pfb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xpamp pquarter pfb pdrive vbp fbb_on vdd 0 well_opamp miller_side=15
xprail vpw 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Probe of Tian's method (Tian et al., Striving for small-signal stability, IEEE
* Circuits and Devices Magazine, 2001), between the op-amp output and the well
vpinject pdrive vpw dc 0 ac {inject_pv}
ipinject 0 vpw dc 0 ac {inject_pi}

* N-WELL LOOP
xnref1 vdd nref1 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref2 nref1 nref2 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref3 nref2 nref3 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref4 nref3 nref4 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref5 nref4 nref5 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref6 nref5 nref6 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref7 nref6 nref7 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref8 nref7 nref8 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref9 nref8 nref9 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref10 nref9 nref10 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref11 nref10 nref 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnref12 nref 0 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin1 vpw nin1 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin2 nin1 nin2 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin3 nin2 nin3 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin4 nin3 nin4 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin5 nin4 nin5 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin6 nin5 nin6 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin7 nin6 nin7 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin8 nin7 nin8 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin9 nin8 nin9 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnin10 nin9 nfb 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb1 vnw nfb1 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb2 nfb1 nfb2 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb3 nfb2 nfb3 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb4 nfb3 nfb4 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb5 nfb4 nfb5 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb6 nfb5 nfb6 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb7 nfb6 nfb7 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb8 nfb7 nfb8 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb9 nfb8 nfb9 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnfb10 nfb9 nfb 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnground nfb 0 0 sky130_fd_pr__res_high_po w=0.35 l=106
xnlead vnw nfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xnlead_in vpw nfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xnamp nref nfb ndrive vbp fbb_on vdd 0 well_opamp miller_side=10
xnrail vnw vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Probe of Tian's method
vninject ndrive vnw dc 0 ac {inject_nv}
ininject 0 vnw dc 0 ac {inject_ni}

* WELL LOAD
* LO stopped and held low behind its 50 ohm source, every slice enabled
vlo lo_source 0 0
rlo lo_source lo 50
xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 vpw vnw slice_array
xnetwork rf_out load 0 output_network

.control
set num_threads=1
* Each loop is run once with the voltage probe and once with the current probe. The two
* return ratios tv and ti give the loop gain (tv ti - 1)/(tv + ti + 2).

* CODE 1, P-WELL
alterparam upper=0
alterparam inject_pv=1
reset
ac dec 20 1 1g
alterparam inject_pv=0
alterparam inject_pi=1
reset
ac dec 20 1 1g
let tv = -(ac1.v(vpw)+1)/ac1.v(vpw)
let ti = -i(vpinject)/(i(vpinject)+1)
let loop_db = db((tv*ti-1)/(tv+ti+2))
let loop_deg = 180/pi*cph((tv*ti-1)/(tv+ti+2))
meas ac pwell_fc1_hz when loop_db=0 fall=1
meas ac pwell_phase1_deg find loop_deg when loop_db=0 fall=1

* CODE 1, N-WELL
alterparam inject_pi=0
alterparam inject_nv=1
reset
ac dec 20 1 1g
alterparam inject_nv=0
alterparam inject_ni=1
reset
ac dec 20 1 1g
let tv = -(ac3.v(vnw)+1)/ac3.v(vnw)
let ti = -i(vninject)/(i(vninject)+1)
let loop_db = db((tv*ti-1)/(tv+ti+2))
let loop_deg = 180/pi*cph((tv*ti-1)/(tv+ti+2))
meas ac nwell_fc1_hz when loop_db=0 fall=1
meas ac nwell_phase1_deg find loop_deg when loop_db=0 fall=1

* CODE 15, P-WELL
alterparam upper=1
alterparam inject_ni=0
alterparam inject_pv=1
reset
ac dec 20 1 1g
alterparam inject_pv=0
alterparam inject_pi=1
reset
ac dec 20 1 1g
let tv = -(ac5.v(vpw)+1)/ac5.v(vpw)
let ti = -i(vpinject)/(i(vpinject)+1)
let loop_db = db((tv*ti-1)/(tv+ti+2))
let loop_deg = 180/pi*cph((tv*ti-1)/(tv+ti+2))
meas ac pwell_fc15_hz when loop_db=0 fall=1
meas ac pwell_phase15_deg find loop_deg when loop_db=0 fall=1

* CODE 15, N-WELL
alterparam inject_pi=0
alterparam inject_nv=1
reset
ac dec 20 1 1g
alterparam inject_nv=0
alterparam inject_ni=1
reset
ac dec 20 1 1g
let tv = -(ac7.v(vnw)+1)/ac7.v(vnw)
let ti = -i(vninject)/(i(vninject)+1)
let loop_db = db((tv*ti-1)/(tv+ti+2))
let loop_deg = 180/pi*cph((tv*ti-1)/(tv+ti+2))
meas ac nwell_fc15_hz when loop_db=0 fall=1
meas ac nwell_phase15_deg find loop_deg when loop_db=0 fall=1

* TAIL HEADROOM AT CODE 15
alterparam inject_ni=0
reset
op
let pwell_tail_vsd_v = v(vdd) - v(xpamp.tail)
let nwell_tail_vsd_v = v(vdd) - v(xnamp.tail)

* WORST MARGIN
let pwell_pm_deg = 180 + ac2.pwell_phase1_deg
if ac6.pwell_phase15_deg < ac2.pwell_phase1_deg
  let pwell_pm_deg = 180 + ac6.pwell_phase15_deg
end
let nwell_pm_deg = 180 + ac4.nwell_phase1_deg
if ac8.nwell_phase15_deg < ac4.nwell_phase1_deg
  let nwell_pm_deg = 180 + ac8.nwell_phase15_deg
end
print pwell_pm_deg nwell_pm_deg pwell_tail_vsd_v nwell_tail_vsd_v
.endc
.end
