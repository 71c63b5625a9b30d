* Folded-cascode OTA

* k scales the branch currents against the 10 uA at IB (k = 1 gives a 160 uA
* tail). SENSEP and SENSEN are the CMFB inputs. The integrators tie them to the
* outputs, and a bench can break both loops between them.
* Mirrored devices keep the finger width of their reference, because the kit's
* models are binned by finger width and a ratio across bins is off by 10%.
.subckt ota_fc VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCM IB k=1 wi=40 li=2 nfi=4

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
xm1 foldn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf={nfi} ad={0.145*(wi+wi/nfi)} as={0.145*(wi+wi/nfi)} pd={wi+wi/nfi+0.29*(nfi+1)} ps={wi+wi/nfi+0.29*(nfi+1)} $ area sets the offset, lvt for the 0.9 V input
xm2 foldp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf={nfi} ad={0.145*(wi+wi/nfi)} as={0.145*(wi+wi/nfi)} pd={wi+wi/nfi+0.29*(nfi+1)} ps={wi+wi/nfi+0.29*(nfi+1)} $ matches xm1
xmt tail tailref VSS VSS sky130_fd_pr__nfet_01v8 w={80*k} l=1 nf={16*k} ad={0.145*(80*k+5)} as={0.145*(80*k+5)} pd={80*k+5+0.29*(16*k+1)} ps={80*k+5+0.29*(16*k+1)} $ 16 fingers of xmrt, low overdrive at a 0.2 V drain

* Top sources
xmsp foldp ptop VDD VDD sky130_fd_pr__pfet_01v8 w={105*k} l=1.35 nf={14*k} ad={0.145*(105*k+7.5)} as={0.145*(105*k+7.5)} pd={105*k+7.5+0.29*(14*k+1)} ps={105*k+7.5+0.29*(14*k+1)} $ 14 fingers of xmrp, 140 uA at k = 1
xmsn foldn ptop VDD VDD sky130_fd_pr__pfet_01v8 w={105*k} l=1.35 nf={14*k} ad={0.145*(105*k+7.5)} as={0.145*(105*k+7.5)} pd={105*k+7.5+0.29*(14*k+1)} ps={105*k+7.5+0.29*(14*k+1)} $ matches xmsp
xmfp foldp cmfb VDD VDD sky130_fd_pr__pfet_01v8 w={10*k} l=1.35 nf={4*k} ad={0.145*(10*k+2.5)} as={0.145*(10*k+2.5)} pd={10*k+2.5+0.29*(4*k+1)} ps={10*k+2.5+0.29*(4*k+1)} $ CMFB share, 1 x the cmfb diode, an eighth of the branch
xmfn foldn cmfb VDD VDD sky130_fd_pr__pfet_01v8 w={10*k} l=1.35 nf={4*k} ad={0.145*(10*k+2.5)} as={0.145*(10*k+2.5)} pd={10*k+2.5+0.29*(4*k+1)} ps={10*k+2.5+0.29*(4*k+1)} $ matches xmfp

* Output cascodes
xmcp OUTP pcasc foldp VDD sky130_fd_pr__pfet_01v8_lvt w={80*k} l=0.7 nf={16*k} ad={0.145*(80*k+5)} as={0.145*(80*k+5)} pd={80*k+5+0.29*(16*k+1)} ps={80*k+5+0.29*(16*k+1)} $ L 0.7, since this side sets the output resistance
xmcn OUTN pcasc foldn VDD sky130_fd_pr__pfet_01v8_lvt w={80*k} l=0.7 nf={16*k} ad={0.145*(80*k+5)} as={0.145*(80*k+5)} pd={80*k+5+0.29*(16*k+1)} ps={80*k+5+0.29*(16*k+1)} $ matches xmcp
xmnp OUTP ncasc sinkp VSS sky130_fd_pr__nfet_01v8 w={12*k} l=0.5 nf={8*k} ad={0.145*(12*k+1.5)} as={0.145*(12*k+1.5)} pd={12*k+1.5+0.29*(8*k+1)} ps={12*k+1.5+0.29*(8*k+1)} $ 0.15 V overdrive for the low swing
xmnn OUTN ncasc sinkn VSS sky130_fd_pr__nfet_01v8 w={12*k} l=0.5 nf={8*k} ad={0.145*(12*k+1.5)} as={0.145*(12*k+1.5)} pd={12*k+1.5+0.29*(8*k+1)} ps={12*k+1.5+0.29*(8*k+1)} $ matches xmnp
xmkp sinkp sinkref VSS VSS sky130_fd_pr__nfet_01v8 w={48*k} l=2 nf={8*k} ad={0.145*(48*k+6)} as={0.145*(48*k+6)} pd={48*k+6+0.29*(8*k+1)} ps={48*k+6+0.29*(8*k+1)} $ 8 fingers of xmrs, long for matching
xmkn sinkn sinkref VSS VSS sky130_fd_pr__nfet_01v8 w={48*k} l=2 nf={8*k} ad={0.145*(48*k+6)} as={0.145*(48*k+6)} pd={48*k+6+0.29*(8*k+1)} ps={48*k+6+0.29*(8*k+1)} $ matches xmkp

* Common-mode feedback
* Two pairs compare each output with VCM. Their summed currents stay exact for
* a purely differential swing even where a pair saturates.
xma1 sense SENSEP cmtailp VSS sky130_fd_pr__nfet_01v8_lvt w={7.5*k} l=1 nf=1 ad={2.18*k} as={2.18*k} pd={15*k+0.58} ps={15*k+0.58} $ low overdrive, tail stays above 0.1 V at ss_cold
xma2 cmfb VCM cmtailp VSS sky130_fd_pr__nfet_01v8_lvt w={7.5*k} l=1 nf=1 ad={2.18*k} as={2.18*k} pd={15*k+0.58} ps={15*k+0.58} $ matches xma1
xma3 sense SENSEN cmtailn VSS sky130_fd_pr__nfet_01v8_lvt w={7.5*k} l=1 nf=1 ad={2.18*k} as={2.18*k} pd={15*k+0.58} ps={15*k+0.58} $ matches xma1
xma4 cmfb VCM cmtailn VSS sky130_fd_pr__nfet_01v8_lvt w={7.5*k} l=1 nf=1 ad={2.18*k} as={2.18*k} pd={15*k+0.58} ps={15*k+0.58} $ matches xma1
xmat1 cmtailp tailref VSS VSS sky130_fd_pr__nfet_01v8 w={10*k} l=1 nf={2*k} ad={0.145*(10*k+5)} as={0.145*(10*k+5)} pd={10*k+5+0.29*(2*k+1)} ps={10*k+5+0.29*(2*k+1)} $ 2 fingers of xmrt, 20 uA
xmat2 cmtailn tailref VSS VSS sky130_fd_pr__nfet_01v8 w={10*k} l=1 nf={2*k} ad={0.145*(10*k+5)} as={0.145*(10*k+5)} pd={10*k+5+0.29*(2*k+1)} ps={10*k+5+0.29*(2*k+1)} $ matches xmat1
xmas sense sense VDD VDD sky130_fd_pr__pfet_01v8 w={10*k} l=1.35 nf={4*k} ad={0.145*(10*k+2.5)} as={0.145*(10*k+2.5)} pd={10*k+2.5+0.29*(4*k+1)} ps={10*k+2.5+0.29*(4*k+1)} $ dummy load, balances the cmfb diode
xmac cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 w={10*k} l=1.35 nf={4*k} ad={0.145*(10*k+2.5)} as={0.145*(10*k+2.5)} pd={10*k+2.5+0.29*(4*k+1)} ps={10*k+2.5+0.29*(4*k+1)} $ drives xmfp and xmfn, wide so that cmfb stays 0.1 V above cmtailp at ss_cold

* Estimated wire loads
cwire_ib IB VSS 5f
cwire_tailref tailref VSS 5f
cwire_sinkref sinkref VSS 5f
cwire_sinklow sinklow VSS 1f
cwire_ncasc ncasc VSS 5f
cwire_ptop ptop VSS 5f
cwire_ptoplow ptoplow VSS 1f
cwire_pcasc pcasc VSS 5f
cwire_tail tail VSS 3f
cwire_foldp foldp VSS 3f
cwire_foldn foldn VSS 3f
cwire_sinkp sinkp VSS 2f
cwire_sinkn sinkn VSS 2f
cwire_cmtailp cmtailp VSS 1f
cwire_cmtailn cmtailn VSS 1f
cwire_sense sense VSS 2f
cwire_cmfb cmfb VSS 3f
cwire_inp INP VSS 3f
cwire_inn INN VSS 3f
cwire_outp OUTP VSS 5f
cwire_outn OUTN VSS 5f
cwire_sensep SENSEP VSS 3f
cwire_sensen SENSEN VSS 3f
cwire_vcm VCM VSS 3f

.ends ota_fc
