* Second integrator

.include ota_fc.spice
.include cbss_dac.spice

.subckt int2 VDD VSS INP INN VCM IB VR VRB P PB N NB EQ EQB OUTP OUTN
xcore VDD VSS INP INN VCM IB VR VRB P PB N NB EQ EQB OUTP OUTN OUTP OUTN int2_open
.ends int2

* The OTA drives DRIVEP and DRIVEN, everything else hangs on OUTP and OUTN.
* int2 ties them, and the loop bench breaks the loop between them.
.subckt int2_open VDD VSS INP INN VCM IB VR VRB P PB N NB EQ EQB OUTP OUTN DRIVEP DRIVEN

* Input resistors
xrp1 INP vgp VSS sky130_fd_pr__res_high_po_1p41 l=166.5 mult=1 $ R_2, 39 kohm with C_int2 gives Ts/1.6, matching C_int1 at 20 units
xrn1 INN vgn VSS sky130_fd_pr__res_high_po_1p41 l=166.5 mult=1 $ matches xrp1

* OTA2
xota VDD VSS vgp vgn DRIVEP DRIVEN OUTP OUTN VCM IB ota_fc k=0.5 wi=20 li=1 nfi=2

* Integrating capacitors
xcip1 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ C_int2 unit, same as the DAC2 unit
xcip2 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ C_int2 unit
xcip3 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ C_int2 unit
xcip4 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ C_int2 unit
xcip5 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ C_int2 unit
xcip6 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ C_int2 unit
xcip7 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ C_int2 unit
xcip8 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ C_int2 unit, 8 x C_dac2
xcin1 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ matches xcip1
xcin2 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ matches xcip1
xcin3 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ matches xcip1
xcin4 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ matches xcip1
xcin5 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ matches xcip1
xcin6 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ matches xcip1
xcin7 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ matches xcip1
xcin8 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1 $ matches xcip1

* DAC2
* The DAC's VGP is the summing node that moves OUTP, which is vgn here.
xdac VR VRB P PB N NB EQ EQB vgn vgp VDD VSS cbss_dac w=5.44 l=5.44 wn=8 wp=8 weq=2

* Estimated wire loads
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_vgp vgp VSS 8f
cwire_vgn vgn VSS 8f
cwire_outp OUTP VSS 10f
cwire_outn OUTN VSS 10f
cwire_vcm VCM VSS 5f
cwire_ib IB VSS 5f

.ends int2_open
