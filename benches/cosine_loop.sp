macsig cosine reference: buffer loop gain, plateaus and lag

.include circuits/cbss_dac.spice

.param ts = 31.25n
.param tstop = 0.6u
.csparam ts_value = {ts}
.csparam tstop_value = {tstop}
.csparam vdd_value = {vdd}
.csparam vref_value = {vref}

* Supply the cosine reference from a source of its own
Vdd vdd 0 {vdd}
Vdd_cos vdd_cos 0 {vdd}

* Drive VREF through 20 ohm
Vref vref_source 0 {vref}
Rref vref_source vref 20

* Feed the IP's bias current through the bias cell
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 bias

* Clock the divider, 0 to vdd with 100 ps edges, through 50 ohm
Vclk ck_source 0 pulse(0 {vdd} {ts/4} 100p 100p {ts/2-100p} {ts})
Rclk ck_source ck 50

xdut vdd_cos 0 vref ck ib3 ib4 vr vrb ph cosine_ref

* Load PH with one flip-flop input, as in the clock generator
xph_load ph strobe_idle 0 0 vdd vdd ph_q ph_qn sky130_fd_sc_hd__dfxbp_1
Vstrobe_idle strobe_idle 0 0

* Load VR and VRB with one DAC1 and one DAC2 array pair, sized as in int1_core and int2
* The top plates go to bench virtual grounds at 0.9 V, where OTA1 and OTA2 hold
* them, and the steering is static.
Vground_p vground_p 0 0.9
Vground_n vground_n 0 0.9
Vp p 0 {vdd}
Vpb pb 0 0
Vn n 0 0
Vnb nb 0 {vdd}
Veq eq 0 0
Veqb eqb 0 {vdd}
xdac1 vr vrb p pb n nb eq eqb vground_p vground_n vdd 0 cbss_dac w=11 l=11 wn=16 wp=16 weq=4
xdac2 vr vrb p pb n nb eq eqb vground_p vground_n vdd 0 cbss_dac w=5.44 l=5.44 wn=8 wp=8

* Start the filters at their mean so the coupling caps begin near their final charge
.ic v(xdut.filt_a1)={vdd/2} v(xdut.filt_a2)={vdd/2} v(xdut.filt_a3)={vdd/2}
.ic v(xdut.filt_b1)={vdd/2} v(xdut.filt_b2)={vdd/2} v(xdut.filt_b3)={vdd/2}

* Probe each loop with a current source across the buffer's feedback link
* The source stands for a voltage in series with the link, and the feedback gates draw
* no current, so minus the ratio of the voltages on either side is the loop gain.
Iloop_a vr xdut.xbuffer_a.sense dc 0 ac 0
Iloop_b vrb xdut.xbuffer_b.sense dc 0 ac 0

* Hold each buffer's output at a level along the cosine for the loop readings
* A current into each input, through the 700 kohm bias resistor, moves the input until the
* output sits at the level. The error is filtered at 1e-10 Hz, so the servo is a DC path
* only and leaves the input's network as it is at every frequency of the readings. The
* transient runs with the servo off.
Vlevel level 0 dc {vref/2}
Vservo servo_on 0 dc 1
Eerr_a err_a 0 level vr 1
Rlp_a err_a errf_a 1G
Clp_a errf_a 0 1
Bservo_a 0 xdut.in_a i = 100m*v(servo_on)*v(errf_a)
Eerr_b err_b 0 level vrb 1
Rlp_b err_b errf_b 1G
Clp_b errf_b 0 1
Bservo_b 0 xdut.in_b i = 100m*v(servo_on)*v(errf_b)

.control
save v(ck) v(vr) v(vrb) v(xdut.in_a) v(xdut.in_b) v(xdut.xbuffer_a.sense) v(xdut.xbuffer_b.sense) i(vdd_cos) i(vref) v(vref)

* Open each buffer's loop in turn, with its output held at each level
* The output passes every level between ground and VREF on each half-period, in the linear
* range of the loop, before the output stage rests on VREF or ground; the ends of the range
* are where an output device leaves saturation.
compose level_fraction values 0.02 0.05 0.5 0.9 0.95 0.98
let k = 0
foreach tag 20mv 50mv 500mv 900mv 950mv 980mv
  let level_v = level_fraction[k]*vref_value
  alter vlevel dc = $&level_v
  op
  let out_a_v = v(vr)
  let out_b_v = v(vrb)
  echo "out_a_v_at_$tag = $&out_a_v"
  echo "out_b_v_at_$tag = $&out_b_v"

  alter iloop_b acmag=0
  alter iloop_a acmag=1u
  ac dec 40 100k 10g
  let loop_a = -v(vr)/v(xdut.xbuffer_a.sense)
  let loop_a_db = db(loop_a)
  let loop_a_deg = 180/pi*cph(loop_a)
  meas ac ugf_a_hz when loop_a_db=0 fall=1
  meas ac phase_a_deg find loop_a_deg at=$&ugf_a_hz
  meas ac gain_a_db find loop_a_db at=100k
  let pm_deg = 180 + phase_a_deg
  print pm_deg
  echo "pm_a_deg_at_$tag = $&pm_deg"
  echo "ugf_a_hz_at_$tag = $&ugf_a_hz"
  echo "gain_a_db_at_$tag = $&gain_a_db"

  alter iloop_a acmag=0
  alter iloop_b acmag=1u
  ac dec 40 100k 10g
  let loop_b = -v(vrb)/v(xdut.xbuffer_b.sense)
  let loop_b_db = db(loop_b)
  let loop_b_deg = 180/pi*cph(loop_b)
  meas ac ugf_b_hz when loop_b_db=0 fall=1
  meas ac phase_b_deg find loop_b_deg at=$&ugf_b_hz
  meas ac gain_b_db find loop_b_db at=100k
  let pm_deg = 180 + phase_b_deg
  print pm_deg
  echo "pm_b_deg_at_$tag = $&pm_deg"
  echo "ugf_b_hz_at_$tag = $&ugf_b_hz"
  echo "gain_b_db_at_$tag = $&gain_b_db"
  alter iloop_b acmag=0
  let k = k + 1
end

* Release the outputs for the transient
alter vservo dc=0
alter vlevel dc = $&vref_value

* Run until the coupling has settled, then read the last cosine periods
tran 50p $&tstop_value
let half_v = vref_value/2
let ck_mid = vdd_value/2
let tw0 = tstop_value - 4*ts_value
let tw1 = tstop_value
let tw_mid = tstop_value - 2*ts_value

* Read the swing at the buffer inputs, half the peak-to-peak
meas tran in_a_max max v(xdut.in_a) from=$&tw0 to=$&tw1
meas tran in_a_min min v(xdut.in_a) from=$&tw0 to=$&tw1
meas tran in_b_max max v(xdut.in_b) from=$&tw0 to=$&tw1
meas tran in_b_min min v(xdut.in_b) from=$&tw0 to=$&tw1
let amplitude_v = (in_a_max - in_a_min)/2
print amplitude_v
let amplitude_v = (in_b_max - in_b_min)/2
print amplitude_v

* Find the mid-crossings of the last full period
meas tran vr_rise when v(vr)=$&half_v rise=last from=$&tw0 to=$&tw_mid
meas tran vr_fall when v(vr)=$&half_v fall=1 from=$&vr_rise to=$&tw1
meas tran vrb_fall when v(vrb)=$&half_v fall=last from=$&tw0 to=$&tw_mid
meas tran vrb_rise when v(vrb)=$&half_v rise=1 from=$&vrb_fall to=$&tw1

* Time the lag from the clock edge that toggles the divider
let w_vr_rise = vr_rise - ts_value
let w_vr_fall = vr_fall - ts_value
let w_vrb_rise = vrb_rise - ts_value
let w_vrb_fall = vrb_fall - ts_value
meas tran ck_vr_rise when v(ck)=$&ck_mid rise=last from=$&w_vr_rise to=$&vr_rise
meas tran ck_vr_fall when v(ck)=$&ck_mid rise=last from=$&w_vr_fall to=$&vr_fall
meas tran ck_vrb_fall when v(ck)=$&ck_mid rise=last from=$&w_vrb_fall to=$&vrb_fall
meas tran ck_vrb_rise when v(ck)=$&ck_mid rise=last from=$&w_vrb_rise to=$&vrb_rise
let lag_ns = 1e9*((vr_rise - ck_vr_rise) + (vr_fall - ck_vr_fall))/2
print lag_ns
let lag_ns = 1e9*((vrb_rise - ck_vrb_rise) + (vrb_fall - ck_vrb_fall))/2
print lag_ns
let lag_rise_ns = 1e9*(vr_rise - ck_vr_rise)
let lag_fall_ns = 1e9*(vr_fall - ck_vr_fall)
print lag_rise_ns lag_fall_ns

* Compare VR against VRB on the same edge
let skew_ns = 1e9*(vr_rise - vrb_fall)
print skew_ns
let skew_ns = 1e9*(vr_fall - vrb_rise)
print skew_ns

* Read the plateau levels at their centres, half a period after each mid-crossing
let vr_high_t = vr_rise + ts_value/2
let vr_low_t = vr_fall + ts_value/2
let vrb_low_t = vrb_fall + ts_value/2
let vrb_high_t = vrb_rise + ts_value/2
meas tran vr_high find v(vr) at=$&vr_high_t
meas tran vr_low find v(vr) at=$&vr_low_t
meas tran vrb_high find v(vrb) at=$&vrb_high_t
meas tran vrb_low find v(vrb) at=$&vrb_low_t
meas tran vref_high find v(vref) at=$&vr_high_t
let plateau_high_v = vr_high
print plateau_high_v
let plateau_high_v = vrb_high
print plateau_high_v
let plateau_low_v = vr_low
print plateau_low_v
let plateau_low_v = vrb_low
print plateau_low_v
let vref_on_chip_v = vref_high
print vref_on_chip_v

* Time the plateau half-widths, within 0.25% of VREF of the centre level on either side
let band = 0.0025*vref_value
let vr_high_dev = abs(v(vr) - vr_high)
let vr_low_dev = abs(v(vr) - vr_low)
let vrb_high_dev = abs(v(vrb) - vrb_high)
let vrb_low_dev = abs(v(vrb) - vrb_low)
meas tran vr_high_in when vr_high_dev=$&band cross=last from=$&vr_rise to=$&vr_high_t
meas tran vr_high_out when vr_high_dev=$&band cross=1 from=$&vr_high_t to=$&tw1
meas tran vr_low_in when vr_low_dev=$&band cross=last from=$&vr_fall to=$&vr_low_t
meas tran vr_low_out when vr_low_dev=$&band cross=1 from=$&vr_low_t to=$&tw1
meas tran vrb_high_in when vrb_high_dev=$&band cross=last from=$&vrb_rise to=$&vrb_high_t
meas tran vrb_high_out when vrb_high_dev=$&band cross=1 from=$&vrb_high_t to=$&tw1
meas tran vrb_low_in when vrb_low_dev=$&band cross=last from=$&vrb_fall to=$&vrb_low_t
meas tran vrb_low_out when vrb_low_dev=$&band cross=1 from=$&vrb_low_t to=$&tw1
let vr_halves = vector(4)
let vr_halves[0] = vr_high_t - vr_high_in
let vr_halves[1] = vr_high_out - vr_high_t
let vr_halves[2] = vr_low_t - vr_low_in
let vr_halves[3] = vr_low_out - vr_low_t
let plateau_halfwidth_ns = 1e9*vecmin(vr_halves)
print plateau_halfwidth_ns
let vrb_halves = vector(4)
let vrb_halves[0] = vrb_high_t - vrb_high_in
let vrb_halves[1] = vrb_high_out - vrb_high_t
let vrb_halves[2] = vrb_low_t - vrb_low_in
let vrb_halves[3] = vrb_low_out - vrb_low_t
let plateau_halfwidth_ns = 1e9*vecmin(vrb_halves)
print plateau_halfwidth_ns

* Average the supply currents over the last cosine period
meas tran vdd_avg avg i(vdd_cos) from=$&tw_mid to=$&tw1
meas tran vref_avg avg i(vref) from=$&tw_mid to=$&tw1
let vdd_ua = -1e6*vdd_avg
let vref_ua = -1e6*vref_avg
let power_mw = 1e3*(-vdd_avg*vdd_value - vref_avg*vref_value)
print vdd_ua vref_ua power_mw
.endc

.end
