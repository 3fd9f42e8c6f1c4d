* fully balanced current-mode integrator with cmfb

.subckt integrator vdd vss inp inn o1p o1n o2p o2n o3p o3n vbp vbpc vbnc vbx icm cmg

* diodes, l=2 for gds and matching, two fingers per side
* the pair runs at 3/4 of the copy current: less residual drift, but enough common-mode
* conductance that the weakest cmfb mode of the coupled filter keeps its margin.
* every nmos on the node is wide enough that the g_m of 85 c, 1.62 v and high passives fits
* under the bias's current bound with 50 mv left on each device
xmdp1 inp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=2 ad=2.088 as=2.088 pd=15.1 ps=15.1
xmdp2 inp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=2 ad=2.088 as=2.088 pd=15.1 ps=15.1
xmdn1 inn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=2 ad=2.088 as=2.088 pd=15.1 ps=15.1
xmdn2 inn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=2 ad=2.088 as=2.088 pd=15.1 ps=15.1

* cross pair cancels the diode gm
* 4.4% wider than the diode for the drain voltage it loses under its cascode
xmxp1 cxp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.515 l=2 ad=2.179 as=2.179 pd=15.61 ps=15.61
xmxp2 cxp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.515 l=2 ad=2.179 as=2.179 pd=15.61 ps=15.61
xmxn1 cxn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=7.515 l=2 ad=2.179 as=2.179 pd=15.61 ps=15.61
xmxn2 cxn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=7.515 l=2 ad=2.179 as=2.179 pd=15.61 ps=15.61
* cross cascodes wide, so their v_gs at the hot top code stays small and the cross drain follows
* the node: the residual then rises less with temperature and code
xmcxp inp vbx cxp vss sky130_fd_pr__nfet_01v8_lvt w=57.6 l=0.5 nf=6 ad=8.352 as=11.14 pd=59.69 ps=79.58
xmcxn inn vbx cxn vss sky130_fd_pr__nfet_01v8_lvt w=57.6 l=0.5 nf=6 ad=8.352 as=11.14 pd=59.69 ps=79.58

* output copies, l=1 to keep their gate load off the node
xm1p c1p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xm1n c1n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xm2p c2p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xm2n c2n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xm3p c3p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xm3n c3n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
* short cascodes, so their source node adds little to the copies' own delay
xmc1p o1p vbnc c1p vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xmc1n o1n vbnc c1n vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xmc2p o2p vbnc c2p vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xmc2n o2n vbnc c2n vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xmc3p o3p vbnc c3p vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xmc3n o3n vbnc c3n vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9

* high-swing cascode sources, about 3.3 i_b per node
* the trimmed pair is wider than the fixed ones and carries about 40% of the node current,
* so the cmfb pulls the error node down quickly at power-up
* the trim gates have their own pin, so a testbench can open the loop there
xmsp1 sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmsp2 sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmsp3 sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmtp sp cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmsn1 sn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmsn2 sn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmsn3 sn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmtn sn cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmcsp inp vbpc sp vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=0.75 nf=8 ad=55.68 as=64.96 pd=390 ps=468
xmcsn inn vbpc sn vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=0.75 nf=8 ad=55.68 as=64.96 pd=390 ps=468

* cmfb sense: sixth-size copies of the diode into a 2:1 pmos mirror, compared with icm on the error node
* diode length, so the loop holds the diode itself at 3/4 of the replica's i_b
xmsensp cms inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2 ad=0.696 as=0.696 pd=5.496 ps=5.496
xmsensn cms inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2 ad=0.696 as=0.696 pd=5.496 ps=5.496
xmpd cms cms vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpe icm cms vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* error node pole sets the cmfb crossover
xccm icm vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.ends
