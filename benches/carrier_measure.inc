* WINDOWS
* Eight whole LO periods each. The trim's window holds periods 45 to 53, as the trim bench
* takes it, and the steady window periods 106 to 114.
let period = 1/2.44e9
let trim_start = 45*period
let trim_stop = 53*period
let steady_start = 106*period
let steady_stop = 114*period

* FUNDAMENTAL INTO 50 OHMS
let load_i = load*cos(2*pi*2.44e9*time)
let load_q = load*sin(2*pi*2.44e9*time)
meas tran steady_i integ load_i from=$&steady_start to=$&steady_stop
meas tran steady_q integ load_q from=$&steady_start to=$&steady_stop
meas tran trim_i integ load_i from=$&trim_start to=$&trim_stop
meas tran trim_q integ load_q from=$&trim_start to=$&trim_stop
let steady_amplitude = 2*sqrt(steady_i^2 + steady_q^2)/(8*period)
let trim_amplitude = 2*sqrt(trim_i^2 + trim_q^2)/(8*period)
let pout_mw = 1e3*steady_amplitude^2/100
let pout_dbm = 10*log10(pout_mw)
let pout_trim_dbm = 10*log10(1e3*trim_amplitude^2/100)
let pout_drift_db = pout_dbm - pout_trim_dbm

* SUPPLY POWER
meas tran supply_j integ supply_power from=$&steady_start to=$&steady_stop
let supply_mw = 1e3*supply_j/(8*period)
let se_pct = 100*pout_mw/supply_mw

* BOTTOM-PLATE DUTY CYCLE
let high_end = plate_end gt half
let high_centre = plate_centre gt half
meas tran high_end_s integ high_end from=$&steady_start to=$&steady_stop
meas tran high_centre_s integ high_centre from=$&steady_start to=$&steady_stop
let duty_end_pct = 100*high_end_s/(8*period)
let duty_centre_pct = 100*high_centre_s/(8*period)

print pout_dbm pout_trim_dbm pout_drift_db pout_mw supply_mw se_pct
print duty_end_pct duty_centre_pct
