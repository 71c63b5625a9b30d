* CBSS DAC array and steering

* Each array is one MIM unit of w x l, bottom plate on its cosine. S high joins
* array A to VGP and array B to VGN, S low swaps them.
.subckt cbss_dac VR VRB S SB VGP VGN VDD VSS w=11 l=11 wn=4 wp=4

* Arrays
xca topa VR sky130_fd_pr__cap_mim_m3_1 w={w} l={l} mf=1 $ C_dac, bottom plate driven by VR
xcb topb VRB sky130_fd_pr__cap_mim_m3_1 w={w} l={l} mf=1 $ matches xca, driven by VRB

* Steering gates
* Both devices are lvt, because the top plates sit at the 0.9 V virtual ground
* where a regular-VT PMOS barely conducts.
xnap VGP S topa VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ with the PMOS 0.6 kohm at ss_cold, 0.15 ns with C_dac1
xpap VGP SB topa VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ cancels part of the NMOS channel charge
xnan VGN SB topa VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ matches xnap
xpan VGN S topa VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ matches xpap
xnbn VGN S topb VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ matches xnap
xpbn VGN SB topb VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ matches xpap
xnbp VGP SB topb VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ matches xnap
xpbp VGP S topb VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ matches xpap

* Estimated wire loads
cwire_topa topa VSS 3f
cwire_topb topb VSS 3f
cwire_vr VR VSS 5f
cwire_vrb VRB VSS 5f
cwire_s S VSS 5f
cwire_sb SB VSS 5f
cwire_vgp VGP VSS 3f
cwire_vgn VGN VSS 3f

.ends cbss_dac
