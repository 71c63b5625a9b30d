* Clock generator

.subckt clockgen VDD VSS CLK CK PH STROBE Q P PB N NB EQ EQB BS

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
xsteer Q phr VSS VSS VDD VDD steer sky130_fd_sc_hd__xor2_1

* Hold the steering back
* The retimed phase and a fast decision move the XOR within 0.4 ns of the
* strobe, before the window has let the arrays go, so they are delayed by
* one slow stage.
xsteerdelay steer VSS VSS VDD VDD steerlateb delay_stage
xsplit steerlateb VSS VSS VDD VDD steerlate sky130_fd_sc_hd__inv_1

* Equaliser window
* The window opens at the strobe and closes once the decision and the retimed
* phase have settled, so a glitch of the steering while the bit is decided
* reaches no DAC array. Its length follows the transistors, like the decision.
* Five slow stages, about 5 ns at tt: P and N take 1.5 ns to fall under both
* arrays' gates, and EQ must then reach the rail before the window closes. With
* three stages EQ peaked at 1.2 V in the whole modulator, the top plates kept
* C_dac times the virtual-ground difference across every toggled bit, and the
* SNDR lost about 5 dB. The make still comes 3 ns or more before VR leaves its
* plateau at the three corners and the four crossings (5.75 ns at tt, dac bench).
xlate1 STROBE VSS VSS VDD VDD late1 delay_stage
xlate2 late1 VSS VSS VDD VDD late2 delay_stage
xlate3 late2 VSS VSS VDD VDD late3 delay_stage
xlate4 late3 VSS VSS VDD VDD late4 delay_stage
xlate5 late4 VSS VSS VDD VDD lateb delay_stage
xlate lateb VSS VSS VDD VDD late sky130_fd_sc_hd__inv_1
xwindow strobeb late VSS VSS VDD VDD window sky130_fd_sc_hd__nor2_1

* Break before make
* P and N fall as the window opens but rise only a slow stage and an inverter
* after it closes, and EQ needs both low, so the equaliser never joins the two
* virtual grounds. The slow stage lets the cosine buffers settle from the kick of
* the equaliser's release before the arrays join: with two fast inverters the
* arrays joined 0.7 ns after it at ff_hot, on VR and VRB still ringing by a few
* millivolts, and the half-period mismatch of four seeds in 30 went to -0.07 to
* +0.21% (doc/failures.md). It moves the make about 0.5 ns later at ff_hot.
xholdb window VSS VSS VDD VDD holdb delay_stage
xhold holdb VSS VSS VDD VDD hold sky130_fd_sc_hd__inv_1
xconnect window hold VSS VSS VDD VDD connect sky130_fd_sc_hd__nor2_1
xpbgate steerlate connect VSS VSS VDD VDD PB sky130_fd_sc_hd__nand2_2
xpdriver PB VSS VSS VDD VDD P sky130_fd_sc_hd__clkinv_2
xnbgate steerlateb connect VSS VSS VDD VDD NB sky130_fd_sc_hd__nand2_2
xndriver NB VSS VSS VDD VDD N sky130_fd_sc_hd__clkinv_2
xwindowb window VSS VSS VDD VDD windowb sky130_fd_sc_hd__inv_1
xeqgate windowb P N VSS VSS VDD VDD EQ sky130_fd_sc_hd__nor3_2 $ drive 2: its three series PMOS bring both arrays' EQ gates to the rail within the window
xeqdriver EQ VSS VSS VDD VDD EQB sky130_fd_sc_hd__inv_2 $ drive 2, so EQB falls with EQ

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
cwire_steerlateb steerlateb VSS 1f
cwire_steerlate steerlate VSS 2f
cwire_late1 late1 VSS 1f
cwire_late2 late2 VSS 1f
cwire_lateb lateb VSS 1f
cwire_late late VSS 1f
cwire_window window VSS 3f
cwire_holdb holdb VSS 1f
cwire_hold hold VSS 1f
cwire_connect connect VSS 3f
cwire_windowb windowb VSS 1f
cwire_p P VSS 5f
cwire_pb PB VSS 5f
cwire_n N VSS 5f
cwire_nb NB VSS 5f
cwire_eq EQ VSS 3f
cwire_eqb EQB VSS 3f
cwire_strobeb strobeb VSS 2f
cwire_captured captured VSS 2f
cwire_bsraw bsraw VSS 2f
cwire_bs BS VSS 5f

.ends clockgen

* Slow inverter
* Long channels make a delay that tracks the logic's speed with few devices.
.subckt delay_stage A VGND VNB VPB VPWR Y
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 ns into the next stage at tt
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
.ends delay_stage
