macsig CBSS DAC charge, + - - + bit pattern

.include benches/ports.inc

.param strobe_guess = 7n
.param cycles = 28

* Supply and reference values for the measurements
Vdd vdd 0 {vdd}
Vvref_nominal vref_nominal 0 {vref}

* Inputs shorted at 0.9 V through 100 ohm
Vinp inp_source 0 0.9
Rinp inp_source inp 100
Rinn inp_source inn 100
Vtest test 0 0

* Comparator input standing in for int2
* The + - - + pattern drives the bit with 0.1 V against the comparator's offset.
* 0.28 of the first integrator's output is added. In the phase of the pattern that
* keeps OTA1 within 1.5 steps of zero it disagrees with the pattern only half a step
* from zero, where it is too weak to override it. In the other phase it overrides the
* pattern 1.5 steps out, which moves the pattern into the centred phase whatever state
* the divider and the offset leave. The pattern changes half a clock after each strobe.
Vpattern pattern 0 pulse(-1 1 {ts/4 + strobe_guess + 2*ts} 200p 200p {2*ts - 200p} {4*ts})
Bbit_p bit_p_source 0 V = 0.9 + 0.05*v(pattern) + 0.14*(v(y1p) - v(y1n))
Bbit_n bit_n_source 0 V = 0.9 - 0.05*v(pattern) - 0.14*(v(y1p) - v(y1n))
Rbit_p bit_p_source bit_p 5k
Rbit_n bit_n_source bit_n 5k

* Blocks around the first integrator
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 bias
xclock vdd 0 clk ck ph strobe q s sb bs clockgen
xcosine vdd 0 vref ck ib3 ib4 vr vrb ph cosine_ref
xcomparator vdd 0 bit_p bit_n strobe q qb comparator
xint1 vdd 0 inp inn test vcm ib1 vr vrb s sb y1p y1n int1_core
xint2 vdd 0 y1p y1n vcm ib2 vr vrb s sb y2p y2n int2

* Comparator input standing in as int2's load
Cy2p y2p 0 20f
Cy2n y2n 0 20f

* Set start: first integrator at its common mode, cosine filters at their mean
.ic v(y1p)=0.9 v(y1n)=0.9
.ic v(xcosine.filt_a1)={vdd/2} v(xcosine.filt_a2)={vdd/2} v(xcosine.filt_a3)={vdd/2}
.ic v(xcosine.filt_b1)={vdd/2} v(xcosine.filt_b2)={vdd/2} v(xcosine.filt_b3)={vdd/2}

.tran 0.125n {cycles*ts} 0 1n

.control
save v(vdd) v(vref_nominal) v(strobe) v(vr) v(vrb) v(s) v(y1p) v(y1n)
run

* Resample on the 0.125 ns grid for indexing
let y1 = v(y1p) - v(y1n)
let vr_level = v(vr)
let steer = v(s)
let strobe_wave = v(strobe)
let supply = v(vdd)
let vref_wave = v(vref_nominal)
linearize y1 vr_level steer strobe_wave supply vref_wave

* Strobe delay after the clock falling edge
meas tran vdd_end find supply at=0.8u
let strobe_level = vdd_end/2
meas tran strobe_last when strobe_wave=$&strobe_level rise=last
let strobe_delay = strobe_last - 0.75*31.25e-9 - floor((strobe_last - 0.75*31.25e-9)/31.25e-9)*31.25e-9
print strobe_delay

* Sample the integrator and VR on each strobe of the last 12 clocks
meas tran vref_value find vref_wave at=0.5u
let first = 12
let index = 0
let rising_plus = 0
let rising_plus_count = 0
let rising_minus = 0
let rising_minus_count = 0
let falling_plus = 0
let falling_plus_count = 0
let falling_minus = 0
let falling_minus_count = 0
let opening_sample = floor((0.75*31.25e-9 + strobe_delay + first*31.25e-9)/0.125e-9)
let starting_level = y1[opening_sample]
print starting_level

* Sort the steps by the direction of VR and by the bit, which a step's sign gives
while index < 12
  let moment = 0.75*31.25e-9 + strobe_delay + (first + index)*31.25e-9
  let here = floor(moment/0.125e-9)
  let next = floor((moment + 31.25e-9)/0.125e-9)
  let step = y1[next] - y1[here]
  if vr_level[here] < vref_value/2
    if step < 0
      let rising_plus = rising_plus + step
      let rising_plus_count = rising_plus_count + 1
    else
      let rising_minus = rising_minus + step
      let rising_minus_count = rising_minus_count + 1
    end
  else
    if step < 0
      let falling_plus = falling_plus + step
      let falling_plus_count = falling_plus_count + 1
    else
      let falling_minus = falling_minus + step
      let falling_minus_count = falling_minus_count + 1
    end
  end
  let index = index + 1
end
print rising_plus_count rising_minus_count falling_plus_count falling_minus_count

* Halve the difference of the two bits in each direction, which cancels offset charge
let charge_rising = (rising_minus/rising_minus_count - rising_plus/rising_plus_count)/2
let charge_falling = (falling_minus/falling_minus_count - falling_plus/falling_plus_count)/2
print charge_rising charge_falling

* Steering edge against the plateau, over the strobes where S moves
* The steering kicks VR by a few millivolts for about 2.5 ns, so the plateau is
* searched outward from 3 ns either side of the edge.
let steer_level = vdd_end/2
let after_start_ns = 1e3
let before_end_ns = 1e3
let index = 0
while index < 12
  let here = floor((0.75*31.25e-9 + strobe_delay + (first + index)*31.25e-9)/0.125e-9)
  let level = vr_level[here]
  let edge = here - 16
  let found = 0
  while edge < here + 120 & found = 0
    let following = edge + 1
    if (steer[edge] - steer_level)*(steer[following] - steer_level) < 0
      let found = edge
    end
    let edge = edge + 1
  end
  if found > 0
    let opening = found - 24
    while abs(vr_level[opening] - level) < 0.0025*vref_value & opening > here - 160
      let opening = opening - 1
    end
    let closing = found + 24
    while abs(vr_level[closing] - level) < 0.0025*vref_value & closing < here + 160
      let closing = closing + 1
    end
    let early = (found - opening)*0.125
    let late = (closing - found)*0.125
    if early < after_start_ns
      let after_start_ns = early
    end
    if late < before_end_ns
      let before_end_ns = late
    end
  end
  let index = index + 1
end
let steer_after_plateau_start_ns = after_start_ns
let steer_before_plateau_end_ns = before_end_ns
print steer_after_plateau_start_ns steer_before_plateau_end_ns

* Coefficient from the differential step 2 Q / C_int1, against the unit ratio 1/5
let coefficient = (charge_rising + charge_falling)/2/2/vref_value
let coefficient_error_pct = 100*(coefficient/0.2 - 1)
let half_period_mismatch_pct = 200*(charge_rising - charge_falling)/(charge_rising + charge_falling)
print coefficient coefficient_error_pct half_period_mismatch_pct
.endc

.end
