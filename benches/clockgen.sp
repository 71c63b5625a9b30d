Clock generator timing

.param vcm = {vdd/2}
.param step = 0.5m
.param period = 31.25n
.param duty = 0.5
.param jitter = 0

* Supplies
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Clock pin through 50 ohm with 100 ps edges
vclock clocksource 0 pulse(0 {vdd} 2n 100p 100p {duty*period-100p} {period})
rclock clocksource clkpin {jitter > 0 ? 1e12 : 50}

* The jittered clock of the last pass: 50% duty, 100 ps edges (10 to 90%, from the tanh's gain), each
* edge moved by a seeded Gaussian time. The time is drawn every half period and interpolated, and the
* edges fall 2 ns after a draw, so an edge's rms is 0.881 of the draws' (checked over 99 rising edges:
* 388 ps for 400 ps).
vtime edgetime 0 trnoise({jitter/0.881} {period/2} 0 0)
bclock jittersource 0 v = {vdd/2}*(1 + tanh(109.3*sin(2*pi*(time - 2n - v(edgetime))/{period})))
rjitter jittersource clkpin {jitter > 0 ? 50 : 1e12}
cpad clkpin 0 100f

xdut vdd 0 clkpin ck ph strobe q p pb n nb equalise equaliseb bs clockgen

* Cosine reference divider as the load on CK and the source of PH
xdivider ck phnext 0 0 vlogic vlogic ph phnext sky130_fd_sc_hd__dfxbp_1
cwireck ck 0 20f
cwireph ph 0 10f

* Comparator on STROBE, its input changing 12 ns after each CLK rising edge
* A 500 ohm source settles the 1 mV steps within the reset phase at every corner.
vinp inpsource 0 pwl(
+ 0 {vcm+step}
+ 45.25n {vcm+step} 45.35n {vcm+step}
+ 76.50n {vcm+step} 76.60n {vcm-step}
+ 107.75n {vcm-step} 107.85n {vcm+step}
+ 139.00n {vcm+step} 139.10n {vcm-step}
+ 170.25n {vcm-step} 170.35n {vcm-step}
+ 201.50n {vcm-step} 201.60n {vcm+step}
+ 232.75n {vcm+step} 232.85n {vcm+step}
+ 264.00n {vcm+step} 264.10n {vcm+step}
+ 295.25n {vcm+step} 295.35n {vcm-step}
+ 326.50n {vcm-step} 326.60n {vcm-step}
+ 357.75n {vcm-step} 357.85n {vcm+step}
+ )
vinn innsource 0 pwl(
+ 0 {vcm-step}
+ 45.25n {vcm-step} 45.35n {vcm-step}
+ 76.50n {vcm-step} 76.60n {vcm+step}
+ 107.75n {vcm+step} 107.85n {vcm-step}
+ 139.00n {vcm-step} 139.10n {vcm+step}
+ 170.25n {vcm+step} 170.35n {vcm+step}
+ 201.50n {vcm+step} 201.60n {vcm-step}
+ 232.75n {vcm-step} 232.85n {vcm-step}
+ 264.00n {vcm-step} 264.10n {vcm-step}
+ 295.25n {vcm-step} 295.35n {vcm+step}
+ 326.50n {vcm+step} 326.60n {vcm+step}
+ 357.75n {vcm+step} 357.85n {vcm-step}
+ )
rinp inpsource inp 500
cinp inp 0 1p
rinn innsource inn 500
cinn inn 0 1p
xcomparator vlogic 0 inp inn strobe q qb comparator
cwirestrobe strobe 0 20f

* Steering and equaliser gates of the two DACs
cgatesp p 0 100f
cgatespb pb 0 100f
cgatesn n 0 100f
cgatesnb nb 0 100f
cgateseq equalise 0 20f
cgateseqb equaliseb 0 20f

* BS pad driver
cwirebs bs 0 20f
xbsload bs 0 0 vlogic vlogic bsout sky130_fd_sc_hd__buf_2

.save v(vdd) v(clkpin) v(ck) v(ph) v(strobe) v(q) v(p) v(n) v(equalise) v(xdut.steer) v(bs) v(xdut.captured) i(vsupply)
.tran 20p {12*period+2n}

.control
let worst_settle = 0
let worst_overlap = 0
let errors = 0
* Passes: 45, 50 and 55% duty, then 50% with 400 ps rms of edge jitter (fixed seed)
set rndseed = 12
let duties = vector(4)
let duties[0] = 0.45
let duties[1] = 0.5
let duties[2] = 0.55
let duties[3] = 0.5
let jitters = 0*vector(4)
let jitters[3] = 400e-12
foreach pass 0 1 2 3
  let dutycycle = duties[$pass]
  let jitter_s = jitters[$pass]
  alterparam duty = $&dutycycle
  alterparam jitter = $&jitter_s
  reset
  run

  * Measure the supply power over whole cycles
  let tfrom = 2e-9 + 2*31.25e-9
  let tto = 2e-9 + 12*31.25e-9
  meas tran isupply avg i(vsupply) from=$&tfrom to=$&tto
  meas tran vsupply_avg avg v(vdd) from=$&tfrom to=$&tto
  let power = -isupply*vsupply_avg*1e6
  set power_text = "$&power"

  * Resample on a uniform grid for the window searches
  linearize v(vdd) v(clkpin) v(ck) v(ph) v(strobe) v(q) v(p) v(n) v(equalise) v(xdut.steer) v(bs) v(xdut.captured)
  let step = time[1] - time[0]
  let window = floor(10e-9/step)
  let index = vector(window + 1)
  meas tran vs avg v(vdd) from=0 to=1n
  let vh = vs/2
  let d_sum = 0
  let d_fall_sum = 0
  let settle_max = 0
  let overlap_max = 0
  let bs_delay_max = 0
  let ph_setup_min = 1
  let capture_setup_min = 1
  let steer_errors = 0
  let bs_errors = 0
  let bs_delivered_errors = 0
  let cycle = 2
  while cycle < 10
    let tbegin = 2e-9 + cycle*31.25e-9

    * Measure the strobe delay from both CLK edges
    meas tran tclkfall when v(clkpin)=$&vh fall=1 from=$&tbegin
    meas tran tstrobe when v(strobe)=$&vh rise=1 from=$&tclkfall
    meas tran tclkrise when v(clkpin)=$&vh rise=1 from=$&tclkfall
    meas tran tstrobefall when v(strobe)=$&vh fall=1 from=$&tclkrise
    * PH moves on the CLK rising edge near tbegin, which the jittered clock may bring early
    let tphsearch = tbegin - 31.25e-9/4
    meas tran tphchange when v(ph)=$&vh cross=1 from=$&tphsearch
    meas tran tnextrise when v(clkpin)=$&vh rise=2 from=$&tclkfall
    let d_sum = d_sum + tstrobe - tclkfall
    let d_fall_sum = d_fall_sum + tstrobefall - tclkrise
    let ph_setup_min = min(ph_setup_min, tstrobe - tphchange)
    let capture_setup_min = min(capture_setup_min, tnextrise - tstrobefall)

    * Find when the arrays are let go and joined again, and the last steering move
    * A move of the steering outside the window, or EQ with either array joined,
    * counts as overlap.
    let first = floor(tstrobe/step)
    let last = first + window
    let trace_s = v(p)[$&first,$&last]
    let trace_n = v(n)[$&first,$&last]
    let trace_eq = v(equalise)[$&first,$&last]
    let trace_steer = v(xdut.steer)[$&first,$&last]
    let final_s = trace_s[$&window]
    let final_sb = trace_n[$&window]
    let joined = (trace_s gt vh) + (trace_n gt vh)
    let release = 0
    while joined[release] gt 0 & release < window
      let release = release + 1
    end
    let open_index = (joined eq 0)*index
    let rejoin = maximum(open_index) + 1
    let final_steer = trace_steer[$&window]
    let moved = (abs(trace_steer - final_steer) gt vh)*index
    let steer_last = maximum(moved) + 1
    let settle_max = max(settle_max, rejoin*step)
    let before_rejoin = index lt rejoin
    let swapped = ((trace_s gt vh) gt (trace_s[0] gt vh)) + ((trace_n gt vh) gt (trace_n[0] gt vh))
    let unsafe = (trace_eq gt vh)*(joined gt 0) + (swapped gt 0)*before_rejoin
    let overlap_max = max(overlap_max, mean(unsafe gt 0)*(window + 1)*step)
    let window_margin = (rejoin - steer_last)*step
    print release rejoin steer_last

    * Check S against Q and the phase at the strobe
    meas tran q_end find v(q) at=$&tstrobefall
    let phase_at = tstrobe - 0.1e-9
    meas tran ph_at find v(ph) at=$&phase_at
    let expect_s = (q_end gt vh) ne (ph_at gt vh)
    let steer_errors = steer_errors + ((final_s gt vh) ne expect_s) + ((final_sb gt vh) eq expect_s)

    * Check that BS carries this bit two CLK edges later
    let first_bs = floor(tnextrise/step)
    let last_bs = first_bs + window
    let trace_bs = v(bs)[$&first_bs,$&last_bs]
    let final_bs = trace_bs[$&window]
    let wrong_bs = (abs(trace_bs - final_bs) gt vh)*index
    let bs_delay_max = max(bs_delay_max, (maximum(wrong_bs) + 1)*step)
    let bs_errors = bs_errors + ((final_bs gt vh) ne (q_end gt vh))

    * Check BS against the bit that the steering delivers, read from P and the phase
    let delivered = (final_s gt vh) ne (ph_at gt vh)
    let bs_delivered_errors = bs_delivered_errors + ((final_bs gt vh) ne delivered)

    let cycle = cycle + 1
  end

  let d_ns = d_sum/8*1e9
  let d_fall_ns = d_fall_sum/8*1e9
  let steer_settle_ns = settle_max*1e9
  let steer_overlap_ps = overlap_max*1e12
  let bs_delay_ns = bs_delay_max*1e9
  let ph_setup_ns = ph_setup_min*1e9
  let capture_setup_ns = capture_setup_min*1e9
  let jitter_ps = jitter_s*1e12
  echo "duty $&dutycycle jitter_ps $&jitter_ps"
  echo "d_ns = $&d_ns"
  echo "d_fall_ns = $&d_fall_ns"
  echo "steer_settle_ns = $&steer_settle_ns"
  echo "steer_overlap_ps = $&steer_overlap_ps"
  echo "bs_delay_ns = $&bs_delay_ns"
  echo "ph_setup_ns = $&ph_setup_ns"
  echo "capture_setup_ns = $&capture_setup_ns"
  echo "steer_errors = $&steer_errors"
  echo "bs_errors = $&bs_errors"
  echo "bs_delivered_errors = $&bs_delivered_errors"
  echo "power_uw = $power_text"
  let worst_settle = max(worst_settle, steer_settle_ns)
  let worst_overlap = max(worst_overlap, steer_overlap_ps)
  let errors = errors + steer_errors + bs_errors + bs_delivered_errors
end
echo "worst_steer_settle_ns = $&worst_settle"
echo "worst_steer_overlap_ps = $&worst_overlap"
echo "total_errors = $&errors"
.endc
