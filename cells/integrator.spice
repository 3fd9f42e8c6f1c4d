* fully balanced current-mode integrator with cmfb

.subckt integrator vdd vss inp inn o1p o1n o2p o2n o3p o3n vbp vbpc vbnc icm cmg

* diodes, l=2 for gds and matching, two fingers per side
xmdp1 inp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdp2 inp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdn1 inn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdn2 inn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross pair cancels the diode gm
* 3.75% wider than the diode for the drain voltage it loses under its cascode
xmxp1 cxp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.3 l=2 ad=2.41 as=2.41 pd=17.18 ps=17.18
xmxp2 cxp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.3 l=2 ad=2.41 as=2.41 pd=17.18 ps=17.18
xmxn1 cxn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=8.3 l=2 ad=2.41 as=2.41 pd=17.18 ps=17.18
xmxn2 cxn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=8.3 l=2 ad=2.41 as=2.41 pd=17.18 ps=17.18
xmcxp inp vbnc cxp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33 ps=49
xmcxn inn vbnc cxn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33 ps=49

* output copies, l=1 to keep their gate load off the node
xm1p c1p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm1n c1n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm2p c2p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm2n c2n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm3p c3p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm3n c3n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* short cascodes: the pole at their sources sets most of the excess phase
xmc1p o1p vbnc c1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc1n o1n vbnc c1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2p o2p vbnc c2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2n o2n vbnc c2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc3p o3p vbnc c3p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc3n o3n vbnc c3n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* high-swing cascode sources, 4 i_b per node, one quarter trimmed by the cmfb
* the trim gates have their own pin, so a testbench can open the loop there
xmsp1 sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmsp2 sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmsp3 sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmtp sp cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmsn1 sn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmsn2 sn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmsn3 sn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmtn sn cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmcsp inp vbpc sp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75 nf=8 ad=13.92 as=16.24 pd=102 ps=121
xmcsn inn vbpc sn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75 nf=8 ad=13.92 as=16.24 pd=102 ps=121

* cmfb sense: quarter copies into a pmos mirror, compared with icm on the error node
xmsensp cms inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmsensn cms inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmpd cms cms vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpe icm cms vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* error node pole sets the cmfb crossover
xccm icm vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* wire loads
cwip inp vss 15f
cwin inn vss 15f
cwsp sp vss 10f
cwsn sn vss 10f
cwcm icm vss 5f
cwms cms vss 5f
cwc1p c1p vss 3f
cwc1n c1n vss 3f
cwc2p c2p vss 3f
cwc2n c2n vss 3f
cwc3p c3p vss 3f
cwc3n c3n vss 3f
cwcxp cxp vss 3f
cwcxn cxn vss 3f
.ends
