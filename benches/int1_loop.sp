macsig OTA1 loop gain in int1_core, differential and common mode

* The open form of int1_core, with the OTA outputs on pins of their own
.include circuits/int1_core.spice

* Blocks around it, which the drawn core's own configuration does not list
.include circuits/bias.spice
.include circuits/int2.spice
.include circuits/comparator.spice

* Supplies, one per block for the current figures
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}

* Bias current source of the IP's port
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 bias

* Cosines held on their plateaus, steering static
Vvrb vrb_source 0 {vref}
Rvrb vrb_source vrb 100
Rvr 0 vr 100
Vp p_source 0 {vdd}
Rp p_source p 100
Rpb 0 pb 100
Rn 0 n 100
Rnb p_source nb 100
Req 0 eq 100
Reqb p_source eqb 100
Rtest 0 test 100

* Differential input through 100 ohm, centred on 0.9 V
* A servo with a pole near 0.2 uHz nulls the second integrator's output, so
* both integrators sit in their linear range at DC and the servo is absent
* in the AC runs.
Gservo 0 servo y2p y2n 1u
Rservo servo 0 1Meg
Cservo servo 0 1
Einp inp_source 0 value={0.9 - 0.5*v(servo)}
Einn inn_source 0 value={0.9 + 0.5*v(servo)}
Rinp inp_source inp 100
Rinn inn_source inn 100

* First integrator, opened at OTA1's outputs by the injection probes
xint1 vdd1 0 inp inn test vcm ib1 vr vrb p pb n nb eq eqb y1p y1n drivep driven int1_open
Vzp y1p drivep dc 0 ac 0
Vzn y1n driven dc 0 ac 0
Izp 0 y1p dc 0 ac 0
Izn 0 y1n dc 0 ac 0

* Load: the second integrator and the comparator behind it
xint2 vdd2 0 y1p y1n vcm ib2 vr vrb p pb n nb eq eqb y2p y2n int2
Rstrobe 0 strobe 100
xcomparator vdd 0 y2p y2n strobe q qb comparator

.control
save v(y1p) v(y1n) v(drivep) v(driven) i(vzp) i(vzn) v(xint1.vgp) v(xint1.vgn) i(vdd1) v(y2p) v(y2n) v(vcm)

* Record the operating point
op
let int1_supply_ua = -1e6*i(vdd1)
let y1_cm_v = (v(y1p) + v(y1n))/2
let y1_diff_mv = 1000*(v(y1p) - v(y1n))
let y2_diff_mv = 1000*(v(y2p) - v(y2n))
print int1_supply_ua y1_cm_v y1_diff_mv y2_diff_mv

* Inject differentially, voltage then current
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=180
ac dec 20 1k 10g
let tv = -(v(drivep) - v(driven))/(v(y1p) - v(y1n))
let beta = (v(xint1.vgp) - v(xint1.vgn))/(v(y1p) - v(y1n))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
alter izn acphase=180
ac dec 20 1k 10g
let iy = i(vzp) - i(vzn)
let ti = iy/(2 - iy)

* Inject in common mode, voltage then current
alter izp acmag=0
alter izn acmag=0
alter izn acphase=0
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=0
ac dec 20 1k 10g
let tv = -(v(drivep) + v(driven))/(v(y1p) + v(y1n))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 20 1k 10g
let iy = i(vzp) + i(vzn)
let ti = iy/(2 - iy)

* Combine the two injections of each loop
let tdm = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let tcm = (ac3.tv*ac4.ti - 1)/(ac3.tv + ac4.ti + 2)
let dm_db = db(tdm)
let dm_phase = 180/pi*cph(tdm)
let cm_db = db(tcm)
let cm_phase = 180/pi*cph(tcm)
let ota_db = db(tdm/ac1.beta)

* Unity-gain frequency and phase margin of each loop
meas ac dm_ugf when dm_db=0 fall=1
meas ac dm_phase_ugf find dm_phase at=dm_ugf
meas ac cm_ugf when cm_db=0 fall=1
meas ac cm_phase_ugf find cm_phase at=cm_ugf
meas ac dm_peak_db max dm_db
meas ac ota_gain_db find ota_db at=1k
meas ac ota_gain_10meg_db find ota_db at=10meg
let dm_pm_deg = dm_phase_ugf + 180 - 360*floor((dm_phase_ugf + 360)/360)
let cm_pm_deg = cm_phase_ugf + 180 - 360*floor((cm_phase_ugf + 360)/360)
let dm_ugf_mhz = dm_ugf/1e6
let cm_ugf_mhz = cm_ugf/1e6
let ota_gbw_mhz = 10*10^(ota_gain_10meg_db/20)
print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz dm_peak_db ota_gain_db ota_gbw_mhz
.endc

.end
