macsig modulator, -6 dBFS sine with the loop's nodes recorded for a per-clock fit

.include circuits/macsig.spice
.include benches/ports.inc

.param settle = {8*ts}
.param clocks = 1024
.param amplitude = 0.5

* Supply
Vdd vdd 0 {vdd}

* Sine of 0.5 V differential (amplitude) at 78.125 kHz around 0.9 V, 100 ohm each side
* 78.125 kHz is bin 10 of 4096 clocks and bin 5 of 2048, so both lengths are coherent.
Vinp inp_source 0 sin(0.9 {amplitude/2} 78.125k)
Vinn inn_source 0 sin(0.9 {-amplitude/2} 78.125k)
Rinp inp_source inp 100
Rinn inn_source inn 100
Vtest test 0 0

xdut vdd 0 vref ibias clk inp inn test bs macsig

* Start the integrators at VCM and the cosine filters at their mean
.ic v(xdut.y1p)={vdd/2} v(xdut.y1n)={vdd/2} v(xdut.y2p)={vdd/2} v(xdut.y2n)={vdd/2}
.ic v(xdut.xcosine.filt_a1)={vdd/2} v(xdut.xcosine.filt_a2)={vdd/2} v(xdut.xcosine.filt_a3)={vdd/2}
.ic v(xdut.xcosine.filt_b1)={vdd/2} v(xdut.xcosine.filt_b2)={vdd/2} v(xdut.xcosine.filt_b3)={vdd/2}

* Solve with KLU and bypass quiet devices
.option klu bypass=1

* Cap the time step at 0.5 ns
* With 1 ns steps the solver now and then flipped an idle flip-flop of the clock
* generator about 1 ns before a strobe, with no input of the cell moving, and BS
* took a bit that the loop never gave (doc/failures.md).
.tran 0.125n {settle + (clocks + 1)*ts} 0 0.5n

.control
* The per-clock fit (tools/loop_fit.py) reads the integrators' outputs, the first
* integrator's virtual grounds, the input, the cosine, the strobe and the steering.
save v(bs) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.vr) v(xdut.vrb) v(xdut.xint1.xcore.vgp) v(xdut.xint1.xcore.vgn) v(inp) v(inn) v(xdut.strobe) v(xdut.p) v(xdut.n) v(xdut.eq)
save v(xdut.xint2.xcore.vgp) v(xdut.xint2.xcore.vgn)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(bs) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.vr) v(xdut.vrb) v(xdut.xint1.xcore.vgp) v(xdut.xint1.xcore.vgn) v(inp) v(inn) v(xdut.strobe) v(xdut.p) v(xdut.n) v(xdut.eq)

* Write the second integrator's virtual grounds apart, for the nodes' ranges
wrdata grounds.txt v(xdut.xint2.xcore.vgp) v(xdut.xint2.xcore.vgn)
.endc

.end
