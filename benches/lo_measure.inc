* RISING CROSSINGS OF MID-SUPPLY
let periods = floor(time[length(time) - 1]/period)
let step = time[1] - time[0]
let full = v(logic)[0]
let above = v(lo) gt 0.5*full
let points = length(above)
let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
let marked = rising*vector(points - 1)
let last_rise = vecmax(marked)

* WINDOWS CENTRED ON THE FINAL PHASE
* Each window is one LO period centred on the phase of the last rising crossing, so a line
* that follows the LO crosses once near the centre of every window.
let phase = (last_rise + 1)*step - floor((last_rise + 1)*step/period)*period
let offset = phase - period/2
if offset < 0
  let offset = offset + period
end

* LOCK AND FULL SWING PER PERIOD
* A window counts as ready with exactly one rising crossing within an eighth of a period of its
* centre and a swing below 10% and above 90% of the final supply. A stuck line, or one running at
* its own frequency, keeps missing windows to the end of the run. A line running near the LO
* frequency passes a few windows next to the final phase, so fewer than 20 ready windows at the
* end of the run also report 1000 ns.
let last_miss = -1
let k = 0
while k < periods - 1
  let start = k*period + offset
  let first_mark = ceil(start/step) - 1
  if first_mark < 0
    let first_mark = 0
  end
  let last_mark = ceil((start + period)/step) - 2
  let marks = last_mark - first_mark + 1
  let count = mean(rising[$&first_mark,$&last_mark])*marks
  let crossing = (mean(marked[$&first_mark,$&last_mark])*marks + 1)*step
  let line_top = vecmax(v(lo)[$&first_mark,$&last_mark])
  let line_bottom = vecmin(v(lo)[$&first_mark,$&last_mark])
  if abs(count - 1) > 0.5
    let last_miss = k
  else
    if abs(crossing - start - period/2) > period/8
      let last_miss = k
    end
  end
  if (line_top < 0.9*full) | (line_bottom > 0.1*full)
    let last_miss = k
  end
  let k = k + 1
end
let ready_ns = ((last_miss + 1)*period + offset)*1e9
if last_miss > periods - 22
  let ready_ns = 1000
end
print ready_ns

* DUTY CYCLE OVER THE LAST 8 PERIODS
let tail = points - 1 - floor(8*period/step)
let lo_duty_pct = 100*mean(above[tail,points-1])
print lo_duty_pct
