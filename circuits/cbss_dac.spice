* CBSS DAC array and steering

* Each array is one MIM unit of w x l, bottom plate on its cosine. P joins
* array A to VGP and array B to VGN, N swaps them, and EQ shorts the two top
* plates while both are off. The clock generator never asserts two of them at once.
.subckt cbss_dac VR VRB P PB N NB EQ EQB VGP VGN VDD VSS w=11 l=11 wn=4 wp=4 weq=2

* Arrays
xca topa VR sky130_fd_pr__cap_mim_m3_1 w={w} l={l} mf=1 $ C_dac, bottom plate driven by VR
xcb topb VRB sky130_fd_pr__cap_mim_m3_1 w={w} l={l} mf=1 $ matches xca, driven by VRB

* Steering gates
* Both devices are lvt, because the top plates sit at the 0.9 V virtual ground
* where a regular-VT PMOS barely conducts.
xnap VGP P topa VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ with the PMOS 0.6 kohm at ss_cold, 0.15 ns with C_dac1
xpap VGP PB topa VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ cancels part of the NMOS channel charge
xnan VGN N topa VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ matches xnap
xpan VGN NB topa VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ matches xpap
xnbn VGN P topb VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ matches xnap
xpbn VGN PB topb VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ matches xpap
xnbp VGP N topb VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ matches xnap
xpbp VGP NB topb VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ matches xpap

* Top-plate equaliser
* Shorting the plates on every plateau makes OTA1's offset move the same
* charge on every clock, instead of C_dac times the offset only when a bit repeats.
xneq topa EQ topb VSS sky130_fd_pr__nfet_01v8_lvt w={weq} l=0.15 nf=1 ad={0.29*weq} as={0.29*weq} pd={2*weq+0.58} ps={2*weq+0.58} $ settles in well under the 2 ns that EQ lasts
xpeq topa EQB topb VDD sky130_fd_pr__pfet_01v8_lvt w={weq} l=0.35 nf=1 ad={0.29*weq} as={0.29*weq} pd={2*weq+0.58} ps={2*weq+0.58} $ balances the NMOS injection

* Estimated wire loads
cwire_topa topa VSS 3f
cwire_topb topb VSS 3f
cwire_vr VR VSS 5f
cwire_vrb VRB VSS 5f
cwire_p P VSS 4f
cwire_pb PB VSS 4f
cwire_n N VSS 4f
cwire_nb NB VSS 4f
cwire_eq EQ VSS 2f
cwire_eqb EQB VSS 2f
cwire_vgp VGP VSS 3f
cwire_vgn VGN VSS 3f

.ends cbss_dac
