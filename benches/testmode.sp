macsig test mode, TEST high with the inputs driven at +FS

.include circuits/macsig.spice
.include benches/ports.inc

.param settle = {24*ts}
.param count = 128

* Supply
Vdd vdd 0 {vdd}

* Input at +FS around 0.9 V, 100 ohm each side
Vinp inp_source 0 1.4
Vinn inn_source 0 0.4
Rinp inp_source inp 100
Rinn inn_source inn 100
Vtest test 0 {vdd}

xdut vdd 0 vref ibias clk inp inn test bs macsig

.tran 0.125n {settle + (count + 1)*ts} 0 1n

.control
save v(bs) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run

* Resample on the 0.125 ns grid for indexing
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let bitstream = v(bs)
linearize y1 y2 bitstream

* Integrator swings over the counted clocks, differential
let start = 24*31.25e-9
let stop = start + 128*31.25e-9
meas tran y1_max max y1 from=$&start to=$&stop
meas tran y1_min min y1 from=$&start to=$&stop
meas tran y2_max max y2 from=$&start to=$&stop
meas tran y2_min min y2 from=$&start to=$&stop

* Count 128 clocks from the first sampled clock
* The mux either shorts the input or leaves 1.0 V on it, which would move the count
* by about 64, so 128 clocks resolve it.
let count_start = start
let count_clocks = 128
.endc

.include benches/count.inc

.end
