* Bench sources at the macsig ports

.param ts = 31.25n
.param duty = 0.5

* Reference and bias current
Vref vref_source 0 {vref}
Rref vref_source vref 20
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p

* Clock, 0 to vdd with 100 ps edges, through 50 ohm into the pad's 100 fF
Vclk clk_source 0 pulse(0 {vdd} {ts/4} 100p 100p {duty*ts-100p} {ts})
Rclk clk_source clk 50
Cclk clk 0 100f

* Bitstream load on a supply of its own
Vload vdd_load 0 {vdd}
Cbs bs 0 20f
xload bs 0 0 vdd_load vdd_load bs_load sky130_fd_sc_hd__buf_2
