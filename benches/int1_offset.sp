macsig first-integrator input offset

.include circuits/int1_core.spice

* Supplies
Vdd vdd 0 {vdd}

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

* Close the integrator at DC
* An ideal loop of gain 100 drives the differential input through 100 ohm
* until the outputs agree, so the input that it applies is the offset.
Einp inp_source 0 value={0.9 - 50*(v(y1p) - v(y1n))}
Einn inn_source 0 value={0.9 + 50*(v(y1p) - v(y1n))}
Rinp inp_source inp 100
Rinn inn_source inn 100

* First integrator with its load
xint1 vdd 0 inp inn test vcm ib1 vr vrb p pb n nb eq eqb y1p y1n int1_core
xint2 vdd 0 y1p y1n vcm ib2 vr vrb p pb n nb eq eqb y2p y2n int2

.control
save v(inp) v(inn) v(y1p) v(y1n)
op
let input_offset_mv = 1000*(v(inp) - v(inn))
let output_diff_mv = 1000*(v(y1p) - v(y1n))
let output_cm_v = (v(y1p) + v(y1n))/2
print input_offset_mv output_diff_mv output_cm_v
.endc

.end
