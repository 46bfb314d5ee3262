* STEP WINDOWS
* Each step runs from step_start to step_stop, and its final value is the mean of
* the last 0.2 us. A failed measure keeps its old value, so every result is preset
* to one that the checks below refuse.
let steps = length(step_start)
let pwell_step_us = vector(steps)*0
let nwell_step_us = vector(steps)*0
let pwell_step_mv = vector(steps)*0
let nwell_step_mv = vector(steps)*0
let pwell_peak_v = 0
let nwell_peak_v = 0
let peak_steps = 0
let failed_steps = 0

let k = 0
while k < steps
  let start = step_start[k]
  let stop = step_stop[k]
  let head = stop - 0.2u

  * FINAL VALUES
  let pwell_final = -1e9
  let nwell_final = -1e9
  let dac_final = -1e9
  let supply_final = -1e9
  meas tran pwell_final avg pwell from=$&head to=$&stop
  meas tran nwell_final avg nwell from=$&head to=$&stop
  meas tran dac_final avg dac from=$&head to=$&stop
  meas tran supply_final avg supply from=$&head to=$&stop

  * LAST EXIT FROM THE 5 MV BAND
  let pwell_distance = abs(pwell - pwell_final)
  let nwell_distance = abs(nwell - nwell_final)
  let pwell_enter = -1
  let nwell_enter = -1
  meas tran pwell_enter when pwell_distance=5m cross=last from=$&start to=$&stop
  meas tran nwell_enter when nwell_distance=5m cross=last from=$&start to=$&stop
  if (pwell_enter < start) | (nwell_enter < start) | (pwell_final < -1e8) | (nwell_final < -1e8) | (dac_final < -1e8) | (supply_final < -1e8)
    let failed_steps = failed_steps + 1
  end
  let pwell_step_us[k] = 1e6*(pwell_enter - start)
  let nwell_step_us[k] = 1e6*(nwell_enter - start)

  * SIGNED STATIC ERROR
  let pwell_step_mv[k] = 1e3*(pwell_final - dac_final)
  let nwell_step_mv[k] = 1e3*(nwell_final - supply_final + dac_final)

  * PEAK FORWARD BIAS AFTER CODE 0
  if step_from_zero[k] > 0.5
    let pwell_high = -1e9
    let nwell_high = -1e9
    meas tran pwell_high max pwell from=$&start to=$&stop
    let nwell_forward = supply - nwell
    meas tran nwell_high max nwell_forward from=$&start to=$&stop
    if (pwell_high < -1e8) | (nwell_high < -1e8)
      let failed_steps = failed_steps + 1
    end
    if pwell_high > pwell_peak_v
      let pwell_peak_v = pwell_high
    end
    if nwell_high > nwell_peak_v
      let nwell_peak_v = nwell_high
    end
    let peak_steps = peak_steps + 1
  end
  let k = k + 1
end

* WORST OVER THE STEPS
let pwell_us = vecmax(pwell_step_us)
let nwell_us = vecmax(nwell_step_us)
let pwell_error_mv = pwell_step_mv[0]
let nwell_error_mv = nwell_step_mv[0]
let k = 1
while k < steps
  if abs(pwell_step_mv[k]) > abs(pwell_error_mv)
    let pwell_error_mv = pwell_step_mv[k]
  end
  if abs(nwell_step_mv[k]) > abs(nwell_error_mv)
    let nwell_error_mv = nwell_step_mv[k]
  end
  let k = k + 1
end

if (failed_steps > 0) | (peak_steps < 1)
  echo "error: settle measure found no settling or no peak in $&failed_steps step(s)"
else
  print pwell_us nwell_us pwell_error_mv nwell_error_mv pwell_peak_v nwell_peak_v
end
