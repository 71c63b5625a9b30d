* First integrator OTA

* The folded cascode of ota_fc.spice at twice its branch currents, written out
* device by device because this is the drawn leaf and LVS compares it with the
* layout. SENSEP and SENSEN are the CMFB inputs, OUTP and OUTN the drive outputs.
.subckt int1_ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCM IB

* Reference branches
xmib IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode at IB, lvt keeps the pin near VDD - 0.8 V
xmit tailref IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies 10 uA, matches xmib
xmis sinkref IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies 10 uA, matches xmib
xmic ncasc IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies 10 uA, matches xmib
xmrt tailref tailref VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail reference, 0.1 V overdrive for the tail's headroom
xmrs sinklow sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink reference, 0.15 V overdrive leaves the sinks 0.1 V of margin
xmrsc sinkref ncasc sinklow VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ one finger of xmnp, so xmrs sees the sinks' drain voltage
xmrc ncasc ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak diode, gate one overdrive above the cascode's need
xmtp ptop tailref VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the top-source reference, matches xmrt
xmtc pcasc tailref VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the cascode diode, matches xmrt
xmrp ptoplow ptop VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=1.35 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ top-source reference, regular VT for half the lvt mismatch
xmrpc ptop pcasc ptoplow VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of xmcp, so xmrp sees the top sources' drain voltage
xmrq pcasc pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ weak diode, leaves about 0.3 V across the top sources

* Input pair and tail
xm1 foldn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ area sets the offset, lvt for the 0.9 V input
xm2 foldp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ matches xm1
xmt tail tailref VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=32 ad=23.93 as=23.93 pd=174.57 ps=174.57 $ 32 fingers of xmrt, 320 uA at a 0.2 V drain

* Top sources
xmsp foldp ptop VDD VDD sky130_fd_pr__pfet_01v8 w=210 l=1.35 nf=28 ad=31.54 as=31.54 pd=225.91 ps=225.91 $ 28 fingers of xmrp, 280 uA
xmsn foldn ptop VDD VDD sky130_fd_pr__pfet_01v8 w=210 l=1.35 nf=28 ad=31.54 as=31.54 pd=225.91 ps=225.91 $ matches xmsp
xmfp foldp cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1.35 nf=8 ad=3.26 as=3.26 pd=25.11 ps=25.11 $ CMFB share, an eighth of the branch
xmfn foldn cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1.35 nf=8 ad=3.26 as=3.26 pd=25.11 ps=25.11 $ matches xmfp

* Output cascodes
xmcp OUTP pcasc foldp VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7 nf=32 ad=23.93 as=23.93 pd=174.57 ps=174.57 $ L 0.7, since this side sets the output resistance
xmcn OUTN pcasc foldn VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7 nf=32 ad=23.93 as=23.93 pd=174.57 ps=174.57 $ matches xmcp
xmnp OUTP ncasc sinkp VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=16 ad=3.70 as=3.70 pd=30.43 ps=30.43 $ 0.15 V overdrive for the low swing
xmnn OUTN ncasc sinkn VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=16 ad=3.70 as=3.70 pd=30.43 ps=30.43 $ matches xmnp
xmkp sinkp sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 nf=16 ad=14.79 as=14.79 pd=106.93 ps=106.93 $ 16 fingers of xmrs, long for matching
xmkn sinkn sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 nf=16 ad=14.79 as=14.79 pd=106.93 ps=106.93 $ matches xmkp

* Common-mode feedback
* Two pairs compare each output with VCM. Their summed currents stay exact for
* a purely differential swing even where a pair saturates.
xma1 sense SENSEP cmtailp VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=1 ad=4.36 as=4.36 pd=30.58 ps=30.58 $ low overdrive, tail stays above 0.1 V at ss_cold
xma2 cmfb VCM cmtailp VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=1 ad=4.36 as=4.36 pd=30.58 ps=30.58 $ matches xma1
xma3 sense SENSEN cmtailn VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=1 ad=4.36 as=4.36 pd=30.58 ps=30.58 $ matches xma1
xma4 cmfb VCM cmtailn VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=1 ad=4.36 as=4.36 pd=30.58 ps=30.58 $ matches xma1
xmat1 cmtailp tailref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.63 as=3.63 pd=26.45 ps=26.45 $ 4 fingers of xmrt, 40 uA
xmat2 cmtailn tailref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.63 as=3.63 pd=26.45 ps=26.45 $ matches xmat1
xmas sense sense VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1.35 nf=8 ad=3.26 as=3.26 pd=25.11 ps=25.11 $ dummy load, balances the cmfb diode
xmac cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1.35 nf=8 ad=3.26 as=3.26 pd=25.11 ps=25.11 $ drives xmfp and xmfn, wide so that cmfb stays 0.1 V above cmtailp at ss_cold

.ends int1_ota
