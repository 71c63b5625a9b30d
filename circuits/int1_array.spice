* First integrator capacitor array

* C_int1 and DAC1 are cut from one MIM unit and drawn as one common-centroid
* array. Top plates sit on the virtual grounds or the DAC's switched nodes, so
* the bottom plates' substrate capacitance loads the OTA outputs and the cosine
* buffers instead. P joins DAC array A to VGN, the summing node that moves OUTP.
.subckt int1_array VGP VGN OUTP OUTN VR VRB P PB N NB EQ EQB VDD VSS

* Integrating capacitors
xcip1 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit, same as the DAC1 unit
xcip2 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip3 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip4 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip5 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip6 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip7 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip8 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip9 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip10 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip11 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip12 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip13 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip14 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip15 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip16 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip17 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip18 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip19 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip20 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit, 20 x C_dac1 keeps y1 within the OTA's linear range
xcin1 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin2 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin3 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin4 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin5 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin6 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin7 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin8 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin9 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin10 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin11 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin12 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin13 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin14 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin15 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin16 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin17 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin18 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin19 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin20 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1

* DAC1 units
xca topa VR sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_dac1, 250 fF gives R_in C_dac1 near Ts/2
xcb topb VRB sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xca, driven by VRB

* DAC1 steering
* Both devices are lvt, because the top plates sit at the 0.9 V virtual ground
* where a regular-VT PMOS barely conducts.
xnap VGN P topa VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.6 kohm with the PMOS at ss_cold, 0.15 ns with C_dac1
xpap VGN PB topa VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cancels part of the NMOS channel charge
xnan VGP N topa VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xnap
xpan VGP NB topa VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xpap
xnbn VGP P topb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xnap
xpbn VGP PB topb VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xpap
xnbp VGN N topb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xnap
xpbp VGN NB topb VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xpap

* Top-plate equaliser
* Shorting the plates on every plateau makes OTA1's offset move the same
* charge on every clock, instead of C_dac1 times the offset only when a bit repeats.
xneq topa EQ topb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 kohm with the PMOS, 0.3 ns with half of C_dac1
xpeq topa EQB topb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balances the NMOS injection

.ends int1_array
