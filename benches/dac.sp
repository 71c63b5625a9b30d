macsig CBSS DAC charge, whole modulator on a slow input

.include circuits/macsig.spice
.include benches/ports.inc

* The loop chooses the bits, so both integrators stay in range over every seed's
* offsets, and tools/dac_fit.py separates the DAC charge from the rest of each step.
.param unit_ratio = 0.05
.csparam unit_ratio = {unit_ratio}
.csparam vref_value = {vref}

* Count the 28 steps after the first 16 clocks
* In some seeds the operating point needed gmin stepping and left the bias of the
* cosine buffers off; their cosine started four clocks late, and the loop had settled
* again by the 16th clock at ss_cold.
.param settle = 16
.csparam settle = {settle}
.param cycles = 45

* Supply, and VREF's value for the measurements
Vdd vdd 0 {vdd}
Vvref_nominal vref_nominal 0 {vref}

* Input of 0.15 V differential around 0.9 V, 100 ohm each side, with a slow sine of 50 mV peak
* Near 0.15 FS at every corner the ones density sits near 0.6, so the loop takes both
* bits on both cosine directions after both a repeated and a changed bit within a few
* clocks. On a steady input the loop locked in some seeds into a pattern that put every
* changed plus bit on one cosine direction; the sine, at fs/23, moves the pattern's phase
* against the divider, and tools/dac_fit.py takes its charge from the input's mean over
* each step.
* input_offset moves the positive side only, for the bench's floor (make dac-floor)
.param input_offset = 0
Vinp inp_source 0 sin({0.975 + input_offset} 0.025 {1/(23*ts)} 0 0 0)
Vinn inn_source 0 sin(0.825 0.025 {1/(23*ts)} 0 0 180)
Rinp inp_source inp 100
Rinn inn_source inn 100
Vtest test 0 0

xdut vdd 0 vref ibias clk inp inn test bs macsig

* Set start: integrators at VCM, cosine filters at their mean, buffer inputs at their bias
* The filters' mean sits about 10 mV below half the supply at every corner, because
* the drivers' edges differ. Starting them at half the supply would leave the coupling
* capacitors that much off, and that offset at the buffer inputs decays over about
* 300 ns while it skews the rising against the falling edge.
.ic v(xdut.y1p)={vdd/2} v(xdut.y1n)={vdd/2} v(xdut.y2p)={vdd/2} v(xdut.y2n)={vdd/2}
.ic v(xdut.xcosine.half)={vref/2} v(xdut.xcosine.in_a)={vref/2} v(xdut.xcosine.in_b)={vref/2}
.ic v(xdut.xcosine.filt_a1)={vdd/2 - 0.01} v(xdut.xcosine.filt_a2)={vdd/2 - 0.01} v(xdut.xcosine.filt_a3)={vdd/2 - 0.01}
.ic v(xdut.xcosine.filt_b1)={vdd/2 - 0.01} v(xdut.xcosine.filt_b2)={vdd/2 - 0.01} v(xdut.xcosine.filt_b3)={vdd/2 - 0.01}

* Solve with KLU and bypass quiet devices
* KLU breaks .noise, so the option stays in the transient decks instead of [spice].
.option klu bypass=1

* Cap the time step at 0.25 ns
* With 1 ns steps the half-period figure moved by up to 0.24% with the solver's
* tolerance; at 0.25 ns it agrees with a tenfold tighter tolerance within 0.01%.
.tran 0.125n {cycles*ts} 0 0.25n

.control
save v(vdd) v(vref_nominal) v(inp) v(inn) v(xdut.strobe) v(xdut.vr) v(xdut.p) v(xdut.n) v(xdut.y1p) v(xdut.y1n)
run

* Resample on the 0.125 ns grid for indexing
let y1 = v(xdut.y1p) - v(xdut.y1n)
let vr_level = v(xdut.vr)
let joined = v(xdut.p) + v(xdut.n)
let strobe_wave = v(xdut.strobe)
let supply = v(vdd)
let vref_wave = v(vref_nominal)
let settle_wave = 0*v(vdd) + settle
let input_wave = v(inp) - v(inn)
linearize y1 vr_level joined strobe_wave supply vref_wave settle_wave input_wave

* The waveforms that tools/dac_fit.py takes the steps from
wrdata dac_waves.txt y1 vr_level joined supply vref_wave settle_wave input_wave

* Strobe delay after the clock falling edge
meas tran vdd_end find supply at=0.7u
let strobe_level = vdd_end/2
meas tran strobe_last when strobe_wave=$&strobe_level rise=last
let strobe_delay = strobe_last - 0.75*31.25e-9 - floor((strobe_last - 0.75*31.25e-9)/31.25e-9)*31.25e-9
print strobe_delay

* Steering against the plateau, over the strobes of the counted clocks
* The arrays are let go at the strobe and joined again once the bit has settled,
* so the plateau must hold from the release to the rejoin. The steering kicks VR by
* a few millivolts for about 2.5 ns, so the plateau is searched outward from 3 ns
* either side of those edges.
let joined_level = vdd_end/2
let measured = 8
let first = settle + 2
let valid = 1
let after_start_ns = 1e3
let before_end_ns = 1e3
let window_sum_ns = 0
let index = 0
while index < measured
  let here = floor((0.75*31.25e-9 + strobe_delay + (first + index)*31.25e-9)/0.125e-9)
  let level = vr_level[here]
  let release = here - 24
  let found_release = 0
  while release < here + 40 & found_release = 0
    if joined[release] > joined_level & joined[release + 1] <= joined_level
      let found_release = release
    end
    let release = release + 1
  end
  let rejoin = here
  let found_rejoin = 0
  while rejoin < here + 120 & found_rejoin = 0
    if joined[rejoin] < joined_level & joined[rejoin + 1] >= joined_level
      let found_rejoin = rejoin
    end
    let rejoin = rejoin + 1
  end
  if found_release > 0 & found_rejoin > 0
    let opening = found_release - 24
    while abs(vr_level[opening] - level) < 0.0025*vref_value & opening > here - 160
      let opening = opening - 1
    end
    let closing = found_rejoin + 24
    while abs(vr_level[closing] - level) < 0.0025*vref_value & closing < here + 160
      let closing = closing + 1
    end
    let window_sum_ns = window_sum_ns + (found_rejoin - found_release)*0.125
    let early = (found_release - opening)*0.125
    let late = (closing - found_rejoin)*0.125
    if early < after_start_ns
      let after_start_ns = early
    end
    if late < before_end_ns
      let before_end_ns = late
    end
  else
    echo "error: no release and rejoin of the arrays found at a strobe"
    let valid = 0
  end
  let index = index + 1
end
let steer_after_plateau_start_ns = after_start_ns
let steer_before_plateau_end_ns = before_end_ns
let steer_window_ns = window_sum_ns/measured
if valid = 1
  print steer_after_plateau_start_ns steer_before_plateau_end_ns steer_window_ns
end
.endc

.end
