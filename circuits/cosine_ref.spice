* Clipped cosine reference

.include buffer_ab.spice
.include driver.spice

.subckt cosine_ref VDD VSS VREF CK IBA IBB VR VRB PH

* Divide the clock by two
xdivider CK phase_b VSS VSS VDD VDD PH phase_b sky130_fd_sc_hd__dfxbp_1

* Drive both filters from matched inverters
* Path A ends on VR, which follows PH; path B ends on VRB.
xdrive_a VDD VSS phase_b drive_a driver nf=16 wn=0.65 wp=0.8 $ 16 fingers as in an inv_16, with a narrower regular-VT PMOS for the same rising lag
xdrive_b VDD VSS PH drive_b driver nf=16 wn=0.65 wp=0.8 $ matches path A

* Filter path A in three RC stages
xfilter_a1 drive_a filt_a1 VSS sky130_fd_pr__res_high_po_1p41 l=2.35 $ 820 ohm; wide strip keeps the inverter's share of the first pole small
xcap_a1 filt_a1 VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF
xfilter_a2 filt_a1 filt_a2 VSS sky130_fd_pr__res_high_po_0p69 l=9.29 $ 4.9 kohm, six times the first stage to limit loading
xcap_a2 filt_a2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF
xfilter_a3 filt_a2 filt_a3 VSS sky130_fd_pr__res_high_po_0p35 l=23.76 $ 24.6 kohm
xcap_a3 filt_a3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 25 fF, with the coupling path about 65 fF in all

* Filter path B the same way
xfilter_b1 drive_b filt_b1 VSS sky130_fd_pr__res_high_po_1p41 l=2.35 $ matches path A
xcap_b1 filt_b1 VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ matches path A
xfilter_b2 filt_b1 filt_b2 VSS sky130_fd_pr__res_high_po_0p69 l=9.29 $ matches path A
xcap_b2 filt_b2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ matches path A
xfilter_b3 filt_b2 filt_b3 VSS sky130_fd_pr__res_high_po_0p35 l=23.76 $ matches path A
xcap_b3 filt_b3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ matches path A

* Couple into the buffer inputs
* The coupling cap is ten times the 40 fF of gates, resistor and wiring on the input,
* so the swing there is 0.9 of the filter's and follows VDD alone.
xcouple_a filt_a3 in_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF
xcouple_b filt_b3 in_b sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matches path A

* Bias the buffer inputs at VREF/2
xhalf_top VREF half VSS sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm, 2.5 uA from VREF
xhalf_bottom half VSS VSS sky130_fd_pr__res_high_po_0p35 l=200 $ matches the top
xhalf_cap half VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
xbias_a half in_a VSS sky130_fd_pr__res_high_po_0p35 l=702.6 $ 700 kohm, 28 times the last filter resistor, so it barely loads the filter at 16 MHz; 300 ns with the coupling cap
xbias_b half in_b VSS sky130_fd_pr__res_high_po_0p35 l=702.6 $ matches path A

* Buffer each path
xbuffer_a VDD VSS VREF in_a VR IBA buffer_ab
xbuffer_b VDD VSS VREF in_b VRB IBB buffer_ab

* Decouple VREF
xdecouple1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF
xdecouple2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF
xdecouple3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF
xdecouple4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF

* Estimated wire loads
cw_ck CK VSS 10f
cw_ph PH VSS 5f
cw_phase_b phase_b VSS 5f
cw_drive_a drive_a VSS 10f
cw_drive_b drive_b VSS 10f
cw_filt_a1 filt_a1 VSS 10f
cw_filt_a2 filt_a2 VSS 5f
cw_filt_a3 filt_a3 VSS 5f
cw_filt_b1 filt_b1 VSS 10f
cw_filt_b2 filt_b2 VSS 5f
cw_filt_b3 filt_b3 VSS 5f
cw_in_a in_a VSS 5f
cw_in_b in_b VSS 5f
cw_half half VSS 5f
cw_iba IBA VSS 10f
cw_ibb IBB VSS 10f
cw_vr VR VSS 30f
cw_vrb VRB VSS 30f
cw_vref VREF VSS 50f

.ends cosine_ref
