* Bias and common-mode reference

.subckt bias VDD VSS IBIAS VCM IB1 IB2 IB3 IB4

* Input mirror
* The input current drops I*R across the resistor, which sets the cascode gates
* about 0.3 V above the mirror gates and keeps the mirror devices in saturation
* down to about 0.45 V at the outputs.
xrcasc IBIAS gate VSS sky130_fd_pr__res_high_po_0p35 l=25 mult=1 $ 29 kohm, 0.29 V at 10 uA
xmcin gate IBIAS tail0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, short L for a low VGS
xmin tail0 gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror, W/L 4 for 0.1 V overdrive, L 2 for matching

* Filter the mirror gates
xcgate gate VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 $ 0.8 pF, 40 ns with the cascode resistor

* Cascoded outputs
xmc1 IB1 IBIAS tail1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input cascode
xm1 tail1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input mirror
xmc2 IB2 IBIAS tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input cascode
xm2 tail2 gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input mirror
xmc3 IB3 IBIAS tail3 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input cascode
xm3 tail3 gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input mirror
xmc4 IB4 IBIAS tail4 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input cascode
xm4 tail4 gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input mirror

* Common-mode divider
xrtop VDD VCM VSS sky130_fd_pr__res_high_po_0p35 l=45 mult=1 $ 51 kohm, 18 uA through the pair
xrbottom VCM VSS VSS sky130_fd_pr__res_high_po_0p35 l=45 mult=1 $ matches the top resistor
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 $ 1.8 pF, 45 ns with the divider

* Estimated wire loads
cwire_ibias IBIAS VSS 10f
cwire_gate gate VSS 10f
cwire_tail0 tail0 VSS 2f
cwire_tail1 tail1 VSS 2f
cwire_tail2 tail2 VSS 2f
cwire_tail3 tail3 VSS 2f
cwire_tail4 tail4 VSS 2f
cwire_ib1 IB1 VSS 20f
cwire_ib2 IB2 VSS 20f
cwire_ib3 IB3 VSS 20f
cwire_ib4 IB4 VSS 20f
cwire_vcm VCM VSS 20f

.ends bias
