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
