* WINDOWS
* One window of eight whole LO periods at the end of each hold. Window 0 is code 31 before the
* sweep, window k holds code 31 - k, and window 31 holds code 31 again.
let period = 1/2.44e9
let load_i = load*cos(2*pi*2.44e9*time)
let load_q = load*sin(2*pi*2.44e9*time)
let in_phase = vector(32)
let quadrature = vector(32)
let window = 0
while window < 32
  let stop = period*floor((first + window*hold)/period + 1e-6)
  let start = stop - 8*period
  meas tran part_i integ load_i from=$&start to=$&stop
  meas tran part_q integ load_q from=$&start to=$&stop
  let in_phase[window] = part_i
  let quadrature[window] = part_q
  let window = window + 1
end

* PHASE AGAINST CODE 31
* For a load of sin(wt + phi) the phasor in_phase + j quadrature turns as -phi, so code 31's
* phasor over each window's gives phi less that of code 31, leading positive, within +-180 degrees.
let phasor = in_phase + j(quadrature)
let phase_deg = 180/pi*ph(phasor[0]/phasor)
let sweep_deg = phase_deg[0,30]
let ampm_deg = vecmax(sweep_deg) - vecmin(sweep_deg)
let phase16_deg = phase_deg[15]
let return_deg = phase_deg[31]

* OUTPUT AT CODES 31 AND 1
let amplitude = 2*mag(phasor)/(8*period)
let pout31_dbm = 10*log10(1e3*amplitude[0]^2/100)
let pout1_dbm = 10*log10(1e3*amplitude[30]^2/100)
print ampm_deg phase16_deg return_deg pout31_dbm pout1_dbm
