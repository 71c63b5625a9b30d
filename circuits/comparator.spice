* StrongARM comparator

.subckt comparator VDD VSS INP INN STROBE Q QB

* Tail and input pair
xmtail tail STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast pull-down of both branches
xminp dp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt for overdrive at 0.85 V common mode, narrow for kickback
xminn dn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xminp

* Cross-coupled latch
xmlatchnp op on dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xmlatchnn on op dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmlatchnp
xmlatchpp op on VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm, pulls the winning side up
xmlatchpn on op VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmlatchpp

* Reset switches
* Reset the input pair's drains as well as the outputs, so that no charge
* from the last decision is left on them.
xmresetop op STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges op within 1 ns
xmreseton on STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmresetop
xmresetdp dp STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges dp within 1 ns
xmresetdn dn STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmresetdp

* Buffer the latch outputs
* Drive the set-reset latch through buffers, because a NAND input's capacitance
* depends on the held state and would tilt a 1 mV decision towards the last bit.
xbufferop op VSS VSS VDD VDD setb sky130_fd_sc_hd__buf_1
xbufferon on VSS VSS VDD VDD resetb sky130_fd_sc_hd__buf_1

* Set-reset latch
xnandq setb QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
xnandqb resetb Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1

* Estimated wire loads
cwire_tail tail VSS 2f
cwire_dp dp VSS 1f
cwire_dn dn VSS 1f
cwire_op op VSS 3f
cwire_on on VSS 3f
cwire_setb setb VSS 2f
cwire_resetb resetb VSS 2f
cwire_q Q VSS 5f
cwire_qb QB VSS 5f
cwire_inp INP VSS 5f
cwire_inn INN VSS 5f
cwire_strobe STROBE VSS 5f

.ends comparator
