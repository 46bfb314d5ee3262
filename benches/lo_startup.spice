LO buffer start-up from a supply ramp into the 31 slice inputs
.include ../spice/slice_array.spice
.include ../benches/output_network.spice
.param lo_dbm=0
* The output network writes its losses with pi, which ngspice's hsa mode leaves undefined.
.param pi=3.141592653589793
.option num_threads=1

* SUPPLIES
Vsupply supply 0 pwl(0 0 20n {vdd})
Rsupply supply vdd 0.2
Vlogic logic 0 {vdd}

* LO SOURCE
Vlo lo_source 0 sin(0 {sqrt(8*50*1e-3*pwr(10,lo_dbm/10))} 2.44e9)
Rlo lo_source lo_in 50

* ENABLES HELD LOW
Venable enable_source 0 pwl(0 0 220n 0)
Xenable enable_source 0 0 logic logic en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* Wells sit on their rails, as at body-bias code 0.
Xbuffer lo_in lo vdd 0 lo_buffer
Xarray lo en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ rf_out vdd 0 0 vdd slice_array
Xnetwork rf_out load 0 output_network

.control
set num_threads=1
save v(lo) v(logic)
tran 10p 220n

* FULL SWING PER LO PERIOD
* A period counts as ready when the line passes below 10% and above 90% of the final supply.
* The last period that misses sets ready_ns; a miss in the final period reports 1000 ns.
let period = 1/2.44e9
let periods = floor(220e-9/period)
let high_level = 0.9*v(logic)[0]
let low_level = 0.1*v(logic)[0]
let last_miss = -1
let k = 0
while k < periods
  let start = k*period
  let stop = (k + 1)*period
  meas tran line_top max v(lo) from=$&start to=$&stop
  meas tran line_bottom min v(lo) from=$&start to=$&stop
  if (line_top < high_level) | (line_bottom > low_level)
    let last_miss = k
  end
  let k = k + 1
end
let ready_ns = (last_miss + 1)*period*1e9
if last_miss = periods - 1
  let ready_ns = 1000
end
print ready_ns

* DUTY CYCLE OF THE LAST PERIOD
let mid_level = 0.5*v(logic)[0]
meas tran last_rise when v(lo)=$&mid_level rise=last
meas tran last_fall when v(lo)=$&mid_level fall=last
let high_time = last_fall - last_rise
if high_time < 0
  let high_time = high_time + period
end
let lo_duty_pct = 100*high_time/period
print lo_duty_pct
.endc
