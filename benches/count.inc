* Ones density of the bitstream over the counted clocks

.control
* Sample BS midway between clock rising edges, after BS has moved
let index = 0
let ones = 0
let samples = 0
let samples = length(bitstream)
let clocks = count_clocks
let last_sample = floor((count_start + (clocks - 0.25)*31.25e-9)/0.125e-9)
if last_sample >= samples
  echo "error: the bitstream is missing or ends before the last counted clock"
else
  while index < clocks
    let sample = floor((count_start + (index + 0.75)*31.25e-9)/0.125e-9)
    if bitstream[sample] > 0.85
      let ones = ones + 1
    end
    let index = index + 1
  end
  let ones_density = ones/clocks
  print ones ones_density
end
.endc

* Comparator decisions against the second integrator over the counted clocks

.control
* Find each strobe in a window of one period from a quarter clock into its clock
* The decision is read in the last sample before STROBE falls, where the bit is
* captured, and a strobe that is missing or glitches counts as wrong.
let strobe_high = strobe_wave gt 0.85
let wave_samples = length(strobe_high)
let period_samples = 250
let high_samples = 187
let ramp = vector(period_samples)
let index = 0
let decisions_checked = 0
let wrong_decisions = 0
while index < count_clocks
  let first = floor((count_start + (index + 0.25)*31.25e-9)/0.125e-9)
  let edges = 0
  if first + period_samples < wave_samples
    let window = strobe_high[first, first + period_samples]
    let rises = window[1, period_samples]*(1 - window[0, period_samples - 1])
    if floor(mean(rises)*period_samples + 0.5) = 1
      let rise = first + 1 + floor(mean(rises*ramp)*period_samples + 0.5)
      if rise + high_samples < wave_samples
        let window = strobe_high[rise, rise + high_samples]
        let falls = window[0, high_samples - 1]*(1 - window[1, high_samples])
        let edges = floor(mean(falls)*high_samples + 0.5)
      end
    end
  end
  if edges = 1
    let fall = rise + floor(mean(falls*ramp[0, high_samples - 1])*high_samples + 0.5)
    let input = y2[rise]
    if abs(input) > 0.002
      let decisions_checked = decisions_checked + 1
      let state = decision[fall]
      if input > 0
        if state < 0.85
          let wrong_decisions = wrong_decisions + 1
        end
      else
        if state > 0.85
          let wrong_decisions = wrong_decisions + 1
        end
      end
    end
  else
    echo "error: no single clean strobe in counted clock $&index"
    let wrong_decisions = wrong_decisions + 1
  end
  let index = index + 1
end
print decisions_checked
print wrong_decisions
.endc
