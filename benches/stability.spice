Well buffer loop gain into the slice array wells, fbb codes 1 and 15
.param upper=0 inject_pv=0 inject_pi=0 inject_nv=0 inject_ni=0

.include ../spice/slice_array.spice
.include ../spice/slice_array_loaded.spice
.include ../spice/well_buffer_p.spice
.include ../spice/well_buffer_n.spice
.include ../spice/body_bias.spice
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

* BODY BIAS
xbody vref fbb0 fbb1 fbb2 fbb3 vpw pwell_sense vnw nwell_sense vdd 0 body_bias

* LOOP PROBES
* Each loop is broken between its well and its sense port, where the well is driven
* from a low impedance and the sense port sees only the feedback network. The
* sources carry 0 V and 0 A at DC, so the operating point is that of the macro.
vpwell_probe vpw pwell_sense dc 0 ac {inject_pv}
ipwell_probe 0 pwell_sense dc 0 ac {inject_pi}
vnwell_probe vnw nwell_sense dc 0 ac {inject_nv}
inwell_probe 0 nwell_sense dc 0 ac {inject_ni}

* WELL LOAD
* LO stopped and held low behind its 50 ohm source, every slice enabled
vlo lo_source 0 0
rlo lo_source lo 50
xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 vpw vnw slice_array_loaded wires=0
xnetwork rf_out load 0 output_network

.control
set num_threads=1
* Tian's method (Tian et al., Striving for small-signal stability, IEEE Circuits and
* Devices Magazine, 2001). Each loop is run once with the voltage probe and once with
* the current probe, and the two return ratios tv and ti give the loop gain
* (tv ti - 1)/(tv + ti + 2).

* CODE 1, P-WELL
alterparam upper=0
alterparam inject_pv=1
reset
ac dec 20 1 1g
alterparam inject_pv=0
alterparam inject_pi=1
reset
ac dec 20 1 1g
let tv = -(ac1.v(pwell_sense)+1)/ac1.v(pwell_sense)
let ti = -i(vpwell_probe)/(i(vpwell_probe)+1)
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
let tv = -(ac3.v(nwell_sense)+1)/ac3.v(nwell_sense)
let ti = -i(vnwell_probe)/(i(vnwell_probe)+1)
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
let tv = -(ac5.v(pwell_sense)+1)/ac5.v(pwell_sense)
let ti = -i(vpwell_probe)/(i(vpwell_probe)+1)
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
let tv = -(ac7.v(nwell_sense)+1)/ac7.v(nwell_sense)
let ti = -i(vnwell_probe)/(i(vnwell_probe)+1)
let loop_db = db((tv*ti-1)/(tv+ti+2))
let loop_deg = 180/pi*cph((tv*ti-1)/(tv+ti+2))
meas ac nwell_fc15_hz when loop_db=0 fall=1
meas ac nwell_phase15_deg find loop_deg when loop_db=0 fall=1

* TAIL HEADROOM AT CODE 15
alterparam inject_ni=0
reset
op
let pwell_tail_vsd_v = v(vdd) - v(xbody.xbufp.xamp.tail)
let nwell_tail_vsd_v = v(vdd) - v(xbody.xbufn.xamp.tail)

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
