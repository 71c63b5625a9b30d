* First integrator

.include ota_fc.spice
.include cbss_dac.spice

.subckt int1_core VDD VSS INP INN TEST VCM IB VR VRB S SB OUTP OUTN
xcore VDD VSS INP INN TEST VCM IB VR VRB S SB OUTP OUTN OUTP OUTN int1_open
.ends int1_core

* The OTA drives DRIVEP and DRIVEN, everything else hangs on OUTP and OUTN.
* int1_core ties them, and the loop bench breaks the loop between them.
.subckt int1_open VDD VSS INP INN TEST VCM IB VR VRB S SB OUTP OUTN DRIVEP DRIVEN

* Input resistors
xrp1 INP rinp1 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ R_in segment, 15.7 kohm
xrp2 rinp1 rinp2 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ R_in segment
xrp3 rinp2 rinp3 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ R_in segment
xrp4 rinp3 rinpend VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ R_in segment, 62.8 kohm in all with the mux gate gives Ts/2 with C_dac1
xrn1 INN rinn1 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrn2 rinn1 rinn2 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrn3 rinn2 rinn3 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrn4 rinn3 rinnend VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1

* Test-mode resistors from VCM
xrtp1 VCM rtestp1 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrtp2 rtestp1 rtestp2 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrtp3 rtestp2 rtestp3 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrtp4 rtestp3 rtestpend VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrtn1 VCM rtestn1 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrtn2 rtestn1 rtestn2 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrtn3 rtestn2 rtestn3 VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1
xrtn4 rtestn3 rtestnend VSS sky130_fd_pr__res_high_po_1p41 l=66.95 mult=1 $ matches xrp1

* Tester mux
xinvtest TEST VSS VSS VDD VDD testb sky130_fd_sc_hd__inv_1
xmnp rinpend testb vgp VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ with xmpp under 0.3% of R_in at ss_cold
xmpp rinpend TEST vgp VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ lvt, conducts at the 0.9 V virtual ground
xmnn rinnend testb vgn VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmnp
xmpn rinnend TEST vgn VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmpp
xmntp rtestpend TEST vgp VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmnp, so the test path has the same resistance
xmptp rtestpend testb vgp VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmpp
xmntn rtestnend TEST vgn VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmnp
xmptn rtestnend testb vgn VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmpp

* OTA1
xota VDD VSS vgp vgn DRIVEP DRIVEN OUTP OUTN VCM IB ota_fc k=2 wi=80 li=1 nfi=8

* Integrating capacitors
* Top plates on the virtual grounds, so the bottom plates' substrate
* capacitance loads the OTA outputs instead.
xcip1 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit, same as the DAC1 unit
xcip2 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip3 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip4 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit
xcip5 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ C_int1 unit, 5 x C_dac1
xcin1 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin2 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin3 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin4 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1
xcin5 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 $ matches xcip1

* DAC1
* The DAC's VGP is the summing node that moves OUTP, which is vgn here.
xdac VR VRB S SB vgn vgp VDD VSS cbss_dac w=11 l=11 wn=16 wp=16

* Estimated wire loads
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_rinp1 rinp1 VSS 1f
cwire_rinp2 rinp2 VSS 1f
cwire_rinp3 rinp3 VSS 1f
cwire_rinpend rinpend VSS 2f
cwire_rinn1 rinn1 VSS 1f
cwire_rinn2 rinn2 VSS 1f
cwire_rinn3 rinn3 VSS 1f
cwire_rinnend rinnend VSS 2f
cwire_rtestp1 rtestp1 VSS 1f
cwire_rtestp2 rtestp2 VSS 1f
cwire_rtestp3 rtestp3 VSS 1f
cwire_rtestpend rtestpend VSS 2f
cwire_rtestn1 rtestn1 VSS 1f
cwire_rtestn2 rtestn2 VSS 1f
cwire_rtestn3 rtestn3 VSS 1f
cwire_rtestnend rtestnend VSS 2f
cwire_test TEST VSS 5f
cwire_testb testb VSS 5f
cwire_vgp vgp VSS 10f
cwire_vgn vgn VSS 10f
cwire_outp OUTP VSS 15f
cwire_outn OUTN VSS 15f
cwire_vcm VCM VSS 5f
cwire_ib IB VSS 5f

.ends int1_open
