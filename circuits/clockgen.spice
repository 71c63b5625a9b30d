* Clock generator

.subckt clockgen VDD VSS CLK CK PH STROBE Q S SB BS

* Clock input buffer
xinput CLK VSS VSS VDD VDD clkint sky130_fd_sc_hd__clkbuf_2
xckdriver clkint VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_4

* Strobe delay
* D is a replica of the cosine filter, driven from the inverted clock and sliced
* at VDD/2, so it follows the cosine lag across the res_high_po and MIM corners
* instead of the transistors. Its resistors are 2.4 times the filter's and its
* capacitors half, which adds the divider and buffer delays and centres the
* strobe on the plateau.
xreplicadrive clkint VSS VSS VDD VDD replica0 sky130_fd_sc_hd__inv_4
xreplica1 replica0 replica1 VSS sky130_fd_pr__res_high_po_0p69 l=2.56 $ 2 kohm with the driver
xreplicacap1 replica1 VSS sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1 $ 0.9 pF, half the filter's first capacitor
xreplica2 replica1 replica2 VSS sky130_fd_pr__res_high_po_0p35 l=10.9 $ 12 kohm
xreplicacap2 replica2 VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, half the second capacitor
xreplica3 replica2 replica3 VSS sky130_fd_pr__res_high_po_0p35 l=58 $ 59 kohm
xreplicacap3 replica3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 30 fF with the slicer gate, half the third node
xslice replica3 VSS VSS VDD VDD sliced sky130_fd_sc_hd__inv_1
xstrobedriver sliced VSS VSS VDD VDD STROBE sky130_fd_sc_hd__clkinv_4

* Phase retiming
xretime STROBE PH VSS VSS VDD VDD phr sky130_fd_sc_hd__dfxtp_1

* Steering
* Take S and SB from one XOR output, so that a glitch from the phase edge
* arriving before the decision appears on both and they stay complementary.
xsteer Q phr VSS VSS VDD VDD steer sky130_fd_sc_hd__xor2_1
xsplit steer VSS VSS VDD VDD steerb sky130_fd_sc_hd__clkinv_1
xsdriver steerb VSS VSS VDD VDD S sky130_fd_sc_hd__clkinv_2
xsbdriver steer VSS VSS VDD VDD SB sky130_fd_sc_hd__clkinv_2

* Bit capture and BS register
xstrobeinv STROBE VSS VSS VDD VDD strobeb sky130_fd_sc_hd__clkinv_1
xcapture strobeb Q VSS VSS VDD VDD captured sky130_fd_sc_hd__dfxtp_1
xbsregister clkint captured VSS VSS VDD VDD bsraw sky130_fd_sc_hd__dfxtp_1
xbsdriver bsraw VSS VSS VDD VDD BS sky130_fd_sc_hd__buf_2

* Estimated wire loads
cwire_clk CLK VSS 5f
cwire_clkint clkint VSS 10f
cwire_ck CK VSS 10f
cwire_replica0 replica0 VSS 5f
cwire_replica1 replica1 VSS 5f
cwire_replica2 replica2 VSS 2f
cwire_replica3 replica3 VSS 2f
cwire_sliced sliced VSS 2f
cwire_strobe STROBE VSS 10f
cwire_ph PH VSS 5f
cwire_phr phr VSS 3f
cwire_q Q VSS 5f
cwire_steer steer VSS 2f
cwire_steerb steerb VSS 2f
cwire_s S VSS 5f
cwire_sb SB VSS 5f
cwire_strobeb strobeb VSS 2f
cwire_captured captured VSS 2f
cwire_bsraw bsraw VSS 2f
cwire_bs BS VSS 5f

.ends clockgen
