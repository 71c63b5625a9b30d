* First integrator input resistors and tester mux

* The mux sits at the virtual-ground end of R_in, where the voltage is
* constant, so its gates add no distortion. VGP and VGN are OTA1's inputs.
.subckt int1_rin INP INN VCM TEST VGP VGN VDD VSS

* Input resistors
xrp1 INP rinp1 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ R_in segment, 15.2 kohm
xrp2 rinp1 rinp2 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ R_in segment
xrp3 rinp2 rinp3 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ R_in segment
xrp4 rinp3 rinpend VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ R_in segment, 61 kohm in all with the mux gate, which centres the extracted core's density between ss_cold and ff_hot
xrn1 INN rinn1 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrn2 rinn1 rinn2 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrn3 rinn2 rinn3 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrn4 rinn3 rinnend VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1

* Test-mode resistors from VCM
xrtp1 VCM rtestp1 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrtp2 rtestp1 rtestp2 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrtp3 rtestp2 rtestp3 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrtp4 rtestp3 rtestpend VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrtn1 VCM rtestn1 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrtn2 rtestn1 rtestn2 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrtn3 rtestn2 rtestn3 VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1
xrtn4 rtestn3 rtestnend VSS sky130_fd_pr__res_high_po_1p41 l=65 mult=1 $ matches xrp1

* Test inverter
xmtestn testb TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight mux gates, settles within a clock
xmtestp testb TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges

* Tester mux
xmnp rinpend testb VGP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ with xmpp under 0.3% of R_in at ss_cold
xmpp rinpend TEST VGP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ lvt, conducts at the 0.9 V virtual ground
xmnn rinnend testb VGN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmnp
xmpn rinnend TEST VGN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmpp
xmntp rtestpend TEST VGP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmnp, so the test path has the same resistance
xmptp rtestpend testb VGP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmpp
xmntn rtestnend TEST VGN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmnp
xmptn rtestnend testb VGN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xmpp

.ends int1_rin
