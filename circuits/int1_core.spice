* First integrator

.subckt int1_core VDD VSS INP INN TEST VCM IB VR VRB P PB N NB EQ EQB OUTP OUTN
xcore VDD VSS INP INN TEST VCM IB VR VRB P PB N NB EQ EQB OUTP OUTN OUTP OUTN int1_open
.ends int1_core

* The OTA drives DRIVEP and DRIVEN, everything else hangs on OUTP and OUTN.
* int1_core ties them, and the loop bench breaks the loop between them.
.subckt int1_open VDD VSS INP INN TEST VCM IB VR VRB P PB N NB EQ EQB OUTP OUTN DRIVEP DRIVEN

* Drawn leaves
xrin INP INN VCM TEST vgp vgn VDD VSS int1_rin
xota VDD VSS vgp vgn DRIVEP DRIVEN OUTP OUTN VCM IB int1_ota
xarray vgp vgn OUTP OUTN VR VRB P PB N NB EQ EQB VDD VSS int1_array

* Estimated wire loads between the leaves
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_test TEST VSS 5f
cwire_vgp vgp VSS 5f
cwire_vgn vgn VSS 5f
cwire_outp OUTP VSS 10f
cwire_outn OUTN VSS 10f
cwire_vcm VCM VSS 5f
cwire_ib IB VSS 5f
cwire_vr VR VSS 5f
cwire_vrb VRB VSS 5f

.ends int1_open
