Comparator decision time and kickback

.param vcm = {vdd/2}
.param step = 0.56m
.param period = 31.25n

* Supplies
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Strobe through a real edge and a driver
vclock clocksource 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rclock clocksource clockpin 50
cpad clockpin 0 100f
xdriver clockpin 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2

* Input alternating in sign, changing just after each strobe falls
* Step by 1.12 mV, so that 1 mV is left at the strobe after the 5 ns source settling.
vinp inpsource 0 pulse({vcm-step} {vcm+step} {period/2+3n} 100p 100p {period-100p} {2*period})
vinn innsource 0 pulse({vcm+step} {vcm-step} {period/2+3n} 100p 100p {period-100p} {2*period})

* Integrator outputs as 5 kohm and 1 pF each
rinp inpsource inp 5k
cinp inp 0 1p
rinn innsource inn 5k
cinn inn 0 1p

* Undisturbed copies for the kickback
rinpref inpsource inpref 5k
cinpref inpref 0 1p
rinnref innsource innref 5k
cinnref innref 0 1p

xdut vdd 0 inp inn strobe q qb comparator

* Clock generator input as the load on Q
xload q 0 0 vlogic vlogic qload sky130_fd_sc_hd__buf_2
cwireq q 0 15f
cwireqb qb 0 5f

.save v(vdd) v(strobe) v(q) v(qb) v(inp) v(inn) v(inpref) v(innref) i(vsupply)
.tran 20p {9*period}

.control
run
meas tran vsupply_avg avg v(vdd) from=0 to=10n
let vhalf = vsupply_avg/2
let kick_p = v(inp) - v(inpref)
let kick_n = v(inn) - v(innref)
let kick_diff = kick_p - kick_n
let vdiff = v(inp) - v(inn)
let q_diff = v(q) - v(qb)

* Measure each decision from the strobe edge to the latch crossing
let worst = 0
let errors = 0
let tstart = 4*31.25e-9
let cycle = 0
while cycle < 4
  let tbegin = tstart + cycle*31.25e-9
  meas tran tstrobe when v(strobe)=$&vhalf rise=1 from=$&tbegin
  meas tran tlatch when q_diff=0 cross=1 from=$&tstrobe
  meas tran vin_at find vdiff at=$&tstrobe
  let tdecided = tstrobe + 5e-9
  meas tran q_at find q_diff at=$&tdecided
  let delay = (tlatch - tstrobe)*1e9
  let input = vin_at*1000
  let errors = errors + ((q_at gt 0) ne (vin_at gt 0))
  echo "cycle $&cycle input $&input mV, delay $&delay ns"
  let worst = max(worst, delay)
  let cycle = cycle + 1
end
let decision_ns = worst
echo "decision_ns = $&decision_ns"
echo "decision_errors = $&errors"

* Measure the kickback after the first cycles
meas tran kick_p_max max kick_p from=62.5n to=281.25n
meas tran kick_p_min min kick_p from=62.5n to=281.25n
meas tran kick_n_max max kick_n from=62.5n to=281.25n
meas tran kick_n_min min kick_n from=62.5n to=281.25n
meas tran kick_d_max max kick_diff from=62.5n to=281.25n
meas tran kick_d_min min kick_diff from=62.5n to=281.25n
let kick_side = max(max(abs(kick_p_max), abs(kick_p_min)), max(abs(kick_n_max), abs(kick_n_min)))*1000
let kick_d = max(abs(kick_d_max), abs(kick_d_min))*1000
echo "kickback_mv = $&kick_side"
echo "kickback_diff_mv = $&kick_d"

* Measure the supply power
meas tran isupply avg i(vsupply) from=62.5n to=281.25n
let power_uw = -isupply*vsupply_avg*1e6
echo "power_uw = $&power_uw"
.endc
