macsig strobe against the cosine plateau

.param ts = 31.25n
.param duty = 0.5

* Supply, reference and bias
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 20
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p

* Clock through 50 ohm into the pad
Vclk clk_source 0 pulse(0 {vdd} {ts/4} 100p 100p {duty*ts-100p} {ts})
Rclk clk_source clk 50
Cclk clk 0 100f

* Blocks, with the comparator output held and the DAC arrays as load
Vq q 0 0
Vground ground 0 0.9
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 bias
xclock vdd 0 clk ck ph strobe q p pb n nb eq eqb bs clockgen
xcosine vdd 0 vref ck ib3 ib4 vr vrb ph cosine_ref
Cdac_a vr ground 400f
Cdac_b vrb ground 400f
Cp p 0 100f
Cpb pb 0 100f
Cn n 0 100f
Cnb nb 0 100f
Ceq eq 0 20f
Ceqb eqb 0 20f

.tran 0.1n 1200n

.control
save v(vr) v(strobe) v(ck) v(clk)
run

* Place two strobes between the VR crossings around them
meas tran strobe_one when v(strobe)=0.9 rise=30
let before_one = strobe_one - 25n
meas tran cross_before_one when v(vr)=0.5 cross=1 td=$&before_one
meas tran cross_after_one when v(vr)=0.5 cross=1 td=$&strobe_one
meas tran strobe_two when v(strobe)=0.9 rise=31
let before_two = strobe_two - 25n
meas tran cross_before_two when v(vr)=0.5 cross=1 td=$&before_two
meas tran cross_after_two when v(vr)=0.5 cross=1 td=$&strobe_two
let offset_rise_ns = 1e9*(strobe_one - (cross_before_one + cross_after_one)/2)
let offset_fall_ns = 1e9*(strobe_two - (cross_before_two + cross_after_two)/2)
print offset_rise_ns offset_fall_ns

* Compare the strobe delay with the cosine lag
meas tran ck_edge when v(ck)=0.9 rise=30
meas tran vr_edge when v(vr)=0.5 cross=1 td=$&ck_edge
meas tran clk_fall when v(clk)=0.9 fall=30
meas tran strobe_edge when v(strobe)=0.9 rise=1 td=$&clk_fall
let lag_ns = 1e9*(vr_edge - ck_edge)
let strobe_delay_ns = 1e9*(strobe_edge - clk_fall)
print lag_ns strobe_delay_ns
.endc

.end
