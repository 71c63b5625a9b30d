* Class-AB cosine buffer

.subckt buffer_ab VDD VSS VREF IN OUT IB

* Mirror the IB pin into the biases
xbias_in IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ diode for the 10 uA sunk by the bias cell; long for mirror accuracy
xbias_feed bias_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA into the NMOS bias diode
xbias_n bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NMOS bias diode
xcasc_n_feed casc_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA into the NMOS cascode diode
xcasc_n casc_n casc_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.5 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ narrow, so the cascode gates sit a Vdsat above the sinks
xcasc_p_sink casc_p bias_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 5 uA out of the PMOS cascode diode
xcasc_p casc_p casc_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ narrow, so the cascode gates sit a Vdsat below the mirror
xshield_sink shield bias_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 5 uA out of the shield diode
xshield_bias shield shield VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ wide, so the shield gates sit near VDD - 0.5 V

* Sense with complementary input pairs
xtail_p tail_p IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 20 uA PMOS-pair tail
xpair_p_fb fold_n1 sense tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ well on the tail so the gates can go below ground
xpair_p_in fold_n2 IN tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches the feedback side
xtail_n tail_n bias_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA NMOS-pair tail
xpair_n_fb drain_n1 sense tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ takes over above mid-scale
xpair_n_in drain_n2 IN tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches the feedback side

* Shield the NMOS pair's drains
* Hold them a VGS below the shield bias: with the gates 0.35 V below ground on the low
* plateau, drains near VDD would put more than 1.8 V across the gate oxide.
xshield1 fold_p1 shield drain_n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pair's width at the shortest length, so it adds little capacitance to the PMOS fold node
xshield2 fold_p2 shield drain_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xshield1

* Sum both pairs into the drive node
* The PMOS pair's drains sit a Vdsat above ground, so it keeps working with its gates
* 0.35 V below ground on the low plateau.
xsink1 fold_n1 bias_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 30 uA, above the PMOS tail so the cascode never cuts off in the linear range
xsink2 fold_n2 bias_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ matches xsink1
xcasc_n1 mirror casc_n fold_n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ NMOS cascode, mirror side
xcasc_n2 drive casc_n fold_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xcasc_n1
xtop1 fold_p1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ wide-swing mirror, input side; 12 um keeps the PMOS fold node small, and the drive node still rises past the clamp level at 1.71 V
xtop2 fold_p2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ matches xtop1
xcasc_p1 mirror casc_p fold_p1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS cascode, mirror side; shortest length, so its gate-source capacitance keeps the fold node's pole far above crossover
xcasc_p2 drive casc_p fold_p2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xcasc_p1

* Clamp the drive node near 1.3 V on the low plateau
* Leave it no farther than needed to turn the pull-down fully on, so the next rising
* edge starts without first slewing the drive node down from VDD.
xclamp VSS casc_n drive drive sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ off in the linear range, where drive sits near 0.8 V

* Drive the output between VREF and VSS
* The pull-down is driven in voltage; a tenth-size replica subtracts its current from a
* fixed 45 uA that feeds the pull-up mirror, which sets about 210 uA of quiescent current
* at tt and turns the pull-up off on the low plateau. Near either end of the output range
* one output device leaves saturation and the stage's gain falls, so the loop's phase
* margin there rests on the current that the output stage keeps and on the fold nodes'
* poles staying far above crossover.
xout_n OUT drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ regular VT leaks little on the high plateau, where drive sits at ground
xreplica replica drive VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one tenth of the pull-down
xreplica_load replica replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode for the replica current
xreplica_copy steer replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pushes it against the steer sink
xsteer_sink steer bias_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=1 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ 45 uA, so the output stage keeps current, and the loop its margin, near either end of the range
xsteer gate_p casc_n steer VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cuts off when the replica wins, so gate_p never rises above VREF
xgate_p gate_p gate_p VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode on VREF
xout_p OUT gate_p VREF VREF sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ ten times the diode, the switch onto VREF on the high plateau

* Close the loop through a short link
xlink OUT sense VSS sky130_fd_pr__res_high_po_0p35 l=1 $ about 2 kohm into gates only; a bench opens the loop by injecting across it

* Compensate through the fold
* Feed the output back into the NMOS fold node rather than the drive node, so the drive
* node's jumps out of saturation do not kick the output. The PMOS fold node gets no cap:
* it drifts on the high plateau and would draw current from the output there.
xcomp OUT fold_n2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ about 150 fF

* Estimated wire loads
cw_ib IB VSS 2f
cw_bias_n bias_n VSS 2f
cw_casc_n casc_n VSS 1f
cw_casc_p casc_p VSS 1f
cw_tail_p tail_p VSS 2f
cw_tail_n tail_n VSS 1f
cw_shield shield VSS 1f
cw_drain_n1 drain_n1 VSS 1f
cw_drain_n2 drain_n2 VSS 1f
cw_fold_n1 fold_n1 VSS 1f
cw_fold_n2 fold_n2 VSS 1f
cw_fold_p1 fold_p1 VSS 1f
cw_fold_p2 fold_p2 VSS 1f
cw_mirror mirror VSS 2f
cw_drive drive VSS 2f
cw_replica replica VSS 1f
cw_steer steer VSS 1f
cw_gate_p gate_p VSS 2f
cw_sense sense VSS 1f
cw_in IN VSS 2f
cw_out OUT VSS 3f

.ends buffer_ab
