macsig cosine and steering waveforms for the linearity bench

.include circuits/int1_core.spice
.include benches/ports.inc

.param strobe_guess = 7n
.param unit_ratio = 0.05
.csparam unit_ratio = {unit_ratio}
.param cycles = 24

* Supply and reference values for the measurements
Vdd vdd 0 {vdd}
Vvref_nominal vref_nominal 0 {vref}

* Inputs shorted at 0.9 V through 100 ohm
Vinp inp_source 0 0.9
Rinp inp_source inp 100
Rinn inp_source inn 100
Vtest test 0 0

* Comparator input standing in for int2
* The pattern + - - + - + + - is the product of square waves of 2, 4 and 8 clocks.
* Its running sum stays within one step, and it holds a repeated and a changed bit
* of each sign on the same cosine direction, which separates the offset charge of
* a repeat from the half-period mismatch. 0.56 of the first integrator's output is
* added, which overrides the pattern one step out and so moves the pattern into the
* phase that keeps OTA1 centred whatever state the divider and the offset leave.
* The pattern changes half a clock after each strobe.
Vsquare1 square1 0 pulse(-1 1 {ts/4 + strobe_guess} 200p 200p {ts - 200p} {2*ts})
Vsquare2 square2 0 pulse(-1 1 {ts/4 + strobe_guess} 200p 200p {2*ts - 200p} {4*ts})
Vsquare3 square3 0 pulse(-1 1 {ts/4 + strobe_guess} 200p 200p {4*ts - 200p} {8*ts})
Bbit_p bit_p_source 0 V = 0.9 + 0.05*v(square1)*v(square2)*v(square3) + 0.56*(v(y1p) - v(y1n))
Bbit_n bit_n_source 0 V = 0.9 - 0.05*v(square1)*v(square2)*v(square3) - 0.56*(v(y1p) - v(y1n))
Rbit_p bit_p_source bit_p 5k
Rbit_n bit_n_source bit_n 5k

* Blocks around the first integrator
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 bias
xclock vdd 0 clk ck ph strobe q p pb n nb equalise equaliseb bs clockgen
xcosine vdd 0 vref ck ib3 ib4 vr vrb ph cosine_ref
xcomparator vdd 0 bit_p bit_n strobe q qb comparator
xint1 vdd 0 inp inn test vcm ib1 vr vrb p pb n nb equalise equaliseb y1p y1n int1_core
xint2 vdd 0 y1p y1n vcm ib2 vr vrb p pb n nb equalise equaliseb y2p y2n int2

* Comparator input standing in as int2's load
Cy2p y2p 0 20f
Cy2n y2n 0 20f

* Set start: first integrator at its common mode, cosine filters at their mean,
* buffer inputs at their bias
* The filters' mean sits about 10 mV below half the supply at every corner, because
* the drivers' edges differ. Starting them at half the supply would leave the coupling
* capacitors that much off, and that offset at the buffer inputs decays over about
* 300 ns while it skews the rising against the falling edge.
.ic v(y1p)=0.9 v(y1n)=0.9
.ic v(xcosine.half)={vref/2} v(xcosine.in_a)={vref/2} v(xcosine.in_b)={vref/2}
.ic v(xcosine.filt_a1)={vdd/2 - 0.01} v(xcosine.filt_a2)={vdd/2 - 0.01} v(xcosine.filt_a3)={vdd/2 - 0.01}
.ic v(xcosine.filt_b1)={vdd/2 - 0.01} v(xcosine.filt_b2)={vdd/2 - 0.01} v(xcosine.filt_b3)={vdd/2 - 0.01}

* Solve with KLU and bypass quiet devices
* KLU breaks .noise, so the option stays in the transient decks instead of [spice].
.option klu bypass=1

.tran 0.125n {cycles*ts} 0 1n

.control
save v(vr) v(vrb) v(p) v(pb) v(n) v(nb) v(equalise) v(equaliseb) v(strobe)
run

* Write the waveforms for tools/drive_shapes.py
wrdata waves.txt v(vr) v(vrb) v(p) v(pb) v(n) v(nb) v(equalise) v(equaliseb) v(strobe)
echo "recorded = 1"
.endc

.end
